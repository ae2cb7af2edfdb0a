"""Netlist copies of the schematic screen."""

import numpy as np
import pytest

from uf import bench, metrics, screen, sequence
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


# figures within each arrival condition

def report(e_fj, e_in_fj=None, c_ua=None):
    cycles = sequence.balance(["A", "B"])
    figures = metrics.Report()
    figures.per_cycle["e_j"] = 1e-15 * np.array([e_fj(cycle) for cycle in cycles])
    figures.per_cycle["e_in_j"] = 1e-15 * np.array([(e_in_fj or (lambda _: 40.0))(cycle)
                                                    for cycle in cycles])
    figures.per_cycle["c_a"] = 1e-6 * np.array([(c_ua or (lambda _: 100.0))(cycle) for cycle in cycles])
    return figures, cycles


def rows_by_name(figures, cycles):
    rows = screen.by_arrival(figures, cycles)
    for row in rows:
        print(row)
    return {row["arrival"]: row for row in rows}


def test_offset_between_conditions_is_no_deviation():
    level = {None: 25.0, "A": 24.0, "B": 26.0}
    rows = rows_by_name(*report(lambda cycle: level[cycle.arrival]))
    assert [rows[name]["cycles"] for name in ("together", "A", "B", "worst")] == [33, 4, 4, 41]
    assert rows["worst"]["ned_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows["worst"]["e_min_fj"] == pytest.approx(24.0)
    assert rows["worst"]["e_max_fj"] == pytest.approx(26.0)


@pytest.mark.parametrize("uneven", ["A", None])
def test_worst_condition_in_either_order(uneven):
    # 24, 26, 24, 26 fJ in one condition: NED 2/26, NSD 1/25
    def e_fj(cycle):
        if cycle.arrival != uneven:
            return 25.0
        return 24.0 if cycle.value in ((0, 0), (1, 0)) else 26.0
    rows = rows_by_name(*report(e_fj))
    name = uneven or "together"
    assert rows[name]["ned_pct"] == pytest.approx(100 * 2 / 26)
    assert rows["worst"]["ned_pct"] == pytest.approx(100 * 2 / 26)
    if uneven == "A":
        assert rows["A"]["nsd_pct"] == pytest.approx(100 * 1 / 25)
    others = [row for key, row in rows.items() if key not in (name, "worst")]
    assert all(row["ned_pct"] == pytest.approx(0.0, abs=1e-9) for row in others)


def test_input_charge_counts_against_own_energy():
    rows = rows_by_name(*report(lambda _: 25.0,
                                e_in_fj=lambda cycle: 40.5 if cycle.value == (1, 1) else 40.0))
    assert rows["B"]["ned_pct"] == pytest.approx(100 * 0.5 / 25)
    assert rows["worst"]["ned_pct"] == pytest.approx(100 * 0.5 / 25)


def test_peak_current_within_condition():
    rows = rows_by_name(*report(lambda _: 25.0,
                                c_ua=lambda cycle: 80.0 if cycle.arrival == "B" and cycle.value == (0, 1)
                                else 100.0))
    assert rows["B"]["ncd_pct"] == pytest.approx(20.0)
    assert rows["A"]["ncd_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows["worst"]["ncd_pct"] == pytest.approx(20.0)


def test_cycles_of_another_run_fail():
    figures, cycles = report(lambda _: 25.0)
    with pytest.raises(bench.BenchError, match="40 cycles for 41 energies"):
        screen.by_arrival(figures, cycles[:-1])
