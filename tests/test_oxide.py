import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fogs.oxide import Device, OxideError, devices, main, nodes, read_raw, stress

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {"hv": 3.3, "lv": 1.65}
FIGURE = re.compile(r"^(\w+) = ([-+.\deE]+)$", re.MULTILINE)

# fixed levels for the terminal and ordering tests
LEVELS = """vlow low 0 0.2
vhigh high 0 3.8
vnearlow near_low 0 0.5
vnearhigh near_high 0 3.5
"""

VALID = "xm high low near_low near_low sg13_hv_nmos"

# node gate at 0.4 V and node mid at 2.475 V inside xdut.xbias, avdd at 3.3 V
HIERARCHY = """.subckt fogs_bias avdd
vgate gate 0 0.4
rtop avdd mid 1k
rbottom mid 0 3k
.ends
.subckt core avdd
xbias avdd fogs_bias
.ends
va avdd 0 3.3
xdut avdd core
"""

# a run peak of 1.5 V at 0.2 ns, asleep after 0.5 ns with a peak of 3 V at 0.8 ns
STATES = """vgate g 0 0
vdrain d 0 pwl(0 1 0.2n {run} 0.3n 1 0.6n 1 0.8n {asleep} 1n 2)
vpd pd 0 pwl(0 0 0.45n 0 0.55n 1.2)
"""


