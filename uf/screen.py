"""Schematic balance screen."""
import argparse
import sys
from pathlib import Path

from uf import bench, metrics

ROOT = Path(__file__).resolve().parent.parent
STEP_S = 0.625e-12


def flat(text):
    """The netlist with every continuation line joined to its statement."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise bench.BenchError(f"continuation line {line!r} follows no statement")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return "\n".join(lines) + "\n"


def without(text, device):
    """A flat netlist less the instance of one device."""
    kept = [line for line in text.splitlines() if line.split()[0].lower() != f"x{device}".lower()]
    if len(kept) != len(text.splitlines()) - 1:
        raise bench.BenchError(f"the netlist holds no single instance x{device}")
    return "\n".join(kept) + "\n"


def screen(cell, corner_name, step=STEP_S, drop=None, count=None):
    """Balance bench on the committed schematic netlist, less one device if asked, of every cycle
    or of the first `count`."""
    source = ROOT / "spice" / f"{cell}.spice"
    if not source.is_file():
        raise bench.BenchError(f"no {source}")
    name = f"{cell}_no_{drop}" if drop else cell
    folder = ROOT / "build" / "screen" / name / corner_name
    folder.mkdir(parents=True, exist_ok=True)

    # write the flat netlist and the corner's header
    text = flat(source.read_text())
    if drop:
        text = without(text, drop)
    netlist = folder / "schematic.spice"
    netlist.write_text(text)
    header = folder / "header.spice"
    header.write_text(bench.corner_header(corner_name))

    # The screen keeps ngspice's own tolerances, so the step limit alone sets its accuracy.
    settings = bench.Settings(step_s=step)
    cycles = f", first {count} cycles" if count is not None else ""
    print(f"screen: {name} at {corner_name}, step limit {step * 1e12:g} ps{cycles}, in {folder}", flush=True)
    return bench.run(cell, folder, float(bench.corner(corner_name)["vdd"]), header, netlist,
                     settings=settings, count=count)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m uf.screen",
        description="Balance bench of a cell's schematic netlist (spice/CELL.spice) into "
                    "build/screen/, to compare topologies. Schematic figures lack junction and "
                    "wiring capacitance and stand for no specification row.")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--step", type=float, default=STEP_S, help="step limit in s")
    parser.add_argument("--drop", metavar="DEVICE", help="leave this device out of the netlist")
    parser.add_argument("--count", type=int, metavar="N", help="run only the first N cycles of the bench")
    args = parser.parse_args(argv)
    try:
        result = screen(args.cell, args.corner, args.step, args.drop, args.count)
    except (bench.BenchError, metrics.MetricsError) as err:
        print(f"uf.screen: {err}", file=sys.stderr)
        return 1
    for line in result.report.lines():
        print(line)

    # check one cycle against ngspice's own integral
    vdd = float(bench.corner(args.corner)["vdd"])
    waves = 1e15 * result.report.per_cycle["e_j"][bench.CHECKED_CYCLE - 1]
    print(f"screen: E of cycle {bench.CHECKED_CYCLE} is {waves:.4f} fJ from the waves and "
          f"{-1e15 * vdd * result.q_cycle_c:.4f} fJ from ngspice's integral")

    print(f"screen: ngspice took {result.wall_s:.1f} s wall and {result.cpu_s:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
