"""Balance bench."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tech.rules import kit_file
from uf import metrics, sequence
from uf.netlist import load_cell

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "uf_r1.limits.toml"
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = "libs.tech/ngspice/.spiceinit"
DRIVER, LOAD = "sg13g2_buf_1", "sg13g2_inv_1"

# Step limit, chosen by halving on the extracted uf_dp2lp_or2_1 at typ_1p20V_25C until NED and
# NCD moved by less than 0.02 points (python -m uf.bench uf_dp2lp_or2_1 --halve; doc/bench.md has
# the run). E settles by 5 ps; the peak current of NCD needs 1.25 ps.
STEP_S = 1.25e-12
# Ideal edges into the drivers: each starts this long after its half-cycle begins.
EDGE_AT_S = 50e-12
RAMP_S = 50e-12
# Cycle whose E ngspice integrates too, for the second computation.
CHECKED_CYCLE = 2

# single-rail kit references: ports, output function
KIT_REFERENCES = {
    "sg13g2_xor2_1": (["X", "A", "B", "VDD", "VSS"], {"X": "A ^ B"}),
    "sg13g2_xnor2_1": (["Y", "A", "B", "VDD", "VSS"], {"Y": "!(A ^ B)"}),
}
SUPPLIES = ("VDD", "VSS")
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class BenchError(RuntimeError):
    """A bench that cannot be written or run."""


@dataclass
class Dut:
    name: str
    ports: list
    functions: dict
    pairs: list       # input pairs (true, complement), or single rails (name,)
    outputs: list     # output pairs, or single rails
    dual: bool

    def inputs(self):
        return [rail for pair in self.pairs for rail in pair]

    def output_rails(self):
        return [rail for pair in self.outputs for rail in pair]


def dut(name):
    """The cell as the bench drives it, from its cell file or the kit reference table."""
    if name in KIT_REFERENCES:
        ports, functions = KIT_REFERENCES[name]
        inputs = [p for p in ports if p not in functions and p not in SUPPLIES]
        return Dut(name, ports, functions, [(p,) for p in inputs], [(p,) for p in functions], False)
    try:
        cell = load_cell(name)
    except (FileNotFoundError, ValueError) as err:
        raise BenchError(f"{name}: neither a kit reference nor a cell of the library ({err})") from None
    inputs = [p for p in cell.PORTS if p not in cell.FUNCTIONS and p not in SUPPLIES]
    if "CLK" in inputs:
        raise BenchError(f"{name}: clocked cells are not benched yet")
    pairs = [(p, f"{p}_N") for p in inputs if not p.endswith("_N")]
    if sorted(r for pair in pairs for r in pair) != sorted(inputs):
        raise BenchError(f"{name}: inputs {inputs} are not true and _N pairs")
    outputs = [(p, f"{p}_N") for p in cell.FUNCTIONS if not p.endswith("_N")]
    return Dut(name, list(cell.PORTS), dict(cell.FUNCTIONS), pairs, outputs, True)


def inner_nets(netlist_text, name, ports):
    """Nets of the extracted subckt that are not ports."""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            lines.append(words)
    if not inside:
        raise BenchError(f"the netlist holds no subckt {name}")
    if not lines:
        raise BenchError(f"subckt {name} of the netlist holds no device")
    nets = []
    for words in lines:
        kind = words[0][0].upper()
        if kind in "XM":
            found = words[1:5]
        elif kind in "CR":
            found = words[1:3]
        else:
            continue
        for net in found:
            if net not in ports and net != "0" and net not in nets:
                if not NET.match(net):
                    raise BenchError(f"{name}: net {net!r} cannot be saved by name")
                nets.append(net)
    return nets


def kit_subckts(names):
    """The kit's schematic subckts of the drivers and loads."""
    text = kit_file(KIT_CELLS).read_text()
    out = []
    for name in names:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise BenchError(f"{KIT_CELLS} has no subckt {name}")
        out.append(m.group(0))
    return "\n\n".join(out) + "\n"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def input_waves(dut_, cycles, vdd):
    """PWL points of every input rail, precharged every cycle for dual-rail cells."""
    half = sequence.CYCLE_S / 2
    rails = {rail: [(0.0, 0.0)] for rail in dut_.inputs()}
    level = {rail: 0.0 for rail in dut_.inputs()}

    def move(rail, at, value):
        if level[rail] == value:
            return
        rails[rail] += [(at, level[rail]), (at + RAMP_S, value)]
        level[rail] = value

    for cycle in cycles:
        start = cycle.start()
        for pair, bit in zip(dut_.pairs, cycle.value):
            lag = sequence.LEAD_S if cycle.arrival and cycle.arrival != pair[0] else 0.0
            if dut_.dual:
                rail = pair[0] if bit else pair[1]
                move(rail, start + EDGE_AT_S + lag, vdd)
                move(rail, start + half + EDGE_AT_S + lag, 0.0)
            else:
                move(pair[0], start + EDGE_AT_S + lag, vdd if bit else 0.0)
    return rails


