"""Write the datasheet's performance table from the values of a whole sign-off run, between its markers."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lowfeed import blocks, model  # noqa: E402

BEGIN = "<!-- performance: begin -->"
END = "<!-- performance: end -->"
MODEL_BEGIN = "<!-- model: begin -->"
MODEL_END = "<!-- model: end -->"

# Model parameters shown, with their scale and unit.
PARAMETERS = [
    ("a1", 1, "", "{:.4f}"), ("a1_dac", 1, "", "{:.4f}"), ("g1", 1e3, "1e-3", "{:+.3f}"),
    ("a2", 1, "", "{:.4f}"), ("c1", 1, "", "{:.3f}"), ("c2", 1, "", "{:.3f}"),
    ("summer_gain", 1, "", "{:.4f}"), ("offset_v", 1e6, "uV", "{:.0f}"),
    ("gain1", 1, "V/V", "{:.0f}"), ("gain2", 1, "V/V", "{:.0f}"), ("tau1_ns", 1, "ns", "{:.2f}"),
    ("tau2_ns", 1, "ns", "{:.2f}"), ("slew1_v_per_us", 1, "V/us", "{:.0f}"), ("slew2_v_per_us", 1, "V/us", "{:.0f}"),
    ("kick1", 1, "steps", "{:.2f}"), ("kick2", 1, "steps", "{:.2f}"), ("phase2_ns", 1, "ns", "{:.1f}"),
    ("ota1_noise_total_v2", 1e9, "1e-9 V2", "{:.1f}"), ("temp_c", 1, "C", "{:.0f}"),
]

# What each bench simulates.
MODULATOR = "transistors, every block extracted"
SOURCES = {
    "dc": MODULATOR,
    "sine": MODULATOR,
    "startup": MODULATOR,
    "settle": "transistors, extracted int1, int2, bias cell and clock generator",
    "powerdown": MODULATOR,
    "wakeup": MODULATOR,
    "chop": f"{MODULATOR}, and block runs",
    "modechange": MODULATOR,
    "agree": f"{MODULATOR}, and model",
    "model": "model, block runs with every block extracted",
    "ota1": "schematic, extracted loads",
    "ota2": "schematic, extracted loads",
    "comparator": "schematic",
    "tgate": "schematic",
    "clockgen": "extracted clock generator",
    "decimator": "RTL in Icarus",
    "flow": "decimator layout, OpenROAD",
    "int1": "layout",
}


# Configurations in the table, the modulator's first
CONFIGS = ["lowfeed", "int1", "int2", "quantizer", "bias", "clockgen", "inchop"]

# Power-down and wake-up at every corner: the rows and the column each fills.
POWERDOWN_BEGIN = "<!-- powerdown: begin -->"
POWERDOWN_END = "<!-- powerdown: end -->"
POWERDOWN_COLUMNS = [
    (("pd_current_tt", "pd_current"), "Supply current in power-down, clock running", "uA", "{:.3f}"),
    (("wake_fast",), "From pd falling to the first counted bit, fast mode", "us", "{:.2f}"),
    (("wake_slow",), "The same, slow mode", "us", "{:.2f}"),
]

# Rows that CI judges at their bounding corner alone; `make corners` runs the rest.
OUTSIDE_CI = {("wake_fast",), ("wake_slow",)}

# Rows whose limits file gives no description.
ABOUT = {
    "flow_setup_slow": "Decimator flow: worst setup slack, slow corner",
    "flow_hold_slow": "Decimator flow: worst hold slack, slow corner",
    "flow_setup_fast": "Decimator flow: worst setup slack, fast corner",
    "flow_hold_fast": "Decimator flow: worst hold slack, fast corner",
}

# Where a command that simulates no corner ran.
PLACE = {"decimator": "logic, no corner", "flow": "the flow's slow and fast corners"}

# DC accuracy: figures of the OTA1 bench's mismatch runs, with their words and formats.
DC_BENCH = "ota1"
DC_FIGURES = [
    ("offset_mv", "Input-referred offset from OTA1", "mV", "{:+.3f}", "{:.3f}"),
    ("ota1_offset_mv", "OTA1 input offset, phase-2 copy", "mV", "{:+.3f}", "{:.3f}"),
    ("gain_error_ppm", "Gain error of the loop as planned at this OTA1 gain, slope over +-0.6 FS", "ppm", "{:+.1f}", "{:.2f}"),
]


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def rows(configs):
    """Every [[spec]] of the configurations and the files they include, in order."""
    found = []
    for config in configs:
        data = tomllib.loads(config.read_text())
        included = data.get("include")
        if included:
            found += rows([Path(included)])
        found += data.get("spec", [])
    return found


def worst(spec, values):
    numbers = [(float(v["value"]), v["where"]) for v in values]
    if "min" in spec:
        return min(numbers)
    return max(numbers)


def mismatch_runs(configs):
    """Corners and sample count of the DC bench's mismatch row."""
    for spec in rows(configs):
        if spec["figure"].split(".")[0] == DC_BENCH and "samples" in spec:
            return spec["corners"], spec["samples"]
    raise ValueError(f"no mismatch row on the {DC_BENCH} bench")


