import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lowfeed import agree, blocks, model  # noqa: E402

# Ideal SQNR of the loop at -6 dBFS on 2^17 samples (Lowfeed architecture, section Loop).
PLANNED_SQNR_DB = 73.7
LONG = 2 ** 17


def sqnr(params, count=LONG):
    return model.run_sine(params, count)[0]


def known_answer(params):
    return abs(sqnr(params) - PLANNED_SQNR_DB) <= 1.0


def linear_drop_db(gain):
    """In-band quantization noise of the leaky loop over the ideal one, from the linearized NTF:
    the noise is shaped by D(z) / N(z), D = (z - 1 + p1)(z - 1 + p2) + g1 a2 and
    N = a1 (c1 (z - 1 + p2) + c2 a2)."""
    a1, a2, g1, c1, c2 = 0.25, 0.5, 1.6e-3, 8.0, 8.0
    p1, m1 = model.leakage(gain, a1 + g1)
    p2, m2 = model.leakage(gain, a2)
    f = np.linspace(1.0, 78125.0, 4000)
    z = np.exp(2j * np.pi * f / 10e6)

    def inband(a1, g1, a2, p1, p2):
        shaped = ((z - 1 + p1) * (z - 1 + p2) + g1 * a2) / (a1 * (c1 * (z - 1 + p2) + c2 * a2))
        return np.trapezoid(np.abs(shaped) ** 2, f)

    leaky = inband(a1 * (1 - m1), g1 * (1 - m1), a2 * (1 - m2), p1, p2)
    return 10 * math.log10(leaky / inband(a1, g1, a2, 0.0, 0.0))


# KNOWN ANSWERS

def test_ideal_loop_meets_the_planned_sqnr():
    assert known_answer(model.ideal())


def test_uncrossed_resonator_reads_near_66_db():
    params = model.ideal()
    params["g1"] = -params["g1"]
    assert 64.5 < sqnr(params) < 67.0


def test_leakage_costs_what_the_linear_ntf_predicts():
    """Lower gain costs more, and about what the linearized NTF predicts. The linear figure, with
    the quantizer's gain held, overstates the loss by up to a quarter: the 1-bit quantizer's
    effective gain follows the larger states."""
    drops = []
    for gain in (20.0, 14.0, 10.0):
        params = model.ideal()
        params["gain1"] = params["gain2"] = gain
        drop = sqnr(model.ideal()) - sqnr(params)
        assert 0.6 * linear_drop_db(gain) < drop < 1.1 * linear_drop_db(gain)
        drops.append(drop)
    assert drops[0] < drops[1] < drops[2]


def test_high_gain_leaves_the_sqnr():
    params = model.ideal()
    params["gain1"] = params["gain2"] = 1e4
    assert known_answer(params)


def test_leakage_terms_follow_equation_11():
    p, m = model.leakage(100.0, 0.25)
    assert p == pytest.approx((0.25 / 100) / (1 + 1.25 / 100))
    assert m == pytest.approx(1.25 / 100)
    assert model.leakage(None, 0.25) == (0.0, 0.0)


@pytest.mark.parametrize("name", ["a1", "a1_dac", "g1", "a2", "c1", "c2"])
def test_a_coefficient_off_by_two_is_caught(name):
    params = model.ideal()
    params[name] *= 2
    assert not known_answer(params)


def test_noise_terms_cost_about_the_budget():
    """kT/C of C1 at 100 C adds 1.6e-10 V2 in band against 1.3e-9 V2 of quantization noise."""
    params = model.ideal()
    params.update(c1_f=2e-12, c2_f=0.5e-12, temp_c=100.0)
    drop = sqnr(model.ideal(), 2 ** 16) - sqnr(params, 2 ** 16)
    assert 0.1 < drop < 1.2


