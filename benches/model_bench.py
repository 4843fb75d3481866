"""Model bench: the block parameters at this corner, then 2^16 samples at -6 dBFS."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lowfeed import blocks, model  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("model: SIGNOFF_DIR is not set")
    try:
        params, extra = blocks.measure(folder)
    except (blocks.SimulationError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)

    sndr, bits = model.run_sine(params, 2 ** 16, -6.0, seed=1)
    error, slope, distance = model.dc_transfer(params, model.GAIN_LEVELS, 2 ** 16, (1, 2))
    for line in model.report(params, sndr):
        print(line)
    print(f"gain_error_ppm = {error * 1e6:.1f}")
    print(f"w2_slope = {slope:.5f}")
    print(f"line_distance_fs = {distance:.3g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
