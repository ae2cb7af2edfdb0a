"""Balance bench input order."""
from itertools import product

import pytest

from uf import sequence


@pytest.mark.parametrize("pairs, cycles", [(["A", "B"], 41), (["A", "B", "C"], 121)])
def test_cycle_counts(pairs, cycles):
    order = sequence.balance(pairs)
    hold = [c for c in order if c.part == "hold"]
    history = [c for c in order if c.part == "history"]
    print(f"{len(pairs)} pairs: {len(hold)} hold and {len(history)} history cycles")
    assert len(order) == cycles
    assert len(hold) == 2 ** len(pairs) * (sequence.REPEATS + len(pairs))
    assert len(history) == 4 ** len(pairs) + 1
    assert [c.index for c in order] == list(range(1, cycles + 1))


@pytest.mark.parametrize("pairs", [["A", "B"], ["A", "B", "C"]])
def test_hold_part(pairs):
    hold = [c for c in sequence.balance(pairs) if c.part == "hold"]
    per_value = sequence.REPEATS + len(pairs)
    for k, value in enumerate(product((0, 1), repeat=len(pairs))):
        block = hold[k * per_value:(k + 1) * per_value]
        assert all(c.value == value for c in block)
        assert [c.repeat for c in block] == [1, 2, 3, 4] + [0] * len(pairs)
        assert [c.arrival for c in block] == [None] * sequence.REPEATS + pairs


@pytest.mark.parametrize("pairs", [["A", "B"], ["A", "B", "C"]])
def test_history_has_every_ordered_change_once(pairs):
    order = sequence.balance(pairs)
    history = [c for c in order if c.part == "history"]
    changes = [(c.previous, c.value) for c in history[1:]]
    every = list(product((0, 1), repeat=len(pairs)))
    assert sorted(changes) == sorted(product(every, every))
    assert all(c.arrival is None and c.repeat == 0 for c in history)


def test_previous_links_every_cycle():
    order = sequence.balance(["A", "B"])
    assert order[0].previous is None
    for before, after in zip(order, order[1:]):
        assert after.previous == before.value


@pytest.mark.parametrize("symbols, order", [(2, 2), (4, 2), (8, 2), (2, 3), (3, 3)])
def test_de_bruijn(symbols, order):
    word = sequence.de_bruijn(symbols, order)
    assert len(word) == symbols ** order
    cyclic = word + word[:order - 1]
    windows = {tuple(cyclic[k:k + order]) for k in range(len(word))}
    assert len(windows) == symbols ** order


def test_register_order():
    order = sequence.register()
    assert len(order) == 20
    assert [c.value[0] for c in order] == [d for d in (0, 0, 1, 1, 0) for _ in range(4)]


def test_cycle_start_after_opening_half_cycle():
    order = sequence.balance(["A", "B"])
    assert order[0].start() == pytest.approx(sequence.CYCLE_S / 2)
    assert order[40].start() == pytest.approx(sequence.CYCLE_S / 2 + 40 * sequence.CYCLE_S)


def test_labels_name_part_value_and_arrival():
    order = sequence.balance(["A", "B"])
    assert order[4].label(["A", "B"]) == "cycle 5 (hold, AB 00, A leading)"
    assert order[2].label(["A", "B"]) == "cycle 3 (hold, AB 00, repeat 3, together)"
    assert order[25].label(["A", "B"]) == "cycle 26 (history, AB 00 after 00, together)"
    # signoff reads 'name = number' lines, so a label never holds '='
    assert all("=" not in c.label(["A", "B"]) for c in order)


def test_no_pairs_fails():
    with pytest.raises(ValueError):
        sequence.balance([])
