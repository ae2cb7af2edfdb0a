"""Stick parser tests."""
import re
from pathlib import Path

import pytest

from uf.stick import StickError, parse

CASES = Path(__file__).parent / "cases"


def error_line(path):
    """The line that a bad case marks with '# error'.

    The StickError of the case must name the file and that line.
    """
    lines = path.read_text().splitlines()
    return next(i for i, text in enumerate(lines, start=1) if text.rstrip().endswith("# error"))


def test_good_stick_reads():
    st = parse(CASES / "stick_good.stick", devices={"P1", "P2", "P3", "N1", "N2"})
    assert (st.cell, st.width) == ("uf_case", 12)
    p = [(it.kind, it.name, it.column) for it in st.rows["p"]]
    assert p == [("net", "VDD", 1), ("device", "P1", 2), ("net", "m1", 3),
                 ("device", "P2", 4), ("net", "Y1", 5),
                 ("net", "Y1", 7), ("device", "P3", 8), ("net", "VDD", 9)]
    # the second 'p' line continues the row: P2 is on the next line, one column on
    assert st.item("p", 3).line + 1 == st.item("p", 4).line
    assert st.item("p", 6) is None
    n = [(it.kind, it.name, it.column) for it in st.rows["n"]]
    assert n == [("net", "Y1", 1), ("device", "N1", 2), ("net", "VSS", 3),
                 ("net", "VSS", 5), ("device", "N2", 6), ("net", "Y1", 7)]
    assert [it.name for it in st.devices()] == ["P1", "P2", "P3", "N1", "N2"]
    assert [(g.column, g.net) for g in st.gates] == [(2, "A")]
    assert [(t.slot, t.net, t.first, t.last) for t in st.tracks] == [(3, "X", 2, 9)]
    assert [(p.net, p.column, p.slot) for p in st.pins] == [("Q", 9, 4)]
    assert [(l.side, l.net, l.first, l.last) for l in st.lanes] == [("bottom", "A_N", 3, 7), ("top", "A", 2, 8)]
    assert [(r.net, r.column, r.slot) for r in st.risers] == [("A_N", 5, 3)]
    assert [(s.net, s.column, s.low, s.high) for s in st.straps] == [("Y1", 5, 1, 6)]
    assert [(b.slot, b.net, b.first, b.last) for b in st.buses] == [(3, "B", 2, 9)]
    assert [(v.net, v.column, v.slot) for v in st.vias] == [("B", 4, 3)]
    assert [(b.net, b.column, b.low, b.high) for b in st.bars] == [("VSS", 6, 0, 1)]
    assert [(j.net, j.column, j.low, j.high) for j in st.jogs] == [("B", 9, 3, 5)]
    assert [(b.net, b.column) for b in st.bridges] == [("A", 6)]


def test_items_on_last_column_read():
    st = parse(CASES / "stick_edge.stick")
    last = st.width - 1
    assert st.rows["p"][-1].column == st.rows["n"][-1].column == last
    assert st.tracks[0].first == 1
    for it in (st.gates[0], st.pins[0], st.risers[0], st.straps[0], st.vias[0], st.bars[0], st.jogs[0],
               st.bridges[0]):
        assert it.column == last
    assert st.buses[0].last == last
    assert st.tracks[0].last == st.lanes[0].last == last
    assert (st.straps[0].low, st.straps[0].high) == (3, 4)


def test_uncontacted_nets_take_no_column():
    st = parse(CASES / "stick_uncontacted.stick")
    p = [(it.kind, it.name, it.column) for it in st.rows["p"]]
    assert p == [("net", "VDD", 1), ("device", "P1", 2), ("uncontacted", "m1", 2), ("device", "P2", 3),
                 ("net", "Y1", 4), ("net", "Y2", 6), ("device", "P4", 7), ("uncontacted", "m3", 7),
                 ("device", "P3", 8), ("net", "VDD", 9)]
    assert [(r, a.name, net.name, b.name) for r, a, net, b in st.uncontacted()] == [
        ("p", "P1", "m1", "P2"), ("p", "P4", "m3", "P3")]
    # a column holds its device, never the uncontacted net written beside it
    assert st.item("p", 2).name == "P1"
    assert st.item("p", 7).name == "P4"


def test_three_devices_in_series_take_consecutive_columns():
    st = parse(CASES / "layout_series_three.stick", devices={"N1", "N2", "N3"})
    n = [(it.kind, it.name, it.column) for it in st.rows["n"]]
    print(n)
    assert n == [("net", "VSS", 1), ("device", "N1", 2), ("uncontacted", "m1", 2), ("device", "N2", 3),
                 ("uncontacted", "m2", 3), ("device", "N3", 4), ("net", "Y", 5)]
    assert [(r, a.name, net.name, b.name) for r, a, net, b in st.uncontacted()] == [
        ("n", "N1", "m1", "N2"), ("n", "N2", "m2", "N3")]


def test_left_out_devices_keep_their_columns():
    # '.' takes the column of the device it stands for, and the uncontacted net beside it keeps one device
    st = parse(CASES / "stick_left_out.stick")
    p = [(it.kind, it.name, it.column) for it in st.rows["p"]]
    print(p)
    assert p == [("net", "VDD", 1), ("device", "P1", 2), ("uncontacted", "m1", 2), ("empty", ".", 3),
                 ("net", "Y1", 4), ("net", "Y2", 6), ("empty", ".", 7), ("uncontacted", "m3", 7),
                 ("device", "P3", 8), ("net", "VDD", 9), ("empty", ".", 10), ("net", "X", 11)]
    assert [(r, a.name, net.name, b.name) for r, a, net, b in st.uncontacted()] == [
        ("p", "P1", "m1", "."), ("p", ".", "m3", "P3")]
    assert [st.item("p", c) for c in (3, 7, 10)] == [None, None, None]
    assert [it.name for it in st.devices()] == ["P1", "P3", "N1"]


