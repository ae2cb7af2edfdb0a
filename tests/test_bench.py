"""Balance bench."""
import multiprocessing
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from uf import bench, sequence, step_study

ROOT = Path(__file__).resolve().parents[1]
CELL = "uf_dp2lp_or2_1"
REFERENCE = "sg13g2_xor2_1"
CORNER = "typ_1p20V_25C"
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "bench"
# The deck writes times with seven significant digits, which resolves 0.01 ps at 95 ns.
TIME_TOLERANCE_S = 5e-14
THREAD_RATIO = 1.2
CHARGE_TOLERANCE = 5e-3


def vdd():
    return float(bench.corner(CORNER)["vdd"])


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"no {path}: run make extract first"
    return path


def written_deck(name, header="header.spice", count=None):
    dut = bench.dut(name)
    path = netlist(name)
    inner = bench.inner_nets(path.read_text(), name, dut.ports)
    cycles = bench.bench_cycles(dut, count)
    return dut, cycles, inner, bench.deck(dut, cycles, vdd(), header, path, inner)


def first_value_cycles(dut):
    """Together and leading cycles of the first hold value."""
    return sequence.REPEATS + len(dut.pairs)


def element_lines(text):
    """Element lines ahead of the control block, keyed by lowercase name."""
    out = {}
    for line in text.splitlines():
        if line.strip().lower() == ".control":
            break
        words = line.split()
        if words and words[0][0].upper() in "VX":
            assert words[0].lower() not in out, f"element {words[0]} written twice"
            out[words[0].lower()] = words
    return out


def control_line(text, command):
    lines = [line for line in text.splitlines() if line.split()[:1] == [command]]
    assert len(lines) == 1, f"{len(lines)} {command} lines in the deck"
    return lines[0].split()


def pwl_points(words):
    m = re.fullmatch(r"PWL\((.*)\)", " ".join(words[3:]))
    assert m, f"{words[0]} is not a PWL source: {' '.join(words)}"
    numbers = [float(word) for word in m.group(1).split()]
    assert len(numbers) % 2 == 0, f"{words[0]}: odd count of PWL numbers"
    return list(zip(numbers[0::2], numbers[1::2]))


def input_points(text, dut):
    lines = element_lines(text)
    return {rail: pwl_points(lines[f"vin_{rail.lower()}"]) for rail in dut.inputs()}


def edges(points):
    """(begin, end, from, to) of every ramp of a PWL."""
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def level(points, at):
    times, values = zip(*points)
    return float(np.interp(at, times, values))


def lag(cycle, pair):
    return sequence.LEAD_S if cycle.arrival not in (None, pair[0]) else 0.0


def near(a, b):
    return abs(a - b) < TIME_TOLERANCE_S


