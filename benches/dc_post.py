import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lowfeed.post import run  # noqa: E402
from lowfeed.measure import (  # noqa: E402
    bit_times,
    bits_after_reset,
    clock_high,
    clock_period,
    column,
    error_fs,
    mean_fs,
    power_mw,
    read_wrdata,
    sampled_swing,
)

BITS = 200

# the mode-change bench writes the same record under its own name
RECORD = sys.argv[1] if len(sys.argv) > 1 else "dc.txt"


def measure(folder):
    data = read_wrdata(os.path.join(folder, RECORD))

    # bitstream against the input
    bits = bits_after_reset(data, BITS)
    xin = column(data, "xin")[-1]

    # supply power over the counted periods
    times = bit_times(data, BITS)
    start = times[0]
    stop = start + BITS * clock_period(times)
    vdd = clock_high(column(data, "clk"))
    power = power_mw(data["time"], column(data, "i(vdd)"), vdd, start, stop)

    # integrator peaks at the strobes, where the phase-2 spike is gone
    clk = column(data, "clk")
    peaks = {
        name: sampled_swing(data["time"], column(data, name + "p"), column(data, name + "n"), clk, start, stop)
        for name in ("w1", "w2")
    }

    return {
        "error_fs": f"{error_fs(bits, xin):.6f}",
        "mean_fs": f"{mean_fs(bits):.6f}",
        "power_mw": f"{power:.6f}",
        "w1_peak_v": f"{peaks['w1']:.6f}",
        "w2_peak_v": f"{peaks['w2']:.6f}",
    }


if __name__ == "__main__":
    run(measure, "dc_post")
