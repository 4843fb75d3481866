"""Agreement of the model with the transistors: bitstream means corrected by the first integrator's
change of state, mean(v) + (w1[N] - w1[0] + g1 sum(w2)) / (a1_dac FS N)."""

import numpy as np

from lowfeed import model
from lowfeed.measure import bits_after_reset, bit_times, column, edges, logic_threshold, sample_at

BITS = 200
LEVELS = (0.3, -0.6)
LIMIT = 0.01


def corrected_mean(bits, w1, w2, params):
    """bits[0..N-1], w1[0..N] and w2[0..N-1], each state read before its decision; FS."""
    count = len(bits)
    change = w1[count] - w1[0] + params["g1"] * np.sum(w2[:count])
    return float(np.mean(bits) + change / (params["a1_dac"] * model.FULL_SCALE * count))


def transistor_mean(data, params, count=BITS):
    """Corrected mean of a dc record: the bits at the rising clk edges after reset, and the states
    2.5 ns before the falling edge that took each decision."""
    bits = bits_after_reset(data, count)
    rising = bit_times(data, count)
    falling = edges(data["time"], column(data, "clk"), logic_threshold(data), rising=False)
    decisions = np.array([falling[falling < t][-1] for t in rising])
    last = falling[falling > rising[-1]]
    if last.size == 0:
        raise ValueError("the record ends before the state after the last bit")
    instants = np.append(decisions, last[0]) - 2.5e-9
    w1 = sample_at(data["time"], column(data, "w1p") - column(data, "w1n"), instants)
    w2 = sample_at(data["time"], column(data, "w2p") - column(data, "w2n"), instants)
    return corrected_mean(bits, w1, w2, params)


def model_mean(params, level, count=BITS, seed=1):
    """Corrected mean of the model from the reset state, for a DC input of `level` FS."""
    x = np.full(count + 1, level * model.FULL_SCALE)
    bits, w1, w2 = model.simulate(params, x, seed)
    return corrected_mean(bits[:count], w1, w2, params)


def difference(transistor, modelled):
    """The larger difference of the corrected means over the input levels, FS."""
    return max(abs(t - m) for t, m in zip(transistor, modelled))
