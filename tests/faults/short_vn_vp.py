"""Deliberate test bug: shorts the outputs vn and vp of a built tsense layout.

The build of a fault runs this on the copy's GDS. A met1 bar is drawn across the routing channel from the vn
column to the vp column, with a via stack up to each column, at the first height where both columns run and no
other met1 or met2 lies near the bar. The schematic is left as it is, so only LVS can catch the short.
"""

import sys

import klayout.db as db

METAL1, METAL2, METAL3 = (68, 20), (69, 20), (70, 20)
LABEL = 5
CUTS = {"via1": ((68, 44), 0.15, 0.32), "via2": ((69, 44), 0.2, 0.49)}
BAR = 0.4
CLEAR = 0.6


def column(layout, top, net):
    """The met3 column that carries a pin label of net in the top cell."""
    texts = layout.find_layer(METAL3[0], LABEL)
    shapes = db.Region(top.shapes(layout.find_layer(*METAL3))).merged()
    for text in top.shapes(texts).each(db.Shapes.STexts) if texts is not None else []:
        if text.text_string == net:
            point = db.Point(text.text_pos.x, text.text_pos.y)
            for polygon in shapes.each():
                if polygon.inside(point):
                    return polygon.bbox()
    raise SystemExit(f"short_vn_vp: no met3 column labelled {net} in {top.name}")


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    vn, vp = column(layout, top, "vn"), column(layout, top, "vp")
    left, right = sorted([vn, vp], key=lambda box: box.left)
    scale = 1 / layout.dbu

    # Find a height that both columns reach and that no met1 or met2 comes near
    busy = db.Region()
    for metal in (METAL1, METAL2):
        busy += db.Region(top.begin_shapes_rec(layout.find_layer(*metal)))
    low, high = max(vn.bottom, vp.bottom), min(vn.top, vp.top)
    step = int(0.1 * scale)
    for y in range(low + int(CLEAR * scale), high - int(CLEAR * scale), step):
        bar = db.Box(left.center().x, y - int(BAR / 2 * scale), right.center().x, y + int(BAR / 2 * scale))
        probe = db.Region(bar.enlarged(int(CLEAR * scale), int(CLEAR * scale)))
        if (probe & busy).is_empty():
            break
    else:
        raise SystemExit(f"short_vn_vp: no clear height between the vn and vp columns in {path}")

    # Draw the bar and a stack of vias at each end
    top.shapes(layout.layer(*METAL1)).insert(bar)
    for x in (left.center().x, right.center().x):
        for cut, (layer, size, pad) in CUTS.items():
            half, padding = int(size / 2 * scale), int(pad / 2 * scale)
            top.shapes(layout.layer(*layer)).insert(db.Box(x - half, y - half, x + half, y + half))
            below = METAL1 if cut == "via1" else METAL2
            top.shapes(layout.layer(*below)).insert(db.Box(x - padding, y - padding, x + padding, y + padding))
        top.shapes(layout.layer(*METAL2)).insert(db.Box(x - int(0.185 * scale), y - int(0.185 * scale),
                                                        x + int(0.185 * scale), y + int(0.185 * scale)))
    layout.write(path)
    print(f"short_vn_vp: joined vn and vp with a met1 bar at y = {y * layout.dbu:.3f} um in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
