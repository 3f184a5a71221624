import argparse
import os
from collections import defaultdict
from pathlib import Path

# the solve is small, and more threads only spin
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

import fogs_array as array

# SG13G2 Process Specification, section 2.13 (sheet resistance, ohm per square, target and maximum)
# and section 2.14 (ohm per cut, target and maximum)
SHEET = {"target": {"tm1": 0.018, "tm2": 0.011}, "maximum": {"tm1": 0.021, "tm2": 0.0145}}
CUT = {"target": {"via": 9.0, "topvia1": 2.2, "topvia2": 1.1}, "maximum": {"via": 20.0, "topvia1": 4.0, "topvia2": 2.2}}
# the largest temperature coefficient of section 2.13, from 27 C to 125 C
HOT = 1 + 3800e-6 * (125 - 27)

FULL_SCALE = 4.12e-3
UNITS = 255


def capacitances(netlist):
    """Capacitance of every element line in fF: its total, coupling to other nets included, and its share to VBP and VBC."""
    lines = [array.port_name(name) for name in array.element_names()]
    found = {name: {"total": 0.0, "VBP": 0.0, "VBC": 0.0} for name in lines}
    for line in netlist.read_text().splitlines():
        if line.startswith("C"):
            _, first, second, farads = line.split()[:4]
            for net, other in ((first, second), (second, first)):
                if net in found:
                    found[net]["total"] += float(farads) * 1e15
                    if other in ("VBP", "VBC"):
                        found[net][other] += float(farads) * 1e15
    missing = [name for name in lines if not found[name]["total"]]
    if missing:
        raise SystemExit(f"no capacitor on {', '.join(missing)} in {netlist}")
    return found


def avdd_drop(slots, sheet, cut, scale):
    """Source voltages below the feed bars, in V, from a nodal solve of the TopMetal grid and the stacks.

    The Metal1 rail of a slot stops short of its neighbours, so a source draws through its own stack alone.
    """
    n = array.SLOTS
    index = {}
    for layer in ("tm1", "tm2", "rail"):
        for column in range(n):
            for row in range(n):
                index[layer, column, row] = len(index)
    conductance = np.zeros((len(index), len(index)))
    current = np.zeros(len(index))

    def resistor(a, b, ohms):
        ohms *= scale
        i = index[a]
        conductance[i, i] += 1 / ohms
        if b is not None:
            j = index[b]
            conductance[j, j] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms

    stack = cut["topvia1"] + 4 * cut["via"] / 2
    for column in range(n):
        for row in range(n):
            resistor(("tm1", column, row), ("tm2", column, row), cut["topvia2"])
            resistor(("tm1", column, row), ("rail", column, row), stack)
            if column + 1 < n:
                resistor(("tm1", column, row), ("tm1", column + 1, row), sheet["tm1"] * array.PITCH / array.GRID_WIDTH)
            if row + 1 < n:
                resistor(("tm2", column, row), ("tm2", column, row + 1), sheet["tm2"] * array.PITCH / array.GRID_WIDTH)
            if (column - 1, row - 1) in slots and slots[column - 1, row - 1][1] != "D":
                current[index["rail", column, row]] = FULL_SCALE / UNITS

    # each row's TopMetal1 stripe ends on a feed bar held at AVDD
    left = array.STACK[0] + array.FEED_X
    right = array.SLOTS * array.PITCH + array.FEED_X - ((n - 1) * array.PITCH + array.STACK[0])
    for row in range(n):
        resistor(("tm1", 0, row), None, sheet["tm1"] * left / array.GRID_WIDTH + cut["topvia2"])
        resistor(("tm1", n - 1, row), None, sheet["tm1"] * right / array.GRID_WIDTH + cut["topvia2"])

    voltage = np.linalg.solve(conductance, current)
    return [voltage[index["rail", column + 1, row + 1]] for (column, row), (_, element) in slots.items() if element != "D"]


def branches(sites, tracks):
    """Length of each unary source's four branches, from the middle of a quarter-cell's straps to its trunk, in um."""
    roots = array.assign_roots(sites, tracks)
    found = defaultdict(list)
    for net, (element, column, row, size) in sites.items():
        if size == 2:
            joiner, trunk = roots[element]
            strap = (row + 1) * array.PITCH + array.DRAIN_Y + array.PITCH / 2
            found[element].append(abs(strap - joiner) + abs(array.track_x(element, column // 2, tracks) - trunk))
    return found


def main():
    parser = argparse.ArgumentParser(description="Element-line capacitance, AVDD drop and branch lengths of fogs_array.")
    parser.add_argument("--netlist", type=Path, default=array.ROOT / "build" / "extracted" / "fogs_array.spice")
    args = parser.parse_args()

    slots, sites = array.read_table()
    tracks = array.band_tracks(sites)

    print("element line capacitance, fF: total, to VBP, to VBC")
    lines = capacitances(args.netlist)
    for name, shares in lines.items():
        print(f"  {name:5s} {shares['total']:7.1f} {shares['VBP']:6.2f} {shares['VBC']:6.2f}")
    unary = [shares["total"] for name, shares in lines.items() if name.startswith("IU")]
    print(f"  unary lines {min(unary):.1f} to {max(unary):.1f} fF, largest over smallest {max(unary) / min(unary):.3f}")

    print(f"avdd drop below the feed bars at {FULL_SCALE * 1e3:.2f} mA, mV")
    for case, values, scale in (("target", "target", 1.0), ("worst", "maximum", HOT)):
        drops = avdd_drop(slots, SHEET[values], CUT[values], scale)
        spread = max(drops) - min(drops)
        print(f"  {case:8s} largest {max(drops) * 1e3:.3f}  smallest {min(drops) * 1e3:.3f}  across the sources {spread * 1e3:.4f}")

    print("unary branch lengths, um")
    worst = 0.0
    for element, lengths in sorted(branches(sites, tracks).items(), key=lambda item: int(item[0][1:])):
        difference = max(lengths) - min(lengths)
        worst = max(worst, difference / np.mean(lengths))
        print(f"  {element:4s} " + " ".join(f"{length:6.2f}" for length in lengths) + f"  difference {difference:.2f}")
    print(f"  largest difference over the mean branch {worst * 100:.1f} %")


if __name__ == "__main__":
    main()
