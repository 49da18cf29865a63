"""Sensor schematic around the reference"""

import json
import re
from pathlib import Path

import pytest

from hyatherm import BuildError, schematic
from test_schematic import assert_matches_contract, ports

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks/tsense/tsense.sch"
SIZING = ROOT / "blocks/tsense/sizing.json"
CONTRACT = Path(__file__).parent / "cases" / "schematic" / "tsense.spice"


def cores():
    return json.loads(SIZING.read_text())["cores"]


def subckt(text, name):
    """The body of one .subckt in a netlist, up to its .ends."""
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert found, f"no .subckt {name}"
    return found.group(0)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("xschem netlist of tsense")
    return schematic.netlist(SCHEMATIC, tmp_path_factory.mktemp("tsense")).read_text()


def test_committed_schematic_is_stamped():
    print("the committed tsense schematic holds the sizes of the cores part")
    text = SCHEMATIC.read_text()
    assert schematic.stamp_text(text, cores()) == text


def test_netlist_ports(netlist):
    print("tsense ports in order vdd vss vp vn iout")
    assert ports(subckt(netlist, "tsense")) == ["tsense", "vdd", "vss", "vp", "vn", "iout"]


def test_netlist_matches_contract(netlist):
    print("every tsense device against the connectivity contract and the cores sizing")
    assert_matches_contract(subckt(netlist, "tsense"), CONTRACT, cores())


def test_reference_is_placed_in_port_order(netlist):
    print("xref connects vdd vss iout vpg vng and its subckt is in the netlist")
    lines = subckt(netlist, "tsense").splitlines()
    assert [line for line in lines if line.startswith("xref ")] == ["xref vdd vss iout vpg vng tsense_ref"]
    assert ports(subckt(netlist, "tsense_ref")) == ["tsense_ref", "vdd", "vss", "iout", "vpg", "vng"]


def test_wrong_segment_count_is_refused():
    print("a cores sizing with 15 Mnat segments is refused")
    wrong = cores()
    wrong["devices"]["Mnat"]["segments"] -= 1
    with pytest.raises(BuildError, match="Mnat: sizing has 15 segments, the schematic draws 16"):
        schematic.stamp_text(SCHEMATIC.read_text(), wrong)
