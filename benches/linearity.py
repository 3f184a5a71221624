import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fogs import driver, gradient, linearity, model, positions, sequence  # noqa: E402

SPICE = ROOT / "spice"
LAYOUT = ROOT / "build/layout/fogs_array.gds"
SLICE = ROOT / "benches/timing_slice.spice"
LOAD_OHMS = 75
SECOND_OUTPUT_VOLTS = 0.3
SENSITIVITY_MV = 10.0
SENSITIVITY_TOLERANCE = 0.005
SELF_CHECK = 1e-4
PROBE_ELEMENT = 1
MARGIN_NODE = "q01pp"
MARGIN_LINE = "IU1"

ELEMENTS = model.ELEMENTS
ELEMENTS_FIRST = "elements_first.txt"
ELEMENTS_SECOND = "elements_second.txt"
SWEEP_OPTIMIZED = "sweep_optimized.txt"
SWEEP_ROWCOL = "sweep_rowcol.txt"
SESSION = "session.txt"
PROBE = "probe"

# timing slice: the third and fourth CLK falls latch every element on and then off.
# Against a 20 ps largest step at slow, 50 ps moved the instants by 0.03 ps, the edges by
# 0.8 ps and the glitch charges by 1.1 %, for 37 s of CPU time instead of 41 s.
SLICE_STOP_S = 17.2e-9
SLICE_STEP_S = 200e-12
TIMED_FALLS = (2, 3)
SETTLED_AFTER_S = 1.5e-9
LEVEL_WINDOW_S = 0.3e-9
RAILS_BEFORE_S = 0.1e-9
RAILS_AFTER_S = 1.5e-9
STEERING_FLOOR = 0.01

# transistors against the model, one code a period latched at the fall of its period,
# after two periods of code 0 that clock every latch
TRANSIENT_CODES = [0, 0, 255, 0, 127, 128, 127]
SETTLING_PERIODS = {"up": 2, "down": 3}
GLITCH_PERIODS = {"up": 5, "down": 6}
PERIOD_S = 5e-9
DATA_DELAY_S = 1e-9
TRANSIENT_STEP_S = 20e-12
CHECK_BEFORE_S = 0.5e-9
SPAN_TOLERANCE = 0.1




class BenchError(RuntimeError):
    pass


def element_condition(element, rowcol_levels):
    """B-source condition that steers the element to IOUTP."""
    index = ELEMENTS.index(element) + 1
    solo = f"abs(v(solo)-{index})<0.5"
    if element.startswith("T"):
        level = int(element[1:])
        upper = "floor(v(code)/16+0.03125)"
        normal = f"({upper}>{level - 0.5})"
        swapped = f"({upper}>{rowcol_levels[level] - 0.5})"
        coded = f"(v(order)>0.5 ? {swapped} : {normal})"
    else:
        bit = int(element[1:])
        offset = 0.5 / 2 ** (bit + 1)
        coded = f"((floor(v(code)/{2 ** bit}+{offset:g})-2*floor(v(code)/{2 ** (bit + 1)}+{offset:g}))>0.5)"
    return f"(v(solo)>0.5 ? ({solo}) : {coded})"


def gate_names(element):
    suffix = element[1:] if element.startswith("T") else "B" + element[1:]
    return f"GP{suffix}", f"GN{suffix}"


def device_vector(instance, parameter):
    if not instance.lower().startswith("x"):
        raise BenchError(f"{instance} is not a subcircuit instance of sg13_hv_pmos, so its {parameter} cannot be probed")
    return f"@n.xarray.{instance}.nsg13_hv_pmos[{parameter}]"


def session_points(elements=True, rowcol=True, probe=False):
    """(file, solo index, output offset, code, order, probe shift) of every point of the session's
    sweep, in the order visited.

    Neighbouring points differ in the output voltage, the probe shift or a few elements, so
    each starts from the solution of the one before. The probe takes its element alone
    before and after the 10 mV, and the row-column sweep runs down to code 0, where the
    margins and gm/Id are read.
    """
    off = len(ELEMENTS) + 1
    points = []
    if elements:
        points += [(ELEMENTS_FIRST, index, 0.0, 0, 0, 0) for index in range(off, 0, -1)]
    elif probe:
        points += [(PROBE, off, 0.0, 0, 0, 0), (PROBE, PROBE_ELEMENT, 0.0, 0, 0, 0)]
    if probe:
        points.append((PROBE, PROBE_ELEMENT, 0.0, 0, 0, 1))
    if elements:
        points += [(ELEMENTS_SECOND, index, SECOND_OUTPUT_VOLTS, 0, 0, 0) for index in range(1, off + 1)]
    points += [(SWEEP_OPTIMIZED, 0, 0.0, code, 0, 0) for code in range(256)]
    if rowcol:
        points += [(SWEEP_ROWCOL, 0, 0.0, code, 1, 0) for code in range(255, -1, -1)]
    return points


def probe_steps(points):
    """Steps of the probed element alone at the first output voltage, before and after the 10 mV."""
    alone = [step for step, point in enumerate(points) if point[1:3] == (PROBE_ELEMENT, 0.0)]
    before = [step for step in alone if not points[step][5]]
    after = [step for step in alone if points[step][5]]
    if len(before) != 1 or len(after) != 1:
        raise BenchError("the session holds no single probe point before and after the 10 mV")
    return before[0], after[0]


