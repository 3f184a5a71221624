import os
import re
from dataclasses import dataclass, field

from fogs.sequence import load_table

MODEL = "sg13_hv_pmos"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


@dataclass
class NetShift:
    net: str
    dvt_mv: float
    width_um: float = 0.0
    instances: list = field(default_factory=list)
    sources: list = field(default_factory=list)


@dataclass
class Statement:
    lines: list
    text: str


def spice_number(text):
    match = NUMBER.match(text.strip().strip("'\"{}"))
    if not match:
        raise ValueError(f"cannot read '{text}' as a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def _strip_comment(line):
    return re.split(r"\s[$;]", line, maxsplit=1)[0]


def statements(lines):
    """Logical statements with their physical line numbers, comments dropped."""
    result = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise ValueError(f"line {number + 1}: continuation without a statement")
            result[-1].lines.append(number)
            result[-1].text += " " + _strip_comment(stripped[1:])
            continue
        result.append(Statement([number], _strip_comment(stripped)))
    return result


def _subckt_body(found, subckt):
    body = []
    depth = 0
    inside = False
    for statement in found:
        tokens = statement.text.split()
        keyword = tokens[0].lower()
        if not inside:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
                inside = True
            continue
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return body
            depth -= 1
        elif depth == 0:
            body.append(statement)
    if inside:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    raise ValueError(f"subcircuit {subckt} not found")


def _device(statement):
    """Name, nodes, parameters and tokens of an sg13_hv_pmos X or M line, or None."""
    text = re.sub(r"\s*=\s*", "=", statement.text)
    tokens = text.split()
    if tokens[0][0].lower() not in "xm":
        return None
    positional = tokens[1:6]
    if len(positional) != 5 or any("=" in token for token in positional) or positional[4].lower() != MODEL:
        return None
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise ValueError(f"{tokens[0]}: unexpected '{token}' among the parameters")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    return tokens[0], positional[:4], parameters, tokens


def _node_name(instance, taken):
    name = "dvt_" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
    candidate = name
    index = 1
    while candidate.lower() in taken:
        candidate = f"{name}_{index}"
        index += 1
    taken.add(candidate.lower())
    return candidate


def _devices(netlist_text, subckt):
    """Physical lines and the (statement, name, nodes, parameters, tokens) of every sg13_hv_pmos in the subcircuit."""
    lines = netlist_text.splitlines()
    found = []
    for statement in _subckt_body(statements(lines), subckt):
        device = _device(statement)
        if device is not None:
            found.append((statement, *device))
    return lines, found


def _other_diffusion(nodes, net):
    """The diffusion opposite the one on net, in either drain-source order, or None."""
    drain, source = nodes[0].lower(), nodes[2].lower()
    if drain == net.lower():
        return source
    if source == net.lower():
        return drain
    return None


def find(netlist_text, gate_net, first, second, subckt="fogs_array"):
    """Instances with the gate on gate_net and the diffusions on first and second, in netlist order."""
    _, devices = _devices(netlist_text, subckt)
    return [name for _, name, nodes, _, _ in devices
            if nodes[1].lower() == gate_net.lower() and _other_diffusion(nodes, first) == second.lower()]


def unit_width_um(netlist_text, table, gate_net="VBP", supply_net="AVDD", subckt="fogs_array"):
    """Source width of one unit, which must be the same for every table net."""
    _, devices = _devices(netlist_text, subckt)
    totals = {}
    for _, name, nodes, parameters, _ in devices:
        net = _other_diffusion(nodes, supply_net)
        if nodes[1].lower() == gate_net.lower() and net is not None:
            totals[net] = totals.get(net, 0.0) + _width_um(name, parameters)

    widths = {}
    for device in table:
        if device.net.lower() not in totals:
            raise ValueError(f"no current-source device found for table net {device.net}")
        widths[device.net] = totals[device.net.lower()] / device.units
    first, width = next(iter(widths.items()))
    for net, other in widths.items():
        if abs(other - width) > 1e-6 * width:
            raise ValueError(f"table net {net}: {other:.6g} um a unit, but {width:.6g} um on {first}")
    return width


def _width_um(instance, parameters):
    if "w" not in parameters:
        raise ValueError(f"{instance}: no width given")
    return spice_number(parameters["w"]) * spice_number(parameters.get("m", "1")) * 1e6


def apply_with_report(
    netlist_text, table, dvt_mv, gate_net="VBP", supply_net="AVDD", unit_width_um=None, subckt="fogs_array"
):
    if unit_width_um is None:
        raise ValueError("unit_width_um must be given")
    if isinstance(table, (str, os.PathLike)):
        table = load_table(table)

    shifts = {device.net.lower(): NetShift(device.net, float(dvt_mv(device.x, device.y))) for device in table}
    expected = {device.net.lower(): device.units * unit_width_um for device in table}
    gate = gate_net.lower()
    supply = supply_net.lower()

    lines, devices = _devices(netlist_text, subckt)
    replacements = {}
    taken = set()

    for statement, instance, nodes, parameters, tokens in devices:
        gate_node = nodes[1]
        if gate_node.lower() != gate:
            continue
        other = _other_diffusion(nodes, supply)
        if other is None or other == supply:
            continue
        if other not in shifts:
            raise ValueError(f"{instance}: gate on {gate_net} and diffusion on {supply_net}, but {other} is not a table net")

        shift = shifts[other]
        shift.width_um += _width_um(instance, parameters)
        shift.instances.append(instance)

        # the gate sits dVT above VBP, which the PMOS sees as a larger |VT|
        node = _node_name(instance, taken)
        tokens[2] = node
        shift.sources.append(f"v{node}")
        source_line = f"v{node} {node} {gate_node} {shift.dvt_mv / 1000.0:.9g}"
        replacements[statement.lines[0]] = [" ".join(tokens), source_line]
        for number in statement.lines[1:]:
            replacements[number] = []

    # checks against the table
    for net, shift in shifts.items():
        if not shift.instances:
            raise ValueError(f"no current-source device found for table net {shift.net}")
        if abs(shift.width_um - expected[net]) > 1e-6 * expected[net]:
            raise ValueError(
                f"table net {shift.net}: devices add up to {shift.width_um:.6g} um, expected {expected[net]:.6g} um"
            )

    output = []
    for number, line in enumerate(lines):
        output.extend(replacements.get(number, [line]))
    text = "\n".join(output) + ("\n" if netlist_text.endswith("\n") else "")
    return text, list(shifts.values())


def apply(netlist_text, table, dvt_mv, gate_net="VBP", supply_net="AVDD", unit_width_um=None, subckt="fogs_array"):
    text, _ = apply_with_report(netlist_text, table, dvt_mv, gate_net, supply_net, unit_width_um, subckt)
    return text


def report_lines(shifts):
    lines = ["net devices width_um dvt_mv"]
    for shift in shifts:
        lines.append(f"{shift.net} {len(shift.instances)} {shift.width_um:.6g} {shift.dvt_mv:.6g}")
    return lines
