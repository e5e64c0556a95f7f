import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import cpu_seconds  # noqa: E402


def make_run(folder, start, end, log="run.log", first="run.sp"):
    os.makedirs(folder)
    open(os.path.join(folder, first), "w").close()
    open(os.path.join(folder, log), "w").close()
    os.utime(os.path.join(folder, first), (start, start))
    os.utime(os.path.join(folder, log), (end, end))


def test_spans_add_up_by_bench(tmp_path):
    make_run(tmp_path / "convert" / "tt", 1000, 1600)
    make_run(tmp_path / "convert" / "ss", 1000, 1900)
    make_run(tmp_path / "array" / "tt" / "3", 2000, 2002)
    result = cpu_seconds.bench_seconds(str(tmp_path))
    assert result["convert"] == [pytest.approx(1500), 2]
    assert result["array"] == [pytest.approx(2), 1]


def test_last_log_counts(tmp_path):
    make_run(tmp_path / "convert" / "tt", 1000, 1100)
    post = tmp_path / "convert" / "tt" / "post.log"
    open(post, "w").close()
    os.utime(post, (1300, 1300))
    assert cpu_seconds.bench_seconds(str(tmp_path))["convert"][0] == pytest.approx(300)


def test_folder_without_log_fails(tmp_path):
    folder = tmp_path / "convert" / "tt"
    os.makedirs(folder)
    open(folder / "run.sp", "w").close()
    with pytest.raises(cpu_seconds.RunFolderError):
        cpu_seconds.bench_seconds(str(tmp_path))


def test_empty_folder_fails(tmp_path):
    assert cpu_seconds.main([str(tmp_path)]) == 1


def test_command_bench_starts_at_its_command_file(tmp_path):
    make_run(tmp_path / "model" / "tt", 1000, 1210, log="command.log", first="command.log.cmd")
    make_run(tmp_path / "convert" / "tt", 1000, 1300)
    result = cpu_seconds.bench_seconds(str(tmp_path))
    assert result["model"] == [pytest.approx(210), 1]
    assert result["convert"] == [pytest.approx(300), 1]


def test_folder_with_both_starts_fails(tmp_path):
    make_run(tmp_path / "model" / "tt", 1000, 1210, log="command.log", first="command.log.cmd")
    open(tmp_path / "model" / "tt" / "run.sp", "w").close()
    with pytest.raises(cpu_seconds.RunFolderError):
        cpu_seconds.bench_seconds(str(tmp_path))
