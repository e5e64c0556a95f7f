"""CPU seconds of a sign-off run, bench by bench, from its run folders.

Each folder SPEC/BENCH/CORNER (and SPEC/BENCH/CORNER/SAMPLE) holds run.sp, written when the run
starts, and its logs, written until it ends. With one single-threaded ngspice a core, the span
from run.sp to the last log is the CPU time of that run.

Usage: python3 scripts/cpu_seconds.py build/signoff/stage/spec [more spec folders]
"""

import argparse
import glob
import os
import sys
from collections import defaultdict


class RunFolderError(ValueError):
    pass


def run_span(folder):
    start = os.path.join(folder, "run.sp")
    if not os.path.isfile(start):
        raise RunFolderError(f"{folder} has no run.sp")
    logs = glob.glob(os.path.join(folder, "*.log"))
    if not logs:
        raise RunFolderError(f"{folder} has no log")
    return max(os.path.getmtime(log) for log in logs) - os.path.getmtime(start)


def bench_seconds(spec_folder):
    """Seconds and run count of each bench below one spec folder."""
    totals = defaultdict(lambda: [0.0, 0])
    starts = glob.glob(os.path.join(spec_folder, "**", "run.sp"), recursive=True)
    if not starts:
        raise RunFolderError(f"no run folder below {spec_folder}")
    for start in starts:
        folder = os.path.dirname(start)
        bench = os.path.relpath(folder, spec_folder).split(os.sep)[0]
        totals[bench][0] += run_span(folder)
        totals[bench][1] += 1
    return dict(totals)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    grand = 0.0
    try:
        for spec_folder in args.folders:
            for bench, (seconds, runs) in sorted(bench_seconds(spec_folder).items()):
                print(f"{spec_folder}  {bench:12s} {runs:4d} runs {seconds:9.0f} s")
                grand += seconds
    except RunFolderError as error:
        print(f"cpu seconds: {error}", file=sys.stderr)
        return 1
    print(f"total {grand:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
