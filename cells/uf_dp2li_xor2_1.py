"""Improved DP2L dual-rail XOR."""

from uf.styles import dp2l

CELL = "uf_dp2li_xor2_1"
STYLE = "dp2li"
PORTS = ["A", "A_N", "B", "B_N", "Q", "Q_N", "VDD", "VSS"]
# X falls through N5 and N1 (A=1, B_N=1) or N6 and N4 (A_N=1, B=1), and X_N through N5_N and
# N2_N or N6_N and N3_N, so each product already holds a rail of both pairs.
FUNCTIONS = {
    "Q": "(A & B_N) | (A_N & B)",
    "Q_N": "(A & B) | (A_N & B_N)",
}
LEGAL = "!(A & A_N) & !(B & B_N)"
PRECHARGE = "!A & !A_N & !B & !B_N"
# Twins, then the middle nodes that stand in for each other from one input value to the next.
# Each value discharges one of Y1 and Y1_N and one of Y2 and Y2_N, so Y1 need not match Y2.
# m7 falls with Y1 (b=0) where m1_N falls with Y1_N (b=1), m9 with Y2 where m3_N falls with Y2_N,
# and one of m5, m11, m5_N and m11_N falls with X or X_N at each value.
INNER_PAIRS = [("X", "X_N"), ("Y1", "Y1_N"), ("Y2", "Y2_N"),
               ("m7", "m1_N"), ("m9", "m3_N"), ("m5", "m5_N"), ("m11", "m11_N"),
               ("m11_N", "m5"), ("m5_N", "m11")]
# Each net and the net in its place in the other half. The halves are exchanged by the B pair
# alone, so the A pair and the supplies are their own images, and a middle node maps to the one
# whose stack takes the other B rail first.
MIRROR = {
    "A": "A", "A_N": "A_N", "B": "B_N", "B_N": "B", "VDD": "VDD", "VSS": "VSS",
    "Q": "Q_N", "Q_N": "Q", "X": "X_N", "X_N": "X",
    "Y1": "Y1_N", "Y1_N": "Y1", "Y2": "Y2_N", "Y2_N": "Y2",
    "m1": "m7_N", "m7_N": "m1", "m7": "m1_N", "m1_N": "m7",
    "m3": "m9_N", "m9_N": "m3", "m9": "m3_N", "m3_N": "m9",
    "m5": "m5_N", "m5_N": "m5", "m11": "m11_N", "m11_N": "m11",
}
# (W um, L um, fingers): one size for every NMOS and one for every PMOS, the inverters
# included, equal to the improved OR's so that the two cells compare at equal devices. The
# channel is the shortest lv length, and 0.50 um is the widest at which the template keeps all
# three poly contact slots between the rows. Evaluation runs through two series NMOS and
# precharge through two series PMOS, as in the OR, whose 239 ps and 119 ps at typ_1p20V_25C lie
# well inside the 1.15 ns half-cycle. A wider device would mainly load the input drivers.
SIZES = {"nmos": (0.50, 0.13, 1), "pmos": (0.50, 0.13, 1)}

# topology of "Improved Design of Constant Power Consumption Circuit Based on Differential
# Pass-transistor Precharge Logic", section 4, with the pass sources of section 2's rule for
# another function, derived in doc/topology.md
module = dp2l.xor2_improved(CELL, SIZES)
