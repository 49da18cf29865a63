"""Segmented xhigh_po resistor"""

import importlib.util
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from hyatherm import BuildError, draw, kit, sim
from hyatherm.primitives import xres

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "blocks/primitives/prim_xres.json"
BENCH = ROOT / "blocks/primitives/benches/xres.sp"

# Sheet resistance and end term: rho 2000 and term 188.2 in sky130::sky130_fd_pr__res_xhigh_po_0p69_defaults,
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl, whose value is (rho L + 2 term) / (W - dw) for one segment.
SHEET = 2000.0
TERM = 188.2

# The generator's dw is 0, but the kit's model narrows the body (weff = w - 0.056 in sky130_fd_pr__res_xhigh_po,
# libs.tech/combined/continuous/models_resistors.spice). That is 8 % of 0.69 um, so it is used as dw here.
NARROWING = 0.056

# The model's head term, 188.2 / (weff + 1.41) an end, and its length 0.059 um shorter leave it about 2 % under
# the hand value, so 5 % holds it while a factor of 2 or a lost segment (25 %) fails.
TOLERANCE = 0.05


def settings(**changes):
    return json.loads(PARAMS.read_text()) | changes


def hand_value(params):
    """Resistance from a to b in kOhm."""
    width = xres.width(params) - NARROWING
    return int(params["count"]) * (SHEET * params["l"] + 2 * TERM) / width / 1e3


def instances(text, name):
    lines = [line.split() for line in text.splitlines() if line.startswith(f"X{name}_")]
    return [{"a": line[1], "b": line[2], "body": line[3], "model": line[4], "rest": line[5:]} for line in lines]


def chain_ends(devices):
    """The two ends of a series chain, or an error when the devices do not form one."""
    degree = {}
    for device in devices:
        for node in (device["a"], device["b"]):
            degree[node] = degree.get(node, 0) + 1
    ends = sorted(node for node, count in degree.items() if count == 1)
    if len(ends) != 2 or any(count > 2 for count in degree.values()) or len(degree) != len(devices) + 1:
        raise AssertionError(f"not one series chain: {degree}")
    return ends


def test_netlist_is_a_series_chain():
    params = settings()
    print(f"netlist: {params['count']} segments of {params['model']}, L {params['l']} um")
    devices = instances(xres.netlist(params), params["name"])
    assert len(devices) == params["count"]
    assert chain_ends(devices) == ["a", "b"]

    print("netlist: every segment is the kit's subcircuit with its body on vss")
    for device in devices:
        assert device["model"] == "sky130_fd_pr__res_xhigh_po_0p69"
        assert device["body"] == "vss"
        assert device["rest"] == ["l=10", "mult=1"]


def test_netlist_counts():
    print("netlist: one segment runs from a to b, three make a chain of three")
    one = instances(xres.netlist(settings(count=1)), "prim_xres_chain")
    assert [(device["a"], device["b"]) for device in one] == [("a", "b")]
    three = instances(xres.netlist(settings(count=3)), "prim_xres_chain")
    assert len(three) == 3 and chain_ends(three) == ["a", "b"]


@pytest.mark.parametrize("changes, message", [({"count": 0}, "count must be positive"),
                                              ({"model": "res_high_po_0p69"}, "not an xhigh_po model")])
def test_bad_parameters_are_refused(changes, message):
    print(f"refused: {changes}")
    with pytest.raises(BuildError, match=message):
        xres.netlist(settings(**changes))


def to_grid(layout, point):
    return db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))


def pieces_under(region, points):
    """Index of the merged met1 piece under each point."""
    polygons = list(region.each())
    found = []
    for point in points:
        under = [k for k, polygon in enumerate(polygons) if polygon.inside(point)]
        assert len(under) == 1, f"{point} lies on {len(under)} met1 pieces"
        found.append(under[0])
    return found


