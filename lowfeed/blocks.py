"""Model parameters from simulations of the blocks as built, at the corner that signoff sets."""

import math
import os
import re
import subprocess

import numpy as np

from lowfeed import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# Drawn sampling capacitors, one side: C1 is 8 units of 250 fF, C2 is 0.5 pF.
C1_DRAWN = 2.0e-12
C2_DRAWN = 0.5e-12
COMPARATOR_OFFSET = 0.030   # the specification's limit, taken at every corner
JITTER = 10e-12             # rms, from the bench clock

# Timing of the block transient: reset ends at 1625 ns, decision k is taken as clk falls at
# 1650.5 + 100 k ns, and the states are read 2.5 ns before that edge.
PERIOD = 100e-9
FIRST_EDGE = 1650.5e-9
RESET_CYCLES = 16
CYCLES = 40


class SimulationError(RuntimeError):
    pass


# DECKS
def cells(netlist_path, folder):
    """The cell netlist with repeated subcircuits dropped; ngspice wants each name once."""
    seen = set()
    kept = []
    skipping = False
    with open(netlist_path) as handle:
        for line in handle:
            start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if start:
                name = start.group(1).lower()
                skipping = name in seen
                seen.add(name)
            if not skipping:
                kept.append(line)
            if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
                skipping = False
    path = os.path.join(folder, "cells_once.spice")
    with open(path, "w") as handle:
        handle.writelines(kept)
    return path


def deck(bench, folder, header, netlist, control=None, parameters=None):
    """A bench deck with the corner's header, and the cells in place of the includes they provide. With
    `control`, the bench's .control section is replaced, and `parameters` set its .param values."""
    with open(os.path.join(BENCHES, bench)) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    with open(netlist) as handle:
        provided = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    kept = []
    for line in body:
        include = re.match(r"\s*\.include\s+\.\./circuits/(\S+)\.spice", line, re.IGNORECASE)
        if include and include.group(1) in provided:
            continue
        if include:
            line = f".include {os.path.join(ROOT, 'circuits', include.group(1) + '.spice')}"
        kept.append(line)
    body = kept
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", "\n".join(body), re.MULTILINE)) - provided)
    if wanted:
        body = [f".include {standard_cells(wanted, folder)}"] + body
    for name, value in (parameters or {}).items():
        body = [re.sub(rf"\b{name}\s*=\s*[^\s]+", f"{name}={value}", line)
                if line.lower().startswith(".param") else line for line in body]
    if control is not None:
        start = next(i for i, line in enumerate(body) if line.strip().lower() == ".control")
        body = body[:start] + control.strip().splitlines() + [".end"]
    path = os.path.join(folder, bench)
    with open(path, "w") as handle:
        handle.write("\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def standard_cells(names, folder):
    """The kit's netlists of the standard cells a bench instantiates (the flop that registers dout)."""
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                           "sky130_fd_sc_hd.spice")
    with open(library) as handle:
        text = handle.read()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise SimulationError(f"{name} is not in the kit's cell netlists")
        found.append(match.group(0))
    path = os.path.join(folder, "standard_cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(found) + "\n")
    return path


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def ngspice(deck_path, folder):
    """Runs a deck in its folder; its printed name = value lines, or SimulationError."""
    spiceinit(folder)
    log = os.path.splitext(deck_path)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line
              or "Timestep too small" in line]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{os.path.basename(deck_path)} failed: " + (errors[0] if errors else f"exit {result.returncode}"))
    return printed_figures(text)


