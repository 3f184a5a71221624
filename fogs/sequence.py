import argparse
import sys
from dataclasses import dataclass

import numpy as np

from fogs.linearity import inl_dnl

BINARY_BITS = 4
CURRENT_PER_MV = 0.0033
QUADRANTS = ("pp", "mp", "pm", "mm")
QUADRANT_SIGNS = {"pp": (1, 1), "mp": (-1, 1), "pm": (1, -1), "mm": (-1, -1)}
COLUMNS = ("net", "element", "units", "x", "y", "rowcol_level")
TABLE_PATH = "fogs/sequence_table.csv"

# binary block in quadrant-local unit slots, (0, 0) nearest the array centre
BINARY_SLOTS = {
    "pp": [("B3", "b3pp1", (0, 0)), ("B3", "b3pp2", (1, 1)), ("B2", "b2pp", (1, 0)), ("B1", "b1pp", (0, 1))],
    "mp": [("B3", "b3mp1", (0, 0)), ("B3", "b3mp2", (1, 1)), ("B2", "b2mp", (1, 0)), ("B0", "b0mp", (0, 1))],
    "pm": [("B3", "b3pm1", (0, 0)), ("B3", "b3pm2", (1, 1)), ("B2", "b2pm", (1, 0)), ("D", "dpm", (0, 1))],
    "mm": [("B3", "b3mm1", (0, 0)), ("B3", "b3mm2", (1, 1)), ("B2", "b2mm", (1, 0)), ("B1", "b1mm", (0, 1))],
}


@dataclass(frozen=True)
class Placement:
    """Quadrant-local sites (column, row), counted outward from the array centre."""

    bits: int
    sites: tuple
    binary_site: tuple

    def level_of_site(self):
        return {site: level for level, site in enumerate(self.sites, start=1)}


@dataclass(frozen=True)
class Device:
    net: str
    element: str
    units: int
    x: float
    y: float
    rowcol_level: int | None


def threshold_shift_mv(x, y):
    return 2.0 * x + 2.0 * y + 1.5 * (x * x + y * y)


def quadrant_size(bits):
    size = int(round(2 ** (bits / 2)))
    if bits < 2 or size * size != 2**bits:
        raise ValueError(f"{bits} unary bits do not fill a square quadrant")
    return size


def all_sites(bits):
    size = quadrant_size(bits)
    return [(column, row) for row in range(size) for column in range(size)]


def site_centre(site, bits):
    size = quadrant_size(bits)
    column, row = site
    return (column + 0.5) / size, (row + 0.5) / size


def slot_centre(site, slot, bits):
    size = quadrant_size(bits)
    x, y = site_centre(site, bits)
    return x + (slot[0] - 0.5) / (2 * size), y + (slot[1] - 0.5) / (2 * size)


def site_error_mv(site, bits, gradient=threshold_shift_mv):
    x, y = site_centre(site, bits)
    return sum(gradient(sx * x, sy * y) for sx, sy in QUADRANT_SIGNS.values()) / 4.0


def nearest(sites, errors, target):
    # ties go to the first site in row order so that the result is reproducible
    distances = [abs(errors[site] - target) for site in sites]
    best = min(distances)
    return next(site for site, distance in zip(sites, distances) if distance <= best + 1e-12)


def _greedy(bits, binary_site, errors):
    unary_units = 2**BINARY_BITS
    binary_units = 2**BINARY_BITS - 1
    free = [site for site in all_sites(bits) if site != binary_site]
    mean = (unary_units * sum(errors[site] for site in free) + binary_units * errors[binary_site]) / (
        unary_units * len(free) + binary_units
    )
    ramp = binary_units * (errors[binary_site] - mean)

    spatial_average = sum(errors.values()) / len(errors)
    start = nearest(free, errors, spatial_average / 2.0)
    order = [start]
    free.remove(start)
    accumulated = unary_units * (errors[start] - mean)

    # each candidate is scored at both ends of the binary ramp that follows it
    while free:
        scores = []
        for site in free:
            total = accumulated + unary_units * (errors[site] - mean)
            scores.append(max(abs(total), abs(total + ramp)))
        best = min(scores)
        choice = next(site for site, score in zip(free, scores) if score <= best + 1e-12)
        order.append(choice)
        free.remove(choice)
        accumulated += unary_units * (errors[choice] - mean)

    return Placement(bits, tuple(order), binary_site)


def optimized(bits=4, gradient=threshold_shift_mv):
    errors = {site: site_error_mv(site, bits, gradient) for site in all_sites(bits)}
    spatial_average = sum(errors.values()) / len(errors)

    # the binary block takes the lowest-INL site of those tied nearest the mean
    best_distance = min(abs(error - spatial_average) for error in errors.values())
    candidates = [site for site in all_sites(bits) if abs(errors[site] - spatial_average) <= best_distance + 1e-9]
    placements = [_greedy(bits, site, errors) for site in candidates]
    scores = [inl_lsb(placement, gradient) for placement in placements]
    return placements[scores.index(min(scores))]


def row_column(bits=4, binary_site=None):
    if binary_site is None:
        binary_site = optimized(bits).binary_site
    sites = tuple(site for site in all_sites(bits) if site != binary_site)
    return Placement(bits, sites, binary_site)


def simply_symmetric(bits=4, binary_site=None):
    if binary_site is None:
        binary_site = optimized(bits).binary_site
    sites = [site for site in all_sites(bits) if site != binary_site]

    # centre outward, each site followed by its mirror about the diagonal
    def radius_first(site):
        column, row = site
        return ((column + 0.5) ** 2 + (row + 0.5) ** 2, max(site), column > row)

    return Placement(bits, tuple(sorted(sites, key=radius_first)), binary_site)


