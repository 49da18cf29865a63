"""Pelgrom estimate of the reference"""

import math
from pathlib import Path

import numpy as np
import pytest

from hyatherm import BuildError, schematic, sim
from hyatherm.sizing import pelgrom, reference

CASES = Path(__file__).parent / "cases" / "pelgrom"
SEEDS = (1, 2, 3, 4)
COPIES = 10
AGREEMENT = 1.4


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("netlist of the committed sizing")
    return pelgrom.netlist_for(schematic.load_sizing(reference.SIZING), tmp_path_factory.mktemp("pelgrom"))


def mismatch_deck(netlist, seed, copies, temp=27.0, vdd=1.8):
    lines = [f"* tsense_ref mismatch, seed {seed}", f".lib {sim.model_library()} tt_mm", f".temp {temp}",
             f".option seed={seed}", f".include {netlist}", f"Vdd vdd 0 {vdd}"]
    for copy in range(copies):
        lines += [f"Vo{copy} iout{copy} 0 0.9", f"x{copy} vdd 0 iout{copy} vpg{copy} vng{copy} tsense_ref",
                  pelgrom.nodeset(f"x{copy}", vdd, f"vpg{copy}", f"vng{copy}").rstrip()]
    return "\n".join(lines + [".op", ".end"]) + "\n"


def test_estimate_agrees_with_mismatch_run(netlist):
    print("sensitivities at tt, 27 C, 1.8 V")
    result = pelgrom.estimate(netlist)
    for term in result["terms"][:5]:
        print(f"  {term['instance']}: {term['sensitivity']:.1f} /V x {term['sigma_vth'] * 1e3:.3f} mV"
              f" = {term['term'] * 100:.1f} %")
    print(f"estimate {result['sigma'] * 100:.1f} % of {result['iout'] * 1e9:.3f} nA")

    # Run every copy in its own draw, seeds fixed
    print(f"mismatch run: seeds {SEEDS}, {COPIES} copies each")
    runs = sim.run_many([mismatch_deck(netlist, seed, COPIES) for seed in SEEDS], base="build/sim/pelgrom", workers=4)
    failed = [run for run in runs if isinstance(run, Exception)]
    assert not failed, failed[0]
    currents = np.array([-run.value(f"i(vo{copy})") for run in runs for copy in range(COPIES)])
    measured = currents.std(ddof=1) / currents.mean()
    print(f"mismatch run: {len(currents)} samples, mean {currents.mean() * 1e9:.3f} nA, sigma/mean {measured * 100:.1f} %")

    assert len(np.unique(currents)) == len(currents)
    recorded = schematic.load_sizing(reference.SIZING)["reference"]["iout_tt_27_nA"]
    assert result["iout"] == pytest.approx(recorded * 1e-9, rel=0.05)
    assert 1 / AGREEMENT < result["sigma"] / measured < AGREEMENT
    assert result["sigma"] == pytest.approx(math.sqrt(sum(term["term"] ** 2 for term in result["terms"])))
    assert result["terms"][0]["term"] >= result["terms"][-1]["term"]


def test_every_instance_is_stepped_with_its_own_size(netlist):
    print("instances read from the netlist")
    _, devices = pelgrom.read_netlist(Path(netlist).read_text())
    sizes = schematic.instance_sizes(schematic.load_sizing(reference.SIZING))
    assert sorted(device.name for device in devices) == sorted(f"X{name}" for name in sizes)
    for device in devices:
        size = sizes[device.name[1:]]
        assert (device.mult, device.w, device.l) == (size["mult"], size["W"], size["L"]), device.name
    assert {device.model for device in devices} == {"nfet_01v8", "pfet_01v8"}


def test_nfet_against_hand_value():
    source = pelgrom.mismatch_source("nfet_01v8")
    print(source)
    print(f"  {source.expression}")
    factors = (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 1 + 0.965) * (0.001 * 56 / 1 + 0.999)
    print(f"nfet_01v8 W 1 L 1: {source.value * 1e3:.3f} mV x {factors:.4f} = {source.value * factors * 1e3:.4f} mV")
    assert source.parameter == "sw_mm_vth0_sky130_fd_pr__nfet_01v8"
    assert source.value == pytest.approx(3.356e-3)
    assert pelgrom.sigma_vth("nfet_01v8", 1, 1) == pytest.approx(3.356e-3 * factors, rel=1e-9)
    assert pelgrom.sigma_vth("nfet_01v8", 1, 1, mult=8) == pytest.approx(3.356e-3 * factors / math.sqrt(8), rel=1e-9)


