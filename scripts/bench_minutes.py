#!/usr/bin/env python3
"""Minutes of every bench run of a sign-off"""
import argparse
import re
import sys
from pathlib import Path


END_LINE = re.compile(r"^\w+ bench took [0-9.]+ minutes$")


def ended(text):
    """Whether a bench's output ends as a run that finished: its own last line saying
    how long it took, or a FAIL line. A run stopped at its time limit leaves neither."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return bool(lines) and (any(END_LINE.match(line) for line in lines) or lines[-1].startswith("FAIL"))


def run_minutes(folder):
    """(bench, operating point, minutes, ended) of each run folder under a sign-off's spec folder.

    A run starts when its command line is written (command.log.cmd). Its output
    (command.log) was last written when it ended, or, for a run that did not end
    (ended is False), when it last printed, so that its minutes are a lower bound.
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
        runs.append((command.parent.parent.name, command.parent.name, minutes,
                     ended(output.read_text(errors="replace"))))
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
    for bench, point, minutes, finished in runs:
        note = "" if finished else "  did not end: last output, the run went on to its time limit"
        print(f"{bench:8s} {point:24s} {minutes:6.1f} min{note}")
    total = sum(run[2] for run in runs)
    bound = "" if all(run[3] for run in runs) else " at least"
    print(f"{'all':8s} {'core-minutes':24s} {total:6.1f} min{bound}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
