"""Share of OTA1's offset at the modulator's input, from the model bench's block transient rerun with a
source in series with OTA1's P input."""

import argparse
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lowfeed import blocks  # noqa: E402

STEP = 0.01    # V, each sign


def offset_source(text, value):
    """The cells netlist with a source of `value` V between sp and OTA1's P input in int1: the first pin
    of an ota1 instance (schematic) or the gates of the P-input fingers (extraction)."""
    lines = []
    inside = False
    moved = 0
    for line in text.splitlines():
        lower = line.lower()
        tokens = line.split()
        if lower.startswith(".subckt int1 "):
            inside = True
            lines += [line, f"voffset spx sp dc {value}"]
            continue
        if inside and lower.startswith(".ends"):
            inside = False
        if inside and tokens and tokens[0][0] in "xX":
            if tokens[-1].lower() == "ota1" and tokens[1] == "sp":
                tokens[1] = "spx"
            elif len(tokens) > 5 and tokens[2] == "sp" and "pfet" in tokens[5].lower():
                tokens[2] = "spx"
            else:
                tokens = None
            if tokens:
                line = " ".join(tokens)
                moved += 1
        lines.append(line)
    if not moved:
        raise ValueError("no OTA1 P input on sp in subcircuit int1")
    return "\n".join(lines) + "\n", moved


def share(plus, minus, step=STEP):
    """Input-referred offset per volt of OTA1 input offset, from the fitted offsets at +step and -step.
    A source of +step on the P input is an OTA whose balance needs sp - sn = -step."""
    return (plus - minus) / (2 * step)


def fitted_offset(run, folder, value):
    """Offset that the block transient's fit gives with the source set to `value`."""
    folder.mkdir(parents=True, exist_ok=True)
    text, moved = offset_source((run / "cells_once.spice").read_text(), value)
    (folder / "cells_once.spice").write_text(text)
    for name in ("header.spice", "sequence.spice"):
        shutil.copy(run / name, folder / name)
    deck = (run / "model_blocks.sp").read_text().replace(str(run.resolve()), str(folder.resolve()))
    (folder / "model_blocks.sp").write_text(deck)
    blocks.ngspice(str(folder / "model_blocks.sp"), str(folder))
    x, v = blocks.sequence()
    (xs, w1, w2, y), _, _, _ = blocks.samples(blocks.read_table(str(folder / "blocks.txt"), 6), x.size)
    return blocks.coefficients(xs, w1, w2, y, v), moved


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench's run folder, spec/model/CORNER")
    parser.add_argument("out", type=Path, help="a folder of its own for the two runs")
    args = parser.parse_args()
    try:
        plus, moved = fitted_offset(args.run, args.out / "plus", STEP)
        minus, _ = fitted_offset(args.run, args.out / "minus", -STEP)
    except (OSError, ValueError, blocks.SimulationError) as error:
        sys.exit(f"offset_share: {error}")
    print(f"inputs_moved = {moved}")
    print(f"offset_plus_v = {plus['offset_v']:.6g}")
    print(f"offset_minus_v = {minus['offset_v']:.6g}")
    print(f"g1_over_a1 = {plus['g1'] / plus['a1']:.5f}")
    print(f"offset_share = {share(plus['offset_v'], minus['offset_v']):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