def simulate(folder, circuit, analysis=".op", name="oxide", control=""):
    deck = folder / f"{name}.sp"
    deck.write_text(f"oxide test data\n{circuit}{analysis}\n.control\nrun\n{control}\nwrite {name}.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    return folder / f"{name}.raw"


def netlist(folder, text, name="devices.spice"):
    path = folder / name
    path.write_text("oxide test devices\n" + text)
    return path


def block(folder, lines, ports="low high near_low near_high"):
    """The lines inside one instance xdut of fogs_switch, whose ports are top-level nets of the same names."""
    return netlist(folder, f".subckt fogs_switch {ports}\n{lines}\n.ends\nxdut {ports} fogs_switch\n")


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    return read_raw(simulate(tmp_path_factory.mktemp("levels"), LEVELS))


def run(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main(list(arguments))
    output = capsys.readouterr()
    return status, output.out, output.err


def test_vector_names_as_ngspice_writes_them(tmp_path):
    control = "let asleep = v(avdd) gt 1"
    binary = read_raw(simulate(tmp_path, HIERARCHY, ".tran 0.1n 1n", "binary", control))
    text = read_raw(simulate(tmp_path, HIERARCHY, ".tran 0.1n 1n", "text", "set filetype=ascii\n" + control))
    operating = read_raw(simulate(tmp_path, HIERARCHY, ".op", "operating"))

    assert {"time", "avdd", "xdut.xbias.mid", "xdut.xbias.gate", "i(va)", "asleep"} <= set(binary)
    assert set(text) == set(binary)
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-12)
    assert binary["time"][0] == 0 and binary["time"][-1] == pytest.approx(1e-9)
    assert "time" not in operating and len(operating["avdd"]) == 1
    assert operating["xdut.xbias.mid"][0] == pytest.approx(2.475)


def test_hierarchy_flattened_from_the_top(tmp_path):
    (tmp_path / "cells.spice").write_text(""".subckt fogs_dac avdd vbp vss
xcore avdd vbp vss fogs_core
.ends
.subckt fogs_core AVDD VBP VSS
Xbias AVDD VBP VSS fogs_bias
xcap VBP AVDD cap_cmim w=1u l=1u
.ends
.subckt fogs_bias AVDD VBP VSS params: m=1
Xcs dead VBP AVDD AVDD
+ sg13_hv_pmos w=3.88u l=1.27u $ continued
X0 VSS dead gnd VSS sg13_lv_nmos ad=1p w = {2 * 0.5u}
.ends
.subckt fogs_spare a
xspare a a a a sg13_lv_pmos
.ends
""")
    deck = netlist(tmp_path, """.include cells.spice
* the testbench's own device
xbench avdd vbp avdd avdd sg13_hv_pmos w=1u l=1u
XDUT AVDD VBP 0 fogs_dac
.control
xdut = 1
.endc
""")
    expected = [Device("xdut.xcore.xbias.xcs", "sg13_hv_pmos", "hv", "xdut.xcore.xbias.dead", "vbp", "avdd", "avdd"),
                Device("xdut.xcore.xbias.x0", "sg13_lv_nmos", "lv", "0", "xdut.xcore.xbias.dead", "0", "0")]

    assert devices(deck, ["fogs_bias"]) == expected
    assert devices(deck, "FOGS_CORE") == expected
    assert nodes(deck, ["fogs_bias"]) == ["avdd", "vbp", "xdut.xcore.xbias.dead"]
    with pytest.raises(OxideError, match="never instantiated"):
        devices(deck, ["fogs_bias", "fogs_spare"])


def test_known_answer(tmp_path):
    deck = netlist(tmp_path, """.subckt fogs_bias avdd
xcs mid gate avdd avdd sg13_hv_pmos w=1u l=1u
xlv 0 mid gate 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt core avdd
xbias avdd fogs_bias
.ends
xdut avdd core
""")
    worst = stress(devices(deck, ["fogs_bias"]), read_raw(simulate(tmp_path, HIERARCHY)))

    assert worst["hv"].volts == pytest.approx(2.9, abs=1e-9)
    assert (worst["hv"].device.path, worst["hv"].terminal) == ("xdut.xbias.xcs", "source")
    assert worst["lv"].volts == pytest.approx(2.475, abs=1e-9)
    assert (worst["lv"].device.path, worst["lv"].terminal) == ("xdut.xbias.xlv", "drain")


@pytest.mark.parametrize("model", ["sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"])
@pytest.mark.parametrize("terminal", ["drain", "source"])
def test_over_limit_on_either_diffusion(tmp_path, levels, model, terminal):
    # a PMOS is stressed with its gate low, an NMOS with its gate high
    gate, stressed, other = ("low", "high", "near_low") if "pmos" in model else ("high", "low", "near_high")
    drain, source = (stressed, other) if terminal == "drain" else (other, stressed)
    worst = stress(devices(block(tmp_path, f"xm {drain} {gate} {source} {source} {model}"), ["fogs_switch"]), levels)

    kind = model[5:7]
    assert list(worst) == [kind]
    assert worst[kind].volts == pytest.approx(3.6, abs=1e-9) and worst[kind].volts > LIMITS[kind]
    assert worst[kind].terminal == terminal


@pytest.mark.parametrize("worse_first", [True, False])
def test_worse_device_in_either_order(tmp_path, levels, worse_first):
    lines = ["xworse high low near_low 0 sg13_hv_nmos", "xmild near_high low near_low 0 sg13_hv_nmos"]
    found = devices(block(tmp_path, "\n".join(lines if worse_first else lines[::-1])), ["fogs_switch"])
    worst = stress(found, levels)

    assert worst["hv"].device.path == "xdut.xworse"
    assert worst["hv"].volts == pytest.approx(3.6, abs=1e-9)


@pytest.mark.parametrize("ramp, index", [("3 1n 2", 0), ("2 1n 3", -1)])
def test_worse_point_first_or_last(tmp_path, ramp, index):
    waves = read_raw(simulate(tmp_path, f"vgate g 0 0\nvdrain d 0 pwl(0 {ramp})\n", ".tran 0.1n 1n"))
    worst = stress(devices(block(tmp_path, "xm d g 0 0 sg13_lv_nmos", "d g"), ["fogs_switch"]), waves)

    assert worst["lv"].volts == pytest.approx(3.0, abs=1e-9)
    assert worst["lv"].index == np.arange(len(waves["time"]))[index]
    assert worst["lv"].terminal == "drain"


def test_mask_selects_points(tmp_path):
    waves = read_raw(simulate(tmp_path, "vgate g 0 0\nvdrain d 0 pwl(0 3 1n 2)\n", ".tran 0.1n 1n"))
    found = devices(block(tmp_path, "xm d g 0 0 sg13_lv_nmos", "d g"), ["fogs_switch"])
    later = waves["time"] > 0.5e-9

    worst = stress(found, waves, later)
    assert worst["lv"].index == np.flatnonzero(later)[0]
    assert worst["lv"].volts == pytest.approx(3 - waves["time"][worst["lv"].index] * 1e9)
    assert stress(found, waves, np.zeros(len(later), bool)) == {}


def test_run_folder_with_states_and_several_files(tmp_path, monkeypatch, capsys):
    control = "let asleep = v(pd) gt 0.6"
    simulate(tmp_path, STATES.format(run=1.5, asleep=3), ".tran 0.01n 1n", "oxide1", control)
    simulate(tmp_path, STATES.format(run=2, asleep=2.5), ".tran 0.01n 1n", "oxide2", control)
    (tmp_path / "cells.spice").write_text(".subckt fogs_bias d g\nxcs d g g g sg13_hv_pmos w=1u l=1u\n.ends\n")
    # the testbench's own lv device sees more, and must not count
    netlist(tmp_path, ".include cells.spice\nxbias d g fogs_bias\nxbench pd d pd pd sg13_lv_nmos\n", "run.sp")

    status, out, err = run(tmp_path, monkeypatch, capsys, "--blocks", "fogs_bias", "--raw", "oxide*.raw",
                           "--state", "asleep=run,powerdown", "--prefix", "wake")
    assert (status, err) == (0, "")
    assert {name: float(value) for name, value in FIGURE.findall(out)} == {"wake_hv_gate_run_v": 2.0,
                                                                          "wake_hv_gate_powerdown_v": 3.0}
    assert len(re.findall(r" = [-+.\d]", out)) == 2
    information = [line for line in out.splitlines() if not FIGURE.match(line)]
    assert "xbias.xcs" in information[0] and "time 2e-10 s in oxide2.raw" in information[0]
    assert "gate g to drain d" in information[1] and "time 8e-10 s in oxide1.raw" in information[1]

    status, out, err = run(tmp_path, monkeypatch, capsys, "--blocks", "fogs_bias", "--raw", "oxide1.raw")
    assert FIGURE.findall(out) == [("hv_gate_v", "3")]

    status, out, err = run(tmp_path, monkeypatch, capsys, "nodes", "--blocks", "fogs_bias")
    assert out.split() == ["d", "g"]


def test_command_line_entry(tmp_path):
    simulate(tmp_path, LEVELS)
    block(tmp_path, VALID)
    done = subprocess.run([sys.executable, "-m", "fogs.oxide", "--blocks", "fogs_switch", "--raw", "oxide.raw",
                           "--deck", "devices.spice"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert FIGURE.findall(done.stdout) == [("hv_gate_v", "3.6")]


def garble(raw):
    raw.write_bytes(raw.read_bytes().replace(b"No. Points:", b"No. Pints:"))


def nan(raw):
    raw.write_bytes(raw.read_bytes()[:-8] + np.array([np.nan]).tobytes())


@pytest.mark.parametrize("control, change, message", [
    ("set filetype=ascii", lambda data: data.replace(b"\t3.8", b"\t3.8x", 1), "garbled values"),
    ("set filetype=ascii", lambda data: data[:-30], "truncated or garbled"),
    ("", lambda data: data + b"\x00" * 8, "truncated or garbled"),
    ("set appendwrite\nwrite oxide.raw", lambda data: data, "more than one plot"),
])
def test_raw_file_faults(tmp_path, control, change, message):
    raw = simulate(tmp_path, LEVELS, control=control)
    raw.write_bytes(change(raw.read_bytes()))
    with pytest.raises(OxideError, match=message):
        read_raw(raw)


EMPTY = "Title: x\nNo. Variables: 1\nNo. Points: 0\nVariables:\n\t0\ta\tvoltage\nBinary:\n"


@pytest.mark.parametrize("lines, change, message", [
    (VALID.replace("near_low near_low", "nowhere near_low"), None, "node xdut.nowhere is not in the data"),
    (VALID, garble, "garbled header"),
    (VALID, lambda raw: raw.write_bytes(raw.read_bytes()[:-20]), "truncated"),
    (VALID, lambda raw: raw.write_bytes(raw.read_bytes()[:60]), "truncated in its header"),
    (VALID, lambda raw: raw.write_text(EMPTY), "no points"),
    (VALID, nan, "NaN"),
    ("xm high low near_low sg13_hv_nmos", None, "has 3 terminals"),
    ("xcap high low cap_cmim w=1u", None, "no hv or lv device"),
])
def test_errors_print_no_figure(tmp_path, monkeypatch, capsys, lines, change, message):
    raw = simulate(tmp_path, LEVELS)
    if change:
        change(raw)
    block(tmp_path, lines)
    status, out, err = run(tmp_path, monkeypatch, capsys, "--blocks", "fogs_switch", "--raw", "oxide.raw",
                           "--deck", "devices.spice")

    assert status != 0 and out == ""
    assert len(err.splitlines()) == 1 and message in err


@pytest.mark.parametrize("arguments, message", [
    (["--blocks", "fogs_switch,fogs_dac"], "block fogs_dac is not defined"),
    (["--blocks", "fogs_switch", "--state", "asleep=run,powerdown"], "no state vector asleep"),
    (["--blocks", "fogs_switch", "--raw", "other*.raw"], "no raw file matches"),
])
def test_argument_errors(tmp_path, monkeypatch, capsys, arguments, message):
    simulate(tmp_path, LEVELS)
    block(tmp_path, VALID)
    status, out, err = run(tmp_path, monkeypatch, capsys, "--raw", "oxide.raw", "--deck", "devices.spice", *arguments)

    assert status != 0 and out == ""
    assert len(err.splitlines()) == 1 and message in err
