"""Figures of the convert bench, from the raw file that the deck writes."""

import argparse
import os
import sys

import numpy as np

from . import backend
from .conversions import (ConversionError, extract, gain_error, output_errors, power_mw,
                          residue_errors)
from .rawfile import RawFileError, read_raw
from .waveform import WaveformError

SUPPLIES = [
    ("vdd_src", "vsvdd"),
    ("dvdd_src", "vsdvdd"),
    ("vrefp_src", "vsrefp"),
    ("vrefn_src", "vsrefn"),
    ("vcm_src", "vsvcm"),
    ("vrefpl_src", "vsrefpl"),
    ("vrefnl_src", "vsrefnl"),
]


def figures(raw, warmup):
    conv = extract(raw, warmup)
    residue = residue_errors(conv)
    late = backend.input_referred_lsb(
        conv.output_late - backend.ideal_residue(conv.vin, conv.code))
    late -= np.mean(late)
    held_gap = backend.input_referred_lsb(conv.held - conv.output_at_next_sample)
    output_move = backend.input_referred_lsb(conv.output_at_release - conv.held)

    result = {
        "output_error_lsb": backend.worst_abs(output_errors(conv)),
        "residue_error_lsb": backend.worst_abs(residue),
        "residue_error_late_lsb": backend.worst_abs(late),
        "gain_error_pct": gain_error(conv) * 100,
        "held_vs_output_lsb": backend.worst_abs(held_gap - np.mean(held_gap)),
        "output_move_before_release_lsb": backend.worst_abs(output_move - np.mean(output_move)),
        "release_after_load_ns": float(np.min(conv.release_margin)) * 1e9,
        "power_mw": power_mw(raw, SUPPLIES, conv.sample_time[0], conv.sample_time[-1]),
        "cm_first_mv": conv.output_cm[0] * 1e3,
        "cm_last_mv": conv.output_cm[-1] * 1e3,
        "ref_span_min_mv": float(np.min(conv.ref_span)) * 1e3,
        "ref_span_max_mv": float(np.max(conv.ref_span)) * 1e3,
        "conversions": len(conv.vin),
    }
    for code in sorted(set(conv.code.tolist())):
        name = f"residue_error_code_{'m' if code < 0 else 'p'}{abs(code)}_lsb"
        result[name] = float(np.mean(residue[conv.code == code]))
    return conv, residue, result


def table(conv, residue):
    lines = ["conversion  vin_mv  code  held_mv  residue_error_lsb"]
    for index in range(len(conv.vin)):
        lines.append(f"{index:10d}  {conv.vin[index]*1e3:8.3f}  {conv.code[index]:+d}  "
                     f"{conv.held[index]*1e3:8.3f}  {residue[index]:+.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default=None)
    parser.add_argument("--warmup", type=int, default=2)
    parser.add_argument("--name", default="convert.raw")
    args = parser.parse_args(argv)
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.name)
    try:
        conv, residue, result = figures(read_raw(path), args.warmup)
    except (OSError, RawFileError, ConversionError, WaveformError, ValueError) as error:
        print(f"convert post: {error}", file=sys.stderr)
        return 1
    print(table(conv, residue))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
