import argparse
import glob
import os
import re
import sys
from collections import namedtuple
from itertools import takewhile
from pathlib import Path

import numpy as np

CLASSES = {"sg13_hv_pmos": "hv", "sg13_hv_nmos": "hv", "sg13_lv_pmos": "lv", "sg13_lv_nmos": "lv"}
TOKEN = re.compile(r"""[^\s=]+\s*=\s*(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s=]+)|\S+""")

Device = namedtuple("Device", "path model kind drain gate source bulk")
Worst = namedtuple("Worst", "volts device terminal index")


class OxideError(Exception):
    pass


# netlist

def _read(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise OxideError(f"cannot read {path}: {error.strerror}")


def _statements(path, title=True, seen=()):
    joined = []
    for number, line in enumerate(_read(path).decode("latin-1").splitlines(), start=1):
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if (title and number == 1) or not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([f"{path}:{number}", line])

    control = False
    for place, text in joined:
        words = text.split(None, 1)
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif keyword == ".end" and not control:
            return
        elif keyword in (".include", ".inc") and not control:
            # ngspice looks beside the including file first, then in the working folder
            name = os.path.expandvars(words[-1].strip().strip("'\"")) if len(words) > 1 else ""
            included = next((file for file in (Path(path).parent / name, Path(name)) if name and file.is_file()), None)
            if included is None:
                raise OxideError(f"{place}: cannot find include file {name}")
            if included.resolve() in seen:
                raise OxideError(f"{place}: {included} includes itself")
            yield from _statements(included, False, seen + (included.resolve(),))
        elif not control:
            yield place, text


def _netlist(deck_path):
    top, subckts, shared = [], {}, {"0", "gnd"}
    bodies = [top]
    for place, text in _statements(deck_path):
        tokens = TOKEN.findall(text.lower())
        if tokens[0] == ".subckt" and len(tokens) > 1:
            ports = list(takewhile(lambda token: "=" not in token and token != "params:", tokens[2:]))
            bodies.append([])
            # the first definition holds, as in ngspice
            subckts.setdefault(tokens[1], (ports, bodies[-1]))
        elif tokens[0] == ".ends":
            if len(bodies) == 1:
                raise OxideError(f"{place}: .ends without .subckt")
            bodies.pop()
        elif tokens[0] == ".global":
            shared.update(tokens[1:])
        elif tokens[0].startswith("x"):
            bodies[-1].append((place, tokens))
    if len(bodies) > 1:
        raise OxideError(f"{deck_path}: .subckt without .ends")
    return top, subckts, shared


def devices(deck_path, blocks):
    if isinstance(blocks, str):
        blocks = blocks.split(",")
    wanted = {block.strip().lower() for block in blocks if block.strip()}
    top, subckts, shared = _netlist(deck_path)
    if not wanted:
        raise OxideError("no block named")
    unknown = sorted(wanted - set(subckts))
    if unknown:
        raise OxideError(f"block {unknown[0]} is not defined in {deck_path}")
    found, reached = [], set()

    def walk(body, prefix, ports, inside, stack):
        for place, tokens in body:
            count = next((index for index, token in enumerate(tokens) if "=" in token or token == "params:"), len(tokens))
            if count < 3 or any("=" not in token for token in tokens[count + 1:]):
                raise OxideError(f"{place}: cannot read instance {tokens[0]}")
            model = tokens[count - 1]
            nets = ["0" if node == "gnd" else node if node in shared else ports.get(node, prefix + node)
                    for node in tokens[1:count - 1]]
            if model in CLASSES:
                if len(nets) != 4:
                    raise OxideError(f"{place}: {tokens[0]} has {len(nets)} terminals, {model} takes d g s b")
                if inside:
                    found.append(Device(prefix + tokens[0], model, CLASSES[model], *nets))
            elif model in subckts:
                formal, inner = subckts[model]
                if len(formal) != len(nets) or model in stack:
                    raise OxideError(f"{place}: {tokens[0]} does not fit subcircuit {model}")
                reached.add(model)
                walk(inner, prefix + tokens[0] + ".", dict(zip(formal, nets)), inside or model in wanted, stack + (model,))

    walk(top, "", {}, False, ())
    unused = sorted(wanted - reached)
    if unused:
        raise OxideError(f"block {unused[0]} is never instantiated in {deck_path}")
    if not found:
        raise OxideError(f"no hv or lv device below {', '.join(sorted(wanted))}")
    return found


def nodes(deck_path, blocks):
    return sorted({node for device in devices(deck_path, blocks)
                   for node in (device.drain, device.gate, device.source)} - {"0"})


# raw files

def _vector_name(name):
    match = re.fullmatch(r"v\(([^()]+)\)", name.lower())
    return match.group(1) if match else name.lower()


def read_raw(path):
    data = _read(path)
    if not data.startswith(b"Title:"):
        raise OxideError(f"{path}: not an ngspice raw file")

    header, names, at = {}, None, 0
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise OxideError(f"{path}: truncated in its header")
        line, at = data[at:end].decode("latin-1").strip(), end + 1
        if line in ("Binary:", "Values:"):
            break
        if names is not None:
            names.append(line.split())
        elif line == "Variables:":
            names = []
        else:
            header[line.partition(":")[0]] = line.partition(":")[2].strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise OxideError(f"{path}: garbled header")
    if count < 1 or names is None or [fields[:1] for fields in names] != [[str(index)] for index in range(count)]:
        raise OxideError(f"{path}: garbled variable list")
    if points < 1:
        raise OxideError(f"{path}: no points")

    # appended plots (set appendwrite) are refused rather than dropped
    if line == "Binary:":
        size = points * count * 8
        if len(data) - at != size:
            problem = "holds more than one plot" if data[at + size:].startswith(b"Title:") else "is truncated or garbled"
            raise OxideError(f"{path}: {problem}, {len(data) - at} data bytes for {size}")
        values = np.frombuffer(data, "<f8", points * count, at).reshape(points, count)
    else:
        fields = data[at:].split()
        if len(fields) != points * (count + 1):
            raise OxideError(f"{path}: is truncated or garbled, {len(fields)} values for {points * (count + 1)}")
        try:
            table = np.array(fields, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise OxideError(f"{path}: garbled values")
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise OxideError(f"{path}: garbled point numbers")
        values = table[:, 1:]

    waves = {}
    for index, fields in enumerate(names):
        if len(fields) < 2 or not np.all(np.isfinite(values[:, index])):
            raise OxideError(f"{path}: garbled or NaN vector {' '.join(fields)}")
        waves[_vector_name(fields[1])] = values[:, index].copy()
    return waves


# measurement

def stress(devices, waves, mask=None):
    length = len(next(iter(waves.values())))
    if mask is not None and len(mask) != length:
        raise OxideError(f"mask of {len(mask)} points for data of {length}")
    points = np.arange(length) if mask is None else np.flatnonzero(mask)

    def wave(node, device):
        if node == "0":
            return np.zeros(len(points))
        if node not in waves:
            raise OxideError(f"{device.path}: node {node} is not in the data")
        return waves[node][points]

    worst = {}
    for device in devices:
        gate = wave(device.gate, device)
        for terminal, node in (("drain", device.drain), ("source", device.source)):
            across = np.abs(gate - wave(node, device))
            at = int(np.argmax(across)) if len(points) else None
            best = worst.get(device.kind)
            if at is not None and (best is None or across[at] > best.volts):
                worst[device.kind] = Worst(float(across[at]), device, terminal, int(points[at]))
    return worst


def report(found, files, state=None, prefix="", folder="."):
    labels = state[1] if state else [""]
    best = {}
    for file in files:
        waves = read_raw(file)
        masks = {"": None}
        if state:
            if state[0] not in waves:
                raise OxideError(f"{file}: no state vector {state[0]}")
            values = waves[state[0]]
            if np.any((values != np.rint(values)) | (values < 0) | (values >= len(labels))):
                raise OxideError(f"{file}: state {state[0]} takes values other than 0 to {len(labels) - 1}")
            masks = {label: values == number for number, label in enumerate(labels)}
        for label, mask in masks.items():
            for kind, worst in stress(found, waves, mask).items():
                if (kind, label) not in best or worst.volts > best[kind, label][0].volts:
                    best[kind, label] = (worst, waves, os.path.relpath(file, folder))

    lines = []
    for kind in sorted({device.kind for device in found}):
        for label in labels:
            if (kind, label) not in best:
                raise OxideError(f"no point in state {label}")
            worst, waves, name = best[kind, label]
            where = f"time {waves['time'][worst.index]:.6g} s" if "time" in waves else f"point {worst.index}"
            figure = f"{prefix.rstrip('_') + '_' if prefix else ''}{kind}_gate{'_' + label if label else ''}_v"
            lines.append(f"{figure} = {worst.volts:.4g}")
            device, terminal = worst.device, worst.terminal
            lines.append(f"{figure} comes from {device.path} ({device.model}), gate {device.gate} to {terminal} "
                         f"{getattr(device, terminal)}, {worst.volts:.4g} V at {where} in {name}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogs.oxide",
                                     description="largest gate-to-diffusion voltage of the hv and lv devices in named blocks")
    parser.add_argument("command", nargs="?", choices=("stress", "nodes"), default="stress")
    parser.add_argument("--blocks", required=True, help="comma-separated subcircuit names")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--raw", action="append", default=[], help="raw file or pattern, may repeat")
    parser.add_argument("--state", help="VECTOR=NAME0,NAME1,... naming the values of a state vector")
    parser.add_argument("--prefix", default="")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        if options.command == "nodes":
            lines = nodes(folder / options.deck, options.blocks)
        else:
            found = devices(folder / options.deck, options.blocks)
            if not options.raw:
                raise OxideError("no raw file given")
            files = []
            for pattern in options.raw:
                matches = sorted(glob.glob(str(folder / pattern)))
                if not matches:
                    raise OxideError(f"no raw file matches '{pattern}'")
                files += [match for match in matches if match not in files]
            state = None
            if options.state:
                vector, _, labels = options.state.partition("=")
                state = _vector_name(vector), labels.split(",")
                if not re.fullmatch(r"[^=\s]+=\w+(,\w+)*", options.state) or len(set(state[1])) < len(state[1]):
                    raise OxideError(f"--state {options.state}: expected VECTOR=NAME0,NAME1,...")
            lines = report(found, files, state, options.prefix, folder)
    except OxideError as error:
        print(f"oxide: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
