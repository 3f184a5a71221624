import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from fogs import driver, gradient, linearity, positions, sequence

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LEVELS = {element: level for level, element in sequence.rowcol_permutation(4).items()}

spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches/linearity.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def draw(name):
    elements = bench.parse_elements((CASES / f"linearity_slow_{name}_elements.txt").read_text())
    codes, values = linearity.read_sweep(CASES / f"linearity_slow_{name}_sweep.txt")
    return elements, dict(zip(codes, values))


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


def test_short_element_list_is_refused():
    text = (CASES / "linearity_slow_nominal_elements.txt").read_text()
    with pytest.raises(bench.BenchError):
        bench.parse_elements(text[: len(text) // 2])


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
