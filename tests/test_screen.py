"""Netlist copies of the schematic screen."""
import re
from pathlib import Path

import numpy as np
import pytest

from uf import bench, metrics, screen
from uf.netlist import ROOT

CELL = "uf_dp2li_or2_1"


def committed():
    return (ROOT / "spice" / f"{CELL}.spice").read_text()


def test_flat_keeps_every_device():
    text = screen.flat(committed())
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    print(f"{len(instances)} instances, first {' '.join(instances[0])}")
    assert len(instances) == 40
    assert all(len(words) == 10 for words in instances)
    assert text.splitlines()[1].split() == [".SUBCKT", CELL, "A", "A_N", "B", "B_N", "Q", "Q_N",
                                            "VDD", "VSS"]


def test_flat_nets_for_the_bench():
    inner = bench.inner_nets(screen.flat(committed()), CELL, bench.dut(CELL).ports)
    print(f"inner nets {inner}")
    assert sorted(inner) == sorted(f"{net}{half}" for half in ("", "_N") for net in
                                   ("X", "Y1", "Y2", "m1", "m3", "m5", "m7", "m9", "m11"))


def test_without_drops_one_device():
    text = screen.flat(committed())
    dropped = screen.without(text, "P7")
    gone = set(text.splitlines()) - set(dropped.splitlines())
    print(f"dropped {gone}")
    assert [line.split()[0] for line in gone] == ["xP7"]
    assert len(dropped.splitlines()) == len(text.splitlines()) - 1


@pytest.mark.parametrize("device", ["P13", "P1_N_N", ""])
def test_without_a_device_of_no_instance_fails(device):
    with pytest.raises(bench.BenchError, match="no single instance") as err:
        screen.without(screen.flat(committed()), device)
    print(f"{device!r}: {err.value}")


def test_continuation_without_statement_fails():
    with pytest.raises(bench.BenchError, match="follows no statement"):
        screen.flat("+ A A_N B B_N\n.SUBCKT x\n")


# command, stubbed

def fake_result(vdd=1.2):
    report = metrics.Report()
    report.add("ned_pct", 0.0018, "A leading")
    report.add("skew_eval_ps", None, "Q never rises in together")
    report.add("precharge_violations", 0, fmt="{:d}")
    report.per_cycle["e_j"] = np.array([24.9433e-15, 24.9432e-15])
    return bench.Result(report, Path("run"), 8.0, 7.9, -24.9431e-15 / vdd, bench.Settings(step_s=screen.STEP_S),
                        [], [], 1000)


def test_command_prints_the_figures(monkeypatch, capsys):
    calls = []

    def fake_screen(*args):
        calls.append(args)
        return fake_result()

    monkeypatch.setattr(screen, "screen", fake_screen)
    code = screen.main([CELL, "--drop", "P7", "--count", "2"])
    out = capsys.readouterr().out.splitlines()
    print("\n".join(out))
    print(f"exit {code}, screen called with {calls}")
    assert code == 0
    assert calls == [(CELL, "typ_1p20V_25C", screen.STEP_S, "P7", 2)]
    assert out == ["ned_pct = 0.001800", "  ned_pct: A leading",
                   "skew_eval_ps: not measured: Q never rises in together", "precharge_violations = 0",
                   "screen: E of cycle 2 is 24.9432 fJ from the waves and 24.9431 fJ from ngspice's integral",
                   "screen: ngspice took 8.0 s wall and 7.9 s CPU"]


@pytest.mark.parametrize("argv, step", [([], 0.625e-12), (["--step", "1.25e-12"], 1.25e-12)])
def test_step_limit_with_ngspice_tolerances(monkeypatch, capsys, argv, step):
    seen = {}

    def fake_run(name, folder, vdd, header, netlist, settings=bench.SETTINGS, count=None):
        seen.update(settings=settings, count=count)
        return fake_result(vdd)

    monkeypatch.setattr(bench, "run", fake_run)
    code = screen.main([CELL, *argv])
    first = capsys.readouterr().out.splitlines()[0]
    print(f"{argv}: exit {code}, {seen['settings'].text()}, count {seen['count']}; {first}")
    assert code == 0 and seen["count"] is None
    assert seen["settings"] == bench.Settings(step_s=step, reltol=1e-3, chgtol=1e-14, abstol=1e-12, vntol=1e-6)
    assert f"step limit {step * 1e12:g} ps, in " in first


@pytest.mark.parametrize("count", ["1", "42"])
def test_cycle_count_out_of_range_fails(capsys, count):
    code = screen.main([CELL, "--count", count])
    err = capsys.readouterr().err
    print(f"--count {count}: exit {code}, {err.strip()}")
    assert code == 1 and f"the bench runs {bench.CHECKED_CYCLE} to {len(bench.bench_cycles(bench.dut(CELL)))}" in err


# command, in ngspice

# doc/topology.md runs the screen on both improved cells; each draws 24.943 fJ in cycle 2 (AB 00)
@pytest.mark.parametrize("cell", [CELL, "uf_dp2li_xor2_1"])
def test_command_on_the_first_cycles(capsys, cell):
    count = bench.CHECKED_CYCLE
    code = screen.main([cell, "--count", str(count)])
    out = capsys.readouterr().out
    print(out)
    lines = out.splitlines()
    assert code == 0
    assert lines[0].startswith(f"screen: {cell} at typ_1p20V_25C, step limit 0.625 ps, first {count} cycles, in ")

    # figures of the two together cycles of AB 00
    matches = (re.fullmatch(r"(\w+) = (\S+)", line) for line in lines)
    found = dict(m.groups() for m in matches if m)
    print(f"e_mean_fj {found['e_mean_fj']}, violations {found['precharge_violations']} and "
          f"{found['one_rail_violations']}")
    assert float(found["e_mean_fj"]) == pytest.approx(24.943, abs=0.005)
    assert found["precharge_violations"] == found["one_rail_violations"] == "0"

    # compare the waves with ngspice's integral
    waves, integral = map(float, re.search(rf"E of cycle {count} is (\S+) fJ from the waves and (\S+) fJ "
                                           r"from ngspice's integral", out).groups())
    assert waves == pytest.approx(integral, abs=0.0005)

    # check the deck kept ngspice's tolerances
    deck = (ROOT / "build" / "screen" / cell / "typ_1p20V_25C" / "bench.cir").read_text()
    assert bench.Settings(step_s=0.625e-12).options() in deck.splitlines()
    assert re.search(r"^tran 1p \S+ 0 6\.250e-13$", deck, re.M)
