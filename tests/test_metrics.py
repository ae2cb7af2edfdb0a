"""Balance figures against closed-form cases."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from uf import metrics
from uf import sequence
from uf.sequence import Cycle

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "metrics"
ALL = tomllib.loads((CASES / "cases.toml").read_text())["case"]
SUPPLY = [case for case in ALL if case["kind"] == "supply"]
BALANCE = [case for case in ALL if case["kind"] == "balance"]
SINGLE = [case for case in ALL if case["kind"] == "single"]
SINGLE_MEASURED = [case for case in SINGLE if "error" not in case]
LIMIT_CELL = "uf_dp2li_or2_1"


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "uf_r1.limits.toml").read_text())["spec"]
    return {row["name"]: row["max"] for row in rows}


def ids(cases):
    return [case["name"] for case in cases]


def cycles_of(case):
    out, previous = [], None
    for index, row in enumerate(case["cycles"], 1):
        value = tuple(row["value"])
        out.append(Cycle(index, row["part"], value, previous, row["arrival"] or None, row["repeat"]))
        previous = value
    return out


def cell_of(case):
    return metrics.Cell([tuple(p) for p in case["pairs"]], [tuple(p) for p in case["outputs"]],
                        tuple(case["inner"]), case["clock"] or None)


def compare(case, report):
    """Prints every expected figure and returns the mismatches."""
    wrong = []
    for figure, want in case["expected"].items():
        try:
            got = report[figure]
        except KeyError:
            print(f"case {case['name']}: {figure} missing, expected {want}")
            wrong.append(f"{figure}: not in the report, expected {want}")
            continue
        if got is None:
            print(f"case {case['name']}: {figure} not measured, expected {want}")
            wrong.append(f"{figure}: not measured, expected {want}")
            continue
        if isinstance(want, int):
            print(f"case {case['name']}: {figure} {got} expected {want}")
            if got != want:
                wrong.append(f"{figure}: {got} expected {want}")
            continue
        print(f"case {case['name']}: {figure} {got:.4f} expected {want:.4f}")
        if got != pytest.approx(want, rel=1e-6, abs=1e-9):
            wrong.append(f"{figure}: {got!r} expected {want!r}")
    return wrong


def named_cycles(report, figure):
    return [int(n) for n in re.findall(r"\bcycle (\d+)", report.where(figure))]


def check_where(case, report):
    """A pair names the max and min cycles, a single number the one cycle of the figure."""
    wrong = []
    for figure, place in case.get("where", {}).items():
        want = place if isinstance(place, list) else [place]
        named = named_cycles(report, figure)
        print(f"case {case['name']}: {figure} names cycles {named}, expected {want}")
        if named[:len(want)] != want:
            wrong.append(f"{figure}: where-text {report.where(figure)!r} names cycles {named}, "
                         f"expected {want}")
    for figure, place in case.get("node", {}).items():
        text = report.where(figure)
        print(f"case {case['name']}: {figure} where {text!r}")
        if not re.search(rf"\b{place['node']}\b", text) or not re.search(rf"\bcycle {place['cycle']}\b", text):
            wrong.append(f"{figure}: where-text {text!r} does not name {place['node']} and cycle {place['cycle']}")
    return wrong


def check_condition(case, report):
    """A bounded figure's where-line opens with the arrival condition that gave it."""
    wrong = []
    for figure, condition in case.get("condition", {}).items():
        text = report.where(figure)
        print(f"case {case['name']}: {figure} from {text.split(':')[0]!r}, expected {condition!r}")
        if not text.startswith(f"{condition}: "):
            wrong.append(f"{figure}: where-text {text!r} does not open with {condition!r}")
    return wrong


def check_unmeasured(case, report):
    wrong = []
    for figure, reason in case.get("unmeasured", {}).items():
        try:
            got, text = report[figure], report.where(figure)
        except KeyError:
            wrong.append(f"{figure}: not in the report, expected not measured: {reason}")
            continue
        print(f"case {case['name']}: {figure} {got} because {text!r}, expected not measured: {reason}")
        if got is not None:
            wrong.append(f"{figure}: {got!r}, expected not measured: {reason}")
        elif reason not in text:
            wrong.append(f"{figure}: reason {text!r}, expected {reason!r}")
    return wrong


def check_limit(case, report):
    if "limit" not in case:
        return []
    spec = case["limit"]
    limit = limits()[f"{LIMIT_CELL}.{spec['spec']}"]
    value = report[spec["figure"]]
    if value is None:
        return [f"{spec['figure']}: not measured, so not against the limit {limit}"]
    print(f"case {case['name']}: {spec['figure']} {value:.4f} against limit {limit} ({spec['side']})")
    if spec["side"] == "over":
        inside = limit < value <= 1.02 * limit
    else:
        inside = 0.98 * limit <= value < limit
    if not inside:
        return [f"{spec['figure']}: {value!r} is not just {spec['side']} the limit {limit}"]
    return []