def test_pfet_against_hand_value():
    source = pelgrom.mismatch_source("sky130_fd_pr__pfet_01v8")
    print(source)
    print(f"  {source.expression}")
    print(f"pfet_01v8 W 1 L 10: {source.value * 1e3:.3f} mV / sqrt(10) = {source.value / math.sqrt(10) * 1e3:.4f} mV")
    assert source.parameter == "sw_mm_vth0_sky130_fd_pr__pfet_01v8"
    assert pelgrom.sigma_vth("pfet_01v8", 1, 10) == pytest.approx(5.856e-3 / math.sqrt(10), rel=1e-9)


def test_excerpt_reads_as_the_kit():
    print("the excerpt in tests/cases/pelgrom/good gives the kit's values")
    for model, w, l in (("nfet_01v8", 0.5, 20), ("pfet_01v8", 0.42, 4)):
        assert pelgrom.sigma_vth(model, w, l, folder=CASES / "good") == pytest.approx(pelgrom.sigma_vth(model, w, l))


@pytest.mark.parametrize("case, message", [
    ("missing_file", "models_global.spice is missing"),
    ("missing_parameter", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 is missing"),
    ("garbled_parameter", "not a number"),
    ("bad_expression", "cannot evaluate"),
    ("extra_draw", "more than delvto"),
])
def test_broken_kit_stops(case, message):
    print(f"{case}: stops with '{message}'")
    with pytest.raises(BuildError, match=message) as stopped:
        pelgrom.sigma_vth("nfet_01v8", 1, 1, folder=CASES / case)
    assert "\n" not in str(stopped.value)


def test_missing_model_folder_stops(tmp_path):
    print("empty folder: models_fet.spice is missing")
    with pytest.raises(BuildError, match="models_fet.spice is missing"):
        pelgrom.sigma_vth("pfet_01v8", 1, 1, folder=tmp_path)


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("small, large", [((1, 1, 1), (2, 1, 1)), ((1, 1, 1), (1, 4, 1)), ((1, 1, 1), (1, 1, 8))])
def test_larger_device_matches_better(model, small, large):
    print(f"{model}: W, L, mult {large} against {small}, both orders")
    pelgrom._subckt.cache_clear()
    first = pelgrom.sigma_vth(model, *small), pelgrom.sigma_vth(model, *large)
    pelgrom._subckt.cache_clear()
    second = pelgrom.sigma_vth(model, *large), pelgrom.sigma_vth(model, *small)
    assert first[1] < first[0]
    assert second[0] < second[1]


def sizing_imports(path):
    """Modules of hyatherm.sizing that one file imports, at its top or inside a function."""
    import ast
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "hyatherm.sizing":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("hyatherm.sizing."):
            found.add(node.module.rsplit(".", 1)[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.rsplit(".", 1)[1] for alias in node.names if alias.name.startswith("hyatherm.sizing.")}
    return found


def test_sizing_modules_import_in_one_direction():
    folder = Path(pelgrom.__file__).parent
    graph = {path.stem: sizing_imports(path) for path in folder.glob("*.py") if path.stem != "__init__"}
    print("imports: " + "; ".join(f"{name} <- {', '.join(sorted(used)) or 'none'}" for name, used in sorted(graph.items())))
    assert "reference" not in graph["pelgrom"]
    assert "pelgrom" in graph["reference"]

    # Order the modules lowest first; a cycle leaves some unordered
    ordered, left = [], dict(graph)
    while left:
        lowest = [name for name, used in left.items() if not (used & set(left))]
        assert lowest, f"import cycle among {sorted(left)}"
        ordered += sorted(lowest)
        for name in lowest:
            del left[name]
    print("lowest first: " + ", ".join(ordered))
