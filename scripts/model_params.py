#!/usr/bin/env python3
"""Model parameters from the blocks bench"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the blocks bench at each corner and keep "
                                                 "its model parameters in tests/cases")
    parser.add_argument("corners", nargs="+", choices=["tt", "ss", "ff", "ss_cold"])
    parser.add_argument("--out", help="folder for each corner's run folder (default the bench's own)")
    args = parser.parse_args(argv)
    failed = []
    for corner in args.corners:
        target = CASES / f"model_params_{corner}.json"
        print(f"blocks bench at {corner} for {target.relative_to(ROOT)}", flush=True)

        # Measure the blocks without the model runs. The bench exits 0 where the detector
        # does not fit the model and then writes no parameters, so they go to a new file
        # that replaces the case only once it is there.
        written = target.with_suffix(".new")
        written.unlink(missing_ok=True)
        command = [sys.executable, str(ROOT / "benches" / "blocks.py"), "--corner", corner,
                   "--skip-model", "--params-out", str(written)]
        if args.out:
            command += ["--out", str(Path(args.out) / corner)]
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0 or not written.is_file():
            reason = "failed" if result.returncode != 0 else "wrote no parameters"
            print(f"FAIL: the blocks bench {reason} at {corner}, so {target.name} was left as it was",
                  flush=True)
            written.unlink(missing_ok=True)
            failed.append(corner)
            continue
        written.replace(target)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
