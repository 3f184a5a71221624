import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fogs import driver, gradient, linearity, model, positions, sequence

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LEVELS = {element: level for level, element in sequence.rowcol_permutation(4).items()}

spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches/linearity.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def draw(name):
    elements, _ = bench.read_elements(CASES / f"linearity_slow_{name}")
    codes, values = linearity.read_sweep(CASES / f"linearity_slow_{name}/sweep_optimized.txt")
    return elements, dict(zip(codes, values))


def copy_case(name, tmp_path):
    for path in (CASES / f"linearity_slow_{name}").iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    return tmp_path


def test_one_draw_passes_the_self_check():
    elements, sweep = draw("nominal")
    assert bench.same_draw_error(elements, sweep) < bench.SELF_CHECK


def test_two_draws_are_refused():
    elements, _ = draw("sample1")
    _, sweep = draw("nominal")
    assert bench.same_draw_error(elements, sweep) > bench.SELF_CHECK
    elements, _ = draw("nominal")
    _, sweep = draw("sample1")
    assert bench.same_draw_error(elements, sweep) > bench.SELF_CHECK


def test_short_element_list_is_refused(tmp_path):
    folder = copy_case("nominal", tmp_path)
    text = (folder / bench.ELEMENTS_SECOND).read_text()
    (folder / bench.ELEMENTS_SECOND).write_text("\n".join(text.splitlines()[:10]) + "\n")
    with pytest.raises(bench.BenchError, match="rows"):
        bench.read_elements(folder)


def test_garbled_element_list_is_refused(tmp_path):
    folder = copy_case("nominal", tmp_path)
    text = (folder / bench.ELEMENTS_FIRST).read_text()
    (folder / bench.ELEMENTS_FIRST).write_text(text.replace("e-03", "e-O3", 1))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_elements(folder)
    (folder / bench.ELEMENTS_FIRST).unlink()
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_elements(folder)


def test_elements_out_of_order_are_refused(tmp_path):
    folder = copy_case("nominal", tmp_path)
    lines = (folder / bench.ELEMENTS_FIRST).read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    (folder / bench.ELEMENTS_FIRST).write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match="solo index"):
        bench.read_elements(folder)


def test_missing_probe_is_refused():
    with pytest.raises(bench.BenchError):
        bench.parse_probe("probe_before = 1e-4\n")


