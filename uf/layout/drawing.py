"""Layout drawing and its short check."""
from collections import defaultdict

import klayout.db as db

from tech.rules import layers

DBU = 0.001


class LayoutError(ValueError):
    """A stick that cannot be drawn, for example one with an unknown device, a gate that reaches
    neither a lane nor a track of its net, GatPoly across a diffusion column, an uncontacted net
    that the module or the kit's rules do not allow, a via off its net's bus or Metal1, a piece of
    Metal1 under M1.d with no room to grow, or Metal1, Metal2 or GatPoly of two nets that touch.
    The message names the stick file and, where one statement is at fault, its line."""


def to_dbu(value):
    return int(round(value / DBU))


def um_box(x1, y1, x2, y2):
    return db.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)), to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))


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
        self.shape(name, um_box(x1, y1, x2, y2), net)

    def shape(self, name, box, net=None):
        """Insert a box in dbu. On a checked layer it also joins the region of its net."""
        self.cell.shapes(self.layer(name)).insert(box)
        if net is not None and name in self.nets:
            self.nets[name][net].insert(box)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def crowds(self, layer, net, box, space):
        """True where `box` would come closer than `space` um to `layer` of another net."""
        probe = db.Region(box).sized(to_dbu(space) - 1)
        return any(not (probe & region).is_empty() for other, region in self.nets[layer].items() if other != net)

    def notches(self, layer, net, box, space):
        """True where `box` would leave a gap under `space` um to `layer` of its own net."""
        merged = (self.nets[layer][net] + db.Region(box)).merged()
        probe = db.Region(box).sized(to_dbu(space))
        return any(probe.interacting(db.Region(pair.bbox())).count() > 0
                   for pair in merged.space_check(to_dbu(space)).each())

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

