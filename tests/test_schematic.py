"""Stamping sizes into the schematic"""

import json
import re
from pathlib import Path

import pytest

from hyatherm import BuildError, schematic

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks/tsense/tsense_ref.sch"
SIZING = ROOT / "blocks/tsense/sizing.json"
CONTRACT = Path(__file__).parent / "cases" / "schematic" / "tsense_ref.spice"
SYMBOL = "tsense/tsense_ref.sym"


def sizing():
    return json.loads(SIZING.read_text())


def connections(text):
    """Drain, gate, source, bulk, model and sizes of every X line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = set()
    for line in lines:
        if not line.startswith("X"):
            continue
        name, drain, gate, source, bulk, model = line.split()[:6]
        params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
        sizes = tuple(float(params[key]) for key in ("L", "W", "nf", "mult", "m"))
        found.add((name, drain, gate, source, bulk, model, sizes))
    return found


def ports(text):
    return re.search(r"^\.subckt (.*)$", text, re.M).group(1).split()


def test_committed_schematic_is_stamped():
    print("the committed schematic holds the committed sizes")
    text = SCHEMATIC.read_text()
    assert schematic.stamp_text(text, sizing()) == text


def test_wrong_segment_count_is_refused():
    wrong = sizing()
    wrong["devices"]["Mn3"]["segments"] -= 1
    with pytest.raises(BuildError, match="Mn3: sizing has 7 segments, the schematic draws 8"):
        schematic.stamp_text(SCHEMATIC.read_text(), wrong)


def test_extra_segment_is_refused():
    wrong = sizing()
    wrong["devices"]["Mn4"]["segments"] += 1
    with pytest.raises(BuildError, match="Mn4"):
        schematic.stamp_text(SCHEMATIC.read_text(), wrong)


def test_unsized_instance_is_refused():
    wrong = sizing()
    del wrong["devices"]["Mc"]
    with pytest.raises(BuildError, match="without a size: Mc"):
        schematic.stamp_text(SCHEMATIC.read_text(), wrong)


def test_new_size_reaches_every_segment():
    changed = sizing()
    changed["devices"]["Mn4"]["l"] = 12.5
    text = schematic.stamp_text(SCHEMATIC.read_text(), changed)
    assert text.count("L=12.5\n") == changed["devices"]["Mn4"]["segments"]


def test_missing_and_garbled_sizing_fail(tmp_path):
    with pytest.raises(BuildError, match="missing"):
        schematic.load_sizing(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"devices": {')
    with pytest.raises(BuildError, match="not JSON"):
        schematic.load_sizing(garbled)


def test_netlist_without_pdk_root_fails_in_one_line(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BuildError, match="PDK_ROOT is not set") as error:
        schematic.netlist(SCHEMATIC, tmp_path)
    assert "\n" not in str(error.value)


def test_netlist_holds_every_drawn_device(tmp_path):
    print("xschem netlist of tsense_ref")
    text = schematic.netlist(SCHEMATIC, tmp_path).read_text()
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == len(schematic.drawn_instances(SCHEMATIC.read_text()))
    assert ports(text) == ["tsense_ref", "vdd", "vss", "iout", "vpg", "vng"]


def assert_matches_contract(text, contract, sized):
    """Ports and every device's terminals as in the contract; sizes as in the sizing, never the contract's."""
    expected = contract.read_text()
    assert ports(text) == ports(expected)
    got = {entry[:6] for entry in connections(text)}
    want = {entry[:6] for entry in connections(expected)}
    print(f"{len(got)} instances drawn, {len(want)} in the contract")
    assert sorted(got - want) == [] and sorted(want - got) == []
    sizes = schematic.instance_sizes(sized)
    for name, *_, (length, width, fingers, mult, m) in connections(text):
        size = sizes[name[1:]]
        assert (length, width, fingers, mult, m) == (size["L"], size["W"], size["nf"], size["mult"], size["mult"]), name


def test_netlist_matches_contract(tmp_path):
    print("xschem netlist of tsense_ref against the connectivity contract and the committed sizes")
    assert_matches_contract(schematic.netlist(SCHEMATIC, tmp_path).read_text(), CONTRACT, sizing())


def test_symbol_places_the_subckt_in_port_order(tmp_path):
    print("a schematic that places the tsense_ref symbol gets one instance with its nets in port order")
    pins = {"vdd": ("0 -80", "avdd"), "vss": ("0 80", "agnd"), "iout": ("100 40", "ibias"),
            "vpg": ("100 -40", "pbias"), "vng": ("100 0", "nbias")}
    lines = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{SYMBOL}}} 0 0 0 0 {{name=xref}}"]
    for number, (place, net) in enumerate(pins.values(), 1):
        lines.append(f"C {{lab_pin.sym}} {place} 0 0 {{name=l{number} sig_type=std_logic lab={net}}}")
    placing = tmp_path / "placing.sch"
    placing.write_text("\n".join(lines) + "\n")
    text = schematic.netlist(placing, tmp_path / "netlist").read_text()
    assert f"xref {' '.join(net for _, net in pins.values())} tsense_ref" in text.splitlines()
    assert re.search(r"^\.subckt tsense_ref (.*)$", text, re.M).group(1).split() == list(pins)