def deck(dut_, cycles, vdd, header, netlist, inner, step=STEP_S):
    """The ngspice deck of one bench run."""
    stop = cycles[-1].start() + sequence.CYCLE_S
    lines = [f"* balance bench of {dut_.name}",
             f".include {header}", f".include {netlist}", ".include kit_cells.spice", ""]

    # supply the cell alone
    lines.append(f"Vdut vdut 0 {vdd}")
    ports = {"VDD": "vdut", "VSS": "0"}
    lines.append("Xdut " + " ".join(ports.get(p, p) for p in dut_.ports) + f" {dut_.name}")

    # drive every input rail through a buffer on its own supply
    for rail, points in input_waves(dut_, cycles, vdd).items():
        lines.append(f"Vdrv_{rail} drv_{rail} 0 {vdd}")
        lines.append(f"Vin_{rail} in_{rail} 0 {pwl(points)}")
        lines.append(f"Xdrv_{rail} {rail} in_{rail} drv_{rail} 0 {DRIVER}")

    # load every output rail with an inverter on its own supply
    for rail in dut_.output_rails():
        lines.append(f"Vld_{rail} ld_{rail} 0 {vdd}")
        lines.append(f"Xld_{rail} out_{rail} {rail} ld_{rail} 0 {LOAD}")

    # save supplies, pins and inner nets only
    saved = (["i(vdut)"] + [f"i(vdrv_{r})" for r in dut_.inputs()]
             + [f"v({r})" for r in dut_.inputs() + dut_.output_rails()]
             + [f"v(xdut.{n})" for n in inner])
    checked = cycles[CHECKED_CYCLE - 1].start()
    lines += ["", ".control", "save " + " ".join(saved),
              f"tran 1p {stop:.6e} 0 {step:.3e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(saved),
              f"meas tran q_cycle INTEG i(vdut) from={checked:.6e} to={checked + sequence.CYCLE_S:.6e}",
              "echo \"q_cycle_c $&q_cycle\" > meas.txt",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def corners():
    """The specification's corners."""
    return tomllib.loads(LIMITS.read_text())["corner"]


def corner(name):
    for row in corners():
        if row["name"] == name:
            return row
    raise BenchError(f"no corner {name} in {LIMITS}")


def corner_header(name):
    """Model and temperature lines of a corner, for runs outside signoff."""
    row = corner(name)
    models = kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")
    return (f"* {name}\n.lib {models} mos_{row['process']}\n"
            f".temp {row['temp']}\n.param vdd={row['vdd']}\n")


def spiceinit():
    """The kit's .spiceinit with one thread: ngspice-45 starts two OpenMP threads otherwise."""
    return kit_file(KIT_SPICEINIT).read_text().rstrip("\n") + "\nset num_threads=1\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "bench.cir").write_text(text)
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, env=env, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    wall = time.monotonic() - wall
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors or not (folder / "waves.txt").is_file():
        tail = "\n".join((errors or output.splitlines())[-8:])
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return wall, cpu


def measured_charge(folder):
    text = (folder / "meas.txt").read_text() if (folder / "meas.txt").is_file() else ""
    m = re.search(r"q_cycle_c\s+(\S+)", text)
    if not m:
        raise BenchError(f"{folder}: ngspice printed no q_cycle measurement")
    return float(m.group(1))


@dataclass
class Result:
    report: metrics.Report
    folder: Path
    wall_s: float
    cpu_s: float
    q_cycle_c: float


def run(name, folder, vdd, header, netlist, step=STEP_S):
    """Write, simulate and measure one bench run."""
    dut_ = dut(name)
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"no such file {path}")
    inner = inner_nets(Path(netlist).read_text(), name, dut_.ports)
    cycles = sequence.balance([pair[0] for pair in dut_.pairs])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(kit_subckts([DRIVER, LOAD]))
    wall, cpu = simulate(folder, deck(dut_, cycles, vdd, Path(header).resolve(), Path(netlist).resolve(),
                                      inner, step))

    # measure
    table = metrics.read_table(folder / "waves.txt")
    inputs = dut_.inputs()
    cell = metrics.Cell(tuple(dut_.pairs), tuple(dut_.outputs), tuple(f"xdut.{n}" for n in inner))
    run_ = metrics.run_from_table(table, cell, vdd, supply="i(vdut)",
                                  drivers=[f"i(vdrv_{r.lower()})" for r in inputs])
    expected = [metrics.expected_rails(dut_.functions, dut_.pairs, c.value) for c in cycles]
    if dut_.dual:
        report = metrics.balance_report(run_, cell, cycles, expected)
    else:
        report = metrics.single_rail_report(run_, cell, cycles, expected)
    return Result(report, folder, wall, cpu, measured_charge(folder))


