"""Behavioural model of the Lowfeed loop: the difference equations with one term for each non-ideality.

    w1[n+1] = (1 - p1) w1[n] + settle1( a1 (x[n] + e[n]) - a1_dac FS v[n] - g1 w2[n] )
    w2[n+1] = (1 - p2) w2[n] + settle2( a2 (w1[n] + e2[n]) )
    v[n]    = sign( x[n] + c1 w1[n] + c2 w2[n] + vos / k )

x, w1 and w2 are differential volts, FS = refp - refn = 0.5 V, v is +1 or -1. e[n] gathers what enters
with the input sample: the first integrator's offset, kT/C noise of C1, OTA1's noise and the error of a
jittered sample. p is the leakage pole of a finite-gain integrator, and (1 - m) its gain error, after
equation (11) of section 2-3 of 'Design of a Single-Loop Fifth-Order Sigma-Delta Modulator with 12 MHz
Nyquist Bandwidth and 15-Bit Resolution'. settle() is a single-pole step with slew limiting. vos is the
comparator offset, referred to the summer's input by its gain k.

OTA1's noise is an estimate from a .noise analysis, because ngspice has no periodic noise analysis and
its devices make no noise in a transient.

The kT/C term is 4kT/C1 at the input (and 4kT/C2 at w1): each side's C1 keeps kT/C1 when the input
switch opens in phase 1, and kT/C1 again when the DAC and right-plate switches open at the end of
phase 2, because the noise of a resistance in series with C1 integrates to kT/C1 whatever its value.
The .noise run holds OTA1 in phase 2 with that same series path (the DAC switch, the right-plate switch
and the reference resistor), so the noise of those elements is taken out of its spectrum before it is
referred to the input. What stays is OTA1's own noise with its bias, CMFB and loads. The noise of the
Cg switches is taken out as well. Their kT/Cg reaches the input scaled by (Cg/C1)^2, about 0.006 of
kT/C1, and the model leaves it out.
"""

import argparse
import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.5
OSR = 64

# PARAMETERS
# Each one is a number; null stands for an ideal value where the description says so.
PARAMETERS = {
    "fs_hz": "clock frequency",
    "a1": "first integrator, input coefficient",
    "a1_dac": "first integrator, DAC coefficient",
    "g1": "resonator coefficient, from w2 into the first integrator (signed)",
    "a2": "second integrator coefficient",
    "c1": "summer weight of w1 against x",
    "c2": "summer weight of w2 against x",
    "coefficients_measured": "1 when the coefficients come from transients of the circuit, so (1 - m) is in them",
    "gain1": "OTA1 DC gain at its feedback factor, V/V (null: infinite)",
    "gain2": "OTA2 DC gain at its feedback factor, V/V (null: infinite)",
    "offset_v": "first integrator offset referred to the input, V",
    "tau1_ns": "first integrator settling time constant in phase 2 (null: instant)",
    "tau2_ns": "second integrator settling time constant in phase 2 (null: instant)",
    "slew1_v_per_us": "first integrator output slew rate (null: unlimited)",
    "slew2_v_per_us": "second integrator output slew rate (null: unlimited)",
    "kick1": "first integrator output's jump against the step as phase 2 starts, in units of the step",
    "kick2": "second integrator output's jump against the step as phase 2 starts, in units of the step",
    "phase2_ns": "time the integrators have to settle",
    "c1_f": "sampling capacitor C1, one side (null: no kT/C noise)",
    "c2_f": "sampling capacitor C2, one side (null: no kT/C noise)",
    "temp_c": "temperature for kT/C",
    "ota1_noise": "OTA1 noise referred to the input: [[f_hz, V2/Hz], ...] below fs/2, with the total (null: none)",
    "ota1_noise_total_v2": "OTA1 noise referred to the input over every frequency, V2 (null: none)",
    "comparator_offset_v": "comparator offset at its input, V",
    "summer_gain": "summer gain k from x to the comparator input",
    "jitter_s": "rms jitter of the input sample",
}


