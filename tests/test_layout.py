"""Layout generator tests."""
import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from tech import template as T
from tech.rules import layers, rules
from uf.layout import Generator, LayoutError, build, draw
from uf.netlist import ROOT, devices, load_cell
from uf.stick import parse

from test_case_drc import series_stack

CELL = "uf_dp2lp_or2_1"
STICK = ROOT / "cells" / f"{CELL}.stick"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def devs():
    return devices(load_cell(CELL))


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*layers()[name])))


def gates(layout, cell):
    """Transistor gates: GatPoly over Activ, one merged region per gate."""
    return (region(layout, cell, "Activ") & region(layout, cell, "GatPoly")).merged().count()


def test_cell_draws_with_boundary_and_one_gate_per_device(tmp_path, devs):
    gds = build(CELL, out=tmp_path / f"{CELL}.gds")
    ly = db.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == [CELL]
    cell = ly.top_cell()
    width = parse(STICK).width
    assert width <= 36
    box = region(ly, cell, T.BOUNDARY).bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() * ly.dbu == pytest.approx(width * T.SITE)
    assert box.height() * ly.dbu == pytest.approx(T.HEIGHT)
    n_devices = len(parse(STICK).devices())
    assert n_devices == len(devs) == 28
    assert gates(ly, cell) == n_devices


def test_stick_without_p1_draws_27_gates(devs):
    # an incomplete stick is drawn as it stands
    stick = parse(CASES / "layout_no_p1.stick", devices=set(devs))
    assert "P1" not in {it.name for it in stick.devices()}
    drawing = draw(stick, devs)
    assert gates(drawing.layout, drawing.cell) == 27


def test_gate_without_track_or_lane_names_line(devs):
    path = CASES / "layout_gate_no_track.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}:4: gate of INV_N (net X)")):
        draw(parse(path), devs)


def test_inverter_draws(devs):
    drawing = draw(parse(CASES / "layout_inverter.stick"), devs)
    assert gates(drawing.layout, drawing.cell) == 2


@pytest.mark.parametrize("case", ["layout_metal1_short", "layout_metal1_touch"])
def test_metal1_of_two_nets_overlapping_names_both(devs, case):
    # The short case runs X and Q over the same columns. The touch case is layout_inverter.stick
    # with X one column longer.
    path = CASES / f"{case}.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}: Metal1 of nets Q and X touch")):
        draw(parse(path), devs)


@pytest.mark.parametrize("widths", [(0.50, 0.80), (0.80, 0.50)])
@pytest.mark.parametrize("row, names", [("n", ("N1", "N2")), ("p", ("P1", "P2"))])
def test_widest_device_sets_gate_slots(devs, row, names, widths):
    path = CASES / f"layout_gate_slots_{row}.stick"
    # with both at 0.50 um the poly contacts fit
    draw(parse(path), devs)
    sized = dict(devs)
    for name, w in zip(names, widths):
        sized[name] = dataclasses.replace(devs[name], w_um=w)
    # whichever comes first, the 0.80 um device moves the contacts' slot out of reach
    with pytest.raises(LayoutError, match=re.escape(f"{path}:5: gate of {names[0]}")):
        draw(parse(path), sized)


def test_two_finger_device_fails(devs):
    two = dict(devs)
    two["N5"] = dataclasses.replace(devs["N5"], nf=2)
    with pytest.raises(LayoutError, match="N5 has 2 fingers"):
        draw(parse(STICK), two)


def test_series_pair_shares_one_activ_without_contact(devs):
    drawing = draw(parse(CASES / "layout_series.stick"), devs)
    ly, cell = drawing.layout, drawing.cell
    channels = (region(ly, cell, "Activ") & region(ly, cell, "GatPoly")).merged()
    centres = sorted(box.center().x * ly.dbu for box in (p.bbox() for p in channels.each()))
    assert centres == pytest.approx([2 * T.SITE, 3 * T.SITE])

    # one Activ under the stack, and no Cont on it between the gates
    stack = [p for p in region(ly, cell, "Activ").merged().each()
             if T.VSS_TAP_Y[1] < p.bbox().bottom * ly.dbu and p.bbox().top * ly.dbu < T.VDD_TAP_Y[0]]
    assert len(stack) == 1
    between = db.Region(db.Box(round(2 * T.SITE / ly.dbu), stack[0].bbox().bottom,
                               round(3 * T.SITE / ly.dbu), stack[0].bbox().top))
    assert (region(ly, cell, "Cont") & between).is_empty()


