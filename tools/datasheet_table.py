"""Write the datasheet's performance table from the values of a whole sign-off run, between its markers."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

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
SOURCES = {
    "dc": "transistors, extracted int1",
    "sine": "transistors, extracted int1",
    "startup": "transistors, extracted int1",
    "settle": "transistors, extracted int1",
    "agree": "transistors (extracted int1) and model",
    "model": "model, block runs with extracted int1",
    "ota1": "schematic, extracted loads",
    "ota2": "schematic",
    "comparator": "schematic",
    "tgate": "schematic",
    "clockgen": "schematic",
    "decimator": "RTL in Icarus",
    "flow": "decimator layout, OpenROAD",
    "int1": "layout",
}


# Rows whose limits file gives no description.
ABOUT = {
    "flow_setup_slow": "Decimator flow: worst setup slack, slow corner",
    "flow_hold_slow": "Decimator flow: worst hold slack, slow corner",
    "flow_setup_fast": "Decimator flow: worst setup slack, fast corner",
    "flow_hold_fast": "Decimator flow: worst hold slack, fast corner",
}

# Where a command that simulates no corner ran.
PLACE = {"decimator": "logic, no corner", "flow": "the flow's slow and fast corners"}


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
            source = SOURCES[bench] + (f", {config.stem} alone" if alone and bench != "int1" else "")
            lines.append(f"| {about} | {number(value)} | {spec.get('unit', '')} | {where} | {limit(spec)} | {source} |")
    return "\n".join(lines + [END])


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
    lines = [
        MODEL_BEGIN,
        f"Written by `tools/datasheet_table.py` from the model bench of {run}.",
        "",
        "| Parameter | Unit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for name, scale, unit, form in PARAMETERS:
        cells = [form.format(params[c][name] * scale) for c in corners]
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    lines.append("| SNDR at -6 dBFS | dB | " + " | ".join(f"{sndr[c]:.2f}" for c in corners) + " |")
    return "\n".join(lines + [MODEL_END])


def replace(text, begin, end, block):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"the datasheet needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + block + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run that made the figures, in words")
    parser.add_argument("--configs", nargs="+", type=Path, default=[Path("signoff/lowfeed.toml"), Path("signoff/int1.toml")])
    parser.add_argument("--folders", nargs="+", type=Path, default=[Path("build/signoff/lowfeed"), Path("build/signoff/int1")])
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args()
    try:
        text = args.datasheet.read_text()
        text = replace(text, BEGIN, END, table(args.configs, args.folders, args.run))
        text = replace(text, MODEL_BEGIN, MODEL_END, model_table(args.folders[0], args.run))
        args.datasheet.write_text(text)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main()
