"""Study tables from signoff's balance runs."""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tech import template as T
from tech.rules import kit_file
from uf import bench

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "uf_r1" / "spec"
FIXTURE = ROOT / "tests" / "fixtures" / "reference_figures.toml"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
BEGIN = "<!-- figures: begin -->"
END = "<!-- figures: end -->"

# cells of the study so far, with the style of the documents' figures beside each
CELLS = {
    "uf_dp2lp_or2_1": "dp2lp",
    "uf_dp2li_or2_1": "dp2li",
    "uf_dp2li_xor2_1": "dp2li",
    "sg13g2_xor2_1": "cmos",
    "sg13g2_xnor2_1": "cmos",
}
# Four significant digits, so a small figure never reads as 0.00
COLUMNS = [
    ("E mean (fJ)", "e_mean_fj", "{:.4g}"),
    ("NED (%)", "ned_pct", "{:.4g}"),
    ("NED own (%)", "ned_own_pct", "{:.4g}"),
    ("NED in (%)", "ned_in_pct", "{:.4g}"),
    ("NED union (%)", "ned_union_pct", "{:.4g}"),
    ("arrival (%)", "arrival_pct", "{:.4g}"),
    ("NSD (%)", "nsd_pct", "{:.4g}"),
    ("NCD (%)", "ncd_pct", "{:.4g}"),
    ("delay (ps)", "delay_mean_ps", "{:.4g}"),
    ("delay spread (%)", "delay_spread_pct", "{:.4g}"),
    ("precharge spread (%)", "precharge_spread_pct", "{:.4g}"),
    ("skew eval (ps)", "skew_eval", "{:+.4g}"),
    ("skew pre (ps)", "skew_pre", "{:+.4g}"),
    ("inner node range (V)", ("vmin_inner_v", "vmax_inner_v"), "{:.4g} to {:.4g}"),
]
# layout bench figures of the dual-rail cells
LAYOUT_COLUMNS = [
    ("cap_ratio", "cap_ratio", "{:.4f}"),
    ("coupling_mirror_ff", "coupling_mirror_ff", "{:.4f}"),
    ("input_pair_diff_ff", "input_pair_diff_ff", "{:.4f}"),
]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class StudyError(RuntimeError):
    """A run whose figures cannot be read."""


def figures(log, needed="e_mean_fj"):
    """name = value lines of a bench's printed output."""
    if not log.is_file():
        raise StudyError(f"no run log {log}: run make signoff first")
    found = {}
    for line in log.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    if needed not in found:
        raise StudyError(f"{log}: no {needed} line; the bench did not finish")
    return found


def area_um2(cell):
    """Area from the cell's LEF SIZE: ours as built, the kit's from its LEF."""
    if cell.startswith("sg13g2_"):
        text = kit_file(KIT_LEF).read_text()
        m = re.search(rf"MACRO {cell}\b.*?SIZE (\S+) BY (\S+) ;", text, re.S)
    else:
        path = ROOT / "build" / "views" / "lef" / f"{cell}.lef"
        if not path.is_file():
            raise StudyError(f"no {path}: run make cells first")
        m = re.search(r"SIZE (\S+) BY (\S+) ;", path.read_text())
    if not m:
        raise StudyError(f"no SIZE for {cell}")
    return float(m.group(1)) * float(m.group(2))


def entry(found, key, fmt):
    """One column of a run's row, or n/a where the run did not print it."""
    keys = key if isinstance(key, tuple) else (key,)
    if not all(k in found for k in keys):
        return "n/a"
    return fmt.format(*(found[k] for k in keys))


def cell_table(runs=RUNS):
    header = ["cell", "corner", "area (um2)"] + [c[0] for c in COLUMNS]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in CELLS:
        area = area_um2(cell)
        for corner in [row["name"] for row in bench.corners()]:
            found = figures(runs / f"bal_{cell}" / corner / "command.log")
            row = [cell, corner, f"{area:.2f}"] + [entry(found, key, fmt) for _, key, fmt in COLUMNS]
            lines.append("| " + " | ".join(row) + " |")
    return lines


