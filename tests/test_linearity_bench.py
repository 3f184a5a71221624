import importlib.util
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
        bench.parse_probe("probe before\npositive = 1e-4\n")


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
    assert "alter v.xarray.vdvt_X31 dc=" in deck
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
    assert "source_margin" not in deck and "wrdata sweep_rowcol.txt difference" in deck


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


def slice_waves(delays, edges, currents, times=np.arange(0, 17.2e-9, 5e-12)):
    """Synthetic slice: linear gate and output ramps centred on each element's crossing."""
    clock = np.full(times.size, DVDD)
    for fall in FALLS:
        clock -= DVDD * np.clip((times - fall + 0.05e-9) / 0.1e-9, 0, 1)
        clock += DVDD * np.clip((times - fall - 2.45e-9) / 0.1e-9, 0, 1)
    waves = {"v(clk)": clock}
    for element in bench.SLICE_ELEMENTS:
        positive, negative = (name.lower() for name in bench.gate_names(element))
        on_at, off_at = FALLS[2] + delays[element][0], FALLS[3] + delays[element][1]
        on = np.clip((times - on_at) / 0.1e-9 + 0.5, 0, 1) - np.clip((times - off_at) / 0.1e-9 + 0.5, 0, 1)
        waves[f"v({positive})"] = DVDD * (1 - on)
        waves[f"v({negative})"] = DVDD * on
        length = edges[element] / 0.8
        output = (np.clip((times - on_at) / length + 0.5, 0, 1) - np.clip((times - off_at) / length + 0.5, 0, 1))
        waves[f"i(vsense_{element.lower()})"] = currents[element] * output
    return times, waves


SLICE_DELAYS = {"T1": (230e-12, 234e-12), "B0": (238e-12, 240e-12), "B1": (235e-12, 235e-12),
                "B2": (232e-12, 236e-12), "B3": (229e-12, 231e-12)}
SLICE_EDGES = {"T1": 110e-12, "B0": 136e-12, "B1": 138e-12, "B2": 135e-12, "B3": 126e-12}
SLICE_CURRENTS = {"T1": 16 * 15.686e-6, "B0": 15.686e-6, "B1": 2 * 15.686e-6, "B2": 4 * 15.686e-6, "B3": 8 * 15.686e-6}


def feeds():
    return np.array([SLICE_CURRENTS["T1"]] * 15 + [SLICE_CURRENTS[f"B{bit}"] for bit in range(4)])


def test_slice_timing_of_known_ramps():
    times, waves = slice_waves(SLICE_DELAYS, SLICE_EDGES, SLICE_CURRENTS)
    delays, edges = bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))
    for element in bench.SLICE_ELEMENTS:
        assert delays[element] == pytest.approx(np.mean(SLICE_DELAYS[element]), abs=0.01e-12), element
        assert edges[element] == pytest.approx(SLICE_EDGES[element], abs=0.05e-12), element


def test_element_that_steers_nothing_takes_the_mean_edge():
    currents = dict(SLICE_CURRENTS, B3=0.0)
    times, waves = slice_waves(SLICE_DELAYS, SLICE_EDGES, currents)
    steering = np.ones(19, dtype=bool)
    steering[18] = False
    delays, edges = bench.slice_timing(times, waves, DVDD, feeds(), steering)
    assert delays["B3"] == pytest.approx(230e-12, abs=0.01e-12)
    assert edges["B3"] == pytest.approx(np.mean([SLICE_EDGES[e] for e in ["T1", "B0", "B1", "B2"]]), abs=0.05e-12)
    with pytest.raises(bench.BenchError, match="B3 moved its output by 0 uA"):
        bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))


def test_gate_pair_off_its_rails_is_refused():
    times, waves = slice_waves(SLICE_DELAYS, SLICE_EDGES, SLICE_CURRENTS)
    waves["v(gnb1)"] = np.minimum(waves["v(gnb1)"], 0.85 * DVDD)
    with pytest.raises(bench.BenchError, match="gate pair of B1 is not within 10 % of its rails"):
        bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))


def test_short_slice_is_refused():
    times, waves = slice_waves(SLICE_DELAYS, SLICE_EDGES, SLICE_CURRENTS, times=np.arange(0, 16.5e-9, 5e-12))
    with pytest.raises(bench.BenchError, match="leaves too little of the transient"):
        bench.slice_timing(times, waves, DVDD, feeds(), np.ones(19, dtype=bool))


def test_slice_deck_carries_this_draw():
    deck = bench.slice_deck("header.spice", "cells.spice", feeds())
    assert deck.splitlines()[1:4] == [".include header.spice", ".include cells.spice",
                                      ".param " + " ".join(f"cur_{element.lower()}={current:.9e}"
                                                           for element, current in zip(bench.ELEMENTS, feeds()))]
    assert f".include {bench.SLICE}" in deck
    assert "tran 5p 1.72e-08 0 2e-11" in deck
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert wrdata.split()[2:] == ["v(clk)", "v(GP1)", "v(GN1)", "v(GPB0)", "v(GNB0)", "v(GPB1)", "v(GNB1)",
                                  "v(GPB2)", "v(GNB2)", "v(GPB3)", "v(GNB3)", "i(vsense_t1)", "i(vsense_b0)",
                                  "i(vsense_b1)", "i(vsense_b2)", "i(vsense_b3)"]


def test_slice_template_uses_every_current_and_one_driver():
    text = bench.SLICE.read_text()
    for element in bench.ELEMENTS:
        assert f"{{cur_{element.lower()}}}" in text
    assert len(re.findall(r"(?m)^xdriver .*\n(\+.*\n)*.*fogs_driver$", text)) == 1
    assert len(re.findall(r"(?m)^vsense_\w+ ", text)) == 5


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


def test_probe_baseline_is_taken_in_the_full_deck_only():
    probe = [("X4", "vdvt_X4", 0.001)]
    full = bench.deck_text("header.spice", ["gradient.spice"], LEVELS, probe, margins=("X4", "X3"))
    assert f"dc vsolo 1 {len(bench.ELEMENTS) + 1} 1" in full
    assert full.index(f"dc vsolo 1 {len(bench.ELEMENTS) + 1} 1") < full.index("echo probe before")
    array = bench.deck_text("header.spice", ["gradient.spice"], LEVELS, probe, elements=False)
    assert "dc vsolo" not in array


def test_probe_baseline_is_taken_off_the_probed_current(tmp_path):
    folder = copy_case("nominal", tmp_path)
    last = (folder / bench.ELEMENTS_FIRST).read_text().splitlines()[-1].split()
    elements, baseline = bench.read_elements(folder)
    assert baseline == float(last[2])
    assert baseline < 1e-3 * elements[("T1", 0.0)][1]
    log = "probe before\npositive = 3.5e-4\nprobe expected\nexpected = 0.02\nprobe after\npositive = 3.45e-4\n"
    assert bench.parse_probe(log) == (3.5e-4, 3.45e-4, 0.02)
    with pytest.raises(bench.BenchError, match="both currents"):
        bench.parse_probe(log.replace("probe after", "probe nothing"))
