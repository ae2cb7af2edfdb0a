"""Gates, lanes and bridges."""
from uf.layout.drawing import LayoutError
from uf.layout.metal1 import Metal1


class Gates(Metal1):
    """GatPoly of the gates, the lanes, risers and bridges, and the poly contacts."""

    def find_gate_slots(self):
        """The poly contact slots between the widest devices of the two rows."""
        st = self.stick
        n_top = max([self.band("n", self.devices[i.name].w_um)[1] for i in st.rows["n"] if i.kind == "device"],
                    default=self.row.n_act_bottom)
        p_bottom = min([self.band("p", self.devices[i.name].w_um)[0] for i in st.rows["p"] if i.kind == "device"],
                       default=self.row.p_act_top)
        return self.row.gate_slots(n_top, p_bottom)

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
