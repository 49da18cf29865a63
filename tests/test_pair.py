"""Common-centroid matched pair"""

import importlib.util
import subprocess
import json
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from hyatherm import BuildError, draw, magic, sim
from hyatherm.primitives import pair, ring

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "blocks/primitives"
PARAMS = json.loads((PRIMITIVES / "prim_pair.json").read_text())
LEVELS = (("met1", "via1", "met2"), ("met2", "via2", "met3"))


def drawn(params=None, rows=None):
    layout = draw.new_layout()
    params = params or PARAMS
    cell = pair.drawn(layout, params, rows) if rows else pair.draw(layout, params)
    return layout, cell


def net(cell, text):
    """The metal of one labelled net of a cell, followed through its vias."""
    layout = cell.layout()
    metals = {name: draw.region(cell, name) for name in ("met1", "met2", "met3")}
    cuts = {name: draw.region(cell, name) for name in ("via1", "via2")}
    metal, box = draw.ports(cell)[text][0]
    found = {name: db.Region() for name in metals}
    found[metal] = metals[metal].interacting(db.Region(box.to_itype(layout.dbu)))
    size = -1
    while size != sum(region.count() for region in found.values()):
        size = sum(region.count() for region in found.values())
        for below, cut, above in LEVELS:
            vias = cuts[cut].interacting(found[below]) + cuts[cut].interacting(found[above])
            found[below] = (found[below] + metals[below].interacting(vias)).merged()
            found[above] = (found[above] + metals[above].interacting(vias)).merged()
    return found


def covered(region, box, dbu):
    return (db.Region(box.to_itype(dbu)) - region).is_empty()


def units(cell):
    """Each device of the pair as (letter, row, centre in dbu, transform), the letter read from its drain's net."""
    layout = cell.layout()
    device = magic.place(layout, PARAMS["model"], PARAMS["w"], PARAMS["l"])
    shape = magic.outline(device)
    drains = {letter: net(cell, name)["met1"] for letter, name in (("A", "da"), ("B", "db"))}
    rail = net(cell, PARAMS["rail"])["met1"]
    found = []
    for instance in cell.each_inst():
        if instance.cell.name != device.name:
            continue
        trans = instance.dcplx_trans
        letters = [letter for letter, metal in drains.items() if covered(metal, trans * shape.right, layout.dbu)]
        if covered(rail, trans * shape.right, layout.dbu):
            letters.append("dummy")
        assert len(letters) == 1, f"a device at {trans.disp} has its drain on {letters or 'no net'}"
        centre = trans * shape.diff.center()
        found.append((letters[0], round(trans.disp.y / layout.dbu), (round(centre.x / layout.dbu), round(centre.y / layout.dbu)),
                      trans))
    return found