def states(order, tmp_path):
    """Each element's steering condition over all codes, as ngspice evaluates it."""
    levels = {element: level for level, element in sequence.rowcol_permutation(4).items()}
    lines = ["element conditions", "vcode code 0 0", "vsolo solo 0 0", f"vorder order 0 {order}"]
    for index, element in enumerate(bench.ELEMENTS):
        lines += [f"b{index} e{index} 0 v={bench.element_condition(element, levels)}", f"r{index} e{index} 0 1"]
    lines += [".control", "dc vcode 0 255 1", "wrdata states.txt " + " ".join(f"v(e{index})" for index in range(len(bench.ELEMENTS))),
              ".endc", ".end"]
    (tmp_path / "states.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "states.sp"], cwd=tmp_path, capture_output=True, check=True)
    rows = [line.split() for line in (tmp_path / "states.txt").read_text().splitlines()]
    return [[round(float(value)) for value in row[1::2]] for row in rows], levels


def test_optimized_order_steers_by_thermometer_level(tmp_path):
    found, _ = states(0, tmp_path)
    for code, row in enumerate(found):
        expected = [int(code >> 4 >= level) for level in range(1, 16)] + [(code >> bit) & 1 for bit in range(4)]
        assert row == expected, code


def test_rowcol_order_permutes_the_unary_elements(tmp_path):
    found, levels = states(1, tmp_path)
    for code, row in enumerate(found):
        expected = [int(code >> 4 >= levels[level]) for level in range(1, 16)] + [(code >> bit) & 1 for bit in range(4)]
        assert row == expected, code


def extracted_case():
    return (CASES / "linearity_extracted_array.spice").read_text()


def first_unary_source():
    return [device for device in positions.source_table(ROOT / "fogs/sequence_table.csv") if device.element == "T1"]


def test_margin_devices_are_chosen_by_terminals():
    assert bench.margin_devices(extracted_case()) == ("X4", "X3")
    schematic = (ROOT / "spice/fogs_array.spice").read_text()
    assert bench.margin_devices(schematic) == ("xcs01pp", "xcc01pp")


def test_missing_margin_device_is_refused():
    text = extracted_case().replace("VBC q01pp", "VBC q01px").replace("q01pp VBC", "q01px VBC")
    with pytest.raises(bench.BenchError, match="no cascode with its gate on VBC between q01pp and IU1"):
        bench.margin_devices(text)
    with pytest.raises(bench.BenchError, match="no source"):
        bench.margin_devices(extracted_case().replace("VBP", "VBX"))


def test_probe_takes_every_split_finger():
    table = first_unary_source()
    text, shifts = gradient.apply_with_report(extracted_case(), table, sequence.threshold_shift_mv, unit_width_um=3.88)
    probe = bench.probe_fingers(table, shifts)
    assert sorted(instance for instance, _, _ in probe) == sorted(
        f"X{n}" for n in [2, 4, 5, 7, 8, 11, 12, 13, 17, 18, 19, 20, 25, 27, 29, 31])
    volts = {instance: value for instance, _, value in probe}
    assert volts["X4"] == pytest.approx(sequence.threshold_shift_mv(0.375, 0.375) / 1000)
    assert volts["X25"] == pytest.approx(sequence.threshold_shift_mv(-0.375, -0.375) / 1000)

    deck = bench.deck_text("header.spice", ["gradient.spice"], LEVELS, probe, margins=("X4", "X3"), elements=False)
    conductance = next(line for line in deck.splitlines() if line.startswith("let conductance"))
    assert conductance.count("@n.xarray.x") == 0 and conductance.count("@n.xarray.X") == 16
    shifted = bench.shifted_gradient(text, probe)
    assert len(re.findall(r"(?m)^bdvt_X\d+ .* v=\S+\+0\.01\*v\(shift\)$", shifted)) == 16
    assert re.search(r"(?m)^bdvt_X31 ", shifted) and not re.search(r"(?m)^vdvt_X31 ", shifted)
    assert "@n.xarray.X4.nsg13_hv_pmos[vdss]" in deck and "@n.xarray.X3.nsg13_hv_pmos[vdss]" in deck
    assert "echo element" not in deck


def test_probe_needs_four_quarter_cells():
    table = first_unary_source()[:3]
    with pytest.raises(bench.BenchError, match="3 quarter-cells of unary source 1"):
        bench.probe_fingers(table, [])


def test_device_that_is_no_subcircuit_is_refused():
    with pytest.raises(bench.BenchError, match="M4 is not a subcircuit instance"):
        bench.deck_text("header.spice", ["gradient.spice"], LEVELS, [("M4", "vdvt_M4", 0.0)])


def test_array_deck_includes_bias_and_switch():
    deck = bench.deck_text("header.spice", ["spice/fogs_bias.spice", "spice/fogs_switch.spice", "gradient.spice"], LEVELS,
                           [("X4", "vdvt_X4", 0.001)], elements=False)
    assert deck.splitlines()[1:5] == [".include header.spice", ".include spice/fogs_bias.spice",
                                      ".include spice/fogs_switch.spice", ".include gradient.spice"]
    assert "source_margin" not in deck and "border order 0 v=(v(step)<258.5 ? 0 : 1)" in deck


def test_origin_of_the_array():
    assert bench.array_origin(extracted_case()) == "extracted"
    schematic = "* The cells of bench linearity\n* fogs_array\n.subckt fogs_array AVDD VBP VBC\n.ends fogs_array\n"
    assert bench.array_origin(schematic) == "schematic"
    extracted = "* fogs_array, extracted by Magic\n.global AVDD\n.subckt fogs_array AVDD VBP VBC\n.ends fogs_array\n"
    assert bench.array_origin(extracted) == "extracted"
    with pytest.raises(bench.BenchError, match="cannot tell"):
        bench.array_origin(schematic.replace("* fogs_array\n", "* fogs_array from somewhere\n"))
    with pytest.raises(bench.BenchError, match="no subcircuit fogs_array"):
        bench.array_origin("* fogs_bias\n.subckt fogs_bias AVDD\n.ends\n")


def test_extracted_array_takes_positions_from_the_layout(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("test_positions", ROOT / "tests/test_positions.py")
    drawing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawing)

    def translated(device):
        return (-device.x - 1, device.y) if device.x < 0 < device.y else (device.x, device.y)

    monkeypatch.setattr(bench, "LAYOUT", drawing.draw(tmp_path / "fogs_array.gds", drawing.table_slots(translated)))
    table, note = bench.placed_table("extracted")
    placed = {device.net: (device.x, device.y) for device in table}
    assert placed["q01mp"] == pytest.approx((-0.625, 0.375), abs=1e-6)
    assert placed["q01pp"] == pytest.approx((0.375, 0.375), abs=1e-6)
    assert note.startswith("array netlist: extracted, source positions from ")
    assert "=" not in note

    table, note = bench.placed_table("schematic")
    assert {device.net: (device.x, device.y) for device in table}["q01mp"] == (-0.375, 0.375)
    assert "=" not in note

    monkeypatch.setattr(bench, "LAYOUT", tmp_path / "none.gds")
    with pytest.raises(bench.BenchError, match="no layout at"):
        bench.placed_table("extracted")


def test_driver_resistances_follow_the_driver_document():
    text = (ROOT / "doc/driver.rst").read_text()
    section = text[text.index("Output resistance"):text.index("Timing margins")]
    rows = re.findall(r"(?m)^(T1\.\.T15|B\d)\s+\S+, \S+\s+(\d+), (\d+)\s", section)
    assert len(rows) == 5
    for element, down, up in rows:
        name = "T7" if element.startswith("T") else element
        assert (driver.pull_down_ohms(name), driver.pull_up_ohms(name)) == (int(down), int(up))
    assert driver.pull_up_ohms("T15") == 3793 and driver.pull_up_ohms("B0") == 7900
    with pytest.raises(ValueError, match="no driver for element T16"):
        driver.pull_up_ohms("T16")


# model parameters and the timing slice

def drained_b3(name):
    """A draw in which B3's current reaches IOUTP in every state, as with its pair drained onto IOUTP."""
    elements, sweep = draw(name)
    step = sweep[8] - sweep[0]
    sweep = {code: value - step * ((int(code) >> 3) & 1) for code, value in sweep.items()}
    elements = dict(elements)
    elements[("B3", 0.0)] = (sweep[0], elements[("B3", 0.0)][1])
    return elements, sweep


def test_element_with_no_differential_current_passes_the_self_check():
    elements, sweep = drained_b3("nominal")
    assert bench.same_draw_error(elements, sweep) < bench.SELF_CHECK


def sweep_array(sweep):
    return np.array([sweep[code] for code in range(256)])


@pytest.mark.parametrize("name", ["nominal", "sample1"])
def test_parameters_of_one_draw_give_its_inl(name):
    elements, sweep = draw(name)
    currents, conductances = bench.element_parameters(elements, sweep_array(sweep))
    parameters = [model.Element(element, current, conductance, 2e-10, 1e-10)
                  for element, current, conductance in zip(bench.ELEMENTS, currents, conductances)]
    settled = model.settled_difference(linearity.element_states(np.arange(256)), parameters)
    assert model.inl_error_lsb(np.arange(256), settled, sweep_array(sweep)) < 1e-4


def test_parameters_of_another_draw_are_far_off():
    elements, _ = draw("sample1")
    _, sweep = draw("nominal")
    currents, conductances = bench.element_parameters(elements, sweep_array(sweep))
    parameters = [model.Element(element, current, conductance, 2e-10, 1e-10)
                  for element, current, conductance in zip(bench.ELEMENTS, currents, conductances)]
    settled = model.settled_difference(linearity.element_states(np.arange(256)), parameters)
    assert model.inl_error_lsb(np.arange(256), settled, sweep_array(sweep)) > 0.15


def test_drained_element_gets_no_current():
    elements, sweep = draw("nominal")
    intact, _ = bench.element_parameters(elements, sweep_array(sweep))
    elements, sweep = drained_b3("nominal")
    drained, _ = bench.element_parameters(elements, sweep_array(sweep))
    assert abs(drained[18]) < 1e-4 * intact[18]
    assert drained[:18] == pytest.approx(intact[:18], rel=1e-5)


DVDD = 1.08
FALLS = [0.55e-9, 5.55e-9, 10.55e-9, 15.55e-9]
UNIT = 4e-3 / 255


def ramp(times, at, length):
    return np.clip((times - at) / length + 0.5, 0, 1)


def pulse(times, at, charge, width=40e-12):
    """A triangle of the given area that ends at `at`."""
    return charge / width * np.clip(1 - np.abs(times - at + width) / width, 0, None)


def slice_waves(timing, currents, times=np.arange(0, 17.2e-9, 2e-12)):
    """Synthetic slice: gate ramps at each element's gate delay, and an output that crosses 50 %
    at its instant, with the glitch charge thrown before its ramp starts."""
    clock = np.full(times.size, DVDD)
    for fall in FALLS:
        clock -= DVDD * np.clip((times - fall + 0.05e-9) / 0.1e-9, 0, 1)
        clock += DVDD * np.clip((times - fall - 2.45e-9) / 0.1e-9, 0, 1)
    waves = {"v(clk)": clock}
    for element in bench.ELEMENTS:
        gate, instant, edge, charge = timing[element]
        positive, negative = (name.lower() for name in bench.gate_names(element))
        on = ramp(times, FALLS[2] + gate, 0.1e-9) - ramp(times, FALLS[3] + gate, 0.1e-9)
        waves[f"v({positive})"] = DVDD * (1 - on)
        waves[f"v({negative})"] = DVDD * on
        on_at, off_at = FALLS[2] + instant, FALLS[3] + instant
        share = ramp(times, on_at, edge / 0.8) - ramp(times, off_at, edge / 0.8)
        lead = edge / 0.8 / 2 + 10e-12
        kick = pulse(times, on_at - lead, charge) - pulse(times, off_at - lead, charge)
        total = 4e-3
        waves[f"i(vsensep_{element.lower()})"] = currents[element] * share + kick / 2
        waves[f"i(vsensen_{element.lower()})"] = total - currents[element] * share - kick / 2
    return times, waves


WEIGHTS = model.WEIGHTS
SLICE_CURRENTS = {element: WEIGHTS[element] * UNIT for element in bench.ELEMENTS}
SLICE_TIMING = {element: (240e-12 + 0.1e-12 * index, 248e-12 + 0.3e-12 * index, 80e-12 + 2e-12 * index,
                          -6e-15 + 0.25e-15 * index)
                for index, element in enumerate(bench.ELEMENTS)}


def feeds():
    return np.array([SLICE_CURRENTS[element] for element in bench.ELEMENTS])


def test_slice_timing_of_known_ramps():
    times, waves = slice_waves(SLICE_TIMING, SLICE_CURRENTS)
    timing = bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))
    for element in bench.ELEMENTS:
        gate, instant, edge, charge = SLICE_TIMING[element]
        assert timing[element]["gate_delay"] == pytest.approx(gate, abs=0.01e-12), element
        assert timing[element]["delay"] == pytest.approx(instant, abs=0.01e-12), element
        assert timing[element]["edge"] == pytest.approx(edge, abs=0.05e-12), element
        assert timing[element]["charge"] == pytest.approx(charge, abs=1e-3 * abs(charge)), element