def test_uncontacted_nets_reach_last_column():
    st = parse(CASES / "stick_edge_uncontacted.stick")
    assert st.rows["n"][-1].column == st.width - 1
    assert len(st.uncontacted()) == 2


BAD = {
    "stick_bad_statement.stick": "unknown statement 'wire'",
    "stick_bad_track_column.stick": "column must be a whole number, not 'nine'",
    "stick_bad_track_order.stick": "left to right",
    "stick_bad_device_unknown.stick": "unknown device N9",
    "stick_bad_device_twice.stick": "device N1 is drawn twice",
    "stick_bad_row_ends_on_device.stick": "ends on device N2",
    "stick_bad_break_after_device.stick": "break right after device N2",
    "stick_bad_m2_order.stick": "bottom to top",
    "stick_bad_m2_one_slot.stick": "bottom to top",
    "stick_bad_bar_order.stick": "bar slots run bottom to top, 1 >= 1",
    "stick_bad_bridge.stick": "'bridge' takes a net and a column",
    "stick_past_bus.stick": "bus of B runs outside columns 1..7",
    "stick_past_via.stick": "B at column 8 outside",
    "stick_bad_uncontacted_bus.stick": "'bus' on uncontacted net m1",
    "stick_past_row.stick": "N4 falls on column 8",
    "stick_past_track.stick": "outside columns 1..7",
    "stick_past_track_left.stick": "outside columns 1..7",
    "stick_past_gate.stick": "gate column 8 outside",
    "stick_past_pin.stick": "pin Q at column 8 outside",
    "stick_past_lane.stick": "lane of A runs outside",
    "stick_past_riser.stick": "A at column 8 outside",
    "stick_past_m2.stick": "Y1 at column 8 outside",
    "stick_past_uncontacted.stick": "Y3 falls on column 7",
    "stick_bad_uncontacted_first.stick": "uncontacted net (Y1) must stand right after a device",
    "stick_bad_uncontacted_after_net.stick": "uncontacted net (m1) must stand right after a device",
    "stick_bad_uncontacted_after_break.stick": "uncontacted net (m1) must stand right after a device",
    "stick_bad_uncontacted_pair.stick": "uncontacted net (m2) must stand right after a device",
    "stick_bad_break_after_uncontacted.stick": "break right after uncontacted net (m1)",
    "stick_bad_row_ends_uncontacted.stick": "ends on uncontacted net (m1)",
    "stick_bad_uncontacted_name.stick": "uncontacted net '1m' is not a name",
    "stick_bad_uncontacted_twice.stick": "uncontacted net (m1) is written twice (first at line 4)",
    "stick_bad_uncontacted_contacted.stick": "net m1 is uncontacted at line 4 and contacted at column 6",
    "stick_bad_uncontacted_track.stick": "'track' on uncontacted net m1",
    "stick_bad_uncontacted_m2.stick": "'m2' on uncontacted net m1",
    "stick_bad_uncontacted_pin.stick": "'pin' on uncontacted net m1",
    "stick_bad_uncontacted_lane.stick": "'lane' on uncontacted net m1",
    "stick_bad_uncontacted_riser.stick": "'riser' on uncontacted net m1",
    "stick_bad_uncontacted_gate.stick": "'gate' on uncontacted net m1",
    "stick_bad_left_out_both.stick": "uncontacted net (m1) has no device on either side",
    "stick_bad_left_out_net.stick": "'.' stands in a device's place, not a net's",
    "stick_bad_row_ends_empty.stick": "ends on an empty device place",
    "stick_bad_break_after_empty.stick": "break right after an empty device place",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_stick_names_file_and_line(name):
    path = CASES / name
    with pytest.raises(StickError) as err:
        parse(path, devices={"N1", "N2", "N3", "N4"})
    message = str(err.value)
    assert message.startswith(f"{path}:{error_line(path)}: "), message
    assert BAD[name] in message


@pytest.mark.parametrize("head, place", [("track", "columns 2 to 3"), ("m2", "column 2"), ("pin", "column 2"),
                                         ("riser", "column 2")])
def test_contact_on_uncontacted_net_names_its_column(head, place):
    # N1 (m1) N2 stand in columns 2 and 3 of row n, and each case puts a contact on m1
    path = CASES / f"stick_bad_uncontacted_{head}.stick"
    with pytest.raises(StickError) as err:
        parse(path)
    message = str(err.value)
    print(message)
    assert message == (f"{path}:{error_line(path)}: '{head}' on uncontacted net m1 at {place}, which lies between "
                       "columns 2 and 3 of row n (line 4); it has no contact to reach")


def test_missing_file_names_it(tmp_path):
    path = tmp_path / "absent.stick"
    with pytest.raises(StickError, match=re.escape(str(path))):
        parse(path)


def test_stick_not_utf8_names_file():
    # a micro sign typed in Latin-1 in a comment
    path = CASES / "stick_bad_latin1.stick"
    with pytest.raises(StickError, match=re.escape(str(path))):
        parse(path)


def test_stick_without_cell_fails():
    path = CASES / "stick_bad_no_cell.stick"
    with pytest.raises(StickError, match=re.escape(f"{path}:0: no 'cell'")):
        parse(path)
