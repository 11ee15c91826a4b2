#!/usr/bin/env python3
"""Sampler leads at one corner"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ledvern import bench, blocks, measure, spice  # noqa: E402


def main():
    args = bench.arguments(__doc__).parse_args()
    run = bench.Run(args, "samplers", blocks.CELLS)
    period = 1e-6 / run.params["lock_mhz"]
    print(f"sampler deck at {run.settings['name']}, wire_scale {run.params.get('wire_scale', 1.0)}, "
          f"{run.params['lock_mhz']:.0f} MHz", flush=True)

    # Measure the tap loads, then the sampler deck on them
    try:
        loads = blocks.measure_loads(run)
        offset = blocks.measure_samplers(run, period, loads)
    except (measure.MeasureError, spice.SimError) as error:
        print(f"FAIL: {error}")
        print(run.closing_line())
        return 1
    print(f"sampler_offset_ps = {offset / 1e-12:.2f}")
    print(run.closing_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
