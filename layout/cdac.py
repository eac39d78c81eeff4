#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# cdac.py: common-centroid cap_mim_m3_1 arrays of the CDAC
# ----------------------------------------------------------------------------------------------
"""Draw the cdac cell: two 254-unit MIM arrays side by side, P on the left, N mirrored on the right.

    python3 layout/cdac.py [--unit 3] [--out build/layout/cdac.gds]
"""

import argparse
from pathlib import Path

import gdstk

# kit layers
from kit import CAPM, LABEL, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3

ROOT = Path(__file__).resolve().parent.parent
BITS = range(7, 0, -1)

# ---------------------------------------------------------------------------------------------
# Unit geometry, um
# ---------------------------------------------------------------------------------------------
# Each unit's met3 plate reaches past its capm by the capm.3 enclosure, and on the right far
# enough to hold a via2 or via3 0.24 um clear of the capm (capm.5, capm.8). Plates of different
# nets sit GAP apart (capm.2b; with a 0.14 um margin that is Magic's 1.34 um capm.11).
MARGIN   = 0.14
RIGHT    = 0.52
GAP      = 1.20
EDGE     = 0.45           # sheet's reach past the outer plate edges of the units beside a dummy
MID      = 0.95           # both side margins of the middle dummy column, so that N mirrors P exactly
VIA_AT   = 0.25           # via2 and via3 distance from the capm edge
SLIT     = 0.14           # met2 spacing between two units' floors
TRACK    = 0.14           # met1 bottom-plate track
PITCH    = 0.36           # track pitch: a via1 pad (0.26) clears the next track by 0.16
RING     = 3.00           # more space from the units to the ring and middle dummies: top plate to vrefn 9.8 -> 3.5 fF
BUS      = 0.50           # met2 bottom-plate bus
BUS_GAP  = 0.40

# Per side: 11 columns x 24 rows of core slots, 254 units and 10 dummies.
COLUMNS = 11
ROWS    = 24
SPARES  = [(0, 0), (0, 1), (1, 0), (0, ROWS - 1), (0, ROWS - 2)]


# ---------------------------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------------------------
def partner(slot):
    return (COLUMNS - 1 - slot[0], ROWS - 1 - slot[1])


def placement():
    """{(column, row): bit or None} for the P side's core; pairs of slots mirrored through the centre share a bit."""
    spares = set(SPARES) | {partner(slot) for slot in SPARES}
    slots = [(i, r) for i in range(COLUMNS) for r in range(ROWS)]
    pairs = [slot for slot in slots if slot not in spares and slot < partner(slot)]
    assert 2 * len(pairs) == 254, len(pairs)

    # Slots beside a dummy or the ring go to bit 7, so the small bits see only units around them.
    def beside_dummy(slot):
        i, r = slot
        return any(not (0 <= i + di < COLUMNS and 0 <= r + dr < ROWS) or (i + di, r + dr) in spares
                   for di, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)))

    edge = [slot for slot in pairs if beside_dummy(slot) or beside_dummy(partner(slot))]
    inner = [slot for slot in pairs if slot not in edge]
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    inner.sort(key=lambda slot: ((slot[0] - centre[0]) ** 2 + (slot[1] - centre[1]) ** 2, slot))

    # Remaining pairs of each bit spread evenly along the distance from the centre
    wanted = {k: 2 ** (k - 1) for k in BITS}
    wanted[7] -= len(edge)
    assert wanted[7] >= 0
    given = {k: 0 for k in BITS}
    bits = {slot: 7 for slot in edge}
    for t, slot in enumerate(inner):
        k = max(BITS, key=lambda k: (wanted[k] * (t + 1) / len(inner) - given[k], -k))
        given[k] += 1
        bits[slot] = k

    grid = {slot: None for slot in spares}
    for slot, k in bits.items():
        grid[slot] = grid[partner(slot)] = k
    return grid


# ---------------------------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------------------------
class Side:
    """Shapes of one half in the P side's coordinates; the N half is the same list mirrored."""

    def __init__(self):
        self.shapes = []
        self.drops = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def snap(value):
    return round(value / 0.005) * 0.005