@pytest.fixture(scope="module")
def stack_devs(devs):
    return series_stack(devs)


def least_space(pairs, dbu):
    """The least distance in um of a space or separation check's edge pairs."""
    return min(pair.distance() for pair in pairs.each()) * dbu


def test_three_series_gates_on_one_slot_are_refused_for_metal1_area(stack_devs):
    # three one-column gate tracks side by side on slot 4: B's has no room to reach M1.d
    path = CASES / "layout_series_three.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}: Metal1 of net B near (1.440, 1.880) um holds "
                                                    "0.0416 um2, under M1.d 0.09 um2, and has no room to lengthen")):
        draw(parse(path, devices=set(stack_devs)), stack_devs)


def test_three_series_gates_keep_the_rules_one_site_apart(stack_devs):
    drawing = draw(parse(CASES / "layout_series_three_slots.stick", devices=set(stack_devs)), stack_devs)
    ly, cell = drawing.layout, drawing.cell
    dbu, r = ly.dbu, rules()
    activ, poly, cont = (region(ly, cell, name).merged() for name in ("Activ", "GatPoly", "Cont"))

    # gates one site apart
    channels = (activ & poly).merged()
    boxes = sorted((p.bbox() for p in channels.each()), key=lambda box: box.left)
    centres = [box.center().x * dbu for box in boxes]
    print(f"gates at x = {', '.join(f'{x:.3f}' for x in centres)} um, site {T.SITE:.2f} um")
    assert centres == pytest.approx([2 * T.SITE, 3 * T.SITE, 4 * T.SITE])

    # one Activ under the stack, and no Cont on it between the outer gates
    stack = activ.interacting(channels)
    assert stack.count() == 1
    between = db.Region(db.Box(boxes[0].right, boxes[0].bottom, boxes[-1].left, boxes[-1].top))
    assert (cont & between).is_empty()
    assert "m1" not in drawing.nets["Metal1"] and "m2" not in drawing.nets["Metal1"]

    # Gat.b between every piece of GatPoly, poly contact pads included
    space = least_space(poly.space_check(round(1.0 / dbu)), dbu)
    print(f"least GatPoly space {space:.3f} um, Gat.b {r['Gat.b']:.3f} um")
    assert space >= r["Gat.b"] - 1e-9
    assert poly.space_check(round(r["Gat.b"] / dbu)).is_empty()

    # Cnt.f from the contacts of VSS and Y to GatPoly
    diffusion_cont = cont & stack
    columns = sorted(p.bbox().center().x * dbu / T.SITE for p in diffusion_cont.each())
    assert columns == pytest.approx([1, 5])
    separation = least_space(diffusion_cont.separation_check(poly, round(1.0 / dbu)), dbu)
    print(f"least Cont to GatPoly separation {separation:.3f} um, Cnt.f {r['Cnt.f']:.3f} um")
    assert separation >= r["Cnt.f"] - 1e-9

    # Act.c of Activ on both sides of every gate
    reach = round(r["Act.c"] / dbu)
    for box in boxes:
        assert (db.Region(db.Box(box.left - reach, box.bottom, box.right + reach, box.top)) - activ).is_empty()
    ends = stack.bbox()
    tails = (boxes[0].left - ends.left, ends.right - boxes[-1].right)
    print(f"Activ runs {tails[0] * dbu:.3f} and {tails[1] * dbu:.3f} um past the outer gates, "
          f"Act.c {r['Act.c']:.3f} um")
    assert min(tails) * dbu >= r["Act.c"] - 1e-9


def test_series_gate_without_poly_access_names_its_column(stack_devs):
    path = CASES / "layout_series_three_no_access.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}:{error_line(path)}: gate of N2 (net B) at column 3 "
                                                    "reaches neither a lane nor a track of B")):
        draw(parse(path), stack_devs)


@pytest.mark.parametrize("case, message", [
    ("layout_series_not_terminal", "uncontacted net (m1) is not a terminal of P5"),
    ("layout_series_third_device", "uncontacted net (Y2) also reaches N6, P4 in the module"),
])
def test_uncontacted_net_must_join_its_two_neighbours_alone(devs, case, message):
    path = CASES / f"{case}.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}:4: {message}")):
        draw(parse(path), devs)


