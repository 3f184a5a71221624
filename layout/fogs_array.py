import os
import sys
from pathlib import Path

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db
import sg13g2_pycell_lib  # registers the library SG13_dev

from fogs.sequence import load_table
TABLE = ROOT / "fogs" / "sequence_table.csv"
OUTPUT = ROOT / "build" / "layout" / "fogs_array.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "thickox": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
TEXT = {"m2": (10, 25), "m3": (30, 25), "m5": (67, 25), "tm2": (134, 25)}

# slot grid, um
PITCH = 6.0
SLOTS = 18
ACTIVE = 16
CENTRE = PITCH * SLOTS / 2
HALF_SPAN = PITCH * ACTIVE / 2

# unit slot: both fingers turned so that the width runs along x
DEVICE_LEFT = 1.2
WIDTH = 3.88
DEVICE_RIGHT = DEVICE_LEFT + WIDTH
SOURCE_Y = 0.5
CASCODE_Y = 2.7
UNIT = {"w": "3.88u", "l": "1.27u", "ng": "1"}  # from fogs/sizing.py
CASCODE = {"w": "3.88u", "l": "0.5u", "ng": "1"}

RAIL = (0.2, 0.73)
RAIL_ENDS = (0.13, PITCH - 0.13)
VBP_LINE = (1.48, 1.76)
VBC_LINE = (3.16, 3.42)
NODE_STRAP = (1.6, 2.88)
DRAIN_STRAP = (3.66, 3.94)
DRAIN_VIA_X = 4.6
DRAIN_Y = 3.8
STACK = (4.71, 0.465)
STACK_PAD = (0.41, 0.21)
TOP_PAD = (0.41, 0.31)
GRID_WIDTH = 3.0
FEED_X = 5.5
LABEL_POINT = (DEVICE_LEFT + WIDTH / 2, 1.85)

# element lines, in band coordinates from the left edge of a band of two slot columns
VIA = 0.19
TRACK_WIDTH = 0.22
TRACK_PITCH = 0.5
TRACK_GAP = TRACK_PITCH - TRACK_WIDTH
# first line of each band pair, by distance from the centre; the starts differ so that every unary
# trunk can sit midway between its own two lines without meeting another trunk
RUN_START = {0: -0.4, 1: 1.6, 2: 5.9, 3: 7.4}
JOINER_WIDTH = 0.22
JOINER_PITCH = 0.47
JOINER_GAP = JOINER_PITCH - JOINER_WIDTH
TRUNK_WIDTH = 0.22
TRUNK_GAP = TRACK_GAP
TOP_EDGE = SLOTS * PITCH + 2.5
# binary lines in an order that keeps the drain straps of a binary block's two columns apart
RIGHT_ORDER = ["B1", "B3", "B2", "B0"]
LEFT_ORDER = ["B2", "B3", "B1", "B0"]


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))


def via(cell, layer, x, y, size=VIA):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.DText(name, x, y))


def slot_origin(column, row):
    """Lower-left corner of a slot, counted over the whole 18 x 18 grid."""
    return column * PITCH, row * PITCH


def read_table():
    """{active slot (column, row): (net, element)} and the sites of every net."""
    slots, sites = {}, {}
    for entry in load_table(TABLE):
        size = 2 if entry.units == 4 else 1
        centre_x = (entry.x + 1) * HALF_SPAN / PITCH
        centre_y = (entry.y + 1) * HALF_SPAN / PITCH
        column, row = round(centre_x - size / 2), round(centre_y - size / 2)
        if abs(column + size / 2 - centre_x) > 1e-6 or abs(row + size / 2 - centre_y) > 1e-6:
            raise ValueError(f"{entry.net} does not sit on the slot grid")
        if size == 2 and (column % 2 or row % 2):
            raise ValueError(f"{entry.net} straddles two bands of the grid")
        for dx in range(size):
            for dy in range(size):
                if (column + dx, row + dy) in slots:
                    raise ValueError(f"{entry.net} overlaps another source")
                slots[column + dx, row + dy] = (entry.net, entry.element)
        sites[entry.net] = (entry.element, column, row, size)
    if len(slots) != ACTIVE * ACTIVE:
        raise ValueError(f"the table fills {len(slots)} of {ACTIVE * ACTIVE} slots")
    return slots, sites


