#!/usr/bin/env python3
"""Antenna verdict of each drawn cell from the log of its extraction (layout/extract.tcl).

    antenna_report.py build/extract/CELL/extract.log [...]

A log without Magic's closing line of the check, or with a violation, fails.
"""

import re
import sys

FINISHED = "antennacheck finished."
VIOLATION = re.compile(r"Antenna violation detected at plane (\S+)")
RATIO = re.compile(r"Effective antenna ratio ([0-9.]+) > limit ([0-9.]+)")


def read(path):
    """Violations of one log as (plane, ratio, limit); None where the check did not finish."""
    with open(path) as log:
        lines = [line.strip() for line in log]
    if FINISHED not in lines:
        return None
    found = []
    for index, line in enumerate(lines):
        match = VIOLATION.search(line)
        if not match:
            continue
        ratio = RATIO.search(lines[index + 1]) if index + 1 < len(lines) else None
        if ratio is None:
            raise ValueError(f"{path}: violation with no ratio after it: {line!r}")
        found.append((match.group(1), float(ratio.group(1)), float(ratio.group(2))))
    return found


def main(paths):
    if not paths:
        print("antenna: no extraction log named")
        return 1
    status = 0
    for path in paths:
        cell = path.rstrip("/").split("/")[-2]
        try:
            found = read(path)
        except (OSError, ValueError) as error:
            print(f"antenna {cell}: FAIL, {error}")
            status = 1
            continue
        if found is None:
            print(f"antenna {cell}: FAIL, the check did not finish ({path})")
            status = 1
        elif found:
            worst = max(ratio / limit for _, ratio, limit in found)
            planes = ", ".join(sorted({plane for plane, _, _ in found}))
            print(f"antenna {cell}: FAIL, {len(found)} violations on {planes}, worst {worst:.2f} times its limit")
            status = 1
        else:
            print(f"antenna {cell}: pass, no violation")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