def layout_table(runs=RUNS):
    """cap_ratio and the mirror figures of each dual-rail cell, from its layout bench."""
    header = ["cell", "corner"] + [c[0] for c in LAYOUT_COLUMNS]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in CELLS:
        if cell.startswith("sg13g2_"):
            continue
        for corner in [row["name"] for row in bench.corners()]:
            found = figures(runs / f"layout_{cell}" / corner / "command.log", "cap_ratio")
            row = [cell, corner] + [entry(found, key, fmt) for _, key, fmt in LAYOUT_COLUMNS]
            lines.append("| " + " | ".join(row) + " |")
    return lines


def transistors(text):
    """Device count of each subckt of a SPICE text: lv MOS instances times m."""
    counts, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            counts[name] = 0
        elif words[0].lower() == ".ends":
            name = None
        elif name and any(w.startswith("sg13_lv_") for w in words):
            m = re.search(r"\bm='?([0-9.]+)", line)
            counts[name] += int(float(m.group(1))) if m else 1
    return counts


def area_table():
    """Area a transistor of each dual-rail cell and kit reference, and the kit's median."""
    kit = transistors(kit_file(bench.KIT_CELLS).read_text())
    lines = ["| cell | sites | area (um2) | transistors | area a transistor (um2) |", "|---|---|---|---|---|"]
    for cell in CELLS:
        if cell in kit:
            count = kit[cell]
        else:
            path = ROOT / "build" / "views" / "spice" / f"{cell}.spice"
            if not path.is_file():
                raise StudyError(f"no {path}: run make cells first")
            count = transistors(path.read_text()).get(cell, 0)
        if not count:
            raise StudyError(f"no transistor in {cell}")
        area = area_um2(cell)
        sites = area / T.HEIGHT / T.SITE
        lines.append(f"| {cell} | {sites:.0f} | {area:.2f} | {count} | {area / count:.2f} |")
    ratios = [area_um2(cell) / count for cell, count in kit.items() if count]
    lines.append(f"| kit sg13g2_stdcell, median of {len(ratios)} cells | | | | {median(ratios):.2f} |")
    return lines


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise StudyError("no value to take the median of")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def reference_table():
    rows = tomllib.loads(FIXTURE.read_text())["figure"]
    lines = ["| document | where | circuit | NED (%) | NSD (%) | NCD (%) |", "|---|---|---|---|---|---|"]
    for row in rows:
        cells = [f'"{row["document"]}"', row["where"], row["circuit"]]
        cells += [f"{row[k]:g}" if k in row else "" for k in ("ned_pct", "nsd_pct", "ncd_pct")]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def block(runs=RUNS):
    return "\n".join([
        BEGIN,
        f"Generated by uf/study.py (`python -m uf.study --write`) from the balance benches of "
        f"`make signoff` (signoff run signoff/uf_r1.toml) at {commit()}; do not edit between the markers.",
        "",
        *cell_table(runs),
        "",
        "Layout bench of the dual-rail cells (doc/checks.md), from the same run:",
        "",
        *layout_table(runs),
        "",
        "Area, from each cell's LEF and its schematic's transistors (lv MOS instances times m):",
        "",
        *area_table(),
        "",
        "The documents' own figures, from other nodes and other circuits:",
        "",
        *reference_table(),
        END,
    ])


def write(document, runs=RUNS):
    text = document.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise StudyError(f"{document}: needs one {BEGIN} and one {END} line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    document.write_text(head + block(runs) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uf.study",
                                     description="Print the study's figure table from signoff's balance runs.")
    parser.add_argument("--write", action="store_true", help="also replace the table in doc/study.md")
    args = parser.parse_args(argv)
    try:
        print("\n".join(cell_table()))
        if args.write:
            write(ROOT / "doc" / "study.md")
            print("uf.study: wrote doc/study.md")
    except StudyError as err:
        print(f"uf.study: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
