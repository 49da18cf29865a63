"""MIM capacitor array"""

import dataclasses

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import kit, magic

MODEL = "cap_mim_m3_1"
SUBCIRCUIT = "sky130_fd_pr__cap_mim_m3_1"

# Met3 to met3 between units: the gap that Magic's generator leaves in its own arrays (cap_spacing and end_spacing).
# With the bottom plates 0.2 um around each capm, capm edges are 1.6 um apart across a row gap and 3.06 um across
# a column gap (for the generator's end contact), above capm.2a (0.84 um) and capm.2b (1.2 um between bottom
# plates, each capm grown by 0.14 um) of sky130A_mr.drc, even before the met3 between them is filled.
GAP = 1.2
STRAP = 2.0       # met4 strap that joins the top plates up a column
BUS = 2.0         # height of the met4 bus over the array and of the met3 bus under it
BUS_GAP = 0.6     # from the units' met3 to the met4 bus, which clears the end contacts' met4 by more than m4.2
PIN = 1.0         # length of a port's pin at the left end of its bus


@dataclasses.dataclass(frozen=True)
class Unit:
    """Where one generated unit's plates lie, in its own um."""
    cell: db.Cell
    capm: db.DBox
    bottom: db.DBox   # met3 under the capm and under the end contact
    top: db.DBox      # met4 over the capm contact
    contact: db.DBox  # met4 over the end contact, on the bottom plate

    @property
    def extent(self):
        return self.bottom


def check(params):
    rows, columns = int(params.get("rows", 1)), int(params.get("columns", 1))
    if rows < 1 or columns < 1:
        raise BuildError(f"mim {params['name']}: rows and columns must be positive")
    for key in ("w", "l"):
        if not 2.0 <= float(params[key]) <= 30.0:
            raise BuildError(f"mim {params['name']}: {key} = {params[key]} um is outside the generator's 2 to 30 um")
    if params.get("top", "top") == params.get("bottom", "bottom"):
        raise BuildError(f"mim {params['name']}: top and bottom must be two nets")
    return rows, columns


def nets(params):
    return params.get("top", "top"), params.get("bottom", "bottom")


def unit(layout, params):
    """One plain unit from Magic's generator: a single capacitor (nx = ny = 1), its own end contact, no guard."""
    cell = magic.place(layout, MODEL, params["w"], params["l"], nx=1, ny=1)

    def boxes(name):
        found = layout.find_layer(*kit.LAYERS[name])
        return [] if found is None else [shape.dbox for shape in cell.shapes(found).each()]

    capm, met3, met4 = boxes("capm"), boxes("met3"), boxes("met4")
    if len(capm) != 1 or len(met3) != 1 or len(met4) != 2:
        raise BuildError(f"{cell.name} is not one MIM unit with its plate and end contact "
                         f"({len(capm)} capm, {len(met3)} met3, {len(met4)} met4)")
    top = [piece for piece in met4 if piece.overlaps(capm[0])]
    contact = [piece for piece in met4 if not piece.overlaps(capm[0])]
    if len(top) != 1 or len(contact) != 1:
        raise BuildError(f"{cell.name}: the top plate's met4 and the end contact's met4 are not apart")
    return Unit(cell, capm[0], met3[0], top[0], contact[0])


def pitch(layout, params):
    """(x, y) step between units."""
    shape = unit(layout, params)
    return kit.snap(shape.extent.width() + GAP), kit.snap(shape.extent.height() + GAP)


def origins(layout, params):
    """(row, column, x, y) of every unit, row 0 at the bottom and column 0 on the left."""
    rows, columns = check(params)
    step_x, step_y = pitch(layout, params)
    return [(row, column, kit.snap(column * step_x), kit.snap(row * step_y))
            for row in range(rows) for column in range(columns)]


def draw(layout, params):
    check(params)
    shape = unit(layout, params)
    top_net, bottom_net = nets(params)
    cell = layout.create_cell(params["name"])
    places = origins(layout, params)
    for _, _, x, y in places:
        cell.insert(db.DCellInstArray(shape.cell.cell_index(), db.DTrans(x, y)))

    # One met3 plate under the whole array joins the bottom plates, with a bus below the bottom row for the port
    left = min(x for *_, x, _ in places) + shape.extent.left
    right = max(x for *_, x, _ in places) + shape.extent.right
    low = min(y for *_, y in places) + shape.extent.bottom
    high = max(y for *_, y in places) + shape.extent.top
    shapes.rect(cell, "met3", left, low, right, high)
    shapes.rect(cell, "met3", left, low - BUS, right, low)
    shapes.label(cell, "met3", bottom_net, left + PIN / 2, low - BUS / 2)

    # A met4 strap up each column joins its top plates and runs on to a met4 bus over the array
    bus_bottom = high + BUS_GAP
    middle = shape.capm.center().x
    first_top = min(y for *_, y in places) + shape.top.center().y
    for x in sorted({x for *_, x, _ in places}):
        shapes.rect(cell, "met4", x + middle - STRAP / 2, first_top, x + middle + STRAP / 2, bus_bottom + BUS / 2)
    shapes.rect(cell, "met4", left, bus_bottom, right, bus_bottom + BUS)
    shapes.label(cell, "met4", top_net, left + PIN / 2, bus_bottom + BUS / 2)
    return cell


def netlist(params):
    """The units as instances of the kit's subcircuit, top plate (c0) first, bottom plate (c1) second."""
    rows, columns = check(params)
    top_net, bottom_net = nets(params)
    lines = [f".subckt {params['name']} {top_net} {bottom_net}"]
    for row in range(rows):
        for column in range(columns):
            lines.append(f"XC{row + 1}_{column + 1} {top_net} {bottom_net} {SUBCIRCUIT} "
                         f"w={float(params['w']):g} l={float(params['l']):g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