def test_left_out_series_device_ends_the_activ_act_c_past_its_gate(devs):
    # P6 is left out: P5 alone on its Activ, which stops Act.c past the gate, and nothing in column 3
    drawing = draw(parse(CASES / "layout_series_left_out.stick"), devs)
    ly, cell = drawing.layout, drawing.cell
    dbu = ly.dbu
    assert gates(ly, cell) == 1
    stack = [p.bbox() for p in region(ly, cell, "Activ").merged().each()
             if T.VSS_TAP_Y[1] < p.bbox().bottom * dbu and p.bbox().top * dbu < T.VDD_TAP_Y[0]]
    assert len(stack) == 1
    gate_edge = 2 * T.SITE + devs["P5"].l_um / 2
    tail = stack[0].right * dbu - gate_edge
    print(f"Activ ends {tail:.3f} um past P5's gate, Act.c {rules()['Act.c']:.3f} um")
    assert rules()["Act.c"] - 1e-9 <= tail < rules()["Act.c"] + T.row().grid
    column = db.Region(db.Box(round((3 * T.SITE - 0.1) / dbu), 0, round((3 * T.SITE + 0.1) / dbu),
                              round(T.HEIGHT / dbu)))
    assert (region(ly, cell, "GatPoly") & column).is_empty()
    assert (region(ly, cell, "Activ") & column & db.Region(stack[0])).is_empty()


def test_left_out_series_device_refused_when_its_partner_is_drawn(devs):
    path = CASES / "layout_series_left_out_drawn.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}:4: uncontacted net (m5) ends a run at an empty place, "
                                                    "but P6 also reaches it")):
        draw(parse(path), devs)


@pytest.mark.parametrize("name", ["P5", "P6"])
def test_series_gates_keep_gat_b(devs, name):
    # A poly contact pad is 0.30 um wide, so a gate up to 0.30 um long keeps Gat.b at one site.
    path = CASES / "layout_series.stick"
    longer = dict(devs)
    longer[name] = dataclasses.replace(devs[name], l_um=0.30)
    draw(parse(path), longer)
    longer[name] = dataclasses.replace(devs[name], l_um=0.305)
    with pytest.raises(LayoutError, match=re.escape(f"{path}:5: gates of P5 and P6 would be 0.1775 um apart")):
        draw(parse(path), longer)


@pytest.mark.parametrize("name", ["P5", "P6"])
def test_series_pair_of_unequal_width_fails(devs, name):
    # One grid step wider on either side puts an Activ step 0.175 um from the wider gate.
    path = CASES / "layout_series.stick"
    wider = dict(devs)
    wider[name] = dataclasses.replace(devs[name], w_um=0.505)
    with pytest.raises(LayoutError, match=re.escape(f"{path}:5: P5 and P6 differ in width")):
        draw(parse(path), wider)


def test_contact_keeps_cnt_f_from_gate(devs):
    path = CASES / "layout_inverter.stick"
    longer = dict(devs)
    longer["INV_P"] = dataclasses.replace(devs["INV_P"], l_um=0.58)
    draw(parse(path), longer)
    longer["INV_P"] = dataclasses.replace(devs["INV_P"], l_um=0.585)
    with pytest.raises(LayoutError, match=re.escape(f"{path}:4: contact of Q at column 1 would be 0.1075 um "
                                                    "from the gate of INV_P, under Cnt.f")):
        draw(parse(path), longer)


def test_via_pad_reaches_its_own_metal_rather_than_leave_a_notch(devs):
    drawing = draw(parse(CASES / "layout_via_pad_fill.stick"), devs)
    q = drawing.nets["Metal1"]["Q"].merged()
    assert q.space_check(round(rules()["M1.b"] / drawing.layout.dbu)).is_empty()


def net_region(drawing, layer, net):
    return drawing.nets[layer][net].merged()


def column_box(column, y1, y2, dbu=0.001):
    x = T.column_x(column)
    return db.Region(db.Box(round((x - 0.01) / dbu), round(y1 / dbu), round((x + 0.01) / dbu), round(y2 / dbu)))


