"""Mirror bench post script"""

import subprocess
import sys
from pathlib import Path

import pytest

from hyatherm.benches import mirror
from hyatherm.benches.settle import BenchDataError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mirror"


def test_just_inside_limit():
    print("inside: worst point 0.99 % at the smallest input")
    result = mirror.figures(CASES / "inside")
    assert result["ratio_err"] == pytest.approx(0.99, rel=1e-6)
    assert result["ratio_err"] <= 1.0
    assert result["ratio_dev"] == pytest.approx(0.99, rel=1e-6)


@pytest.mark.parametrize("case", ["past", "past_first"])
def test_just_past_limit_at_either_end(case):
    print(f"{case}: worst point -1.01 % is found wherever it lies")
    result = mirror.figures(CASES / case)
    assert result["ratio_err"] == pytest.approx(1.01, rel=1e-6)
    assert result["ratio_err"] > 1.0


def test_signed_deviation_is_read_at_the_smallest_input():
    print("ratio_dev keeps its sign and comes from the 10 nA point")
    assert mirror.figures(CASES / "past")["ratio_dev"] == pytest.approx(0.2, rel=1e-6)
    assert mirror.figures(CASES / "past_first")["ratio_dev"] == pytest.approx(-1.01, rel=1e-6)
    print("the smallest input is found when the sweep runs downward")
    assert mirror.deviation_at_least([1e-6, 1e-8], [4.08e-6, 3.96e-8], [4, 4]) == pytest.approx(-1.0)


def test_dead_mirror_reads_full_error():
    print("dead: no output current reads 100 %")
    assert mirror.figures(CASES / "dead")["ratio_err"] == pytest.approx(100.0)


def test_hand_value():
    # 1 uA in, 4.02 uA out at a ratio of 4 is 0.5 % off
    assert mirror.ratio_error([1e-6], [4.02e-6], [4.0]) == pytest.approx(0.5)
    assert mirror.ratio_error([1e-6, 1e-6], [4.0e-6, 3.98e-6], [4.0, 4.0]) == pytest.approx(0.5)
    assert mirror.ratio_error([1e-6, 1e-6], [3.98e-6, 4.0e-6], [4.0, 4.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("case", ["missing", "garbled", "nan", "columns", "zero_input", "empty"])
def test_bad_data_is_refused(case):
    print(f"{case}: refused")
    with pytest.raises(BenchDataError):
        mirror.figures(CASES / case)


def test_post_script_prints_nothing_on_bad_data():
    print("the post script exits 1 and prints no figure on a garbled file")
    done = subprocess.run([sys.executable, "-m", "hyatherm.benches.mirror"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(CASES / "garbled"), "PATH": "/usr/bin:/bin"}, cwd=ROOT)
    assert done.returncode == 1 and "ratio_err" not in done.stdout
    done = subprocess.run([sys.executable, "-m", "hyatherm.benches.mirror"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(CASES / "inside"), "PATH": "/usr/bin:/bin"}, cwd=ROOT)
    assert done.returncode == 0 and "ratio_err = 0.99" in done.stdout