def geometry(unit):
    """Pitches and the seven track centres (above the capm's lower edge) for a unit side."""
    assert unit >= 2.0, "the dummies' shorting pad and the via cross need a unit of at least 2 um"
    # Tracks lie under the plate, 0.42 um inside its lower edge; the plate's top margin grows
    # where seven do not fit beside a small unit.
    first = -MARGIN + 2 * SLIT + TRACK
    top = MARGIN
    while first + 6 * PITCH > unit + top - 0.2:
        top = snap(top + 0.05)
    middle = (first + unit + top - 0.2) / 2
    tracks = [snap(middle + (n - 3) * PITCH) for n in range(7)]
    # The small bits take the middle tracks: the outermost two pick up about 0.015 fF a row from
    # the sheet through the floor slits in the row gaps, which bits 7 and 6 carry best.
    order = sorted(tracks, key=lambda y: abs(y - middle))
    return {"top": top, "pitch_x": snap(unit + MARGIN + RIGHT + GAP), "pitch_y": snap(unit + MARGIN + top + GAP),
            "tracks": {k: order[k - 1] for k in BITS}}


class Cell:
    """The edges of one cell's plate: x, y of the capm corner and the plate's margins."""

    def __init__(self, x, y, unit, g, left=MARGIN, right=RIGHT):
        self.x, self.y, self.unit = x, y, unit
        self.left, self.right = x - left, x + unit + right
        self.bottom, self.top = y - MARGIN, y + unit + g["top"]


def plate(side, c):
    side.box(CAPM, c.x, c.y, c.x + c.unit, c.y + c.unit)
    side.box(MET3, c.left, c.bottom, c.right, c.top)


def via(side, layer, cx, cy, size=0.2):
    side.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def floor(side, c, right=True, upper=True, lift=True, left=False, lower=False, reach=GAP):
    """The cell's met2 floor under the gaps that it owns, tied to its plate.

    A cell owns its right gap and the gap above it; a unit beside a dummy owns that gap too. So
    the top-plate sheet sees each unit's own bottom plate in every gap that it covers, and the
    met1 tracks below see no top plate. Floors meet at slits in the middle of the row gaps, away
    from the tracks.
    """
    foot = c.x + c.unit + VIA_AT - 0.085
    half = GAP / 2 - SLIT / 2
    if right:
        side.box(MET2, foot, c.bottom - half, c.right + GAP, c.top + (half if lift else 0))
    if upper:
        side.box(MET2, c.left + SLIT, c.top, c.right, c.top + half)
        side.box(MET2, c.left + SLIT, c.top, foot - SLIT, c.top + GAP)
    if left:
        side.box(MET2, c.left - reach, c.bottom - half, c.left, c.top + half)
        side.box(MET2, c.left - reach, c.top, c.right, c.top + half)
    if lower:
        side.box(MET2, c.left + SLIT, c.bottom - GAP + SLIT, c.right, c.bottom)
    for dy in (-0.6, 0.0, 0.6) if right else ():
        via(side, VIA2, c.x + c.unit + VIA_AT + 0.1, c.y + c.unit / 2 + dy)


def unit_cell(side, c, g, bit, left, lower, reach=GAP):
    """One array unit: plate, floor, top-plate vias and the drop to its bit's track.

    reach: how far its floor covers the gap on its left, where that is a dummy's.
    """
    plate(side, c)
    floor(side, c, left=left, lower=lower, reach=reach)
    cx, cy = c.x + c.unit / 2, c.y + c.unit / 2
    arm = min(0.6, c.unit / 2 - 0.34)
    for dx, dy in ((0, 0), (0, arm), (0, -arm), (arm, 0), (-arm, 0)):
        via(side, VIA3, cx + dx, cy + dy)
    side.drops.append((c.right + GAP / 2, c.y, bit))


def dummy_cell(side, c, g, via_x, right=True, upper=True):
    """A ring or spare dummy: plate and floor on vrefn, its capm tied to its own plate through met4."""
    plate(side, c)
    if right:
        floor(side, c, upper=upper, lift=upper)
    cy = c.y + c.unit / 2 + 0.5
    via(side, VIA3, c.x + c.unit - 0.4, cy)
    via(side, VIA3, via_x, cy)
    side.box(MET4, min(c.x + c.unit - 0.565, via_x - 0.165), cy - 0.165, max(c.x + c.unit - 0.235, via_x + 0.165), cy + 0.165)