def shifted_gradient(text, probe):
    """The gradient netlist with each probed finger's source following the global node shift, 10 mV a volt."""
    for _, source, volts in probe:
        pattern = re.compile(rf"(?im)^{re.escape(source)}(\s+\S+\s+\S+)\s+\S+\s*$")
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"no single source {source} in the gradient netlist")
        text = pattern.sub(lambda match: f"b{source[1:]}{match[1]} v={volts:.9g}+{SENSITIVITY_MV / 1000:g}*v(shift)", text)
    return text


def stepped(values):
    """B-source expression of v(step) that equals values[n] at every step n, built from its linear runs."""
    runs, first = [], 0
    while first < len(values):
        slope = values[first + 1] - values[first] if first + 1 < len(values) else 0
        last = first
        while last + 1 < len(values) and values[last + 1] - values[last] == slope:
            last += 1
        runs.append((first, last, values[first], slope))
        first = last + 1

    def line(first, start, slope):
        return f"{start:.12g}" if slope == 0 else f"({start:.12g}+({slope:.12g})*(v(step)-{first}))"

    first, _, start, slope = runs[-1]
    expression = line(first, start, slope)
    for first, last, start, slope in reversed(runs[:-1]):
        expression = f"(v(step)<{last + 0.5:g} ? {line(first, start, slope)} : {expression})"
    return expression


def deck_text(header, includes, rowcol_levels, probe, margins=None, elements=True, rowcol=True):
    """The deck of one session: element currents and the probe if asked and both code sweeps, all
    as one sweep of the step index, then the margins and gm/Id at its last point.

    probe holds (instance, gate source, volts) of every source finger of the
    probed element, or is None to leave the probe out, and margins the source
    and cascode instance of one unit.
    """
    if (probe or margins) and not rowcol:
        raise BenchError("the margins and the probe are read at the end of the row-column sweep")
    points = session_points(elements, rowcol, probe=bool(probe))
    unary = " ".join(f"IU{k}" for k in range(1, 16)) + " IB0 IB1 IB2 IB3"
    gp = " ".join(gate_names(element)[0] for element in ELEMENTS)
    gn = " ".join(gate_names(element)[1] for element in ELEMENTS)
    lines = ["linearity of bias, array and switches", f".include {header}"]
    lines += [f".include {path}" for path in includes]
    lines += [".option reltol=1e-6",
              "", "xbias AVDD DVDD 0 IREF 0 VBP VBC fogs_bias", f"xarray AVDD VBP VBC {unary} fogs_array",
              f"xswitch DVDD {unary}", f"+ {gp}", f"+ {gn}", "+ IOUTP IOUTN fogs_switch", "",
              "va AVDD 0 {vdd}", "vd DVDD 0 {dvdd}", "iref IREF 0 50u", "vstep step 0 0",
              f"bsolo solo 0 v={stepped([point[1] for point in points])}",
              f"bcode code 0 v={stepped([point[3] for point in points])}",
              f"border order 0 v={stepped([point[4] for point in points])}",
              *([".global shift", f"bshift shift 0 v={stepped([point[5] for point in points])}"] if probe else []), "",
              "vsensep IOUTP loadp 0", f"rloadp loadp offp {LOAD_OHMS}",
              f"boffp offp 0 v={stepped([point[2] for point in points])}",
              "vsensen IOUTN loadn 0", f"rloadn loadn offn {LOAD_OHMS}", "voffn offn 0 0", ""]

    # a gate draws no current, so the larger of each driver's two resistances serves both lines
    for element in ELEMENTS:
        positive, negative = gate_names(element)
        condition = element_condition(element, rowcol_levels)
        ohms = driver.pull_up_ohms(element)
        lines.append(f"b{positive.lower()} {positive.lower()}_drive 0 v={{dvdd}}*(1-{condition})")
        lines.append(f"r{positive.lower()} {positive.lower()}_drive {positive} {ohms}")
        lines.append(f"b{negative.lower()} {negative.lower()}_drive 0 v={{dvdd}}*{condition}")
        lines.append(f"r{negative.lower()} {negative.lower()}_drive {negative} {ohms}")

    # Each analysis starts from scratch with gmin stepping, which costs as much as 40 points of
    # the sweep at typical and once fell through to a transient operating point under the 10 mV
    # probe, so every state is one point of a single sweep. Its first point has every element
    # on IOUTN, the state whose operating point converges most easily.
    lines += ["", ".control", "set num_threads=1", f"dc vstep 0 {len(points) - 1} 1", "echo converged",
              "let difference = i(vsensep) - i(vsensen)", "let positive = i(vsensep)",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {SESSION} difference positive",
              "unset wr_singlescale", "unset wr_vecnames", "let last = length(difference) - 1"]
    if margins:
        source, cascode = margins
        lines += [f"let source_margin = v(avdd)[last] - v(xarray.{MARGIN_NODE})[last] - {device_vector(source, 'vdss')}",
                  f"let cascode_margin = v(xarray.{MARGIN_NODE})[last] - v({MARGIN_LINE.lower()})[last] "
                  f"- {device_vector(cascode, 'vdss')}",
                  "print source_margin cascode_margin"]

    # gm/Id of the probed source fingers, at code 0, where the cascode holds them at the
    # operating point that they have with their element alone on IOUTP
    if probe:
        lines.append("let conductance = " + " + ".join(device_vector(instance, "gm") for instance, _, _ in probe))
        lines.append("let current = " + " + ".join(device_vector(instance, "ids") for instance, _, _ in probe))
        lines += [f"let probe_expected = conductance*{SENSITIVITY_MV / 1000:g}/current", "print probe_expected"]

        before, after = probe_steps(points)
        lines += [f"let probe_before = positive[{before}]", "print probe_before",
                  f"let probe_after = positive[{after}]", "print probe_after"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, what):
    """The header words and the numbers below them of a table that ngspice wrote."""
    try:
        header = path.read_text().splitlines()[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"cannot read {what} in {path}: {error}") from None
    return header, data


