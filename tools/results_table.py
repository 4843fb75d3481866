"""Write the results table of the last `signoff run` into README.md, between its two markers."""

import argparse
import json
import sys
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def section(folder):
    rows = (folder / "spec" / "table.md").read_text().strip()
    report = json.loads((folder / "report.json").read_text())
    verdict = report.get("verdict")
    if not verdict:
        raise ValueError(f"{folder / 'report.json'} has no verdict")
    signed = "so it is signed off" if verdict == "PASS" else "so it is not signed off"
    return [f"### {folder.name}", "", f"Its last line was SIGNOFF {verdict}, {signed}.", "", rows, ""]


def table(folders, run):
    lines = [
        BEGIN,
        "## Results",
        "",
        f"Written by `tools/results_table.py` from the `signoff run` of each configuration in {run}.",
        "Every block of the modulator is drawn, so every modulator bench (dc, sine, startup, powerdown, wakeup,",
        "modechange, chop, and the block runs of the model and agreement benches) simulates the project's extraction",
        "of the layouts of the drawn cells it holds: int1, int2, the quantizer, the bias cell, the clock generator",
        "and the input chopper (Magic, capacitance only, parallel fingers merged by `tools/merge_fingers.py`).",
        "The model, decimator and flow figures come from command benches. The OTA benches load each OTA with the",
        "schematic network plus the extracted parasitics as lumped loads. In the lowfeed table the sign-off command",
        "writes \"met on the schematic\" for some rows whose bench simulates extracted cells too; the datasheet's",
        "performance table says what each row was simulated on.",
        "The open items are listed in `signoff/pending`.",
        "",
    ]
    for folder in folders:
        lines += section(folder)
    return "\n".join(lines + [END])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run that made the figures, in words")
    parser.add_argument("--folders", nargs="+", type=Path,
                        default=[Path(f"build/signoff/{name}") for name in ("lowfeed", "int1", "int2", "quantizer", "bias", "clockgen", "inchop")])
    parser.add_argument("--readme", default="README.md", type=Path)
    args = parser.parse_args()
    text = args.readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{args.readme} needs exactly one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    try:
        args.readme.write_text(head + table(args.folders, args.run) + tail)
    except (OSError, ValueError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
