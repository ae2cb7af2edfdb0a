"""Helpers shared by the tests."""
import re

from uf.netlist import ROOT

# topology testbench: ideal rails, B rising this long before A as a slower A pair would arrive
VDD = 1.2
EDGE_S = 50e-12
LEAD_S = 20e-12
HOLD_S = 1e-9
PRECHARGE_S = 1e-9
STEP_S = 1e-12


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def extracted(cell):
    """signoff extract's netlist of a cell, which make test writes first."""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"no {path}: run make extract first"
    return path


def figures(lines):
    """The name = value lines of a bench's output."""
    out = {}
    for line in lines:
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out