def centroid_sums(found):
    sums = {}
    for letter, _, (x, y), _ in found:
        total = sums.setdefault(letter, [0, 0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return sums


def test_drawn_pair_is_common_centroid():
    print("read each device's drain net and position from the drawn cell")
    _, cell = drawn()
    sums = centroid_sums(units(cell))
    print(f"sums in dbu: {sums}")
    assert sums["A"][2] == sums["B"][2] == PARAMS["units"]
    assert sums["A"] == sums["B"]


def test_shifted_order_breaks_the_centroid():
    print("draw AABB over AABB without the guard and read its centroids")
    _, cell = drawn(rows=["AABB", "AABB"])
    sums = centroid_sums(units(cell))
    print(f"sums in dbu: {sums}")
    assert sums["A"][2] == sums["B"][2]
    assert sums["A"][0] != sums["B"][0]

    print("the guarded draw refuses the same order in one line")
    with pytest.raises(BuildError, match="one centroid") as error:
        pair.draw(draw.new_layout(), PARAMS | {"order": ["AABB", "AABB"]})
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("count", [2, 6])
def test_default_orders_share_a_centroid(count):
    print(f"the default order of {count} units a device is common-centroid")
    rows = pair.order(PARAMS | {"units": count})
    print(f"order {'/'.join(rows)}")
    sums = pair.centroids(rows)
    assert sums["A"] == sums["B"]
    assert rows[1] == pair.swapped(rows[0])


def test_dummies_end_every_row_on_the_rail():
    print("the first and last device of each row is a dummy with every terminal on the rail")
    _, cell = drawn()
    found = units(cell)
    layout = cell.layout()
    shape = magic.outline(magic.place(layout, PARAMS["model"], PARAMS["w"], PARAMS["l"]))
    rail = net(cell, PARAMS["rail"])["met1"]
    rows = {}
    for item in found:
        rows.setdefault(item[1], []).append(item)
    assert len(rows) == 2
    for row, items in rows.items():
        items.sort(key=lambda item: item[2][0])
        letters = [item[0] for item in items]
        print(f"row at y = {row} dbu: {' '.join(letters)}")
        assert letters[0] == letters[-1] == "dummy"
        assert "dummy" not in letters[1:-1]
        for _, _, _, trans in (items[0], items[-1]):
            for contact in (shape.left, shape.right, shape.gate):
                assert covered(rail, trans * contact, layout.dbu)
        for _, _, _, trans in items[1:-1]:
            assert not covered(rail, trans * shape.gate, layout.dbu)


def test_drains_are_routed_alike():
    print("the da and db wiring have equal metal on every level")
    _, cell = drawn()
    drains = {name: net(cell, name) for name in ("da", "db")}
    for metal in ("met1", "met2", "met3"):
        areas = [drains[name][metal].area() for name in ("da", "db")]
        print(f"{metal}: da {areas[0] * 1e-6:.4f} um2, db {areas[1] * 1e-6:.4f} um2")
        assert areas[0] == areas[1] > 0

    print("db's wiring is da's turned half a turn about the middle of the pair")
    boxes = [drains[name]["met2"].bbox() for name in ("da", "db")]
    twice_x = boxes[0].left + boxes[0].right + boxes[1].left + boxes[1].right
    twice_y = boxes[0].bottom + boxes[0].top + boxes[1].bottom + boxes[1].top
    assert twice_x % 2 == 0 and twice_y % 2 == 0
    turn = db.Trans(db.Trans.R180, twice_x // 2, twice_y // 2)
    for metal in ("met1", "met2", "met3"):
        assert (drains["da"][metal].transformed(turn) ^ drains["db"][metal]).is_empty(), metal

    print("the gates and drains of A and B are apart")
    nets = {name: net(cell, name) for name in pair.NETS + (PARAMS["rail"],)}
    names = list(nets)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            for metal in ("met1", "met2", "met3"):
                assert (nets[first][metal] & nets[second][metal]).is_empty(), (first, second, metal)


@pytest.mark.parametrize("w, l", [(1.0, 0.15), (2.0, 2.0)])
def test_joins_stay_apart(w, l):
    print(f"W {w:g} L {l:g}: the four met3 joins are apart by the met3 spacing")
    _, cell = drawn(PARAMS | {"name": "joins", "w": w, "l": l})
    joins = draw.region(cell, "met3")
    assert joins.count() == 4
    assert joins.space_check(300).is_empty()


def test_netlist_lists_every_unit():
    print("netlist: units, dummies on the rail, separate drains and gates")
    lines = pair.netlist(PARAMS).splitlines()
    assert lines[0] == f".subckt {PARAMS['name']} da db ga gb s vss"
    assert lines[-1] == ".ends"
    devices = [line.split() for line in lines[1:-1]]
    model = f"sky130_fd_pr__{PARAMS['model']}"
    assert all(words[5] == model and f"W={PARAMS['w']:g}" in words and f"L={PARAMS['l']:g}" in words
               for words in devices)
    nodes = {}
    for words in devices:
        nodes.setdefault(words[0].rsplit("_", 1)[0], []).append(tuple(words[1:5]))
    print({name: len(found) for name, found in nodes.items()})
    assert nodes["XA"] == [("da", "ga", "s", "vss")] * PARAMS["units"]
    assert nodes["XB"] == [("db", "gb", "s", "vss")] * PARAMS["units"]
    assert nodes["Xdummy"] == [("vss",) * 4] * 4


def test_pfet_pair_is_drawn_in_one_well():
    print("a pfet pair fills its nwell across each row")
    params = PARAMS | {"name": "pfet_pair", "model": "pfet_01v8", "rail": "vdd"}
    _, cell = drawn(params)
    wells = draw.region(cell, "nwell")
    print(f"{wells.count()} nwell pieces")
    assert wells.count() == 2
    assert "sky130_fd_pr__pfet_01v8" in pair.netlist(params)


@pytest.mark.parametrize("change, message", [
    ({"units": 3}, "even count"),
    ({"units": 0}, "even count"),
    ({"units": True}, "even count"),
    ({"rows": 1}, "two rows"),
    ({"model": "nfet_05v0"}, "model must be"),
    ({"w": -1.0}, "positive"),
    ({"l": "long"}, "numbers"),
    ({"rail": "da"}, "net of its own"),
    ({"order": ["ABBA"]}, "two rows"),
    ({"order": ["ABBA", "BAAC"]}, "letters A and B"),
    ({"order": ["AAAA", "AAAA"]}, "4 units each"),
])
def test_bad_parameters_are_refused(change, message):
    print(f"refused: {change}")
    with pytest.raises(BuildError, match=message) as error:
        pair.draw(draw.new_layout(), PARAMS | change)
    assert "\n" not in str(error.value)


def test_missing_parameter_is_refused():
    print("a pair without a W is refused")
    params = {key: value for key, value in PARAMS.items() if key != "w"}
    with pytest.raises(BuildError, match="no w is given"):
        pair.netlist(params)


def test_instance_sits_tagged_in_its_ring():
    print("prim_pair: the pair is tagged, ringed 0.5 um clear and pinned in the top cell")
    sys.path.insert(0, str(PRIMITIVES))
    spec = importlib.util.spec_from_file_location("prim_pair", PRIMITIVES / "prim_pair.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout = draw.new_layout()
    top = module.draw_cell(layout)
    placed = [instance for instance in top.each_inst() if instance.cell.name == PARAMS["name"]]
    assert len(placed) == 1 and placed[0].property(1) == "pair"
    core = placed[0].dbbox()
    tap = draw.region(layout.cell("prim_pair_pring"), "tap").bbox().to_dtype(layout.dbu)
    inner = tap.enlarged(-ring.WIDTH, -ring.WIDTH)
    clear = min(core.left - inner.left, core.bottom - inner.bottom, inner.right - core.right, inner.top - core.top)
    print(f"least clearance {clear:.3f} um")
    assert clear >= 0.5
    assert set(draw.ports(top, deep=True)) == set(pair.NETS) | {PARAMS["rail"]}


TOLERANCE = 0.4
DECK = ROOT / "blocks/primitives/benches/pair.sp"
SEEDS = range(1, 21)


def agrees(measured, hand):
    return abs(measured / hand - 1) <= TOLERANCE


def test_tolerance_catches_a_factor_of_two():
    print("a sigma off by a factor of 2 either way is caught, one within the tolerance is not")
    assert agrees(1.0 + TOLERANCE - 0.01, 1.0) and agrees(1.0 - TOLERANCE + 0.01, 1.0)
    assert not agrees(1.0 + TOLERANCE + 0.01, 1.0) and not agrees(1.0 - TOLERANCE - 0.01, 1.0)
    assert not agrees(2.0, 1.0) and not agrees(0.5, 1.0)
    assert not agrees(1.0, 2.0) and not agrees(1.0, 0.5)


def test_offset_sigma_against_pelgrom():
    print("build prim_pair")
    subprocess.run([sys.executable, "blocks/primitives/layout.py", "prim_pair"], cwd=ROOT, check=True)

    print(f"run the pair bench on the schematic with the kit's mismatch, seeds {SEEDS.start} to {SEEDS.stop - 1}")
    deck = sim.bench_deck(DECK, ROOT / "build/netlist/prim_pair.spice", mismatch=True)
    offsets = []
    for seed in SEEDS:
        folder = sim.run_control(deck, base=ROOT / "build/sim/pair", name="pair", seed=seed)
        offsets.append(sim.printed((folder / "pair.log").read_text(), "offset"))
    measured = float(np.std(offsets, ddof=1))
    assert len(set(offsets)) == len(offsets), "two seeds drew the same sample"
    again = sim.run_control(deck, base=ROOT / "build/sim/pair", name="pair", seed=SEEDS.start)
    assert sim.printed((again / "pair.log").read_text(), "offset") == offsets[0], "a seed did not repeat its sample"

    print("compare with sqrt(2 / units) times one unit's threshold sigma from the kit")
    hand = pair.offset_sigma(PARAMS) * 1e3
    print(f"offset sigma {measured:.3f} mV simulated, {hand:.3f} mV by Pelgrom")
    assert agrees(measured, hand)
