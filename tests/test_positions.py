from pathlib import Path

import klayout.db as db
import pytest

from fogs import positions
from fogs.positions import PositionError, read

ROOT = Path(__file__).resolve().parent.parent
PITCH = 6.0
TABLE = positions.source_table(ROOT / "fogs/sequence_table.csv")
NETS = [device.net for device in TABLE]


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def draw(path, slots, labels=None, ring=True, label_offset=(0.0, 0.0), metal2=()):
    """An array of plain-rectangle pmos fingers, one a slot, in the kit's layers.

    slots maps (column, row) to the net on the finger's right diffusion (AVDD
    for a dummy). The left diffusion is on AVDD and every gate on VBP. Each
    net is labelled on Metal2 at the gate centre of the slot in labels, or of
    its first slot.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("fogs_array")
    layer = {name: layout.layer(number, 0) for name, number in
             [("activ", 1), ("gatpoly", 5), ("cont", 6), ("psd", 14), ("nwell", 31), ("thick", 44), ("metal1", 8),
              ("via1", 19), ("metal2", 10), ("via2", 29), ("metal3", 30)]}
    metal1_text, metal2_text = layout.layer(8, 25), layout.layer(10, 25)

    every = dict(slots)
    if ring:
        every.update({(column, row): "AVDD" for column in range(-1, 17) for row in range(-1, 17)
                      if column in (-1, 16) or row in (-1, 16)})
    low, high = -1.6 * PITCH, 18.2 * PITCH
    box(cell, layer["nwell"], low, low, high, high)
    box(cell, layer["thick"], low, low, high, high)

    for (column, row), net in every.items():
        x, y = column * PITCH, row * PITCH
        box(cell, layer["activ"], x + 1.0, y + 1.0, x + 2.95, y + 4.88)
        box(cell, layer["psd"], x + 0.82, y + 0.82, x + 3.13, y + 5.06)
        box(cell, layer["gatpoly"], x + 1.34, y + 0.82, x + 2.61, y + 5.6)
        box(cell, layer["cont"], x + 1.07, y + 2.0, x + 1.23, y + 2.16)
        box(cell, layer["cont"], x + 2.72, y + 2.0, x + 2.88, y + 2.16)
        box(cell, layer["metal1"], x + 1.07, y + 0.3, x + 1.23, y + 4.88)

        # gate contact onto the VBP row line
        box(cell, layer["cont"], x + 1.9, y + 5.3, x + 2.06, y + 5.46)
        box(cell, layer["metal1"], x + 1.5, y + 5.2, x + 2.4, y + 5.55)
        box(cell, layer["via1"], x + 1.9, y + 5.25, x + 2.1, y + 5.45)

        if net == "AVDD":
            box(cell, layer["metal1"], x + 2.72, y + 0.3, x + 2.88, y + 4.88)
            continue
        box(cell, layer["metal1"], x + 2.72, y + 1.0, x + 2.88, y + 4.88)
        box(cell, layer["via1"], x + 2.72, y + 3.0, x + 2.88, y + 3.16)
        box(cell, layer["metal2"], x + 1.34, y + 2.8, x + 2.95, y + 3.4)
        box(cell, layer["via2"], x + 2.0, y + 2.9, x + 2.2, y + 3.1)

    # rows, buses and the node joins
    for row in range(-1, 17):
        y = row * PITCH
        box(cell, layer["metal1"], low, y + 0.3, high, y + 0.6)
        box(cell, layer["metal2"], low, y + 5.2, high, y + 5.55)
    box(cell, layer["metal1"], low, low, low + 0.5, high)
    box(cell, layer["metal2"], high - 0.5, low, high, high)
    cell.shapes(metal1_text).insert(db.DText("AVDD", low + 0.25, 0.0))
    cell.shapes(metal2_text).insert(db.DText("VBP", high - 0.25, 0.0))

    where = {}
    for slot, net in slots.items():
        if net != "AVDD":
            where.setdefault(net, []).append(slot)
    labels = {net: found[0] for net, found in where.items()} if labels is None else labels
    for net, found in where.items():
        columns, rows = [slot[0] for slot in found], [slot[1] for slot in found]
        box(cell, layer["metal3"], min(columns) * PITCH + 1.9, min(rows) * PITCH + 2.8,
            max(columns) * PITCH + 2.3, max(rows) * PITCH + 3.2)
    for net, (column, row) in labels.items():
        x, y = column * PITCH + 1.975 + label_offset[0], row * PITCH + 3.1 + label_offset[1]
        cell.shapes(metal2_text).insert(db.DText(net, x, y))
    for rectangle in metal2:
        box(cell, layer["metal2"], *rectangle)
    layout.write(str(path))
    return path


def slot_of(x, y):
    return round((x + 1) * 8 - 0.5), round((y + 1) * 8 - 0.5)


def table_slots(place=lambda device: (device.x, device.y)):
    slots = {}
    for device in TABLE:
        x, y = place(device)
        if device.units == 4:
            for dx in (-0.0625, 0.0625):
                for dy in (-0.0625, 0.0625):
                    slots[slot_of(x + dx, y + dy)] = device.net
        else:
            slots[slot_of(x, y)] = device.net
    return slots


def corners():
    return {(0, 0): "c00", (15, 0): "c15", (0, 15): "c0f", (15, 15): "cff"}


def test_table_array_reads_back_within_tolerance(tmp_path):
    found = read(draw(tmp_path / "table.gds", table_slots()), NETS)
    assert set(found) == set(NETS)
    assert [found[device.net].fingers for device in TABLE] == [device.units for device in TABLE]
    net, distance = positions.offsets(found, TABLE)[0]
    assert distance < 1e-6, net


def test_translated_quadrant_comes_back_as_drawn(tmp_path):
    def translated(device):
        return (-device.x - 1, device.y) if device.x < 0 < device.y else (device.x, device.y)

    found = read(draw(tmp_path / "translated.gds", table_slots(translated)), NETS)
    for device in TABLE:
        x, y = translated(device)
        assert (found[device.net].x, found[device.net].y) == pytest.approx((x, y), abs=1e-6), device.net

    misses = {net for net, distance in positions.offsets(found, TABLE) if distance > positions.TOLERANCE}
    assert misses == {device.net for device in TABLE if device.x < 0 < device.y}
    q01 = found["q01mp"]
    assert (q01.x, q01.y) == pytest.approx((-0.625, 0.375), abs=1e-6)


def test_centroid_known_answer(tmp_path):
    slots = corners() | {(0, 1): "three", (1, 1): "three", (0, 2): "three", (10, 4): "one"}
    found = read(draw(tmp_path / "known.gds", slots), ["three", "one", "cff"])

    # slot centres at (column + 0.5) / 8 - 1, and the three gates are equal
    assert found["three"].x == pytest.approx((-0.9375 - 0.8125 - 0.9375) / 3, abs=1e-9)
    assert found["three"].y == pytest.approx((-0.8125 - 0.8125 - 0.6875) / 3, abs=1e-9)
    assert (found["one"].x, found["one"].y) == pytest.approx((0.3125, -0.4375), abs=1e-9)
    assert (found["cff"].x, found["cff"].y) == pytest.approx((0.9375, 0.9375), abs=1e-9)
    assert found["three"].fingers == 3
    assert found["three"].area_um2 == pytest.approx(3 * 1.27 * 3.88, rel=1e-9)


def test_polygon_centroid_known_answer():
    # an L of two unit squares and one 2 x 1 bar: area 4, centroid (1, 0.75)
    polygon = db.Polygon([db.Point(*point) for point in [(0, 0), (2, 0), (2, 1), (1, 1), (1, 3), (0, 3)]])
    area, x, y = positions._centroid(polygon)
    assert area == pytest.approx(4.0)
    assert (x, y) == pytest.approx((0.75, 1.25))


def test_label_off_its_device_is_refused(tmp_path):
    slots = corners() | {(4, 4): "q01pp"}
    # on the net's own Metal2, over its drain contact rather than its gate
    gds = draw(tmp_path / "off.gds", slots, label_offset=(0.8, 0.0))
    with pytest.raises(PositionError, match="q01pp label at .* is not over the gate of a source finger on q01pp"):
        read(gds, ["q01pp"])


def test_label_off_metal_is_refused(tmp_path):
    gds = draw(tmp_path / "loose.gds", corners() | {(4, 4): "q01pp"}, label_offset=(0.0, 1.0))
    with pytest.raises(PositionError, match="q01pp label .* is not on Metal2"):
        read(gds, ["q01pp"])


def test_missing_label_is_refused(tmp_path):
    slots = corners() | {(4, 4): "q01pp", (6, 4): "q02pp"}
    gds = draw(tmp_path / "missing.gds", slots, labels={"q01pp": (4, 4)})
    with pytest.raises(PositionError, match="no label on a metal text layer for q02pp"):
        read(gds, ["q01pp", "q02pp"])


def test_label_on_a_net_without_fingers_is_refused(tmp_path):
    # on loose Metal2 over a dummy, whose diffusions are both AVDD
    loose = (4 * PITCH + 1.34, 4 * PITCH + 2.8, 4 * PITCH + 2.61, 4 * PITCH + 3.4)
    gds = draw(tmp_path / "dummy.gds", corners() | {(4, 4): "AVDD"}, labels={"q01pp": (4, 4)}, metal2=[loose])
    with pytest.raises(PositionError, match="q01pp label at .* is not over the gate of a source finger on q01pp"):
        read(gds, ["q01pp"])
    gds = draw(tmp_path / "other.gds", corners() | {(4, 4): "q02pp"}, labels={"q01pp": (4, 4), "q02pp": (4, 4)})
    with pytest.raises(PositionError, match="q01pp and q02pp are labelled on one net|q02pp and q01pp are labelled on one net"):
        read(gds, ["q01pp", "q02pp"])


def test_missing_file_and_cell_are_refused(tmp_path):
    with pytest.raises(PositionError, match="no layout"):
        read(tmp_path / "none.gds", ["q01pp"])
    gds = draw(tmp_path / "cell.gds", corners())
    with pytest.raises(PositionError, match="no cell nokit_array"):
        read(gds, ["c00"], cell="nokit_array")


def test_missing_klayout_is_refused(tmp_path, monkeypatch):
    gds = draw(tmp_path / "table.gds", corners())
    monkeypatch.setattr(positions, "db", None)
    with pytest.raises(PositionError, match="klayout module is not installed"):
        read(gds, ["c00"])


def test_grid_needs_a_span():
    finger = positions.Finger("vbp", (), 1.0, 1.0, 1.0, None)
    with pytest.raises(PositionError, match="do not span"):
        positions.grid([finger, finger])
    with pytest.raises(PositionError, match="no source finger"):
        positions.grid([])


def test_check_against_the_table(tmp_path, capsys):
    assert positions.main([str(draw(tmp_path / "table.gds", table_slots()))]) == 0
    assert "largest offset from the table 0.00000" in capsys.readouterr().out

    def translated(device):
        return (1 - device.x, device.y) if device.x > 0 > device.y else (device.x, device.y)

    assert positions.main([str(draw(tmp_path / "translated.gds", table_slots(translated)))]) == 1
    assert "q01pm is 0.2500 off its table position" in capsys.readouterr().err
    assert positions.main([str(tmp_path / "none.gds")]) == 1
    assert "no layout at" in capsys.readouterr().err