def draw(unit):
    g = geometry(unit)
    px, py = g["pitch_x"], g["pitch_y"]
    grid = placement()
    side = Side()

    # Global columns: 0 ring, 1..COLUMNS core; the middle column follows, shared by both halves.
    mid_x = snap(COLUMNS * px + unit + RIGHT + GAP + MID + RING)
    centre_x = mid_x + unit / 2

    def ring_y(r):
        return r * py - (RING if r == 0 else 0) + (RING if r == ROWS + 1 else 0)

    def is_unit(i, r):
        return 1 <= i <= COLUMNS and 1 <= r <= ROWS and grid[(i - 1, r - 1)] is not None

    cells, units = {}, []
    for i in range(COLUMNS + 1):
        for r in range(ROWS + 2):
            c = Cell(i * px - (RING if i == 0 else 0), ring_y(r), unit, g)
            cells[(i, r)] = c
            if is_unit(i, r):
                # Beside the ring the floor covers 2.9 um of the wider gap (under met2.3b's 3 um
                # of wide metal), so the tracks crossing it see no top plate (bit 1 took 0.05 fF
                # there without it, 0.12 % of its weight).
                reach = 2.9 if i == 1 else GAP
                unit_cell(side, c, g, grid[(i - 1, r - 1)], not is_unit(i - 1, r), not is_unit(i, r - 1), reach)
                units.append(c)
            else:
                dummy_cell(side, c, g, c.x + c.unit + VIA_AT + 0.1, not is_unit(i + 1, r), not is_unit(i, r + 1))
    for r in range(ROWS + 2):
        cells[(COLUMNS + 1, r)] = Cell(mid_x, ring_y(r), unit, g, MID, MID)

    # Top-plate sheet: each unit's plate, its gaps to the units beside it, and their corners. Past
    # a unit's outer edge it reaches EDGE over the unit's own floor: Magic then gives an edge unit
    # the same coupling to its own bottom plate as an inner unit (within 0.03 %), and the sheet's
    # outline stays 0.75 um + RING clear of the ring and middle dummies, which take its fringe as parasitic.
    sheet = []
    for (i, r), c in cells.items():
        if c in units:
            left = 0 if is_unit(i - 1, r) else EDGE
            below = 0 if is_unit(i, r - 1) else EDGE
            right = GAP if is_unit(i + 1, r) else EDGE
            above = GAP if is_unit(i, r + 1) else EDGE
            sheet.append(gdstk.rectangle((c.left - left, c.bottom - below), (c.right + right, c.top + above)))
    sheet = gdstk.boolean(sheet, [], "or")

    # Dummy plates joined into one vrefn net
    dummies = {key: c for key, c in cells.items() if c not in units}
    for (i, r), c in dummies.items():
        right = dummies.get((i + 1, r))
        if right:
            side.box(MET3, c.right, c.y + unit / 2 - 0.5, right.left, c.y + unit / 2 + 0.5)
        above = dummies.get((i, r + 1))
        if above:
            side.box(MET3, c.x + unit / 2 - 0.5, c.top, c.x + unit / 2 + 0.5, above.bottom)

    # Bottom-plate tracks (met1, under the plates and floors) and buses (met2, beyond the ring)
    bus_x = {}
    for n, k in enumerate(BITS):
        right_edge = cells[(0, 0)].left - 0.6 - n * (BUS + BUS_GAP)
        bus_x[k] = right_edge - BUS / 2
        side.box(MET2, right_edge - BUS, py + g["tracks"][k] - 0.4, right_edge, ROWS * py + unit + 2.0)
    track_end = cells[(COLUMNS, 1)].right + GAP
    for r in range(1, ROWS + 1):
        for k in BITS:
            ty = r * py + g["tracks"][k]
            side.box(MET1, bus_x[k] - 0.16, ty - TRACK / 2, track_end, ty + TRACK / 2)
            side.box(MET1, bus_x[k] - 0.16, ty - 0.13, bus_x[k] + 0.16, ty + 0.13)
            via(side, VIA1, bus_x[k], ty, 0.15)

    port = units[len(units) // 2]
    labels = {"top": (MET4, port.x + unit / 2, port.y + unit / 2),
              "vrefn": (MET3, cells[(0, 0)].x + unit / 2, cells[(0, 0)].y + unit / 2 - 0.5)}
    for k in BITS:
        labels[f"b{k}"] = (MET2, bus_x[k], ROWS * py + unit + 1.8)
    return side, sheet, labels, centre_x, cells, g, grid


def build(unit):
    side, sheet, labels, centre_x, cells, g, grid = draw(unit)
    cell = gdstk.Cell("cdac")
    for layer, x0, y0, x1, y1 in side.shapes:
        for mirrored in (False, True):
            a, b = (2 * centre_x - x1, 2 * centre_x - x0) if mirrored else (x0, x1)
            cell.add(gdstk.rectangle((snap(a), snap(y0)), (snap(b), snap(y1)), layer=layer[0], datatype=layer[1]))
    # Each unit's drop from its floor to its bit's track
    for mirrored in (False, True):
        for x, y, bit in side.drops:
            x = 2 * centre_x - x if mirrored else x
            ty = y + g["tracks"][bit]
            cell.add(gdstk.rectangle((snap(x - 0.075), snap(ty - 0.075)), (snap(x + 0.075), snap(ty + 0.075)), layer=VIA1[0], datatype=VIA1[1]))
            cell.add(gdstk.rectangle((snap(x - 0.16), snap(ty - 0.13)), (snap(x + 0.16), snap(ty + 0.13)), layer=MET1[0], datatype=MET1[1]))
    for polygon in sheet:
        for mirrored in (False, True):
            points = [(snap(2 * centre_x - x if mirrored else x), snap(y)) for x, y in polygon.points]
            cell.add(gdstk.Polygon(points, layer=MET4[0], datatype=MET4[1]))

    # Middle column dummies, symmetric about the centre line
    middle = Side()
    for r in range(ROWS + 2):
        c = cells[(COLUMNS + 1, r)]
        # Both halves' last columns own the gaps beside the middle column.
        dummy_cell(middle, c, g, c.x + c.unit + VIA_AT + 0.1, right=False, upper=False)
        if r <= ROWS:
            middle.box(MET3, centre_x - 0.5, c.top, centre_x + 0.5, cells[(COLUMNS + 1, r + 1)].bottom)
    for layer, x0, y0, x1, y1 in middle.shapes:
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    # Port labels, in the top cell on each port's metal
    for name, (layer, x, y) in labels.items():
        for mirrored, net in ((False, "p"), (True, "n")):
            if name == "vrefn" and mirrored:
                continue
            text = {"top": "top" + net, "vrefn": "vrefn"}.get(name, f"b{net}{name[1:]}")
            at = (snap(2 * centre_x - x) if mirrored else snap(x), snap(y))
            cell.add(gdstk.Label(text, at, layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # Overlapping rectangles merged layer by layer; cuts and capm stay one rectangle each
    merged = gdstk.Cell("cdac")
    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for (layer, datatype), polygons in by_layer.items():
        if (layer, datatype) in (VIA1, VIA2, VIA3, CAPM):
            merged.add(*polygons)
        else:
            merged.add(*gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype))
    merged.add(*cell.labels)
    return merged, grid, g


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--unit", type=float, default=3.0, help="capm side of a unit, um (w = l)")
    parser.add_argument("--out", default=str(ROOT / "build/layout/cdac.gds"))
    parser.add_argument("--map", action="store_true", help="print the P side's bit map")
    args = parser.parse_args()

    cell, grid, g = build(args.unit)
    library = gdstk.Library("cdac", unit=1e-6, precision=5e-9)
    library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"cdac: {args.out}  {x1 - x0:.2f} x {y1 - y0:.2f} um  unit {args.unit:g} um  pitch {g['pitch_x']:g} x {g['pitch_y']:g} um")
    if args.map:
        for r in reversed(range(ROWS)):
            print(" ".join("." if grid[(i, r)] is None else str(grid[(i, r)]) for i in range(COLUMNS)))


if __name__ == "__main__":
    main()
