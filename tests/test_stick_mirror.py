"""Mirror symmetry of the XOR's stick."""
from collections import defaultdict

import pytest

from uf.netlist import ROOT, devices, load_cell
from uf.stick import parse

CELL = "uf_dp2li_xor2_1"


def device_images(module, mirror):
    """Each device and the device whose terminals are its terminals' images."""
    found = devices(module)

    def key(dev):
        return dev.kind, dev.g, frozenset((dev.d, dev.s))

    by_key = {key(dev): name for name, dev in found.items()}
    images = {}
    for name, dev in found.items():
        image = (dev.kind, mirror[dev.g], frozenset((mirror[dev.d], mirror[dev.s])))
        if image not in by_key:
            raise AssertionError(f"{name} ({dev.d} {dev.g} {dev.s}) has no mirror device")
        images[name] = by_key[image]
    return images


def occupancy(stick):
    """What each half-column holds: row items, gates, tracks, lanes, Metal2 and pins."""
    held = defaultdict(set)

    def span(first, last, what):
        for column in range(first, last + 1):
            held[2 * column].add(what)

    # row items; an uncontacted net sits between its two devices
    for row in ("p", "n"):
        for item in stick.rows[row]:
            if item.kind == "uncontacted":
                held[2 * item.column + 1].add((row, "uncontacted", item.name))
            elif item.kind in ("net", "device"):
                held[2 * item.column].add((row, item.kind, item.name))

    # statements
    for gate in stick.gates:
        held[2 * gate.column].add(("gate", gate.net))
    for track in stick.tracks:
        span(track.first, track.last, ("track", track.slot, track.net))
    for lane in stick.lanes:
        span(lane.first, lane.last, ("lane", lane.side, lane.net))
    for bus in stick.buses:
        span(bus.first, bus.last, ("bus", bus.slot, bus.net))
    for kind, items in (("bar", stick.bars), ("jog", stick.jogs), ("m2", stick.straps)):
        for item in items:
            held[2 * item.column].add((kind, item.net, item.low, item.high))
    for kind, items in (("via", stick.vias), ("pin", stick.pins), ("riser", stick.risers)):
        for item in items:
            held[2 * item.column].add((kind, item.net, item.slot))
    for bridge in stick.bridges:
        held[2 * bridge.column].add(("bridge", bridge.net))
    return held


def image(what, mirror, device_map):
    """One held item with its nets and devices replaced by their images."""
    if what[0] in ("p", "n"):
        row, kind, name = what
        return row, kind, device_map[name] if kind == "device" else mirror[name]
    if what[0] in ("gate", "bridge"):
        return what[0], mirror[what[1]]
    if what[0] in ("track", "lane", "bus"):
        return what[0], what[1], mirror[what[2]]
    return (what[0], mirror[what[1]]) + what[2:]


@pytest.fixture(scope="module")
def drawn():
    module = load_cell(CELL)
    stick = parse(ROOT / "cells" / f"{CELL}.stick", devices=set(devices(module)))
    return module, stick


def test_devices_mirror():
    module = load_cell(CELL)
    images = device_images(module, module.MIRROR)
    print("device images: " + ", ".join(f"{a}->{b}" for a, b in sorted(images.items())))
    assert all(images[images[name]] == name for name in images)
    assert sorted(images.values()) == sorted(images)


def test_halves_mirror(drawn):
    module, stick = drawn
    device_map = device_images(module, module.MIRROR)
    held = occupancy(stick)
    placed = {item.column for item in stick.rows["p"] + stick.rows["n"] if item.kind in ("net", "device")}
    left_end = max(column for column in placed if 2 * column < stick.width)
    right_start = min(column for column in placed if 2 * column > stick.width)
    assert left_end + right_start == stick.width, "the rows leave an off-centre middle"
    print(f"{CELL}: width {stick.width}, halves at columns 1 to {left_end} and {right_start} "
          f"to {stick.width - 1}")

    # compare every half-column of the left half with its image
    mismatches = []
    for half_column in range(2, 2 * left_end + 2):
        mirrored = {image(what, module.MIRROR, device_map) for what in held[half_column]}
        other = held[2 * stick.width - half_column]
        if mirrored != other:
            mismatches.append((half_column / 2, sorted(mirrored ^ other, key=str)))
    for column, diff in mismatches:
        print(f"  column {column:g}: {diff}")

    # the middle, where the B pair changes buses, is printed only
    for half_column in range(2 * left_end + 2, 2 * right_start - 1):
        if held[half_column]:
            print(f"  middle {half_column / 2:g}: {sorted(held[half_column], key=str)}")
    assert mismatches == []