def test_late_element_moves_its_instant_and_not_its_charge():
    late = dict(SLICE_TIMING, T8=(SLICE_TIMING["T8"][0], SLICE_TIMING["T8"][1] + 20e-12, *SLICE_TIMING["T8"][2:]))
    times, waves = slice_waves(late, SLICE_CURRENTS)
    timing = bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))
    assert timing["T8"]["delay"] == pytest.approx(SLICE_TIMING["T8"][1] + 20e-12, abs=0.01e-12)
    assert timing["T8"]["charge"] == pytest.approx(SLICE_TIMING["T8"][3], rel=1e-3)
    assert timing["T7"]["delay"] == pytest.approx(SLICE_TIMING["T7"][1], abs=0.01e-12)


def test_element_that_steers_nothing_takes_the_mean_edge():
    currents = dict(SLICE_CURRENTS, B3=0.0)
    times, waves = slice_waves(SLICE_TIMING, currents)
    steering = np.ones(19, dtype=bool)
    steering[18] = False
    timing = bench.slice_timing(times, waves, DVDD, feeds(), steering)
    assert timing["B3"]["delay"] == pytest.approx(SLICE_TIMING["B3"][0], abs=0.01e-12)
    others = [SLICE_TIMING[element][2] for element in bench.ELEMENTS[:18]]
    assert timing["B3"]["edge"] == pytest.approx(np.mean(others), abs=0.05e-12)
    assert timing["B3"]["charge"] == pytest.approx(SLICE_TIMING["B3"][3], rel=1e-3)
    with pytest.raises(bench.BenchError, match="B3 moved its output by 0 uA"):
        bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))


