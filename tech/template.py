"""Cell template."""
from dataclasses import dataclass
from functools import lru_cache

from tech.rules import rules, snap

# Each KIT value was read once from sg13g2_stdcell, the GDS at
# libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds and the LEF at
# libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, and is kept with the kit cell and shape it came
# from. The template tests read the kit again and compare.
KIT_CELL = "sg13g2_inv_1"
KIT = {
    # name: (value, kit cell, shape it was read from)
    "height": (3.78, "sg13g2_inv_1", "prBoundary.boundary (0,0;1.44,3.78); LEF SIZE 1.44 BY 3.78"),
    "site": (0.48, "sg13g2_stdcell.lef", "SITE CoreSite SIZE 0.48 BY 3.78"),
    "vss_rail_y": ((-0.22, 0.22), "sg13g2_inv_1", "Metal1 rail (0,-0.22;1.44,0.22), LEF PIN VSS RECT 0 -0.22 1.44 0.22"),
    "vdd_rail_y": ((3.56, 4.00), "sg13g2_inv_1", "Metal1 rail (0,3.56;1.44,4), LEF PIN VDD RECT 0 3.56 1.44 4"),
    "nwell_y": ((1.75, 4.17), "sg13g2_inv_1", "NWell.drawing (-0.24,1.75;1.68,4.17)"),
    "nwell_x_ext": (0.24, "sg13g2_inv_1", "NWell.drawing (-0.24,1.75;1.68,4.17) beyond the 1.44 um boundary"),
    "psd_pmos_y": ((1.76, 3.60), "sg13g2_inv_1", "pSD.drawing (-0.07,1.76;1.51,3.6)"),
    "psd_tap_y": ((-0.18, 0.18), "sg13g2_inv_1", "pSD.drawing (-0.07,-0.18;1.51,0.18)"),
    "psd_x_ext": (0.07, "sg13g2_inv_1", "pSD.drawing x from -0.07 to 1.51 on a 1.44 um boundary"),
    # The kit has no tap cell. Every kit cell ties its own substrate and well under its rails
    # (a p+ Activ strip under VSS, an n+ Activ strip in NWell under VDD), and so does every cell here.
    "vss_tap_y": ((-0.15, 0.15), "sg13g2_inv_1", "Activ.drawing (0,-0.15;1.44,0.15) under VSS"),
    "vdd_tap_y": ((3.63, 3.93), "sg13g2_inv_1", "Activ.drawing (0,3.63;1.44,3.93) under VDD"),
    "tap_cont_x0": (0.16, "sg13g2_inv_1", "Cont.drawing (0.16,-0.08;0.32,0.08) in the VSS tap, pitch one site"),
    "vss_tap_cont_y": (-0.08, "sg13g2_inv_1", "Cont.drawing (0.16,-0.08;0.32,0.08)"),
    "vdd_tap_cont_y": (3.70, "sg13g2_inv_1", "Cont.drawing (0.16,3.7;0.32,3.86)"),
    "site_name": ("CoreSite", "sg13g2_stdcell.lef", "SITE CoreSite, CLASS CORE, SYMMETRY Y"),
    "symmetry": ("X Y", "sg13g2_stdcell.lef", "MACRO sg13g2_inv_1 SYMMETRY X Y"),
}

HEIGHT = KIT["height"][0]
SITE = KIT["site"][0]
SITE_NAME = KIT["site_name"][0]
SYMMETRY = KIT["symmetry"][0]
VSS_RAIL_Y = KIT["vss_rail_y"][0]
VDD_RAIL_Y = KIT["vdd_rail_y"][0]
NWELL_Y = KIT["nwell_y"][0]
NWELL_X_EXT = KIT["nwell_x_ext"][0]
PSD_PMOS_Y = KIT["psd_pmos_y"][0]
PSD_TAP_Y = KIT["psd_tap_y"][0]
PSD_X_EXT = KIT["psd_x_ext"][0]
VSS_TAP_Y = KIT["vss_tap_y"][0]
VDD_TAP_Y = KIT["vdd_tap_y"][0]
TAP_CONT_X0 = KIT["tap_cont_x0"][0]
VSS_TAP_CONT_Y = KIT["vss_tap_cont_y"][0]
VDD_TAP_CONT_Y = KIT["vdd_tap_cont_y"][0]

# layers by kit name, numbered by the kit's layer map
PIN_PURPOSE = "pin"        # Metal1.pin: pin shapes, as sg13g2_inv_1's
LABEL_PURPOSE = "text"     # Metal1.text: pin labels, as sg13g2_inv_1's
BOUNDARY = "prBoundary.boundary"


