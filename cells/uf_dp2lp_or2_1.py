"""Published DP2L dual-rail OR."""

from uf.styles import dp2l

CELL = "uf_dp2lp_or2_1"
STYLE = "dp2lp"
PORTS = ["A", "A_N", "B", "B_N", "Q", "Q_N", "VDD", "VSS"]
# Functions as the transistors behave on legal inputs. X discharges through N5 (A=1) once
# the B pair evaluates, or through N6 and N4 (A_N=1, B=1), and X_N through N6_N and N3_N.
FUNCTIONS = {
    "Q": "(A | B) & (A | A_N) & (B | B_N)",
    "Q_N": "A_N & B_N",
}
LEGAL = "!(A & A_N) & !(B & B_N)"
PRECHARGE = "!A & !A_N & !B & !B_N"
INNER_PAIRS = [("X", "X_N"), ("Y1", "Y1_N"), ("Y2", "Y2_N")]
# Each net and the net in its place in the other half. The NOR half takes the other B rail at
# the sources of N1 to N4 while the gates keep theirs, so the halves are no exact mirror and
# coupling_mirror_ff reads large. The map follows the source rails.
MIRROR = {
    "A": "A", "A_N": "A_N", "B": "B_N", "B_N": "B", "Q": "Q_N", "Q_N": "Q",
    "VDD": "VDD", "VSS": "VSS",
    "X": "X_N", "X_N": "X", "Y1": "Y1_N", "Y1_N": "Y1", "Y2": "Y2_N", "Y2_N": "Y2",
    "m1": "m1_N", "m1_N": "m1", "m3": "m3_N", "m3_N": "m3", "m5": "m5_N", "m5_N": "m5",
}
# (W um, L um, fingers): one size for every NMOS, one for every PMOS.
SIZES = {"nmos": (0.50, 0.13, 1), "pmos": (0.50, 0.13, 1)}

# topology of "Improved Design of Constant Power Consumption Circuit Based on Differential
# Pass-transistor Precharge Logic", sections 2 and 3
module = dp2l.or2_published(CELL, SIZES)
