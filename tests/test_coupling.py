"""Mirror coupling and input pair tests."""
import itertools
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from helpers import extracted, figures
from uf import bench, checks, coupling
from uf.netlist import load_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "checks"
CORNER = "typ_1p20V_25C"
VDD = 1.2
FF = 1e-15
# hand cases are asserted to 1e-6 fF
EXACT = 1e-6 * FF
HAND_MIRROR = {"A": "A", "A_N": "A_N", "B": "B_N", "B_N": "B", "X": "X_N", "X_N": "X",
               "VDD": "VDD", "VSS": "VSS"}
HAND_PAIRS = [("A", "A_N"), ("B", "B_N")]

# transient second computation of an input rail's C
RAMP_V = 1e-3
RAMP_START_S = 0.2e-9
RAMP_END_S = 1.2e-9
STOP_S = 2e-9
C_WITHIN = 5e-4
DIFFERENCE_WITHIN = 1e-3 * FF


def hand_subckt(case):
    return checks.read_subckt((CASES / case).read_text(), "hand", case)


def hand_figure(case, mirror=HAND_MIRROR):
    worst = coupling.mirror_coupling(hand_subckt(case), coupling.mirror_map(mirror))
    for line in coupling.mirror_lines(worst):
        print(f"{case}: {line.strip()}")
    return worst


# mirror coupling on hand cases

def test_closed_form():
    worst = hand_figure("coupling_closed_form.spice")
    assert abs(worst.value - 0.58 * FF) < EXACT
    assert (worst.heavier, worst.lighter) == (("b_n", "x"), ("b", "x_n"))
    assert abs(worst.heavier_f - 0.67 * FF) < EXACT and abs(worst.lighter_f - 0.09 * FF) < EXACT
    lines = coupling.mirror_lines(worst)
    assert lines == ["coupling_mirror_ff = 0.58000",
                     "  coupling_mirror: b_n-x 0.67000 fF against b-x_n 0.09000 fF"]


@pytest.mark.parametrize("case, heavier, lighter", [
    ("coupling_true_side.spice", ("b", "x_n"), ("b_n", "x")),
    ("coupling_image_side.spice", ("b_n", "x"), ("b", "x_n")),
])
def test_larger_side_in_both_orders(case, heavier, lighter):
    worst = hand_figure(case)
    assert abs(worst.value - 0.30 * FF) < EXACT
    assert (worst.heavier, worst.lighter) == (heavier, lighter)


def test_parallel_capacitors_add():
    worst = hand_figure("coupling_parallel.spice")
    assert abs(worst.heavier_f - 0.67 * FF) < EXACT
    assert abs(worst.value - 0.58 * FF) < EXACT


def test_pair_without_mirrored_capacitor_counts_whole():
    worst = hand_figure("coupling_unmatched.spice")
    assert abs(worst.value - 0.20 * FF) < EXACT
    assert (worst.heavier, worst.lighter, worst.lighter_f) == (("a_n", "b"), ("a_n", "b_n"), 0.0)


def test_pair_onto_itself_compares_with_itself():
    subckt = hand_subckt("coupling_closed_form.spice")
    found = coupling.couplings(subckt)
    for pair in (("a", "vss"), ("x", "x_n")):
        print(f"{'-'.join(pair)}: {found[frozenset(pair)] / FF:.2f} fF, its own image")
    symmetric = {"a": "a", "a_n": "a_n", "b": "b", "b_n": "b_n", "x": "x", "x_n": "x_n", "vdd": "vdd", "vss": "vss"}
    assert coupling.mirror_coupling(subckt, symmetric).value == 0.0


# refused maps and netlists

def test_net_missing_from_the_map_fails():
    with pytest.raises(coupling.CouplingError, match=re.escape("net a_36_12# of the extracted netlist")) as err:
        hand_figure("coupling_internal_net.spice")
    print(err.value)


