"""Pins and cell frame."""
from tech import template as T
from tech.rules import snap
from uf.layout.drawing import LayoutError
from uf.layout.metal1 import Metal1


class Frame(Metal1):
    """Pins on the routed Metal1, and the rails, taps, wells and boundary of the template.

    A pin may stand on a contact, so the pins are drawn after Diffusion.contacts.
    """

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
        width = self.cell_width()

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