def test_bus_joins_two_vias_and_ends_by_its_last_column(devs):
    # a via at each end column's cap, half a Metal2 width past a column without one
    drawing = draw(parse(CASES / "layout_bus.stick"), devs)
    ly, cell, dbu = drawing.layout, drawing.cell, drawing.layout.dbu
    row, r = T.row(), rules()
    assert region(ly, cell, "Via1").merged().count() == 2
    m2 = net_region(drawing, "Metal2", "X")
    assert m2.count() == 1
    box = m2.bbox()
    left = T.column_x(2) - (row.via / 2 + r["V1.c1"])
    right = T.column_x(6) + row.m2_width / 2
    print(f"bus of X from {box.left * dbu:.3f} to {box.right * dbu:.3f} um")
    assert box.left * dbu == pytest.approx(left)
    assert box.right * dbu == pytest.approx(right)

    # The via on the gate's poly contact has little Metal1 under it, so its pad grows to M1.d.
    m1 = net_region(drawing, "Metal1", "X")
    y = row.slots[4]
    piece = m1.interacting(column_box(2, y - 0.01, y + 0.01))
    area = sum(poly.area() for poly in piece.each()) * dbu * dbu
    print(f"Metal1 of X under the via at column 2: {area:.4f} um2")
    assert area >= r["M1.d"] - 1e-9


@pytest.mark.parametrize("case, message", [
    ("layout_bus_no_bus", "via of X at column 2 slot 4 meets no bus of it on that slot"),
    ("layout_bus_no_metal1", "via of X at column 5 slot 4 meets no Metal1 of it there"),
])
def test_via_needs_bus_and_metal1_of_its_net(devs, case, message):
    path = CASES / f"{case}.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}:{error_line(path)}: {message}")):
        draw(parse(path), devs)


def error_line(path):
    lines = path.read_text().splitlines()
    return next(i for i, text in enumerate(lines, start=1) if text.rstrip().endswith("# error"))


def test_gate_whose_lane_lies_across_a_contact_takes_the_track(devs):
    drawing = draw(parse(CASES / "layout_lane_gives_way.stick"), devs)
    row = T.row()
    poly = net_region(drawing, "GatPoly", "A")
    # P5's gate at column 2 stops at its poly contact; N5's at column 3 reaches the lane
    assert (poly & column_box(2, row.lane_bottom[1], row.n_act_bottom)).is_empty()
    assert not (poly & column_box(3, row.lane_bottom[0], row.lane_bottom[1])).is_empty()


def test_gate_without_a_way_past_the_other_row_fails(devs):
    path = CASES / "layout_lane_blocked.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}:{error_line(path)}: GatPoly of A at column 2 "
                                                    "would cross net Y1 in row n")):
        draw(parse(path), devs)


def test_gate_reaches_every_lane_over_its_column(devs):
    drawing = draw(parse(CASES / "layout_two_lanes.stick"), devs)
    row = T.row()
    poly = net_region(drawing, "GatPoly", "A")
    piece = poly.interacting(column_box(2, row.slots[4] - 0.01, row.slots[4] + 0.01))
    box = piece.bbox()
    dbu = drawing.layout.dbu
    assert piece.count() == 1
    assert box.bottom * dbu == pytest.approx(row.lane_bottom[0])
    assert box.top * dbu == pytest.approx(row.lane_top[1])


def test_bridge_joins_the_two_lanes(devs):
    drawing = draw(parse(CASES / "layout_bridge.stick"), devs)
    assert net_region(drawing, "GatPoly", "A").count() == 1


@pytest.mark.parametrize("case, message", [
    ("layout_bridge_one_lane", "bridge of A at column 4 needs a lane of it on both sides, and finds bottom"),
    ("layout_bridge_across", "GatPoly of A at column 3 would cross net VSS in row n"),
])
def test_bridge_needs_both_lanes_and_empty_rows(devs, case, message):
    path = CASES / f"{case}.stick"
    with pytest.raises(LayoutError, match=re.escape(f"{path}:{error_line(path)}: {message}")):
        draw(parse(path), devs)


@pytest.mark.parametrize("net, column, rail", [("VSS", 4, T.VSS_RAIL_Y), ("VDD", 5, T.VDD_RAIL_Y)])
def test_rail_bar_runs_on_to_its_rail(devs, net, column, rail):
    drawing = draw(parse(CASES / "layout_rail_bar.stick"), devs)
    row = T.row()
    metal = net_region(drawing, "Metal1", net)
    slot = 0 if net == "VSS" else 8
    piece = metal.interacting(column_box(column, row.slots[slot] - 0.01, row.slots[slot] + 0.01))
    assert piece.count() == 1
    assert not (piece & column_box(column, rail[0], rail[1])).is_empty()


def test_stub_gives_way_to_another_nets_via_and_bar(devs):
    # Y1's NMOS contact at column 5 keeps its pad and its stub to nothing past B's bar and via
    drawing = draw(parse(CASES / "layout_stub_gives_way.stick"), devs)
    row = T.row()
    y1 = net_region(drawing, "Metal1", "Y1")
    assert (y1 & column_box(5, row.slots[2], row.slots[6])).is_empty()
    assert not (y1 & column_box(4, row.slots[7], row.slots[8])).is_empty()