def run_figures(log):
    """The last value printed under each name in a run's log."""
    return blocks.printed_figures(log.read_text(errors="replace"))


def spread(values):
    """Mean, sigma and the value farthest from zero."""
    return statistics.mean(values), statistics.stdev(values), max(values, key=abs)


def dc_accuracy(folder, corners, count):
    """For each figure and corner: mean, sigma and worst over the mismatch samples' logs."""
    found = {}
    for corner in corners:
        logs = sorted((folder / "spec" / DC_BENCH).glob(f"{corner}_sample_*/run.log"))
        if len(logs) != count:
            raise ValueError(f"{len(logs)} mismatch runs of {DC_BENCH} at {corner}, {count} expected")
        samples = [run_figures(log) for log in logs]
        for name, *_ in DC_FIGURES:
            missing = [str(log.parent.name) for log, figures in zip(logs, samples) if name not in figures]
            if missing:
                raise ValueError(f"{name} is missing from " + ", ".join(missing))
            found[name, corner] = spread([figures[name] for figures in samples])
    return found


def model_gain_error(folder, corner):
    """The gain error that the model bench printed at this corner, ppm."""
    log = folder / "spec" / "model" / corner / "command.log"
    if not log.exists():
        raise ValueError(f"no model run at {corner}")
    figures = run_figures(log)
    if "gain_error_ppm" not in figures:
        raise ValueError(f"the model run at {corner} printed no gain_error_ppm")
    return figures["gain_error_ppm"]


def dc_table(folder, corners, count):
    lines = [
        f"DC accuracy over the {count} mismatch samples of the OTA1 loop bench at each corner (schematic, extracted",
        "loads), and the model's gain error with each corner's measured coefficients. The offset is OTA1's,",
        "referred to the modulator's input through C1 and Cg. The parasitics of the right-plate nets, which the",
        "bench's network leaves out, add a few percent on the extracted int1. The bench's gain error is that of",
        "the loop as planned, and the other contributions are in the DC accuracy note.",
        "",
        "| Quantity | Corner | Mean | Sigma | Worst | Unit | Simulated on |",
        "|---|---|---|---|---|---|---|",
    ]
    found = dc_accuracy(folder, corners, count)
    for name, about, unit, form, spread_form in DC_FIGURES:
        for corner in corners:
            mean, sigma, worst = found[name, corner]
            lines.append(f"| {about} | {corner} | {form.format(mean)} | {spread_form.format(sigma)} | {form.format(worst)} | {unit} "
                         f"| {SOURCES[DC_BENCH]} |")
    for corner in corners:
        error = model_gain_error(folder, corner)
        lines.append(f"| Gain error, model with this corner's coefficients, slope over +-0.6 FS | {corner} | {error:+.1f} | one run "
                     f"| {error:+.1f} | ppm | {SOURCES['model']} |")
    return lines