def test_net_missing_from_the_netlist_fails():
    mirror = dict(HAND_MIRROR, Y1="Y1_N", Y1_N="Y1")
    with pytest.raises(coupling.CouplingError, match="net y1, y1_n of MIRROR is missing") as err:
        hand_figure("coupling_closed_form.spice", mirror)
    print(err.value)


@pytest.mark.parametrize("change, message", [
    ({"x": "X_N"}, "net x has two images"),
    ({"X": "Z"}, "image Z of net X is not a net"),
    ({"A": "A_N"}, "net A maps to A_N, which maps to A_N, not back to A"),
    ({"B": "X_N"}, "net B maps to X_N, which maps to X, not back to B"),
])
def test_bad_map_fails(change, message):
    with pytest.raises(coupling.CouplingError, match=re.escape(message)) as err:
        coupling.mirror_map(dict(HAND_MIRROR, **change))
    print(f"{change}: {err.value}")


def test_no_map_fails():
    with pytest.raises(coupling.CouplingError, match="declares no MIRROR") as err:
        coupling.mirror_map(None)
    print(err.value)


@pytest.mark.parametrize("case, error, message", [
    ("coupling_no_value.spice", checks.CheckError, "needs two nets and a value"),
    ("coupling_bad_value.spice", checks.CheckError, "cannot read '0.67ff'"),
    ("coupling_negative.spice", coupling.CouplingError, "not positive"),
    ("coupling_no_capacitor.spice", coupling.CouplingError, "no capacitor between two nets"),
])
def test_garbled_capacitor_fails(case, error, message):
    with pytest.raises(error, match=re.escape(message)) as err:
        hand_figure(case)
    print(f"{case}: {err.value}")


# the bench refuses a cell without a good map before ngspice runs

def cell_without(name, **change):
    cell = load_cell(name)
    attributes = {key: value for key, value in vars(cell).items() if not key.startswith("__")}
    attributes.update(change)
    return types.SimpleNamespace(**{k: v for k, v in attributes.items() if v is not None})


@pytest.mark.parametrize("broken, message", [
    ("no map", "declares no MIRROR"),
    ("A to A_N", "net A maps to A_N"),
])
def test_bench_refuses_the_map(tmp_path, monkeypatch, broken, message):
    mirror = None if broken == "no map" else dict(load_cell("uf_dp2li_or2_1").MIRROR, A="A_N")
    cell = cell_without("uf_dp2li_or2_1", MIRROR=mirror)
    monkeypatch.setattr(checks, "load_cell", lambda name: cell)
    with pytest.raises(checks.CheckError, match=message) as err:
        checks.run("uf_dp2li_or2_1", tmp_path, VDD, tmp_path / "header.spice", extracted("uf_dp2li_or2_1"))
    print(err.value)
    assert not (tmp_path / "checks.cir").exists()


# second computation on the extracted ORs

def plain_mirror_figure(text, mirror):
    """Every unordered pair of nets against its image, summed straight from the capacitor lines, apart from uf.coupling."""
    images = {net.lower(): image.lower() for net, image in mirror.items()}
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            pair = tuple(sorted(w.lower() for w in words[1:3]))
            found[pair] = found.get(pair, 0.0) + float(words[3])
    nets = sorted({net for pair in found for net in pair})
    best = (0.0, None, None)
    for pair in itertools.combinations(nets, 2):
        image = tuple(sorted(images[net] for net in pair))
        difference = abs(found.get(pair, 0.0) - found.get(image, 0.0))
        if difference > best[0]:
            best = (difference, pair, image)
    return best


@pytest.mark.parametrize("cell", ["uf_dp2lp_or2_1", "uf_dp2li_or2_1"])
def test_extracted_or_against_a_plain_sum(cell):
    text = extracted(cell).read_text()
    mirror = load_cell(cell).MIRROR
    worst = coupling.mirror_coupling(checks.read_subckt(text, cell), coupling.mirror_map(mirror))
    value, pair, image = plain_mirror_figure(text, mirror)
    print(f"{cell}: {coupling.mirror_lines(worst)[1].strip()}; plain sum {value / FF:.5f} fF on {pair}, {image}")
    assert abs(worst.value - value) < EXACT
    assert {worst.heavier, worst.lighter} == {pair, image}


