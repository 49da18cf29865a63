"""Views of the block tsense: LEF abstract, symbol and testbench"""

import re
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from hyatherm import BuildError, kit, lef, schematic, sim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "views"
BLOCK = ROOT / "blocks/tsense"
TESTBENCH = BLOCK / "tb_tsense.sch"
SYMBOL = BLOCK / "tsense.sym"
EXTRACTED = ROOT / "build/extracted/tsense.spice"
NODESET_BENCH = BLOCK / "benches/tempsweep.sp"

# Operating point of the block at tt, 27 C and 1.8 V
VDIFF_MV = (-450, -250)
IOUT_NA = (5, 30)
IDD_MAX_NA = 200

PINS = [lef.Pin("a", "INOUT", "POWER"), lef.Pin("b", "OUTPUT", "ANALOG")]


# Tiny layouts

def tiny(path, order=("a", "b"), boundary="tiny", labels=("a", "b"), off_grid=False):
    """A boundary in the cell named, met3 pins a and b, met3, met1 and a subcell's met2 to obstruct."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    sub = layout.create_cell("tiny_sub")

    def put(cell, name, x1, y1, x2, y2, purpose=None):
        cell.shapes(layout.layer(*kit.layer(name, purpose))).insert(db.DBox(x1, y1, x2, y2))

    # Draw the boundary in two overlapping boxes, in the order of the pins
    halves = {"a": (-1, -2, 11, 8), "b": (9, -2, 19, 8)}
    if boundary:
        for name in order:
            put(layout.cell(boundary), "boundary", *halves[name])

    # Draw and label the pins, unequal in size and place
    pins = {"a": ((2, 5, 4, 7.001 if off_grid else 7), (3, 6)), "b": ((14, 1, 15, 7), (14.5, 4))}
    for name in order:
        box, (x, y) = pins[name]
        put(top, "met3", *box)
        if name in labels:
            top.shapes(layout.layer(*kit.layer("met3", kit.LABEL_PURPOSE))).insert(db.DText(name, x, y))

    # Draw the metal that the abstract must obstruct
    put(top, "met3", 8, 3, 10, 4)
    put(top, "met1", 1, 1, 6, 2)
    for x1, y1, x2, y2 in ((10, 5, 16, 5.5), (10, 7, 16, 7.5), (10, 5.5, 11, 7), (15, 5.5, 16, 7)):
        put(top, "met1", x1, y1, x2, y2)
    put(sub, "met2", 5, 0, 7, 3)
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(1, 1))))

    layout.write(str(path))
    return path


def write_case():
    """Write tests/cases/views/tiny.lef again, after a change to the generator's format."""
    with tempfile.TemporaryDirectory() as folder:
        text = lef.abstract(tiny(Path(folder) / "tiny.gds"), PINS)
    (CASES / "tiny.lef").write_text(text)
    print(f"wrote {CASES / 'tiny.lef'}")


def parse(text):
    """SIZE, ORIGIN, {pin: (direction, use, [(layer, box)])} and the OBS boxes of a LEF of RECTs."""
    words = text.replace(";", " ; ").split()
    found = {"pins": {}, "obs": []}
    shapes, pin, layer = None, None, None
    for at, word in enumerate(words):
        if word == "SIZE":
            found["size"] = (float(words[at + 1]), float(words[at + 3]))
        elif word == "ORIGIN":
            found["origin"] = (float(words[at + 1]), float(words[at + 2]))
        elif word == "PIN":
            pin = words[at + 1]
            found["pins"][pin] = ["", "", []]
            shapes = found["pins"][pin][2]
        elif word in ("DIRECTION", "USE") and pin:
            found["pins"][pin][0 if word == "DIRECTION" else 1] = words[at + 1]
        elif word == "OBS":
            pin, shapes = None, found["obs"]
        elif word == "LAYER":
            layer = words[at + 1]
        elif word == "RECT":
            shapes.append((layer, tuple(float(value) for value in words[at + 1:at + 5])))
        elif word == "POLYGON":
            raise AssertionError("the tiny layout needs no POLYGON")
    return found


def region(boxes, layer):
    return db.Region([db.Box(*(round(value * 1000) for value in box)) for name, box in boxes if name == layer])


def test_tiny_abstract_matches_case(tmp_path):
    print("the abstract of the tiny layout equals tests/cases/views/tiny.lef")
    text = lef.abstract(tiny(tmp_path / "tiny.gds"), PINS)
    assert text == (CASES / "tiny.lef").read_text()


