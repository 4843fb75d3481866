import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lowfeed.measure import (  # noqa: E402
    bit_times,
    bits_after_reset,
    column,
    edges,
    error_fs,
    mean_fs,
    power_mw,
    read_wrdata,
    sample_at,
    sampled_swing,
    sndr_db,
)

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 100e-9
EDGE = 1e-9
RESET_CYCLES = 4
DRAWN = 1e-3  # supply current while counting
PULSE_CHARGE = 4e-12  # extra charge drawn at each rising clk edge


# SYNTHETIC LOOP AND RECORDS

def delta_sigma(x):
    """Run a second-order Boser-Wooley loop, returning bits and first integrator states."""
    first = second = 0.0
    bits = np.empty(len(x))
    states = np.empty(len(x))
    for n, value in enumerate(x):
        bit = 1.0 if second >= 0 else -1.0
        bits[n], states[n] = bit, first
        first, second = first + 0.5 * (value - bit), second + 0.5 * (first - bit)
    return bits, states


def clock_edges(cycles):
    """Return rising and falling edge starts for cycles clocks plus one."""
    rise = PERIOD * (np.arange(cycles + 1) + 0.25)
    return rise, rise + PERIOD / 2


def make_record(bits, states=None, xin=None, seed=1, dout_delay=3e-9, second=None):
    """Build a wrdata-like record whose first RESET_CYCLES bits fall inside reset."""
    bits = np.asarray(bits)
    cycles = len(bits)
    rise, fall = clock_edges(cycles)
    end = rise[-1] + PERIOD
    release = PERIOD * RESET_CYCLES

    clk = [(0.0, 0.0)]
    for up, down in zip(rise, fall):
        clk += [(up, 0.0), (up + EDGE, VDD), (down, VDD), (down + EDGE, 0.0)]
    clk.append((end, 0.0))

    rst = [(0.0, VDD), (release, VDD), (release + EDGE, 0.0), (end, 0.0)]

    levels = np.where(bits > 0, VDD, 0.0)
    dout = [(0.0, levels[0])]
    for k in range(1, cycles):
        change = fall[k - 1] + dout_delay
        dout += [(change, levels[k - 1]), (change + EDGE, levels[k])]
    dout.append((end, levels[-1]))

    waves = {"v(clk)": clk, "v(dout)": dout, "v(rst)": rst}

    if xin is not None:
        waves["v(xin)"] = [(0.0, 0.0), (PERIOD, xin), (end, xin)]

        # reset and tail draw more, so a window off the counted cycles shows
        base = [
            (0.0, -3e-3),
            (release, -3e-3),
            (release + EDGE, -DRAWN),
            (rise[cycles] + 5e-9, -DRAWN),
            (rise[cycles] + 6e-9, -6e-3),
            (end, -6e-3),
        ]
        peak = 2 * PULSE_CHARGE / (2 * EDGE)
        pulses = [(0.0, 0.0)]
        for up in rise:
            pulses += [(up - EDGE, 0.0), (up, -peak), (up + EDGE, 0.0)]
        pulses.append((end, 0.0))
        waves["base"], waves["pulses"] = base, pulses

    def held(values):
        # each state holds across its falling edge, then a 1 V spike follows
        points = [(0.0, values[0])]
        for k in range(cycles):
            points += [
                (fall[k] - 30e-9, values[k]),
                (fall[k] + 2e-9, values[k]),
                (fall[k] + 3e-9, values[k] + 1.0),
                (fall[k] + 5e-9, values[k]),
            ]
        points.append((end, values[-1]))
        return points

    if states is not None:
        waves["swing"] = held(states)
    if second is not None:
        waves["second"] = held(second)

    rng = np.random.default_rng(seed)
    corners = [t for wave in waves.values() for t, _ in wave]
    grid = np.concatenate((corners, rng.uniform(0.0, end, 3 * cycles)))
    grid = np.unique(np.round(grid, 13))

    def trace(points):
        times, values = zip(*points)
        return np.interp(grid, times, values)

    record = {"time": grid}
    for name in ("v(clk)", "v(dout)", "v(rst)", "v(xin)"):
        if name in waves:
            record[name] = trace(waves[name])
    if xin is not None:
        record["i(vdd)"] = trace(waves["base"]) + trace(waves["pulses"])
    if states is not None:
        difference = trace(waves["swing"])
        record["v(w1p)"] = 0.5 + difference / 2
        record["v(w1n)"] = 0.5 - difference / 2
    if second is not None:
        difference = trace(waves["second"])
        record["w2p"] = 0.5 + difference / 2
        record["w2n"] = 0.5 - difference / 2
    return record


