"""DP2L (differential pass-transistor precharge logic) generators."""

import hdl21 as h
from hdl21.prefix import MICRO
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# The topologies are rebuilt from the text of "Improved Design of Constant Power Consumption
# Circuit Based on Differential Pass-transistor Precharge Logic", sections 2 to 4, because its
# figures are not in the copy. Devices keep the paper's names, with the suffix _N in the
# complementary half.

# subckt port order of every two-input cell
PORTS_2IN = ["A", "A_N", "B", "B_N", "Q", "Q_N", "VDD", "VSS"]

# Devices of both halves: (name, kind, d, g, s). Nets X, Y1, Y2, Q and the middle nodes
# m1 to m11 take the half's suffix.
_LOGIC = [
    ("N5", "nmos", "X", "A", "Y1"),
    ("N6", "nmos", "X", "A_N", "Y2"),
]
_INVERTER = [
    ("INV_P", "pmos", "Q", "X", "VDD"),
    ("INV_N", "nmos", "Q", "X", "VSS"),
]

# N1 and N3 (gate B_N) conduct at b=0, N2 and N4 (gate B) at b=1. Each passes its own gate
# rail where its node must read 1 and the other rail where it must read 0, so a half differs from
# another only in these four sources.
_PASS_GATES = [("N1", "Y1", "B_N"), ("N2", "Y1", "B"), ("N3", "Y2", "B_N"), ("N4", "Y2", "B")]
_OTHER_RAIL = {"B": "B_N", "B_N": "B"}


def pass_devices(function):
    """N1 to N4 of a half whose output is `function`(a, b), by the pass rule.

    Q = NOT X, and X reads Y1 through N5 when a=1 and Y2 through N6 when a=0, so Y1 must hold
    NOT function(1, b) and Y2 NOT function(0, b) once the B pair has evaluated.
    """
    rows = []
    for name, node, gate in _PASS_GATES:
        b = int(gate == "B")
        a = int(node == "Y1")
        one = not function(a, b)
        rows.append((name, "nmos", node, gate, gate if one else _OTHER_RAIL[gate]))
    return rows


def _stack(upper, lower, node, middle, upper_gate, lower_gate):
    """Two series PMOS from VDD to a precharged node: `upper` at VDD, `lower` at the node."""
    return [
        (upper, "pmos", middle, upper_gate, "VDD"),
        (lower, "pmos", node, lower_gate, middle),
    ]


# precharge of X, Y1 and Y2, true rail at VDD
_Y1_STACK = _stack("P1", "P2", "Y1", "m1", "B", "B_N")
_X_STACK = _stack("P5", "P6", "X", "m5", "A", "A_N")
_PUBLISHED_STACKS = _Y1_STACK + _stack("P3", "P4", "Y2", "m3", "B", "B_N") + _X_STACK

# Every node gets a second stack in the other gate order, so that exactly one of its two middle
# nodes follows it down whatever the value of its pair. P3 and P4 swap gates against the
# published cell, because section 4 names P3 conducting at a=b=1.
_IMPROVED_STACKS = (
    _Y1_STACK + _stack("P7", "P8", "Y1", "m7", "B_N", "B")
    + _stack("P3", "P4", "Y2", "m3", "B_N", "B") + _stack("P9", "P10", "Y2", "m9", "B", "B_N")
    + _X_STACK + _stack("P11", "P12", "X", "m11", "A_N", "A")
)

_INNER = {"X", "Y1", "Y2", "Q", "m1", "m3", "m5", "m7", "m9", "m11"}
_BULK = {"nmos": "VSS", "pmos": "VDD"}
_DEVICE = {"nmos": LV_NMOS, "pmos": LV_PMOS}


def mos_params(size):
    """IhpMosParams from (W um, L um, fingers)."""
    w_um, l_um, nf = size
    return IhpMosParams(
        w=h.Prefixed.new(w_um, MICRO), l=h.Prefixed.new(l_um, MICRO), ng=int(nf), m=1
    )


