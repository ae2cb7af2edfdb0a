"""Bench settings study."""
import argparse
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, fields, replace
from pathlib import Path

from uf import bench

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "typ_1p20V_25C"

# agreement with the reference run
WITHIN_POINTS = {"ned_pct": 0.002, "nsd_pct": 0.002, "ncd_pct": 0.005}
WITHIN_FJ = 0.001

# Settings tried against bench.REFERENCE_SETTINGS besides the bench's own: each moves one of
# its values by a step.
CANDIDATES = [
    bench.Settings(step_s=100e-12, reltol=2e-6, chgtol=1e-18),
    bench.Settings(step_s=50e-12, reltol=1e-6, chgtol=1e-18),
    bench.Settings(step_s=50e-12, reltol=3e-6, chgtol=1e-18),
    bench.Settings(step_s=50e-12, reltol=2e-6, chgtol=1e-17),
]
# The reference at half its step limit: a reference that this moves by more than the tolerances
# cannot judge the candidates.
HALVED = replace(bench.REFERENCE_SETTINGS, step_s=bench.REFERENCE_SETTINGS.step_s / 2)


@dataclass
class Agreement:
    moves: dict          # points each figure moved
    energy_fj: float     # largest |dE| of a cycle
    cycle: int           # the cycle with that |dE|
    misses: list


def compare(reference, result, within=WITHIN_POINTS):
    """How far a run's figures and cycle energies lie from the reference run's."""
    if [c.index for c in reference.cycles] != [c.index for c in result.cycles]:
        raise bench.BenchError(f"{result.folder} ran {len(result.cycles)} cycles, "
                               f"{reference.folder} ran {len(reference.cycles)}")
    if len(reference.energies_j) != len(reference.cycles) or len(result.energies_j) != len(result.cycles):
        raise bench.BenchError(f"{result.folder}: the cycle energies do not match the cycle list")
    moves, misses = {}, []
    for name, limit in within.items():
        values = reference.report[name], result.report[name]
        if None in values:
            raise bench.BenchError(f"{name} not measured in {reference.folder if values[0] is None else result.folder}")
        moves[name] = abs(values[1] - values[0])
        if moves[name] > limit:
            misses.append(f"{name} moved {moves[name]:.4f} points")

    # largest change of a cycle's E
    changes = [abs(b - a) * 1e15 for a, b in zip(reference.energies_j, result.energies_j)]
    worst = max(range(len(changes)), key=changes.__getitem__)
    if changes[worst] > WITHIN_FJ:
        misses.append(f"E of cycle {result.cycles[worst].index} moved {changes[worst]:.5f} fJ")
    return Agreement(moves, changes[worst], result.cycles[worst].index, misses)


def label(settings):
    """Step limit and the tolerances that differ from ngspice's."""
    words = [f"{settings.step_s * 1e12:g} ps"]
    for field in fields(bench.Settings):
        value = getattr(settings, field.name)
        if field.name != "step_s" and value != field.default:
            words.append(f"{field.name} {value:g}")
    return ", ".join(words)


def targets(words):
    """(cell, corner) pairs from CELL or CELL:CORNER,CORNER arguments."""
    out = []
    for word in words:
        cell, colon, corners = word.partition(":")
        bench.dut(cell)
        if colon and not corners:
            raise bench.BenchError(f"{word!r} names no corner after the colon")
        for name in corners.split(",") if colon else [TYPICAL]:
            bench.corner(name)
            if (cell, name) in out:
                raise bench.BenchError(f"{cell} at {name} is asked for twice")
            out.append((cell, name))
    if not out:
        raise bench.BenchError("no cell to study")
    return out


def settings(text):
    """Settings from STEP_S,RELTOL,CHGTOL; the other tolerances keep ngspice's defaults."""
    words = text.split(",")
    try:
        step, reltol, chgtol = (float(word) for word in words)
    except ValueError:
        raise bench.BenchError(f"--candidate {text!r}: give STEP_S,RELTOL,CHGTOL, three numbers") from None
    if min(step, reltol, chgtol) <= 0:
        raise bench.BenchError(f"--candidate {text!r}: every value must be positive")
    return bench.Settings(step_s=step, reltol=reltol, chgtol=chgtol)


def _job(args):
    cell, corner, settings, folder = args
    return bench.run(cell, *bench.outside_signoff(cell, corner, folder), settings=settings)


def run_all(pairs, candidates, root, count=None, workers=None):
    """Every cell and corner at the reference and at each candidate, in one pool."""
    every = [bench.REFERENCE_SETTINGS] + list(candidates)
    jobs = []
    for settings in every:
        for cell, corner in pairs:
            tag = label(settings).replace(", ", "_").replace(" ", "")
            jobs.append((cell, corner, settings, Path(root) / cell / corner / tag))
    workers = workers or min(len(jobs), len(os.sched_getaffinity(0)))
    print(f"step-study: {len(jobs)} runs of {len(pairs)} cells and corners, {workers} at a time", flush=True)

    results = {}
    with ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn")) as pool:
        futures = {pool.submit(_job, job): job for job in jobs}
        for future in as_completed(futures):
            cell, corner, settings, _ = futures[future]
            result = future.result()
            results[cell, corner, settings] = result
            print(f"step-study: {cell} at {corner}, {label(settings)}: ngspice {result.cpu_s:.1f} s CPU "
                  f"({len(results)} of {len(jobs)} done)", flush=True)
    return results


