from pathlib import Path

import pytest

from fogs.gradient import apply, apply_with_report, find, spice_number, unit_width_um
from fogs.sequence import Device, devices, load_table, threshold_shift_mv

CASES = Path(__file__).parent / "cases"
TABLE = [
    Device("q07pp", "T7", 4, 0.375, 0.875, None),
    Device("q07mp", "T7", 4, -0.375, 0.875, None),
    Device("q14mm", "T14", 4, -0.875, -0.875, None),
    Device("b0mp", "B0", 1, -0.5625, 0.6875, None),
]

# 2 x + 2 y + 1.5 (x^2 + y^2) worked by hand, in volts
EXPECTED_VOLTS = {"q07pp": 3.859375e-3, "q07mp": 2.359375e-3, "q14mm": -1.203125e-3, "b0mp": 1.43359375e-3}


def case(name):
    return (CASES / f"gradient_{name}.spice").read_text()


def shifted(name, table=TABLE, **options):
    options.setdefault("unit_width_um", 4.0)
    return apply_with_report(case(name), table, threshold_shift_mv, **options)


def sources(text):
    """Added gate sources as {gate node: (reference node, volts)}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("vdvt_"):
            found[fields[1].lower()] = (fields[2].lower(), float(fields[3]))
    return found


def device_lines(text):
    body = text[: text.lower().index(".ends fogs_array")]
    return {line.split()[0].lower(): line.split() for line in body.splitlines() if line[:1].lower() in ("x", "m")}


def test_source_value_and_sign_at_chosen_sites():
    text, report = shifted("planned")
    added = sources(text)
    lines = device_lines(text)

    for instance, net in [("xcs07pp", "q07pp"), ("xcs07mp", "q07mp"), ("xcs14mm", "q14mm"), ("xcsb0mp", "b0mp")]:
        gate = lines[instance][2].lower()
        assert gate != "vbp"
        reference, volts = added[gate]
        assert reference == "vbp"
        assert volts == pytest.approx(EXPECTED_VOLTS[net], rel=1e-9)

    assert {shift.net: shift.dvt_mv for shift in report} == pytest.approx(
        {net: 1000 * volts for net, volts in EXPECTED_VOLTS.items()}
    )


def test_cascodes_ring_and_other_subckts_untouched():
    original = case("planned")
    text, _ = shifted("planned")
    lines = device_lines(text)

    for instance in ["xcc07pp", "xcc07mp", "xcc14mm", "xccb0mp", "xring01"]:
        assert lines[instance] == device_lines(original)[instance]
    tail = original[original.index(".subckt fogs_other"):]
    assert text.endswith(tail)
    assert len(sources(text)) == 4


def test_continued_line_is_rewritten_once():
    text, _ = shifted("planned")
    rewritten = [line for line in text.splitlines() if line.startswith("xcs14mm")]
    assert len(rewritten) == 1
    assert "w=16u" in rewritten[0] and "l=1.25u" in rewritten[0]
    assert not any(line.startswith("+ w=16u l=1.25u") for line in text.splitlines())


def test_swapped_drain_and_source():
    text, report = shifted("swapped")
    lines = device_lines(text)
    added = sources(text)

    for instance, net in [("m$1", "q07pp"), ("m$3", "q07mp"), ("m$5", "q14mm"), ("m$7", "b0mp")]:
        reference, volts = added[lines[instance][2].lower()]
        assert reference == "vbp"
        assert volts == pytest.approx(EXPECTED_VOLTS[net], rel=1e-9)
    for instance in ["m$2", "m$4", "m$6", "m$8"]:
        assert lines[instance][2] == "VBC"
    assert [len(shift.instances) for shift in report] == [1, 1, 1, 1]


def test_split_fingers_each_get_the_shift():
    text, report = shifted("fingers")
    lines = device_lines(text)
    added = sources(text)

    for instance in ["m1", "m2", "m3", "m4"]:
        reference, volts = added[lines[instance][2].lower()]
        assert reference == "vbp"
        assert volts == pytest.approx(EXPECTED_VOLTS["q07pp"], rel=1e-9)
    first = report[0]
    assert first.net == "q07pp"
    assert first.instances == ["M1", "M2", "M3", "M4"]
    assert first.sources == ["vdvt_M1", "vdvt_M2", "vdvt_M3", "vdvt_M4"]
    assert first.width_um == pytest.approx(16.0, rel=1e-12)
    assert len(added) == 7


def test_missing_quarter_cell_is_refused():
    with pytest.raises(ValueError, match="no current-source device found for table net q07mp"):
        shifted("missing")


def test_wrong_width_is_refused():
    with pytest.raises(ValueError, match="q14mm: devices add up to 12 um, expected 16 um"):
        shifted("width")
    with pytest.raises(ValueError, match="expected 32 um"):
        shifted("planned", unit_width_um=8.0)


def test_source_on_unknown_net_is_refused():
    with pytest.raises(ValueError, match="xcsb0mp: .* b0mp is not a table net"):
        shifted("planned", table=TABLE[:3])


def test_missing_subckt_and_width_are_refused():
    with pytest.raises(ValueError, match="fogs_core not found"):
        shifted("planned", subckt="fogs_core")
    with pytest.raises(ValueError, match="unit_width_um"):
        apply(case("planned"), TABLE, threshold_shift_mv)


def test_spice_numbers():
    assert spice_number("16u") == pytest.approx(16e-6)
    assert spice_number("1.25U") == pytest.approx(1.25e-6)
    assert spice_number("4e-6") == pytest.approx(4e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("2") == 2.0
    with pytest.raises(ValueError):
        spice_number("w*2")


def test_whole_table_on_a_planned_array():
    table_path = Path(__file__).parent.parent / "fogs" / "sequence_table.csv"
    table = load_table(table_path)
    lines = [".subckt fogs_array AVDD VBP VBC"]
    for index, device in enumerate(table):
        width = 4 * device.units
        lines.append(f"xcs{index} {device.net} VBP AVDD AVDD sg13_hv_pmos w={width}u l=1.25u ng={device.units}")
        lines.append(f"xcc{index} out{index} VBC {device.net} AVDD sg13_hv_pmos w={width}u l=0.5u ng={device.units}")
    lines.append(".ends fogs_array")

    text, report = apply_with_report("\n".join(lines) + "\n", str(table_path), threshold_shift_mv, unit_width_um=4.0)
    assert len(sources(text)) == len(devices(4)) == 76
    assert [shift.net for shift in report] == [device.net for device in table]


def test_unit_width_of_the_schematic():
    root = Path(__file__).parent.parent
    table = [device for device in load_table(root / "fogs/sequence_table.csv") if device.element != "D"]
    assert unit_width_um((root / "spice/fogs_array.spice").read_text(), table) == pytest.approx(3.88, rel=1e-9)
    assert unit_width_um(case("fingers"), TABLE[:1]) == pytest.approx(4.0, rel=1e-9)


def test_unequal_or_missing_unit_width_is_refused():
    with pytest.raises(ValueError, match="table net q14mm: 3 um a unit, but 4 um on q07pp"):
        unit_width_um(case("width"), TABLE)
    with pytest.raises(ValueError, match="no current-source device found for table net q07mp"):
        unit_width_um(case("missing"), TABLE)


def test_devices_found_by_terminals_in_either_order():
    assert find(case("fingers"), "VBP", "AVDD", "q07pp") == ["M1", "M2", "M3", "M4"]
    assert find(case("swapped"), "vbc", "q07pp", "iu7") == ["M$2"]
    assert find(case("swapped"), "VBP", "AVDD", "Q14MM") == ["M$5"]
    assert find(case("planned"), "VBC", "q07pp", "IU14") == []
    assert find(case("planned"), "VBP", "AVDD", "q07pp") == ["xcs07pp"]
