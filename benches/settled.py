import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fogs import oxide  # noqa: E402

BLOCKS = ["fogs_bias", "fogs_array", "fogs_switch"]
ELEMENTS = [f"iu{k}" for k in range(1, 16)] + [f"ib{bit}" for bit in range(4)]
AGREEMENT_V = 0.01
START_TEMPERATURE = 27.0

# name: (DVDD on, PD high)
STATES = {"running": (1, 0), "powerdown": (1, 1), "absent": (0, 0)}
STARTS = ("low", "high")

# the bench's copy of the cascode-gate diode of fogs_bias, whose current it reports in power-down
DIODE = "w=2.8u l=2u"


class BenchError(RuntimeError):
    pass


def deck_text(header, netlist, temperature, start):
    switch_gates = " ".join(f"gp{name}" for name in range(1, 16)) + " gpb0 gpb1 gpb2 gpb3"
    switch_gates += " " + " ".join(f"gn{name}" for name in range(1, 16)) + " gnb0 gnb1 gnb2 gnb3"
    lines = [
        "fogs settled state: bias, array and switches running, in power-down and without DVDD",
        f".include {header}",
        f".include {netlist}",
        ".param dvdd_on=1 pd_high=0",
        "",
        "* supplies, PD and the outside reference sink",
        "va avdd 0 {vdd}",
        "vd dvdd 0 {dvdd*dvdd_on}",
        "vpd pd 0 {dvdd*pd_high}",
        "ii 0 nsink 50u",
        "xsinkd nsink nsink 0 0 sg13_hv_nmos w=10u l=4u",
        "xsink iref nsink 0 0 sg13_hv_nmos w=10u l=4u",
        "",
        "xbias avdd dvdd 0 iref pd vbp vbc fogs_bias",
        "xarray avdd vbp vbc " + " ".join(ELEMENTS) + " fogs_array",
        "xswitch dvdd " + " ".join(ELEMENTS) + f" {switch_gates} ioutp ioutn fogs_switch",
        "",
        "* code 255 through the driver's output resistance, every gate at 0 V without DVDD",
    ]
    lines += [f"rgp{name} gp{name} 0 2k" for name in list(range(1, 16)) + ["b0", "b1", "b2", "b3"]]
    lines += [f"rgn{name} gn{name} dvdd 2k" for name in list(range(1, 16)) + ["b0", "b1", "b2", "b3"]]
    lines += [
        "rloadp ioutp 0 75",
        "rloadn ioutn 0 75",
        "",
        "* copy of the cascode-gate diode at the voltage of VBC",
        "emon nmon 0 vbc 0 1",
        f"xmondio nmon nmon avdd avdd sg13_hv_pmos {DIODE}",
        "",
    ]

    # The high start puts the element lines at the switch wells' supply and the nodes between
    # source and cascode at AVDD. The low start puts both at VSS, and VBP and VBC at mid-supply,
    # because from VSS the self-biased reference fails gmin and source stepping at typical.
    level = {"low": ("0", "0"), "high": ("{dvdd}", "{vdd}")}[start]
    lines += [
        ".nodeset " + " ".join(f"v({node})={level[0]}" for node in ELEMENTS),
        ".nodeset " + " ".join(f"v(xarray.{node})={level[1]}" for node in cell_nodes(netlist)),
    ]
    if start == "low":
        lines += [".nodeset v(vbp)={vdd/2} v(vbc)={vdd/2}"]
    lines += [".control", "set num_threads=1"]
    for state, (dvdd_on, pd_high) in STATES.items():
        lines += [
            f"alterparam dvdd_on={dvdd_on}",
            f"alterparam pd_high={pd_high}",
            "reset",
            f"echo operating point {state} {start}",
            analysis(temperature),
            f"write settled_{state}_{start}.raw",
        ]
    lines += ["echo operating points done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# From zero, Newton, gmin and source stepping all fail for the running bias at ff and -40 C, so
# every state is solved at 27 C first and carried to the corner's temperature as the second
# point of a temperature sweep, which starts from the first.
def analysis(temperature):
    if abs(temperature - START_TEMPERATURE) < 1e-9:
        return "op"
    return f"dc temp {START_TEMPERATURE:g} {temperature:g} {temperature - START_TEMPERATURE:g}"


def cell_nodes(netlist):
    """Internal nets of the array's devices, the nodes between source and cascode."""
    text = Path(netlist).read_text().lower()
    body = text[text.index(".subckt fogs_array"):]
    body = body[:body.index(".ends")]
    ports = set(body.splitlines()[0].split()[2:])
    nets = set()
    for line in body.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0].startswith("x") and "sg13_hv_pmos" in fields:
            nets.update(fields[1:5])
    return sorted(nets - ports)


