"""Metal1 routing."""
import math

import klayout.db as db

from tech import template as T
from tech.rules import snap
from uf.layout.base import Base
from uf.layout.drawing import DBU, LayoutError, to_dbu, um_box


class Metal1(Base):
    """Metal1 pads, stubs, tracks and bars.

    The tracks join the columns that Diffusion.contacts finds contacted, so they are drawn after it.
    """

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
                    box = um_box(x - row.via_along, y - hw, x + row.via_along, y + hw + reach)
                else:
                    box = um_box(x - row.via_along, y - hw - reach, x + row.via_along, y + hw)
                options.append((box, side))
                if not self.d.crowds("Metal1", net, box, space) and not self.d.notches("Metal1", net, box, space):
                    return box, side
        return options[0]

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

    def small_pieces(self):
        """Lengthen each Metal1 piece under the least area (M1.d) along its track.

        A track of one column over a poly contact is such a piece. Its box grows at one end, the
        right first, then the left, then half at each; it stays M1.b inside the cell's sides and
        M1.b from every other piece, of its own net too, so that it joins nothing that the stick
        kept apart. A piece that is not a box, or that finds no room, is refused.
        """
        row, need, space = self.row, self.r["M1.d"], self.r["M1.b"]
        width = self.cell_width()
        everything = db.Region()
        for region in self.d.nets["Metal1"].values():
            everything += region
        everything.merge()
        for net in sorted(self.d.nets["Metal1"]):
            for poly in list(self.d.nets["Metal1"][net].merged().each()):
                area = poly.area() * DBU * DBU
                if area >= need - 1e-9:
                    continue
                box = poly.bbox()
                x1, y1, x2, y2 = (v * DBU for v in (box.left, box.bottom, box.right, box.top))
                where = f"{self.stick.path}: Metal1 of net {net} near ({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}) um"
                if not poly.is_box():
                    raise LayoutError(f"{where} holds {area:.4f} um2, under M1.d {need} um2, and is no box to lengthen")
                # the length to add, in whole grid steps, rounded up
                steps = math.ceil((need - area) / (y2 - y1) / row.grid - 1e-6)
                extra, half = snap(steps * row.grid, row.grid), snap(math.ceil(steps / 2) * row.grid, row.grid)
                # every other piece, of its own net too, so that no piece is joined that the stick kept apart
                others = everything.interacting(db.Region(box), 1, 1) ^ everything
                for left, right in ((x1, x2 + extra), (x1 - extra, x2), (x1 - half, x2 + half)):
                    grown = um_box(left, y1, right, y2)
                    probe = db.Region(grown).sized(to_dbu(space) - 1)
                    if (left >= space - 1e-9 and right <= width - space + 1e-9
                            and (probe & others).is_empty()):
                        self.d.shape("Metal1", grown, net)
                        everything = (everything + db.Region(grown)).merged()
                        break
                else:
                    raise LayoutError(f"{where} holds {area:.4f} um2, under M1.d {need} um2, "
                                      "and has no room to lengthen")