def rowcol_permutation(bits=4):
    placement = optimized(bits)
    element_of_site = placement.level_of_site()
    rowcol = row_column(bits, placement.binary_site)
    return {level: element_of_site[site] for level, site in enumerate(rowcol.sites, start=1)}


def devices(bits=4):
    placement = optimized(bits)
    rowcol_level = {element: level for level, element in rowcol_permutation(bits).items()}
    rows = []

    for level, site in enumerate(placement.sites, start=1):
        x, y = site_centre(site, bits)
        for quadrant in QUADRANTS:
            sx, sy = QUADRANT_SIGNS[quadrant]
            rows.append(Device(f"q{level:02d}{quadrant}", f"T{level}", 4, sx * x, sy * y, rowcol_level[level]))

    binary_rows = []
    for quadrant in QUADRANTS:
        sx, sy = QUADRANT_SIGNS[quadrant]
        for element, net, slot in BINARY_SLOTS[quadrant]:
            x, y = slot_centre(placement.binary_site, slot, bits)
            binary_rows.append(Device(net, element, 1, sx * x, sy * y, None))
    element_rank = {"B3": 0, "B2": 1, "B1": 2, "B0": 3, "D": 4}
    binary_rows.sort(key=lambda device: element_rank[device.element])

    return rows + binary_rows


def _number(value):
    text = repr(float(value))
    return "0.0" if text == "-0.0" else text


def table_text(bits=4, path=TABLE_PATH):
    """The sequence table, under a header that names the command which writes it to path."""
    note = f"# generated by fogs/sequence.py (python3 -m fogs.sequence --bits {bits} --write {path}), do not edit"
    lines = [note, ",".join(COLUMNS)]
    for device in devices(bits):
        level = "" if device.rowcol_level is None else str(device.rowcol_level)
        lines.append(f"{device.net},{device.element},{device.units},{_number(device.x)},{_number(device.y)},{level}")
    return "\n".join(lines) + "\n"


def load_table(path):
    with open(path) as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, start=1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no table")

    header_number, header = lines[0]
    if tuple(field.strip() for field in header.split(",")) != COLUMNS:
        raise ValueError(f"{path}:{header_number}: header must be {','.join(COLUMNS)}")

    table = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(fields)}")
        net, element, units, x, y, level = fields
        try:
            device = Device(net, element, int(units), float(x), float(y), int(level) if level else None)
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable row '{line}'") from None
        if not net or not element or device.units < 1:
            raise ValueError(f"{path}:{number}: unreadable row '{line}'")
        table.append(device)

    nets = [device.net.lower() for device in table]
    if len(set(nets)) != len(nets):
        raise ValueError(f"{path}: a net appears twice")
    return table


def element_currents(placement, gradient=threshold_shift_mv, current_per_mv=CURRENT_PER_MV):
    """Unary and binary element currents in units, linear in the threshold shift."""
    unary = []
    for site in placement.sites:
        x, y = site_centre(site, placement.bits)
        unary.append(sum(4.0 * (1.0 - current_per_mv * gradient(sx * x, sy * y)) for sx, sy in QUADRANT_SIGNS.values()))

    binary = np.zeros(BINARY_BITS)
    bit_of = {"B0": 0, "B1": 1, "B2": 2, "B3": 3}
    for quadrant in QUADRANTS:
        sx, sy = QUADRANT_SIGNS[quadrant]
        for element, _, slot in BINARY_SLOTS[quadrant]:
            if element in bit_of:
                x, y = slot_centre(placement.binary_site, slot, placement.bits)
                binary[bit_of[element]] += 1.0 - current_per_mv * gradient(sx * x, sy * y)

    return np.array(unary), binary


def transfer(unary, binary):
    """Output of every code, code = 16 x unary level + binary word."""
    unary_steps = np.concatenate(([0.0], np.cumsum(unary)))
    words = np.arange(2**BINARY_BITS)
    binary_sums = np.array([sum(binary[bit] for bit in range(BINARY_BITS) if word >> bit & 1) for word in words])
    return (unary_steps[:, None] + binary_sums[None, :]).ravel()


def gradient_inl(placement, gradient=threshold_shift_mv, current_per_mv=CURRENT_PER_MV):
    unary, binary = element_currents(placement, gradient, current_per_mv)
    values = transfer(unary, binary)
    inl, _ = inl_dnl(np.arange(values.size), values)
    return inl


def inl_lsb(placement, gradient=threshold_shift_mv, current_per_mv=CURRENT_PER_MV):
    return float(np.max(np.abs(gradient_inl(placement, gradient, current_per_mv))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogs.sequence")
    parser.add_argument("--bits", type=int, default=4, help="unary bits")
    parser.add_argument("--write", metavar="PATH", help="write the sequence table")
    arguments = parser.parse_args(argv)

    placement = optimized(arguments.bits)
    orders = {
        "optimized": placement,
        "rowcol": row_column(arguments.bits, placement.binary_site),
        "symmetric": simply_symmetric(arguments.bits, placement.binary_site),
    }
    print(f"sequence.bits = {arguments.bits}")
    print(f"sequence.binary_site = {placement.binary_site[0]} {placement.binary_site[1]}")
    for name, order in orders.items():
        print(f"sequence.inl_{name}_lsb = {inl_lsb(order):.4f}")

    if arguments.write:
        with open(arguments.write, "w") as handle:
            handle.write(table_text(arguments.bits, arguments.write))
    return 0


if __name__ == "__main__":
    sys.exit(main())
