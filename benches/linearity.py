"""Static linearity of bias, array and switches in one ngspice session.

Runs from the project root as a signoff command bench. One circuit instance,
so one mismatch draw, gives the element currents at two output voltages, the
256-code DC sweep in the optimized order and, without mismatch, the sweep in
row-column order. The threshold gradient is applied to a copy of the netlist.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fogs import gradient, linearity, sequence  # noqa: E402

UNIT_WIDTH_UM = 3.88
# pull-up resistance of each driver at typical, the larger of its two
DRIVER_OHMS = {**{f"T{k}": 3790 for k in range(1, 16)}, "B3": 5630, "B2": 6810, "B1": 7580, "B0": 7900}
LOAD_OHMS = 75
SECOND_OUTPUT_VOLTS = 0.3
SENSITIVITY_MV = 10.0
SENSITIVITY_TOLERANCE = 0.005
SELF_CHECK = 1e-4
PROBE_ELEMENT = 1

ELEMENTS = [f"T{k}" for k in range(1, 16)] + [f"B{bit}" for bit in range(4)]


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


def deck_text(header, netlist, rowcol_levels, probe_sources):
    unary = " ".join(f"IU{k}" for k in range(1, 16)) + " IB0 IB1 IB2 IB3"
    gp = " ".join(gate_names(element)[0] for element in ELEMENTS)
    gn = " ".join(gate_names(element)[1] for element in ELEMENTS)
    lines = ["linearity of bias, array and switches", f".include {header}", f".include {netlist}", ".option reltol=1e-6",
             "", "xbias AVDD 0 IREF VBP VBC fogs_bias", f"xarray AVDD VBP VBC {unary} fogs_array",
             f"xswitch {unary}", f"+ {gp}", f"+ {gn}", "+ IOUTP IOUTN fogs_switch", "",
             "va AVDD 0 {vdd}", "iref IREF 0 50u", "vcode code 0 0", "vsolo solo 0 0", "vorder order 0 0", "",
             f"vsensep IOUTP loadp 0", f"rloadp loadp offp {LOAD_OHMS}", "voffp offp 0 0",
             f"vsensen IOUTN loadn 0", f"rloadn loadn offn {LOAD_OHMS}", "voffn offn 0 0", ""]
    for element in ELEMENTS:
        positive, negative = gate_names(element)
        condition = element_condition(element, rowcol_levels)
        lines.append(f"b{positive.lower()} {positive.lower()}_drive 0 v={{dvdd}}*(1-{condition})")
        lines.append(f"r{positive.lower()} {positive.lower()}_drive {positive} {DRIVER_OHMS[element]}")
        lines.append(f"b{negative.lower()} {negative.lower()}_drive 0 v={{dvdd}}*{condition}")
        lines.append(f"r{negative.lower()} {negative.lower()}_drive {negative} {DRIVER_OHMS[element]}")

    # each op opens a new plot, so the loops are written out
    lines += ["", ".control", "set num_threads=1", "op", "echo converged",
              "let source_margin = v(avdd) - v(xarray.q01pp) - @n.xarray.xcs01pp.nsg13_hv_pmos[vdss]",
              "let cascode_margin = v(xarray.q01pp) - v(iu1) - @n.xarray.xcc01pp.nsg13_hv_pmos[vdss]",
              "print source_margin cascode_margin"]
    for offset in (0, SECOND_OUTPUT_VOLTS):
        lines.append(f"alter voffp dc={offset}")
        for index in range(1, len(ELEMENTS) + 1):
            lines += [f"alter vsolo dc={index}", "op", "let difference = i(vsensep) - i(vsensen)", "let positive = i(vsensep)",
                      f"echo element {index} {offset}", "print difference positive"]
    lines += ["alter voffp dc=0", "alter vsolo dc=0"]
    lines += ["dc vcode 0 255 1", "let difference = i(vsensep) - i(vsensen)", "wrdata sweep_optimized.txt difference",
              "alter vorder dc=1", "dc vcode 0 255 1", "let difference = i(vsensep) - i(vsensen)",
              "wrdata sweep_rowcol.txt difference", "alter vorder dc=0"]

    # 10 mV more on every quarter-cell of one unary source
    lines.append(f"alter vsolo dc={PROBE_ELEMENT}")
    lines += ["op", "let positive = i(vsensep)", "echo probe before", "print positive"]
    devices = [f"@n.xarray.{name[len('vdvt_'):]}.nsg13_hv_pmos" for name, _ in probe_sources]
    lines.append("let conductance = " + " + ".join(f"{device}[gm]" for device in devices))
    lines.append("let current = " + " + ".join(f"{device}[ids]" for device in devices))
    lines += [f"let expected = conductance*{SENSITIVITY_MV / 1000:g}/current", "echo probe expected", "print expected"]
    for name, volts in probe_sources:
        lines.append(f"alter v.xarray.{name} dc={volts + SENSITIVITY_MV / 1000:.9g}")
    lines += ["op", "let positive = i(vsensep)", "echo probe after", "print positive"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck):
    path = folder / "linearity.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "linearity.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector", line, re.I)]
    if done.returncode or problems or "converged" not in log:
        raise BenchError(f"ngspice failed in {folder}/linearity.log: {(problems or ['exit code %d' % done.returncode])[0]}")
    return log


def parse_elements(log):
    currents = {}
    pattern = r"(?m)^element (\d+) (\S+)\s+difference = (\S+)\s+positive = (\S+)$"
    for index, offset, difference, positive in re.findall(pattern, log):
        currents[(ELEMENTS[int(index) - 1], float(offset))] = (float(difference), float(positive))
    if len(currents) != 2 * len(ELEMENTS):
        raise BenchError(f"{len(currents)} element currents in the log, not {2 * len(ELEMENTS)}")
    return currents


def parse_margins(log):
    found = dict(re.findall(r"(?m)^(source_margin|cascode_margin) = (\S+)$", log))
    if set(found) != {"source_margin", "cascode_margin"}:
        raise BenchError("the saturation margins were not printed")
    return float(found["source_margin"]), float(found["cascode_margin"])


def parse_probe(log):
    found = dict(re.findall(r"(?m)^probe (before|after|expected)\s+(?:positive|expected) = (\S+)$", log))
    if set(found) != {"before", "after", "expected"}:
        raise BenchError("the 10 mV probe did not print both currents and the expected change")
    return float(found["before"]), float(found["after"]), float(found["expected"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    # the active-grid dummy has its gate at AVDD, so it takes no shift
    table = [device for device in sequence.load_table(ROOT / "fogs/sequence_table.csv") if device.element != "D"]

    # gradient on a copy of the netlist
    text, shifts = gradient.apply_with_report(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), table,
                                              sequence.threshold_shift_mv, unit_width_um=UNIT_WIDTH_UM)
    (folder / "gradient.spice").write_text(text)
    (folder / "gradient.txt").write_text("\n".join(gradient.report_lines(shifts)) + "\n")
    probe_net = f"q{PROBE_ELEMENT:02d}"
    probe_sources = [(f"vdvt_{instance}".lower(), shift.dvt_mv / 1000)
                     for shift in shifts if shift.net.lower().startswith(probe_net) for instance in shift.instances]
    if len(probe_sources) != 4:
        raise BenchError(f"{len(probe_sources)} gradient sources on unary source {PROBE_ELEMENT}, not 4")

    levels = {element: level for level, element in sequence.rowcol_permutation(4).items()}
    log = run_ngspice(folder, deck_text(header, folder / "gradient.spice", levels, probe_sources))

    # sweeps and element currents
    codes, optimized = linearity.read_sweep(folder / "sweep_optimized.txt")
    inl, dnl = linearity.inl_dnl(codes, optimized, count=256)
    elements = parse_elements(log)
    check = same_draw_error(elements, dict(zip(codes, optimized)))
    before, after, expected = parse_probe(log)
    sensitivity = (before - after) / before

    print(f"inl_lsb = {max(abs(value) for value in inl):.6g}")
    print(f"dnl_lsb = {max(abs(value) for value in dnl):.6g}")
    if not mismatch:
        codes, rowcol = linearity.read_sweep(folder / "sweep_rowcol.txt")
        rowcol_inl, _ = linearity.inl_dnl(codes, rowcol, count=256)
        print(f"inl_rowcol_lsb = {max(abs(value) for value in rowcol_inl):.6g}")
    print(f"span_ma = {(optimized[-1] - optimized[0]) * 1e3:.6g}")
    print(f"element_check = {check:.3g}")
    print(f"sensitivity_10mv_pct = {sensitivity * 100:.4g}")
    print(f"sensitivity_expected_pct = {expected * 100:.4g}")
    print(f"sensitivity_error_pct = {(sensitivity - expected) * 100:.4g}")
    source_margin, cascode_margin = parse_margins(log)
    print(f"source_margin_v = {source_margin:.4g}")
    print(f"cascode_margin_v = {cascode_margin:.4g}")
    print(f"unit_output_mohm = {_unit_output_resistance(elements):.4g}")
    _write_elements(folder / "elements.csv", elements)

    if check > SELF_CHECK:
        raise BenchError(f"element currents measured alone and in the sweep differ by {check:.3g} of themselves")
    if abs(sensitivity - expected) > SENSITIVITY_TOLERANCE:
        raise BenchError(f"10 mV on one source moved it by {sensitivity * 100:.3g} %, "
                         f"not the {expected * 100:.3g} % of its gm/Id within 0.5 %")


def same_draw_error(elements, sweep):
    """Largest relative difference between an element alone and the same state in the sweep."""
    same_state = {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "T1": 16}
    worst = 0.0
    for element, code in same_state.items():
        alone = elements[(element, 0.0)][0] - sweep[0]
        swept = sweep[code] - sweep[0]
        worst = max(worst, abs(alone - swept) / abs(swept))
    return worst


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
    except (BenchError, ValueError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
