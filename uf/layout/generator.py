"""Stick to layout generator."""
from uf.layout.diffusion import Diffusion
from uf.layout.drawing import LayoutError
from uf.layout.frame import Frame
from uf.layout.gates import Gates
from uf.layout.metal2 import Metal2


class Generator(Diffusion, Gates, Metal2, Frame):
    """The steps of every part, run in the order that the template's cells need."""

    def draw(self):
        self.check_devices()
        self.check_series()
        st = self.stick

        # find the poly contact slots
        self.gate_slots = self.find_gate_slots()

        # Draw the contacts first, because the tracks and pins join the contacted columns, and the
        # straps, vias and pins last, because their pads give way to the Metal1 already drawn.
        # Metal1 pieces under the least area are lengthened once all Metal1 is down.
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
        self.small_pieces()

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
