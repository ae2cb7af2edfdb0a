"""Generator state and shared geometry."""
from tech import template as T
from tech.rules import rules, snap
from uf.layout.drawing import Drawing


class Base:
    """The stick, its devices and the drawing that every step class works on."""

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

    def cell_width(self):
        return snap(self.stick.width * T.SITE, self.row.grid)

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

    def cont(self, x, y):
        h = self.row.cont / 2
        self.d.box("Cont", x - h, y - h, x + h, y + h)
