#!/usr/bin/env python3
# Test layouts of the guard ring check

import os
import sys

import klayout.db as db

# Layers
LAYERS = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}

# Shapes in nm, in the style of the array
RING_TAP = 290
PSDM_ENCLOSE = 125
LICON_SIZE = 170
LICON_SPACE = 170
LICON_END_MARGIN = 120
MCON_SIZE = 170
MCON_SPACE = 190
SIDE_END_MARGIN = 170
BODY_WIDTH = 1410
BODY_LENGTH = 10000
HEAD = 2080

# Ring hole around a body at the origin
INNER = db.Box(-2000, -4000, BODY_WIDTH + 2000, BODY_LENGTH + 4000)

# Side indices as in the array: bottom, top, left, right
BOTTOM, TOP, LEFT, RIGHT = range(4)


def snap_down(value):
    return (value // 5) * 5


class Drawing:
    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}

    def add(self, name, box):
        self.regions[name].insert(box)

    def cut(self, names, box):
        for name in names:
            self.regions[name] -= db.Region(box)

    def drop_contacts(self, box):
        for name in ("licon", "mcon"):
            self.regions[name] = self.regions[name].not_overlapping(db.Region(box))

    def keep_contacts_inside(self, name, cover):
        self.regions[name] = self.regions[name].inside(self.regions[cover])

    def write(self, path, cell_name):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        for name, (layer, datatype) in LAYERS.items():
            cell.shapes(layout.layer(layer, datatype)).insert(self.regions[name])
        layout.write(path)


def body(drawing, dx=0, marker=True):
    drawing.add("poly", db.Box(dx, -HEAD, dx + BODY_WIDTH, BODY_LENGTH + HEAD))
    if marker:
        drawing.add("poly_res", db.Box(dx, 0, dx + BODY_WIDTH, BODY_LENGTH))


def ring(drawing, dx=0, gaps=None):
    """Closed tap ring on li1 and met1 around INNER moved by dx

    gaps maps (side, layer) to a spacing in nm that replaces the regular one
    once, halfway along that side.
    """
    gaps = gaps or {}
    inner = INNER.moved(dx, 0)
    outer = inner.enlarged(RING_TAP, RING_TAP)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        drawing.add("tap", side)
        drawing.add("psdm", side.enlarged(PSDM_ENCLOSE, PSDM_ENCLOSE))
        drawing.add("li1", side)
        drawing.add("met1", side)

    # Place contacts along each side, corners to the horizontal sides
    for index, side in enumerate(sides):
        horizontal = index in (BOTTOM, TOP)
        length = side.width() if horizontal else side.height()
        start = side.left if horizontal else side.bottom
        across = side.bottom if horizontal else side.left
        margin = LICON_END_MARGIN if horizontal else SIDE_END_MARGIN
        for name, size, space in (("licon", LICON_SIZE, LICON_SPACE), ("mcon", MCON_SIZE, MCON_SPACE)):
            step = size + space
            count = (length - 2 * margin + space) // step
            used = count * step - space
            first = start + snap_down((length - used) // 2)
            offset = snap_down((RING_TAP - size) // 2)
            extra = gaps.get((index, name), space) - space
            for k in range(count):
                a = first + k * step + (extra if k >= count // 2 else 0)
                if a + size > start + length - margin:
                    continue
                if horizontal:
                    box = db.Box(a, across + offset, a + size, across + offset + size)
                else:
                    box = db.Box(across + offset, a, across + offset + size, a + size)
                drawing.add(name, box)
    return sides


def body_tap(drawing, x, y):
    """Small MOS body tap with one contact, a tap without a hole"""
    tap = db.Box(x, y, x + RING_TAP, y + RING_TAP)
    drawing.add("tap", tap)
    drawing.add("psdm", tap.enlarged(PSDM_ENCLOSE, PSDM_ENCLOSE))
    drawing.add("li1", tap)
    offset = (RING_TAP - LICON_SIZE) // 2
    drawing.add("licon", db.Box(x + offset, y + offset, x + offset + LICON_SIZE, y + offset + LICON_SIZE))


def standard():
    drawing = Drawing()
    body(drawing)
    ring(drawing)
    return drawing


# Cases
def ring_closed():
    return standard()


def ring_gap():
    drawing = standard()
    gap = db.Box(INNER.left - 600, 6000, INNER.left + 300, 7000)
    drawing.cut(("tap", "psdm", "li1", "met1"), gap)
    drawing.drop_contacts(gap)
    return drawing


def narrowed(width):
    drawing = standard()
    notch = db.Box(INNER.right, 4000, INNER.right + RING_TAP - width, 4500)
    drawing.cut(("tap",), notch)
    drawing.keep_contacts_inside("licon", "tap")
    drawing.keep_contacts_inside("mcon", "tap")
    return drawing


def ring_narrow():
    return narrowed(145)


def ring_narrow_limit():
    return narrowed(150)


def ring_uncontacted():
    drawing = standard()
    drawing.drop_contacts(db.Box(INNER.left - RING_TAP, 3045, INNER.left, 6275))
    return drawing


def with_gaps(gaps):
    drawing = Drawing()
    body(drawing)
    ring(drawing, gaps=gaps)
    return drawing


def ring_stretch_limit():
    return with_gaps({(LEFT, "licon"): 1000, (LEFT, "mcon"): 1000})


def ring_stretch_over_licon():
    return with_gaps({(LEFT, "licon"): 1005})


def ring_stretch_over_mcon():
    return with_gaps({(LEFT, "mcon"): 1005})


def ring_met1_gap():
    drawing = standard()
    drawing.cut(("met1",), db.Box(500, INNER.bottom - RING_TAP - 100, 1000, INNER.bottom + 100))
    drawing.keep_contacts_inside("mcon", "met1")
    return drawing


def ring_psdm_gap():
    drawing = standard()
    drawing.cut(("psdm",), db.Box(0, INNER.top - 200, 1000, INNER.top + RING_TAP + 200))
    return drawing


def two_rings():
    drawing = Drawing()
    for dx in (0, 8000):
        body(drawing, dx)
        ring(drawing, dx)
    body_tap(drawing, -5000, 0)
    return drawing


def body_outside():
    drawing = standard()
    body(drawing, 6000)
    return drawing


def no_body():
    drawing = Drawing()
    body(drawing, marker=False)
    ring(drawing)
    return drawing


def no_ring():
    drawing = Drawing()
    body(drawing)
    body_tap(drawing, -5000, 0)
    return drawing


def two_holes():
    drawing = standard()
    bar = db.Box(INNER.left, 13000, INNER.right, 13000 + RING_TAP)
    drawing.add("tap", bar)
    drawing.add("psdm", bar.enlarged(PSDM_ENCLOSE, PSDM_ENCLOSE))
    return drawing


CASES = [
    ring_closed,
    ring_gap,
    ring_narrow,
    ring_narrow_limit,
    ring_uncontacted,
    ring_stretch_limit,
    ring_stretch_over_licon,
    ring_stretch_over_mcon,
    ring_met1_gap,
    ring_psdm_gap,
    two_rings,
    body_outside,
    no_body,
    no_ring,
    two_holes,
]


def main():
    if len(sys.argv) != 2:
        print("ring cases: usage: ring_cases.py OUTDIR", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # Draw each case into its own file and cell
    for case in CASES:
        path = os.path.join(folder, case.__name__ + ".gds")
        case().write(path, case.__name__)
        print(f"ring cases: wrote {path}", flush=True)

    # Write a file that starts like GDS and breaks off
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as out:
        out.write(bytes.fromhex("000600020258001c0102") + b"not a layout")
    print(f"ring cases: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
