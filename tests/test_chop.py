import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lowfeed import chop, model  # noqa: E402

BITS = 100
BUDGET_FS = 1e-4    # the chopped-offset budget, 50 uV


def leaky():
    """The planned loop with a finite first-stage gain, so the corrected mean is not exact."""
    params = model.ideal()
    params["gain1"] = 1000.0
    params["gain2"] = 300.0
    return params


def test_split_takes_offset_and_input_apart():
    offset, reading = chop.split(0.0023, -0.0017)
    assert offset == pytest.approx(0.0003)
    assert reading == pytest.approx(0.002)


def test_offset_cancels_at_zero_input():
    params = leaky()
    params["offset_v"] = 1.5e-3
    low, high = chop.model_halves(params, 0.0, BITS)
    offset, reading = chop.split(low, high)
    assert offset * model.FULL_SCALE == pytest.approx(1.5e-3, rel=0.02)
    assert abs(reading) < 0.01 * BUDGET_FS


def test_chopped_reading_follows_a_small_input_whatever_the_offset():
    readings = []
    for offset in (-1e-3, 0.0, 1e-3):
        params = leaky()
        params["offset_v"] = offset
        readings.append(chop.split(*chop.model_halves(params, 0.01, BITS))[1])
    assert readings[1] == pytest.approx(0.01, rel=2e-3)     # the gain error stays
    assert max(readings) - min(readings) < 0.05 * BUDGET_FS


def test_resolution_of_a_half_is_far_below_the_budget():
    assert chop.resolution(leaky(), np.linspace(-2e-3, 2e-3, 9), BITS) < 0.1 * BUDGET_FS


def test_noiseless_drops_every_noise_source():
    params = dict(model.ideal(), c1_f=2e-12, c2_f=0.5e-12, jitter_s=1e-11)
    quiet = chop.noiseless(params)
    assert quiet["c1_f"] is None and quiet["c2_f"] is None and quiet["jitter_s"] == 0.0
    assert params["c1_f"] == 2e-12
