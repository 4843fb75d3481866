import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402

RUN = ROOT / "tests" / "cases" / "datasheet_run"
CORNERS = ["ss_hot", "ss_cold"]


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


# KNOWN ANSWERS

def test_dc_accuracy_of_known_samples():
    found = datasheet_table.dc_accuracy(RUN, CORNERS, 3)
    mean, sigma, worst = found["offset_mv", "ss_hot"]
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(3.0)
    assert worst == pytest.approx(4.0)
    mean, sigma, worst = found["offset_mv", "ss_cold"]
    assert mean == pytest.approx(-0.5)
    assert sigma == pytest.approx(math.sqrt(4.75))
    assert worst == pytest.approx(-3.0)
    assert found["gain_error_ppm", "ss_hot"][0] == pytest.approx(-736.0333, abs=1e-3)


def test_worst_is_the_largest_magnitude_in_both_orders():
    assert datasheet_table.spread([1.0, -5.0, 2.0])[2] == -5.0
    assert datasheet_table.spread([2.0, -5.0, 1.0])[2] == -5.0
    assert datasheet_table.spread([-1.0, 5.0, -2.0])[2] == 5.0
    assert datasheet_table.spread([5.0, -1.0])[2] == 5.0


def test_figure_of_merit_from_the_worst_sndr_and_power_at_tt():
    merit, corner, sndr, power = datasheet_table.figure_of_merit(RUN)
    assert corner == "ss_hot"
    assert power == pytest.approx(1.0389)
    assert merit == pytest.approx(71.82 + 10 * math.log10(78125 / 1.0389e-3))
    assert merit == pytest.approx(150.58, abs=0.01)


def test_figure_of_merit_takes_the_lowest_sndr_in_both_orders(run):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    assert datasheet_table.figure_of_merit(run)[1] == "ss_hot"


def test_the_locked_row_sets_corners_and_count(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, count = datasheet_table.mismatch_runs([Path("signoff/lowfeed.toml")])
    assert sorted(corners) == ["ss_cold", "ss_hot"]
    assert count == 40


def test_table_lines_carry_every_figure_and_corner():
    lines = datasheet_table.dc_table(RUN, CORNERS, 3)
    rows = [line for line in lines if line.startswith("| ") and "Quantity" not in line]
    assert len(rows) == (len(datasheet_table.DC_FIGURES) + 1) * len(CORNERS)
    assert any(row.startswith("| Input-referred offset from OTA1 | ss_hot | +1.000 | 3.000 | +4.000 | mV |") for row in rows)
    assert any(row.startswith("| Gain error, model with this corner's coefficients, slope over +-0.6 FS | ss_cold | -1099.1 |") for row in rows)


# MISSING OR GARBLED INPUT

def test_a_missing_sample_fails(run):
    shutil.rmtree(run / "spec" / "ota1" / "ss_cold_sample_2")
    with pytest.raises(ValueError, match="ss_cold"):
        datasheet_table.dc_accuracy(run, CORNERS, 3)


def test_a_missing_corner_fails(run):
    with pytest.raises(ValueError, match="ff_cold"):
        datasheet_table.dc_accuracy(run, CORNERS + ["ff_cold"], 3)


def test_a_garbled_figure_fails(run):
    log = run / "spec" / "ota1" / "ss_hot_sample_3" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = 4.0", "offset_mv = nan"))
    with pytest.raises(ValueError, match="offset_mv"):
        datasheet_table.dc_accuracy(run, CORNERS, 3)


def test_model_run_without_gain_error_fails(run):
    log = run / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("gain_error_ppm", "gain_error"))
    with pytest.raises(ValueError, match="ss_cold"):
        datasheet_table.dc_table(run, CORNERS, 3)


def test_figure_of_merit_without_power_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "power_fast" not in line) + "\n")
    with pytest.raises(ValueError):
        datasheet_table.figure_of_merit(run)


# POWER-DOWN TABLE

POWERDOWN_RUN = ROOT / "tests" / "cases" / "powerdown_run"


def test_powerdown_table_has_every_corner_in_its_column():
    lines = datasheet_table.powerdown_table(POWERDOWN_RUN, "a test run").splitlines()
    assert lines[3] == "| Quantity | Unit | ff_cold | ss_cold | ss_hot | tt |"
    assert lines[5].endswith("| uA | 0.046 | 0.013 | 0.117 | 0.037 |")
    assert lines[6].endswith("| us | 3.30 | 3.30 | 3.30 | 3.30 |")
    assert lines[7].endswith("| us | 13.20 | 13.20 | 13.20 | 13.20 |")
    assert lines[8].endswith("| V | 0.695 | 0.729 | 0.678 | 0.690 |")


def powerdown_run_without(tmp_path, prefix):
    """A copy of the power-down run with the values of one row and corner left out."""
    folder = tmp_path / "run"
    shutil.copytree(POWERDOWN_RUN, folder)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith(prefix)))
    return folder


def test_powerdown_table_fails_on_a_missing_corner(tmp_path):
    folder = powerdown_run_without(tmp_path, "pd_current,ss_cold")
    with pytest.raises(ValueError, match="pd_current_tt or pd_current at ss_cold"):
        datasheet_table.powerdown_table(folder, "a test run")


def test_powerdown_table_marks_wake_up_corners_left_to_the_make_target(tmp_path):
    folder = powerdown_run_without(tmp_path, "wake_slow,ss_hot")
    table = datasheet_table.powerdown_table(folder, "a test run")
    row = next(line for line in table.splitlines() if line.startswith("| The same, slow mode"))
    assert row.count("outside CI") == 1


def test_powerdown_table_fails_on_a_log_without_the_pin_level(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(POWERDOWN_RUN, folder)
    (folder / "spec" / "powerdown" / "tt" / "run.log").write_text("current_ua = 3.5e-02\n")
    with pytest.raises(ValueError, match="no measure ibias_pd_v"):
        datasheet_table.powerdown_table(folder, "a test run")