def figure_of_merit(folder):
    """Schreier figure of merit from the model's worst SNDR and the fast-mode power at tt:
    the value in dB, the SNDR's corner, the SNDR and the power in mW."""
    sndr, power = {}, None
    with open(folder / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == "model_sndr":
                sndr[entry["where"]] = float(entry["value"])
            elif entry["row"] == "power_fast" and entry["where"].split()[0] == "tt":
                power = float(entry["value"])
    if not sndr or power is None:
        raise ValueError("the run has no model SNDR or no fast-mode power at tt")
    corner = min(sndr, key=sndr.get)
    params = json.loads((folder / "spec" / "model" / corner / "params.json").read_text())
    band = params["fs_hz"] / (2 * model.OSR)
    return sndr[corner] + 10 * math.log10(band / (power * 1e-3)), corner, sndr[corner], power


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "printed"


def table(configs, folders, run):
    lines = [
        BEGIN,
        f"Written by `tools/datasheet_table.py` from {run}. Each figure is the worst over the corners,",
        "modes and samples that its row covers.",
        "",
        "| Parameter | Worst | Unit | Where | Limit | Simulated on |",
        "|---|---|---|---|---|---|",
    ]
    for config, folder in zip(configs, folders):
        values = {}
        with open(folder / "spec" / "values.csv") as handle:
            for entry in csv.DictReader(handle):
                values.setdefault(entry["row"], []).append(entry)
        alone = config.stem != "lowfeed"
        for spec in rows([config]):
            name = spec["name"]
            if name not in values:
                raise ValueError(f"the run of {config} has no value for row {name}")
            value, where = worst(spec, values[name])
            bench = spec["figure"].split(".")[0]
            about = spec.get("about", ABOUT.get(name, name))
            if spec.get("stretch") and "stretch" not in about.lower():
                about += " (stretch)"
            where = PLACE.get(bench, where)
            if not alone:
                source = SOURCES[bench]
            elif bench == config.stem:
                source = "layout"
            else:
                source = f"extracted {config.stem} alone"
            lines.append(f"| {about} | {number(value)} | {spec.get('unit', '')} | {where} | {limit(spec)} | {source} |")
    merit, corner, sndr, power = figure_of_merit(folders[0])
    lines.append(f"| Schreier figure of merit, SNDR + 10 log10(BW/P), from {sndr:.2f} dB and {power:.4g} mW | "
                 f"{merit:.1f} | dB | model {corner}, power at tt | printed | {SOURCES['model']}; {SOURCES['dc']} |")
    corners, count = mismatch_runs(configs[:1])
    return "\n".join(lines + [""] + dc_table(folders[0], corners, count) + [END])


def corner_table_head(marker, source, first, corners):
    """Opening lines of a table with a column a corner."""
    return [
        marker,
        f"Written by `tools/datasheet_table.py` from {source}.",
        "",
        f"| {first} | Unit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]


def model_table(folder, run):
    """Every corner's model parameters and SNDR, from the params.json the model bench wrote."""
    corners = sorted(p.name for p in (folder / "spec" / "model").iterdir() if (p / "params.json").exists())
    if not corners:
        raise ValueError(f"no model parameters under {folder / 'spec' / 'model'}")
    params = {c: json.loads((folder / "spec" / "model" / c / "params.json").read_text()) for c in corners}
    sndr = {}
    with open(folder / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == "model_sndr":
                sndr[entry["where"]] = float(entry["value"])
    lines = corner_table_head(MODEL_BEGIN, f"the model bench of {run}", "Parameter", corners)
    for name, scale, unit, form in PARAMETERS:
        cells = [form.format(params[c][name] * scale) for c in corners]
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    lines.append("| SNDR at -6 dBFS | dB | " + " | ".join(f"{sndr[c]:.2f}" for c in corners) + " |")
    return "\n".join(lines + [MODEL_END])


def measured(log, name):
    """The last value of an ngspice measure in a run's log; an average prints its window after it."""
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)(?:\s+from=.*)?$", log.read_text(errors="replace"), re.M)
    if not found:
        raise ValueError(f"{log} has no measure {name}")
    return float(found[-1])


def powerdown_table(folder, run):
    """Power-down current and wake-up times at each corner, from the run's values."""
    found = {}
    with open(folder / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            for rows_of, *_ in POWERDOWN_COLUMNS:
                if entry["row"] in rows_of:
                    found[rows_of, entry["where"].split()[0]] = float(entry["value"])
    corners = sorted({corner for _, corner in found})
    lines = corner_table_head(POWERDOWN_BEGIN, run, "Quantity", corners)
    for rows_of, about, unit, form in POWERDOWN_COLUMNS:
        missing = [corner for corner in corners if (rows_of, corner) not in found]
        if missing and rows_of not in OUTSIDE_CI:
            raise ValueError(f"the run has no {' or '.join(rows_of)} at " + ", ".join(missing))
        cells = [form.format(found[rows_of, c]) if (rows_of, c) in found else "outside CI" for c in corners]
        lines.append(f"| {about} | {unit} | " + " | ".join(cells) + " |")
    pins = []
    for corner in corners:
        log = folder / "spec" / "powerdown" / corner / "run.log"
        if not log.exists():
            raise ValueError(f"no powerdown run at {corner}")
        pins.append(f"{measured(log, 'ibias_pd_v'):.3f}")
    lines.append("| `ibias` pin in power-down, 10 uA from the host | V | " + " | ".join(pins) + " |")
    return "\n".join(lines + [POWERDOWN_END])


def replace(text, begin, end, block):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"the datasheet needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + block + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run that made the figures, in words")
    parser.add_argument("--configs", nargs="+", type=Path, default=[Path(f"signoff/{name}.toml") for name in CONFIGS])
    parser.add_argument("--folders", nargs="+", type=Path, default=[Path(f"build/signoff/{name}") for name in CONFIGS])
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args()
    try:
        text = args.datasheet.read_text()
        text = replace(text, BEGIN, END, table(args.configs, args.folders, args.run))
        text = replace(text, MODEL_BEGIN, MODEL_END, model_table(args.folders[0], args.run))
        text = replace(text, POWERDOWN_BEGIN, POWERDOWN_END, powerdown_table(args.folders[0], args.run))
        args.datasheet.write_text(text)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main()
