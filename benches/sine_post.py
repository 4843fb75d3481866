import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lowfeed.post import run  # noqa: E402
from lowfeed.measure import (  # noqa: E402
    bit_times,
    bits_after_reset,
    clock_period,
    column,
    read_wrdata,
    sampled_swing,
    sndr_db,
)

SKIP = 16
BITS = 2048
SIGNAL_BIN = 5
OSR = 64


def measure(folder):
    data = read_wrdata(os.path.join(folder, "sine.txt"))

    # spectrum of the counted bits
    bits = bits_after_reset(data, BITS, skip=SKIP)
    times = bit_times(data, BITS, skip=SKIP)
    period = clock_period(times)
    fs = 1 / period
    sndr = sndr_db(bits, fs, fs / (2 * OSR), SIGNAL_BIN)

    # first integrator at the falling edges of the same cycles
    if data["time"][-1] < times[-1] + 0.75 * period:
        raise ValueError("sine.txt ends before the falling clk edge of the last counted cycle")
    swing = sampled_swing(
        data["time"],
        column(data, "w1p"),
        column(data, "w1n"),
        column(data, "clk"),
        start=times[0],
        stop=times[-1] + period,
    )

    return {
        "sndr_db": f"{sndr:.3f}",
        "int1_swing_v": f"{swing:.6f}",
    }


if __name__ == "__main__":
    run(measure, "sine_post")