def test_jog_joins_buses_on_two_slots(devs):
    drawing = draw(parse(CASES / "layout_jog.stick"), devs)
    assert net_region(drawing, "Metal2", "B").count() == 1


def twin(name, known):
    """The NOR-half twin of an OR-half name and back. The rails are their own twins."""
    if name + "_N" in known:
        return name + "_N"
    return name[:-2] if name.endswith("_N") else name


def test_halves_mirror_about_the_middle(devs):
    # N1 and N1_N change sides and so stay mirror images of each other.
    stick = parse(STICK)
    generator = Generator(stick, devs)
    generator.draw()
    known = {it.name for key in ("p", "n") for it in stick.rows[key]}
    for key in ("p", "n"):
        for it in stick.rows[key]:
            if it.kind == "uncontacted":
                continue
            mirror = stick.item(key, stick.width - it.column)
            print(f"row {key} column {it.column}: {it.name} mirrors {mirror.name}")
            assert (mirror.kind, mirror.name) == (it.kind, twin(it.name, known))
            if it.kind == "net":
                assert ((key, it.column) in generator.contacted) == ((key, mirror.column) in generator.contacted)
    found = {net.name for _, _, net, _ in stick.uncontacted()}
    assert found == {"m1", "m3", "m5", "m1_N", "m3_N", "m5_N"}


def test_n1_source_hangs_on_one_strap(devs):
    # The planted fault cut_n1_source deletes one statement. Without it, N1's source contact must
    # keep nothing but its own pad.
    stick = parse(STICK)
    n1 = next(it for it in stick.rows["n"] if it.name == "N1")
    column = next(c for c in (n1.column - 1, n1.column + 1) if stick.item("n", c).name == devs["N1"].s)
    straps = [s for s in stick.straps if (s.net, s.column) == (devs["N1"].s, column)]
    assert len(straps) == 1
    cut = dataclasses.replace(stick, straps=[s for s in stick.straps if s is not straps[0]])
    drawing = draw(cut, devs)
    dbu = drawing.layout.dbu
    row = T.row()
    x, y = T.column_x(column), row.slots[row.n_cont_slot]
    probe = db.Region(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))
    piece = region(drawing.layout, drawing.cell, "Metal1").merged().interacting(probe)
    box = piece.bbox()
    assert piece.count() == 1
    assert (region(drawing.layout, drawing.cell, "Cont") & piece).count() == 1

    # its own pad, lengthened along the slot to the least Metal1 area and no further
    r = rules()
    width = box.width() * dbu
    print(f"N1's source pad {width:.3f} x {box.height() * dbu:.3f} um, M1.d {r['M1.d']} um2")
    assert box.height() * dbu == pytest.approx(row.m1_width)
    assert r["M1.d"] - 1e-9 <= width * row.m1_width < r["M1.d"] + row.m1_width * row.grid + 1e-9


IMPROVED = "uf_dp2li_or2_1"
IMPROVED_STICK = ROOT / "cells" / f"{IMPROVED}.stick"


@pytest.fixture(scope="module")
def improved_devs():
    return devices(load_cell(IMPROVED))


def test_improved_or_draws_every_device(tmp_path, improved_devs):
    gds = build(IMPROVED, out=tmp_path / f"{IMPROVED}.gds")
    ly = db.Layout()
    ly.read(str(gds))
    stick = parse(IMPROVED_STICK)
    print(f"{IMPROVED}: {len(stick.devices())} devices on {stick.width} sites")
    assert stick.width == 60
    assert len(stick.devices()) == len(improved_devs) == 40
    assert gates(ly, ly.top_cell()) == 40


def test_improved_or_halves_mirror_about_the_shared_vdd(improved_devs):
    # every item's mirror is its _N twin, with no exchange between the halves
    stick = parse(IMPROVED_STICK)
    generator = Generator(stick, improved_devs)
    generator.draw()
    known = {it.name for key in ("p", "n") for it in stick.rows[key]}
    for key in ("p", "n"):
        for it in stick.rows[key]:
            if it.kind == "uncontacted":
                continue
            mirror = stick.item(key, stick.width - it.column)
            assert (mirror.kind, mirror.name) == (it.kind, twin(it.name, known))
            if it.kind == "net":
                assert ((key, it.column) in generator.contacted) == ((key, mirror.column) in generator.contacted)
    middles = {"m1", "m3", "m5", "m7", "m9", "m11"}
    assert {net.name for _, _, net, _ in stick.uncontacted()} == middles | {m + "_N" for m in middles}


