"""Layout generator."""
import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from tech import template as T
from tech.rules import layers, rules, snap
from uf.cli import run
from uf.stick import parse

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001


class LayoutError(ValueError):
    """A stick that cannot be drawn, for example one with an unknown device, a gate that reaches
    neither a lane nor a track of its net, GatPoly across a diffusion column, an uncontacted net
    that the module or the kit's rules do not allow, a via off its net's bus or Metal1, or Metal1,
    Metal2 or GatPoly of two nets that touch. The message names the stick file and line."""


def _dbu(value):
    return int(round(value / DBU))


def _box(x1, y1, x2, y2):
    return db.Box(_dbu(min(x1, x2)), _dbu(min(y1, y2)), _dbu(max(x1, x2)), _dbu(max(y1, y2)))


class Drawing:
    """Shapes of one flat cell, with Metal1, Metal2 and GatPoly kept per net for the short check."""

    CHECKED = ("Metal1", "Metal2", "GatPoly")

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.nets = {layer: defaultdict(db.Region) for layer in self.CHECKED}

    def layer(self, name):
        number, datatype = layers()[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2, net=None):
        self.shape(name, _box(x1, y1, x2, y2), net)

    def shape(self, name, box, net=None):
        """Insert a box in dbu. On a checked layer it also joins the region of its net."""
        self.cell.shapes(self.layer(name)).insert(box)
        if net is not None and name in self.nets:
            self.nets[name][net].insert(box)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(_dbu(x), _dbu(y))))

    def crowds(self, layer, net, box, space):
        """True where `box` would come closer than `space` um to `layer` of another net."""
        probe = db.Region(box).sized(_dbu(space) - 1)
        return any(not (probe & region).is_empty() for other, region in self.nets[layer].items() if other != net)

    def notches(self, layer, net, box, space):
        """True where `box` would leave a gap under `space` um to `layer` of its own net."""
        merged = (self.nets[layer][net] + db.Region(box)).merged()
        probe = db.Region(box).sized(_dbu(space))
        return any(probe.interacting(db.Region(pair.bbox())).count() > 0
                   for pair in merged.space_check(_dbu(space)).each())

    def shorts(self):
        """Pairs of nets whose shapes on one layer touch or overlap."""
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