def printed_figures(text):
    """The last value printed under each name, from the lines of the form `name = number` of a log."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# SEQUENCE
def sequence(cycles=CYCLES):
    """Input and decisions for the block transient. w1 is steered to +-60 mV in turns, so w2 ramps
    over about +-0.25 V and every regressor of the fits moves on its own."""
    levels = [0.3, 0.3, -0.3, 0.0, 0.6, -0.6, 0.15, -0.45]
    x = np.array([levels[(k // 3) % len(levels)] * model.FULL_SCALE for k in range(cycles)])
    v = np.empty(cycles)
    w1 = w2 = 0.0
    for k in range(cycles):
        target = 0.06 if (k // 10) % 4 in (0, 3) else -0.06
        steps = [0.25 * (x[k] - d * model.FULL_SCALE) - 1.6e-3 * w2 for d in (1.0, -1.0)]
        choice = int(abs(w1 + steps[1] - target) < abs(w1 + steps[0] - target))
        v[k] = (1.0, -1.0)[choice]
        w1, w2 = w1 + steps[choice], w2 + 0.5 * w1
    return x, v


def sequence_sources(x, v, vdd, path):
    """PWL sources: the input changes 10 ns after each decision edge, and each decision output rises
    1 ns after clk falls and returns to zero 1 ns after clk rises, like the comparator's."""
    edge = [FIRST_EDGE + k * PERIOD for k in range(x.size)]
    inp, inn = [(0.0, x[0])], []
    for k in range(1, x.size):
        t = edge[k - 1] + 10e-9
        inp += [(t, x[k - 1]), (t + 2e-9, x[k])]
    outp, outn = [(0.0, 0.0)], [(0.0, 0.0)]
    decisions = [(FIRST_EDGE - (RESET_CYCLES + 1 - j) * PERIOD, 1.0 if j % 2 else -1.0) for j in range(RESET_CYCLES + 1)]
    decisions += [(edge[k], v[k]) for k in range(x.size)]
    for t, d in decisions:
        if t < 0:
            continue
        high = outp if d > 0 else outn
        high += [(t + 1e-9, 0.0), (t + 2e-9, vdd), (t + 50.5e-9, vdd), (t + 51.5e-9, 0.0)]
    stop = FIRST_EDGE + x.size * PERIOD + 10e-9

    def pwl(points):
        return " ".join(f"{t:.4e} {value:.6g}" for t, value in points)

    with open(path, "w") as handle:
        handle.write(f".param tstop={stop:.4e}\n")
        handle.write(f"vinp inps 0 pwl({pwl([(t, 0.35 + value / 2) for t, value in inp])})\n")
        handle.write(f"vinn inns 0 pwl({pwl([(t, 0.35 - value / 2) for t, value in inp])})\n")
        handle.write(f"voutp outp 0 pwl({pwl(outp)})\n")
        handle.write(f"voutn outn 0 pwl({pwl(outn)})\n")


# FITS
def samples(table, count):
    """x, w1, w2 and y read 2.5 ns before each decision edge; for each integrator the steepest
    output slope in phase 2 and its largest jump against the step; and the phase-2 length."""
    time, p2, x, w1, w2, y = table
    instants = FIRST_EDGE - 2.5e-9 + PERIOD * np.arange(count + 1)
    if instants[-1] > time[-1]:
        raise SimulationError("the block transient ended early")
    read = [np.interp(instants, time, trace) for trace in (x, w1, w2, y)]

    rises = instants[:-1] + 2.5e-9
    slopes, kicks = [], []
    for trace, states in ((w1, read[1]), (w2, read[2])):
        slope = kick = 0.0
        for k, start in enumerate(rises):
            grid = start + np.arange(0.0, 48e-9, 0.25e-9)
            wave = np.interp(grid, time, trace) - states[k]
            on = np.interp(grid, time, p2) > 0.5
            step = states[k + 1] - states[k]

            # slopes over 2 ns, from 1.5 ns after phase 2 starts, so the switching spike is left out
            after = np.flatnonzero(on)
            if after.size < 16:
                raise SimulationError("phase 2 is missing from the block transient")
            settled = wave[after[0] + 6:after[-1] + 1]
            if settled.size > 8:
                slope = max(slope, float(np.max(np.abs(settled[8:] - settled[:-8])) / 2e-9))
            if abs(step) > 0.02:
                kick = max(kick, float(np.max(-wave[on] * np.sign(step))) / abs(step))
        slopes.append(slope)
        kicks.append(max(kick, 0.0))
    integrating = (p2 > 0.5) & (time > FIRST_EDGE)
    phase2 = float(np.sum(np.diff(time)[integrating[:-1]]) / count)
    return read, slopes, kicks, phase2


