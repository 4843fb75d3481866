import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("antenna_report", ROOT / "tools" / "antenna_report.py")
antenna_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna_report)


def cell_log(tmp_path, text, cell="cell"):
    folder = tmp_path / cell
    folder.mkdir()
    log = folder / "extract.log"
    log.write_text(text)
    return str(log)


def test_violations_are_read_with_their_ratio():
    found = antenna_report.read(CASES / "antenna_violation.log")
    assert found == [("metal1", 2163.77, 400.0), ("metal2", 2726.15, 400.0)]


def test_clean_log_passes(capsys):
    assert antenna_report.main([str(CASES / "antenna_clean.log")]) == 0
    assert "pass, no violation" in capsys.readouterr().out


def test_violation_fails(tmp_path, capsys):
    log = cell_log(tmp_path, (CASES / "antenna_violation.log").read_text())
    assert antenna_report.main([log]) == 1
    assert "2 violations on metal1, metal2, worst 6.82 times" in capsys.readouterr().out


def test_worst_is_found_in_either_order(tmp_path, capsys):
    lines = (CASES / "antenna_violation.log").read_text().splitlines()
    swapped = lines[5:10] + lines[0:5] + lines[10:]
    log = cell_log(tmp_path, "\n".join(swapped) + "\n")
    assert antenna_report.main([log]) == 1
    assert "worst 6.82 times" in capsys.readouterr().out


def test_unfinished_check_fails(tmp_path):
    log = cell_log(tmp_path, "Extracting int1_flat into int1_flat.ext:\nRunning antenna checks.\n")
    assert antenna_report.main([log]) == 1


def test_violation_without_ratio_fails(tmp_path):
    log = cell_log(tmp_path, "Antenna violation detected at plane metal1\nantennacheck finished.\n")
    assert antenna_report.main([log]) == 1


def test_missing_log_and_no_log_fail(tmp_path):
    assert antenna_report.main([str(tmp_path / "none" / "extract.log")]) == 1
    assert antenna_report.main([]) == 1


def test_extraction_script_finds_a_gate_on_a_long_wire(tmp_path):
    magic = shutil.which("magic")
    assert magic, "magic is not installed"
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    folder = tmp_path / "antenna_gate"
    folder.mkdir()
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc)]
    subprocess.run(command + [str(CASES / "antenna_gate.tcl")], cwd=folder, stdin=subprocess.DEVNULL,
                   capture_output=True, check=True, timeout=120)
    log = folder / "extract.log"
    with open(log, "w") as out:
        subprocess.run(command + [str(ROOT / "layout" / "extract.tcl")], cwd=folder, stdin=subprocess.DEVNULL,
                       stdout=out, stderr=subprocess.STDOUT, check=True, timeout=120,
                       env={**os.environ, "CELL": "antenna_gate"})
    found = antenna_report.read(log)
    assert found and {plane for plane, _, _ in found} == {"metal1", "metal2"}