# input pairs

@pytest.mark.parametrize("inputs, pairs", [
    (["A", "A_N", "B", "B_N"], [("A", "A_N"), ("B", "B_N")]),
    (["A", "A_N", "B", "B_N", "C", "C_N"], [("A", "A_N"), ("B", "B_N"), ("C", "C_N")]),
])
def test_input_pairs(inputs, pairs):
    print(f"{inputs} -> {coupling.input_pairs(inputs)}")
    assert coupling.input_pairs(inputs) == pairs


@pytest.mark.parametrize("inputs, message", [
    (["A", "A_N", "B"], "input B has no complement B_N"),
    (["A", "A_N", "B_N"], "input B_N has no true rail B"),
    ([], "no input pair"),
])
def test_input_pairs_refused(inputs, message):
    with pytest.raises(coupling.CouplingError, match=message) as err:
        coupling.input_pairs(inputs)
    print(f"{inputs}: {err.value}")


def hand_caps(heavier, level):
    """B and B_N 0.10 fF apart at `level`, A and A_N 0.03 fF apart at both levels."""
    caps = {("a", "0v"): 2.00 * FF, ("a_n", "0v"): 2.03 * FF, ("a", "vdd"): 1.90 * FF, ("a_n", "vdd"): 1.87 * FF,
            ("b", "0v"): 3.00 * FF, ("b_n", "0v"): 3.00 * FF, ("b", "vdd"): 2.80 * FF, ("b_n", "vdd"): 2.80 * FF}
    caps[(heavier, level)] += 0.10 * FF
    return caps


@pytest.mark.parametrize("heavier", ["b", "b_n"])
@pytest.mark.parametrize("level", coupling.LEVELS)
def test_input_pair_difference_in_both_orders(heavier, level):
    caps = hand_caps(heavier, level)
    worst = coupling.input_pair_difference(HAND_PAIRS, caps)
    print(f"{heavier} heavier at {level}: {coupling.input_pair_lines(HAND_PAIRS, caps)[1].strip()}")
    assert abs(worst.value - 0.10 * FF) < EXACT
    assert (worst.pair, worst.level) == (("B", "B_N"), level)
    assert (worst.true_f > worst.complement_f) == (heavier == "b")


def test_input_pair_lines():
    lines = coupling.input_pair_lines(HAND_PAIRS, hand_caps("b_n", "vdd"))
    print("\n".join(lines))
    assert lines[:2] == ["input_pair_diff_ff = 0.10000",
                         "  input_pair_diff: B/B_N at vdd, B 2.80000 fF against B_N 2.90000 fF"]
    assert figures(lines)["c_a_n_0v_ff"] == pytest.approx(2.03)


@pytest.mark.parametrize("drop, value, message", [
    (("a_n", "vdd"), None, "no C of input A_N at vdd"),
    (("b", "0v"), 0.0, "C of input B at 0v is 0 fF, not positive"),
])
def test_input_pair_without_a_rail_fails(drop, value, message):
    caps = hand_caps("b", "0v")
    if value is None:
        del caps[drop]
    else:
        caps[drop] = value
    with pytest.raises(coupling.CouplingError, match=re.escape(message)) as err:
        coupling.input_pair_difference(HAND_PAIRS, caps)
    print(err.value)


def test_levels_as_measured():
    assert coupling.LEVELS == checks.LEVELS


# one real run, and each input rail's C again from a slow ramp