def check_error(case, err):
    text = str(err)
    print(f"case {case['name']}: refused: {text}")
    missing = [fragment for fragment in case["error"] if fragment not in text]
    assert not missing, f"message {text!r} lacks {missing}"


# supply figures

def supply_report(case):
    time, current = metrics.read_supply(CASES / case["file"])
    return metrics.supply_report(time, current, case["vdd"], case["cycle"], case.get("first"),
                                 source=str(CASES / case["file"]))


def check_case(case, measure, *checks):
    """A refused case must name its error; a measured one must meet every check."""
    if "error" in case:
        with pytest.raises(metrics.MetricsError) as err:
            measure(case)
        check_error(case, err.value)
        return
    report = measure(case)
    for line in report.lines():
        print(f"case {case['name']}: {line}")
    wrong = compare(case, report) + [w for check in checks for w in check(case, report)]
    assert not wrong, f"case {case['name']}:\n" + "\n".join(wrong)


@pytest.mark.parametrize("case", SUPPLY, ids=ids(SUPPLY))
def test_supply_case(case):
    check_case(case, supply_report, check_where, check_unmeasured, check_limit)


# command line

def run_command(case):
    path = (CASES / case["file"]).relative_to(ROOT)
    command = [sys.executable, "-m", "uf.metrics", str(path), "--vdd", str(case["vdd"]),
               "--cycle", repr(case["cycle"])]
    if "first" in case:
        command += ["--first", repr(case["first"])]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case", SUPPLY, ids=ids(SUPPLY))
def test_command_line(case):
    done = run_command(case)
    print(f"case {case['name']}: exit {done.returncode}")
    if "error" in case:
        assert done.returncode == 1, done.stdout + done.stderr
        assert done.stdout == ""
        assert done.stderr.startswith("uf.metrics: "), done.stderr
        check_error(case, done.stderr)
        return
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    refused = dict(re.findall(r"^(\w+): not measured: (.*)$", done.stdout, re.MULTILINE))
    for figure, reason in case.get("unmeasured", {}).items():
        print(f"case {case['name']}: {figure} refused with {refused.get(figure)!r}, expected {reason!r}")
        assert reason in refused.get(figure, ""), figure
    # a figure that is not measured is a failed run
    assert done.returncode == (1 if case.get("unmeasured") else 0), done.stdout + done.stderr
    for figure, want in case["expected"].items():
        print(f"case {case['name']}: {figure} printed {printed.get(figure)} expected {want!r}")
        # Printed with at least four decimals and four significant digits; a figure that is 0 in
        # closed form prints the rounding of its sums, which compare() allows to 1e-9.
        assert abs(float(printed[figure]) - want) <= 6e-5, figure
        assert abs(float(printed[figure]) - want) <= max(5.01e-4 * abs(want), 1e-9), figure


# printed figures

@pytest.mark.parametrize("value, text", [
    (6.910245, "6.9102"), (39.85871, "39.8587"), (197.44, "197.4400"), (1e-6, "0.000001000"),
    (0.0015012, "0.001501"), (-3.35214, "-3.3521"), (-1e-9, "-0.000000001000"), (0.0, "0.0000"),
    (-0.0, "0.0000"), (-0.00004, "-0.00004000"),
])
def test_printed_digits(value, text):
    """At least four decimals, as signoff reads them, and four significant digits below 1."""
    line = metrics.Figure("ned_pct", value).line()
    print(f"{value!r}: {line}")
    assert line == f"ned_pct = {text}"
    assert float(text) == pytest.approx(value, rel=5.01e-4, abs=1e-300)


def test_printed_count():
    assert metrics.Figure("logic_errors", 3, fmt="{:d}").line() == "logic_errors = 3"


# windows against the samples

FLAT_TIME = np.array([0.0, 1e-9, 2e-9])
FLAT_CURRENT = np.full(3, -1e-4)


@pytest.mark.parametrize("start, share", [(0.0, 0.5), (0.0, -0.5), (-0.5e-12, 0.0)],
                         ids=["end inside the slack", "end short of the last sample", "start inside the slack"])
def test_window_within_the_samples(start, share):
    """A window may reach past the samples by less than TAIL_SHARE of itself, and is flat there."""
    length = 2e-9 + share * metrics.TAIL_SHARE * 2e-9 - start
    window = metrics.Window(1, start, length, "cycle 1")
    energy = metrics.charge_energy(FLAT_TIME, FLAT_CURRENT, 1.2, window)
    print(f"window {start:.4g} s to {window.end:.6g} s: E {energy * 1e15:.6f} fJ")
    assert energy == pytest.approx(1.2 * 1e-4 * length, rel=1e-12)


