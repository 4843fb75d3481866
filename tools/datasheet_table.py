"""Write the datasheet's performance table from the values of a whole sign-off run, between its markers."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- performance: begin -->"
END = "<!-- performance: end -->"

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
            about = spec.get("about", name) + (" (stretch)" if spec.get("stretch") else "")
            source = SOURCES[bench] + (f", {config.stem} alone" if alone and bench != "int1" else "")
            lines.append(f"| {about} | {value:.4g} | {spec.get('unit', '')} | {where} | {limit(spec)} | {source} |")
    return "\n".join(lines + [END])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run that made the figures, in words")
    parser.add_argument("--configs", nargs="+", type=Path, default=[Path("signoff/lowfeed.toml"), Path("signoff/int1.toml")])
    parser.add_argument("--folders", nargs="+", type=Path, default=[Path("build/signoff/lowfeed"), Path("build/signoff/int1")])
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args()
    text = args.datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{args.datasheet} needs exactly one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    try:
        args.datasheet.write_text(head + table(args.configs, args.folders, args.run) + tail)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main()