def test_improved_or_drawing_mirrors_but_for_b_and_the_change_over(improved_devs):
    # The halves differ where the gates and sources of B and B_N meet the other Metal2 bus and
    # where the input rails change over in the middle. The poly lanes are not mirrored.
    stick = parse(IMPROVED_STICK)
    drawing = draw(stick, improved_devs)
    ly, cell = drawing.layout, drawing.cell
    width = round(stick.width * T.SITE / ly.dbu)
    rails = ("B", "B_N")
    columns_b = {it.column for key in ("p", "n") for it in stick.rows[key]
                 if (it.kind == "net" and it.name in rails)
                 or (it.kind == "device" and improved_devs[it.name].g in rails)}
    assert columns_b == {1, 2, 3, 5, 6, 7, 21, 22, 23, 25, 26, 27,
                         33, 34, 35, 37, 38, 39, 53, 54, 55, 57, 58, 59}
    # the mirror of each layer
    for name in ("Cont", "Metal1", "Via1", "Metal2"):
        shapes = region(ly, cell, name).merged()
        differ = shapes ^ shapes.transformed(db.Trans(db.Trans.M90, width, 0)).merged()
        columns = {p.bbox().center().x * ly.dbu / T.SITE for p in differ.each()}
        print(f"{name}: {differ.count()} differing pieces, at columns {sorted(round(c, 3) for c in columns)}")
        for column in columns:
            assert round(column) in columns_b or 26.5 < column < 33.5 or column < 1.5 or column > 58.5

    # gates, wells and pins mirror exactly
    gate_shapes = (region(ly, cell, "Activ") & region(ly, cell, "GatPoly")).merged()
    for name, shapes in [("gates", gate_shapes)] + [(name, region(ly, cell, name).merged())
                                                     for name in ("Activ", "Metal1.pin", "NWell", "pSD")]:
        differ = shapes ^ shapes.transformed(db.Trans(db.Trans.M90, width, 0))
        print(f"{name}: {differ.count()} differing pieces")
        assert differ.is_empty()


def small_pieces_after(devs, boxes):
    """Metal1 of the inverter case with `boxes` (um) added on net Z, after small_pieces."""
    generator = Generator(parse(CASES / "layout_inverter.stick"), devs)
    for box in boxes:
        generator.d.box("Metal1", *box, "Z")
    generator.small_pieces()
    return generator.d.nets["Metal1"]["Z"].merged()


@pytest.mark.parametrize("length, grows", [(0.500, False), (0.495, True)])
def test_small_piece_grows_only_under_m1_d(devs, length, grows):
    # a 0.18 um Metal1 box exactly at M1.d (0.09 um2) and one grid step short of it, on slot 8
    x, y = T.column_x(4), T.row().slots[8]
    piece = small_pieces_after(devs, [(x - 0.13, y - 0.09, x - 0.13 + length, y + 0.09)])
    area = sum(p.area() for p in piece.each()) * 1e-6
    print(f"{length:.3f} um long: {area:.5f} um2 after small_pieces")
    assert piece.count() == 1
    assert (area > 0.18 * length + 1e-9) == grows
    assert area >= rules()["M1.d"] - 1e-9


def test_small_piece_joins_no_piece_of_its_own_net(devs):
    # two pads of Z 0.30 um apart on slot 8, neither at M1.d: the space between them stays open
    x, y = T.column_x(3), T.row().slots[8]
    piece = small_pieces_after(devs, [(x - 0.13, y - 0.08, x + 0.13, y + 0.08),
                                      (x + 0.43, y - 0.08, x + 0.69, y + 0.08)])
    assert piece.count() == 2
    assert all(p.area() * 1e-6 >= rules()["M1.d"] - 1e-9 for p in piece.each())


def test_small_piece_that_is_no_box_is_refused(devs):
    # an L of Z under M1.d
    x, y = T.column_x(4), T.row().slots[8]
    with pytest.raises(LayoutError, match=r"Metal1 of net Z near .* holds 0\.0[0-9]+ um2, under M1.d 0.09 um2, "
                                          r"and is no box to lengthen"):
        small_pieces_after(devs, [(x - 0.08, y - 0.08, x + 0.08, y + 0.08), (x - 0.08, y, x + 0.2, y + 0.08)])