def test_tiny_abstract_size_pins_and_cover(tmp_path):
    print("tiny: SIZE 20 BY 10 at ORIGIN 1 2, a and b on their own met3, OBS over the rest")
    gds = tiny(tmp_path / "tiny.gds")
    text = lef.abstract(gds, PINS)
    assert text.startswith("# LEF abstract of tiny\n# Written by python3 -m hyatherm.lef from tiny.gds")
    found = parse(text)
    assert found["size"] == (20, 10)
    assert found["origin"] == (1, 2)
    assert found["pins"]["a"] == ["INOUT", "POWER", [("met3", (2, 5, 4, 7))]]
    assert found["pins"]["b"] == ["OUTPUT", "ANALOG", [("met3", (14, 1, 15, 7))]]

    # Compare the OBS with the outline less a gap around the pins, and with every drawn piece that is no pin
    outline = db.Region(db.Box(-1000, -2000, 19000, 8000))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = [shape for _, _, shapes in found["pins"].values() for shape in shapes]
    for name, lef_name in lef.LEF_NAMES.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
        obs = region(found["obs"], lef_name)
        if drawn.is_empty():
            assert obs.is_empty(), f"OBS on {lef_name}, which the block does not draw"
            continue
        gap = round(lef.SPACING[name] * 1000)
        expected = (outline - region(pins, lef_name).sized(gap)) + (drawn - region(pins, lef_name))
        assert (obs ^ expected).is_empty(), f"OBS on {lef_name} is not the outline less the pins"
        assert (obs & region(pins, lef_name)).is_empty()
        assert (drawn - obs - region(pins, lef_name)).is_empty(), f"metal on {lef_name} under no PIN or OBS"
    assert {layer for layer, _ in found["obs"]} == {"met1", "met2", "met3"}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_drawing_order_changes_nothing(tmp_path, order):
    print(f"tiny drawn in the order {' '.join(order)}: the same abstract, the boundary from both halves")
    text = lef.abstract(tiny(tmp_path / "tiny.gds", order=order), PINS)
    assert text == (CASES / "tiny.lef").read_text()


def test_pins_stand_in_the_order_given(tmp_path):
    print("pins given as b then a: PIN b first, each still on its own shape")
    found = parse(lef.abstract(tiny(tmp_path / "tiny.gds"), PINS[::-1]))
    assert list(found["pins"]) == ["b", "a"]
    assert found["pins"]["a"][2] == [("met3", (2, 5, 4, 7))]
    assert found["pins"]["b"][2] == [("met3", (14, 1, 15, 7))]


def test_without_boundary_fails(tmp_path):
    print("a layout with no boundary is refused")
    with pytest.raises(BuildError, match="tiny has no boundary of its own on 235/4"):
        lef.abstract(tiny(tmp_path / "tiny.gds", boundary=None), PINS)


def test_boundary_of_a_subcell_only_fails(tmp_path):
    print("a boundary drawn only in a subcell is no boundary of the block")
    gds = tiny(tmp_path / "tiny.gds", boundary="tiny_sub")
    with pytest.raises(BuildError, match="no boundary of its own"):
        lef.abstract(gds, PINS)


def test_missing_label_fails(tmp_path):
    print("a layout that labels no port b is refused")
    with pytest.raises(BuildError, match="tiny labels no port b on metal"):
        lef.abstract(tiny(tmp_path / "tiny.gds", labels=("a",)), PINS)


def test_label_off_metal_fails(tmp_path):
    print("a label over no met3 is refused")
    gds = tiny(tmp_path / "tiny.gds")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*kit.layer("met3", kit.LABEL_PURPOSE))).insert(db.DText("c", 12, 9))
    layout.write(str(gds))
    with pytest.raises(BuildError, match="label c of tiny at \\(12.000, 9.000\\) lies on no met3"):
        lef.abstract(gds, [*PINS, lef.Pin("c", "INPUT")])


def test_metal_outside_boundary_fails(tmp_path):
    print("met1 beyond the boundary is refused")
    gds = tiny(tmp_path / "tiny.gds")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*kit.layer("met1"))).insert(db.DBox(18, 7, 20, 9))
    layout.write(str(gds))
    with pytest.raises(BuildError, match="met1 of tiny reaches outside its boundary near \\(18.000, 7.000\\)"):
        lef.abstract(gds, PINS)