def table(pairs, candidates, results, halved=None):
    """Markdown rows of every run, the settings that meet every tolerance most cheaply, and the
    cells and corners whose reference the halved run moves past a tolerance."""
    lines = ["| cell | corner | settings | ned_pct | nsd_pct | ncd_pct | largest abs dE (fJ) | time points | "
             "CPU (s) | within |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    totals = {settings: [0.0, True] for settings in candidates}
    reference_cpu, unsettled = 0.0, []
    for cell, corner in pairs:
        reference = results[cell, corner, bench.REFERENCE_SETTINGS]
        reference_cpu += reference.cpu_s
        figures = " | ".join(f"{reference.report[name]:.4f}" for name in WITHIN_POINTS)
        lines.append(f"| {cell} | {corner} | {label(bench.REFERENCE_SETTINGS)} (reference) | {figures} | "
                     f"| {reference.points} | {reference.cpu_s:.1f} | |")
        for settings in ([halved] if halved else []) + list(candidates):
            result = results[cell, corner, settings]
            agreement = compare(reference, result)
            figures = " | ".join(f"{result.report[name]:.4f} ({agreement.moves[name]:.4f})" for name in WITHIN_POINTS)
            name = f"{label(settings)} (reference halved)" if settings == halved else label(settings)
            lines.append(f"| {cell} | {corner} | {name} | {figures} | "
                         f"{agreement.energy_fj:.5f} (cycle {agreement.cycle}) | {result.points} | {result.cpu_s:.1f} | "
                         f"{'; '.join(agreement.misses) or 'yes'} |")
            if settings == halved:
                if agreement.misses:
                    unsettled.append((cell, corner, agreement.misses))
                continue
            totals[settings][0] += result.cpu_s
            totals[settings][1] &= not agreement.misses

    # pick the cheapest that meets every tolerance
    lines += ["", "| settings | CPU (s), every run | share of the reference's | within everywhere |",
              "|---|---|---|---|",
              f"| {label(bench.REFERENCE_SETTINGS)} (reference) | {reference_cpu:.1f} | 1.00 | |"]
    for settings, (cpu, within) in totals.items():
        lines.append(f"| {label(settings)} | {cpu:.1f} | {cpu / reference_cpu:.2f} | {'yes' if within else 'no'} |")
    meeting = [s for s, (_, within) in totals.items() if within]
    chosen = min(meeting, key=lambda s: totals[s][0]) if meeting else None
    return lines, chosen, totals, unsettled


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m uf.step_study",
        description="Balance bench of each cell and corner at the reference step limit and at candidate "
                    "settings, on build/extracted/CELL.spice.")
    parser.add_argument("cells", nargs="+", metavar="CELL[:CORNER,...]",
                        help=f"a cell, with its corners (default {TYPICAL})")
    parser.add_argument("--out", default=str(ROOT / "build" / "step_study"), help="run folders")
    parser.add_argument("--candidate", action="append", metavar="STEP_S,RELTOL,CHGTOL",
                        help="settings to try in place of CANDIDATES, for example 1.25e-12,1e-3,1e-14; "
                             "may be given more than once")
    args = parser.parse_args(argv)
    try:
        tried = [settings(text) for text in args.candidate] if args.candidate else CANDIDATES
        candidates = list(dict.fromkeys([bench.SETTINGS] + tried))
        pairs = targets(args.cells)
        results = run_all(pairs, [HALVED] + candidates, args.out)
        lines, chosen, totals, unsettled = table(pairs, candidates, results, HALVED)
    except (bench.BenchError, FileNotFoundError) as err:
        print(f"uf.step_study: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))

    # judge the reference and the bench's own settings
    for cell, corner, misses in unsettled:
        print(f"step-study: the reference of {cell} at {corner} is not settled: at half its step limit, "
              f"{'; '.join(misses)}")
    print(f"step-study: cheapest within every tolerance: {label(chosen) if chosen else 'none'}")
    if not totals[bench.SETTINGS][1]:
        print(f"step-study: the bench's settings ({label(bench.SETTINGS)}) miss a tolerance", file=sys.stderr)
        return 1
    if unsettled:
        print("step-study: a reference that is not settled leaves the comparison undecided", file=sys.stderr)
        return 1
    if chosen != bench.SETTINGS:
        print(f"step-study: the bench's settings ({label(bench.SETTINGS)}) meet every tolerance, "
              f"but {label(chosen)} does too at less CPU")
    else:
        print(f"step-study: the bench's settings ({label(bench.SETTINGS)}) are the cheapest that meet every tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
