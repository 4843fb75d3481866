import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import offset_share  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "offset_cells.spice").read_text()


def test_source_moves_only_the_p_input_fingers_of_int1():
    text, moved = offset_share.offset_source(CELLS, 0.01)
    assert moved == 2
    assert "voffset spx sp dc 0.01" in text
    lines = text.splitlines()
    assert sum(" spx " in line for line in lines if line.startswith("X")) == 2
    assert any(line.startswith("X3 xota_tail sn ") for line in lines)
    assert any(line.startswith("X4 xnet_c1rn p2 sp ") for line in lines)
    assert "X1 tail sp fold" in text


def test_schematic_instance_takes_the_source():
    schematic = CELLS.replace(".subckt int1 inp", ".subckt int1_extracted inp").replace(
        ".subckt int1_schematic", ".subckt int1")
    text, moved = offset_share.offset_source(schematic, -0.01)
    assert moved == 1
    assert "xota spx sn w1p" in text
    assert "voffset spx sp dc -0.01" in text


def test_cells_without_int1_fail():
    with pytest.raises(ValueError):
        offset_share.offset_source(CELLS.replace(".subckt int1 ", ".subckt int9 "), 0.01)


def test_share_of_known_offsets_in_both_orders():
    assert offset_share.share(0.0107, -0.0105, 0.01) == pytest.approx(1.06)
    assert offset_share.share(-0.0105, 0.0107, 0.01) == pytest.approx(-1.06)
    assert offset_share.share(0.0101 + 5e-5, -0.0101 + 5e-5) == pytest.approx(1.01)
