import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/fogs_encoder/base"
CORNERS = ("slow", "fast")
OUTPUTS = [f"T[{k}]" for k in range(1, 16)] + [f"B[{bit}]" for bit in range(4)]

# the driver's master latch closes 2.5 ns after the rising edge, less its 0.2 ns set-up,
# and its slave latch closes at the rising edge and holds for 0.15 ns
REQUIRED_NS = 2.3
HOLD_NS = 0.15
REQUIRED_TOLERANCE_NS = 0.001

# DVDD of each corner's Liberty, to turn power into supply current
DVDD = {"slow": 1.08, "fast": 1.32}
MODES = ("active", "powerdown")


class FlowError(ValueError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(report):
    """Violations listed in the detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(_read(report).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not (re.match(r"\s+srcs:", line) or re.match(r"\s+bbox = .* on Layer \S+$", line)):
            raise FlowError(f"{report}:{number}: unparsed line {line!r}")
    return count


def route_metrics(path):
    """DRC errors and antenna-violating nets that the routing step recorded."""
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    figures = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} missing or not a count")
        figures[key] = value
    return figures["detailedroute__route__drc_errors"], figures["detailedroute__antenna__violating__nets"]


def read_timing(path):
    """Slacks in ns, output setup and hold requirements and driver chains from the flow's timing script."""
    slacks, required, holds, chains = {}, {}, {}, {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        fields = line.split()
        if fields and fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "slack" and len(fields) == 4 and fields[1] in CORNERS and fields[2] in ("setup", "hold"):
                slacks[fields[1], fields[2]] = float(fields[3]) * 1e9
            elif fields[0] in ("required", "hold") and len(fields) == 6 and fields[1] in CORNERS:
                table = required if fields[0] == "required" else holds
                table.setdefault((fields[1], fields[2]), []).append(
                    (float(fields[3]) * 1e9, fields[4], float(fields[5]) * 1e9))
            elif fields[0] == "chain" and len(fields) >= 3:
                chains[fields[1]] = [tuple(item.split(":")) for item in fields[2:]]
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise FlowError(f"{path}:{number}: unparsed line {line!r}") from None
        if fields[0] == "chain" and any(len(item) != 2 for item in chains[fields[1]]):
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
    return slacks, required, holds, chains


def check_slacks(slacks):
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    for (corner, check), value in slacks.items():
        # an empty path group comes back as a huge number
        if abs(value) > 1e3:
            raise FlowError(f"{check} slack at {corner} is {value:g} ns, no path was timed")


def _check_outputs(ends_by_port, check, time_ns, edge, edge_name):
    worst = {}
    for corner in CORNERS:
        for port in OUTPUTS:
            ends = ends_by_port.get((corner, port))
            if not ends:
                raise FlowError(f"{port} has no {check} check at {corner}")
            for required_ns, required_edge, slack_ns in ends:
                if required_edge != edge or abs(required_ns - time_ns) > REQUIRED_TOLERANCE_NS:
                    raise FlowError(f"{port} at {corner} has its {check} requirement at {required_ns:.3f} ns on edge "
                                    f"{required_edge}, not {time_ns} ns on the {edge_name} edge")
                if corner not in worst or slack_ns < worst[corner][0]:
                    worst[corner] = (slack_ns, port)
    return worst


def check_required(required):
    """Every output must be timed against the falling edge, 2.3 ns after the rising one.

    Returns the worst output setup slack of each corner, with its port.
    """
    return _check_outputs(required, "setup", REQUIRED_NS, "v", "falling")


def check_holds(holds):
    """Every output must hold until 0.15 ns after the rising edge that launched it.

    Returns the worst output hold slack of each corner, with its port.
    """
    return _check_outputs(holds, "hold", HOLD_NS, "^", "rising")


def check_chains(chains):
    """Every output must leave through its own kept gate, behind identical buffers."""
    shapes = set()
    for port in OUTPUTS:
        chain = chains.get(port)
        if not chain:
            raise FlowError(f"no driver found for {port}")
        match = re.fullmatch(r"([TB])\[(\d+)\]", port)
        group = "unary" if match[1] == "T" else "binary"
        # odb escapes the brackets of a kept module's instance name
        gate, master = chain[-1][0].replace("\\", ""), chain[-1][1]
        if not gate.startswith(f"{group}[{match[2]}].gate/"):
            raise FlowError(f"{port} is driven through {gate} ({master}), not its own gate {group}[{match[2]}].gate")
        shapes.add(tuple(cell for _, cell in chain))
    if len(shapes) != 1:
        raise FlowError(f"the outputs are driven through different cells: {sorted(shapes)}")
    return shapes.pop()


def design_size(path):
    """Standard cells (fill excluded) and their area in um2 from the final report."""
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    count = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__instance__area__stdcell")
    if not isinstance(count, int) or not isinstance(area, (int, float)):
        raise FlowError(f"{path}: no cell count or area")
    return count, area


def read_power(path):
    """Annotated pin counts and power in watts (internal, switching, leakage, total) by mode and corner."""
    annotated, power = {}, {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        fields = line.split()
        if fields and fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "annotated" and len(fields) == 4 and fields[1] in MODES \
                    and fields[2] in ("vcd", "unannotated"):
                annotated[fields[1], fields[2]] = int(fields[3])
            elif fields[0] == "power" and len(fields) == 7 and fields[1] in MODES and fields[2] in CORNERS:
                power[fields[1], fields[2]] = tuple(float(value) for value in fields[3:])
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise FlowError(f"{path}:{number}: unparsed line {line!r}") from None
    return annotated, power


def check_power(annotated, power):
    """Every pin must have its activity from the simulation, and every figure must add up.

    Returns the total power in watts by mode and corner.
    """
    totals = {}
    for mode in MODES:
        if annotated.get((mode, "vcd"), 0) <= 0:
            raise FlowError(f"no pin took its activity from the {mode} simulation")
        if annotated.get((mode, "unannotated")) != 0:
            raise FlowError(f"{annotated.get((mode, 'unannotated'), 'an unknown number of')} pins have no "
                            f"activity from the {mode} simulation")
        for corner in CORNERS:
            if (mode, corner) not in power:
                raise FlowError(f"no {mode} power at {corner}")
            *parts, total = power[mode, corner]
            if any(not math.isfinite(value) or value < 0 for value in power[mode, corner]) \
                    or abs(sum(parts) - total) > 1e-6 * max(total, 1e-12) or total <= 0:
                raise FlowError(f"{mode} power at {corner} is {power[mode, corner]}, not a sum of three parts")
            totals[mode, corner] = total
    return totals


def figures(work):
    work = Path(work)
    drc_listed = route_violations(work / "reports" / DESIGN / "5_route_drc.rpt")
    drc_errors, antenna_nets = route_metrics(work / "logs" / DESIGN / "5_2_route.json")
    if drc_listed != drc_errors:
        raise FlowError(f"the router's report lists {drc_listed} violations and its metrics {drc_errors}")
    slacks, required, holds, chains = read_timing(work / "timing.txt")
    check_slacks(slacks)
    outputs = check_required(required)
    output_holds = check_holds(holds)
    cells = check_chains(chains)
    size = design_size(work / "logs" / DESIGN / "6_report.json")
    power = check_power(*read_power(work / "power.txt"))
    # the outputs' hold check is one path group among the others, so it is counted in
    # the worst hold slack; taking both guards against a report that left it out
    hold = min(min(slacks[corner, "hold"], output_holds[corner][0]) for corner in CORNERS)
    return {
        "violations": drc_errors + antenna_nets,
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": hold,
        "encoder_power_mw": max(power["active", corner] for corner in CORNERS) * 1e3,
        "encoder_powerdown_ua": max(power["powerdown", corner] / DVDD[corner] for corner in CORNERS) * 1e6,
    }, slacks, (outputs, output_holds), cells, size, power


def main():
    parser = argparse.ArgumentParser(description="read the encoder flow's reports and print its figures")
    parser.add_argument("work", help="the flow's WORK_HOME")
    arguments = parser.parse_args()
    try:
        results, slacks, (outputs, output_holds), cells, (count, area), power = figures(arguments.work)
    except FlowError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for (corner, check), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.4f} ns", file=sys.stderr)
    for corner, (value, port) in outputs.items():
        print(f"worst output setup slack at {corner}: {value:.4f} ns at {port}", file=sys.stderr)
    for corner, (value, port) in output_holds.items():
        print(f"worst output hold slack at {corner}: {value:.4f} ns at {port}", file=sys.stderr)
    for (mode, corner), value in sorted(power.items()):
        print(f"{mode} power at {corner}: {value * 1e6:.3f} uW, {value / DVDD[corner] * 1e6:.3f} uA "
              f"from {DVDD[corner]} V", file=sys.stderr)
    print(f"{count} cells, {area:.1f} um2, fill excluded", file=sys.stderr)
    print(f"every output leaves through its own gate: {' -> '.join(reversed(cells))}", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
