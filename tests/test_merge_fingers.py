import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def run(tmp_path, flat_text=None, cell="cell"):
    flat = CASES / "merge_flat.spice"
    if flat_text is not None:
        flat = tmp_path / "flat.spice"
        flat.write_text(flat_text)
    out = tmp_path / "out.spice"
    status = merge_fingers.main([str(flat), cell, str(CASES / "merge_cell.spice"), "-o", str(out)])
    return status, out


def devices(out):
    found = {}
    for line in out.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xm"):
            params = dict(word.split("=") for word in words[6:])
            found[(words[2], words[5])] = (words[1:5], {k: float(v) for k, v in params.items()})
    return found


def test_fingers_become_one_device_with_whole_width(tmp_path):
    status, out = run(tmp_path)
    assert status == 0
    found = devices(out)
    assert len(found) == 3
    nodes, params = found[("inp", "sky130_fd_pr__nfet_01v8")]
    assert params["w"] == pytest.approx(6.0)
    assert params["nf"] == 3
    assert params["l"] == pytest.approx(0.5)
    assert "m" not in params


def test_areas_are_summed_per_net_whatever_the_finger_orientation(tmp_path):
    status, out = run(tmp_path)
    nodes, params = devices(out)[("inp", "sky130_fd_pr__nfet_01v8")]
    drain, _, source, _ = nodes
    area = {drain: params["ad"], source: params["as"]}
    perimeter = {drain: params["pd"], source: params["ps"]}
    # X1 has its drain on outp, so its 0.29 joins the outp side.
    assert area["xamp_mid"] == pytest.approx(0.58 + 0.0 + 0.58)
    assert area["outp"] == pytest.approx(0.29 + 0.29 + 0.29)
    # Each finger's sidewall is its perimeter less its 2 um gate edge, floored at zero, and the
    # merged device carries the 6 um gate edge on top.
    assert perimeter["xamp_mid"] == pytest.approx(2.58 + 0.0 + 2.58 + 6.0)
    assert perimeter["outp"] == pytest.approx(0.29 * 3 + 6.0)


def test_schematic_names_and_port_order(tmp_path):
    status, out = run(tmp_path)
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt cell inp inn outp outn bias vdd vss"
    assert lines[-1] == ".ends cell"
    text = out.read_text()
    assert "xamp_mid" in text
    assert "pair_0" not in text and "#" not in text
    # The tail gate has no label in the layout, so it is numbered.
    nodes, params = devices(out)[("n1", "sky130_fd_pr__nfet_01v8")]
    assert params["nf"] == 2 and params["w"] == pytest.approx(4.0)


def test_parasitics_are_summed_and_self_loops_dropped(tmp_path):
    status, out = run(tmp_path)
    caps = {}
    for line in out.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("cw"):
            caps[(words[1], words[2])] = float(words[3])
    assert caps[("outn", "outp")] == pytest.approx(2.0e-15)
    assert caps[("vss", "xamp_mid")] == pytest.approx(2.0e-15)
    assert caps[("vdd", "vss")] == pytest.approx(1e-13)
    assert not any(a == b for a, b in caps)


def test_a_port_missing_from_the_layout_fails(tmp_path):
    text = (CASES / "merge_flat.spice").read_text().replace("C4 bias vss 0.3f\n", "")
    status, out = run(tmp_path, text)
    assert status != 0
    assert not out.exists()


def test_a_garbled_line_fails(tmp_path):
    text = (CASES / "merge_flat.spice").read_text() + "C9 outp 1f\n"
    status, _ = run(tmp_path, text)
    assert status != 0
    status, _ = run(tmp_path, "R1 a b 10\n")
    assert status != 0
    status, _ = run(tmp_path, "")
    assert status != 0


def test_an_already_merged_device_fails(tmp_path):
    text = (CASES / "merge_flat.spice").read_text().replace("w=2 l=1\n", "w=2 l=1 M=2\n", 1)
    status, _ = run(tmp_path, text)
    assert status != 0


def test_an_unknown_cell_fails(tmp_path):
    status, _ = run(tmp_path, cell="nocell")
    assert status != 0


def test_a_net_cut_in_two_keeps_its_pieces_apart(tmp_path):
    # The tail of X7 on a second piece of the mid net, as a missing via would leave it
    text = (CASES / "merge_flat.spice").read_text().replace(
        "X7 vss pair_0/m1_10_20# pair_0/mid vss", "X7 vss pair_0/m1_10_20# other_0/mid vss")
    status, out = run(tmp_path, text)
    assert status == 0
    tail = [line.split()[1:5] for line in out.read_text().splitlines() if " l=1 " in line]
    assert len(tail) == 2
    pieces = {node for nodes in tail for node in (nodes[0], nodes[2])} - {"vss"}
    assert "xamp_mid" in pieces
    assert len(pieces) == 2


def test_labels_of_a_flattened_cell_take_the_same_names(tmp_path):
    text = (CASES / "merge_flat.spice").read_text().replace("pair_0/", "pair_0.")
    status, flattened = run(tmp_path, text)
    assert status == 0
    (tmp_path / "plain").mkdir()
    _, plain = run(tmp_path / "plain")
    assert flattened.read_text() == plain.read_text()