class Generator:
    def __init__(self, stick, devices, name=None):
        self.stick = stick
        self.devices = devices
        self.r = rules()
        self.row = T.row()
        self.d = Drawing(name or stick.cell)
        self.where = stick.where

    # geometry helpers
    def x(self, column):
        return T.column_x(column)

    def y(self, slot):
        return self.row.slots[slot]

    def band(self, key, w):
        row = self.row
        if key == "n":
            return row.n_act_bottom, snap(row.n_act_bottom + w, row.grid)
        return snap(row.p_act_top - w, row.grid), row.p_act_top

    def tracks_of(self, net, column, slot=None):
        return [t for t in self.stick.tracks
                if t.net == net and t.first <= column <= t.last and (slot is None or t.slot == slot)]

    def blocked(self, net, column, low, high):
        """A track, via or bar of another net lies strictly between slots low and high in this column.

        No Metal1 stub is drawn across such a track, via or bar. The stick joins the two ends with a
        Metal2 strap instead, or leaves them to other metal of the net.
        """
        st = self.stick
        return (any(t.net != net and t.first <= column <= t.last and low < t.slot < high for t in st.tracks)
                or any(v.net != net and v.column == column and low < v.slot < high for v in st.vias)
                or any(b.net != net and b.column == column and b.low < high and low < b.high for b in st.bars))

    def m1_pad(self, net, column, slot):
        """Metal1 over a Cont on a slot, its end caps along the track."""
        half = self.row.cont_pad_half
        hw = self.row.m1_width / 2
        x, y = self.x(column), self.y(slot)
        self.d.box("Metal1", x - half, y - hw, x + half, y + hw, net)

    def m1_stub(self, net, column, y1, y2):
        hw = self.row.m1_width / 2
        x = self.x(column)
        self.d.box("Metal1", x - hw, min(y1, y2) - hw, x + hw, max(y1, y2) + hw, net)

    def cont(self, x, y):
        h = self.row.cont / 2
        self.d.box("Cont", x - h, y - h, x + h, y + h)

    def via_pad(self, net, column, slot, prefer):
        """Metal1 pad of a Via1 (or a pin) on a slot, overhanging the track on one side.

        The pad takes the side whose neighbouring slot is free near this column, trying `prefer`
        first (+1 up, -1 down). Where the only metal beside the pad is its own net's, the pad is
        stretched to the next slot instead, because a short overhang would leave a notch under M1.b.
        """
        row = self.row
        hw = row.m1_width / 2
        # Make the pad tall enough for the Via1 enclosure and, on its own, for the least
        # Metal1 area (M1.d).
        tall = max(2 * row.via_across, self.r["M1.d"] / (2 * row.via_along))
        over = snap(tall - row.m1_width + row.grid / 2, row.grid)
        x, y = self.x(column), self.y(slot)
        space = self.r["M1.b"]
        pitch = self.y(1) - self.y(0)
        options = []
        for reach in (over, pitch):
            for side in (prefer, -prefer):
                if side > 0:
                    box = _box(x - row.via_along, y - hw, x + row.via_along, y + hw + reach)
                else:
                    box = _box(x - row.via_along, y - hw - reach, x + row.via_along, y + hw)
                options.append((box, side))
                if not self.d.crowds("Metal1", net, box, space) and not self.d.notches("Metal1", net, box, space):
                    return box, side
        return options[0]

    # drawing steps
    def check_devices(self):
        """Refuse stick devices that cannot be drawn.

        A device of the module that the stick leaves out is not refused and not drawn, because
        completeness is for LVS to judge.
        """
        known = set(self.devices)

        # check each device
        for it in self.stick.devices():
            if it.name not in known:
                raise LayoutError(f"{self.where(it.line)}: unknown device {it.name}: the cell's module has no such device")
            dev = self.devices[it.name]
            if dev.nf != 1:
                raise LayoutError(f"{self.where(it.line)}: {it.name} has {dev.nf} fingers; "
                                  "the stick generator draws one-finger devices only")

        # match device kind to row
        for key, kind in (("p", "pmos"), ("n", "nmos")):
            for it in self.stick.rows[key]:
                if it.kind == "device" and self.devices[it.name].kind != kind:
                    raise LayoutError(f"{self.where(it.line)}: {it.name} is {self.devices[it.name].kind}, "
                                      f"drawn in row {key}")

        # check slot numbers
        nslots = len(self.row.slots)
        for it in self.stick.tracks + self.stick.pins + self.stick.risers + self.stick.buses + self.stick.vias:
            if not 0 <= it.slot < nslots:
                raise LayoutError(f"{self.where(it.line)}: slot {it.slot} does not exist; slots are 0..{nslots - 1}")
        for s in self.stick.straps + self.stick.bars + self.stick.jogs:
            if not (0 <= s.low and s.high < nslots):
                raise LayoutError(f"{self.where(s.line)}: slot out of 0..{nslots - 1}")

    def check_series(self):
        """Refuse an uncontacted net that the module or the kit's rules do not allow.

        The net must be a source or drain of both neighbours and reach no other device of the
        module, because nothing but the shared diffusion can join it. The two gates stand one site
        apart, so their GatPoly, poly contact pads included, must keep Gat.b. Where the two widths
        differ, the Activ step at the midpoint must keep Act.c from the wider gate.
        """
        row = self.row
        drawn = {it.name for it in self.stick.devices()}
        for key, left, net, right in self.stick.uncontacted():
            where = self.where(net.line)
            beside = [it for it in (left, right) if it.kind == "device"]

            # check the module's terminals
            for it in beside:
                dev = self.devices[it.name]
                if net.name not in (dev.d, dev.s):
                    raise LayoutError(f"{where}: uncontacted net ({net.name}) is not a terminal of {it.name}, "
                                      f"whose diffusion nets are {dev.d} and {dev.s}")
            others = [name for name, dev in self.devices.items()
                      if name not in (left.name, right.name) and net.name in (dev.d, dev.g, dev.s, dev.b)]

            # Beside an empty place the net ends the run. The device left out there may reach it in the
            # module, but no device that the stick draws may, because nothing would join the two.
            if len(beside) == 1:
                reached = [name for name in others if name in drawn]
                if reached:
                    raise LayoutError(f"{where}: uncontacted net ({net.name}) ends a run at an empty place, "
                                      f"but {', '.join(reached)} also reaches it in the module")
                continue
            if others:
                raise LayoutError(f"{where}: uncontacted net ({net.name}) also reaches {', '.join(others)} "
                                  f"in the module, so it cannot be left without a contact")

            # check the gate spacing
            a, b = self.devices[left.name], self.devices[right.name]
            space = T.SITE - max(a.l_um / 2, row.poly_pad_half) - max(b.l_um / 2, row.poly_pad_half)
            if space < self.r["Gat.b"] - 1e-9:
                raise LayoutError(f"{where}: gates of {left.name} and {right.name} would be {space:.4f} um apart "
                                  f"across ({net.name}), under Gat.b {self.r['Gat.b']:.3f} um")

            # check the Activ step
            if a.w_um != b.w_um:
                wider = max((a, b), key=lambda dev: dev.w_um)
                reach = T.SITE / 2 - wider.l_um / 2
                if reach < self.r["Act.c"] - 1e-9:
                    raise LayoutError(f"{where}: {left.name} and {right.name} differ in width, and the Activ step "
                                      f"at ({net.name}) would be {reach:.4f} um from a gate, under Act.c "
                                      f"{self.r['Act.c']:.3f} um")

    def activ(self):
        """Activ under each device, shared with its neighbour across a diffusion net.

        Across an uncontacted net each device's Activ ends at the midpoint between the two gates. Where
        the net ends the run at an empty place, the Activ ends Act.c past the gate instead.
        """
        ext = snap(self.row.cont / 2 + self.r["Cnt.c"], self.row.grid)
        half = T.SITE / 2
        for key in ("p", "n"):
            row = self.stick.rows[key]
            items = {it.column: it for it in row if it.kind in ("net", "device")}
            for i, it in enumerate(row):
                if it.kind != "device":
                    continue
                y1, y2 = self.band(key, self.devices[it.name].w_um)
                x = self.x(it.column)
                # Round the tail up, so that it keeps Act.c whatever the gate length.
                grid = self.row.grid
                tail = round(math.ceil((self.devices[it.name].l_um / 2 + self.r["Act.c"]) / grid - 1e-6) * grid, 6)
                if i > 0 and row[i - 1].kind == "uncontacted":
                    left = x - (tail if row[i - 2].kind == "empty" else half)
                else:
                    left = self.x(it.column - 1) - (ext if it.column - 2 not in items else 0)
                if i + 1 < len(row) and row[i + 1].kind == "uncontacted":
                    right = x + (tail if row[i + 2].kind == "empty" else half)
                else:
                    right = self.x(it.column + 1) + (ext if it.column + 2 not in items else 0)
                self.d.box("Activ", left, y1, right, y2)

    def contacts(self):
        """Cont and Metal1 pads, rail stubs and the stubs that join the two rows.

        A diffusion column is contacted when a track of its net passes it, when it is the row's
        rail net, when the other row has the same net in that column, or when a Metal2 strap or a
        pin of its net stands on it.
        """
        st, row = self.stick, self.row
        cont_slot = {"n": row.n_cont_slot, "p": row.p_cont_slot}
        rail = {"n": "VSS", "p": "VDD"}
        other = {"n": "p", "p": "n"}
        strapped = {(s.net, s.column) for s in st.straps}
        pins = {(p.net, p.column) for p in st.pins}
        self.contacted = {}

        # pick the contacted columns
        for key in ("p", "n"):
            runs = {it.column for it in st.rows[key] if it.kind == "device"}
            for it in st.rows[key]:
                if it.kind != "net" or not (it.column - 1 in runs or it.column + 1 in runs):
                    continue
                twin = st.item(other[key], it.column)
                if (it.name == rail[key] or self.tracks_of(it.name, it.column)
                        or (twin is not None and twin.kind == "net" and twin.name == it.name)
                        or (it.name, it.column) in strapped or (it.name, it.column) in pins):
                    self.contacted[(key, it.column)] = it

        # keep each contact Cnt.f from the gates beside it
        for (key, column), it in self.contacted.items():
            for side in (column - 1, column + 1):
                dev = st.item(key, side)
                if dev is None or dev.kind != "device":
                    continue
                space = T.SITE - row.cont / 2 - self.devices[dev.name].l_um / 2
                if space < self.r["Cnt.f"] - 1e-9:
                    raise LayoutError(f"{self.where(it.line)}: contact of {it.name} at column {column} would be "
                                      f"{space:.4f} um from the gate of {dev.name}, under Cnt.f "
                                      f"{self.r['Cnt.f']:.3f} um")

        # draw pads and stubs
        for (key, column), it in self.contacted.items():
            slot = cont_slot[key]
            self.cont(self.x(column), self.y(slot))
            self.m1_pad(it.name, column, slot)
            if it.name == rail[key]:
                end = T.VSS_RAIL_Y[1] if key == "n" else T.VDD_RAIL_Y[0]
                self.m1_stub(it.name, column, self.y(slot), end)
            twin = self.contacted.get((other[key], column))
            if (key == "n" and twin is not None and twin.name == it.name
                    and not self.blocked(it.name, column, row.n_cont_slot, row.p_cont_slot)):
                self.m1_stub(it.name, column, self.y(row.n_cont_slot), self.y(row.p_cont_slot))

    def tracks(self):
        """Metal1 tracks, and stubs down or up to the contacts of their net."""
        row = self.row
        cont_slot = {"n": row.n_cont_slot, "p": row.p_cont_slot}
        hw, pad = row.m1_width / 2, row.cont_pad_half
        for t in self.stick.tracks:
            ty = self.y(t.slot)
            self.d.box("Metal1", self.x(t.first) - pad, ty - hw, self.x(t.last) + pad, ty + hw, t.net)
            for column in range(t.first, t.last + 1):
                for key in ("n", "p"):
                    it = self.contacted.get((key, column))
                    cs = cont_slot[key]
                    if it is None or it.name != t.net or t.slot == cs:
                        continue
                    if not self.blocked(t.net, column, min(cs, t.slot), max(cs, t.slot)):
                        self.m1_stub(t.net, column, self.y(cs), ty)

    def lanes_of(self, net, column):
        return [lane for lane in self.stick.lanes if lane.net == net and lane.first <= column <= lane.last]

    def lane_of(self, net, column):
        for lane in self.stick.lanes:
            if lane.net == net and lane.first <= column <= lane.last:
                return lane
        return None

    def gates(self):
        """GatPoly over every device, one line for a joined column."""
        st = self.stick
        joined = {g.column: g for g in st.gates}
        for column in sorted({it.column for it in st.devices()}):
            pair = {key: st.item(key, column) for key in ("p", "n")}
            pair = {k: it for k, it in pair.items() if it is not None and it.kind == "device"}
            if column in joined and len(pair) == 2:
                g = joined[column]
                for it in pair.values():
                    if self.devices[it.name].g != g.net:
                        raise LayoutError(f"{self.where(g.line)}: gate column {column} joins {g.net}, "
                                          f"but {it.name}'s gate is {self.devices[it.name].g}")
                self.gate(pair, column, g.net)
            else:
                for key, it in pair.items():
                    self.gate({key: it}, column, self.devices[it.name].g)

    def crossing(self, key, column, net, line):
        """GatPoly may cross row `key` at this column only where it is empty or a gate of `net`."""
        it = self.stick.item(key, column)
        if it is None:
            return
        if it.kind == "device" and self.devices[it.name].g == net:
            return
        raise LayoutError(f"{self.where(line)}: GatPoly of {net} at column {column} would cross "
                          f"{it.kind} {it.name} in row {key}")

    def gate(self, pair, column, net):
        """Draw one gate line, out to a lane of its net or to a poly contact on a track or via of it.

        The gate reaches every lane of its net over the column. A lone gate whose lane lies across the
        other row, where the row holds anything but an empty column or a gate of its net, takes a
        track or via of its net instead when one reaches it.
        """
        row = self.row
        first = next(iter(pair.values()))
        l_half = self.devices[first.name].l_um / 2
        x = self.x(column)
        ys = []
        for key, it in pair.items():
            y1, y2 = self.band(key, self.devices[it.name].w_um)
            ys += [y1 - row.endcap, y2 + row.endcap]

        # find the tracks and vias on a poly contact slot
        candidates = [t for t in self.tracks_of(net, column) if t.slot in self.gate_slots]
        candidates += [v for v in self.stick.vias
                       if v.net == net and v.column == column and v.slot in self.gate_slots]

        # reach every lane of the net over the column
        reached = []
        for lane in self.lanes_of(net, column):
            across = "n" if lane.side == "bottom" else "p"
            try:
                if across not in pair:
                    self.crossing(across, column, net, first.line)
            except LayoutError:
                if not candidates:
                    raise
                continue
            reached.append(lane)
            ys.append(row.lane_bottom[0] if lane.side == "bottom" else row.lane_top[1])
        lane = reached[0] if reached else None

        # reach a track, nearest the row for a lone gate
        if candidates:
            if set(pair) == {"n"}:
                track = min(candidates, key=lambda t: t.slot)
            elif set(pair) == {"p"}:
                track = max(candidates, key=lambda t: t.slot)
            else:
                track = candidates[0]
            ty = self.y(track.slot)
            ys += [ty - row.poly_pad_half, ty + row.poly_pad_half]
            self.poly_contact(net, column, track.slot)
        elif lane is None:
            names = ", ".join(it.name for it in pair.values())
            raise LayoutError(f"{self.where(first.line)}: gate of {names} (net {net}) at column {column} reaches "
                              f"neither a lane nor a track of {net} at slots {self.gate_slots}")
        self.d.box("GatPoly", x - l_half, min(ys), x + l_half, max(ys), net)

    def poly_contact(self, net, column, slot):
        ph = self.row.poly_pad_half
        x, y = self.x(column), self.y(slot)
        self.d.box("GatPoly", x - ph, y - ph, x + ph, y + ph, net)
        self.cont(x, y)
        self.m1_pad(net, column, slot)

    def lanes(self):
        """GatPoly lanes, and the risers from a lane up or down to a poly contact."""
        row = self.row
        half = self.r["Gat.a"] / 2
        for lane in self.stick.lanes:
            y1, y2 = row.lane_bottom if lane.side == "bottom" else row.lane_top
            self.d.box("GatPoly", self.x(lane.first) - half, y1, self.x(lane.last) + half, y2, lane.net)

        # draw the risers
        for rs in self.stick.risers:
            lane = self.lane_of(rs.net, rs.column)
            if lane is None:
                raise LayoutError(f"{self.where(rs.line)}: riser of {rs.net} at column {rs.column} meets no lane of it")
            if rs.slot not in self.gate_slots:
                raise LayoutError(f"{self.where(rs.line)}: a poly contact on slot {rs.slot} would crowd the Activ; "
                                  f"slots {self.gate_slots} serve")
            self.crossing("n" if lane.side == "bottom" else "p", rs.column, rs.net, rs.line)
            y = self.y(rs.slot)
            end = row.lane_bottom[0] if lane.side == "bottom" else row.lane_top[1]
            x = self.x(rs.column)
            self.d.box("GatPoly", x - half, min(end, y), x + half, max(end, y), rs.net)
            self.poly_contact(rs.net, rs.column, rs.slot)

    def bridges(self):
        """GatPoly from the lane below the NMOS row to the lane above the PMOS row of one net."""
        row = self.row
        half = self.r["Gat.a"] / 2
        for b in self.stick.bridges:
            sides = {lane.side for lane in self.stick.lanes
                     if lane.net == b.net and lane.first <= b.column <= lane.last}
            if sides != {"bottom", "top"}:
                raise LayoutError(f"{self.where(b.line)}: bridge of {b.net} at column {b.column} needs a lane of it "
                                  f"on both sides, and finds {', '.join(sorted(sides)) or 'none'}")
            self.crossing("n", b.column, b.net, b.line)
            self.crossing("p", b.column, b.net, b.line)
            x = self.x(b.column)
            self.d.box("GatPoly", x - half, row.lane_bottom[0], x + half, row.lane_top[1], b.net)

    def bars(self):
        """Metal1 bars, each straight up a column from one slot to another.

        A bar of VSS or VDD runs on to its rail, as a contact of the rail net does, unless a track,
        via or bar of another net lies between.
        """
        rails = {"VSS": (T.VSS_RAIL_Y[1], 0), "VDD": (T.VDD_RAIL_Y[0], len(self.row.slots) - 1)}
        for b in self.stick.bars:
            low, high = self.y(b.low), self.y(b.high)
            if b.net in rails:
                edge, end_slot = rails[b.net]
                if b.net == "VSS" and not self.blocked(b.net, b.column, -1, b.low):
                    low = edge
                elif b.net == "VDD" and not self.blocked(b.net, b.column, b.high, end_slot + 1):
                    high = edge
            self.m1_stub(b.net, b.column, low, high)

    def buses(self):
        """Metal2 along a slot, and jogs straight up a column from one slot to another.

        A bus ends half a Metal2 width past its end columns, so that it meets a jog there squarely,
        and V1.c1 past a via that stands on an end column.
        """
        row = self.row
        half = row.m2_width / 2
        cap = row.via / 2 + self.r["V1.c1"]
        ends = {(v.net, v.column, v.slot) for v in self.stick.vias}
        for b in self.stick.buses:
            y = self.y(b.slot)
            left = cap if (b.net, b.first, b.slot) in ends else half
            right = cap if (b.net, b.last, b.slot) in ends else half
            self.d.box("Metal2", self.x(b.first) - left, y - half, self.x(b.last) + right, y + half, b.net)
        for j in self.stick.jogs:
            x = self.x(j.column)
            self.d.box("Metal2", x - half, self.y(j.low) - half, x + half, self.y(j.high) + half, j.net)

    def bus_via_pad(self, net, column, slot):
        """Metal1 pad of a via centred on a slot: V1.c across, V1.c1 along the bus.

        Where the pad would leave a notch under M1.b against its own net's Metal1, or the piece of
        Metal1 it joins would stay under M1.d, it grows toward a neighbouring slot, first by the
        least overhang and then up to that slot, on the side that crowds no other net.
        """
        row = self.row
        x, y = self.x(column), self.y(slot)
        hw = row.m1_width / 2
        space = self.r["M1.b"]
        pitch = self.y(1) - self.y(0)
        tall = max(2 * row.via_across, self.r["M1.d"] / (2 * row.via_along))
        over = snap(tall - row.m1_width + row.grid / 2, row.grid)
        base = _box(x - row.via_along, y - row.via_across, x + row.via_along, y + row.via_across)
        metal = self.d.nets["Metal1"][net]

        def fits(box):
            piece = (metal + db.Region(box)).merged().interacting(db.Region(box))
            area = sum(poly.area() for poly in piece.each()) * DBU * DBU
            return (area >= self.r["M1.d"] - 1e-9 and not self.d.notches("Metal1", net, box, space)
                    and not self.d.crowds("Metal1", net, box, space))

        if fits(base):
            return base
        for reach in (over, pitch):
            for side in (+1, -1):
                if side > 0:
                    grown = _box(x - row.via_along, y - row.via_across, x + row.via_along, y + hw + reach)
                else:
                    grown = _box(x - row.via_along, y - hw - reach, x + row.via_along, y + row.via_across)
                if fits(grown):
                    return grown
        return base

    def vias(self):
        """A Via1 centred on a bus of its net, over Metal1 of that net.

        The Metal1 under the via must already be drawn (a track, contact, poly contact or bar). Its
        pad takes V1.c across and V1.c1 along the bus. Where the net's Metal1 there would stay under
        the least area (M1.d), the pad grows to the side whose neighbouring slot is free.
        """
        row = self.row
        h = row.via / 2
        for v in self.stick.vias:
            x, y = self.x(v.column), self.y(v.slot)
            where = self.where(v.line)
            if not any(b.net == v.net and b.slot == v.slot and b.first <= v.column <= b.last
                       for b in self.stick.buses):
                raise LayoutError(f"{where}: via of {v.net} at column {v.column} slot {v.slot} meets no bus of it "
                                  "on that slot")
            point = db.Region(_box(x - 0.001, y - 0.001, x + 0.001, y + 0.001))
            metal = self.d.nets["Metal1"][v.net]
            if (metal & point).is_empty():
                raise LayoutError(f"{where}: via of {v.net} at column {v.column} slot {v.slot} meets no Metal1 "
                                  "of it there")

            # pad the via, and grow the pad where it would leave a notch or too little Metal1
            pad = self.bus_via_pad(v.net, v.column, v.slot)
            self.d.shape("Metal1", pad, v.net)
            self.d.box("Via1", x - h, y - h, x + h, y + h)

    def straps(self):
        """Metal2 straps: a Via1 on each end slot, its Metal1 pad turned toward the free side."""
        row = self.row
        m2_half = row.m2_width / 2
        for s in self.stick.straps:
            x = self.x(s.column)
            ends = []
            h = row.via / 2
            for slot, prefer in ((s.low, +1), (s.high, -1)):
                pad, side = self.via_pad(s.net, s.column, slot, prefer)
                self.d.shape("Metal1", pad, s.net)
                # Place the via V1.c inside the pad edge on the track, which keeps it on the grid.
                edge = self.y(slot) - row.m1_width / 2 if side > 0 else self.y(slot) + row.m1_width / 2
                cy = edge + side * (self.r["V1.c"] + h)
                self.d.box("Via1", x - h, cy - h, x + h, cy + h)
                ends.append(cy)
            # Use V1.c1 as the Metal2 end cap beyond each via, because the rule table has no key for
            # it. The kit's layout rules give M2.c1 the same value.
            cap = row.via / 2 + self.r["V1.c1"]
            self.d.box("Metal2", x - m2_half, ends[0] - cap, x + m2_half, ends[1] + cap, s.net)

    def pins(self):
        """Pin shapes and labels, each on a track, a contact or a row-to-row stub of its net."""
        row = self.row
        cont_slot = {"n": row.n_cont_slot, "p": row.p_cont_slot}
        for p in self.stick.pins:
            on_track = self.tracks_of(p.net, p.column, p.slot)
            on_contact = any(it.name == p.net and cont_slot[key] == p.slot
                             for (key, column), it in self.contacted.items() if column == p.column)
            twin = (self.contacted.get(("n", p.column)), self.contacted.get(("p", p.column)))
            on_strap = (all(t is not None and t.name == p.net for t in twin)
                        and row.n_cont_slot <= p.slot <= row.p_cont_slot)
            if not (on_track or on_contact or on_strap):
                raise LayoutError(f"{self.where(p.line)}: pin {p.net} at column {p.column} slot {p.slot} "
                                  "lies on no track, contact or strap of its net")
            box, _ = self.via_pad(p.net, p.column, p.slot, +1)
            self.d.shape("Metal1", box, p.net)
            self.d.shape("Metal1.pin", box)
            self.d.label("Metal1.text", p.net, self.x(p.column), self.y(p.slot))

    def frame(self):
        """Rails with their pins, taps under both rails, NWell, pSD and the boundary."""
        width = snap(self.stick.width * T.SITE, self.row.grid)

        # draw the rails
        for net, (y1, y2) in (("VSS", T.VSS_RAIL_Y), ("VDD", T.VDD_RAIL_Y)):
            self.d.box("Metal1", 0, y1, width, y2, net)
            self.d.box("Metal1.pin", 0, y1, width, y2)
            self.d.label("Metal1.text", net, snap(width / 2, self.row.grid), snap((y1 + y2) / 2, self.row.grid))

        # draw a tap under each rail
        for (y1, y2), cy in ((T.VSS_TAP_Y, T.VSS_TAP_CONT_Y), (T.VDD_TAP_Y, T.VDD_TAP_CONT_Y)):
            self.d.box("Activ", 0, y1, width, y2)
            for k in range(self.stick.width):
                cx = T.TAP_CONT_X0 + k * T.SITE
                self.d.box("Cont", cx, cy, cx + self.row.cont, cy + self.row.cont)

        # add wells, implant and boundary
        self.d.box("NWell", -T.NWELL_X_EXT, T.NWELL_Y[0], width + T.NWELL_X_EXT, T.NWELL_Y[1])
        self.d.box("pSD", -T.PSD_X_EXT, T.PSD_PMOS_Y[0], width + T.PSD_X_EXT, T.PSD_PMOS_Y[1])
        self.d.box("pSD", -T.PSD_X_EXT, T.PSD_TAP_Y[0], width + T.PSD_X_EXT, T.PSD_TAP_Y[1])
        self.d.box(T.BOUNDARY, 0, 0, width, T.HEIGHT)

    def draw(self):
        self.check_devices()
        self.check_series()
        st = self.stick

        # find the poly contact slots between the widest devices
        n_top = max([self.band("n", self.devices[i.name].w_um)[1] for i in st.rows["n"] if i.kind == "device"],
                    default=self.row.n_act_bottom)
        p_bottom = min([self.band("p", self.devices[i.name].w_um)[0] for i in st.rows["p"] if i.kind == "device"],
                       default=self.row.p_act_top)
        self.gate_slots = self.row.gate_slots(n_top, p_bottom)

        # draw the layers
        self.activ()
        self.contacts()
        self.tracks()
        self.bars()
        self.gates()
        self.lanes()
        self.bridges()
        self.frame()
        self.straps()
        self.buses()
        self.vias()
        self.pins()

        # refuse touching nets
        shorts = self.d.shorts()
        if shorts:
            layer, a, b, sx, sy = shorts[0]
            raise LayoutError(f"{st.path}: {layer} of nets {a} and {b} touch near ({sx:.3f}, {sy:.3f}) um"
                              + (f"; {len(shorts) - 1} more" if len(shorts) > 1 else ""))
        return self.d


def draw(stick, devices, name=None):
    """Draw `stick` with the sizes (W, L, fingers) and gate nets from `devices`. Return the Drawing."""
    return Generator(stick, devices, name).draw()


def build(cell, stick_path=None, out=None):
    """Draw cells/CELL.stick with the Hdl21 module of cells/CELL.py and write build/gds/CELL.gds."""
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
    return run("layout", build, (LayoutError, ValueError, OSError), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
