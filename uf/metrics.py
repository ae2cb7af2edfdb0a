"""Balance figures of a bench run."""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from uf.sequence import CYCLE_S, OPENING_S

LOW = 0.1
HIGH = 0.9
MID = 0.5
FLOOR_FACTOR = 3
# A piecewise-linear waveform needs two samples; a cycle needs none of its own.
MIN_SAMPLES = 2
# A run may end this share of a cycle off a cycle boundary, because ngspice's last point lands
# within rounding of the stop time.
TAIL_SHARE = 1e-3
# A cycle may come out this share of the largest E below zero and still count as drawing
# nothing: a held CMOS cycle integrates to a few 1e-19 J either side of zero in ngspice.
NEGATIVE_SHARE = 1e-4
DECIMALS = 4
SIGNIFICANT = 4


class MetricsError(ValueError):
    """A waveform or a cycle that cannot be measured; the message names the file, line or cycle."""


# tables

@dataclass
class Table:
    source: str
    time: np.ndarray
    columns: dict
    comma: bool = False
    header: tuple = ()


def _numbers(words, where):
    try:
        values = [float(w) for w in words]
    except ValueError:
        raise MetricsError(f"{where}: not a number in {' '.join(words)!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise MetricsError(f"{where}: not a finite number in {' '.join(words)!r}")
    return values


def read_table(path):
    """ngspice wrdata output (whitespace, header optional) or CSV with a header row.

    Lines starting with '#' before the data are skipped. With wr_singlescale off, wrdata repeats
    the time column before every vector; those repeats are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise MetricsError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MetricsError(f"{path}: not a text file") from None

    # find the header and the data
    header, rows, comma = None, [], False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#") and not rows and header is None:
            continue
        if "," in text:
            comma = True
        words = [w.strip() for w in text.split(",")] if "," in text else text.split()
        where = f"{path}:{number}"
        if header is None and not rows and not _is_number(words[0]):
            header = (words, where)
            continue
        rows.append((_numbers(words, where), where))
    if not rows:
        raise MetricsError(f"{path}: no data")
    if len(rows) < MIN_SAMPLES:
        raise MetricsError(f"{path}: {_plural(len(rows), 'sample')}; a waveform needs {MIN_SAMPLES}")

    # check the shape
    width = len(rows[0][0])
    for values, where in rows:
        if len(values) != width:
            raise MetricsError(f"{where}: {len(values)} columns, the first data line has {width}")
    data = np.array([values for values, _ in rows])
    if header is not None:
        names, where = header
        if len(names) != width:
            raise MetricsError(f"{where}: header names {len(names)} columns, the data has {width}")
    else:
        names = ["time"] + [f"column{k}" for k in range(1, width)]

    # drop wrdata's repeated time columns
    keep = [0]
    for k in range(1, width):
        repeated = names[k] in ("time", names[0]) and np.array_equal(data[:, k], data[:, 0])
        if not repeated:
            keep.append(k)
    if len(keep) < 2:
        raise MetricsError(f"{path}: no column besides time")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        k = int(np.argmax(step < 0)) + 1
        raise MetricsError(f"{rows[k][1]}: time {time[k]:.6g} s comes before {time[k - 1]:.6g} s")
    columns = {names[k]: data[:, k] for k in keep[1:]}
    return Table(str(path), time, columns, comma, tuple(header[0]) if header else ())


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_supply(path):
    """Time and supply current of a two-column table, for the command line."""
    table = read_table(path)
    if len(table.columns) != 1:
        raise MetricsError(f"{path}: {len(table.columns)} data columns; a supply table has time and one current")
    if table.comma and table.header != ("time_s", "i_vdd_a"):
        raise MetricsError(f"{path}: a CSV supply table has the header time_s,i_vdd_a, not {','.join(table.header) or 'a missing header'}")
    if not table.comma and table.header and not table.header[1].lower().startswith("i("):
        raise MetricsError(f"{path}: column {table.header[1]} is not a current i(...)")
    return table.time, next(iter(table.columns.values()))


# cycles

@dataclass(frozen=True)
class Window:
    index: int
    start: float
    period: float
    label: str
    value: tuple = ()

    @property
    def middle(self):
        return self.start + self.period / 2

    @property
    def end(self):
        return self.start + self.period


def windows(time, period, first=None, source="waveform"):
    """Whole cycles from `first` (default: one period after the first sample) to the end.

    The run must end on a cycle boundary: a tail of more than a thousandth of a cycle fails.
    """
    if period <= 0:
        raise MetricsError(f"{source}: cycle of {period} s")
    start = time[0] + period if first is None else first
    count = (time[-1] - start) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > TAIL_SHARE:
        raise MetricsError(f"{source}: ends {time[-1]:.6g} s, {count:.4f} cycles after {start:.6g} s; "
                           "a run ends on a cycle boundary and holds at least one cycle after the first")
    return [Window(k + 1, start + k * period, period, f"cycle {k + 1} at {1e9 * (start + k * period):.4g} ns")
            for k in range(whole)]


def _segment(time, values, t0, t1):
    """Samples in [t0, t1], with the ends interpolated."""
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, values)], values[inside], [np.interp(t1, time, values)]))
    return t, v


def _check_window(time, window, source):
    """A window lies within the samples; it may hold none of its own."""
    if time.size < MIN_SAMPLES:
        raise MetricsError(f"{source}: {_plural(time.size, 'sample')}; a waveform needs {MIN_SAMPLES}")
    slack = TAIL_SHARE * (window.end - window.start)
    if window.start < time[0] - slack or window.end > time[-1] + slack:
        raise MetricsError(f"{source}: {window.label} runs from {window.start:.6g} s to {window.end:.6g} s, "
                           f"outside the samples from {time[0]:.6g} s to {time[-1]:.6g} s")


def charge_energy(time, current, volts, window, source="waveform"):
    """Energy a source delivers in the window: -volts * integral of i (ngspice's sign)."""
    _check_window(time, window, source)
    t, i = _segment(time, current, window.start, window.end)
    return -volts * float(np.trapezoid(i, t))


def peak_current(time, current, window, source="waveform"):
    """Largest current drawn from the source in the window, the interpolated edges included."""
    _check_window(time, window, source)
    _, i = _segment(time, current, window.start, window.end)
    return float(np.max(-i))


def energies(time, current, volts, cycles, source="waveform", what="E", negative_ok=False):
    values = np.array([charge_energy(time, current, volts, w, source) for w in cycles])
    biggest = float(np.max(values))
    if biggest <= 0:
        raise MetricsError(f"{source}: largest {what} is {biggest:.4g} J, not positive: a sign or window error")
    for w, e in zip(cycles, values):
        if not negative_ok and e < -NEGATIVE_SHARE * biggest:
            raise MetricsError(f"{source}: {what} of {w.label} is {e:.4g} J, negative: a sign or window error")
    return values


# figures

def deviation(values, reference=None):
    """(max - min) / max of `reference` (default: values itself)."""
    ref = values if reference is None else reference
    return (float(np.max(values)) - float(np.min(values))) / float(np.max(ref))


def spread(values, reference=None):
    """Standard deviation (population) over the mean of `reference`."""
    ref = values if reference is None else reference
    return float(np.std(values)) / float(np.mean(ref))


def printed(value):
    """At least four decimals and four significant digits, so a small figure never reads as 0."""
    decimals = DECIMALS
    if value != 0:
        decimals = max(DECIMALS, SIGNIFICANT - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return f"{0.0:.{decimals}f}" if float(text) == 0 else text


@dataclass
class Figure:
    name: str
    value: float | None
    where: str = ""
    fmt: str | None = None

    def line(self):
        if self.value is None:
            return f"{self.name}: not measured: {self.where}"
        text = printed(self.value) if self.fmt is None else self.fmt.format(self.value)
        return f"{self.name} = {text}"


@dataclass
class Report:
    figures: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    per_cycle: dict = field(default_factory=dict)

    def add(self, name, value, where="", fmt=None):
        self.figures.append(Figure(name, value, where=where, fmt=fmt))

    def __getitem__(self, name):
        for f in self.figures:
            if f.name == name:
                return f.value
        raise KeyError(name)

    def where(self, name):
        for f in self.figures:
            if f.name == name:
                return f.where
        raise KeyError(name)

    def lines(self):
        out = []
        for f in self.figures:
            out.append(f.line())
            if f.value is not None and f.where:
                out.append(f"  {f.name}: {f.where}")
        return out + self.notes


def _argmax_label(values, cycles):
    return cycles[int(np.argmax(values))].label


def _argmin_label(values, cycles):
    return cycles[int(np.argmin(values))].label


class Undecided(Exception):
    """A set of cycles that cannot give a figure; the message says why."""


def _plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


@dataclass
class Energies:
    e: np.ndarray
    c: np.ndarray
    e_in: np.ndarray | None

    @property
    def nothing(self):
        """A cycle at or below this E draws nothing."""
        return NEGATIVE_SHARE * float(np.max(self.e))


def measure_energies(report, time, i_vdd, vdd, cycles, source, i_in=None, vdd_in=None, negative_ok=False):
    """E, C and E_in of every cycle.

    A single-rail CMOS cell with held inputs can return charge to its VDD over a whole cycle
    (PMOS channels give theirs back as both gates rise while no node charges), so its cycles
    may come out negative; a precharged cell recharges a rail every cycle and may not.
    """
    e = energies(time, i_vdd, vdd, cycles, source, negative_ok=negative_ok)
    c = np.array([peak_current(time, i_vdd, w, source) for w in cycles])
    e_in = None
    if i_in is not None:
        e_in = energies(time, i_in, vdd if vdd_in is None else vdd_in, cycles, source, "E_in", negative_ok)
        report.per_cycle["e_in_j"] = e_in
    report.per_cycle["e_j"] = e
    report.per_cycle["c_a"] = c
    return Energies(e, c, e_in)


def energy_spreads(found, index, cycles, name="the run"):
    """NED, NSD and NCD over the cycles at `index`, each as (value, where).

    ned and nsd are the larger of the figure on E alone and on E + E_in, both over the cell's
    own E. Fewer than two cycles that draw energy give no spread.
    """
    index = np.asarray(index, dtype=int)
    drawing = int(np.count_nonzero(found.e[index] > found.nothing)) if index.size else 0
    if drawing < 2:
        counted = "1 cycle that draws" if drawing == 1 else f"{drawing} cycles that draw"
        raise Undecided(f"{name} holds {counted} energy; a spread needs two")
    own, peaks = found.e[index], found.c[index]
    chosen = [cycles[k] for k in index]

    def farthest(values):
        return chosen[int(np.argmax(np.abs(values - np.mean(values))))].label

    out = {
        "ned_own": (deviation(own), f"Emax in {_argmax_label(own, chosen)}, Emin in {_argmin_label(own, chosen)}"),
        "nsd_own": (spread(own), f"{len(index)} cycles, farthest from the mean {farthest(own)}"),
        "ncd": (deviation(peaks), f"Cmax in {_argmax_label(peaks, chosen)}, Cmin in {_argmin_label(peaks, chosen)}"),
    }
    out["ned"], out["nsd"] = out["ned_own"], out["nsd_own"]
    if found.e_in is not None:
        total = own + found.e_in[index]
        out["ned_in"] = (deviation(total, own), f"E+E_in max in {_argmax_label(total, chosen)}, "
                                                f"min in {_argmin_label(total, chosen)}")
        out["nsd_in"] = (spread(total, own), f"{len(index)} cycles, farthest from the mean {farthest(total)}, "
                                             "with input charge")
        for key in ("ned", "nsd"):
            if out[f"{key}_in"][0] > out[f"{key}_own"][0]:
                out[key] = out[f"{key}_in"]
    return out


def supply_report(time, i_vdd, vdd, period=CYCLE_S, first=None, source="waveform"):
    """The command line's figures: every cycle but the first, from the supply current alone."""
    cycles = windows(time, period, first, source)
    report = Report()
    found = measure_energies(report, time, i_vdd, vdd, cycles, source)
    try:
        spreads = energy_spreads(found, range(len(cycles)), cycles)
    except Undecided as why:
        spreads = {key: (None, str(why)) for key in ("ned", "nsd", "ncd")}
    for key in ("ned", "nsd", "ncd"):
        value, where = spreads[key]
        report.add(f"{key}_pct", None if value is None else 100 * value, where)
    _energy_levels(report, found, cycles)
    return report


def _energy_levels(report, found, cycles):
    report.add("e_mean_fj", 1e15 * float(np.mean(found.e)))
    report.add("e_min_fj", 1e15 * float(np.min(found.e)), _argmin_label(found.e, cycles))
    report.add("e_max_fj", 1e15 * float(np.max(found.e)), _argmax_label(found.e, cycles))


# arrival conditions

TOGETHER = "together"


def leading(pair):
    return f"{pair} leading"


def arrival_conditions(cell, cycles, spans, source, single_rail=False):
    """Positions of the counted cycles in each arrival condition.

    A dual-rail run holds together and, with two or more input pairs, each pair leading; a
    condition it lacks stays empty, so its figures are refused. A held single-rail input moves
    only when its bit changes, so a single-rail cycle that keeps its predecessor's value applies no
    arrival order and counts as together, and only the conditions the run applies are kept.
    """
    names = [pair[0] for pair in cell.pairs]
    groups = {TOGETHER: []}
    if len(names) > 1 and not single_rail:
        groups.update((leading(name), []) for name in names)
    for k, (cycle, span) in enumerate(zip(cycles, spans)):
        if cycle.arrival is not None and cycle.arrival not in names:
            raise MetricsError(f"{source}: {span.label} has {cycle.arrival} leading, which is not an input "
                               f"pair of the cell ({', '.join(names)})")
        held = single_rail and tuple(cycle.value) == tuple(cycle.previous or (0,) * len(names))
        key = TOGETHER if cycle.arrival is None or held else leading(cycle.arrival)
        groups.setdefault(key, []).append(k)
    if single_rail:
        groups = {name: index for name, index in groups.items() if index}
    return groups


def worst_within(groups, measure):
    """The largest of measure(name, index) over the conditions, as (value, where, condition).

    Every condition must give its figure: the first that cannot raises Undecided.
    """
    best = None
    for name, index in groups.items():
        value, where = measure(name, index)
        if best is None or value > best[0]:
            best = (value, f"{name}: {where}", name)
    return best


def _add_worst(report, name, groups, measure, scale=100.0):
    try:
        value, where, _ = worst_within(groups, measure)
    except Undecided as why:
        report.add(name, None, str(why))
        return
    report.add(name, scale * value, where)


def condition_energy_figures(report, found, cycles, groups, pairs):
    """NED, NSD and NCD, each the worst over the arrival conditions, with the union beside."""
    within = {}

    def measure(key):
        def get(name, index):
            if name not in within:
                try:
                    within[name] = energy_spreads(found, index, cycles, name)
                except Undecided as why:
                    within[name] = why
            if isinstance(within[name], Undecided):
                raise within[name]
            return within[name][key]
        return get

    for key in ("ned", "nsd", "ncd"):
        _add_worst(report, f"{key}_pct", groups, measure(key))
    try:
        union = energy_spreads(found, range(len(cycles)), cycles, "the run")
    except Undecided as why:
        union = {key: (None, str(why)) for key in ("ned", "nsd", "ncd")}
    for key in ("ned", "nsd", "ncd"):
        value, where = union[key]
        report.add(f"{key}_union_pct", None if value is None else 100 * value, where)
    arrival_figure(report, found, cycles, groups, pairs)
    _energy_levels(report, found, cycles)
    if found.e_in is not None:
        for key in ("ned_own", "ned_in", "nsd_own", "nsd_in"):
            _add_worst(report, f"{key}_pct", groups, measure(key))
        report.add("e_in_mean_fj", 1e15 * float(np.mean(found.e_in)))


def arrival_figure(report, found, cycles, groups, pairs):
    """For each value, the spread of its mean E over its arrival conditions; the largest over values."""
    condition = {k: name for name, index in groups.items() for k in index}
    by_value = {}
    for k, cycle in enumerate(cycles):
        by_value.setdefault(cycle.value, {}).setdefault(condition[k], []).append(k)
    best = None
    for value, per in by_value.items():
        # a condition in which the value draws nothing is left out, as in the floor
        means = {name: float(np.mean(found.e[index])) for name, index in per.items()
                 if float(np.mean(found.e[index])) > found.nothing}
        if len(means) < 2:
            continue
        top, low = max(means, key=means.get), min(means, key=means.get)
        share = (means[top] - means[low]) / means[top]
        if best is None or share > best[0]:
            bits = "".join(str(b) for b in value)
            best = (share, f"{''.join(pairs)} {bits}: {top} {1e15 * means[top]:.4f} fJ, "
                           f"{low} {1e15 * means[low]:.4f} fJ")
    if best is None:
        report.add("arrival_pct", None, "no value that draws energy occurs in two arrival conditions")
    else:
        report.add("arrival_pct", 100 * best[0], best[1])


# balance run

@dataclass(frozen=True)
class Cell:
    pairs: tuple
    outputs: tuple
    inner: tuple = ()
    clock: str | None = None

    def rails(self):
        return [rail for pair in (*self.pairs, *self.outputs) for rail in pair]


@dataclass
class Run:
    source: str
    time: np.ndarray
    i_vdd: np.ndarray
    v: dict
    vdd: float
    i_in: np.ndarray | None = None
    vdd_in: float | None = None


def run_from_table(table, cell, vdd, supply="i(vdd)", drivers=None):
    """A Run from a table with columns v(<net>) for every rail, inner node and the clock."""
    def column(name):
        for key, values in table.columns.items():
            if key.lower() == name.lower():
                return values
        raise MetricsError(f"{table.source}: no column {name}")

    nets = cell.rails() + list(cell.inner) + ([cell.clock] if cell.clock else [])
    v = {net: column(f"v({net.lower()})") for net in nets}
    i_in = None
    if drivers:
        i_in = np.sum([column(name) for name in drivers], axis=0)
    return Run(table.source, table.time, column(supply), v, vdd, i_in)


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


def evaluate(expression, env):
    """Boolean expression over rail names with ! & ^ | and parentheses, in that precedence."""
    tokens, pos = [], 0
    while pos < len(expression.rstrip()):
        m = TOKEN.match(expression, pos)
        if not m:
            raise MetricsError(f"function {expression!r}: cannot read at {expression[pos:]!r}")
        tokens.append(m.group(1) or m.group(2))
        pos = m.end()
    tokens.append(None)
    at = [0]

    def take():
        at[0] += 1
        return tokens[at[0] - 1]

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise MetricsError(f"function {expression!r}: unbalanced parentheses")
            return value
        if token is None or token in "&|^)":
            raise MetricsError(f"function {expression!r}: operand missing")
        if token not in env:
            raise MetricsError(f"function {expression!r}: unknown name {token}")
        return env[token]

    def binary(operator, operand, combine):
        def parse():
            value = operand()
            while tokens[at[0]] == operator:
                take()
                value = combine(value, operand())
            return value
        return parse

    conjunction = binary("&", primary, lambda a, b: a & b)
    exclusive = binary("^", conjunction, lambda a, b: a ^ b)
    either = binary("|", exclusive, lambda a, b: a | b)
    value = either()
    if tokens[at[0]] is not None:
        raise MetricsError(f"function {expression!r}: unexpected {tokens[at[0]]!r}")
    return value


def expected_rails(functions, pairs, value):
    """Every output rail's value for one input value, from the cell file's functions."""
    env = {}
    for pair, bit in zip(pairs, value):
        env[pair[0]] = int(bit)
        if len(pair) == 2:
            env[pair[1]] = 1 - int(bit)
    return {rail: evaluate(expression, env) for rail, expression in functions.items()}


def crossing(time, values, level, t0, t1, rising):
    """First crossing of `level` in [t0, t1], linearly interpolated; None if there is none."""
    t, v = _segment(time, values, t0, t1)
    below = v < level
    if rising:
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def _delays(run, cell, windows_, expected, evaluation):
    """Per cycle and output pair: (delay s or None, rail that moved, why missing)."""
    mid = MID * run.vdd
    out = []
    for w, want in zip(windows_, expected):
        t0, t1 = (w.start, w.middle) if evaluation else (w.middle, w.end)
        if cell.clock:
            refs = [crossing(run.time, run.v[cell.clock], mid, t0, t1, evaluation)]
            ref_names = [cell.clock]
        else:
            ref_names = [true if bit else complement for (true, complement), bit in zip(cell.pairs, w.value)]
            refs = [crossing(run.time, run.v[name], mid, t0, t1, evaluation) for name in ref_names]
        row = []
        for pair in cell.outputs:
            rail = _named_rail(pair, want, w)
            if any(r is None for r in refs):
                missing = [n for n, r in zip(ref_names, refs) if r is None]
                row.append((None, rail, f"no 50% crossing of {', '.join(missing)} in {w.label}"))
                continue
            ref = max(refs) if evaluation else min(refs)
            # Search the whole half: a cell that evaluates early crosses before its last input.
            hit = crossing(run.time, run.v[rail], mid, t0, t1, evaluation)
            if hit is None:
                row.append((None, rail, f"no 50% crossing of {rail} in {w.label}"))
            else:
                row.append((hit - ref, rail, ""))
        out.append(row)
    return out


def _named_rail(pair, want, window):
    named = [rail for rail in pair if want[rail]]
    if len(named) != 1:
        raise MetricsError(f"{window.label}: the functions name {len(named)} rails of {'/'.join(pair)}; "
                           "a legal evaluated value names exactly one")
    return named[0]


def _delay_within(delays, positions, labels, index, name, kind):
    """(max - min) / mean, max - min and the max and min cycles of the delays at cycle positions `index`."""
    chosen = np.isin(positions, np.asarray(index, dtype=int))
    values = delays[chosen]
    named = [label for label, keep in zip(labels, chosen) if keep]
    if values.size < 2:
        noun = "delay" if kind == "delay" else f"{kind} delay"
        raise Undecided(f"{name} holds {_plural(values.size, noun)}; a spread needs two")
    mean = float(np.mean(values))
    if mean <= 0:
        raise Undecided(f"{name}: mean {kind} delay {1e12 * mean:.4g} ps is not positive, so its spread "
                        "has no share")
    width = float(np.max(values) - np.min(values))
    return width / mean, width, f"max in {named[int(np.argmax(values))]}, min in {named[int(np.argmin(values))]}"


def spread_figures(report, names, delays, positions, labels, groups, kind):
    """Mean delay, then the spread in ps and % of the worst arrival condition, then the union's %."""
    report.add(names[0], 1e12 * float(np.mean(delays)))

    def measure(name, index):
        share, _, where = _delay_within(delays, positions, labels, index, name, kind)
        return share, where

    try:
        share, where, worst = worst_within(groups, measure)
    except Undecided as why:
        report.add(names[1], None, str(why))
        report.add(names[2], None, str(why))
    else:
        width = _delay_within(delays, positions, labels, groups[worst], worst, kind)[1]
        report.add(names[1], 1e12 * width, worst)
        report.add(names[2], 100 * share, where)
    try:
        share, _, where = _delay_within(delays, positions, labels, np.unique(positions), "the run", kind)
    except Undecided as why:
        report.add(names[3], None, str(why))
    else:
        report.add(names[3], 100 * share, where)


def _skew_within(rows, cell, index, name, evaluation):
    """Signed skew of the output pair with the largest magnitude, over the cycles at `index`."""
    skew = None
    for k, (true, complement) in enumerate(cell.outputs):
        up = [rows[j][k][0] for j in index if rows[j][k][1] == true]
        down = [rows[j][k][0] for j in index if rows[j][k][1] == complement]
        if not up or not down:
            raise Undecided(f"{true if not up else complement} never {'rises' if evaluation else 'falls'} "
                            f"in {name}")
        value = float(np.mean(up) - np.mean(down))
        if skew is None or abs(value) > abs(skew[0]):
            skew = (value, f"{true} less {complement}, means over {len(up)} and {len(down)} cycles")
    return skew


def delay_figures(report, run, cell, windows_, expected, evaluation, groups):
    kind = "delay" if evaluation else "precharge"
    rows = _delays(run, cell, windows_, expected, evaluation)
    missing = [why for row in rows for d, _, why in row if d is None]
    names = (["delay_mean_ps", "delay_spread_ps", "delay_spread_pct", "delay_spread_union_pct",
              "skew_eval", "skew_eval_ps", "skew_eval_union_ps"] if evaluation
             else ["precharge_delay_mean_ps", "precharge_spread_ps", "precharge_spread_pct",
                   "precharge_spread_union_pct", "skew_pre", "skew_pre_ps", "skew_pre_union_ps"])
    if missing:
        for name in names:
            report.add(name, None, f"{missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
        return
    delays = np.array([d for row in rows for d, _, _ in row])
    positions = np.array([k for k, row in enumerate(rows) for _ in row])
    labels = [w.label for w, row in zip(windows_, rows) for _ in row]
    report.per_cycle[f"{kind}_s"] = delays
    spread_figures(report, names[:4], delays, positions, labels, groups, kind)

    # skew of the worst condition, signed and as a magnitude
    def measure(name, index):
        value, where = _skew_within(rows, cell, index, name, evaluation)
        return abs(value), where

    try:
        _, where, worst = worst_within(groups, measure)
    except Undecided as why:
        report.add(names[4], None, str(why))
        report.add(names[5], None, str(why))
    else:
        value, _ = _skew_within(rows, cell, groups[worst], worst, evaluation)
        report.add(names[4], 1e12 * value, where)
        report.add(names[5], 1e12 * abs(value), where)
    try:
        value, where = _skew_within(rows, cell, range(len(rows)), "the run", evaluation)
    except Undecided as why:
        report.add(names[6], None, str(why))
    else:
        report.add(names[6], 1e12 * abs(value), where)


def invariant_figures(report, run, cell, windows_, expected):
    low, high = LOW * run.vdd, HIGH * run.vdd
    precharge, one_rail = [], []
    for w, want in zip(windows_, expected):
        # rails low from their fall to the next evaluation
        bad = False
        for rail in [r for pair in cell.outputs for r in pair]:
            t, v = _segment(run.time, run.v[rail], w.middle, w.end)
            fallen = np.nonzero(v < low)[0]
            if fallen.size == 0 or np.any(v[fallen[0]:] >= low):
                bad = True
        if bad:
            precharge.append(w.label)

        # exactly the named rail of each pair
        bad = False
        for pair in cell.outputs:
            rail = _named_rail(pair, want, w)
            other = pair[1] if rail == pair[0] else pair[0]
            _, v_rail = _segment(run.time, run.v[rail], w.start, w.middle)
            _, v_other = _segment(run.time, run.v[other], w.start, w.middle)
            if np.max(v_rail) <= high or np.max(v_other) >= low:
                bad = True
        if bad:
            one_rail.append(w.label)

    def where(labels):
        return "; ".join(labels[:3]) + (f" and {len(labels) - 3} more" if len(labels) > 3 else "")

    report.add("precharge_violations", len(precharge), where(precharge), fmt="{:d}")
    report.add("one_rail_violations", len(one_rail), where(one_rail), fmt="{:d}")


def inner_figures(report, run, cell, windows_):
    if not cell.inner:
        report.add("vmax_inner_v", None, "the cell declares no inner node")
        report.add("vmin_inner_v", None, "the cell declares no inner node")
        return
    top, bottom = None, None
    for w in windows_:
        for node in cell.inner:
            _, v = _segment(run.time, run.v[node], w.start, w.end)
            hi, lo = float(np.max(v)), float(np.min(v))
            if top is None or hi > top[0]:
                top = (hi, f"{node} in {w.label}")
            if bottom is None or lo < bottom[0]:
                bottom = (lo, f"{node} in {w.label}")
    report.add("vmax_inner_v", top[0], top[1])
    report.add("vmin_inner_v", bottom[0], bottom[1])


def floor_figures(report, cycles, e, pairs):
    """Noise floor from hold repeats 2 to 4, history spread over predecessors."""
    by_value, history = {}, {}
    for k, c in enumerate(cycles):
        if c.part == "hold" and c.arrival is None and c.repeat >= 2:
            by_value.setdefault(c.value, []).append(k)
        if c.part == "history":
            history.setdefault(c.value, []).append(k)

    nothing = NEGATIVE_SHARE * float(np.max(e))

    def worst(groups, what):
        best = None
        for value, index in groups.items():
            # a relative spread of cycles that draw nothing is noise over noise
            if len(index) < 2 or float(np.max(e[index])) <= nothing:
                continue
            d = deviation(e[index])
            if best is None or d > best[0]:
                best = (d, f"{''.join(pairs)} {''.join(str(b) for b in value)} over {len(index)} {what}")
        return best

    floor = worst(by_value, "repeats")
    spread_ = worst(history, "predecessors")
    if floor is None:
        report.add("noise_floor_pct", None, "no hold value whose repeats 2 to 4 draw energy")
    else:
        report.add("noise_floor_pct", 100 * floor[0], floor[1])
        ned = report["ned_pct"]
        if ned is not None and ned <= FLOOR_FACTOR * 100 * floor[0]:
            report.notes.append(f"ned_pct {printed(ned)} lies within {FLOOR_FACTOR} times its noise floor "
                                f"{printed(100 * floor[0])}")
    if spread_ is None:
        report.add("history_pct", None, "no value that draws energy occurs twice in the history part")
    else:
        report.add("history_pct", 100 * spread_[0], spread_[1])


def _spans(run, cell, cycles, expected, period, opening):
    """Windows of the cycles, which the run must cover."""
    if len(expected) != len(cycles):
        raise MetricsError(f"{run.source}: {len(expected)} expected values for {len(cycles)} cycles")
    names = [pair[0] for pair in cell.pairs]
    spans = [Window(c.index, c.start(period, opening), period, c.label(names), c.value) for c in cycles]
    end = spans[-1].end
    if run.time[-1] < end - TAIL_SHARE * period:
        raise MetricsError(f"{run.source}: ends at {run.time[-1]:.6g} s, before the end of {spans[-1].label} "
                           f"at {end:.6g} s")
    if run.time[0] > spans[0].start:
        raise MetricsError(f"{run.source}: starts at {run.time[0]:.6g} s, after {spans[0].label} begins")
    return names, spans


def balance_report(run, cell, cycles, expected, period=CYCLE_S, opening=OPENING_S):
    """Every balance figure of a bench run over the given cycles."""
    pairs, spans = _spans(run, cell, cycles, expected, period, opening)
    groups = arrival_conditions(cell, cycles, spans, run.source)
    report = Report()
    found = measure_energies(report, run.time, run.i_vdd, run.vdd, spans, run.source, run.i_in, run.vdd_in)
    condition_energy_figures(report, found, spans, groups, pairs)
    delay_figures(report, run, cell, spans, expected, True, groups)
    delay_figures(report, run, cell, spans, expected, False, groups)
    invariant_figures(report, run, cell, spans, expected)
    inner_figures(report, run, cell, spans)
    floor_figures(report, cycles, found.e, pairs)
    return report


def _either_crossing(time, values, level, t0, t1):
    hits = [t for t in (crossing(time, values, level, t0, t1, True),
                        crossing(time, values, level, t0, t1, False)) if t is not None]
    return min(hits) if hits else None


def single_rail_report(run, cell, cycles, expected, period=CYCLE_S, opening=OPENING_S):
    """Energy, delay and logic of a single-rail reference, whose inputs hold their value."""
    names, spans = _spans(run, cell, cycles, expected, period, opening)
    groups = arrival_conditions(cell, cycles, spans, run.source, single_rail=True)
    report = Report()
    found = measure_energies(report, run.time, run.i_vdd, run.vdd, spans, run.source, run.i_in, run.vdd_in,
                             negative_ok=True)
    condition_energy_figures(report, found, spans, groups, names)
    mid, low, high = MID * run.vdd, LOW * run.vdd, HIGH * run.vdd

    # delay from the last input to change to the output
    delays, positions, labels, missing, wrong = [], [], [], [], []
    outputs = [pair[0] for pair in cell.outputs]
    for k, (w, cycle, want) in enumerate(zip(spans, cycles, expected)):
        before = cycle.previous or (0,) * len(names)
        changed = [name for name, old, new in zip(names, before, cycle.value) if old != new]
        refs = [_either_crossing(run.time, run.v[name], mid, w.start, w.middle) for name in changed]
        for rail in outputs:
            level = float(np.interp(w.middle, run.time, run.v[rail]))
            if ((want[rail] and level <= high) or (not want[rail] and level >= low)) and w.label not in wrong:
                wrong.append(w.label)
            was = expected[k - 1][rail] if k else int(np.interp(w.start, run.time, run.v[rail]) > mid)
            if was == want[rail]:
                continue
            hit = _either_crossing(run.time, run.v[rail], mid, w.start, w.middle)
            if hit is None or not refs or any(r is None for r in refs):
                missing.append(f"no 50% crossing of {rail} or its inputs in {w.label}")
                continue
            delays.append(hit - max(refs))
            positions.append(k)
            labels.append(w.label)
    report.add("logic_errors", len(wrong), "; ".join(wrong[:3]), fmt="{:d}")
    spread_names = ("delay_mean_ps", "delay_spread_ps", "delay_spread_pct", "delay_spread_union_pct")
    if missing or not delays:
        why = missing[0] if missing else "the output never changes"
        for name in spread_names:
            report.add(name, None, why)
    else:
        report.per_cycle["delay_s"] = np.array(delays)
        spread_figures(report, spread_names, np.array(delays), np.array(positions), labels, groups, "delay")
    inner_figures(report, run, cell, spans)
    floor_figures(report, cycles, found.e, names)
    return report


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m uf.metrics",
        description="NED, NSD, NCD and mean E per cycle of a supply current table "
                    "(ngspice wrdata, or CSV with the header time_s,i_vdd_a; ngspice's sign).")
    parser.add_argument("file")
    parser.add_argument("--cycle", type=float, default=CYCLE_S, help="cycle in s (default 2.3e-9)")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--first", type=float, help="start of the first counted cycle in s "
                        "(default: one cycle after the first sample, which leaves the opening cycle out)")
    args = parser.parse_args(argv)
    try:
        time, current = read_supply(args.file)
        report = supply_report(time, current, args.vdd, args.cycle, args.first, args.file)
    except MetricsError as err:
        print(f"uf.metrics: {err}", file=sys.stderr)
        return 1
    for line in report.lines():
        print(line)
    return 1 if any(f.value is None for f in report.figures) else 0


if __name__ == "__main__":
    sys.exit(main())
