#!/usr/bin/env python3
"""Minutes of every bench run of a sign-off"""
import argparse
import re
import sys
from pathlib import Path


END_LINE = re.compile(r"^\w+ bench took [0-9.]+ minutes(?:, ([0-9.]+) core-minutes)?$")


def ended(text):
    """Whether a bench's output ends as a run that finished: its own last line saying
    how long it took, or a FAIL line. A run stopped at its time limit leaves neither."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return bool(lines) and (any(END_LINE.match(line) for line in lines) or lines[-1].startswith("FAIL"))


def core_minutes(text):
    """CPU minutes that a bench's closing line gives for it and its simulations, or None."""
    for line in reversed(text.splitlines()):
        match = END_LINE.match(line.strip())
        if match and match.group(1) is not None:
            return float(match.group(1))
    return None


def run_minutes(folder):
    """(bench, operating point, minutes, ended, core-minutes) of each run folder under a
    sign-off's spec folder.

    A run starts when its command line is written (command.log.cmd). Its output
    (command.log) was last written when it ended, or, for a run that did not end
    (ended is False), when it last printed, so that its minutes are a lower bound.
    Core-minutes are those of the bench's closing line, None where it printed none.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a folder")
    runs = []
    for command in sorted(folder.glob("*/*/command.log.cmd")):
        output = command.with_name("command.log")
        if not output.is_file():
            raise FileNotFoundError(f"{output} is missing")
        minutes = (output.stat().st_mtime - command.stat().st_mtime) / 60
        text = output.read_text(errors="replace")
        runs.append((command.parent.parent.name, command.parent.name, minutes, ended(text),
                     core_minutes(text)))
    if not runs:
        raise FileNotFoundError(f"no bench run under {folder}")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of a sign-off run")
    args = parser.parse_args(argv)
    try:
        runs = run_minutes(args.folder)
    except FileNotFoundError as error:
        print(f"FAIL: {error}")
        return 1
    print(f"{'bench':8s} {'operating point':24s} {'minutes':>7s} {'core-minutes':>12s}")
    for bench, point, minutes, finished, cpu in runs:
        note = "" if finished else "  did not end: last output, the run went on to its time limit"
        cores = f"{cpu:12.1f}" if cpu is not None else f"{'n/a':>12s}"
        print(f"{bench:8s} {point:24s} {minutes:7.1f} {cores}{note}")
    total = sum(run[2] for run in runs)
    bound = "" if all(run[3] for run in runs) else " at least"
    print(f"{'all':8s} {'bench-minutes':24s} {total:7.1f}{bound}")
    known = [run[4] for run in runs if run[4] is not None]
    missing = len(runs) - len(known)
    print(f"{'all':8s} {'core-minutes':24s} {sum(known):7.1f}"
          + (f" at least ({missing} runs printed no core-minutes)" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
