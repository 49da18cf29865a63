"""K = 1 copy and the transfer error of the ratio study"""

import copy
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from hyatherm import BuildError

ROOT = Path(__file__).resolve().parent.parent
TEMPS = np.linspace(-40.0, 85.0, 11)
SLOPE = 2.8e-3
LINE = (SLOPE, -0.4 - SLOPE * 27.0)


def study():
    spec = importlib.util.spec_from_file_location("ratio_one", ROOT / "blocks/tsense/study/ratio_one.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flat(tree, prefix=()):
    """Every leaf of a nested dict, keyed by its path."""
    if not isinstance(tree, dict):
        return {prefix: tree}
    leaves = {}
    for key, value in tree.items():
        leaves.update(flat(value, prefix + (key,)))
    return leaves


def test_cut_changes_exactly_the_mirror():
    print("K = 1 copy of the committed sizing: ratios.K, Mn6.mult and Mn6c.mult only")
    sizing = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())
    kept = copy.deepcopy(sizing)
    cut = study().ratio_one(sizing)
    assert sizing == kept
    before, after = flat(sizing), flat(cut)
    assert before.keys() == after.keys()
    changed = {key for key in before if before[key] != after[key]}
    assert changed == {("cores", "ratios", "K"), ("cores", "devices", "Mn6", "mult"),
                       ("cores", "devices", "Mn6c", "mult")}
    assert all(after[key] == 1 for key in changed)


def test_cut_refuses_a_sizing_without_cores():
    print("a sizing without a cores part is refused")
    sizing = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())
    del sizing["cores"]
    with pytest.raises(BuildError, match="cores"):
        study().ratio_one(sizing)


def test_shift_of_77_mv_reads_27_5_c():
    print("77 mV at 2.8 mV/C is 27.5 C")
    line = SLOPE * TEMPS + LINE[1]
    assert study().transfer_error(TEMPS, line + 0.077, LINE) == pytest.approx(27.5, rel=1e-9)


def test_opposite_shift_gives_the_same_magnitude():
    print("+77 mV and -77 mV read the same error")
    module = study()
    line = SLOPE * TEMPS + LINE[1]
    assert module.transfer_error(TEMPS, line - 0.077, LINE) == pytest.approx(
        module.transfer_error(TEMPS, line + 0.077, LINE), rel=1e-12)


def test_cold_and_hot_worst_points_read_alike():
    print("a curve worst at -40 C and its mirror worst at 85 C")
    module = study()
    line = SLOPE * TEMPS + LINE[1]
    shift = 0.010 + 0.030 * ((85.0 - TEMPS) / 125.0) ** 2
    cold = module.transfer_error(TEMPS, line + shift, LINE)
    hot = module.transfer_error(TEMPS, line + shift[::-1], LINE)
    assert np.argmax(shift) == 0 and np.argmax(shift[::-1]) == len(TEMPS) - 1
    assert cold == pytest.approx(hot, rel=1e-12)
    assert cold == pytest.approx(0.040 / SLOPE, rel=1e-9)