def subckt_ports(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {name}"
    return m.group(1).split()


def device_nets(text, name, ports):
    """Nets on device terminals of the subckt, apart from its ports."""
    body = re.search(rf"^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    nets = set()
    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        terminals = {"X": 4, "M": 4, "C": 2, "R": 2}.get(words[0][0].upper(), 0)
        nets.update(words[1:1 + terminals])
    return nets - set(ports) - {"0"}


@pytest.fixture(scope="module")
def or2_deck():
    return written_deck(CELL)


# deck writer

def test_opening_half_cycle_is_quiet(or2_deck):
    dut, _, _, text = or2_deck
    for rail, points in input_points(text, dut).items():
        assert points[0] == (0.0, 0.0), f"{rail} starts at {points[0]}"
        assert all(v == 0.0 for t, v in points if t <= sequence.OPENING_S), f"{rail} moves in the opening"
        first = edges(points)[0][0]
        print(f"{rail}: first edge at {first * 1e9:.4f} ns")
        assert first >= sequence.OPENING_S + bench.EDGE_AT_S - TIME_TOLERANCE_S


def test_dual_rail_edges(or2_deck):
    dut, cycles, _, text = or2_deck
    points = input_points(text, dut)
    half = sequence.CYCLE_S / 2
    assert len(cycles) == 41

    # check PWL times rise strictly
    for rail, rail_points in points.items():
        times = [t for t, _ in rail_points]
        assert all(b > a for a, b in zip(times, times[1:])), f"{rail}: PWL times do not rise"

    # check every cycle's edges, rail by rail
    checked = 0
    for cycle in cycles:
        start = cycle.start()
        for pair, bit in zip(dut.pairs, cycle.value):
            named = pair[0] if bit else pair[1]
            other = pair[1] if bit else pair[0]
            at = start + bench.EDGE_AT_S + lag(cycle, pair)
            inside = [e for e in edges(points[named]) if start <= e[0] < start + sequence.CYCLE_S]
            label = cycle.label([p[0] for p in dut.pairs])
            assert len(inside) == 2, f"{named} has {len(inside)} edges in {label}"
            rise, fall = inside
            assert near(rise[0], at) and rise[2:] == (0.0, vdd()), f"{named} rise {rise} in {label}"
            assert near(fall[0], at + half) and fall[2:] == (vdd(), 0.0), f"{named} fall {fall} in {label}"
            assert near(rise[1] - rise[0], bench.RAMP_S) and near(fall[1] - fall[0], bench.RAMP_S)
            assert not [e for e in edges(points[other]) if start <= e[0] < start + sequence.CYCLE_S], \
                f"{other} moves in {label}"
            assert level(points[other], start + half / 2) == 0.0
            assert level(points[other], start + 3 * half / 2) == 0.0
            checked += 2

    # check no edge is left over
    total = sum(len(edges(p)) for p in points.values())
    print(f"{checked} edges in {len(cycles)} cycles, {total} in the deck")
    assert total == checked


def test_leading_pair_edges_come_first(or2_deck):
    dut, cycles, _, text = or2_deck
    points = input_points(text, dut)
    leading = [c for c in cycles if c.arrival]
    assert len(leading) == 4 * len(dut.pairs)
    for cycle in leading:
        start = cycle.start()
        times = {}
        for pair, bit in zip(dut.pairs, cycle.value):
            named = pair[0] if bit else pair[1]
            times[pair[0]] = [e[0] for e in edges(points[named]) if start <= e[0] < start + sequence.CYCLE_S]
        first = times[cycle.arrival]
        for name, later in times.items():
            if name == cycle.arrival:
                continue
            gaps = [b - a for a, b in zip(first, later)]
            print(f"cycle {cycle.index}: {name} after {cycle.arrival} by "
                  f"{', '.join(f'{g * 1e12:.2f} ps' for g in gaps)} (evaluation, precharge)")
            assert len(gaps) == 2 and all(near(g, sequence.LEAD_S) for g in gaps)


def test_stop_time_and_step(or2_deck):
    _, cycles, _, text = or2_deck
    words = control_line(text, "tran")
    end = sequence.OPENING_S + 41 * sequence.CYCLE_S
    print(f"tran stops at {float(words[2]) * 1e9:.4f} ns, cycle 41 ends at {end * 1e9:.4f} ns")
    assert cycles[-1].index == 41
    assert near(float(words[2]), end)
    assert float(words[4]) == pytest.approx(bench.SETTINGS.step_s, rel=1e-6)


def test_deck_states_its_tolerances(or2_deck):
    text = or2_deck[3]
    lines = text.splitlines()
    stated = f"tolerances: {bench.SETTINGS.text()}"
    options = [line for line in lines if line.lower().startswith(".options")]
    print(f"{lines[1]}\n{options}")
    assert lines[0].startswith("* balance bench of") and lines[1] == f"* {stated}"
    assert options == [bench.SETTINGS.options()]
    assert f"echo \"{stated}\"" in lines

    # check every tolerance is written with its value
    values = dict(word.split("=") for word in options[0].split()[1:])
    assert {name: float(value) for name, value in values.items()} == {
        "reltol": bench.SETTINGS.reltol, "chgtol": bench.SETTINGS.chgtol, "trtol": bench.SETTINGS.trtol,
        "abstol": bench.SETTINGS.abstol, "vntol": bench.SETTINGS.vntol}


def test_first_value_deck_stops_after_its_cycles():
    dut = bench.dut(CELL)
    count = first_value_cycles(dut)
    _, cycles, _, text = written_deck(CELL, count=count)
    end = cycles[-1].start() + sequence.CYCLE_S
    stop = float(control_line(text, "tran")[2])
    print(f"{count} cycles: {', '.join(c.label([p[0] for p in dut.pairs]) for c in cycles)}; "
          f"tran stops at {stop * 1e9:.4f} ns")
    assert count == 6 and len(cycles) == count
    assert {c.value for c in cycles} == {(0, 0)} and [c.arrival for c in cycles] == [None] * 4 + ["A", "B"]
    assert bench.bench_cycles(dut)[count].value != (0, 0)
    assert near(stop, end)
    for rail, points in input_points(text, dut).items():
        assert points[-1][0] < end, f"{rail} moves after the last cycle"


@pytest.mark.parametrize("count", [0, 1, 42, 6.0, "6"])
def test_cycle_count_out_of_range(count):
    with pytest.raises(bench.BenchError) as err:
        bench.bench_cycles(bench.dut(CELL), count)
    print(f"{count!r}: {err.value}")


def test_save_line(or2_deck):
    dut, _, inner, text = or2_deck
    path = netlist(CELL)
    ports = subckt_ports(path.read_text(), CELL)
    nets = device_nets(path.read_text(), CELL, ports)
    print(f"inner nets of {CELL}: {' '.join(sorted(nets))}")
    assert set(inner) == nets
    assert {"x", "x_n", "y1", "y1_n", "y2", "y2_n"} <= nets

    saved = [word.lower() for word in control_line(text, "save")[1:]]
    pins = [p for p in ports if p not in ("VDD", "VSS")]
    wanted = (["i(vdut)"] + [f"i(vdrv_{r.lower()})" for r in dut.inputs()]
              + [f"v({p.lower()})" for p in pins] + [f"v(xdut.{n.lower()})" for n in nets])
    assert len(saved) == len(set(saved)), "a vector is saved twice"
    assert sorted(saved) == sorted(wanted)


def test_every_instance_has_its_own_supply(or2_deck):
    dut, _, _, text = or2_deck
    lines = element_lines(text)
    kit = bench.kit_subckts([bench.DRIVER, bench.LOAD])
    ports = {bench.DRIVER: subckt_ports(kit, bench.DRIVER), bench.LOAD: subckt_ports(kit, bench.LOAD),
             CELL: subckt_ports(netlist(CELL).read_text(), CELL)}

    # map every instance's pins to nodes
    pins = {}
    for name, words in lines.items():
        if name.startswith("x"):
            assert len(words) - 2 == len(ports[words[-1]]), f"{words[0]}: {len(words) - 2} nodes"
            pins[name] = dict(zip(ports[words[-1]], words[1:-1]))
    assert sorted(pins) == sorted(["xdut"] + [f"xdrv_{r.lower()}" for r in dut.inputs()]
                                  + [f"xld_{r.lower()}" for r in dut.output_rails()])

    # check the cell's pins land on their own nets
    for port in ports[CELL]:
        if port not in ("VDD", "VSS"):
            assert pins["xdut"][port] == port
    for rail in dut.inputs():
        assert pins[f"xdrv_{rail.lower()}"]["X"] == rail
    for rail in dut.output_rails():
        assert pins[f"xld_{rail.lower()}"]["A"] == rail

    # check every VDD pin has a DC source of its own
    supplies = set()
    for name, pin in pins.items():
        node = pin["VDD"]
        sources = [w for w in lines.values() if w[0][0].upper() == "V" and node in w[1:3]]
        users = [n for n, other in pins.items() if node in other.values()]
        print(f"{name}: VDD on {node} from {', '.join(w[0] for w in sources)}")
        assert len(sources) == 1 and users == [name], f"{name}: VDD node {node} is shared"
        assert sources[0][1:3] == [node, "0"] and float(sources[0][3]) == vdd()
        assert pin["VSS"] == "0"
        supplies.add(sources[0][0].lower())
    assert "vdut" in supplies and len(supplies) == len(pins)


def test_single_rail_inputs_hold():
    dut, cycles, _, text = written_deck(REFERENCE)
    points = input_points(text, dut)
    half = sequence.CYCLE_S / 2
    assert not dut.dual and dut.inputs() == ["A", "B"]
    changes = 0
    for cycle in cycles:
        start = cycle.start()
        before = cycle.previous or (0,) * len(dut.pairs)
        label = cycle.label(dut.inputs())
        for k, pair in enumerate(dut.pairs):
            rail = pair[0]
            inside = [e for e in edges(points[rail]) if start <= e[0] < start + sequence.CYCLE_S]
            if before[k] == cycle.value[k]:
                assert not inside, f"{rail} moves in {label} with its bit held"
            else:
                assert len(inside) == 1, f"{rail} has {len(inside)} edges in {label}"
                begin, _, old, new = inside[0]
                assert near(begin, start + bench.EDGE_AT_S + lag(cycle, pair)), f"{rail} edge in {label}"
                assert (old, new) == (before[k] * vdd(), cycle.value[k] * vdd())
                changes += 1
            assert level(points[rail], start + 3 * half / 2) == cycle.value[k] * vdd(), \
                f"{rail} leaves its value in the precharge half of {label}"
    total = sum(len(edges(p)) for p in points.values())
    print(f"{REFERENCE}: {changes} input changes in {len(cycles)} cycles, {total} edges in the deck")
    assert total == changes


@pytest.mark.parametrize("case", ["other cell", "empty file", "no devices", "unsaveable net"])
def test_inner_nets_of_a_garbled_netlist(case):
    text = netlist(CELL).read_text()
    ports = bench.dut(CELL).ports
    broken = {
        "other cell": text.replace(f".subckt {CELL} ", ".subckt uf_dp2li_or2_1 "),
        "empty file": "",
        "no devices": f".subckt {CELL} {' '.join(ports)}\n.ends\n",
        "unsaveable net": text.replace(" x_n ", " x$n "),
    }[case]
    with pytest.raises(bench.BenchError) as err:
        bench.inner_nets(broken, CELL, ports)
    print(f"{case}: {err.value}")


def test_inner_net_on_a_fourth_terminal_only():
    """A bulk, or pin 4 of an instance, can be the only terminal an inner net is on."""
    text = (CASES / "inner_fourth_terminal.spice").read_text()
    nets = bench.inner_nets(text, "uf_case_or2", subckt_ports(text, "uf_case_or2"))
    print(f"inner nets of uf_case_or2: {' '.join(nets)}")
    assert nets == ["x", "sub_x", "well_m"]


def test_unknown_cell():
    with pytest.raises((bench.BenchError, FileNotFoundError), match="no_such_cell") as err:
        bench.dut("no_such_cell")
    print(f"dut: {err.value}")


# broken runs

@pytest.mark.parametrize("route", ["outside signoff", "given to run"])
def test_missing_netlist_fails(tmp_path, route):
    header = tmp_path / "header.spice"
    header.write_text(bench.corner_header(CORNER))
    with pytest.raises(bench.BenchError) as err:
        if route == "outside signoff":
            bench.outside_signoff("uf_notdrawn_1", CORNER, tmp_path / "run")
        else:
            bench.run(CELL, tmp_path / "run", vdd(), header, tmp_path / "no_such_netlist.spice")
    print(f"{route}: {err.value}")


def test_ngspice_error_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* broken header\n.include {tmp_path / 'no_such_models.lib'}\n")
    with pytest.raises(bench.BenchError, match="ngspice failed") as err:
        bench.run(CELL, tmp_path / "run", vdd(), header, netlist(CELL))
    print(f"run: {err.value}")
    assert "no_such_models.lib" in str(err.value)


# bench runs

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every ngspice run of this file, started together."""
    # Run each bench in a process of its own: the CPU time is taken from getrusage of the
    # children, which would mix concurrent runs started from threads of one process.
    count = first_value_cycles(bench.dut(CELL))
    jobs = {"short": (CELL, bench.SETTINGS, count), "short_reference": (CELL, bench.REFERENCE_SETTINGS, count),
            "single_rail": (REFERENCE, bench.SETTINGS, None)}
    pool = ProcessPoolExecutor(max_workers=len(jobs), mp_context=multiprocessing.get_context("spawn"))
    futures = {}
    for key, (name, settings, cycles) in jobs.items():
        folder, supply, header, path = bench.outside_signoff(name, CORNER, tmp_path_factory.mktemp(key))
        print(f"starting {name} at {CORNER}, {cycles or 'all'} cycles, {settings.text()}, in {folder}")
        futures[key] = pool.submit(bench.run, name, folder, supply, header, path, settings, cycles)
    yield futures
    pool.shutdown(cancel_futures=True)


def finished(runs, key):
    result = runs[key].result()
    print(f"{key} run in {result.folder}: ngspice {result.wall_s:.1f} s wall, {result.cpu_s:.1f} s CPU")
    return result


def test_one_thread(runs):
    result = finished(runs, "short_reference")
    lines = (result.folder / ".spiceinit").read_text().rstrip().splitlines()
    print(f"CPU over wall {result.cpu_s / result.wall_s:.3f}; .spiceinit ends with {lines[-1]!r}")
    assert lines[-1].strip() == "set num_threads=1"
    assert result.wall_s > 0 and result.cpu_s > 0
    assert result.cpu_s <= THREAD_RATIO * result.wall_s


def test_settings_against_the_reference(runs):
    reference, result = finished(runs, "short_reference"), finished(runs, "short")
    assert float(control_line((reference.folder / "bench.cir").read_text(), "tran")[4]) == \
        pytest.approx(bench.REFERENCE_SETTINGS.step_s, rel=1e-6)
    assert f"tolerances: {bench.SETTINGS.text()}" in (result.folder / "ngspice.log").read_text()
    assert len(result.cycles) == first_value_cycles(bench.dut(CELL))

    # print every cycle's E and each figure
    for cycle, a, b in zip(result.cycles, reference.energies_j, result.energies_j):
        print(f"cycle {cycle.index}: E {a * 1e15:.5f} fJ at the reference, {b * 1e15:.5f} fJ at the "
              f"bench's settings, moved {abs(b - a) * 1e15:.5f} fJ")
    # A leading condition holds one cycle of the first value, too few for a spread, so the short
    # run is judged on its union figures.
    within = {name.replace("_pct", "_union_pct"): limit for name, limit in step_study.WITHIN_POINTS.items()}
    agreement = step_study.compare(reference, result, within)
    for name, limit in within.items():
        print(f"{name}: {reference.report[name]:.4f} at the reference, {result.report[name]:.4f} at the "
              f"bench's settings, moved {agreement.moves[name]:.4f} points (limit {limit})")
    assert not agreement.misses, "; ".join(agreement.misses)


def test_cycle_energy_against_ngspice(runs):
    result = finished(runs, "short")
    energy = float(result.energies_j[bench.CHECKED_CYCLE - 1])
    integral = -vdd() * result.q_cycle_c
    print(f"E of cycle {bench.CHECKED_CYCLE}: uf.metrics {energy * 1e15:.4f} fJ, "
          f"ngspice integ {integral * 1e15:.4f} fJ (q_cycle {result.q_cycle_c:.4e} C)")
    assert energy > 0
    assert abs(energy - integral) <= CHARGE_TOLERANCE * abs(integral)


def test_single_rail_reference(runs):
    result = finished(runs, "single_rail")
    errors, delay = result.report["logic_errors"], result.report["delay_mean_ps"]
    print(f"{REFERENCE}: logic_errors = {errors}, delay_mean_ps = "
          f"{'not measured' if delay is None else f'{delay:.4f}'}")
    assert errors == 0
    assert delay is not None and delay > 0