def test_gate_pair_off_its_rails_is_refused():
    times, waves = slice_waves(SLICE_TIMING, SLICE_CURRENTS)
    waves["v(gnb1)"] = np.minimum(waves["v(gnb1)"], 0.85 * DVDD)
    with pytest.raises(bench.BenchError, match="gate pair of B1 is not within 10 % of its rails"):
        bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))


def test_short_slice_is_refused():
    times, waves = slice_waves(SLICE_TIMING, SLICE_CURRENTS, times=np.arange(0, 16.5e-9, 5e-12))
    with pytest.raises(bench.BenchError, match="leaves too little of the transient"):
        bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))


def capacitances():
    return {element: (80 + index) * 1e-15 for index, element in enumerate(bench.ELEMENTS)}


def test_slice_deck_carries_this_draw():
    deck = bench.slice_deck("header.spice", "cells.spice", feeds(), capacitances())
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[3] == ".param " + " ".join(f"cur_{element.lower()}={current:.9e}"
                                            for element, current in zip(bench.ELEMENTS, feeds()))
    assert lines[4] == ".param " + " ".join(f"cap_{element.lower()}={value:.6e}" for element, value in capacitances().items())
    assert f".include {bench.SLICE}" in deck
    assert f"tran 5p 1.72e-08 0 {bench.SLICE_STEP_S:g}" in deck
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata")).split()[2:]
    assert wrdata[:5] == ["v(clk)", "v(GP1)", "v(GN1)", "v(GP2)", "v(GN2)"]
    assert wrdata[37:39] == ["v(GPB3)", "v(GNB3)"]
    assert wrdata[39:41] == ["i(vsensep_t1)", "i(vsensen_t1)"] and wrdata[-1] == "i(vsensen_b3)"
    assert len(wrdata) == 1 + 38 + 38