# The row geometry below is the project's own, not the kit's: the Metal1 track slots, the contact
# rows of the NMOS and PMOS diffusion and the poly contact slots between them. Every value is
# computed from the kit's rule table at run time and never typed.
@dataclass(frozen=True)
class Row:
    """Vertical geometry of a cell row, all in um from the cell's bottom edge."""
    grid: float
    m1_width: float          # track and stub width
    slots: tuple             # y of each Metal1 track slot, bottom to top
    n_cont_slot: int         # slot whose y holds the NMOS diffusion contacts
    p_cont_slot: int         # slot whose y holds the PMOS diffusion contacts
    n_act_bottom: float      # NMOS Activ grows up from here by W
    p_act_top: float         # PMOS Activ grows down from here by W
    cont: float              # Cont width
    cont_pad_half: float     # half length of a Metal1 pad over a Cont, along the track
    poly_pad_half: float     # half side of a GatPoly pad around a Cont
    endcap: float            # GatPoly extension beyond Activ
    lane_bottom: tuple       # y range of the GatPoly lane below the NMOS end caps
    lane_top: tuple          # y range of the GatPoly lane above the PMOS end caps
    via_along: float         # half length of a Metal1 pad around a Via1, along it
    via_across: float        # half width of that pad (its Via1 enclosure across)
    via: float               # Via1 width
    m2_width: float

    def gate_slots(self, n_act_top, p_act_bottom):
        """Slots where a poly contact keeps Cnt.e from both Activ rows."""
        r = rules()
        half = self.cont / 2
        return [i for i, y in enumerate(self.slots)
                if y - half >= n_act_top + r["Cnt.e"] - 1e-9 and y + half <= p_act_bottom - r["Cnt.e"] + 1e-9]


class TemplateError(RuntimeError):
    """The kit's rules leave no room for the row as built here."""


@lru_cache(maxsize=None)
def row():
    r = rules()
    grid = r.grid
    m1 = max(r["M1.a"], r["Cnt.a"] + 2 * r["M1.c"])
    pitch = m1 + r["M1.b"]
    cont = r["Cnt.a"]

    # Build the row up from the VSS tap. The bottom lane clears the tap Activ by Gat.d and the NMOS
    # end caps clear that lane by Gat.b. The NMOS Activ starts Gat.c above them and holds its
    # contacts on slot 1.
    lane_bottom = (snap(VSS_TAP_Y[1] + r["Gat.d"], grid), snap(VSS_TAP_Y[1] + r["Gat.d"] + r["Gat.a"], grid))
    n_act_bottom = snap(lane_bottom[1] + r["Gat.b"] + r["Gat.c"], grid)
    n_cont_y = snap(n_act_bottom + r["Cnt.c"] + cont / 2, grid)

    # place the slots at the Metal1 pitch
    first = n_cont_y - pitch
    if first - m1 / 2 < VSS_RAIL_Y[1] + r["M1.b"] - 1e-9:
        raise TemplateError("no Metal1 slot fits between the VSS rail and the NMOS contacts")
    last = VDD_RAIL_Y[0] - r["M1.b"] - m1 / 2
    slots = []
    y = first
    while y <= last + 1e-9:
        slots.append(snap(y, grid))
        y += pitch

    # put the PMOS contacts on the last slot but one
    p_cont_slot = len(slots) - 2
    p_act_top = snap(slots[p_cont_slot] + cont / 2 + r["Cnt.c"], grid)

    # run the top lane above the PMOS end caps
    lane_top = (snap(p_act_top + r["Gat.c"] + r["Gat.b"], grid),
                snap(p_act_top + r["Gat.c"] + r["Gat.b"] + r["Gat.a"], grid))
    if lane_top[1] > VDD_TAP_Y[0] - r["Gat.d"] + 1e-9:
        raise TemplateError("the GatPoly lane above the PMOS end caps does not clear the VDD tap")
    return Row(
        grid=grid,
        m1_width=m1,
        slots=tuple(slots),
        n_cont_slot=1,
        p_cont_slot=p_cont_slot,
        n_act_bottom=n_act_bottom,
        p_act_top=p_act_top,
        cont=cont,
        cont_pad_half=snap(cont / 2 + r["M1.c1"], grid),
        poly_pad_half=snap(cont / 2 + r["Cnt.d"], grid),
        endcap=r["Gat.c"],
        lane_bottom=lane_bottom,
        lane_top=lane_top,
        via_along=snap(r["V1.a"] / 2 + r["V1.c1"], grid),
        via_across=snap(r["V1.a"] / 2 + r["V1.c"], grid),
        via=r["V1.a"],
        m2_width=max(r["Mn.a"], r["V1.a"] + 2 * r["Mn.c"]),
    )


def column_x(column):
    """Columns sit on the site grid: column c is centred on x = c sites."""
    return snap(column * SITE, rules().grid)