def least_squares(columns, target):
    matrix = np.column_stack(columns)
    solution, residual, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise SimulationError("the block transient does not separate the coefficients")
    error = target - matrix @ solution
    return solution, float(np.sqrt(np.mean(error ** 2)))


def coefficients(x, w1, w2, y, v):
    """a1, a1_dac, g1, a2, c1, c2, the summer gain and the first integrator's offset, with their signs."""
    count = v.size
    one = np.ones(count)
    step1 = np.diff(w1)
    step2 = np.diff(w2)
    (a1, a1_dac, g1, b1), rms1 = least_squares(
        [x[:count], -model.FULL_SCALE * v, -w2[:count], one], step1)
    (a2, b2), rms2 = least_squares([w1[:count], one], step2)
    (gain, s1, s2, by), rmsy = least_squares([x[:count], w1[:count], w2[:count], one], y[:count])
    return {
        "a1": a1, "a1_dac": a1_dac, "g1": g1, "a2": a2, "c1": s1 / gain, "c2": s2 / gain,
        "summer_gain": gain, "offset_v": b1 / a1,
        "fit_rms_w1_v": rms1, "fit_rms_w2_v": rms2, "fit_rms_y_v": rmsy,
    }


def noise(table, a1, g1, fs):
    """OTA1's noise at w1 in phase 2, without the sampled sources, referred to the input through the
    noise gain 1 + a1 + |g1|: the density below fs/2 and the total."""
    frequency, density = table
    gain = 1 + a1 + abs(g1)
    power = (density / gain) ** 2
    total = float(np.trapezoid(power, frequency))
    below = frequency <= fs / 2
    points = [[float(f), float(p)] for f, p in zip(frequency[below], power[below])]
    return points, total


# Sources that the model's kT/C term of C1 already counts: the switches of the first integrator's
# network in the phase-2 copy, and the reference resistors that feed its DAC.
SAMPLED_SOURCES = (".xph2.xnet.",)
REFERENCE_SOURCES = ("onoise_rrefp_", "onoise_rrefn_")