def test_off_grid_pin_fails(tmp_path):
    # Metal under the obstruction is not written, so only a pin can carry an off-grid edge into the abstract
    print("pin a off the 5 nm grid is refused")
    with pytest.raises(BuildError, match="7.001 um is off the 5 nm grid"):
        lef.abstract(tiny(tmp_path / "tiny.gds", off_grid=True), PINS)


def test_missing_layout_fails(tmp_path):
    print("a layout that is not there is refused")
    with pytest.raises(BuildError, match="layout .*absent.gds is missing"):
        lef.abstract(tmp_path / "absent.gds", PINS)


@pytest.mark.parametrize("text, message", [
    ("vdd", "is not NAME:DIRECTION"),
    ("vdd:sideways", "direction sideways is none of"),
    ("vdd:inout:supply", "use supply is none of"),
])
def test_bad_pin_is_refused(text, message):
    print(f"pin {text} is refused")
    with pytest.raises(BuildError, match=message):
        lef.parse_pin(text)


def test_pin_given_twice_is_refused(tmp_path):
    print("pin a given twice is refused")
    with pytest.raises(BuildError, match="a pin is given twice"):
        lef.abstract(tiny(tmp_path / "tiny.gds"), [PINS[0], PINS[0]])


def test_command_line_writes_the_file(tmp_path, capsys):
    print("python3 -m hyatherm.lef writes the abstract and says so")
    gds = tiny(tmp_path / "tiny.gds")
    output = tmp_path / "out" / "tiny.lef"
    assert lef.main([str(gds), str(output), "--pin", "a:inout:power", "--pin", "b:output:analog"]) == 0
    assert output.read_text() == (CASES / "tiny.lef").read_text()
    assert "lef: wrote" in capsys.readouterr().out
    assert lef.main([str(gds), str(output), "--pin", "a:sideways"]) == 1
    assert "lef: pin a: direction sideways" in capsys.readouterr().err


# Testbench

