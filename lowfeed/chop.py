"""Chopped reading: with A the corrected mean at chop low and B at chop high, (A + B)/2 is the offset
and (A - B)/2 the input, since the input changes sign at the swap and the offset does not."""

import numpy as np

from lowfeed import agree, model

NOISE = ("c1_f", "c2_f", "ota1_noise", "ota1_noise_total_v2")


def split(low, high):
    """Offset and chopped reading, FS, from the two halves' corrected means."""
    return (low + high) / 2, (low - high) / 2


def noiseless(params):
    """The same loop without kT/C, OTA noise or jitter."""
    quiet = dict(params)
    for name in NOISE:
        quiet[name] = None
    quiet["jitter_s"] = 0.0
    return quiet


def model_halves(params, level, bits, seed=1):
    """Corrected means of two model halves, each from the zero state, the second with the input swapped."""
    means = []
    for sign in (1.0, -1.0):
        x = np.full(bits + 1, sign * level * model.FULL_SCALE)
        v, w1, w2 = model.simulate(params, x, seed)
        means.append(agree.corrected_mean(v[:bits], w1, w2, params))
    return tuple(means)


def resolution(params, offsets, bits):
    """The largest error, FS, of one half's corrected mean on the noiseless model against the DC input
    it was given, over the offsets in volts: how finely a half of `bits` bits reads a level."""
    quiet = noiseless(params)
    errors = []
    for offset in offsets:
        quiet["offset_v"] = offset
        low, _ = model_halves(quiet, 0.0, bits)
        errors.append(abs(low - offset / model.FULL_SCALE * quiet["a1"] / quiet["a1_dac"]))
    return max(errors)