def split_session(folder, elements=True, rowcol=True, probe=False):
    """Writes the element files and the code sweeps from the session's one sweep."""
    points = session_points(elements, rowcol, probe)
    path = Path(folder) / SESSION
    header, data = read_columns(path, "the session's sweep")
    if header != ["v-sweep", "difference", "positive"] or data.shape != (len(points), 3) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {len(points)} steps "
                         f"with the difference and positive")
    if not np.array_equal(data[:, 0], np.arange(len(points))):
        raise BenchError(f"{path} does not step from 0 to {len(points) - 1}")

    for name in dict.fromkeys(point[0] for point in points if point[0] != PROBE):
        rows = [(point, difference, positive) for point, (_, difference, positive) in zip(points, data) if point[0] == name]
        if name in (ELEMENTS_FIRST, ELEMENTS_SECOND):
            rows.sort(key=lambda row: -row[0][1])
            text = [" v-sweep difference positive"]
            text += [f" {point[1]:.16e} {difference:.16e} {positive:.16e}" for point, difference, positive in rows]
        else:
            rows.sort(key=lambda row: row[0][3])
            text = [f" {point[3]:.16e} {difference:.16e}" for point, difference, _ in rows]
        (Path(folder) / name).write_text("\n".join(text) + "\n")


def run_ngspice(folder, deck, name="linearity", marker="converged"):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector", line, re.I)]
    if done.returncode or problems or marker not in log:
        raise BenchError(f"ngspice failed in {folder}/{name}.log: {(problems or ['exit code %d' % done.returncode])[0]}")
    return log


def read_elements(folder):
    """Element currents alone at both output voltages, and IOUTP with every element off.

    Returns {(element, offset): (difference, positive)} and the IOUTP current of the
    point with every element off at the first output voltage. Each file steps the solo
    index down from every element off to the first element.
    """
    count = len(ELEMENTS) + 1
    currents, baseline = {}, None
    for name, offset in ((ELEMENTS_FIRST, 0.0), (ELEMENTS_SECOND, SECOND_OUTPUT_VOLTS)):
        path = Path(folder) / name
        header, data = read_columns(path, "the element currents")
        if header != ["v-sweep", "difference", "positive"] or data.shape != (count, 3) or not np.all(np.isfinite(data)):
            raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                             f"not {count} rows of the solo index, difference and positive")
        if not np.array_equal(data[:, 0], np.arange(count, 0, -1)):
            raise BenchError(f"{path} does not step the solo index down from {count} to 1")
        for element, (difference, positive) in zip(ELEMENTS, data[::-1, 1:]):
            currents[(element, offset)] = (float(difference), float(positive))
        if offset == 0.0:
            baseline = float(data[0, 2])
    return currents, baseline


def parse_margins(log):
    found = dict(re.findall(r"(?m)^(source_margin|cascode_margin) = (\S+)$", log))
    if set(found) != {"source_margin", "cascode_margin"}:
        raise BenchError("the saturation margins were not printed")
    return float(found["source_margin"]), float(found["cascode_margin"])


def parse_probe(log):
    """Probed current before and after the 10 mV, and the expected change."""
    found = dict(re.findall(r"(?m)^probe_(before|after|expected) = (\S+)$", log))
    if set(found) != {"before", "after", "expected"}:
        raise BenchError("the 10 mV probe did not print both currents and the expected change")
    return float(found["before"]), float(found["after"]), float(found["expected"])


def array_origin(netlist_text, cell="fogs_array"):
    """schematic or extracted, from the comment that signoff writes above the cell's subcircuit."""
    lines = [line.strip() for line in netlist_text.splitlines()]
    for number, line in enumerate(lines):
        if line.lower().split()[:2] != [".subckt", cell.lower()]:
            continue
        above = ""
        for earlier in reversed(lines[:number]):
            if earlier and not earlier.lower().startswith(".global"):
                above = earlier
                break
        if re.fullmatch(rf"\*\s*{cell},\s+extracted\b.*", above, re.I):
            return "extracted"
        if re.fullmatch(rf"\*\s*{cell}", above, re.I):
            return "schematic"
        raise BenchError(f"cannot tell whether {cell} is its schematic or an extraction from the line above it: '{above}'")
    raise BenchError(f"no subcircuit {cell} in the netlist")