def ideal(fs_hz=10e6):
    """The loop as planned, without any non-ideality."""
    return {
        "fs_hz": fs_hz, "a1": 0.25, "a1_dac": 0.25, "g1": 1.6e-3, "a2": 0.5, "c1": 8.0, "c2": 8.0,
        "coefficients_measured": 0, "gain1": None, "gain2": None, "offset_v": 0.0,
        "tau1_ns": None, "tau2_ns": None, "slew1_v_per_us": None, "slew2_v_per_us": None,
        "kick1": 0.0, "kick2": 0.0, "phase2_ns": 47.0,
        "c1_f": None, "c2_f": None, "temp_c": 27.0, "ota1_noise": None, "ota1_noise_total_v2": None,
        "comparator_offset_v": 0.0, "summer_gain": 1.0, "jitter_s": 0.0,
    }


def check(params):
    """The parameter set, complete and numeric, or ValueError."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be a table of name and value")
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ValueError("missing parameters: " + ", ".join(missing))
    unknown = [name for name in params if name not in PARAMETERS]
    if unknown:
        raise ValueError("unknown parameters: " + ", ".join(unknown))
    for name, value in params.items():
        if name == "ota1_noise":
            if value is not None and not (
                isinstance(value, list) and value
                and all(isinstance(p, list) and len(p) == 2 and all(_number(q) for q in p) for p in value)
            ):
                raise ValueError("ota1_noise must be a list of [f_hz, V2/Hz] pairs, or null")
        elif value is not None and not _number(value):
            raise ValueError(f"{name} = {value!r} is not a number")
    for name in ("fs_hz", "a1", "a1_dac", "a2", "c1", "c2", "phase2_ns", "summer_gain"):
        if params[name] is None:
            raise ValueError(f"{name} can't be null")
    for name in ("gain1", "gain2", "tau1_ns", "tau2_ns", "slew1_v_per_us", "slew2_v_per_us", "c1_f", "c2_f"):
        if params[name] is not None and params[name] <= 0:
            raise ValueError(f"{name} must be positive")
    for name in ("kick1", "kick2", "temp_c", "offset_v", "comparator_offset_v", "jitter_s"):
        if params[name] is None:
            raise ValueError(f"{name} can't be null")
    if params["kick1"] < 0 or params["kick2"] < 0 or params["jitter_s"] < 0:
        raise ValueError("kick1, kick2 and jitter_s can't be negative")
    if (params["ota1_noise"] is None) != (params["ota1_noise_total_v2"] is None):
        raise ValueError("ota1_noise and ota1_noise_total_v2 go together")
    return params


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load(path):
    """A parameter file, JSON; any fault in it is an error."""
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    return check(params)


# LEAKAGE
def leakage(gain, ratio):
    """Pole p and gain error m of a finite-gain integrator whose sampling-to-integrating ratio is `ratio`."""
    if gain is None:
        return 0.0, 0.0
    p = (ratio / gain) / (1 + (1 + ratio) / gain)
    m = (1 + ratio) / gain
    return p, m


# SETTLING
def settle(step, tau, slew, time, kick=0.0):
    """Part of `step` reached after `time`. The output first jumps back by kick times the step
    (charge through the integrating capacitor as phase 2 starts), then slews at `slew` until the
    linear tail with time constant `tau`."""
    if tau is None:
        return step
    distance = abs(step) * (1 + kick)
    if slew is None or distance <= slew * tau:
        error = distance * math.exp(-time / tau)
    else:
        slewing = distance / slew - tau
        if slewing >= time:
            error = distance - slew * time
        else:
            error = slew * tau * math.exp(-(time - slewing) / tau)
    return step - math.copysign(error, step)


# NOISE
def colored_noise(spectrum, total, fs, count, rng):
    """A sampled noise sequence whose one-sided density below fs/2 follows `spectrum` and whose variance
    is `total`: what lies above fs/2 folds down as white noise."""
    f = np.array([p[0] for p in spectrum])
    density = np.array([p[1] for p in spectrum])
    bins = np.fft.rfftfreq(count, 1 / fs)
    shape = np.exp(np.interp(np.log(np.maximum(bins, f[0])), np.log(f), np.log(density)))
    below = np.trapezoid(shape, bins)
    folded = max(total - below, 0.0) / (fs / 2)
    shape = shape + folded
    shape[0] = 0.0
    amplitude = np.sqrt(count * fs * shape / 2)
    spectrum_draw = amplitude * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / math.sqrt(2)
    return np.fft.irfft(spectrum_draw, count)


def input_errors(params, x, rng):
    """e[n] of the first integrator and e2[n] of the second, in volts."""
    count = x.size
    fs = params["fs_hz"]
    kelvin = params["temp_c"] + 273.15
    error = np.full(count, params["offset_v"])
    error2 = np.zeros(count)
    if params["c1_f"] is not None:
        error += rng.standard_normal(count) * math.sqrt(4 * BOLTZMANN * kelvin / params["c1_f"])
    if params["c2_f"] is not None:
        error2 += rng.standard_normal(count) * math.sqrt(4 * BOLTZMANN * kelvin / params["c2_f"])
    if params["ota1_noise"] is not None:
        error += colored_noise(params["ota1_noise"], params["ota1_noise_total_v2"], fs, count, rng)
    if params["jitter_s"]:
        error += np.gradient(x) * fs * rng.standard_normal(count) * params["jitter_s"]
    return error, error2


# LOOP
def simulate(params, x, seed=1):
    """Bits v[n] and states w1[n], w2[n] (before sample n is taken) for the input x[n] in volts."""
    check(params)
    x = np.asarray(x, dtype=float)
    rng = np.random.default_rng(seed)
    error, error2 = input_errors(params, x, rng)
    a1, a1_dac, g1, a2 = params["a1"], params["a1_dac"], params["g1"], params["a2"]
    p1, m1 = leakage(params["gain1"], a1 + abs(g1))
    p2, m2 = leakage(params["gain2"], a2)
    if not params["coefficients_measured"]:
        a1, a1_dac, g1, a2 = a1 * (1 - m1), a1_dac * (1 - m1), g1 * (1 - m1), a2 * (1 - m2)
    c1, c2 = params["c1"], params["c2"]
    threshold = -params["comparator_offset_v"] / params["summer_gain"]
    tau1 = params["tau1_ns"] and params["tau1_ns"] * 1e-9
    tau2 = params["tau2_ns"] and params["tau2_ns"] * 1e-9
    slew1 = params["slew1_v_per_us"] and params["slew1_v_per_us"] * 1e6
    slew2 = params["slew2_v_per_us"] and params["slew2_v_per_us"] * 1e6
    kick1, kick2 = params["kick1"], params["kick2"]
    time = params["phase2_ns"] * 1e-9

    count = x.size
    bits = np.empty(count)
    state1 = np.empty(count)
    state2 = np.empty(count)
    w1 = w2 = 0.0
    for n in range(count):
        state1[n], state2[n] = w1, w2
        v = 1.0 if x[n] + c1 * w1 + c2 * w2 >= threshold else -1.0
        bits[n] = v
        step1 = a1 * (x[n] + error[n]) - a1_dac * FULL_SCALE * v - g1 * w2
        step2 = a2 * (w1 + error2[n])
        w1, w2 = (1 - p1) * w1 + settle(step1, tau1, slew1, time, kick1), \
            (1 - p2) * w2 + settle(step2, tau2, slew2, time, kick2)
    return bits, state1, state2


# MEASURES
def sine(count, level_dbfs, fs, cycles=None):
    """A coherent sine at `level_dbfs`, with an odd number of cycles near a fifth of the band."""
    if cycles is None:
        cycles = int(count / (2 * OSR) / 5) | 1
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count), cycles


def sndr_db(bits, cycles, osr=OSR):
    """SNDR in the band fs/(2 osr), Hann window, the signal in its bin and two either side."""
    count = bits.size
    window = np.hanning(count)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    band = count // (2 * osr)
    signal = power[cycles - 2:cycles + 3].sum()
    noise = power[3:band + 1].sum() - signal
    return 10 * math.log10(signal / noise)


def run_sine(params, count=2 ** 16, level_dbfs=-6.0, seed=1):
    x, cycles = sine(count, level_dbfs, params["fs_hz"])
    bits, _, _ = simulate(params, x, seed)
    return sndr_db(bits, cycles), bits


def report(params, sndr=None):
    """Lines of name = value: the figure and every parameter beside it."""
    lines = [] if sndr is None else [f"sndr_db = {sndr:.2f}"]
    for name in PARAMETERS:
        value = params[name]
        if name == "ota1_noise":
            if value is not None:
                inband = np.trapezoid([p[1] for p in value if p[0] <= params["fs_hz"] / (2 * OSR)],
                                      [p[0] for p in value if p[0] <= params["fs_hz"] / (2 * OSR)])
                lines.append(f"ota1_noise_points = {len(value)}")
                lines.append(f"ota1_noise_inband_v2 = {inband:.4g}")
            continue
        if value is not None:
            lines.append(f"{name} = {value:.6g}")
    return lines


# DC TRANSFER
# Levels of the gain error, offset from simple fractions, where a leaky loop can lock to a short pattern.
GAIN_LEVELS = np.linspace(-0.6, 0.6, 25) + 0.0037


def dc_transfer(params, levels, count=2 ** 17, seeds=(1, 2)):
    """Gain error of the bitstream mean against the DC inputs `levels` (FS), as a least-squares slope
    less one; the slope of the mean of w2 (FS) against the input; and the largest distance of a mean
    from the fitted line (FS). Each level's figures are the mean over `seeds`."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or np.ptp(levels) == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("the DC transfer needs at least two different finite levels")
    means = np.empty(levels.size)
    states = np.empty(levels.size)
    for i, level in enumerate(levels):
        runs = [simulate(params, np.full(count, level * FULL_SCALE), seed) for seed in seeds]
        means[i] = np.mean([bits.mean() for bits, _, _ in runs])
        states[i] = np.mean([w2.mean() for _, _, w2 in runs]) / FULL_SCALE
    line = np.polyfit(levels, means, 1)
    return line[0] - 1, np.polyfit(levels, states, 1)[0], float(np.max(np.abs(means - np.polyval(line, levels))))


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lowfeed.model", description="Lowfeed behavioural model")
    parser.add_argument("--params", help="JSON parameter file (default: the ideal loop)")
    parser.add_argument("--samples", type=int, default=2 ** 16)
    parser.add_argument("--level", type=float, default=-6.0, help="sine level, dBFS")
    parser.add_argument("--dc", type=float, help="DC input in FS instead of a sine")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--bits", help="write the bitstream here, one 1 or 0 a line")
    parser.add_argument("--gain-error", action="store_true",
                        help="DC gain error over 25 levels from -0.6 to +0.6 FS instead of a sine")
    args = parser.parse_args(argv)

    try:
        params = load(args.params) if args.params else ideal()
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    if args.gain_error:
        error, slope, distance = dc_transfer(params, GAIN_LEVELS, args.samples, (args.seed, args.seed + 1))
        print(f"gain_error_ppm = {error * 1e6:.1f}\nw2_slope = {slope:.5f}\nline_distance_fs = {distance:.3g}")
        print("\n".join(report(params)))
        return 0
    if args.dc is not None:
        x = np.full(args.samples, args.dc * FULL_SCALE)
        bits, _, _ = simulate(params, x, args.seed)
        lines = [f"mean_fs = {np.mean(bits):.6f}"] + report(params)
    else:
        sndr, bits = run_sine(params, args.samples, args.level, args.seed)
        lines = report(params, sndr)
    print("\n".join(lines))
    if args.bits:
        with open(args.bits, "w") as handle:
            handle.write("\n".join("1" if b > 0 else "0" for b in bits) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
