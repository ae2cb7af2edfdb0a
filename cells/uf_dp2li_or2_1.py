"""Improved DP2L dual-rail OR."""

from uf.styles import dp2l

CELL = "uf_dp2li_or2_1"
STYLE = "dp2li"
PORTS = ["A", "A_N", "B", "B_N", "Q", "Q_N", "VDD", "VSS"]
# Functions as the transistors behave on legal inputs. The balancing PMOS are gated by the
# same pair as the NMOS that discharge their node, so the cell waits for both pairs as the
# published one does.
FUNCTIONS = {
    "Q": "(A | B) & (A | A_N) & (B | B_N)",
    "Q_N": "A_N & B_N",
}
LEGAL = "!(A & A_N) & !(B & B_N)"
PRECHARGE = "!A & !A_N & !B & !B_N"
# Twins, then the middle nodes that stand in for each other from one input value to the next:
# Y1 falls with m1 (b=1) or m7 (b=0), Y2 with m9 (b=1) where Y2_N falls with m3_N (b=0), and
# X with m5 (a=1) or m11 (a=0) where X_N falls with m11_N.
INNER_PAIRS = [("X", "X_N"), ("Y1", "Y1_N"), ("Y2", "Y2_N"),
               ("m1", "m7"), ("m9", "m3_N"), ("m5", "m11"), ("m11", "m11_N")]
# Each net and the net in its place in the other half. The NOR half takes the other B rail at
# the sources of N1 to N4 while the gates keep theirs, so the halves are no exact mirror and
# coupling_mirror_ff reads large. The map follows the source rails.
MIRROR = {
    "A": "A", "A_N": "A_N", "B": "B_N", "B_N": "B", "Q": "Q_N", "Q_N": "Q",
    "VDD": "VDD", "VSS": "VSS",
    "X": "X_N", "X_N": "X", "Y1": "Y1_N", "Y1_N": "Y1", "Y2": "Y2_N", "Y2_N": "Y2",
    "m1": "m1_N", "m1_N": "m1", "m3": "m3_N", "m3_N": "m3", "m5": "m5_N", "m5_N": "m5",
    "m7": "m7_N", "m7_N": "m7", "m9": "m9_N", "m9_N": "m9", "m11": "m11_N", "m11_N": "m11",
}
# (W um, L um, fingers): one size for every NMOS and one for every PMOS, the inverters
# included. An entry under a device name ("N1", "P7_N") overrides its kind's size.
# The channel is the shortest lv length. 0.50 um is the published OR's width, so the two ORs
# compare at equal devices, and the widest at which the template keeps all three poly contact
# slots between the rows. It evaluates through two series NMOS in 239 ps and precharges
# through two series PMOS in 119 ps at typ_1p20V_25C (403 and 192 ps at slow_1p08V_125C), well
# inside the 1.15 ns half-cycle (signoff run at 07063f1). A wider device would mainly load the input drivers, whose
# 58 fJ a cycle already exceeds the cell's own 34 fJ and enters the bounded NED.
SIZES = {"nmos": (0.50, 0.13, 1), "pmos": (0.50, 0.13, 1)}

# topology of "Improved Design of Constant Power Consumption Circuit Based on Differential
# Pass-transistor Precharge Logic", section 4, derived in doc/topology.md
module = dp2l.or2_improved(CELL, SIZES)
