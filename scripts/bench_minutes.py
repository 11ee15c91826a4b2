#!/usr/bin/env python3
"""Minutes of every bench run of a sign-off"""
import argparse
import sys
from pathlib import Path


def run_minutes(folder):
    """(bench, operating point, minutes) of each run folder under a sign-off's spec folder.

    A run starts when its command line is written (command.log.cmd) and ends when its
    output is complete (command.log).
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
        runs.append((command.parent.parent.name, command.parent.name, minutes))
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
    for bench, point, minutes in runs:
        print(f"{bench:8s} {point:24s} {minutes:6.1f} min")
    print(f"{'all':8s} {'core-minutes':24s} {sum(minutes for _, _, minutes in runs):6.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
