"""Layout generator."""
from pathlib import Path

from uf.cli import run
from uf.layout.drawing import DBU, Drawing, LayoutError
from uf.layout.generator import Generator, draw
from uf.stick import parse

__all__ = ["DBU", "Drawing", "Generator", "LayoutError", "build", "draw", "main"]

ROOT = Path(__file__).resolve().parents[2]


def build(cell, stick_path=None, out=None):
    """Draw cells/CELL.stick with the Hdl21 module of cells/CELL.py and write build/gds/CELL.gds."""
    from uf.netlist import devices, load_cell
    module = load_cell(cell)
    devs = devices(module)
    stick_path = Path(stick_path) if stick_path else ROOT / "cells" / f"{cell}.stick"
    stick = parse(stick_path, devices=set(devs))
    if stick.cell != cell:
        raise LayoutError(f"{stick_path}: stick is for cell {stick.cell}, not {cell}")
    drawing = draw(stick, devs)
    out = Path(out) if out else ROOT / "build" / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    return out


def main(argv):
    return run("layout", build, (LayoutError, ValueError, OSError), argv)
