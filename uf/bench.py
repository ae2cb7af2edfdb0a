"""Balance bench."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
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

# Ideal edges into the drivers: each starts this long after its half-cycle begins.
EDGE_AT_S = 50e-12
RAMP_S = 50e-12
# Cycle whose E ngspice integrates too, for the second computation.
CHECKED_CYCLE = 2


@dataclass(frozen=True)
class Settings:
    """Step limit and tolerances of one ngspice run; the defaults are ngspice's own."""
    step_s: float
    reltol: float = 1e-3
    chgtol: float = 1e-14
    trtol: float = 7.0
    abstol: float = 1e-12
    vntol: float = 1e-6

    def options(self):
        return (f".options reltol={self.reltol:g} chgtol={self.chgtol:g} trtol={self.trtol:g} "
                f"abstol={self.abstol:g} vntol={self.vntol:g}")

    def text(self):
        return (f"step limit {self.step_s * 1e12:g} ps, reltol {self.reltol:g}, chgtol {self.chgtol:g}, "
                f"trtol {self.trtol:g}, abstol {self.abstol:g}, vntol {self.vntol:g}")


# ngspice's default chgtol (1e-14 C) is more than the whole charge of a femtofarad node, so its
# truncation-error control never acts and the step limit alone sets the accuracy. The bench lets
# that control act instead. `make step-study` holds these settings to REFERENCE_SETTINGS on every
# cycle's E and on NED, NSD and NCD (doc/bench.md has the run).
SETTINGS = Settings(step_s=50e-12, reltol=2e-6, chgtol=1e-18)
# The reference keeps the 0.625 ps limit with tight tolerances. At ngspice's default reltol (1e-3)
# halving its step moved the kit XOR's NED by 0.0099 points and the OR's NCD at fast by 0.0074,
# more than the tolerances it is meant to judge.
REFERENCE_SETTINGS = Settings(step_s=0.625e-12, reltol=1e-6, chgtol=1e-18)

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


def deck(dut_, cycles, vdd, header, netlist, inner, settings=SETTINGS):
    """The ngspice deck of one bench run."""
    stop = cycles[-1].start() + sequence.CYCLE_S
    lines = [f"* balance bench of {dut_.name}", f"* tolerances: {settings.text()}",
             f".include {header}", f".include {netlist}", ".include kit_cells.spice", settings.options(), ""]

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
    lines += ["", ".control", f"echo \"tolerances: {settings.text()}\"", "save " + " ".join(saved),
              f"tran 1p {stop:.6e} 0 {settings.step_s:.3e}",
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


def simulate(folder, text, name="bench.cir", outputs=("waves.txt",)):
    """Run ngspice on one thread in `folder` on the deck `text`; wall and CPU seconds.

    A run fails when ngspice exits non-zero, prints an error or leaves out one of `outputs`.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(text)
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    wall = time.monotonic() - wall
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors or not all((folder / out).is_file() for out in outputs):
        tail = "\n".join((errors or output.splitlines())[-8:])
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return wall, cpu


def measured_charge(folder):
    text = (folder / "meas.txt").read_text() if (folder / "meas.txt").is_file() else ""
    m = re.search(r"q_cycle_c\s+(\S+)", text)
    if not m:
        raise BenchError(f"{folder}: ngspice printed no q_cycle measurement")
    return float(m.group(1))


@dataclass(frozen=True)
class Span:
    start: float
    end: float
    label: str


@dataclass
class Result:
    report: metrics.Report
    folder: Path
    wall_s: float
    cpu_s: float
    q_cycle_c: float
    settings: Settings
    cycles: list
    energies_j: list
    points: int


def bench_cycles(dut_, count=None):
    """The bench's cycle list, or its first `count` cycles."""
    cycles = sequence.balance([pair[0] for pair in dut_.pairs])
    if count is None:
        return cycles
    if not isinstance(count, int) or not CHECKED_CYCLE <= count <= len(cycles):
        raise BenchError(f"{dut_.name}: a run of {count!r} cycles; the bench runs "
                         f"{CHECKED_CYCLE} to {len(cycles)}")
    return cycles[:count]


def run(name, folder, vdd, header, netlist, settings=SETTINGS, count=None):
    """Write, simulate and measure one bench run, of every cycle or of the first `count`."""
    dut_ = dut(name)
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"no such file {path}")
    inner = inner_nets(Path(netlist).read_text(), name, dut_.ports)
    cycles = bench_cycles(dut_, count)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(kit_subckts([DRIVER, LOAD]))
    wall, cpu = simulate(folder, deck(dut_, cycles, vdd, Path(header).resolve(), Path(netlist).resolve(),
                                      inner, settings))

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

    # E of every cycle, for comparing runs
    names = [pair[0] for pair in dut_.pairs]
    spans = [Span(c.start(), c.start() + sequence.CYCLE_S, c.label(names)) for c in cycles]
    energy = metrics.energies(run_.time, run_.i_vdd, vdd, spans, str(folder), negative_ok=not dut_.dual)
    return Result(report, folder, wall, cpu, measured_charge(folder), settings, cycles, list(energy),
                  len(table.time))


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uf.bench", description="Balance bench of one cell.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run outside signoff at this corner, on build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    try:
        where = outside_signoff(args.cell, args.corner) if args.corner else from_signoff()
        print(f"bench: {args.cell} in {where[0]}", flush=True)
        print(f"bench: ngspice tolerances: {SETTINGS.text()}", flush=True)
        result = run(args.cell, *where)
    except (BenchError, metrics.MetricsError) as err:
        print(f"uf.bench: {err}", file=sys.stderr)
        return 1
    for line in result.report.lines():
        print(line)
    print(f"bench: ngspice took {result.wall_s:.1f} s wall and {result.cpu_s:.1f} s CPU "
          f"for {result.points} time points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
