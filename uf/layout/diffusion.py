"""Rows and diffusion."""
import math

from tech import template as T
from tech.rules import snap
from uf.layout.drawing import LayoutError
from uf.layout.metal1 import Metal1


class Diffusion(Metal1):
    """Device checks, Activ and the diffusion contacts with their pads and stubs."""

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
