"""Topology of the improved DP2L XOR."""
from pathlib import Path

import numpy as np
import pytest

from helpers import EDGE_S, HOLD_S, LEAD_S, PRECHARGE_S, STEP_S, VDD, pwl
from tech.rules import kit_file
from uf import bench
from uf.styles import dp2l

ROOT = Path(__file__).resolve().parents[1]
CELL = "uf_dp2li_xor2_1"
# ngspice's own tolerances, stated in the deck; the 1 ps step limit sets the accuracy
SETTINGS = bench.Settings(step_s=STEP_S)

# Nets below VDD/2 at the end of each evaluation, from the node table of doc/topology.md
# ("The improved XOR"); every other inner net stays above it.
LOW = {
    (0, 0): {"Y1", "m7", "X_N", "Y2_N", "m3_N", "m11_N"},
    (0, 1): {"X", "Y2", "m9", "m11", "Y1_N", "m1_N"},
    (1, 0): {"X", "Y1", "m7", "m5", "Y2_N", "m3_N"},
    (1, 1): {"Y2", "m9", "X_N", "Y1_N", "m1_N", "m5_N"},
}
INNER = sorted({f"{net}{half}" for half in ("", "_N")
                for net in ("X", "Y1", "Y2", "m1", "m3", "m5", "m7", "m9", "m11")})


def test_pass_rule_gives_the_or_of_the_study():
    """The OR half keeps the sources of doc/topology.md's tables."""
    got = {row[0]: row[4] for row in dp2l.pass_devices(lambda a, b: a or b)}
    got_n = {row[0]: row[4] for row in dp2l.pass_devices(lambda a, b: not (a or b))}
    print(f"OR half {got}, NOR half {got_n}")
    assert got == {"N1": "B", "N2": "B_N", "N3": "B_N", "N4": "B_N"}
    assert got_n == {"N1": "B_N", "N2": "B", "N3": "B", "N4": "B"}


def test_pass_rule_gives_the_xor():
    got = {row[0]: row[4] for row in dp2l.pass_devices(lambda a, b: a != b)}
    got_n = {row[0]: row[4] for row in dp2l.pass_devices(lambda a, b: a == b)}
    print(f"XOR half {got}, XNOR half {got_n}")
    assert got == {"N1": "B", "N2": "B", "N3": "B_N", "N4": "B_N"}
    assert got_n == {"N1": "B_N", "N2": "B_N", "N3": "B", "N4": "B"}


def schedule():
    """Evaluation windows and rail waveforms: each value entered from precharge, B leading."""
    windows, rails = {}, {rail: [(0.0, 0.0)] for rail in ("A", "A_N", "B", "B_N")}
    start = PRECHARGE_S
    for value in LOW:
        a, b = value
        end = start + LEAD_S + EDGE_S + HOLD_S
        windows[value] = (start, end)
        for rail in ("A" if a else "A_N", "B" if b else "B_N"):
            rise = start if rail.startswith("B") else start + LEAD_S
            rails[rail] += [(rise, 0.0), (rise + EDGE_S, VDD), (end, VDD), (end + EDGE_S, 0.0)]
        start = end + EDGE_S + PRECHARGE_S
    return windows, rails, start


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp(CELL)
    windows, rails, stop = schedule()
    nets = INNER + ["Q", "Q_N"]
    deck = "\n".join([
        f"* topology of {CELL}",
        f"* tolerances: {SETTINGS.text()}",
        SETTINGS.options(),
        f".lib {kit_file('libs.tech/ngspice/models/cornerMOSlv.lib')} mos_tt",
        ".temp 25",
        f".include {kit_file('libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')}",
        f".include {ROOT / 'spice' / f'{CELL}.spice'}",
        f"Vvdd VDD 0 {VDD}",
        "Vvss VSS 0 0",
        *(f"V{rail} {rail} 0 {pwl(points)}" for rail, points in rails.items()),
        f"xcell A A_N B B_N Q Q_N VDD VSS {CELL}",
        "xload_q q_load Q VDD VSS sg13g2_inv_1",
        "xload_q_n q_n_load Q_N VDD VSS sg13g2_inv_1",
        ".control",
        f"tran {STEP_S:.1e} {stop:.4e} 0 {STEP_S:.1e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(f"v(xcell.{net.lower()})" if net in INNER else f"v({net.lower()})"
                                       for net in nets),
        ".endc",
        ".end",
    ]) + "\n"
    print(f"\nsimulating {CELL} at tt, 25 C, {VDD} V in {folder}")
    bench.simulate(folder, deck, "deck.cir")
    path = folder / "waves.txt"
    names = path.read_text().splitlines()[0].split()
    table = np.loadtxt(path, skiprows=1)
    columns = {name: table[:, k] for k, name in enumerate(names)}
    found = {}
    for net in nets:
        key = f"v(xcell.{net.lower()})" if net in INNER else f"v({net.lower()})"
        assert key in columns, f"no wave for {net}"
        found[net] = columns[key]
    return windows, columns["time"], found


@pytest.mark.parametrize("value", list(LOW), ids=lambda v: f"a={v[0]},b={v[1]}")
def test_node_states(waves, value):
    windows, time, found = waves
    start, end = windows[value]
    before = {net: float(np.interp(start, time, found[net])) for net in INNER}
    after = {net: float(np.interp(end, time, found[net])) for net in found}
    low = {net for net in INNER if after[net] < VDD / 2}
    print(f"\na={value[0]} b={value[1]}: low {sorted(low)}; predicted {sorted(LOW[value])}")
    print("  end " + ", ".join(f"{net} {after[net]:.3f}" for net in INNER + ["Q", "Q_N"]) + " V")
    assert all(v > 0.95 * VDD for v in before.values()), "an inner net was not precharged"
    assert low == LOW[value]
    q = value[0] != value[1]
    assert abs(after["Q"] - q * VDD) < 0.05 * VDD
    assert abs(after["Q_N"] - (not q) * VDD) < 0.05 * VDD