def test_colored_noise_keeps_its_density_and_total():
    rng = np.random.default_rng(3)
    fs, count = 10e6, 2 ** 16
    spectrum = [[10.0, 1e-13], [1e3, 1e-15], [1e5, 1e-17], [5e6, 1e-17]]
    total = 5e-10
    sequence = model.colored_noise(spectrum, total, fs, count, rng)
    assert np.var(sequence) == pytest.approx(total, rel=0.1)
    density = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (count * fs)
    bins = np.fft.rfftfreq(count, 1 / fs)
    low = (bins > 2e3) & (bins < 2e4)
    expected = np.interp(np.log(bins[low]), np.log([1e3, 1e5]), np.log([1e-15, 1e-17]))
    folded = (total - np.trapezoid(np.exp(np.interp(np.log(np.maximum(bins, 10)), np.log([p[0] for p in spectrum]),
                                                     np.log([p[1] for p in spectrum]))), bins)) / (fs / 2)
    assert np.mean(density[low]) == pytest.approx(np.mean(np.exp(expected)) + folded, rel=0.2)


def test_slewing_step_is_cut_short():
    assert model.settle(0.1, None, None, 40e-9) == 0.1
    linear = model.settle(0.1, 5e-9, None, 40e-9)
    assert linear == pytest.approx(0.1 * (1 - math.exp(-8)))
    slewed = model.settle(0.1, 5e-9, 2e6, 40e-9)
    assert slewed == pytest.approx(0.08)
    assert model.settle(-0.1, 5e-9, 2e6, 40e-9) == pytest.approx(-0.08)


def test_kick_lengthens_the_slew():
    """A jump back of 1.6 steps leaves 2.6 steps to slew: 0.26 V at 1e7 V/s is not covered in 20 ns."""
    assert model.settle(0.1, 2e-9, 1e7, 20e-9, kick=1.6) == pytest.approx(0.1 - (0.26 - 0.2))
    assert model.settle(0.1, 2e-9, 1e8, 40e-9, kick=1.6) == pytest.approx(0.1, abs=1e-9)


# PARAMETER FILES

def run_command(*args):
    return subprocess.run([sys.executable, "-m", "lowfeed.model", *args], cwd=ROOT, capture_output=True, text=True)


def test_command_line_ideal_run_prints_its_figure_and_parameters():
    result = run_command("--samples", "16384")
    assert result.returncode == 0
    assert result.stdout.startswith("sndr_db = ")
    assert "a1 = 0.25" in result.stdout