def placed_table(origin):
    """The sources with their positions, from the layout when the array is extracted, and a line that says which."""
    table = positions.source_table()
    if origin == "schematic":
        return table, "array netlist: schematic, source positions from fogs/sequence_table.csv"
    shown = LAYOUT.relative_to(ROOT) if LAYOUT.is_relative_to(ROOT) else LAYOUT
    try:
        found = positions.read(LAYOUT, [device.net for device in table])
    except positions.PositionError as problem:
        raise BenchError(f"source positions from {shown}: {problem}") from None
    net, offset = positions.offsets(found, table)[0]
    return positions.placed(table, found), (
        f"array netlist: extracted, source positions from {shown}, "
        f"largest offset from the sequence table {offset:.4f} at {net}")


def margin_devices(netlist_text):
    """The first source finger and cascode of one unit of T1, chosen by their terminals."""
    source = gradient.find(netlist_text, "VBP", "AVDD", MARGIN_NODE)
    cascode = gradient.find(netlist_text, "VBC", MARGIN_NODE, MARGIN_LINE)
    if not source:
        raise BenchError(f"no source with its gate on VBP between AVDD and {MARGIN_NODE}")
    if not cascode:
        raise BenchError(f"no cascode with its gate on VBC between {MARGIN_NODE} and {MARGIN_LINE}")
    return source[0], cascode[0]


def probe_fingers(table, shifts):
    """(instance, gate source, volts) of every source finger of the probed element."""
    nets = {device.net.lower() for device in table if device.element == f"T{PROBE_ELEMENT}"}
    if len(nets) != 4:
        raise BenchError(f"{len(nets)} quarter-cells of unary source {PROBE_ELEMENT} in the table, not 4")
    return [(instance, source, shift.dvt_mv / 1000) for shift in shifts if shift.net.lower() in nets
            for instance, source in zip(shift.instances, shift.sources)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--array", action="store_true",
                        help="the drawn array's testbench: both sweeps and the probe, fogs_bias and fogs_switch from spice/")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if arguments.array and mismatch:
        raise BenchError("the array testbench measures the gradient alone and runs without mismatch")

    origin = array_origin(netlist)
    table, note = placed_table(origin)
    print(note)

    # gradient on a copy of the netlist, widths held to the schematic's unit
    width = gradient.unit_width_um((SPICE / "fogs_array.spice").read_text(), table)
    text, shifts = gradient.apply_with_report(netlist, table, sequence.threshold_shift_mv, unit_width_um=width)
    (folder / "gradient.spice").write_text(text)
    (folder / "gradient.txt").write_text("\n".join(gradient.report_lines(shifts)) + "\n")

    # the rows on the probe and the margins judge the runs without mismatch alone, and the
    # session alone drives the probed fingers from the node shift
    probe = None if mismatch else probe_fingers(table, shifts)
    gradient_path = folder / "gradient.spice"
    if probe:
        print(f"probe devices: {' '.join('xarray.' + instance for instance, _, _ in probe)}")
        gradient_path = folder / "gradient_probe.spice"
        gradient_path.write_text(shifted_gradient(text, probe))

    margins = None
    includes = [gradient_path]
    if arguments.array:
        includes = [SPICE / "fogs_bias.spice", SPICE / "fogs_switch.spice"] + includes
    elif not mismatch:
        margins = margin_devices(netlist)
        print(f"source margin device: xarray.{margins[0]}, gate on VBP, diffusions on AVDD and {MARGIN_NODE}")
        print(f"cascode margin device: xarray.{margins[1]}, gate on VBC, diffusions on {MARGIN_NODE} and {MARGIN_LINE}")

    levels = {element: level for level, element in sequence.rowcol_permutation(4).items()}
    deck = deck_text(header, includes, levels, probe, margins=margins, elements=not arguments.array, rowcol=not mismatch)
    log = run_ngspice(folder, deck)
    split_session(folder, elements=not arguments.array, rowcol=not mismatch, probe=bool(probe))

    # sweeps
    codes, optimized = linearity.read_sweep(folder / SWEEP_OPTIMIZED)
    inl, dnl = linearity.inl_dnl(codes, optimized, count=256)
    rowcol_inl = None
    if not mismatch:
        rowcol_codes, rowcol = linearity.read_sweep(folder / SWEEP_ROWCOL)
        rowcol_inl, _ = linearity.inl_dnl(rowcol_codes, rowcol, count=256)
    # IOUTP with every element off is taken off the probed source's current, so that a
    # switch that feeds IOUTP in every state does not dilute the 10 mV check
    elements, baseline = (None, 0.0) if arguments.array else read_elements(folder)
    if probe:
        before, after, expected = parse_probe(log)
        sensitivity = (before - after) / (before - baseline)

    if arguments.array:
        print(f"inl_gradient_lsb = {worst(inl):.6g}")
        print(f"inl_rowcol_lsb = {worst(rowcol_inl):.6g}")
        print(f"span_ma = {(optimized[-1] - optimized[0]) * 1e3:.6g}")
        _print_sensitivity(sensitivity, expected)
        _check_sensitivity(sensitivity, expected)
        return

    check = same_draw_error(elements, dict(zip(codes, optimized)))
    print(f"inl_lsb = {worst(inl):.6g}")
    print(f"dnl_lsb = {worst(dnl):.6g}")
    if rowcol_inl is not None:
        print(f"inl_rowcol_lsb = {worst(rowcol_inl):.6g}")
    print(f"span_ma = {(optimized[-1] - optimized[0]) * 1e3:.6g}")
    print(f"element_check = {check:.3g}")
    if probe:
        _print_sensitivity(sensitivity, expected)
    if margins:
        source_margin, cascode_margin = parse_margins(log)
        print(f"source_margin_v = {source_margin:.4g}")
        print(f"cascode_margin_v = {cascode_margin:.4g}")
    print(f"unit_output_mohm = {_unit_output_resistance(elements):.4g}")
    _write_elements(folder / "elements.csv", elements)

    # the sfdr rows read the slow corner, the model's timing rows the runs without mismatch
    slow = os.environ.get("SIGNOFF_CORNER") == "slow"
    model_figures(folder, header, os.environ["SIGNOFF_NETLIST"], elements, codes, optimized,
                  timed=slow or not mismatch, sine=slow, transient=not mismatch)

    if check > SELF_CHECK:
        raise BenchError(f"element currents measured alone and in the sweep differ by {check:.3g} of themselves")
    if probe:
        _check_sensitivity(sensitivity, expected)