def _size(sizes, name, kind):
    """A per-device entry overrides the entry of the device's kind."""
    return sizes.get(name, sizes[kind])


def _new_module(name, ports):
    module = h.Module(name=name)
    for port in ports:
        if port in ("Q", "Q_N"):
            module.add(h.Output(), name=port)
        elif port in ("VDD", "VSS"):
            module.add(h.Port(), name=port)
        else:
            module.add(h.Input(), name=port)
    return module


def _add_half(module, rows, suffix, sizes):
    def net(n):
        if n in _INNER:
            n = n + suffix
        if not hasattr(module, n):
            module.add(h.Signal(), name=n)
        return getattr(module, n)

    for name, kind, d, g, s in rows:
        dev = _DEVICE[kind](mos_params(_size(sizes, name + suffix, kind)))
        inst = dev(d=net(d), g=net(g), s=net(s), b=net(_BULK[kind]))
        module.add(inst, name=name + suffix)


def _check_sizes(sizes, names):
    unknown = set(sizes) - {"nmos", "pmos"} - set(names)
    if unknown:
        raise ValueError(f"sizes name no device of this cell: {sorted(unknown)}")


def _ordered(rows):
    """Paper order: N1..N6, P1..P12, INV_P, INV_N."""
    order = ([f"N{k}" for k in range(1, 7)] + [f"P{k}" for k in range(1, 13)]
             + ["INV_P", "INV_N"])
    return sorted(rows, key=lambda row: order.index(row[0]))


def dual_rail(name, function, stacks, sizes):
    """One cell from one description: the half on Q computes `function`, the half on Q_N its
    complement, and the two differ only in the pass sources of N1 to N4."""
    half_q = _ordered(_LOGIC + stacks + _INVERTER + pass_devices(function))
    half_qn = _ordered(_LOGIC + stacks + _INVERTER + pass_devices(lambda a, b: not function(a, b)))
    _check_sizes(sizes, [r[0] for r in half_q] + [r[0] + "_N" for r in half_qn])
    module = _new_module(name, PORTS_2IN)
    _add_half(module, half_q, "", sizes)
    _add_half(module, half_qn, "_N", sizes)
    return module


def _or(a, b):
    return bool(a or b)


def _xor(a, b):
    return bool(a) != bool(b)


def or2_published(name, sizes):
    """The Hdl21 module of the dual-rail OR as published, its OR half driving Q, its NOR half Q_N.

    Once both input pairs evaluate, the OR half gives X = NOR(A, B) and Q = !X, and the NOR half
    gives X_N = OR(A, B) and Q_N = !X_N. In precharge (every input at 0) the PMOS stacks pull X,
    Y1 and Y2 high and Q and Q_N low. `sizes` maps "nmos" and "pmos" to (W um, L um, fingers),
    and a device name to a size of its own.
    """
    return dual_rail(name, _or, _PUBLISHED_STACKS, sizes)


def or2_improved(name, sizes):
    """The Hdl21 module of the improved dual-rail OR: the published cell with the balancing PMOS.

    X, Y1 and Y2 of each half have two PMOS stacks each, in opposite gate order, so every
    evaluation pulls three full-swing nodes and three middle nodes low whatever the input value.
    Functions, precharge and `sizes` are as for or2_published.
    """
    return dual_rail(name, _or, _IMPROVED_STACKS, sizes)


def xor2_improved(name, sizes):
    """The Hdl21 module of the improved dual-rail XOR, its XOR half driving Q, its XNOR half Q_N.

    It is the improved OR with the pass sources that the pass rule gives for X = XNOR(A, B) and
    X_N = XOR(A, B). With B and B_N exchanged, each half is the mirror of the other.
    """
    return dual_rail(name, _xor, _IMPROVED_STACKS, sizes)
