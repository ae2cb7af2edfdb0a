"""Layout generator: draws a cell's stick on the template with klayout.db.

    python -m uf.layout CELL      cells/CELL.stick + cells/CELL.py -> build/gds/CELL.gds

It draws what the stick says: Activ runs with shared diffusion, GatPoly over each device with a
poly contact on a track of its gate net, Cont and Metal1 on every diffusion column that a track,
a rail, a pin or the other row joins, Metal1 tracks, rails, taps under both rails, NWell, pSD,
pins with labels and the boundary. W, L and fingers come from the Hdl21 module. A device of the
module that the stick leaves out is not drawn: completeness is LVS's to judge. The generator
refuses only what it cannot draw: an unknown device, a gate with no track of its net, and Metal1
or GatPoly of two nets that touch.
"""
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from tech import template as T
from tech.rules import layers, rules, snap
from uf.stick import parse

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001


class LayoutError(ValueError):
    """A stick that cannot be drawn; the message names the stick file and line."""


def _dbu(value):
    return int(round(value / DBU))


class Drawing:
    """Shapes of one flat cell, with Metal1 and GatPoly kept per net for the short check."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.nets = {"Metal1": defaultdict(db.Region), "GatPoly": defaultdict(db.Region)}
        self.origin = {}

    def layer(self, name):
        number, datatype = layers()[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2, net=None, origin=None):
        box = db.Box(_dbu(min(x1, x2)), _dbu(min(y1, y2)), _dbu(max(x1, x2)), _dbu(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        base = name.split(".")[0]
        if net is not None and base in self.nets and not name.endswith((".pin", ".text")):
            self.nets[base][net].insert(box)
            self.origin[(base, net, box.center().x, box.center().y)] = origin

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(_dbu(x), _dbu(y))))

    def shorts(self):
        """Pairs of nets whose Metal1 or GatPoly touch or overlap."""
        found = []
        for layer, per_net in self.nets.items():
            names = sorted(per_net)
            merged = {n: per_net[n].merged() for n in names}
            for i, a in enumerate(names):
                grown = merged[a].sized(1)
                for b in names[i + 1:]:
                    touch = grown & merged[b]
                    if not touch.is_empty():
                        c = touch.bbox().center()
                        found.append((layer, a, b, c.x * DBU, c.y * DBU))
        return found


def draw(stick, devices, name=None):
    """Draw `stick` with device sizes and gate nets from `devices`; return the Drawing."""
    r = rules()
    row = T.row()
    where = stick.where
    known = set(devices)
    for it in stick.devices():
        if it.name not in known:
            raise LayoutError(f"{where(it.line)}: unknown device {it.name}: the cell's module has no such device")
        if devices[it.name].nf != 1:
            raise LayoutError(f"{where(it.line)}: {it.name} has {devices[it.name].nf} fingers; "
                              "the stick generator draws one-finger devices only")
    for key, kind in (("p", "pmos"), ("n", "nmos")):
        for it in stick.rows[key]:
            if it.kind == "device" and devices[it.name].kind != kind:
                raise LayoutError(f"{where(it.line)}: {it.name} is {devices[it.name].kind}, drawn in row {key}")

    d = Drawing(name or stick.cell)
    width = snap(stick.width * T.SITE, row.grid)
    x = T.column_x
    hw = row.m1_width / 2
    ch = row.cont / 2
    pad = row.cont_pad_half
    ppad = row.poly_pad_half
    slot_y = row.slots
    ext = snap(ch + r["Cnt.c"], row.grid)   # Activ beyond a contact at a run's end

    def band(key, w):
        if key == "n":
            return row.n_act_bottom, snap(row.n_act_bottom + w, row.grid)
        return snap(row.p_act_top - w, row.grid), row.p_act_top

    n_top = max([band("n", devices[i.name].w_um)[1] for i in stick.rows["n"] if i.kind == "device"],
                default=row.n_act_bottom)
    p_bottom = min([band("p", devices[i.name].w_um)[0] for i in stick.rows["p"] if i.kind == "device"],
                   default=row.p_act_top)
    gate_slots = row.gate_slots(n_top, p_bottom)
    cont_slot = {"n": row.n_cont_slot, "p": row.p_cont_slot}

    for t in stick.tracks:
        if not 0 <= t.slot < len(slot_y):
            raise LayoutError(f"{where(t.line)}: slot {t.slot} does not exist; slots are 0..{len(slot_y) - 1}")

    # --- Activ runs ------------------------------------------------------------------
    for key in ("p", "n"):
        items = {it.column: it for it in stick.rows[key]}
        for it in stick.rows[key]:
            if it.kind != "device":
                continue
            w = devices[it.name].w_um
            y1, y2 = band(key, w)
            left, right = x(it.column - 1), x(it.column + 1)
            if it.column - 1 not in items or items[it.column - 1].kind != "net":
                raise LayoutError(f"{where(it.line)}: device {it.name} has no net on its left")
            if it.column - 2 not in items:
                left -= ext
            if it.column + 2 not in items:
                right += ext
            d.box("Activ", left, y1, right, y2)

    # --- which diffusion columns are joined by metal --------------------------------------
    def spans(net, column, slot=None):
        return [t for t in stick.tracks
                if t.net == net and t.first <= column <= t.last and (slot is None or t.slot == slot)]

    pins_at = {(p.net, p.column) for p in stick.pins}
    rail = {"n": "VSS", "p": "VDD"}
    other = {"n": "p", "p": "n"}

    def diffusion_items(key):
        runs = {it.column for it in stick.rows[key] if it.kind == "device"}
        return [it for it in stick.rows[key]
                if it.kind == "net" and (it.column - 1 in runs or it.column + 1 in runs)]

    contacted = {}
    for key in ("p", "n"):
        for it in diffusion_items(key):
            twin = stick.item(other[key], it.column)
            joined = (it.name == rail[key] or spans(it.name, it.column)
                      or (twin is not None and twin.kind == "net" and twin.name == it.name)
                      or (it.name, it.column) in pins_at)
            if joined:
                contacted[(key, it.column)] = it

    for (key, column), it in contacted.items():
        cy = slot_y[cont_slot[key]]
        d.box("Cont", x(column) - ch, cy - ch, x(column) + ch, cy + ch)
        d.box("Metal1", x(column) - pad, cy - hw, x(column) + pad, cy + hw, it.name, it.line)
        if it.name == rail[key]:
            if key == "n":
                d.box("Metal1", x(column) - hw, T.VSS_RAIL_Y[1] - hw, x(column) + hw, cy, it.name, it.line)
            else:
                d.box("Metal1", x(column) - hw, cy, x(column) + hw, T.VDD_RAIL_Y[0] + hw, it.name, it.line)
        twin = contacted.get((other[key], column))
        if key == "n" and twin is not None and twin.name == it.name:
            d.box("Metal1", x(column) - hw, cy, x(column) + hw, slot_y[cont_slot["p"]], it.name, it.line)

    # --- tracks and the stubs that join them ----------------------------------------------
    for t in stick.tracks:
        ty = slot_y[t.slot]
        d.box("Metal1", x(t.first) - pad, ty - hw, x(t.last) + pad, ty + hw, t.net, t.line)
        for column in range(t.first, t.last + 1):
            for key in ("n", "p"):
                it = contacted.get((key, column))
                if it is not None and it.name == t.net and t.slot != cont_slot[key]:
                    cy = slot_y[cont_slot[key]]
                    d.box("Metal1", x(column) - hw, min(cy, ty), x(column) + hw, max(cy, ty), t.net, t.line)

    # --- gates ------------------------------------------------------------------------
    joined = {}
    for g in stick.gates:
        joined[g.column] = g
    for column in sorted({it.column for it in stick.devices()}):
        pair = {key: stick.item(key, column) for key in ("p", "n")}
        pair = {k: it for k, it in pair.items() if it is not None and it.kind == "device"}
        if column in joined and len(pair) == 2:
            g = joined[column]
            for key, it in pair.items():
                if devices[it.name].g != g.net:
                    raise LayoutError(f"{where(g.line)}: gate column {column} joins {g.net}, "
                                      f"but {it.name}'s gate is {devices[it.name].g}")
            _gate(d, stick, devices, pair, column, g.net, gate_slots, spans, band, row, where)
        else:
            for key, it in pair.items():
                _gate(d, stick, devices, {key: it}, column, devices[it.name].g, gate_slots, spans, band, row, where)

    # --- pins, rails, taps, wells, implants, boundary ----------------------------------------
    pin_along = snap(r["V1.a"] / 2 + r["V1.c1"], row.grid)
    pin_across = snap(r["V1.a"] / 2 + r["V1.c"], row.grid)
    for p in stick.pins:
        if not 0 <= p.slot < len(slot_y):
            raise LayoutError(f"{where(p.line)}: slot {p.slot} does not exist")
        on_track = spans(p.net, p.column, p.slot)
        on_contact = any(it.name == p.net and slot_y[cont_slot[key]] == slot_y[p.slot]
                         for (key, column), it in contacted.items() if column == p.column)
        if not (on_track or on_contact):
            raise LayoutError(f"{where(p.line)}: pin {p.net} at column {p.column} slot {p.slot} "
                              "lies on no track or contact of its net")
        px, py = x(p.column), slot_y[p.slot]
        for layer in ("Metal1", "Metal1.pin"):
            d.box(layer, px - pin_along, py - pin_across, px + pin_along, py + pin_across, p.net, p.line)
        d.label("Metal1.text", p.net, px, py)

    for net, (y1, y2) in (("VSS", T.VSS_RAIL_Y), ("VDD", T.VDD_RAIL_Y)):
        for layer in ("Metal1", "Metal1.pin"):
            d.box(layer, 0, y1, width, y2, net)
        d.label("Metal1.text", net, snap(width / 2, row.grid), snap((y1 + y2) / 2, row.grid))
    for (y1, y2), cy in ((T.VSS_TAP_Y, T.VSS_TAP_CONT_Y), (T.VDD_TAP_Y, T.VDD_TAP_CONT_Y)):
        d.box("Activ", 0, y1, width, y2)
        for k in range(stick.width):
            cx = T.TAP_CONT_X0 + k * T.SITE
            d.box("Cont", cx, cy, cx + row.cont, cy + row.cont)
    d.box("NWell", -T.NWELL_X_EXT, T.NWELL_Y[0], width + T.NWELL_X_EXT, T.NWELL_Y[1])
    d.box("pSD", -T.PSD_X_EXT, T.PSD_PMOS_Y[0], width + T.PSD_X_EXT, T.PSD_PMOS_Y[1])
    d.box("pSD", -T.PSD_X_EXT, T.PSD_TAP_Y[0], width + T.PSD_X_EXT, T.PSD_TAP_Y[1])
    d.box(T.BOUNDARY, 0, 0, width, T.HEIGHT)

    shorts = d.shorts()
    if shorts:
        layer, a, b, sx, sy = shorts[0]
        raise LayoutError(f"{stick.path}: {layer} of nets {a} and {b} touch near ({sx:.3f}, {sy:.3f}) um"
                          + (f"; {len(shorts) - 1} more" if len(shorts) > 1 else ""))
    return d


def _gate(d, stick, devices, pair, column, net, gate_slots, spans, band, row, where):
    """GatPoly of one column: over each device of `pair`, out to one poly contact on a track of `net`."""
    x = T.column_x(column)
    first = next(iter(pair.values()))
    l_half = devices[first.name].l_um / 2
    candidates = [t for t in spans(net, column) if t.slot in gate_slots]
    if not candidates:
        names = ", ".join(it.name for it in pair.values())
        raise LayoutError(f"{where(first.line)}: gate of {names} (net {net}) at column {column} reaches no track "
                          f"of {net} at slots {gate_slots}")
    if set(pair) == {"n"}:
        track = min(candidates, key=lambda t: t.slot)
    elif set(pair) == {"p"}:
        track = max(candidates, key=lambda t: t.slot)
    else:
        track = candidates[0]
    ty = row.slots[track.slot]
    ys = [ty - row.poly_pad_half, ty + row.poly_pad_half]
    for key, it in pair.items():
        y1, y2 = band(key, devices[it.name].w_um)
        ys += [y1 - row.endcap, y2 + row.endcap]
    d.box("GatPoly", x - l_half, min(ys), x + l_half, max(ys), net, first.line)
    d.box("GatPoly", x - row.poly_pad_half, ty - row.poly_pad_half, x + row.poly_pad_half, ty + row.poly_pad_half,
          net, first.line)
    d.box("Cont", x - row.cont / 2, ty - row.cont / 2, x + row.cont / 2, ty + row.cont / 2)
    pad = row.cont_pad_half
    d.box("Metal1", x - pad, ty - row.m1_width / 2, x + pad, ty + row.m1_width / 2, net, track.line)


def build(cell, stick_path=None, out=None):
    """Draw cells/CELL.stick with the sizes of cells/CELL.py and write the GDS."""
    from uf.netlist import devices, load_cell
    module = load_cell(cell)
    devs = devices(module)
    stick_path = Path(stick_path) if stick_path else ROOT / "cells" / f"{cell}.stick"
    stick = parse(stick_path, devices=set(devs))
    if stick.cell != cell:
        raise LayoutError(f"{stick_path}: stick is for cell {stick.cell}, not {cell}")
    drawing = draw(stick, devs)
    out = Path(out) if out else ROOT / "build" / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    return out


def main(argv):
    if len(argv) != 1:
        print("usage: python -m uf.layout CELL", file=sys.stderr)
        return 2
    try:
        out = build(argv[0])
    except (LayoutError, ValueError, OSError) as err:
        print(f"uf.layout: {err}", file=sys.stderr)
        return 1
    print(f"uf.layout: wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