def test_slice_template_uses_every_current_and_line_and_one_driver():
    text = bench.SLICE.read_text()
    for element in bench.ELEMENTS:
        assert f"{{cur_{element.lower()}}}" in text
        assert f"{{cap_{element.lower()}}}" in text
        assert re.search(rf"(?m)^xslice_{element.lower()} ", text)
    assert len(re.findall(r"(?m)^xdriver DVDD 0 CLK 0 .*\n(\+.*\n)*.*fogs_driver$", text)) == 1
    assert len(re.findall(r"(?m)^vsense[pn]_\w+ ", text)) == 38
    assert len(re.findall(r"(?m)^xslice_\w+ ", text)) == 19


def test_each_slice_switch_drives_one_element():
    text = bench.SLICE.read_text()
    for element in bench.ELEMENTS:
        block = re.search(rf"(?m)^xslice_{element.lower()} (.*\n(\+.*\n)*)", text)[1]
        nodes = block.replace("+", " ").split()
        positive, negative = bench.gate_names(element)
        assert [node for node in nodes if node.startswith("GP")] == [positive]
        assert [node for node in nodes if node.startswith("GN")] == [negative]
        assert nodes[-3:] == [f"OUTP_{element}", f"OUTN_{element}", "slice_switch"]


# line capacitance from the extracted array

def netlist_with_capacitors(extra="", skip=None):
    lines = ["* fogs_array, extracted by Magic", ".subckt fogs_array AVDD VBP VBC " + " ".join(bench.line_nets().values())]
    for index, (element, net) in enumerate(bench.line_nets().items()):
        if net != skip:
            lines.append(f"Cw{index} AVDD {net} {10 + index}f")
    lines += ["Cw90 IU1 IU11 1.5e-14", "Cw91 VBC AVDD 2.8e-13", extra, ".ends", "Cx0 IU1 0 1p"]
    return "\n".join(lines) + "\n"


def test_line_capacitance_adds_every_capacitor_of_the_net():
    found = bench.line_capacitance(netlist_with_capacitors())
    assert found["T1"] == pytest.approx(10e-15 + 15e-15, rel=1e-12)
    assert found["T11"] == pytest.approx(20e-15 + 15e-15, rel=1e-12)
    assert found["B3"] == pytest.approx(28e-15, rel=1e-12)
    assert set(found) == set(bench.ELEMENTS)
    continued = netlist_with_capacitors("Cw92 IB0\n+ AVDD 2e-15")
    assert bench.line_capacitance(continued)["B0"] == pytest.approx(25e-15 + 2e-15, rel=1e-12)


def test_line_without_capacitors_is_refused():
    with pytest.raises(bench.BenchError, match="no capacitor on IB2 in fogs_array"):
        bench.line_capacitance(netlist_with_capacitors(skip="IB2"))
    with pytest.raises(bench.BenchError, match="no capacitor on IU2 IU3"):
        bench.line_capacitance((CASES / "linearity_extracted_array.spice").read_text())


def test_unreadable_capacitor_is_refused():
    with pytest.raises(bench.BenchError, match="unreadable capacitor"):
        bench.line_capacitance(netlist_with_capacitors("Cw93 IU3 AVDD 1.2.3f"))
    with pytest.raises(bench.BenchError, match="no subcircuit fogs_array"):
        bench.line_capacitance("* fogs_bias\n.subckt fogs_bias AVDD\n.ends\n")