def read_raw(path):
    """The vectors of an ngspice binary raw file of real data, by name."""
    name = os.path.basename(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise SimulationError(f"{name}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{name} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise SimulationError(f"{name} holds complex or unknown data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
        names = [line.split()[1] for line in header[start:start + count]]
    except (KeyError, ValueError, IndexError):
        raise SimulationError(f"{name} has a garbled header") from None
    body = data[marker + len("Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points:
        raise SimulationError(f"{name} is short")
    values = np.frombuffer(body, dtype="<f8")
    table = values.reshape(points, count)
    return {vector: table[:, i] for i, vector in enumerate(names)}


def split_noise(vectors):
    """Frequency, the whole output density and the part of it from the sampled sources, V/sqrt(Hz).
    Each device's parts (thermal, flicker, gate and body terms) are summed as powers, and a device's own
    total is skipped so nothing counts twice."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {re.sub(r"[._][^._]*$", "", name) for name in names}
    parts = [name for name in names if name not in parents]
    switches = [name for name in parts if any(key in name for key in SAMPLED_SOURCES)]
    sampled = switches + [name for name in parts if name.startswith(REFERENCE_SOURCES)]
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise SimulationError("the noise run wrote no spectrum")
    if not switches:
        raise SimulationError("the noise run names none of the first integrator's switches")
    whole = vectors["onoise_spectrum"]
    power = sum(vectors[name] ** 2 for name in sampled)
    return vectors["frequency"], whole, np.sqrt(np.minimum(power, whole ** 2))


def read_table(path, columns):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < columns:
        raise SimulationError(f"{os.path.basename(path)} is short")
    return [data[:, i] for i in range(columns)]


# MEASUREMENT
# The summary count (the 1 after 5g) makes ngspice keep each source's density as a vector of its own.
NOISE_CONTROL = """
.control
op
noise v(a2p,a2n) vinj2p dec 20 10 5g 1
setplot noise1
write ota1_noise.raw
.endc
"""


def measure(folder, log=print):
    """Every parameter of the model at this corner, from simulations in `folder`."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = cells(os.environ["SIGNOFF_NETLIST"], folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    fs = 1 / PERIOD

    # AMPLIFIERS AT THEIR FEEDBACK FACTORS
    ota1 = ngspice(deck("ota1.sp", folder, header, netlist), folder)
    ota2 = ngspice(deck("ota2.sp", folder, header, netlist), folder)
    for name, figures in (("ota1", ota1), ("ota2", ota2)):
        for key in ("gain_db", "ugf_mhz"):
            if key not in figures:
                raise SimulationError(f"{name}.sp printed no {key}")

    # LOOP COEFFICIENTS
    x, v = sequence()
    sequence_sources(x, v, vdd, os.path.join(folder, "sequence.spice"))
    ngspice(deck("model_blocks.sp", folder, header, netlist), folder)
    table = read_table(os.path.join(folder, "blocks.txt"), 6)
    (xs, w1, w2, y), slopes, kicks, phase2 = samples(table, x.size)
    found = coefficients(xs, w1, w2, y, v)

    # OTA1 NOISE IN PHASE 2
    # The switches of C1's phase-2 path are taken out of the spectrum, because kT/C of C1 counts them.
    ngspice(deck("ota1.sp", folder, header, netlist, NOISE_CONTROL), folder)
    raw = os.path.join(folder, "ota1_noise.raw")
    frequency, whole, sampled = split_noise(read_raw(raw))
    os.remove(raw)
    own = np.sqrt(whole ** 2 - sampled ** 2)
    np.savetxt(os.path.join(folder, "ota1_noise.txt"), np.column_stack([frequency, whole, sampled, own]),
               header="frequency onoise_spectrum sampled ota1", comments="")
    points, total = noise((frequency, own), found["a1"], found["g1"], fs)
    share = float(np.trapezoid(sampled ** 2, frequency) / np.trapezoid(whole ** 2, frequency))

    params = {
        "fs_hz": fs,
        "a1": found["a1"], "a1_dac": found["a1_dac"], "g1": found["g1"], "a2": found["a2"],
        "c1": found["c1"], "c2": found["c2"], "coefficients_measured": 1,
        "gain1": 10 ** (ota1["gain_db"] / 20), "gain2": 10 ** (ota2["gain_db"] / 20),
        "offset_v": found["offset_v"],
        "tau1_ns": 1e3 / (2 * math.pi * ota1["ugf_mhz"]), "tau2_ns": 1e3 / (2 * math.pi * ota2["ugf_mhz"]),
        "slew1_v_per_us": slopes[0] / 1e6, "slew2_v_per_us": slopes[1] / 1e6,
        "kick1": kicks[0], "kick2": kicks[1],
        "phase2_ns": phase2 * 1e9,
        "c1_f": C1_DRAWN, "c2_f": C2_DRAWN, "temp_c": temp,
        "ota1_noise": points, "ota1_noise_total_v2": total,
        "comparator_offset_v": COMPARATOR_OFFSET, "summer_gain": found["summer_gain"],
        "jitter_s": JITTER,
    }
    extra = {key: found[key] for key in ("fit_rms_w1_v", "fit_rms_w2_v", "fit_rms_y_v")}
    extra.update(ota1_noise_sampled_share=share, ota1_gain_db=ota1["gain_db"], ota1_ugf_mhz=ota1["ugf_mhz"],
                 ota2_gain_db=ota2["gain_db"], ota2_ugf_mhz=ota2["ugf_mhz"])
    return model.check(params), extra
