"""Datasheet of tsense"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hyatherm import datasheet

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "datasheet" / "make_cases.py"

# Folder of the generated cases, set once a session
CASES = None

# Supply current of the three op samples at tt in the case, and their statistics by hand:
# mean (130 + 133 + 139) / 3 = 134, deviations -4, -1 and 5, sample variance (16 + 1 + 25) / 2 = 21
SAMPLE_IDD = (130.0, 133.0, 139.0)
MEAN = 134.0
THREE_SIGMA = 3.0 * 21.0 ** 0.5


@pytest.fixture(scope="session", autouse=True)
def cases(tmp_path_factory):
    # Write the cases afresh, because their sign-off run folders hold logs, which the project never commits
    global CASES
    spec = importlib.util.spec_from_file_location("datasheet_cases", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    CASES = tmp_path_factory.mktemp("datasheet_cases")
    generator.main(CASES)
    return CASES


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def table(case="signoff"):
    config = datasheet.read_config(CASES / "sheet.toml")
    signoff = datasheet.read_run(CASES / case, config, "layout", complete=True)
    schematic = datasheet.read_run(CASES / "schematic", config, "schematic", complete=False)
    return {row.name: datasheet.spec_cells(row, signoff, schematic, signoff.folder, config) for row in config.rows}


def arguments(tmp_path, case="signoff", mc="tt.csv", corners="corners.csv"):
    return ["--config", str(CASES / "sheet.toml"), "--signoff", str(CASES / case),
            "--schematic", str(CASES / "schematic"), "--mc", str(CASES / mc),
            "--mc-corners", str(CASES / corners), "--transfer", str(CASES / "transfer.spice"),
            "--out", str(tmp_path / "datasheet.md"), "--pictures", str(tmp_path / "pictures")]


def test_least_and_greatest_in_either_order():
    cells = table()
    print(f"op_on: least {cells['op_on']['least']}, greatest {cells['op_on']['greatest']}")
    print(f"idd_max: least {cells['idd_max']['least']}, greatest {cells['idd_max']['greatest']}")

    # op_on has its least value (ss) ahead of its greatest (ff) in corner order, idd_max the other way round
    assert cells["op_on"]["least"] == "11.30 (ss)"
    assert cells["op_on"]["greatest"] == "13.70 (ff)"
    assert cells["idd_max"]["least"] == "131.0 (ff)"
    assert cells["idd_max"]["greatest"] == "160.0 (ss)"


def test_typical_cells_of_schematic_and_extracted():
    cells = table()
    print(f"op_on at tt: schematic {cells['op_on']['schematic']}, extracted {cells['op_on']['extracted']}")
    assert cells["op_on"]["extracted"] == "12.50"
    assert cells["op_on"]["schematic"] == "12.49"
    assert cells["op_on"]["limit"] == "≥ 1"
    assert cells["idd_typ"]["limit"] == "≤ 200"
    assert cells["mc_yield"]["limit"] == "mean ≥ 0.9"

    # A row with several points at tt gives its worst, and the schematic has no mismatch rows
    assert cells["startup_supply"]["extracted"] == "0.1000 (-40 C, 1.6 V)"
    assert cells["mc_yield"]["schematic"] == datasheet.NOT_RUN
    assert cells["mc_yield"]["extracted"] == "1.000 (mean of 3 samples)"
    assert cells["area"]["schematic"] == datasheet.NOT_RUN


def test_mismatch_against_hand_calculation():
    cells = table()
    values = np.array(SAMPLE_IDD)
    print(f"idd_mc: mean {cells['idd_mc']['mean']}, 3 sigma {cells['idd_mc']['sigma']}, "
          f"by hand {MEAN} and {THREE_SIGMA:.4f}")
    assert values.mean() == pytest.approx(MEAN)
    assert 3.0 * values.std(ddof=1) == pytest.approx(THREE_SIGMA)
    assert cells["idd_mc"]["mean"] == f"{MEAN:.1f} (3)"
    assert cells["idd_mc"]["sigma"] == f"{THREE_SIGMA:.2f}"

    # idd_typ takes the same op samples, since its bench and conditions are those of idd_mc
    assert (cells["idd_typ"]["mean"], cells["idd_typ"]["sigma"]) == (cells["idd_mc"]["mean"],
                                                                     cells["idd_mc"]["sigma"])

    config = datasheet.read_config(CASES / "sheet.toml")
    spread = datasheet.mismatch(config.row("idd_mc"), CASES / "signoff", config)
    assert len(spread) == 1
    assert spread[0].mean == pytest.approx(MEAN)
    assert spread[0].three_sigma == pytest.approx(THREE_SIGMA)


def test_mismatch_only_at_the_rows_conditions():
    cells = table()
    print(f"startup: {cells['startup']['mean']}; startup_mc: {cells['startup_mc']['mean']}; "
          f"vdiff_margin: {cells['vdiff_margin']['mean']}")

    # The start-up samples run at -40 C and 1.6 V, which startup (-40 C, 1.8 V) does not take
    for name in ("startup", "startup_on", "startup_hot", "startup_vdiff", "area", "iref_line_temp"):
        assert (cells[name]["mean"], cells[name]["sigma"]) == (datasheet.NOT_RUN, datasheet.NOT_RUN), name
    assert cells["startup_mc"]["mean"].startswith("0.1000 (3, -40 C, 1.6 V)")
    assert cells["startup_supply"]["mean"] == cells["startup_mc"]["mean"]
    assert cells["vdiff_margin"]["mean"].endswith("(3, 1.8 V)")


def test_past_limit_is_not_met(tmp_path):
    cells = table("past")
    print(f"past: idd_typ {cells['idd_typ']['extracted']} nA, {cells['idd_typ']['status']}")
    assert cells["idd_typ"]["extracted"] == "200.0"
    assert cells["idd_typ"]["status"] == "not met"
    assert table()["idd_typ"]["status"] == "met"

    assert datasheet.main(arguments(tmp_path, case="past")) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| idd_typ |" in text and "| not met |" in text
    assert "Rows not met: idd_typ." in text


def test_writes_datasheet_and_plots(tmp_path):
    assert datasheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    lines = text.splitlines()
    print(f"signoff: {lines[0]}")
    assert lines[0].startswith(f"<!-- Generated by {datasheet.COMMAND}")
    assert "do not edit" in lines[0]
    assert "| op_on | Reference copy at the operating point: the reference is on | ≥ 1 | nA | 12.49 | 12.50 | " \
           "11.30 (ss) | 13.70 (ff) | 12.50 (3) | 0.3000 | met |" in text
    assert "Every binding row is met." in text
    assert "not recorded" not in text
    for name in ("vdiff", "error", "mc", "mc_corners"):
        picture = tmp_path / "pictures" / f"datasheet_{name}.png"
        assert picture.stat().st_size > 1000
        assert f"(pictures/datasheet_{name}.png)" in text

    # Name the run behind the Monte Carlo figures from the record's header
    assert "python3 tests/cases/datasheet/make_cases.py" in text
    assert "6 samples, seeds 1 to 6" in text


def test_corners_run_not_recorded(tmp_path):
    assert datasheet.main(arguments(tmp_path, corners="absent.csv")) == 0
    text = (tmp_path / "datasheet.md").read_text()
    print("signoff without corners.csv: the datasheet says so")
    assert "| Monte Carlo at every corner | none | none | `make mc-corners` | not recorded |" in text
    assert "(`make mc-corners`) is not recorded" in text
    assert not (tmp_path / "pictures" / "datasheet_mc_corners.png").exists()


@pytest.mark.parametrize("case, mc, reason", [
    ("no_table", "tt.csv", "table.md: missing"),
    ("garbled", "tt.csv", "not a number: '131.6x7'"),
    ("absent_row", "tt.csv", "has no line of row ref_on"),
    ("signoff", "headless.csv", "no run header"),
    ("signoff", "absent.csv", "absent.csv: missing"),
])
def test_bad_input_fails(tmp_path, capsys, case, mc, reason):
    print(f"{case} with {mc}: must fail ({reason})")
    assert datasheet.main(arguments(tmp_path, case=case, mc=mc)) == 1
    error = capsys.readouterr().err
    assert reason in error
    assert error.startswith("datasheet: ")
    assert not (tmp_path / "datasheet.md").exists()


def test_bad_input_exits_non_zero(tmp_path):
    print("garbled, run as a command: exit status 1")
    done = subprocess.run([sys.executable, "-m", "hyatherm.datasheet", *arguments(tmp_path, case="garbled")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_config_and_values_must_agree(tmp_path):
    print("values.csv naming a row that the configuration lacks is refused")
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text((CASES / "signoff" / "spec" / "table.md").read_text())
    (spec / "values.csv").write_text((CASES / "signoff" / "spec" / "values.csv").read_text()
                                     + "stray_row,tt,1.0,nA,layout\n")
    config = datasheet.read_config(CASES / "sheet.toml")
    with pytest.raises(datasheet.BuildError, match="row stray_row is not in"):
        datasheet.read_run(tmp_path / "run", config, "layout", complete=True)