def worst(values):
    return max(abs(value) for value in values)


def _print_sensitivity(sensitivity, expected):
    print(f"sensitivity_10mv_pct = {sensitivity * 100:.4g}")
    print(f"sensitivity_expected_pct = {expected * 100:.4g}")
    print(f"sensitivity_error_pct = {(sensitivity - expected) * 100:.4g}")


def _check_sensitivity(sensitivity, expected):
    if abs(sensitivity - expected) > SENSITIVITY_TOLERANCE:
        raise BenchError(f"10 mV on one source moved it by {sensitivity * 100:.3g} %, "
                         f"not the {expected * 100:.3g} % of its gm/Id within 0.5 %")


def same_draw_error(elements, sweep):
    """Largest difference between an element alone and the same state in the sweep, relative to its share of the span.

    The share is taken from the span, not from the element, so that an element that carries
    no differential current still gives a figure.
    """
    same_state = {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "T1": 16}
    step = (sweep[255] - sweep[0]) / 255
    worst = 0.0
    for element, code in same_state.items():
        alone = elements[(element, 0.0)][0] - sweep[0]
        swept = sweep[code] - sweep[0]
        worst = max(worst, abs(alone - swept) / (code * step))
    return worst


def element_parameters(elements, sweep):
    """Model currents and conductances from the element currents of this session.

    A current is the element's differential step from code 0 of the sweep, so an element
    whose switch steers nothing gets none.
    """
    steps = [elements[(element, 0.0)][0] - sweep[0] for element in ELEMENTS]
    first = [elements[(element, 0.0)][1] for element in ELEMENTS]
    second = [elements[(element, SECOND_OUTPUT_VOLTS)][1] for element in ELEMENTS]
    conductance = model.conductances(first, second, SECOND_OUTPUT_VOLTS, LOAD_OHMS)
    return model.fit_currents(steps, conductance, LOAD_OHMS), conductance


def line_nets():
    return {element: f"IU{element[1:]}" if element.startswith("T") else f"IB{element[1:]}" for element in ELEMENTS}


def spice_number(text):
    """A SPICE value with an optional scale suffix, 1.5e-14 or 15f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    scale = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}[match[2]]
    return float(match[1]) * scale


def line_capacitance(netlist_text, cell="fogs_array"):
    """Total capacitance on each element line inside the cell's subcircuit, from its capacitors."""
    lines, inside, found = [], False, False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    nets = {net.lower(): element for element, net in line_nets().items()}
    totals = {element: 0.0 for element in ELEMENTS}
    counts = {element: 0 for element in ELEMENTS}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside, found = True, True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        try:
            if len(fields) < 4:
                raise ValueError("too few fields")
            value = spice_number(fields[3].split("=")[-1])
        except ValueError as error:
            raise BenchError(f"unreadable capacitor in {cell}: '{line}' ({error})") from None
        for terminal in {fields[1].lower(), fields[2].lower()}:
            if terminal in nets:
                totals[nets[terminal]] += value
                counts[nets[terminal]] += 1
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    bare = [line_nets()[element] for element in ELEMENTS if not counts[element]]
    if bare:
        raise BenchError(f"no capacitor on {' '.join(bare)} in {cell}, so the netlist is not an extraction with capacitance")
    return totals


