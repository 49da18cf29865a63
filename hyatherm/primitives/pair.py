"""Common-centroid matched pair"""

import math

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import kit, magic

MODELS = ("nfet_01v8", "pfet_01v8")
NETS = ("da", "db", "ga", "gb", "s")
ROWS = 2
SPACING = 0.4
TRACK = 0.4
TRACK_PITCH = 0.8
CHANNEL_GAP = 0.4
GATE_STUB = 0.3
RAIL = 0.5
RAIL_GAP = 0.4
JOIN = 0.3
JOIN_CLEAR = 0.8

# Tracks between the rows, from row 0 up: its near drain, its far drain, the source, row 1's far and near drains
MIDDLE = 5
DRAIN = {"A": "da", "B": "db"}
GATE = {"A": "ga", "B": "gb"}


def setting(params, key):
    if key not in params:
        raise BuildError(f"pair {params.get('name', '?')}: no {key} is given")
    return params[key]


def check(params):
    """The validated model, W, L, unit count and rail of a pair."""
    name = setting(params, "name")
    model = setting(params, "model")
    if model not in MODELS:
        raise BuildError(f"pair {name}: model must be {' or '.join(MODELS)}, not {model}")
    try:
        w, l = float(setting(params, "w")), float(setting(params, "l"))
    except (TypeError, ValueError):
        raise BuildError(f"pair {name}: w and l must be numbers") from None
    if w <= 0 or l <= 0:
        raise BuildError(f"pair {name}: w and l must be positive, not {w:g} and {l:g}")
    units = setting(params, "units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise BuildError(f"pair {name}: units must be an even count of at least 2, not {units}")
    rows = params.get("rows", ROWS)
    if rows != ROWS:
        raise BuildError(f"pair {name}: only two rows (ABBA over BAAB) are drawn, not {rows}")
    rail = setting(params, "rail")
    if not isinstance(rail, str) or not rail or rail in NETS:
        raise BuildError(f"pair {name}: the rail must be a net of its own, not {rail!r}")
    return model, w, l, units, rail


def swapped(letters):
    return letters.translate(str.maketrans("AB", "BA"))


def order(params):
    """The letters of the two rows, A and B, without the dummies."""
    _, _, _, units, _ = check(params)
    if "order" not in params:
        first = ("ABBA" * units)[:units]
        return [first, swapped(first)]
    rows = params["order"]
    if not isinstance(rows, list) or len(rows) != ROWS or not all(isinstance(row, str) for row in rows):
        raise BuildError(f"pair {params['name']}: the order must be two rows of letters A and B")
    for row in rows:
        if len(row) != units or set(row) - {"A", "B"}:
            raise BuildError(f"pair {params['name']}: row {row} must hold {units} letters A and B")
    if sum(row.count("A") for row in rows) != units:
        raise BuildError(f"pair {params['name']}: the order must give A and B {units} units each")
    return rows


def centroids(rows):
    """Sums of (column, row) over the units of A and of B, in whole positions, so that they compare exactly."""
    sums = {"A": [0, 0], "B": [0, 0]}
    for index, row in enumerate(rows):
        for column, letter in enumerate(row, start=1):
            sums[letter][0] += column
            sums[letter][1] += index
    return sums


def device(layout, params):
    model, w, l, _, _ = check(params)
    cell = magic.place(layout, model, w, l)
    return cell, magic.outline(cell)


def pitch(shape):
    return kit.snap(shape.diff.width() + SPACING)


def draw(layout, params):
    rows = order(params)
    sums = centroids(rows)
    if sums["A"] != sums["B"]:
        raise BuildError(f"pair {params['name']}: the order {'/'.join(rows)} does not put A and B on one centroid")
    return drawn(layout, params, rows)


def drawn(layout, params, rows):
    """The pair in the given order, drawn without asking whether it is common-centroid."""
    model, _, _, count, rail = check(params)
    unit, shape = device(layout, params)
    cell = layout.create_cell(params["name"])
    step = pitch(shape)
    last = count + 1
    source, drain, gate = shape.left, shape.right, shape.gate
    pad = shapes.PAD["via1"]["met1"]

    # Stack the lower gate channel, row 0, the middle channel and row 1, which is row 0 mirrored about the middle
    lower = shape.extent.bottom - CHANNEL_GAP - TRACK / 2
    gate_y = {"near": lower, "far": lower - TRACK_PITCH}
    base = shape.extent.top + CHANNEL_GAP + TRACK / 2
    middle_y = [base + slot * TRACK_PITCH for slot in range(MIDDLE)]
    top = kit.snap(2 * (shape.extent.top + CHANNEL_GAP) + (MIDDLE - 1) * TRACK_PITCH + TRACK)
    drain_y = {"near": middle_y[0], "far": middle_y[1], "s": middle_y[2]}

    def absolute(row, y):
        return y if row == 0 else top - y

    def rect(name, row, x1, y1, x2, y2):
        return shapes.rect(cell, name, x1, absolute(row, y1), x2, absolute(row, y2))

    # Place a dummy at each end of every row and the units between them
    for row, letters in enumerate(rows):
        for position, letter in enumerate("D" + letters + "D"):
            trans = db.DTrans(position * step, 0) if row == 0 else db.DTrans(db.DTrans.M0, position * step, top)
            cell.insert(db.DCellInstArray(unit.cell_index(), trans))

    # Fill the nwell across each row of pfets, because the units' own wells lie closer than the well spacing
    if model == "pfet_01v8":
        well = unit.dbbox_per_layer(shapes.index(layout, "nwell"))
        for row in range(ROWS):
            rect("nwell", row, well.left, well.bottom, last * step + well.right, well.top)

    # Run the rail round the rows' outer ends and under the lower gate channel
    left = source.left - RAIL_GAP - RAIL / 2
    right = last * step + drain.right + RAIL_GAP + RAIL / 2
    rail_top = gate_y["far"] - TRACK / 2 - RAIL_GAP
    shapes.rect(cell, "met1", left - RAIL / 2, rail_top - RAIL, right + RAIL / 2, rail_top)
    for x in (left, right):
        shapes.rect(cell, "met1", x - RAIL / 2, rail_top - RAIL, x + RAIL / 2, absolute(1, gate.bottom))
    shapes.label(cell, "met1", rail, (left + right) / 2, rail_top - RAIL / 2)

    # Tie each dummy's gate to its own source and drain, and run the gate bar out to the rail
    for row in range(ROWS):
        for position, outward in ((0, left), (last, right)):
            x = position * step
            rect("met1", row, x + source.left, gate.bottom, x + drain.right, gate.top)
            for column in (source, drain):
                rect("met1", row, x + column.left, gate.top - 0.01, x + column.right, column.bottom + 0.05)
            rect("met1", row, outward, gate.bottom, x + (source.left + 0.01 if outward == left else drain.right - 0.01),
                 gate.top)

    # Join the two tracks of each drain and gate at a column of met3, A's on the left and B's on the right.
    # B's columns are A's mirrored about the middle of the row, so both drains get the same wire.
    gate_left = left
    gate_right = 2 * ((last * step) / 2 + gate.center().x) - gate_left
    shift = drain.center().x - gate.center().x
    shift = shift if abs(shift) >= JOIN_CLEAR else -JOIN_CLEAR
    drain_left = gate_left + shift
    drain_right = 2 * ((last * step) / 2 + drain.center().x) - drain_left
    first_unit, last_unit = step, count * step
    spans = {
        "ga": (gate_left, last_unit + gate.center().x), "gb": (first_unit + gate.center().x, gate_right),
        "da": (drain_left, last_unit + drain.center().x), "db": (first_unit + drain.center().x, drain_right),
        "s": (first_unit + source.center().x, last_unit + source.center().x),
    }
    joins = {"ga": gate_left, "gb": gate_right, "da": drain_left, "db": drain_right}

    # Lay the met2 tracks: gates in the outer channels, drains and source in the middle one
    tracks = {}
    for row in range(ROWS):
        for side in ("near", "far"):
            letter = "A" if (side == "near") == (row == 0) else "B"
            tracks[(GATE[letter], row)] = absolute(row, gate_y[side])
            tracks[(DRAIN[letter], row)] = absolute(row, drain_y[side])
    tracks[("s", 0)] = drain_y["s"]
    for (net, row), y in sorted(tracks.items(), key=lambda item: item[1]):
        x1, x2 = spans[net]
        piece = shapes.rect(cell, "met2", x1 - TRACK / 2, y - TRACK / 2, x2 + TRACK / 2, y + TRACK / 2)
        if row == 0:
            shapes.label(cell, "met2", net, piece.left + 0.3, y)
    for net, x in joins.items():
        low, high = tracks[(net, 0)], tracks[(net, 1)]
        shapes.rect(cell, "met3", x - JOIN / 2, min(low, high), x + JOIN / 2, max(low, high))
        for y in (low, high):
            shapes.via(cell, "via2", x, y)

    # Run a met1 stub from every unit's gate, drain and source to its track
    vias = set()

    def stub(row, x, width, start, y, up):
        end = y + pad / 2 if up else y - pad / 2
        rect("met1", row, x - width / 2, start, x + width / 2, end)
        vias.add((kit.snap(x), kit.snap(absolute(row, y))))

    for row, letters in enumerate(rows):
        for position, letter in enumerate(letters, start=1):
            x = position * step
            own = letter if row == 0 else swapped(letter)
            side = "near" if own == "A" else "far"
            stub(row, x + gate.center().x, GATE_STUB, gate.bottom + 0.01, gate_y[side], False)
            stub(row, x + drain.center().x, drain.width(), drain.top - 0.05, drain_y[side], True)
            stub(row, x + source.center().x, source.width(), source.top - 0.05, drain_y["s"], True)
    for x, y in sorted(vias):
        shapes.via(cell, "via1", x, y)
    return cell


def netlist(params):
    model, w, l, _, rail = check(params)
    rows = order(params)
    lines = [f".subckt {params['name']} {' '.join(NETS)} {rail}"]
    copies = {}
    for letters in rows:
        for letter in "D" + letters + "D":
            name = "dummy" if letter == "D" else letter
            copies[name] = copies.get(name, 0) + 1
            if letter == "D":
                drain = gate = source = rail
            else:
                drain, gate, source = DRAIN[letter], GATE[letter], "s"
            lines.append(f"X{name}_{copies[name]} {drain} {gate} {source} {rail} "
                         f"sky130_fd_pr__{model} L={l:g} W={w:g} nf=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def offset_sigma(params, folder=None):
    """Pelgrom estimate in V of the pair's gate-source offset, from the kit's threshold mismatch of one unit.

    Each half averages the thresholds of its own units, and the offset is the difference of two such halves.
    """
    from hyatherm.sizing import pelgrom

    model, w, l, units, _ = check(params)
    return math.sqrt(2.0 / units) * pelgrom.sigma_vth(model, w, l, 1, folder)