def from_signoff():
    """Run folder, supply, header and netlist that signoff gives a bench command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset; give --corner")
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def outside_signoff(name, corner_name, folder=None):
    """Run folder, supply, header and netlist for a run outside signoff, from signoff extract's netlist."""
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise BenchError(f"no {netlist}: run signoff extract signoff/uf_r1.toml {name}")
    folder = Path(folder) if folder else ROOT / "build" / "bench" / name / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner_name))
    return folder, float(corner(corner_name)["vdd"]), header, netlist


def _halving_run(args):
    name, corner_name, step = args
    folder = ROOT / "build" / "bench" / name / f"step_{step * 1e12:g}ps"
    result = run(name, *outside_signoff(name, corner_name, folder), step=step)
    return step, result.report["ned_pct"], result.report["ncd_pct"], result.wall_s


def halve(name, corner_name, first=10e-12, least=0.3e-12, within=0.02):
    """Halve the step limit until NED and NCD move by less than `within` points.

    Every step down to `least` runs at once, one ngspice thread each, in a pool sized by the CPUs
    this process may use; the steps are then read from the coarsest.
    """
    steps = []
    step = first
    while step >= least:
        steps.append(step)
        step /= 2
    workers = min(len(steps), len(os.sched_getaffinity(0)))
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(_halving_run, [(name, corner_name, s) for s in steps]))
    print("| step (ps) | ned_pct | ncd_pct | ngspice wall (s) |\n|---|---|---|---|")
    for step, ned, ncd, wall in results:
        print(f"| {step * 1e12:g} | {ned:.4f} | {ncd:.4f} | {wall:.1f} |")
    for (step, ned, ncd, _), (finer, ned2, ncd2, _) in zip(results, results[1:]):
        moved = max(abs(ned - ned2), abs(ncd - ncd2))
        if moved < within:
            print(f"bench: {step * 1e12:g} ps moves NED and NCD by {moved:.4f} points against "
                  f"{finer * 1e12:g} ps")
            return step
    raise BenchError(f"NED and NCD still move by {within} points at {steps[-1] * 1e12:g} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uf.bench", description="Balance bench of one cell.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run outside signoff at this corner, on build/extracted/CELL.spice")
    parser.add_argument("--step", type=float, default=STEP_S, help="step limit in s")
    parser.add_argument("--halve", action="store_true", help="settle the step limit by halving")
    args = parser.parse_args(argv)
    try:
        if args.halve:
            halve(args.cell, args.corner or "typ_1p20V_25C")
            return 0
        where = outside_signoff(args.cell, args.corner) if args.corner else from_signoff()
        print(f"bench: {args.cell} in {where[0]}", flush=True)
        result = run(args.cell, *where, step=args.step)
    except (BenchError, metrics.MetricsError) as err:
        print(f"uf.bench: {err}", file=sys.stderr)
        return 1
    for line in result.report.lines():
        print(line)
    print(f"bench: ngspice took {result.wall_s:.1f} s wall and {result.cpu_s:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