def leakage_nodes():
    return ELEMENTS + ["vbc", "xbias.ncopy"]


def array_nodes(devices):
    return sorted({node for device in devices if device.path.startswith("xarray.")
                   for node in (device.drain, device.source)} - {"avdd"})


def last_point(waves):
    return {name: values[-1:] for name, values in waves.items()}


def run_ngspice(folder, deck, start):
    path = folder / f"settled_{start}.sp"
    path.write_text(deck)
    # one stream, line-buffered, so every note of the simulator follows the state that it belongs to
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"settled_{start}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|Fatal)\b|error:|simulation\(s\) aborted|no such vector", line, re.I)]
    if done.returncode or problems or "operating points done" not in log:
        raise BenchError(f"ngspice failed in {folder}/settled_{start}.log: {(problems or ['exit code %d' % done.returncode])[0]}")
    return log


# ngspice keeps the last point of a transient from zero when Newton, gmin and source stepping
# all fail, and leakage-set nodes are not settled in it
def fallbacks(log):
    state, found = None, []
    for line in log.splitlines():
        match = re.match(r"operating point (\w+) (\w+)", line.strip())
        if match:
            state = " ".join(match.groups())
        elif "transient op started" in line.lower():
            found.append(state or "before the first state")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    for start in STARTS:
        log = run_ngspice(folder, deck_text(header, netlist, temperature, start), start)
        bad = fallbacks(log)
        if bad:
            raise BenchError(f"operating point fell back to a transient from zero: {', '.join(bad)}")

    devices = oxide.devices(folder / "settled_low.sp", BLOCKS)
    compared = leakage_nodes() + array_nodes(devices)
    worst = {}
    points = {}
    for state in STATES:
        waves = {start: last_point(oxide.read_raw(folder / f"settled_{state}_{start}.raw")) for start in STARTS}
        points[state] = waves["low"]

        # both starts must reach one operating point
        missing = [node for node in compared if node not in waves["low"] or node not in waves["high"]]
        if missing:
            raise BenchError(f"{state}: nodes missing from the operating point: {' '.join(missing[:5])}")
        difference = max(abs(float(waves["low"][node][0] - waves["high"][node][0])) for node in compared)
        node = max(compared, key=lambda name: abs(float(waves["low"][name][0] - waves["high"][name][0])))
        print(f"{state}: starts differ by {difference * 1e3:.3f} mV at most, at {node}")
        if difference > AGREEMENT_V:
            raise BenchError(f"{state}: the operating points from low and high starts differ by "
                             f"{difference * 1e3:.1f} mV at {node}")

        for start, wave in waves.items():
            for kind, (value, device, terminal, _) in oxide.stress(devices, wave).items():
                print(f"{state} {start}: largest {kind} gate voltage {value:.4f} V, {device.path} against its {terminal}")
                if value > worst.get(kind, (-1.0,))[0]:
                    worst[kind] = (value, state, device.path)

    asleep = points["powerdown"]
    avdd_less_vbc = float(asleep["avdd"][0] - asleep["vbc"][0])
    diode_current = abs(float(asleep["i(emon)"][0]))
    absent = points["absent"]
    print(f"without DVDD: VBC {float(absent['avdd'][0] - absent['vbc'][0]):.3f} V below AVDD")

    for kind in ("hv", "lv"):
        if kind not in worst:
            raise BenchError(f"no {kind} device found in {', '.join(BLOCKS)}")
        value, state, path = worst[kind]
        print(f"{kind} worst in state {state}, {path}")
        print(f"{kind}_gate_v = {value:.5g}")
    print(f"powerdown_avdd_less_vbc_v = {avdd_less_vbc:.5g}")
    print(f"powerdown_diode_ua = {diode_current * 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, oxide.OxideError) as error:
        print(f"settled testbench: {error}", file=sys.stderr)
        sys.exit(1)
