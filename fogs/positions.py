import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from fogs.sequence import load_table

# the schematic benches run without klayout
try:
    import klayout.db as db
except ImportError:
    db = None

ROOT = Path(__file__).resolve().parent.parent

# GDS layer numbers of IHP SG13G2 (datatype 0 drawing, 25 text)
ACTIV = 1
GATPOLY = 5
CONT = 6
PSD = 14
NWELL = 31
THICKGATEOX = 44
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
VIAS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
TEXT = 25

SLOTS = 16

# One finger moved by one slot (0.125) moves its quarter-cell's centroid by
# 0.03125; half of that still tells the two apart.
TOLERANCE = 1 / 64


class PositionError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    gate: str
    diffusions: tuple
    x_um: float
    y_um: float
    area_um2: float
    polygon: object


@dataclass(frozen=True)
class Position:
    net: str
    x: float
    y: float
    fingers: int
    area_um2: float


def _centroid(polygon):
    """Area and centroid of a polygon without holes, in database units."""
    if polygon.holes():
        raise PositionError(f"gate area {polygon} has a hole")
    points = list(polygon.each_point_hull())
    twice_area = sx = sy = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        twice_area += cross
        sx += (first.x + second.x) * cross
        sy += (first.y + second.y) * cross
    return abs(twice_area) / 2, sx / (3 * twice_area), sy / (3 * twice_area)


def _inside_point(polygon, dbu):
    part = polygon.decompose_convex()[0]
    points = list(part.each_point())
    return db.DPoint(sum(p.x for p in points) / len(points) * dbu, sum(p.y for p in points) / len(points) * dbu)


class Layout:
    """The connectivity of one cell, flattened, with its source fingers."""

    def __init__(self, gds, cell="fogs_array"):
        if db is None:
            raise PositionError("the klayout module is not installed, so no layout can be read")
        self.path = Path(gds)
        if not self.path.is_file():
            raise PositionError(f"no layout at {self.path}")
        self.layout = db.Layout()
        self.layout.read(str(self.path))
        top = self.layout.cell(cell)
        if top is None:
            raise PositionError(f"{self.path} holds no cell {cell}")
        top.flatten(True)
        self.cell = top
        self.dbu = self.layout.dbu

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        l2n.threads = 1
        self.l2n = l2n

        def polygons(number, name):
            return l2n.make_polygon_layer(self.layout.layer(number, 0), name)

        activ, psd, nwell = polygons(ACTIV, "activ"), polygons(PSD, "psd"), polygons(NWELL, "nwell")
        self.poly = polygons(GATPOLY, "gatpoly")
        cont = polygons(CONT, "cont")
        thick = polygons(THICKGATEOX, "thickgateox")

        # pmos source and drain, and the thick-oxide pmos gates
        pactiv = activ & psd & nwell
        self.diffusion = pactiv - self.poly
        l2n.register(self.diffusion, "diffusion")
        self.gates = pactiv & self.poly & thick

        # vertical stack as in the kit's LVS deck
        self.metals = {name: polygons(number, name) for name, number in METALS.items()}
        vias = {name: polygons(number, name) for name, number in VIAS.items()}
        l2n.connect(self.diffusion)
        l2n.connect(self.poly)
        l2n.connect(cont)
        l2n.connect(self.diffusion, cont)
        l2n.connect(self.poly, cont)
        stack = list(self.metals.values())
        l2n.connect(cont, stack[0])
        for lower, via, upper in zip(stack, vias.values(), stack[1:]):
            l2n.connect(lower)
            l2n.connect(via)
            l2n.connect(lower, via)
            l2n.connect(via, upper)
        l2n.connect(stack[-1])
        for name, number in METALS.items():
            text = l2n.make_text_layer(self.layout.layer(number, TEXT), name + "_text")
            l2n.connect(self.metals[name], text)
        l2n.extract_netlist()

        self.flat_diffusion = db.Region(list(self.diffusion.each()))
        self.fingers = [self._finger(polygon) for polygon in self.gates.each()]

    def net_at(self, layer, point):
        return self.l2n.probe_net(layer, point)

    def _finger(self, polygon):
        area, x, y = _centroid(polygon)
        gate = self.net_at(self.poly, _inside_point(polygon, self.dbu))
        sides = self.flat_diffusion.interacting(db.Region(polygon))
        nets = [self.net_at(self.diffusion, _inside_point(side, self.dbu)) for side in sides.each()]
        return Finger(_name(gate), tuple(nets), x * self.dbu, y * self.dbu, area * self.dbu**2, polygon)

    def labels(self, wanted):
        """(net name, metal, point) of every text on a metal's text layer whose string is a wanted net."""
        found = []
        for name, number in METALS.items():
            index = self.layout.find_layer(number, TEXT)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text_string.lower() in wanted:
                    found.append((shape.text_string.lower(), name, shape.text_trans.disp))
        return found


def _name(net):
    return "" if net is None else net.name.lower()