@pytest.mark.parametrize("time, start, length", [
    (FLAT_TIME, 0.0, 2e-9 * (1 + 2 * metrics.TAIL_SHARE)),
    (FLAT_TIME, -4 * metrics.TAIL_SHARE * 1e-9, 2e-9),
    (FLAT_TIME[:1], 0.0, 0.0),
], ids=["end past the slack", "start before the slack", "one sample"])
def test_window_outside_the_samples_is_refused(time, start, length):
    window = metrics.Window(1, start, length, "cycle 1")
    for measure in (lambda: metrics.charge_energy(time, FLAT_CURRENT[:time.size], 1.2, window, "flat"),
                    lambda: metrics.peak_current(time, FLAT_CURRENT[:time.size], window, "flat")):
        with pytest.raises(metrics.MetricsError) as err:
            measure()
        print(f"refused: {err.value}")
        assert str(err.value).startswith("flat: ")


# balance figures

def run_report(case):
    """balance_report for a dual-rail case, single_rail_report for a single-rail one."""
    cell = cell_of(case)
    table = metrics.read_table(CASES / case["file"])
    run = metrics.run_from_table(table, cell, case["vdd"], drivers=case["drivers"] or None)
    measure = metrics.single_rail_report if case["kind"] == "single" else metrics.balance_report
    return measure(run, cell, cycles_of(case), case["rails"], period=case["cycle"], opening=case["opening"])


@pytest.mark.parametrize("case", BALANCE, ids=ids(BALANCE))
def test_balance_case(case):
    check_case(case, run_report, check_where, check_condition, check_unmeasured, check_limit)


@pytest.mark.parametrize("case", BALANCE + SINGLE, ids=ids(BALANCE + SINGLE))
def test_expected_rails(case):
    cell = cell_of(case)
    for row, want in zip(case["cycles"], case["rails"]):
        got = metrics.expected_rails(case["functions"], cell.pairs, tuple(row["value"]))
        print(f"case {case['name']}: value {row['value']} rails {got} expected {want}")
        assert {rail: int(bit) for rail, bit in got.items()} == want


# arrival conditions of the bench's orders

def spans_of(cycles, pairs):
    return [metrics.Window(c.index, c.start(), sequence.CYCLE_S, c.label(pairs), c.value) for c in cycles]


@pytest.mark.parametrize("pairs", [["A", "B"], ["A", "B", "C"]])
def test_conditions_of_the_balance_order(pairs):
    cycles = sequence.balance(pairs)
    cell = metrics.Cell([(p, f"{p}_N") for p in pairs], [("Q", "Q_N")])
    groups = metrics.arrival_conditions(cell, cycles, spans_of(cycles, pairs), "order")
    sizes = {name: len(index) for name, index in groups.items()}
    print(f"{len(pairs)} pairs: {sizes}")
    values = 2 ** len(pairs)
    together = values * sequence.REPEATS + sum(1 for c in cycles if c.part == "history")
    assert sizes == {"together": together, **{f"{p} leading": values for p in pairs}}
    for pair in pairs:
        assert {cycles[k].value for k in groups[f"{pair} leading"]} == set(sequence.values(pairs))


def test_register_order_is_one_condition():
    cycles = sequence.register()
    cell = metrics.Cell([("D", "D_N")], [("Q", "Q_N")], clock="CLK")
    groups = metrics.arrival_conditions(cell, cycles, spans_of(cycles, ["D"]), "register")
    print(f"register: {[(name, len(index)) for name, index in groups.items()]}")
    assert groups == {"together": list(range(20))}


def test_single_rail_leading_cycles_count_as_together():
    """The bench holds a single-rail input through a leading cycle, so no arrival order is applied."""
    cycles = sequence.balance(["A", "B"])
    cell = metrics.Cell([("A",), ("B",)], [("X",)])
    groups = metrics.arrival_conditions(cell, cycles, spans_of(cycles, ["A", "B"]), "reference", single_rail=True)
    print(f"single rail: {[(name, len(index)) for name, index in groups.items()]}")
    assert groups == {"together": list(range(41))}


# single-rail figures

@pytest.mark.parametrize("case", SINGLE, ids=ids(SINGLE))
def test_single_rail_case(case):
    check_case(case, run_report, check_where, check_condition, check_unmeasured)


@pytest.mark.parametrize("case", SINGLE_MEASURED, ids=ids(SINGLE_MEASURED))
def test_single_rail_has_no_precharge_figures(case):
    names = [figure.name for figure in run_report(case).figures]
    dual = [name for name in names
            if name.startswith(("precharge", "skew")) or name.endswith("_violations")]
    print(f"case {case['name']}: figures {names}")
    assert not dual, f"case {case['name']}: dual-rail figures {dual} in a single-rail report"


# the cases themselves

def test_cases_match_generator(tmp_path):
    """The committed cases are exactly what make_cases.py writes."""
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True,
                   capture_output=True, text=True)
    written = sorted(p.name for p in tmp_path.iterdir())
    print(f"generator wrote {len(written)} files")
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
    stale = sorted(p.name for p in CASES.iterdir()
                   if p.is_file() and p.name != "make_cases.py" and p.name not in written)
    assert not stale, f"files the generator no longer writes: {stale}"
