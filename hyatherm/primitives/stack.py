"""Series stack of equal devices"""

import math

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import magic

SPACING = 0.3
ROW_GAP = 0.3
BAR_EXTRA = 0.09
TURN_GAP = 0.17
TURN_OVERHANG = 0.25


def rows(params):
    count, per_row = int(params["count"]), int(params.get("per_row") or params["count"])
    if count < 1 or per_row < 1:
        raise BuildError(f"stack {params['name']}: count and per_row must be positive")
    return [min(per_row, count - start) for start in range(0, count, per_row)]


def ports(params):
    names = [params["gate"], params["bottom"]] if params.get("diode") else [params["top"], params["gate"], params["bottom"]]
    return list(dict.fromkeys(names + [params.get("bulk", params["bottom"])]))


def pitches(layout, params):
    """(device pitch along a row, row pitch) in um."""
    shape = magic.outline(magic.place(layout, params["model"], params["w"], params["l"]))
    bar_bottom = shape.gate.bottom - BAR_EXTRA
    return shape.diff.width() + params.get("spacing", SPACING), shape.extent.top - min(bar_bottom, shape.extent.bottom) + ROW_GAP


def draw(layout, params):
    device = magic.place(layout, params["model"], params["w"], params["l"])
    shape = magic.outline(device)
    cell = layout.create_cell(params["name"])
    lengths = rows(params)
    per_row = max(lengths)
    pitch_x, pitch_y = pitches(layout, params)
    bar_bottom = shape.gate.bottom - BAR_EXTRA
    span = (shape.gate.left, (per_row - 1) * pitch_x + shape.gate.right)
    outer = {"left": shape.left.left - TURN_OVERHANG, "right": (per_row - 1) * pitch_x + shape.right.right + TURN_OVERHANG}

    # Place the rows as a serpentine, each under one gate bar
    chain = []
    for number, length in enumerate(lengths):
        y = round(-number * pitch_y, 3)
        forward = number % 2 == 0
        for k in range(length):
            column = k if forward else per_row - 1 - k
            x = round(column * pitch_x, 3)
            cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
            upstream, downstream = (shape.left, shape.right) if forward else (shape.right, shape.left)
            chain.append({"row": number, "x": x, "forward": forward, "up": upstream.moved(x, y), "down": downstream.moved(x, y)})
        bar_right = span[1] if len(lengths) > 1 else (length - 1) * pitch_x + shape.gate.right
        shapes.rect(cell, "met1", span[0], y + bar_bottom, bar_right, y + shape.gate.top)

    # Join each drain to the next source
    for here, after in zip(chain, chain[1:]):
        if here["row"] == after["row"]:
            pieces = sorted([here["down"], after["up"]], key=lambda piece: piece.left)
            shapes.rect(cell, "met1", pieces[0].left, pieces[0].bottom, pieces[1].right, pieces[0].top)
        # A turn runs outside the gate bar of the row that it leaves
        elif here["forward"]:
            shapes.rect(cell, "met1", here["x"] + shape.gate.right + TURN_GAP, after["up"].bottom, outer["right"], here["down"].top)
        else:
            shapes.rect(cell, "met1", outer["left"], after["up"].bottom, here["x"] + shape.gate.left - TURN_GAP, here["down"].top)

    # Join the gate bars with a met2 spine over the first column
    spine_x = 0.0
    top_bar = shape.gate.top - (shape.gate.top - bar_bottom) / 2
    bottom_bar = top_bar - (len(lengths) - 1) * pitch_y
    pad = shapes.PAD["via1"]["met2"]
    for number in range(len(lengths)):
        shapes.via(cell, "via1", spine_x, top_bar - number * pitch_y)
    spine = shapes.rect(cell, "met2", spine_x - pad / 2, bottom_bar - pad / 2, spine_x + pad / 2, top_bar + pad / 2)
    shapes.label(cell, "met2", params["gate"], spine_x, spine.center().y)

    # Bring the top end up on a tab, or tie it to the gate bar
    first = chain[0]["up"]
    if params.get("diode"):
        shapes.rect(cell, "met1", first.left, bar_bottom, span[0] + 0.01, shape.gate.top)
        shapes.rect(cell, "met1", first.left, shape.gate.top - 0.01, first.right, first.bottom + 0.05)
    else:
        tab = shapes.rect(cell, "met1", first.left, first.bottom, first.right, shape.extent.top + 0.1)
        shapes.label(cell, "met1", params["top"], tab.center().x, tab.top - 0.1)

    # Bring the bottom end out to the side that the last row runs to
    last = chain[-1]
    if last["forward"]:
        exit_box = shapes.rect(cell, "met1", last["down"].left, last["down"].bottom, outer["right"], last["down"].top)
        shapes.label(cell, "met1", params["bottom"], exit_box.right - 0.1, exit_box.center().y)
    else:
        exit_box = shapes.rect(cell, "met1", outer["left"], last["down"].bottom, last["down"].right, last["down"].top)
        shapes.label(cell, "met1", params["bottom"], exit_box.left + 0.1, exit_box.center().y)
    return cell


def netlist(params):
    model, w, l, count = params["model"], params["w"], params["l"], int(params["count"])
    bulk = params.get("bulk", params["bottom"])
    top = params["gate"] if params.get("diode") else params["top"]
    names = params.get("names") or [f"{params['name']}_{k}" for k in range(1, count + 1)]
    nodes = [top] + [f"{params['name']}_n{k}" for k in range(1, count)] + [params["bottom"]]
    lines = [f".subckt {params['name']} {' '.join(ports(params))}"]
    for k in range(count):
        lines.append(f"X{names[k]} {nodes[k]} {params['gate']} {nodes[k + 1]} {bulk} sky130_fd_pr__{model} L={l:g} W={w:g} nf=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def best_per_row(counts, device_pitch, row_pitch, width, height):
    """Devices per row that give the smallest box for stacks of these counts beside a block of the given size."""
    def area(per_row):
        stacked = sum(math.ceil(count / per_row) for count in counts) * row_pitch
        return max(width, per_row * device_pitch) * (height + stacked)
    return min(range(1, max(counts) + 1), key=lambda per_row: (round(area(per_row), 3), -per_row))
