"""Metal2 straps, buses and vias."""
import klayout.db as db

from tech.rules import snap
from uf.layout.drawing import DBU, LayoutError, um_box
from uf.layout.metal1 import Metal1


class Metal2(Metal1):
    """Metal2 straps, buses and jogs, and the Via1 with its Metal1 pad under each."""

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
        base = um_box(x - row.via_along, y - row.via_across, x + row.via_along, y + row.via_across)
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
                    grown = um_box(x - row.via_along, y - row.via_across, x + row.via_along, y + hw + reach)
                else:
                    grown = um_box(x - row.via_along, y - hw - reach, x + row.via_along, y + row.via_across)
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
            point = db.Region(um_box(x - 0.001, y - 0.001, x + 0.001, y + 0.001))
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