def slice_deck(header, netlist, currents, capacitances):
    parameters = [f"cur_{element.lower()}={current:.9e}" for element, current in zip(ELEMENTS, currents)]
    parameters += [f"cap_{element.lower()}={capacitances[element]:.6e}" for element in ELEMENTS]
    columns = ["v(clk)"] + [f"v({name})" for element in ELEMENTS for name in gate_names(element)]
    columns += [f"i(vsense{side}_{element.lower()})" for element in ELEMENTS for side in "pn"]
    lines = ["timing slice of fogs_driver and fogs_switch", f".include {header}", f".include {netlist}",
             ".param " + " ".join(parameters[:19]), ".param " + " ".join(parameters[19:]), f".include {SLICE}", "",
             ".control", "set num_threads=1", f"tran 5p {SLICE_STOP_S:g} 0 {SLICE_STEP_S:g}", "echo slice done",
             "echo slice_dvdd $&dvdd", "set wr_singlescale", "set wr_vecnames",
             "wrdata timing_slice.txt " + " ".join(columns), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_slice(path):
    """Time and the named columns that wrdata wrote with one time scale and a header."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    return data[:, 0], {name.lower(): data[:, index] for index, name in enumerate(names) if index}


def switching(times, output, fall):
    """Levels before and after a fall, the last 50 % crossing and the charge beyond an ideal step there.

    The step is taken at the crossing, so a late or early element shows in its instant and
    not in its charge.
    """
    stop = fall + SETTLED_AFTER_S
    before = model.window_mean(times, output, fall - LEVEL_WINDOW_S, fall)
    after = model.window_mean(times, output, stop - LEVEL_WINDOW_S, stop)
    crossing = model.last_crossing(times, output, (before + after) / 2, fall, stop)
    charge = model.integral(times, output, fall, stop) - before * (crossing - fall) - after * (stop - crossing)
    return before, after, crossing, charge


def slice_timing(times, waves, dvdd, currents, steering):
    """Switching instant, 10 to 90 % edge and glitch charge of every element, as the mean of its two edges.

    The instant runs from the CLK fall at the driver's pin to the 50 % point of the element's
    differential output current, and the glitch charge is the differential charge beyond an
    ideal step at that instant, counted positive into the side that the element switches to.
    An element that steers nothing takes the gate-pair crossing as its instant, the mean edge
    of the others and its charge against no step.
    """
    falls = []
    for _ in range(max(TIMED_FALLS) + 1):
        falls.append(model.crossing(times, waves["v(clk)"], dvdd / 2, falls[-1] + 1e-12 if falls else 0.0, rising=False))
    if falls[-1] + RAILS_AFTER_S > times[-1]:
        raise BenchError(f"the last timed CLK fall at {falls[-1] * 1e9:.3f} ns leaves too little of the transient")

    timing = {}
    for index, element in enumerate(ELEMENTS):
        positive, negative = (waves[f"v({name.lower()})"] for name in gate_names(element))
        output = waves[f"i(vsensep_{element.lower()})"] - waves[f"i(vsensen_{element.lower()})"]
        crossings, instants, edges, charges = [], [], [], []
        for order, fall in enumerate(falls[number] for number in TIMED_FALLS):
            on = order == 0
            for instant, state in ((fall - RAILS_BEFORE_S, not on), (fall + RAILS_AFTER_S, on)):
                low, high = (positive, negative) if state else (negative, positive)
                if np.interp(instant, times, low) > 0.1 * dvdd or np.interp(instant, times, high) < 0.9 * dvdd:
                    raise BenchError(f"the gate pair of {element} is not within 10 % of its rails "
                                     f"at {instant * 1e9:.3f} ns in the timing slice")
            crossings.append(model.crossing(times, positive - negative, 0.0, fall) - fall)
            before, after, crossing, charge = switching(times, output, fall)
            if steering[index]:
                if abs(after - before) < currents[index]:
                    raise BenchError(f"{element} moved its output by {abs(after - before) * 1e6:.3g} uA in the timing slice, "
                                     f"fed with {currents[index] * 1e6:.3g} uA")
                instants.append(crossing - fall)
                edges.append(model.edge_10_90(times, output, fall, fall + SETTLED_AFTER_S))
                charges.append(charge if on else -charge)
            else:
                charges.append(model.integral(times, output - before, fall, fall + SETTLED_AFTER_S) * (1 if on else -1))
        timing[element] = {"gate_delay": float(np.mean(crossings)), "charge": float(np.mean(charges)),
                           "delay": float(np.mean(instants)) if instants else float(np.mean(crossings)),
                           "edge": float(np.mean(edges)) if edges else None}
    measured = [entry["edge"] for entry in timing.values() if entry["edge"] is not None]
    if not measured:
        raise BenchError("no element steers current in the timing slice")
    for entry in timing.values():
        if entry["edge"] is None:
            entry["edge"] = float(np.mean(measured))
    return timing


def transient_deck(header, netlist):
    """fogs_core from the session's netlist, T and B from the bench, PD low."""
    pins = ELEMENTS
    gates = " ".join(f"v(xdut.{name.lower()})" for element in ELEMENTS for name in gate_names(element))
    tstop = len(TRANSIENT_CODES) * PERIOD_S + PERIOD_S / 2 + 0.1e-9
    lines = ["fogs_core step and midscale transitions against the model", f".include {header}", f".include {netlist}",
             f".include {SPICE / 'fogs_core.spice'}", ".csparam dvdd={dvdd}", "",
             "xdut AVDD DVDD 0 IREF CLK 0 " + " ".join(pins) + " IOUTP IOUTN fogs_core", "",
             "va AVDD 0 {vdd}", "vd DVDD 0 {dvdd}", "iref IREF 0 50u",
             "vsensep IOUTP loadp 0", f"rloadp loadp 0 {LOAD_OHMS}", "cloadp loadp 0 2p",
             "vsensen IOUTN loadn 0", f"rloadn loadn 0 {LOAD_OHMS}", "cloadn loadn 0 2p", "",
             "vclk clk_source 0 pulse(0 {dvdd} 0 0.1n 0.1n 2.4n 5n)", "rclk clk_source CLK 50"]
    states = linearity.element_states(np.array(TRANSIENT_CODES))
    for index, pin in enumerate(pins):
        points = [f"0 {{dvdd*{int(states[0, index])}}}"]
        for period in range(1, len(TRANSIENT_CODES)):
            old, new_level = int(states[period - 1, index]), int(states[period, index])
            if old != new_level:
                start = period * PERIOD_S + DATA_DELAY_S
                points.append(f"{start * 1e9:g}n {{dvdd*{old}}} {(start + 0.1e-9) * 1e9:g}n {{dvdd*{new_level}}}")
        lines.append(f"v{pin.lower()} {pin.lower()}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{pin.lower()} {pin.lower()}_source {pin} 50")
    lines += ["", f".save v(CLK) v(loadp) v(loadn) {gates}", "",
              ".control", "set num_threads=1", f"tran 10p {tstop:g} 0 {TRANSIENT_STEP_S:g}", "echo transient done",
              "echo transient_dvdd $&dvdd", "set wr_singlescale", "set wr_vecnames",
              f"wrdata transient.txt v(clk) v(loadp) v(loadn) {gates}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_figures(times, waves, dvdd):
    """Settling and glitch areas of the transistors, each direction, from their own CLK falls.

    Fails when a gate pair is off its rails 0.5 ns before a measured fall or before the end.
    """
    falls = []
    for _ in TRANSIENT_CODES:
        falls.append(model.crossing(times, waves["v(clk)"], dvdd / 2, falls[-1] + 1e-12 if falls else 0.0, rising=False))
    end = falls[-1] + PERIOD_S
    if times[-1] < end:
        raise BenchError(f"the transient ends at {times[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")

    states = linearity.element_states(np.array(TRANSIENT_CODES))
    checks = [(falls[period] - CHECK_BEFORE_S, period - 1) for period in (*SETTLING_PERIODS.values(), *GLITCH_PERIODS.values())]
    checks.append((end - CHECK_BEFORE_S, len(TRANSIENT_CODES) - 1))
    for instant, period in checks:
        for index, element in enumerate(ELEMENTS):
            positive, negative = (np.interp(instant, times, waves[f"v(xdut.{name.lower()})"]) for name in gate_names(element))
            low, high = (positive, negative) if states[period, index] else (negative, positive)
            if low > 0.1 * dvdd or high < 0.9 * dvdd:
                raise BenchError(f"the gate pair of {element} is not within 10 % of its rails at {instant * 1e9:.3f} ns "
                                 f"in the transient of fogs_core")

    difference = waves["v(loadp)"] - waves["v(loadn)"]
    return measure_transitions(times, difference, falls + [end])


def measure_transitions(times, difference, falls):
    """Settling in seconds and glitch areas in V*s of both directions; falls holds one more entry, the end."""
    up, down = SETTLING_PERIODS["up"], SETTLING_PERIODS["down"]
    high = model.window_mean(times, difference, falls[up + 1] - 0.5e-9, falls[up + 1])
    low = model.window_mean(times, difference, falls[down + 1] - 0.5e-9, falls[down + 1])
    expected = 2 * 4e-3 * LOAD_OHMS
    if not abs(high - low - expected) < SPAN_TOLERANCE * expected:
        raise BenchError(f"the full-scale step spans {(high - low) * 1e3:.4g} mV, not {expected * 1e3:.4g} mV within 10 %")
    lsb = (high - low) / 255
    settling = {direction: model.settling_time(times, difference, falls[period], falls[period + 1], lsb)
                for direction, period in SETTLING_PERIODS.items()}
    glitch = {direction: model.glitch_area(times, difference, falls[period], falls[period + 1])
              for direction, period in GLITCH_PERIODS.items()}
    return settling, glitch


def model_figures(folder, header, netlist, elements, codes, sweep, timed, sine, transient):
    """Model parameters on this draw, the model's INL against the sweep's and, if asked, the timing
    slice, the model's spectrum and its step and midscale transition against the transistors'.

    Without the slice every element switches at the fall with no edge and no charge. The
    model's settled currents, and so its INL, do not depend on the timing.
    """
    if (sine or transient) and not timed:
        raise BenchError("the model's spectrum and transient need the timing slice")
    currents, conductances = element_parameters(elements, sweep)
    if timed:
        timing = slice_figures(folder, header, netlist, currents, sweep)
        origin = "delays, edges and glitch charges of every element from the timing slice"
    else:
        timing = {element: {"delay": 0.0, "edge": 0.0, "charge": 0.0} for element in ELEMENTS}
        origin = "no timing slice: zero delays, edges and glitch charges"

    parameters = [model.Element(element, current, conductance, timing[element]["delay"], timing[element]["edge"],
                                timing[element]["charge"])
                  for element, current, conductance in zip(ELEMENTS, currents, conductances)]
    path = folder / "model_parameters.txt"
    model.write_parameters(path, parameters, notes=[
        f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
        "currents and conductances from the element currents of the linearity session", origin])

    ramp = model.run(path, np.asarray(codes).astype(int), folder / "model_ramp")
    print(f"model_inl_error_lsb = {model.inl_error_lsb(codes, ramp.settled, sweep):.4g}")
    if sine:
        sine_codes = linearity.sine_codes(model.SINE_CYCLES, model.SINE_SAMPLES)
        record = model.run(path, sine_codes, folder / "model_sine")
        print(f"model_sfdr_dbc = {model.sfdr_dbc(record.bins):.4g}")
        print(f"model_excess_dbc = {model.excess_dbc(record.bins, sine_codes, record.settled):.4g}")
    if transient:
        compare_transient(folder, header, path)


def slice_figures(folder, header, netlist, currents, sweep):
    """Timing of every element from the slice, fed with this draw's currents, and its figures printed."""
    netlist_text = Path(netlist).read_text()
    if not re.search(r"(?im)^\s*\.subckt\s+fogs_driver\s", netlist_text):
        raise BenchError("the netlist holds no fogs_driver, which the timing slice needs")
    capacitances = line_capacitance(netlist_text)
    nominal = np.array([model.WEIGHTS[element] for element in ELEMENTS]) * (sweep[-1] - sweep[0]) / 510
    steering = currents > STEERING_FLOOR * nominal
    for element in np.array(ELEMENTS)[~steering]:
        print(f"{element} carries no differential current, so the timing slice feeds it its nominal current "
              f"and gives it the mean edge of the others")
    feeds = np.where(steering, currents, nominal)

    log = run_ngspice(folder, slice_deck(header, netlist, feeds, capacitances), name="timing_slice", marker="slice done")
    dvdd = _printed_dvdd(log, "slice")
    times, waves = read_slice(folder / "timing_slice.txt")
    timing = slice_timing(times, waves, dvdd, feeds, steering)
    _write_timing(folder / "timing.csv", timing, capacitances)
    unary = [element for element in ELEMENTS if element.startswith("T")]
    binary = [element for element in ELEMENTS if element.startswith("B")]
    unary_delays = [timing[element]["delay"] for element in unary]
    print(f"unary_delay_ps = {np.mean(unary_delays) * 1e12:.4g}")
    print(f"unary_spread_ps = {(max(unary_delays) - min(unary_delays)) * 1e12:.4g}")
    print(f"binary_offset_ps = {max(abs(timing[element]['delay'] - np.mean(unary_delays)) for element in binary) * 1e12:.4g}")
    print(f"unary_edge_ps = {np.mean([timing[element]['edge'] for element in unary]) * 1e12:.4g}")
    print(f"binary_edge_ps = {max(timing[element]['edge'] for element in binary) * 1e12:.4g}")
    print(f"unary_glitch_fc = {np.mean([timing[element]['charge'] for element in unary]) * 1e15:.4g}")
    print(f"line_capacitance_min_ff = {min(capacitances.values()) * 1e15:.4g}")
    print(f"line_capacitance_max_ff = {max(capacitances.values()) * 1e15:.4g}")
    return timing


def compare_transient(folder, header, parameters):
    log = run_ngspice(folder, transient_deck(header, folder / "gradient.spice"), name="transient", marker="transient done")
    dvdd = _printed_dvdd(log, "transient")
    times, waves = read_slice(folder / "transient.txt")
    settling, glitch = transient_figures(times, waves, dvdd)

    model_times, difference, falls = model.waveform(parameters, np.array(TRANSIENT_CODES), folder / "model_transient")
    model_settling, model_glitch = measure_transitions(model_times, difference, list(falls) + [falls[-1] + PERIOD_S])
    for direction in ("up", "down"):
        print(f"settling_{direction}_ns = {settling[direction] * 1e9:.4g}")
        print(f"model_settling_{direction}_ns = {model_settling[direction] * 1e9:.4g}")
    for direction in ("up", "down"):
        print(f"glitch_{direction}_pvs = {glitch[direction] * 1e12:.4g}")
        print(f"model_glitch_{direction}_pvs = {model_glitch[direction] * 1e12:.4g}")
    print(f"model_settling_error_pct = {model.settling_error_pct(model_settling, settling):.4g}")
    print(f"model_glitch_error_pvs = {model.glitch_error(model_glitch, glitch) * 1e12:.4g}")


def _printed_dvdd(log, name):
    found = re.findall(rf"(?m)^{name}_dvdd (\S+)$", log)
    if len(found) != 1:
        raise BenchError(f"the {name} run did not print its DVDD")
    return float(found[0])


def _write_timing(path, timing, capacitances):
    lines = ["element,line_capacitance_f,gate_delay_s,delay_s,edge_s,glitch_c"]
    for element in ELEMENTS:
        entry = timing[element]
        lines.append(f"{element},{capacitances[element]:.6e},{entry['gate_delay']:.6e},{entry['delay']:.6e},"
                     f"{entry['edge']:.6e},{entry['charge']:.6e}")
    path.write_text("\n".join(lines) + "\n")


def _unit_output_resistance(elements):
    """Smallest output resistance of one unit, in Mohm, from the two output voltages."""
    units = {**{f"T{k}": 16 for k in range(1, 16)}, "B3": 8, "B2": 4, "B1": 2, "B0": 1}
    worst = float("inf")
    for element, count in units.items():
        change = abs(elements[(element, 0.0)][1] - elements[(element, SECOND_OUTPUT_VOLTS)][1])
        worst = min(worst, SECOND_OUTPUT_VOLTS / max(change, 1e-18) * count / 1e6)
    return worst


def _write_elements(path, elements):
    lines = ["element,difference_a,outp_a,outp_second_a"]
    for element in ELEMENTS:
        difference, positive = elements[(element, 0.0)]
        lines.append(f"{element},{difference:.9e},{positive:.9e},{elements[(element, SECOND_OUTPUT_VOLTS)][1]:.9e}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, ValueError) as error:
        print(f"{Path(__file__).name} failed: {error}", file=sys.stderr)
        sys.exit(1)
