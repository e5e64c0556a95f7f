import numpy as np
import pytest

from emmer import post_probe

LINES = ["m1_west", "tm2_north", "m4_east"]


def write_sources(path, names=LINES):
    path.write_text("* generated\nset lines = ( " + " ".join(f"v{name}" for name in names) + " )\n")


def write_caps(path, rows):
    text = "Index   total   to_sump   to_sumn\n" + "-" * 20 + "\n"
    text += "".join(f"{i}\t{a:.6e}\t{b:.6e}\t{c:.6e}\n" for i, (a, b, c) in enumerate(rows))
    path.write_text(text)


def figure(out, name):
    line = [l for l in out.splitlines() if l.startswith(name + " ")][0]
    return float(line.split("=")[1])


@pytest.mark.parametrize("sump, sumn", [(12e-18, 31e-18), (31e-18, 12e-18)])
def test_worst_coupling_either_node(tmp_path, capsys, sump, sumn):
    sources, caps = tmp_path / "sources.spice", tmp_path / "caps.txt"
    write_sources(sources)
    write_caps(caps, [(20e-15, 1e-18, 2e-18), (30e-15, sump, sumn), (25e-15, 0.0, 0.0)])
    assert post_probe.main([str(caps), str(sources)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "coupling_max_af") == pytest.approx(31.0, rel=1e-4)
    assert figure(out, "tm2_north_sump_af") == pytest.approx(sump * 1e18, rel=1e-4)
    assert figure(out, "coupling_worst_line") == 1


def test_count_mismatch_fails(tmp_path):
    sources, caps = tmp_path / "sources.spice", tmp_path / "caps.txt"
    write_sources(sources)
    write_caps(caps, [(20e-15, 1e-18, 2e-18), (30e-15, 0.0, 0.0)])
    assert post_probe.main([str(caps), str(sources)]) == 1


def test_undriven_line_fails(tmp_path):
    sources, caps = tmp_path / "sources.spice", tmp_path / "caps.txt"
    write_sources(sources)
    write_caps(caps, [(20e-15, 1e-18, 2e-18), (0.0, 0.0, 0.0), (25e-15, 0.0, 0.0)])
    assert post_probe.main([str(caps), str(sources)]) == 1


def test_no_sources_fails(tmp_path):
    sources, caps = tmp_path / "sources.spice", tmp_path / "caps.txt"
    sources.write_text("* nothing\n")
    write_caps(caps, [(20e-15, 1e-18, 2e-18)])
    assert post_probe.main([str(caps), str(sources)]) == 1


def test_garbled_caps_fail(tmp_path):
    sources, caps = tmp_path / "sources.spice", tmp_path / "caps.txt"
    write_sources(sources, LINES[:1])
    caps.write_text("Index total\n0\t2e-14\tnan\t1e-18\n")
    assert post_probe.main([str(caps), str(sources)]) == 1
