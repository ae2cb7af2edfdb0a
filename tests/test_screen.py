"""Netlist copies of the schematic screen."""

import pytest

from uf import bench, screen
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