def test_command_line_reads_a_parameter_file(tmp_path):
    params = model.ideal()
    params["g1"] = -params["g1"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    result = run_command("--params", str(path), "--samples", "16384")
    assert result.returncode == 0
    assert "g1 = -0.0016" in result.stdout


def test_missing_parameter_file_fails(tmp_path):
    result = run_command("--params", str(tmp_path / "absent.json"))
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"a1": 0.25, "a2": ')
    result = run_command("--params", str(path))
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


@pytest.mark.parametrize("change", [
    lambda p: p.pop("g1"),
    lambda p: p.update(a2="half"),
    lambda p: p.update(gain1=-3.0),
    lambda p: p.update(ota1_noise=[[1.0]]),
    lambda p: p.update(spare=1.0),
])
def test_incomplete_or_wrong_parameters_fail(change):
    params = model.ideal()
    change(params)
    with pytest.raises(ValueError):
        model.check(params)


# AGREEMENT

def test_model_agrees_with_itself():
    params = model.ideal()
    means = [agree.model_mean(params, level) for level in agree.LEVELS]
    assert means == pytest.approx(list(agree.LEVELS), abs=1e-9)


def test_a_10_mv_offset_fails_the_agreement():
    """The corrected mean moves by 0.02 FS for a 10 mV offset, so the row must fail."""
    reference = [agree.model_mean(model.ideal(), level) for level in agree.LEVELS]
    params = model.ideal()
    params["offset_v"] = 0.010
    shifted = [agree.model_mean(params, level) for level in agree.LEVELS]
    assert agree.difference(reference, shifted) == pytest.approx(0.02, abs=1e-6)
    assert agree.difference(reference, shifted) > agree.LIMIT


# BLOCK FITS

def test_fit_recovers_signed_coefficients():
    x, v = blocks.sequence()
    truth = dict(a1=0.248, a1_dac=0.251, g1=-1.7e-3, a2=0.49, k=0.055, c1=7.9, c2=8.2, b1=2e-4)
    w1 = np.zeros(x.size + 1)
    w2 = np.zeros(x.size + 1)
    for k in range(x.size):
        w1[k + 1] = w1[k] + truth["a1"] * x[k] - truth["a1_dac"] * model.FULL_SCALE * v[k] - truth["g1"] * w2[k] + truth["b1"]
        w2[k + 1] = w2[k] + truth["a2"] * w1[k]
    xs = np.append(x, x[-1])
    y = truth["k"] * (xs + truth["c1"] * w1 + truth["c2"] * w2)
    found = blocks.coefficients(xs, w1, w2, y, v)
    for name in ("a1", "a1_dac", "g1", "a2", "c1", "c2"):
        assert found[name] == pytest.approx(truth[name], rel=1e-6)
    assert found["summer_gain"] == pytest.approx(truth["k"], rel=1e-6)
    assert found["offset_v"] == pytest.approx(truth["b1"] / truth["a1"], rel=1e-6)


# AGREEMENT MEASUREMENT ON A RECORD

def dc_record(params, level, reset_cycles=4, count=agree.BITS):
    """A wrdata-like record of the model's loop run on the clock of the dc bench: each state holds
    from 20 ns after one falling edge to 20 ns after the next, and dout changes 3 ns after each."""
    period, vdd = 100e-9, 1.8
    cycles = reset_cycles + count + 2
    x = np.full(cycles, level * model.FULL_SCALE)
    bits = np.ones(cycles)
    w1 = np.zeros(cycles + 1)
    w2 = np.zeros(cycles + 1)
    first = reset_cycles
    run_bits, run_w1, run_w2 = model.simulate(params, x[first:])
    bits[first:] = run_bits
    w1[first:cycles] = run_w1
    w2[first:cycles] = run_w2
    w1[cycles] = w1[cycles - 1]
    w2[cycles] = w2[cycles - 1]

    time = np.arange(0.0, (cycles + 1) * period, 0.5e-9)
    phase = np.mod(time, period)
    clk = np.where(phase < 50e-9, vdd, 0.0)
    rst = np.where(time < (reset_cycles + 0.25) * period, vdd, 0.0)
    falling = np.floor((time - 50e-9 - 3e-9) / period).astype(int)
    dout = np.where(bits[np.clip(falling, 0, cycles - 1)] > 0, vdd, 0.0)
    held = np.clip(np.floor((time - 50e-9 - 20e-9) / period).astype(int) + 1, 0, cycles)
    record = {"time": time, "v(clk)": clk, "v(rst)": rst, "v(dout)": dout,
              "w1p": 0.5 + w1[held] / 2, "w1n": 0.5 - w1[held] / 2,
              "w2p": 0.5 + w2[held] / 2, "w2n": 0.5 - w2[held] / 2}
    return record


def test_transistor_mean_of_a_known_record():
    params = model.ideal()
    for level in agree.LEVELS:
        record = dc_record(params, level)
        assert agree.transistor_mean(record, params) == pytest.approx(level, abs=1e-6)


def test_transistor_mean_sees_an_offset_record():
    shifted = model.ideal()
    shifted["offset_v"] = 0.010
    record = dc_record(shifted, 0.3)
    assert agree.transistor_mean(record, model.ideal()) == pytest.approx(0.32, abs=1e-6)


def test_transistor_mean_fails_without_w2():
    record = dc_record(model.ideal(), 0.3)
    del record["w2p"]
    with pytest.raises(ValueError):
        agree.transistor_mean(record, model.ideal())


def test_difference_takes_the_larger_in_both_orders():
    assert agree.difference([0.30, -0.60], [0.301, -0.605]) == pytest.approx(0.005)
    assert agree.difference([0.30, -0.60], [0.305, -0.601]) == pytest.approx(0.005)


def test_noise_is_referred_through_the_noise_gain():
    frequency = np.array([1e3, 1e6, 1e7])
    density = np.array([2e-8, 2e-8, 2e-8])
    points, total = blocks.noise((frequency, density), 0.25, -1.6e-3, 10e6)
    gain = 1 + 0.25 + 1.6e-3
    assert points[0][1] == pytest.approx((2e-8 / gain) ** 2)
    assert total == pytest.approx((2e-8 / gain) ** 2 * (1e7 - 1e3))
    assert [p[0] for p in points] == [1e3, 1e6]


# NOISE COUNTED ONCE

@pytest.fixture
def noise_raw(tmp_path):
    """Run ngspice on tests/cases/noise_split.sp and return the path of the noise.raw it writes."""
    (tmp_path / "noise_split.sp").write_text((ROOT / "tests" / "cases" / "noise_split.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "noise_split.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:]
    return tmp_path / "noise.raw"


def test_switch_and_reference_noise_is_split_off(noise_raw):
    """1k (switch) and 4k (reference) against 3k (OTA) in parallel: the first two carry 15/19 of the power."""
    frequency, whole, sampled = blocks.split_noise(blocks.read_raw(noise_raw))
    kelvin = 300.15
    parallel = 1 / (1 / 1e3 + 1 / 4e3 + 1 / 3e3)
    assert whole[0] ** 2 == pytest.approx(4 * 1.380649e-23 * kelvin * parallel, rel=1e-3)
    assert (sampled[0] / whole[0]) ** 2 == pytest.approx(15 / 19, rel=1e-3)
    assert frequency[0] == pytest.approx(1e3)


def test_split_without_the_switches_fails(noise_raw):
    vectors = {name: value for name, value in blocks.read_raw(noise_raw).items() if ".xnet." not in name}
    with pytest.raises(blocks.SimulationError):
        blocks.split_noise(vectors)


def test_short_or_text_raw_file_fails(noise_raw, tmp_path):
    short = tmp_path / "short.raw"
    short.write_bytes(noise_raw.read_bytes()[:-20])
    with pytest.raises(blocks.SimulationError):
        blocks.read_raw(short)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_raw(text)
    with pytest.raises(blocks.SimulationError):
        blocks.read_raw(tmp_path / "absent.raw")


# DC TRANSFER

def noisy(**changes):
    params = model.ideal()
    params.update(c1_f=2e-12, c2_f=0.5e-12, **changes)
    return params


LEVELS = np.linspace(-0.6, 0.6, 9) + 0.0037


def test_gain_error_follows_the_resonator():
    """The mean of the bits obeys x - v = (g1/a1) w2 at DC, so the gain error is -(g1/a1) times the
    slope of w2, near -640 ppm for the loop as planned, and twice g1 gives about twice the error."""
    error, slope, _ = model.dc_transfer(noisy(), LEVELS, 2 ** 15, (1,))
    assert -900e-6 < error < -400e-6
    assert error == pytest.approx(-(1.6e-3 / 0.25) * slope, rel=0.05)
    doubled, _, _ = model.dc_transfer(noisy(g1=3.2e-3), LEVELS, 2 ** 15, (1,))
    assert 1.5 < doubled / error < 2.5


def test_no_resonator_no_gain_error():
    error, _, _ = model.dc_transfer(noisy(g1=0.0), LEVELS, 2 ** 15, (1,))
    assert abs(error) < 100e-6


def test_an_offset_moves_the_line_not_the_slope():
    error, _, _ = model.dc_transfer(noisy(offset_v=0.005), LEVELS, 2 ** 15, (1,))
    plain, _, _ = model.dc_transfer(noisy(), LEVELS, 2 ** 15, (1,))
    assert error == pytest.approx(plain, abs=60e-6)


@pytest.mark.parametrize("levels", [[0.3], [0.3, 0.3], [0.1, float("nan")]])
def test_dc_transfer_needs_two_levels(levels):
    with pytest.raises(ValueError):
        model.dc_transfer(model.ideal(), levels, 256)