def unit_slot(layout):
    cell = layout.create_cell("fogs_slot")

    # fingers, created one at a time
    for params, y in ((UNIT, SOURCE_Y), (CASCODE, CASCODE_Y)):
        finger = layout.create_cell("pmosHV", "SG13_dev", params)
        cell.insert(db.DCellInstArray(finger.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(DEVICE_RIGHT, y))))

    # avdd rail and n-well tap; the rail stops short of the next slot, so that every source draws through its own stack
    box(cell, "m1", RAIL_ENDS[0], RAIL[0], RAIL_ENDS[1], RAIL[1])
    box(cell, "activ", 5.53, 0.265, 5.93, 0.665)
    via(cell, "cont", 5.73, 0.465, 0.16)

    # gate contacts
    box(cell, "poly", 0.3, SOURCE_Y + 0.34, 1.1, SOURCE_Y + 1.61)
    via(cell, "cont", 0.5, 1.11, 0.16)
    box(cell, "m1", 0.35, 0.96, 0.65, 1.26)
    box(cell, "poly", 0.3, CASCODE_Y + 0.34, 1.1, CASCODE_Y + 0.84)
    box(cell, "poly", 0.3, CASCODE_Y + 0.34, 0.7, 4.12)
    via(cell, "cont", 0.5, 3.9, 0.16)
    box(cell, "m1", 0.35, 3.75, 0.65, 4.05)

    # bias lines over the gates
    box(cell, "m1", 0, VBP_LINE[0], PITCH, VBP_LINE[1])
    box(cell, "m1", 0, VBC_LINE[0], PITCH, VBC_LINE[1])

    # node between source and cascode, and its strap
    box(cell, "m1", DEVICE_LEFT, 2.22, DEVICE_RIGHT, 2.93)
    box(cell, "m2", DEVICE_LEFT, NODE_STRAP[0], DEVICE_RIGHT, NODE_STRAP[1])
    for x in (2.0, 3.2, 4.4):
        via(cell, "via1", x, 2.575)

    # cascode drain
    box(cell, "m1", DEVICE_LEFT, 3.65, DEVICE_RIGHT, 3.95)
    via(cell, "via1", DRAIN_VIA_X, DRAIN_Y)
    box(cell, "m2", DRAIN_VIA_X - 0.145, DRAIN_STRAP[0], DRAIN_VIA_X + 0.145, DRAIN_STRAP[1])

    # avdd stack from the rail to TopMetal2
    x, y = STACK
    for cut, metal in (("via1", "m2"), ("via2", "m3"), ("via3", "m4")):
        for dx in (-0.21, 0.21):
            via(cell, cut, x + dx, y)
        box(cell, metal, x - STACK_PAD[0], y - STACK_PAD[1], x + STACK_PAD[0], y + STACK_PAD[1])
    for dx in (-0.21, 0.21):
        via(cell, "via4", x + dx, y)
    box(cell, "m5", x - TOP_PAD[0], y - TOP_PAD[1], x + TOP_PAD[0], y + TOP_PAD[1])
    via(cell, "topvia1", x, y, 0.42)
    box(cell, "tm1", 0, y - GRID_WIDTH / 2, PITCH, y + GRID_WIDTH / 2)
    via(cell, "topvia2", x, y, 0.9)
    box(cell, "tm2", x - GRID_WIDTH / 2, y - GRID_WIDTH / 2, x + GRID_WIDTH / 2, y - GRID_WIDTH / 2 + PITCH)
    return cell


def active_ties(layout):
    cell = layout.create_cell("fogs_slot_active")
    box(cell, "m1", 0.35, 1.26, 0.65, VBP_LINE[0])
    box(cell, "m1", 0.35, VBC_LINE[1], 0.65, 3.75)
    return cell