@pytest.mark.parametrize("count", [3, 4])
def test_drawing_is_one_chain(count):
    print(f"layout: {count} segments are joined on met1 into one chain from a to b")
    params = settings(count=count)
    layout = draw.new_layout()
    cell = xres.draw(layout, params)
    metal = draw.region(cell, "met1")
    segment = xres.device(layout, params)
    bottom, top = xres.contacts(segment)

    # Join the met1 pieces that each segment's body connects
    links = []
    for instance in cell.each_inst():
        centres = [instance.dcplx_trans * piece.center() for piece in (bottom, top)]
        links.append(pieces_under(metal, [to_grid(layout, centre) for centre in centres]))
    assert len(links) == count
    assert all(low != high for low, high in links), "a segment is shorted by met1"

    print("layout: the labels a and b sit on the chain's two ends")
    labels = draw.ports(cell)
    terminals = pieces_under(metal, [to_grid(layout, labels[net][0][1].center()) for net in ("a", "b")])
    degree = {}
    for low, high in links:
        degree[low] = degree.get(low, 0) + 1
        degree[high] = degree.get(high, 0) + 1
    assert sorted(piece for piece, number in degree.items() if number == 1) == sorted(terminals)
    assert all(number <= 2 for number in degree.values())
    assert len(degree) == count + 1


def run_bench(netlist, corner="tt", temp=27):
    title, *body = BENCH.read_text().splitlines(keepends=True)
    deck = title + sim.header(corner, temp) + f".include {netlist}\n" + "".join(body)
    folder = sim.run_control(deck, base=ROOT / "build/sim/tests", name="xres")
    found = re.findall(r"^res\s*=\s*(\S+)\s*$", (folder / "xres.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"{folder}: the bench printed {len(found)} res lines")
    return float(found[0])


@pytest.fixture(scope="module")
def schematic():
    print("build: prim_xres layout and schematic view")
    spec = importlib.util.spec_from_file_location("primitives_layout", ROOT / "blocks/primitives/layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    _, netlist = module.build("prim_xres")
    return kit.existing(netlist, "schematic view")


def test_bench_matches_hand_value(schematic):
    params = settings()
    expected = hand_value(params)
    print(f"bench: xres.sp on {schematic.relative_to(ROOT)} at tt, 27 C")
    measured = run_bench(schematic)
    print(f"bench: {measured:.2f} kOhm, hand value {expected:.2f} kOhm ({100 * (measured / expected - 1):+.1f} %)")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


def test_bench_sees_a_lost_segment(tmp_path):
    print("bench: three segments in place of four read a quarter low, outside the tolerance")
    params = settings(count=3)
    short = tmp_path / "prim_xres_three.spice"
    short.write_text(xres.netlist(params) + f".subckt prim_xres a b vss\nXchain a b vss {params['name']}\n.ends\n")
    measured = run_bench(short)
    print(f"bench: {measured:.2f} kOhm from three segments")
    assert measured == pytest.approx(hand_value(params), rel=TOLERANCE)
    assert measured != pytest.approx(hand_value(settings()), rel=TOLERANCE)


def test_ngspice_drops_the_temperature_coefficient_of_a_voltage_dependent_resistor():
    # The kit's xhigh_po body is such a resistor, so its tempco never reaches a simulation
    print("a constant resistor follows tc1, the same value written through a node voltage does not")
    deck = """* tc1 of a constant and of a voltage-dependent resistor
I1 0 a 1m
I2 0 b 1m
R1 a 0 rm r=1000
R2 b 0 rm r={1000*(1+0*v(b))}
.model rm r tc1=-2e-3 tnom=25
.control
set temp=85
op
print v(a) v(b)
.endc
.end
"""
    folder = sim.run_control(deck, base=ROOT / "build/sim/xres", name="tc")
    log = (folder / "tc.log").read_text()
    assert sim.printed(log, "v(a)") == pytest.approx(0.880, rel=1e-3)
    assert sim.printed(log, "v(b)") == pytest.approx(1.000, rel=1e-3)