def write_wrdata(path, record):
    """Write a record in the wrdata layout (header of names, one row a point)."""
    names = list(record)
    table = np.column_stack([record[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, table, fmt="%.10e", delimiter="  ", header=header, comments="")


@pytest.fixture(scope="module")
def dc_case():
    loop_bits, loop_states = delta_sigma(np.full(210, 0.5))
    bits = np.concatenate((-np.ones(RESET_CYCLES), loop_bits[:200]))

    # w2 is given half the swing of w1 and the other sign, so swapped names show; both swing
    # far wider during reset, which must not count
    states = np.concatenate((np.full(RESET_CYCLES, 0.9), 0.25 * loop_states[:200]))
    second = np.concatenate((np.full(RESET_CYCLES, -0.9), -0.125 * loop_states[:200]))
    record = make_record(bits, states=states, xin=0.5, second=second)
    return record, loop_bits[:200]


@pytest.fixture(scope="module")
def sine_case():
    size, skip = 2048, 16
    steps = np.arange(skip + size)
    loop_bits, loop_states = delta_sigma(0.5 * np.sin(2 * np.pi * 5 * steps / size))
    states = 0.25 * loop_states

    # reset and skipped cycles swing far wider than the counted ones
    junk = np.ones(RESET_CYCLES)
    bits = np.concatenate((junk, loop_bits))
    states = np.concatenate((0.9 * junk, np.full(skip, -0.8), states[skip:]))
    return make_record(bits, states=states), loop_bits[skip:], states[RESET_CYCLES + skip:]


def run_post(script, folder, *arguments):
    """Run a post script from the project root with SIGNOFF_DIR set to folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def corrupt(path, fault):
    """Damage a wrdata file in place in one of the ways a broken run can."""
    lines = path.read_text().splitlines(keepends=True)
    if fault == "no header":
        lines = lines[1:]
    elif fault == "truncated row":
        lines[-1] = lines[-1][: len(lines[-1]) // 2]
    elif fault == "non-numeric field":
        fields = lines[len(lines) // 2].split()
        fields[2] = "abc"
        lines[len(lines) // 2] = "  ".join(fields) + "\n"
    path.write_text("".join(lines))


FAULTS = ["missing file", "no header", "truncated row", "non-numeric field"]


@pytest.fixture(scope="module")
def rc_record(tmp_path_factory):
    """Run ngspice on tests/cases/rc.sp and return the path of the rc.txt that it writes."""
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text((CASES / "rc.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rc.txt"


# READING WRDATA

def test_read_wrdata_ngspice_output(rc_record):
    data = read_wrdata(rc_record)
    assert list(data) == ["v(in)", "v(out)", "i(v1)", "time"]
    assert data["time"].size == 344
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(30e-9)
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(in)"].max() == pytest.approx(1.0)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "header"),
        ("\n", "header"),
        ("0 0 1\n1e-9 0 1\n", "header"),
        (" time v(a) v(b)\n", "data rows"),
        (" time v(a) v(b)\n 0 1 2\n", "data rows"),
        (" time v(a) v(b)\n 0 1 2\n 1e-9 1\n", "garbled"),
        (" time v(a) v(b)\n 0 1 2\n 1e-9 1 2e\n", "garbled"),
        (" time v(a) v(b)\n 0 1 2\n 1e-9 1 abc\n", "garbled"),
        (" time v(a) v(b)\n 0 1 2 3\n 1e-9 1 2 3\n", "columns"),
        (" time v(a)\n 0 1\n 1e-9 nan\n", "NaN"),
        (" time v(a)\n 0 1\n 0 2\n", "not increasing"),
        (" time v(a)\n 2e-9 1\n 1e-9 2\n", "not increasing"),
        (" time v(a) v(a)\n 0 1 1\n 1e-9 2 2\n", "repeated"),
    ],
)
def test_read_wrdata_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


@pytest.mark.parametrize("fault", FAULTS)
def test_read_wrdata_rejects_damaged_ngspice_output(tmp_path, rc_record, fault):
    path = tmp_path / "rc.txt"
    if fault != "missing file":
        path.write_text(rc_record.read_text())
        corrupt(path, fault)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_column_accepts_names_with_and_without_wrapper():
    data = {"time": np.arange(3.0), "v(clk)": np.ones(3), "dout": np.zeros(3), "vdd#branch": -np.ones(3)}
    assert column(data, "clk")[0] == 1.0
    assert column(data, "v(dout)")[0] == 0.0
    assert column(data, "i(vdd)")[0] == -1.0
    with pytest.raises(ValueError, match="no vector"):
        column(data, "rst")
    with pytest.raises(ValueError, match="ambiguous"):
        column({"clk": np.ones(3), "v(clk)": np.ones(3)}, "clk")


# EDGES AND SAMPLING

def test_edges_of_ngspice_pulse(rc_record):
    # pulse(0 1 1n 1n 1n 5n 10n) crosses 0.5 halfway through each 1 ns edge
    data = read_wrdata(rc_record)
    rising = edges(data["time"], data["v(in)"], 0.5)
    falling = edges(data["time"], data["v(in)"], 0.5, rising=False)
    assert rising == pytest.approx([1.5e-9, 11.5e-9, 21.5e-9], abs=1e-13)
    assert falling == pytest.approx([7.5e-9, 17.5e-9, 27.5e-9], abs=1e-13)


def test_edges_of_uneven_square_wave():
    time = np.array([0.0, 1.0, 1.2, 4.0, 4.4, 10.0, 10.2, 13.0, 13.4, 15.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert edges(time, wave, 1.0) == pytest.approx([1.1, 10.1])
    assert edges(time, wave, 1.0, rising=False) == pytest.approx([4.2, 13.2])
    assert edges(time, wave, 0.5) == pytest.approx([1.05, 10.05])


def test_edges_rejects_bad_input():
    with pytest.raises(ValueError):
        edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        edges([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(ValueError):
        edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        edges([], [], 0.5)


def test_sample_at_interpolates_on_uneven_grid():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    wave = np.array([0.0, 2.0, -1.0, 4.0])
    assert sample_at(time, wave, [0.5, 1.25, 3.0, 4.0]) == pytest.approx([1.0, 0.5, 2.0, 4.0])
    with pytest.raises(ValueError, match="outside"):
        sample_at(time, wave, [4.5])
    with pytest.raises(ValueError, match="outside"):
        sample_at(time, wave, [-0.1, 1.0])
    with pytest.raises(ValueError):
        sample_at(time, wave, [])


# INTEGRATOR SWING

def swing_case(states):
    """Build clk, w1p and w1n with the given states and a spike after each falling edge."""
    record = make_record(np.ones(len(states)), states=np.asarray(states, dtype=float))
    return record["time"], record["v(w1p)"], record["v(w1n)"], record["v(clk)"]


def test_sampled_swing_ignores_spike_between_edges():
    time, wp, wn, clk = swing_case([0.1, -0.05, 0.08, 0.02])
    assert np.max(np.abs(wp - wn)) > 1.0
    assert sampled_swing(time, wp, wn, clk) == pytest.approx(0.1, abs=1e-9)


def test_sampled_swing_takes_magnitude_in_either_order():
    time, wp, wn, clk = swing_case([0.05, -0.2, 0.1, 0.0])
    assert sampled_swing(time, wp, wn, clk) == pytest.approx(0.2, abs=1e-9)
    assert sampled_swing(time, wn, wp, clk) == pytest.approx(0.2, abs=1e-9)

    time, wp, wn, clk = swing_case([0.05, 0.12, -0.3, 0.1])
    assert sampled_swing(time, wp, wn, clk) == pytest.approx(0.3, abs=1e-9)
    assert sampled_swing(time, wn, wp, clk) == pytest.approx(0.3, abs=1e-9)


def test_sampled_swing_window():
    time, wp, wn, clk = swing_case([0.4, 0.1, -0.2, 0.05, 0.5])
    _, fall = clock_edges(5)
    assert sampled_swing(time, wp, wn, clk, start=fall[1], stop=fall[3] + EDGE) == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(ValueError, match="no falling"):
        sampled_swing(time, wp, wn, clk, start=fall[1] + 2 * EDGE, stop=fall[1] + 3 * EDGE)


# POWER

def test_power_mw_time_weighted_on_uneven_grid():
    # 2 mA, a 20 ps step to 5 mA at 1 ns: 8.47 pC over 2 ns at 1.5 V is 6.3525 mW
    time = np.array([0.0, 0.1, 0.35, 1.0, 1.02, 1.7, 3.0]) * 1e-9
    current = np.array([-2.0, -2.0, -2.0, -2.0, -5.0, -5.0, -5.0]) * 1e-3
    assert power_mw(time, current, 1.5, 0.5e-9, 2.5e-9) == pytest.approx(6.3525, rel=1e-9)
    assert power_mw(time, -current, 1.5, 0.5e-9, 2.5e-9) == pytest.approx(-6.3525, rel=1e-9)
    assert power_mw(time, current, 1.5, 0.0, 1.0e-9) == pytest.approx(3.0, rel=1e-9)


def test_power_mw_sign_from_ngspice(rc_record):
    # the source delivers C dV while the cap charges, and ngspice reports that current as negative
    data = read_wrdata(rc_record)
    start, stop = 2e-9, 7e-9
    charge = 1e-12 * np.diff(sample_at(data["time"], data["v(out)"], [start, stop]))[0]
    expected = charge * 1.0 / (stop - start) * 1e3
    assert expected > 0.1
    assert power_mw(data["time"], data["i(v1)"], 1.0, start, stop) == pytest.approx(expected, rel=0.01)


def test_power_mw_rejects_bad_window():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([-1.0, -1.0, -1.0])
    with pytest.raises(ValueError, match="outside"):
        power_mw(time, current, 1.8, 0.5, 2.5)
    with pytest.raises(ValueError, match="before"):
        power_mw(time, current, 1.8, 1.5, 0.5)
    with pytest.raises(ValueError, match="positive"):
        power_mw(time, current, 0.0, 0.5, 1.5)
    with pytest.raises(ValueError):
        power_mw(time, current[:2], 1.8, 0.5, 1.5)


# BITSTREAM

def test_bits_after_reset_ignores_reset_and_counts_from_release(dc_case):
    record, loop_bits = dc_case
    assert np.array_equal(bits_after_reset(record, 200), loop_bits)
    assert np.array_equal(bits_after_reset(record, 10, skip=3), loop_bits[3:13])
    rise, _ = clock_edges(len(loop_bits) + RESET_CYCLES)
    assert bit_times(record, 1)[0] == pytest.approx(rise[RESET_CYCLES] + EDGE / 2, abs=1e-13)


def test_bits_after_reset_reads_rising_edges():
    # dout moves a quarter period after each rising edge, so a falling-edge read is one bit late
    bits = np.tile([1, 1, -1, 1, -1, -1, -1, 1], 4)
    record = make_record(bits, dout_delay=-PERIOD / 4)
    assert np.array_equal(bits_after_reset(record, 20), bits[RESET_CYCLES:RESET_CYCLES + 20])


def test_bits_after_reset_accepts_bare_names(dc_case):
    record, loop_bits = dc_case
    bare = {name.removeprefix("v(").removesuffix(")"): wave for name, wave in record.items()}
    assert "clk" in bare
    assert np.array_equal(bits_after_reset(bare, 200), loop_bits)


def test_bits_after_reset_fails_on_short_record(dc_case):
    # the record closes one clock after the last bit, so 201 edges follow the release
    record, _ = dc_case
    assert bits_after_reset(record, 201).size == 201
    with pytest.raises(ValueError, match="201 rising clk edges .* 202 needed"):
        bits_after_reset(record, 202)
    with pytest.raises(ValueError, match="210 needed"):
        bits_after_reset(record, 190, skip=20)
    with pytest.raises(ValueError, match="rst never falls"):
        bits_after_reset(dict(record, **{"v(rst)": np.zeros(record["time"].size)}), 10)
    with pytest.raises(ValueError):
        bits_after_reset(record, 0)


def test_mean_of_second_order_loop_tracks_dc():
    bits, _ = delta_sigma(np.full(1000, 0.3))
    assert mean_fs(bits) == pytest.approx(0.3, abs=0.01)
    assert error_fs(bits, 0.3) < 0.01


def test_error_of_stuck_bitstreams():
    stuck_low = -np.ones(200)
    assert error_fs(stuck_low, 0.5) == pytest.approx(1.5)
    assert not error_fs(stuck_low, 0.5) <= 0.02
    assert error_fs(np.ones(200), 0.5) == pytest.approx(0.5)
    assert error_fs(np.ones(200), -0.5) == pytest.approx(1.5)


def test_bitstream_checks():
    with pytest.raises(ValueError):
        mean_fs([])
    with pytest.raises(ValueError):
        mean_fs([1, -1, 0])
    with pytest.raises(ValueError):
        error_fs([1, -1], float("nan"))


# SPECTRUM

def test_sndr_of_second_order_loop():
    # Over 16 start phases this loop at -6 dBFS reads 66 to 74.5 dB with only nine
    # noise bins in band (69.0 dB at phase 0), so the test accepts 64 to 75 dB.
    size, skip = 2048, 64
    steps = np.arange(skip + size)
    bits, _ = delta_sigma(0.5 * np.sin(2 * np.pi * 5 * steps / size))
    bits = bits[skip:]
    fs = 10e6
    sndr = sndr_db(bits, fs, fs / 128, 5)
    assert 64 < sndr < 75
    assert sndr_db(bits, fs, fs / 128, 9) < sndr - 40
    assert sndr_db(bits, fs, fs / 128, 11) < sndr - 100


def test_sndr_of_sine_in_white_noise():
    # signal A^2/2 against noise sigma^2 spread over size/2 bins, of which `noise_bins` are counted
    size, fs, signal_bin = 16384, 1e6, 101
    amplitude, sigma = 0.5, 0.01
    rng = np.random.default_rng(7)
    steps = np.arange(size)
    record = amplitude * np.sin(2 * np.pi * signal_bin * steps / size + 0.3) + rng.normal(0, sigma, size)
    band = fs / 8
    noise_bins = (size // 8 - 2) - 5
    expected = 10 * math.log10(amplitude**2 / 2 / sigma**2 * (size / 2) / noise_bins)
    assert sndr_db(record, fs, band, signal_bin) == pytest.approx(expected, abs=1.0)
    assert sndr_db(record, fs, band, signal_bin + 40) < expected - 40


def test_sndr_window_keeps_out_of_band_tone_out():
    # a rectangular window leaks this off-bin tone into the band at about 35 dB below the signal
    steps = np.arange(2048)
    record = 0.5 * np.sin(2 * np.pi * 5 * steps / 2048) + np.sin(2 * np.pi * 200.5 * steps / 2048)
    assert sndr_db(record, 10e6, 78125, 5) > 100


def test_sndr_counts_band_edge_bin():
    # a coherent Hann tone puts 2/3 of its power in its bin and 1/6 in each neighbour, so a
    # tone on the edge bin 16 shows 5/6 of its power in band, and 1/6 if the edge were left out
    steps = np.arange(2048)
    record = 0.5 * np.sin(2 * np.pi * 5 * steps / 2048) + 0.01 * np.sin(2 * np.pi * 16 * steps / 2048)
    expected = 10 * math.log10((0.5 / 0.01) ** 2 * 6 / 5)
    assert sndr_db(record, 10e6, 78125, 5) == pytest.approx(expected, abs=0.01)


def test_sndr_rejects_bad_arguments():
    bits, _ = delta_sigma(0.5 * np.sin(2 * np.pi * 5 * np.arange(2048) / 2048))
    with pytest.raises(ValueError, match="integer"):
        sndr_db(bits, 10e6, 78125, 5.5)
    with pytest.raises(ValueError, match="within bins"):
        sndr_db(bits, 10e6, 78125, 4)
    with pytest.raises(ValueError, match="within bins"):
        sndr_db(bits, 10e6, 78125, 15)
    with pytest.raises(ValueError):
        sndr_db(bits[:32], 10e6, 78125, 5)
    with pytest.raises(ValueError):
        sndr_db(bits, 10e6, 6e6, 5)


# POST SCRIPTS

def test_dc_post_figures(tmp_path, dc_case):
    record, loop_bits = dc_case
    write_wrdata(tmp_path / "dc.txt", record)
    result, figures = run_post("dc_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"error_fs", "mean_fs", "power_mw", "w1_peak_v", "w2_peak_v"}
    assert figures["mean_fs"] == pytest.approx(np.mean(loop_bits), abs=1e-6)
    _, loop_states = delta_sigma(np.full(210, 0.5))
    peak = 0.25 * np.abs(loop_states[:200]).max()
    assert figures["w1_peak_v"] == pytest.approx(peak, abs=1e-6)
    assert figures["w2_peak_v"] == pytest.approx(peak / 2, abs=1e-6)
    assert figures["error_fs"] == pytest.approx(abs(np.mean(loop_bits) - 0.5), abs=1e-6)
    expected_power = (DRAWN + PULSE_CHARGE / PERIOD) * VDD * 1e3
    assert figures["power_mw"] == pytest.approx(expected_power, abs=1e-5)


def test_dc_post_counts_a_mode_change_record_from_the_last_release(tmp_path, dc_case):
    record, _ = dc_case
    write_wrdata(tmp_path / "dc.txt", record)
    _, expected = run_post("dc_post.py", tmp_path)

    # an earlier release, as before a mode change, must not move the count
    early = (record["time"] > PERIOD) & (record["time"] < 2 * PERIOD)
    changed = dict(record, **{"v(rst)": np.where(early, 0.0, record["v(rst)"])})
    folder = tmp_path / "modechange"
    folder.mkdir()
    write_wrdata(folder / "modechange.txt", changed)
    result, figures = run_post("dc_post.py", folder, "modechange.txt")
    assert result.returncode == 0, result.stderr
    assert figures == expected


@pytest.mark.parametrize("fault", FAULTS)
def test_dc_post_fails_on_damaged_record(tmp_path, dc_case, fault):
    if fault != "missing file":
        write_wrdata(tmp_path / "dc.txt", dc_case[0])
        corrupt(tmp_path / "dc.txt", fault)
    result, _ = run_post("dc_post.py", tmp_path)
    assert result.returncode != 0
    assert "dc_post:" in result.stderr
    assert " = " not in result.stdout


def test_sine_post_figures(tmp_path, sine_case):
    record, window_bits, window_states = sine_case
    write_wrdata(tmp_path / "sine.txt", record)
    result, figures = run_post("sine_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"sndr_db", "int1_swing_v"}
    assert figures["sndr_db"] == pytest.approx(sndr_db(window_bits, 10e6, 78125, 5), abs=2e-3)
    assert figures["int1_swing_v"] == pytest.approx(np.max(np.abs(window_states)), abs=2e-6)
    assert figures["int1_swing_v"] < 0.8


@pytest.mark.parametrize("fault", FAULTS)
def test_sine_post_fails_on_damaged_record(tmp_path, sine_case, fault):
    if fault != "missing file":
        write_wrdata(tmp_path / "sine.txt", sine_case[0])
        corrupt(tmp_path / "sine.txt", fault)
    result, _ = run_post("sine_post.py", tmp_path)
    assert result.returncode != 0
    assert "sine_post:" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", ["dc_post.py", "sine_post.py"])
def test_post_fails_without_signoff_dir(script):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
