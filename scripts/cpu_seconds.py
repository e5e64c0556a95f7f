"""CPU seconds of a sign-off run, bench by bench, from its run folders.

Each folder SPEC/BENCH/CORNER (and SPEC/BENCH/CORNER/SAMPLE) holds run.sp, or command.log.cmd for
a command bench, written when the run starts, and its logs, written until it ends. With one
single-threaded ngspice a core, the span from the start to the last log is the CPU time of that
run.

Usage: python3 scripts/cpu_seconds.py build/signoff/stage/spec [more spec folders]
"""

import argparse
import glob
import os
import sys
from collections import defaultdict


class RunFolderError(ValueError):
    pass


STARTS = ("run.sp", "command.log.cmd")


def run_span(folder):
    starts = [os.path.join(folder, name) for name in STARTS if os.path.isfile(os.path.join(folder, name))]
    if len(starts) != 1:
        raise RunFolderError(f"{folder} has {len(starts)} of run.sp and command.log.cmd, not one")
    logs = glob.glob(os.path.join(folder, "*.log"))
    if not logs:
        raise RunFolderError(f"{folder} has no log")
    return max(os.path.getmtime(log) for log in logs) - os.path.getmtime(starts[0])


def bench_seconds(spec_folder):
    """Seconds and run count of each bench below one spec folder."""
    totals = defaultdict(lambda: [0.0, 0])
    starts = [path for name in STARTS
              for path in glob.glob(os.path.join(spec_folder, "**", name), recursive=True)]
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