def nodeset():
    """The ON state of the reference from the tempsweep bench, its inner nets named flat."""
    lines = [line for line in NODESET_BENCH.read_text().splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 1, f"{NODESET_BENCH.name} holds {len(lines)} .nodeset lines"
    return sim.flat_probes(lines[0])


def bench_lines(text):
    """The testbench's own lines, without the schematic's subcircuits that the extracted block stands in for."""
    found = re.search(r"^\.subckt tb_tsense\s*$(.*?)^\.ends", text, re.M | re.S)
    if not found:
        raise BuildError("the testbench netlist holds no .subckt tb_tsense")
    body = [line for line in found.group(1).splitlines() if line.strip() and not line.startswith("*")]
    if not any(line.split()[0] == "xdut" for line in body):
        raise BuildError("the testbench netlist places no xdut")
    return body


def deck(netlist_text, extracted):
    extracted = kit.existing(extracted, "extracted netlist").resolve()
    return "\n".join(["* tb_tsense operating point on the extracted block", sim.header("tt", 27).rstrip(),
                      ".param vdd=1.8", f".include {extracted}", *bench_lines(netlist_text), nodeset(),
                      ".control", "op", "let idd = -i(vs) * 1e9", "let iout = -i(vo) * 1e9",
                      "let vdiff = (v(vp) - v(vn)) * 1e3", "print idd iout vdiff", ".endc", ".end"]) + "\n"


def operating_point(netlist, folder, extracted=EXTRACTED):
    text = deck(Path(netlist).read_text(), extracted)
    log = (sim.run_control(text, base=folder, name="tb_tsense") / "tb_tsense.log").read_text()
    return {name: sim.printed(log, name) for name in ("idd", "iout", "vdiff")}


def faults(figures):
    found = []
    if not VDIFF_MV[0] <= figures["vdiff"] <= VDIFF_MV[1]:
        found.append(f"V_diff {figures['vdiff']:.1f} mV is outside {VDIFF_MV[0]} to {VDIFF_MV[1]} mV")
    if not IOUT_NA[0] <= figures["iout"] <= IOUT_NA[1]:
        found.append(f"iout {figures['iout']:.2f} nA is outside {IOUT_NA[0]} to {IOUT_NA[1]} nA")
    if not figures["idd"] < IDD_MAX_NA:
        found.append(f"supply current {figures['idd']:.1f} nA is not under {IDD_MAX_NA} nA")
    return found


def swapped_copy(folder, first, second):
    """The testbench and a copy of the symbol whose pins first and second change places in the pin order."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = SYMBOL.read_text().splitlines()
    at = [next(n for n, line in enumerate(lines) if line.startswith("B 5") and f"name={pin} " in line) for pin in (first, second)]
    lines[at[0]], lines[at[1]] = lines[at[1]], lines[at[0]]
    symbol = folder / "tsense.sym"
    symbol.write_text("\n".join(lines) + "\n")
    testbench = folder / "tb_tsense.sch"
    text = TESTBENCH.read_text()
    assert text.count("{tsense/tsense.sym}") == 1
    testbench.write_text(text.replace("{tsense/tsense.sym}", "{" + str(symbol) + "}"))
    return testbench


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("xschem netlist of tb_tsense")
    return schematic.netlist(TESTBENCH, tmp_path_factory.mktemp("tb_tsense"))


def test_symbol_pins_follow_the_subckt():
    print("tsense.sym has the pins vdd vss vp vn iout, in the order of the subckt")
    pins = re.findall(r"^B 5 .*\{name=(\w+)", SYMBOL.read_text(), re.M)
    assert pins == ["vdd", "vss", "vp", "vn", "iout"]


def test_testbench_places_the_block(netlist):
    print("the testbench places xdut on vdd 0 vp vn iout, with Vs at 1.8 V and Vo at 0.9 V")
    body = bench_lines(netlist.read_text())
    assert "xdut vdd 0 vp vn iout tsense" in body
    assert "Vs vdd 0 1.8" in body
    assert "Vo iout 0 0.9" in body


def test_testbench_gives_the_operating_point(netlist, tmp_path):
    print("op of the testbench on the extracted block at tt, 27 C")
    figures = operating_point(netlist, tmp_path)
    print(f"V_diff {figures['vdiff']:.1f} mV, iout {figures['iout']:.2f} nA, idd {figures['idd']:.1f} nA")
    assert not faults(figures), "; ".join(faults(figures))


@pytest.mark.parametrize("first, second", [("vp", "vn"), ("vdd", "iout")])
def test_swapped_symbol_pins_fail(tmp_path, first, second):
    print(f"a symbol with {first} and {second} swapped in its pin order fails the op check")
    copy = swapped_copy(tmp_path / "copy", first, second)
    netlist = schematic.netlist(copy, tmp_path / "netlist")
    figures = operating_point(netlist, tmp_path / "sim")
    print(f"V_diff {figures['vdiff']:.1f} mV, iout {figures['iout']:.2f} nA, idd {figures['idd']:.1f} nA")
    assert faults(figures)


@pytest.mark.parametrize("figure, value, passed", [
    ("vdiff", -450.1, False), ("vdiff", -449.9, True), ("vdiff", -250.1, True), ("vdiff", -249.9, False),
    ("iout", 4.99, False), ("iout", 5.01, True), ("iout", 29.99, True), ("iout", 30.01, False),
    ("idd", 199.9, True), ("idd", 200.0, False),
])
def test_op_check_either_side_of_each_bound(figure, value, passed):
    print(f"{figure} {value}: {'inside' if passed else 'past'} its bound")
    figures = {"vdiff": -350.0, "iout": 12.5, "idd": 131.7, figure: value}
    assert (not faults(figures)) is passed


def test_missing_xschem_fails(monkeypatch, tmp_path):
    print("with no xschem on PATH the testbench cannot be netlisted")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BuildError, match="xschem is not on PATH"):
        schematic.netlist(TESTBENCH, tmp_path)


def test_missing_extracted_netlist_fails(netlist, tmp_path):
    print("with no extracted netlist there is no deck")
    with pytest.raises(BuildError, match="extracted netlist .*absent.spice is missing"):
        operating_point(netlist, tmp_path, extracted=tmp_path / "absent.spice")


def test_garbled_testbench_netlist_fails(tmp_path):
    print("a testbench netlist without its .subckt is refused")
    garbled = tmp_path / "tb_tsense.spice"
    garbled.write_text((CASES / "garbled_tb.spice").read_text())
    with pytest.raises(BuildError, match="no .subckt tb_tsense"):
        operating_point(garbled, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("garbled_extracted.spice", "Mismatch of .subckt ... .ends"),
    ("garbled_device.spice", "unknown subckt"),
])
def test_garbled_extracted_netlist_fails(netlist, tmp_path, case, message):
    print(f"the extracted netlist {case} stops ngspice")
    with pytest.raises(sim.SimulationError, match=re.escape(message)):
        operating_point(netlist, tmp_path, extracted=CASES / case)
