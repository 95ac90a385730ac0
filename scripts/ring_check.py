#!/usr/bin/env python3
# Guard ring check of the resistor bodies

import os
import sys

import klayout.db as db

# Layers
TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)

# Limits in um
TAP_MIN_WIDTH_UM = 0.15  # difftap.1

# The rings carry a licon and an mcon every 0.34 to 0.36 um, so a stretch over 1.0 um without one means that three or more contacts in a row are missing.
CONTACT_STRETCH_UM = 1.0

ARTICLES = {"licon": "a", "mcon": "an"}

# Grow the reach of a contact along the ring in small steps, so that it never jumps across the hole to the far side.
REACH_STEP_UM = 0.05


class LayoutError(Exception):
    pass


def say(text):
    print(f"ring check: {text}", flush=True)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


def span(box, dbu):
    return f"from {point(box.left, box.bottom, dbu)} to {point(box.right, box.top, dbu)}"


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise LayoutError(f"no cell {cell_name} in {path} (cells: {names})")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(seed, ring, distance, dbu):
    """Part of the ring within a distance of the seed, measured inside the ring

    Each step grows by a square, so a stretch round a corner is measured
    short by up to the ring's width.
    """
    covered = seed & ring
    step = max(1, round(REACH_STEP_UM / dbu))
    done = 0
    while done < distance:
        grow = min(step, distance - done)
        covered = covered.sized(grow) & ring
        done += grow
    return covered


def ring_width(polygon):
    """Mean width of a closed band, from its area and the length of both edges"""
    return 2.0 * polygon.area() / polygon.perimeter()


def check_stretches(label, seeds, ring, number, width, dbu, faults):
    """Fault every stretch of the ring longer than the limit without a seed"""
    if seeds.is_empty():
        faults.append(("uncontacted " + label, f"ring {number} has no {label} at all"))
        return
    half = round(CONTACT_STRETCH_UM / 2 / dbu)
    uncovered = (ring - reach(seeds, ring, half, dbu)).merged()
    for piece in uncovered.each():
        stretch = reach(db.Region(piece), ring, half, dbu)
        length = stretch.area() / width
        faults.append((
            "uncontacted " + label,
            f"ring {number} goes {um(length, dbu)} um without {ARTICLES[label]} {label} "
            f"{span(stretch.bbox(), dbu)}, limit {CONTACT_STRETCH_UM:.3f} um",
        ))


def check_ring(number, polygon, layers, dbu, faults):
    ring = db.Region(polygon)
    hole = ring.holes()
    width = ring_width(polygon)

    # Check the tap width
    for pair in ring.width_check(round(TAP_MIN_WIDTH_UM / dbu)).each():
        faults.append((
            "narrow tap",
            f"ring {number} is {um(pair.distance(), dbu)} um wide {span(pair.bbox(), dbu)}, "
            f"below {TAP_MIN_WIDTH_UM:.3f} um (difftap.1)",
        ))

    # Check the implant
    for piece in (ring - layers["psdm"]).merged().each():
        faults.append(("no psdm", f"ring {number} has tap without psdm {span(piece.bbox(), dbu)}"))

    # Collect the contacts of the ring
    licons = layers["licon"].inside(ring).inside(layers["li1"])
    mcons = layers["mcon"].overlapping(ring).inside(layers["li1"]).inside(layers["met1"])
    say(
        f"ring {number} {span(polygon.bbox(), dbu)}, mean width {um(width, dbu)} um, "
        f"{licons.count()} licon, {mcons.count()} mcon"
    )

    # Check the stretches between contacts
    check_stretches("licon", licons, ring, number, width, dbu, faults)
    check_stretches("mcon", mcons, ring, number, width, dbu, faults)

    # Find met1 gaps that cut the ring from its hole to its outside
    hull = ring.hulls()
    outside = hull.sized(2) - hull
    for piece in (ring - layers["met1"]).merged().each():
        edge = db.Region(piece).sized(1)
        if edge.overlapping(hole).is_empty() or edge.overlapping(outside).is_empty():
            continue
        faults.append((
            "met1 gap",
            f"ring {number} has no met1 over {um(piece.area() / width, dbu)} um "
            f"{span(piece.bbox(), dbu)}",
        ))

    return hole, licons.count(), mcons.count()


def run(path, cell_name):
    say(f"reading {path}")
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    say(f"cell {cell_name}, flattened, database unit {dbu} um")

    # Read the layers
    names = {
        "tap": TAP, "psdm": PSDM, "poly": POLY, "poly_res": POLY_RES,
        "licon": LICON, "li1": LI1, "mcon": MCON, "met1": MET1,
    }
    layers = {name: region(layout, cell, layer) for name, layer in names.items()}
    faults = []

    # Find the resistor bodies
    bodies = (layers["poly"] & layers["poly_res"]).merged()
    print(f"bodies = {bodies.count()}", flush=True)

    # Sort the tap into rings and body taps
    taps = sorted(layers["tap"].merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    rings = [p for p in taps if p.holes() == 1]
    print(f"tap regions = {len(taps)}", flush=True)
    print(f"rings = {len(rings)}", flush=True)
    for p in taps:
        if p.holes() > 1:
            faults.append((
                "not a ring",
                f"tap {span(p.bbox(), dbu)} has {p.holes()} holes, a ring has exactly one",
            ))

    # Check each ring
    holes = db.Region()
    licon_total = 0
    mcon_total = 0
    for number, polygon in enumerate(rings, start=1):
        hole, licons, mcons = check_ring(number, polygon, layers, dbu, faults)
        holes += hole
        licon_total += licons
        mcon_total += mcons
    print(f"licons = {licon_total}", flush=True)
    print(f"mcons = {mcon_total}", flush=True)

    # Check that every body sits in a hole
    if bodies.is_empty():
        faults.append(("no body", f"cell {cell_name} has no resistor body (poly under poly_res)"))
    if not rings:
        faults.append(("no ring", f"cell {cell_name} has no closed tap ring"))
    for body in bodies.not_inside(holes.merged()).each():
        faults.append(("not enclosed", f"body {span(body.bbox(), dbu)} lies in no ring's hole"))

    # Report
    for kind, text in faults:
        print(f"FAULT {kind}: {text}", flush=True)
    if faults:
        say(f"FAIL {cell_name}, {len(faults)} {'fault' if len(faults) == 1 else 'faults'}")
        return 1
    ring_word = "ring" if len(rings) == 1 else "rings"
    body_word = "body" if bodies.count() == 1 else "bodies"
    say(
        f"PASS {cell_name}, {bodies.count()} {body_word} inside {len(rings)} {ring_word}, "
        f"{licon_total} licon and {mcon_total} mcon, no stretch over {CONTACT_STRETCH_UM:.1f} um without contacts"
    )
    return 0


def main():
    if len(sys.argv) != 3:
        say("ERROR usage: ring_check.py LAYOUT.gds CELL")
        return 2
    try:
        return run(sys.argv[1], sys.argv[2])
    except LayoutError as error:
        say(f"ERROR {error}")
        return 2
    except Exception as error:
        say(f"ERROR {type(error).__name__}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
