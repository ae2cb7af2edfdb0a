"""Cell template tests."""
import re

import klayout.db as db
import pytest

from tech import template as T
from tech.rules import kit_file, layers, rules

GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
EPS = 1e-9


def boxes(layout, cell, name):
    """Boxes of one kit layer in the cell, in um, merged pieces kept apart."""
    index = layout.find_layer(*layers()[name])
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox() for p in region.each())]


def lef_block(text, head, name):
    match = re.search(rf"^\s*{head}\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.S | re.M)
    assert match, f"{head} {name} missing from the kit LEF"
    return match.group(1)


def lef_pin_rects(macro, pin):
    block = lef_block(macro, "PIN", pin)
    return {tuple(float(v) for v in r) for r in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", block)}


@pytest.fixture(scope="module")
def kit():
    """Every KIT value measured again from sg13g2_inv_1 in the kit GDS and LEF, by KIT key."""
    ly = db.Layout()
    ly.read(str(kit_file(GDS)))
    cell = ly.cell(T.KIT_CELL)
    assert cell is not None, f"{T.KIT_CELL} missing from {GDS}"
    text = kit_file(LEF).read_text()
    site = lef_block(text, "SITE", T.SITE_NAME)
    macro = lef_block(text, "MACRO", T.KIT_CELL)

    [(bx0, by0, bx1, by1)] = boxes(ly, cell, "prBoundary.boundary")
    width = bx1 - bx0
    site_w, site_h = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", site).groups())
    macro_w, macro_h = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro).groups())
    assert (macro_w, macro_h) == (width, by1 - by0)
    assert site_h == by1 - by0

    # rails: the Metal1.pin boxes that span the cell; the drawn Metal1 must cover them
    rails = sorted(b for b in boxes(ly, cell, "Metal1.pin") if (b[0], b[2]) == (bx0, bx1))
    assert len(rails) == 2
    m1 = db.Region(cell.begin_shapes_rec(ly.find_layer(*layers()["Metal1"])))
    for rail in rails:
        assert (db.Region(db.Box(*(round(v / ly.dbu) for v in rail))) - m1).is_empty()
    vss, vdd = rails
    assert lef_pin_rects(macro, "VSS") >= {vss}
    assert lef_pin_rects(macro, "VDD") >= {vdd}

    (nw,) = boxes(ly, cell, "NWell")
    psd_tap, psd_pmos = sorted(boxes(ly, cell, "pSD"), key=lambda b: b[1])

    def overhang(*shapes):
        """How far the shapes reach past both side edges; the same on each side and shape."""
        sides = {round(v, 3) for b in shapes for v in (bx0 - b[0], b[2] - bx1)}
        assert len(sides) == 1, sides
        return sides.pop()

    taps = sorted((b for b in boxes(ly, cell, "Activ") if (b[0], b[2]) == (bx0, bx1)), key=lambda b: b[1])
    assert len(taps) == 2
    vss_tap, vdd_tap = taps

    def conts_in(tap):
        return sorted({b for b in boxes(ly, cell, "Cont") if b[1] >= tap[1] and b[3] <= tap[3]})

    vss_conts, vdd_conts = conts_in(vss_tap), conts_in(vdd_tap)
    for conts in (vss_conts, vdd_conts):
        xs = [b[0] for b in conts]
        assert len({b[1] for b in conts}) == 1
        # one tap contact per site
        assert [round(b - a, 3) for a, b in zip(xs, xs[1:])] == [site_w] * (len(xs) - 1)
        assert len(xs) == round(width / site_w)
    assert vss_conts[0][0] == vdd_conts[0][0]

    return {
        "height": by1 - by0,
        "site": site_w,
        "vss_rail_y": (vss[1], vss[3]),
        "vdd_rail_y": (vdd[1], vdd[3]),
        "nwell_y": (nw[1], nw[3]),
        "nwell_x_ext": overhang(nw),
        "psd_pmos_y": (psd_pmos[1], psd_pmos[3]),
        "psd_tap_y": (psd_tap[1], psd_tap[3]),
        "psd_x_ext": overhang(psd_tap, psd_pmos),
        "vss_tap_y": (vss_tap[1], vss_tap[3]),
        "vdd_tap_y": (vdd_tap[1], vdd_tap[3]),
        "tap_cont_x0": vss_conts[0][0],
        "vss_tap_cont_y": vss_conts[0][1],
        "vdd_tap_cont_y": vdd_conts[0][1],
        "site_name": re.search(r"^\s*SITE\s+(\S+)\s*;", macro, re.M).group(1),
        "symmetry": " ".join(re.search(r"SYMMETRY\s+([^;]+);", macro).group(1).split()),
    }


def test_every_kit_value_is_measured(kit):
    assert set(kit) == set(T.KIT)


@pytest.mark.parametrize("key", sorted(T.KIT))
def test_kit_value_matches_kit_shape(kit, key):
    value, source, shape = T.KIT[key]
    assert source in (T.KIT_CELL, "sg13g2_stdcell.lef")
    if isinstance(value, str):
        assert kit[key] == value, shape
    else:
        assert kit[key] == pytest.approx(value, abs=EPS), shape


# check the row geometry against the rule table
def test_slots_keep_m1_space_from_both_rails():
    r, row = rules(), T.row()
    half = row.m1_width / 2
    assert row.m1_width >= r["M1.a"] - EPS
    assert row.slots[0] - half - T.VSS_RAIL_Y[1] >= r["M1.b"] - EPS
    assert T.VDD_RAIL_Y[0] - (row.slots[-1] + half) >= r["M1.b"] - EPS
    for low, high in zip(row.slots, row.slots[1:]):
        assert high - low - row.m1_width >= r["M1.b"] - EPS


def test_lanes_clear_taps_and_end_caps():
    r, row = rules(), T.row()
    for y1, y2 in (row.lane_bottom, row.lane_top):
        assert y2 - y1 >= r["Gat.a"] - EPS
    assert row.lane_bottom[0] - T.VSS_TAP_Y[1] >= r["Gat.d"] - EPS
    assert T.VDD_TAP_Y[0] - row.lane_top[1] >= r["Gat.d"] - EPS
    assert row.endcap >= r["Gat.c"] - EPS
    assert (row.n_act_bottom - row.endcap) - row.lane_bottom[1] >= r["Gat.b"] - EPS
    assert row.lane_top[0] - (row.p_act_top + row.endcap) >= r["Gat.b"] - EPS


def test_gate_slots_keep_cnt_e_from_both_activ_rows():
    r, row = rules(), T.row()
    w = 0.50
    n_top, p_bottom = row.n_act_bottom + w, row.p_act_top - w
    chosen = row.gate_slots(n_top, p_bottom)
    assert chosen
    half = row.cont / 2
    for i, y in enumerate(row.slots):
        clear = (y - half - n_top >= r["Cnt.e"] - EPS) and (p_bottom - (y + half) >= r["Cnt.e"] - EPS)
        assert (i in chosen) == clear, f"slot {i} at y={y}"