def ramp_capacitance(folder, body, levels, header, rail, level):
    """C of `rail` from the charge that a 1 mV ramp draws, every other net held at its precharge level."""
    start = 0.0 if level == "0v" else VDD
    stop = start + RAMP_V if level == "0v" else start - RAMP_V
    lines = [f"* {rail} at {level}: charge of a {RAMP_V * 1e3:g} mV ramp", f".include {header}", *body,
             f"Vsupply_vdd VDD 0 {VDD}", "Vsupply_vss VSS 0 0"]
    lines += [f"Vhold_{net} {net} 0 {volts:.12g}" for net, volts in levels.items() if net != rail]
    lines += [f"Vramp {rail} 0 pwl(0 {start} {RAMP_START_S:g} {start} {RAMP_END_S:g} {stop} {STOP_S:g} {stop})",
              # Keep ngspice's default reltol, because at 1e-6 this deck stops with a timestep too
              # small. chgtol lies far below the 1e-17 C that the ramp moves.
              ".options abstol=1e-15 vntol=1e-9 chgtol=1e-20 gmin=1e-12 rshunt=1e12",
              f".tran 1p {STOP_S:g} 0 2p",
              f".meas tran charge integ i(vramp) from=0 to={STOP_S:g}",
              ".meas tran leak find i(vramp) at=0", ".end", ""]
    bench.simulate(folder, "\n".join(lines), "ramp.cir", outputs=())
    log = (folder / "ngspice.log").read_text()
    found = {}
    for name in ("charge", "leak"):
        m = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert m, f"ngspice printed no {name} in {folder}"
        found[name] = float(m.group(1))

    # Subtract the rail's steady leakage. The source's current runs from + to - through it,
    # so the charge drawn by a rising rail reads negative.
    return -(found["charge"] - found["leak"] * STOP_S) / (stop - start)


def test_improved_or_run(tmp_path):
    cell = "uf_dp2li_or2_1"
    netlist = extracted(cell)
    command = [sys.executable, "-m", "uf.checks", cell, "--corner", CORNER]
    print(" ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    found = figures(lines)
    for name in ("coupling_mirror_ff", "input_pair_diff_ff", "cap_ratio"):
        assert name in found
    assert any(line.startswith("  coupling_mirror: ") for line in lines)
    assert any(line.startswith("  input_pair_diff: ") for line in lines)

    # the printed figure is the worst printed difference
    differences = [abs(found[f"c_{true}_{level}_ff"] - found[f"c_{true}_n_{level}_ff"])
                   for true in ("a", "b") for level in coupling.LEVELS]
    assert found["input_pair_diff_ff"] == pytest.approx(max(differences), abs=2e-5)

    # A and A_N again from a ramp, at the printed precharge levels and the corner's models
    printed_levels = next(line for line in lines if line.startswith("  precharge levels (V): "))
    levels = {net: float(volts) for net, volts in
              (entry.split() for entry in printed_levels.split(": ", 1)[1].split(", "))}
    header = tmp_path / "header.spice"
    header.write_text(bench.corner_header(CORNER))
    body = [line for line in netlist.read_text().splitlines()
            if line.strip() and not line.startswith("*") and not line.lower().startswith((".subckt", ".ends"))]
    for level in coupling.LEVELS:
        ramp = {}
        for rail in ("a", "a_n"):
            ramp[rail] = ramp_capacitance(tmp_path / f"{rail}_{level}", body, levels, header, rail, level)
            small_signal = found[f"c_{rail}_{level}_ff"] * FF
            print(f"{rail} at {level}: ramp {ramp[rail] / FF:.5f} fF, ac {small_signal / FF:.5f} fF")
            assert abs(ramp[rail] - small_signal) < C_WITHIN * small_signal
        printed = found[f"c_a_{level}_ff"] - found[f"c_a_n_{level}_ff"]
        print(f"A - A_N at {level}: ramp {(ramp['a'] - ramp['a_n']) / FF:.5f} fF, ac {printed:.5f} fF")
        assert abs(ramp["a"] - ramp["a_n"] - printed * FF) < DIFFERENCE_WITHIN