def dummy_ties(layout):
    """Every terminal of a dummy on AVDD."""
    cell = layout.create_cell("fogs_slot_dummy")
    box(cell, "m1", 0.35, RAIL[1], 0.65, 0.96)
    box(cell, "m1", 0.65, 3.75, DEVICE_LEFT + 0.1, 3.95)
    via(cell, "via1", 2.8, 0.465)
    box(cell, "m2", 2.6, 0.32, 3.0, DRAIN_STRAP[1])
    box(cell, "m2", 2.6, DRAIN_STRAP[0], DRAIN_VIA_X + 0.145, DRAIN_STRAP[1])
    return cell


def band_left(band):
    return slot_origin(2 * band + 1, 0)[0]


def from_centre(band):
    return band - ACTIVE // 4 if band >= ACTIVE // 4 else ACTIVE // 4 - 1 - band


def band_tracks(sites):
    """Order of the element lines in each band, unary ones first."""
    tracks = {}
    for element, column, _, _ in sites.values():
        if element != "D":
            tracks.setdefault(column // 2, set()).add(element)
    ordered = {}
    for band, elements in tracks.items():
        unary = sorted((name for name in elements if name.startswith("T")), key=lambda name: int(name[1:]))
        binary_order = LEFT_ORDER if band < ACTIVE // 4 else RIGHT_ORDER
        ordered[band] = unary + [name for name in binary_order if name in elements]
    return ordered


def track_x(element, band, tracks):
    return band_left(band) + RUN_START[from_centre(band)] + TRACK_PITCH * tracks[band].index(element)


def node_join_x(band):
    """In the slot of the band that holds no column lines."""
    return band_left(band) + (PITCH + 2.0 if RUN_START[from_centre(band)] < STACK[0] else 2.5)


def element_names():
    return [f"T{k}" for k in range(1, 16)] + [f"B{k}" for k in range(4)]


def port_name(element):
    return ("IU" if element[0] == "T" else "IB") + element[1:]


def draw_sources(top, sites, tracks):
    for net, (element, column, row, size) in sites.items():
        if element == "D":
            continue
        x0, y0 = slot_origin(column + 1, row + 1)
        line = track_x(element, column // 2, tracks)

        # node strap over the source gates, joined across the quarter-cell
        if size == 2:
            join = node_join_x(column // 2)
            for dy in (0, PITCH):
                box(top, "m2", x0 + DEVICE_RIGHT - 0.1, y0 + dy + NODE_STRAP[0], x0 + PITCH + DEVICE_LEFT + 0.1, y0 + dy + NODE_STRAP[1])
                via(top, "via2", join, y0 + dy + 2.24)
            box(top, "m3", join - 0.12, y0 + 2.24 - 0.145, join + 0.12, y0 + PITCH + 2.24 + 0.145)
        label(top, "m2", net, x0 + LABEL_POINT[0], y0 + LABEL_POINT[1])

        # cascode drains to the element's column line
        for dy in range(size):
            y = y0 + dy * PITCH
            if size == 2:
                left, right = x0 + DRAIN_VIA_X, x0 + PITCH + DRAIN_VIA_X
            elif column % 2 == 0:
                left, right = x0 + DRAIN_VIA_X, line
            else:
                left, right = line, x0 + DRAIN_VIA_X
            box(top, "m2", min(left, line) - 0.145, y + DRAIN_STRAP[0], max(right, line) + 0.145, y + DRAIN_STRAP[1])
            via(top, "via2", line, y + DRAIN_Y)


def element_lines(element, sites, tracks):
    return sorted({track_x(element, column // 2, tracks) for name, column, _, _ in sites.values() if name == element})


def joiner_slots():
    """Heights between the avdd stacks of the rows next to the array centre."""
    first = STACK[1] + STACK_PAD[1] + JOINER_GAP + JOINER_WIDTH / 2
    return [[row * PITCH + first + JOINER_PITCH * i for i in range(11)] for row in (8, 9)]


def assign_roots(sites, tracks):
    """Joiner height and trunk place of every element.

    A unary trunk sits midway between the element's two column lines. The branches are then equal but for the
    joiner's offset from the centre of the straps, so the sources nearest the array centre take the nearest joiners.
    """
    free = sorted(sum(joiner_slots(), []))
    centre_y = CENTRE + DRAIN_Y - PITCH / 2
    binary_trunk = (ACTIVE // 2 + 1) * PITCH + STACK[0] + TOP_PAD[0] + TRUNK_GAP + TRUNK_WIDTH / 2

    def reach(element):
        return min(abs(column + size / 2 - ACTIVE / 2) + abs(row + size / 2 - ACTIVE / 2)
                   for name, column, row, size in sites.values() if name == element)

    roots = {}
    for element in sorted(element_names(), key=lambda name: (name[0] != "T", reach(name), name)):
        joiner = min(free, key=lambda y: abs(y - centre_y))
        free.remove(joiner)
        if element.startswith("T"):
            lines = element_lines(element, sites, tracks)
            trunk = (lines[0] + lines[1]) / 2
        else:
            trunk = binary_trunk + TRACK_PITCH * int(element[1:])
        roots[element] = joiner, trunk
    return roots


def draw_lines(top, sites, tracks):
    """Two column lines for each element, joined near the array centre, and a trunk to the top edge."""
    _, bottom = slot_origin(0, 1)
    _, ceiling = slot_origin(0, ACTIVE + 1)
    all_tracks = [track_x(name, band, tracks) for band in tracks for name in tracks[band]]
    west, east = min(all_tracks) - 0.145, max(all_tracks) + 0.145
    roots = assign_roots(sites, tracks)
    low = min(joiner for joiner, _ in roots.values()) - 0.145

    for element, (joiner, trunk) in roots.items():
        for line in element_lines(element, sites, tracks):
            box(top, "m3", line - TRACK_WIDTH / 2, bottom, line + TRACK_WIDTH / 2, ceiling)
            via(top, "via3", line, joiner)
        box(top, "m4", west, joiner - JOINER_WIDTH / 2, east, joiner + JOINER_WIDTH / 2)
        via(top, "via4", trunk, joiner)
        box(top, "m5", trunk - TRUNK_WIDTH / 2, low, trunk + TRUNK_WIDTH / 2, TOP_EDGE)
        label(top, "m5", port_name(element), trunk, TOP_EDGE - 0.2)

    # avdd shields at the ends of every group of unary lines, so that each has two neighbours
    used = {joiner for joiner, _ in roots.values()}
    for row, group in zip((8, 9), joiner_slots()):
        taken = [y for y in group if y in used]
        box(top, "m4", west, row * PITCH + STACK[1] - STACK_PAD[1], east, min(taken) - JOINER_WIDTH / 2 - JOINER_GAP)
        box(top, "m4", west, max(taken) + JOINER_WIDTH / 2 + JOINER_GAP, east, (row + 1) * PITCH + STACK[1] + STACK_PAD[1])

    unary = sorted(trunk for element, (_, trunk) in roots.items() if element.startswith("T"))
    floor = ACTIVE // 2 * PITCH + STACK[1] - TOP_PAD[1]
    for column in (7, 8, 9):
        left, right = column * PITCH + STACK[0] - TOP_PAD[0], column * PITCH + STACK[0] + TOP_PAD[0]
        below = [x for x in unary if left - PITCH / 2 < x < left]
        above = [x for x in unary if right < x < right + PITCH / 2]
        left = max(below) + TRUNK_WIDTH / 2 + TRUNK_GAP if below else left
        right = min(above) - TRUNK_WIDTH / 2 - TRUNK_GAP if above else right
        box(top, "m5", left, floor, right, TOP_EDGE)

    pads = [STACK[0] - PITCH, STACK[0], STACK[0] + PITCH]
    for band, order in tracks.items():
        start = band_left(band) + RUN_START[from_centre(band)]
        count = sum(name.startswith("T") for name in order)
        shields = [(start - TRACK_PITCH, max(pad for pad in pads if band_left(band) + pad < start) + STACK_PAD[0])]
        if count == len(order):
            end = start + TRACK_PITCH * count
            shields.append((end, min(pad for pad in pads if band_left(band) + pad > end) - STACK_PAD[0]))
        for line, pad in shields:
            pad += band_left(band)
            box(top, "m3", line - TRACK_WIDTH / 2, bottom, line + TRACK_WIDTH / 2, ceiling)
            for row in range(1, ACTIVE + 1):
                y = row * PITCH + STACK[1]
                box(top, "m3", min(line, pad), y - STACK_PAD[1], max(line, pad), y + STACK_PAD[1])


def draw_edges(top):
    size = SLOTS * PITCH

    # n-well ring with taps, contacts of the corners on the vertical sides
    count = int((size + 2.0 - 0.64) / 0.6) + 1
    for x in (-0.8, size + 0.8):
        box(top, "activ", x - 0.2, -1.0, x + 0.2, size + 1.0)
        box(top, "m1", x - 0.25, -1.05, x + 0.25, size + 1.05)
        for i in range(count):
            via(top, "cont", x, -0.68 + 0.6 * i, 0.16)
    for y in (-0.8, size + 0.8):
        box(top, "activ", -1.0, y - 0.2, size + 1.0, y + 0.2)
        box(top, "m1", -1.05, y - 0.25, size + 1.05, y + 0.25)
        for i in range(1, count - 1):
            via(top, "cont", -0.68 + 0.6 * i, y, 0.16)
    box(top, "nwell", -2.0, -2.0, size + 2.0, size + 2.0)
    box(top, "thickox", -1.6, -1.6, size + 1.6, size + 1.6)

    for row in range(SLOTS):
        _, y = slot_origin(0, row)

        # rails into the ring
        box(top, "m1", -1.05, y + RAIL[0], RAIL_ENDS[0], y + RAIL[1])
        box(top, "m1", size - PITCH + RAIL_ENDS[1], y + RAIL[0], size + 1.05, y + RAIL[1])

        # bias lines to their bars, VBP outermost
        for line, bar in ((VBP_LINE, 2.6), (VBC_LINE, 1.8)):
            middle = (line[0] + line[1]) / 2
            for end, outer in ((0.155, -bar), (size - 0.155, size + bar)):
                via(top, "via1", end, y + middle)
                via(top, "via2", outer, y + middle)
                box(top, "m2", min(end, outer) - 0.145, y + line[0], max(end, outer) + 0.145, y + line[1])

        # avdd fed from both sides
        stripe = (y + STACK[1] - GRID_WIDTH / 2, y + STACK[1] + GRID_WIDTH / 2)
        box(top, "tm1", -FEED_X - GRID_WIDTH / 2, stripe[0], 0, stripe[1])
        box(top, "tm1", size, stripe[0], size + FEED_X + GRID_WIDTH / 2, stripe[1])
        for x in (-FEED_X, size + FEED_X):
            via(top, "topvia2", x, y + STACK[1], 0.9)

    low, high = slot_origin(0, 0)[1] + 1.3, slot_origin(0, SLOTS - 1)[1] + 3.6
    for bar, name in ((2.6, "VBP"), (1.8, "VBC")):
        for x in (-bar, size + bar):
            box(top, "m3", x - 0.15, low, x + 0.15, high)
        label(top, "m3", name, -bar, CENTRE)
    feed_low, feed_high = STACK[1] - GRID_WIDTH / 2, (SLOTS - 1) * PITCH + STACK[1] + GRID_WIDTH / 2
    for x in (-FEED_X, size + FEED_X):
        box(top, "tm2", x - GRID_WIDTH / 2, feed_low, x + GRID_WIDTH / 2, feed_high)
        label(top, "tm2", "AVDD", x, CENTRE)


def main():
    slots, sites = read_table()
    tracks = band_tracks(sites)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fogs_array")
    slot, active, dummy = unit_slot(layout), active_ties(layout), dummy_ties(layout)

    for column in range(SLOTS):
        for row in range(SLOTS):
            x, y = slot_origin(column, row)
            place = db.DTrans(db.DVector(x, y))
            top.insert(db.DCellInstArray(slot.cell_index(), place))
            _, element = slots.get((column - 1, row - 1), ("", "D"))
            top.insert(db.DCellInstArray((dummy if element == "D" else active).cell_index(), place))

    draw_sources(top, sites, tracks)
    draw_lines(top, sites, tracks)
    draw_edges(top)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