@pytest.mark.parametrize("text, value", [("1.5e-14", 1.5e-14), ("15f", 15e-15), ("0.2p", 0.2e-12), ("3MEG", 3e6),
                                         ("2", 2.0), ("10fF", 10e-15)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


# transistors against the model

def test_transient_deck_drives_fogs_core_with_pd_low():
    deck = bench.transient_deck("header.spice", "gradient.spice")
    lines = deck.splitlines()
    assert lines[1:4] == [".include header.spice", ".include gradient.spice", f".include {bench.SPICE / 'fogs_core.spice'}"]
    core = next(line for line in lines if line.startswith("xdut "))
    assert core.split() == ["xdut", "AVDD", "DVDD", "0", "IREF", "CLK", "0", *bench.ELEMENTS, "IOUTP", "IOUTN", "fogs_core"]
    for element in bench.ELEMENTS:
        assert f"r{element.lower()} {element.lower()}_source {element} 50" in lines
    # T8 goes on for code 255, off for 0, on for 127 to 128 and off again
    t8 = next(line for line in lines if line.startswith("vt8 "))
    assert re.findall(r"(\S+)n \{dvdd\*\d\} \S+n \{dvdd\*(\d)\}", t8) == [("11", "1"), ("16", "0"), ("26", "1"), ("31", "0")]
    assert "rloadp loadp 0 75" in lines and "cloadn loadn 0 2p" in lines
    assert "tran 10p 3.76e-08 0 2e-11" in deck


def exponential_transient(step=1e-12, tau=160e-12, delay=200e-12, glitch=(0.0, 0.0), swing=0.6):
    """Differential load voltage of the transient codes with first-order steps and a glitch
    triangle of known area at the midscale transitions."""
    falls = [2.5e-9 + 5e-9 * period for period in range(len(bench.TRANSIENT_CODES))]
    times = np.arange(0, falls[-1] + 5.1e-9, step)
    lsb = swing / 255
    values = np.full(times.size, -swing / 2)
    codes = bench.TRANSIENT_CODES
    for period in range(1, len(codes)):
        change = (codes[period] - codes[period - 1]) * lsb
        later = np.clip(times - falls[period] - delay, 0, None)
        values += change * np.where(times > falls[period] + delay, 1 - np.exp(-later / tau), 0)
    for direction, area in zip(("up", "down"), glitch):
        at = falls[bench.GLITCH_PERIODS[direction]] + delay / 2
        values += area / 40e-12 * np.clip(1 - np.abs(times - at) / 40e-12, 0, None)
    return times, values, falls + [falls[-1] + 5e-9]


def ideal_area(tau, lsb):
    # first-order step against a step at its 50 % crossing: tau (ln 2 - 1/2) - tau / 2
    return lsb * tau * (math.log(2) - 1)


def test_transitions_of_known_first_order_steps():
    times, values, falls = exponential_transient(glitch=(0.1e-12, -0.05e-12))
    settling, glitch = bench.measure_transitions(times, values, falls)
    lsb = 0.6 / 255
    expected = 200e-12 + 160e-12 * math.log(255 / 0.5)
    assert settling["up"] == pytest.approx(expected, abs=1.5e-12)
    assert settling["down"] == pytest.approx(expected, abs=1.5e-12)
    assert glitch["up"] == pytest.approx(ideal_area(160e-12, lsb) + 0.1e-12, abs=2e-16)
    assert glitch["down"] == pytest.approx(-ideal_area(160e-12, lsb) - 0.05e-12, abs=2e-16)


def test_full_scale_span_off_by_more_than_10_percent_is_refused():
    times, values, falls = exponential_transient(swing=0.5)
    with pytest.raises(bench.BenchError, match="spans 500 mV, not 600 mV"):
        bench.measure_transitions(times, values, falls)


def transient_waves(times, values, falls, dvdd=DVDD):
    clock = np.full(times.size, dvdd)
    for fall in falls[:-1]:
        clock -= dvdd * np.clip((times - fall + 0.05e-9) / 0.1e-9, 0, 1)
        clock += dvdd * np.clip((times - fall - 2.45e-9) / 0.1e-9, 0, 1)
    waves = {"v(clk)": clock, "v(loadp)": values / 2, "v(loadn)": -values / 2}
    states = linearity.element_states(np.array(bench.TRANSIENT_CODES))
    for index, element in enumerate(bench.ELEMENTS):
        on = np.zeros(times.size)
        for period, fall in enumerate(falls[:-1]):
            on[times > fall + 0.25e-9] = states[period, index]
        positive, negative = (f"v(xdut.{name.lower()})" for name in bench.gate_names(element))
        waves[positive], waves[negative] = dvdd * (1 - on), dvdd * on
    return waves


def test_transient_checks_the_gate_pairs_before_every_measured_fall():
    times, values, falls = exponential_transient()
    waves = transient_waves(times, values, falls)
    settling, glitch = bench.transient_figures(times, waves, DVDD)
    assert settling["up"] == pytest.approx(200e-12 + 160e-12 * math.log(510), abs=2e-12)
    waves["v(xdut.gn8)"] = np.minimum(waves["v(xdut.gn8)"], 0.85 * DVDD)
    with pytest.raises(bench.BenchError, match="gate pair of T8 is not within 10 % of its rails at 17.000 ns"):
        bench.transient_figures(times, waves, DVDD)


def test_short_transient_is_refused():
    times, values, falls = exponential_transient()
    keep = times < falls[-1] - 1e-9
    with pytest.raises(bench.BenchError, match="the transient ends at"):
        bench.transient_figures(times[keep], {name: wave[keep] for name, wave in transient_waves(times, values, falls).items()},
                                DVDD)


def test_garbled_slice_output_is_refused(tmp_path):
    (tmp_path / "slice.txt").write_text("time v(clk)\n0 1.08\n1e-12 nan\n")
    with pytest.raises(bench.BenchError, match="rows of"):
        bench.read_slice(tmp_path / "slice.txt")
    (tmp_path / "slice.txt").write_text("time v(clk)\n" + "0 1.08 3\n" * 200)
    with pytest.raises(bench.BenchError, match="200 rows of 3 columns under 2 names"):
        bench.read_slice(tmp_path / "slice.txt")
    (tmp_path / "slice.txt").write_text("time v(clk)\n0 1.08\n1e-12 1.0x\n")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_slice(tmp_path / "slice.txt")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_slice(tmp_path / "none.txt")


def test_every_state_is_one_point_of_a_single_sweep():
    probe = [("X4", "vdvt_X4", 0.001)]
    for elements in (True, False):
        deck = bench.deck_text("header.spice", ["gradient.spice"], LEVELS, probe, margins=("X4", "X3"), elements=elements)
        points = bench.session_points(elements, probe=True)
        analyses = [line for line in deck.splitlines() if line.split()[:1] in (["op"], ["dc"])]
        assert analyses == [f"dc vstep 0 {len(points) - 1} 1"]
        assert points[0][1] == len(bench.ELEMENTS) + 1 and points[-1][1:] == (0, 0.0, 0, 1, 0)
        assert "alter" not in deck and ".global shift" in deck
        before, after = bench.probe_steps(points)
        assert after == before + 1 and points[before][1] == points[after][1] == bench.PROBE_ELEMENT
        assert deck.index("print source_margin") < deck.index("print probe_expected") < deck.index("print probe_before")
        assert f"let probe_after = positive[{after}]" in deck


def test_probed_sources_follow_the_shift_node():
    text = "* gradient\nvdvt_X4 dvt_X4 VBP 0.0015\nvdvt_X41 dvt_X41 VBP -0.002\n"
    shifted = bench.shifted_gradient(text, [("X4", "vdvt_X4", 0.0015)])
    assert shifted.splitlines() == ["* gradient", "bdvt_X4 dvt_X4 VBP v=0.0015+0.01*v(shift)", "vdvt_X41 dvt_X41 VBP -0.002"]
    with pytest.raises(bench.BenchError, match="vdvt_X5"):
        bench.shifted_gradient(text, [("X5", "vdvt_X5", 0.0)])


def test_margins_and_probe_need_the_row_column_sweep():
    with pytest.raises(bench.BenchError, match="row-column sweep"):
        bench.deck_text("header.spice", ["gradient.spice"], LEVELS, None, margins=("X4", "X3"), rowcol=False)
    with pytest.raises(bench.BenchError, match="row-column sweep"):
        bench.deck_text("header.spice", ["gradient.spice"], LEVELS, [("X4", "vdvt_X4", 0.001)], rowcol=False)


def test_probe_baseline_is_taken_off_the_probed_current(tmp_path):
    folder = copy_case("nominal", tmp_path)
    first = (folder / bench.ELEMENTS_FIRST).read_text().splitlines()[1].split()
    elements, baseline = bench.read_elements(folder)
    assert float(first[0]) == len(bench.ELEMENTS) + 1
    assert baseline == float(first[2])
    assert baseline < 1e-3 * elements[("T1", 0.0)][1]
    log = "probe_expected = 0.02\nprobe_before = 3.5e-4\nprobe_after = 3.45e-4\n"
    assert bench.parse_probe(log) == (3.5e-4, 3.45e-4, 0.02)
    with pytest.raises(bench.BenchError, match="both currents"):
        bench.parse_probe(log.replace("probe_after", "probe_nothing"))


def test_deck_with_mismatch_is_one_sweep():
    deck = bench.deck_text("header.spice", ["gradient.spice"], LEVELS, None, rowcol=False)
    analyses = [line for line in deck.splitlines() if line.split()[:1] in (["op"], ["dc"])]
    assert analyses == [f"dc vstep 0 {2 * len(bench.ELEMENTS) + 2 + 255} 1"]
    assert "probe" not in deck and "source_margin" not in deck


def test_model_without_the_slice_gives_the_inl_error(tmp_path, monkeypatch, capsys):
    elements, sweep = draw("sample1")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    bench.model_figures(tmp_path, "header.spice", tmp_path / "no_netlist.spice", elements, np.arange(256),
                        sweep_array(sweep), timed=False, sine=False, transient=False)
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("model_inl_error_lsb = ")
    assert float(printed[0].split()[-1]) < 1e-4
    parameters = model.read_parameters(tmp_path / "model_parameters.txt")
    assert all((element.delay, element.edge, element.glitch) == (0.0, 0.0, 0.0) for element in parameters)
    assert not (tmp_path / "timing_slice.sp").exists()


def test_model_spectrum_without_the_slice_is_refused(tmp_path):
    elements, sweep = draw("sample1")
    with pytest.raises(bench.BenchError, match="need the timing slice"):
        bench.model_figures(tmp_path, "header.spice", tmp_path / "no_netlist.spice", elements, np.arange(256),
                            sweep_array(sweep), timed=False, sine=True, transient=False)


@pytest.mark.parametrize("elements, rowcol, probe", [(True, True, True), (True, False, False), (False, True, True)])
def test_step_index_visits_every_state_of_the_session(elements, rowcol, probe, tmp_path):
    points = bench.session_points(elements, rowcol, probe)
    fields = {"solo": 1, "offp": 2, "code": 3, "order": 4, "shift": 5}
    lines = ["session states", "vstep step 0 0"]
    for node, field in fields.items():
        lines += [f"b{node} {node} 0 v={bench.stepped([point[field] for point in points])}", f"r{node} {node} 0 1"]
    lines += [".control", f"dc vstep 0 {len(points) - 1} 1",
              "wrdata steps.txt " + " ".join(f"v({node})" for node in fields), ".endc", ".end"]
    (tmp_path / "steps.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "steps.sp"], cwd=tmp_path, capture_output=True, check=True)
    rows = np.loadtxt(tmp_path / "steps.txt", ndmin=2)[:, 1::2]
    assert rows.shape == (len(points), 5)
    assert rows == pytest.approx(np.array([point[1:] for point in points], dtype=float), abs=1e-12)
    assert points[0][1:] == (len(bench.ELEMENTS) + 1, 0.0, 0, 0, 0) if elements or probe else points[0][1:] == (0, 0.0, 0, 0, 0)
    assert sum(point[5] for point in points) == int(probe)
    if rowcol:
        assert points[-1][1:] == (0, 0.0, 0, 1, 0)


def test_neighbouring_states_differ_in_the_offset_or_in_few_elements():
    levels = LEVELS
    points = bench.session_points(True, True, True)
    def steered(point):
        _, solo, _, code, order, _ = point
        if solo:
            return {bench.ELEMENTS[solo - 1]} if solo <= len(bench.ELEMENTS) else set()
        states = linearity.element_states(np.array([code]))[0]
        on = {element for element, state in zip(bench.ELEMENTS, states) if state}
        if order:
            on = {f"T{levels[int(element[1:])]}" if element.startswith("T") else element for element in on}
        return on
    for before, after in zip(points, points[1:]):
        assert len(steered(before) ^ steered(after)) <= 5 or before[3] in (127, 128) or after[3] in (127, 128)
        assert sum(before[2:] != after[2:] for before, after in [(before[2:3], after[2:3]), (before[5:], after[5:])]) <= 1 \
            or steered(before) == steered(after)


def test_session_is_split_into_the_element_files_and_sweeps(tmp_path):
    points = bench.session_points(True, False)
    rows = [" v-sweep difference positive"]
    rows += [f" {step:.10e} {1e-3 * step:.10e} {2e-3 * step:.10e}" for step in range(len(points))]
    (tmp_path / bench.SESSION).write_text("\n".join(rows) + "\n")
    bench.split_session(tmp_path, elements=True, rowcol=False)
    elements, baseline = bench.read_elements(tmp_path)
    assert elements[("T1", 0.0)] == pytest.approx((19e-3, 38e-3))
    assert elements[("T1", bench.SECOND_OUTPUT_VOLTS)] == pytest.approx((20e-3, 40e-3))
    assert elements[("B3", bench.SECOND_OUTPUT_VOLTS)] == pytest.approx((38e-3, 76e-3))
    assert baseline == 0.0
    codes, values = linearity.read_sweep(tmp_path / bench.SWEEP_OPTIMIZED)
    assert np.array_equal(codes, np.arange(256)) and values == pytest.approx(1e-3 * (40 + codes))
    assert not (tmp_path / bench.SWEEP_ROWCOL).exists()
    (tmp_path / bench.SESSION).write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(bench.BenchError, match="rows"):
        bench.split_session(tmp_path, elements=True, rowcol=False)