def _same(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def active_fingers(fingers, gate_net="VBP", supply_net="AVDD"):
    """Source fingers of the active grid: gate on the bias line, not every diffusion on the supply."""
    supply = supply_net.lower()
    return [finger for finger in fingers if finger.gate == gate_net.lower()
            and any(_name(net) != supply for net in finger.diffusions)]


def grid(fingers, slots=SLOTS):
    """Centre and half size in um of the active grid, from the gate centroids of its fingers.

    The edges are half a slot pitch outside the outermost centroids, and the
    pitch is their span over slots - 1, so a common offset of the gate within
    its slot cancels.
    """
    if not fingers:
        raise PositionError("no source finger of the active grid found")
    extent = []
    for values in ([finger.x_um for finger in fingers], [finger.y_um for finger in fingers]):
        low, high = min(values), max(values)
        if high - low <= 0:
            raise PositionError("the active source fingers do not span the grid in both directions")
        extent.append(((low + high) / 2, (high - low) / (slots - 1) * slots / 2))
    return extent


def read(gds, nets, cell="fogs_array", gate_net="VBP", supply_net="AVDD", slots=SLOTS):
    """{net: Position} for every named node, read from the layout."""
    layout = Layout(gds, cell)
    wanted = {net.lower(): net for net in nets}
    supply = supply_net.lower()
    active = active_fingers(layout.fingers, gate_net, supply_net)
    (x_centre, x_half), (y_centre, y_half) = grid(active, slots)

    # each label on its own metal, over a gate of its own net
    labelled = {}
    for net, metal, point in layout.labels(wanted):
        micron = point.to_dtype(layout.dbu)
        where = f"{wanted[net]} label at ({micron.x:.3f}, {micron.y:.3f}) um"
        found = layout.net_at(layout.metals[metal], micron)
        if found is None:
            raise PositionError(f"{where} is not on {metal}")
        if net in labelled and not _same(labelled[net], found):
            raise PositionError(f"{wanted[net]} is labelled on two separate nets")
        for other, other_net in labelled.items():
            if other != net and _same(other_net, found):
                raise PositionError(f"{wanted[net]} and {wanted[other]} are labelled on one net")
        under = [finger for finger in active if finger.polygon.inside(point)
                 and any(_same(side, found) for side in finger.diffusions)
                 and any(_name(side) == supply for side in finger.diffusions)]
        if not under:
            raise PositionError(f"{where} is not over the gate of a source finger on {wanted[net]}")
        labelled[net] = found

    missing = [wanted[net] for net in wanted if net not in labelled]
    if missing:
        raise PositionError(f"no label on a metal text layer for {', '.join(missing)}")

    found = {}
    for net, node in labelled.items():
        own = [finger for finger in active if any(_same(side, node) for side in finger.diffusions)
               and any(_name(side) == supply for side in finger.diffusions)]
        if not own:
            raise PositionError(f"no source finger found on {wanted[net]}")
        area = sum(finger.area_um2 for finger in own)
        x = sum(finger.x_um * finger.area_um2 for finger in own) / area
        y = sum(finger.y_um * finger.area_um2 for finger in own) / area
        found[wanted[net]] = Position(wanted[net], (x - x_centre) / x_half, (y - y_centre) / y_half, len(own), area)
    return found


def offsets(positions, table):
    """(net, distance) from the table's position, largest first, for every table net read."""
    found = []
    for device in table:
        if device.net in positions:
            position = positions[device.net]
            found.append((device.net, max(abs(position.x - device.x), abs(position.y - device.y))))
    return sorted(found, key=lambda item: -item[1])


def placed(table, positions):
    """The table with each device at its position read from the layout."""
    missing = [device.net for device in table if device.net not in positions]
    if missing:
        raise PositionError(f"no position read for {', '.join(missing)}")
    return [replace(device, x=positions[device.net].x, y=positions[device.net].y) for device in table]


def source_table(path=ROOT / "fogs/sequence_table.csv"):
    """The table's current sources; the active-grid dummy has its gate at AVDD and no label."""
    return [device for device in load_table(path) if device.element != "D"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the source positions of a drawn array and compare them with the sequence table.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/layout/fogs_array.gds"))
    parser.add_argument("--cell", default="fogs_array")
    parser.add_argument("--table", default=str(ROOT / "fogs/sequence_table.csv"))
    arguments = parser.parse_args(argv)

    table = source_table(arguments.table)
    try:
        found = read(arguments.gds, [device.net for device in table], arguments.cell)
    except PositionError as error:
        print(f"positions: {error}", file=sys.stderr)
        return 1
    print("net table_x table_y read_x read_y fingers")
    for device in table:
        position = found[device.net]
        print(f"{device.net} {device.x:.4f} {device.y:.4f} {position.x:.4f} {position.y:.4f} {position.fingers}")
    distances = offsets(found, table)
    misses = [(net, distance) for net, distance in distances if distance > TOLERANCE]
    print(f"largest offset from the table {distances[0][1]:.5f} at {distances[0][0]}, tolerance {TOLERANCE:.5f}")
    for net, distance in misses:
        print(f"{net} is {distance:.4f} off its table position", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
