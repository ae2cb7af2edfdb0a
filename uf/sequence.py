"""Input order of the balance bench."""
from dataclasses import dataclass
from itertools import product

CYCLE_S = 2.3e-9
OPENING_S = CYCLE_S / 2
LEAD_S = 60e-12
REPEATS = 4
REGISTER_D = (0, 0, 1, 1, 0)


@dataclass(frozen=True)
class Cycle:
    """One bench cycle: evaluation in the first half, precharge in the second.

    value holds one bit per input pair, in the cell's pair order. arrival is None when every
    pair switches at once, else the name of the pair that leads the others by LEAD_S.
    repeat counts the together cycles of a hold value from 1; it is 0 elsewhere.
    """
    index: int
    part: str
    value: tuple
    previous: tuple | None
    arrival: str | None = None
    repeat: int = 0

    def start(self, period=CYCLE_S, opening=OPENING_S):
        return opening + (self.index - 1) * period

    def label(self, pairs):
        bits = "".join(str(b) for b in self.value)
        text = f"cycle {self.index} ({self.part}, {''.join(pairs)} {bits}"
        if self.part == "history" and self.previous is not None:
            text += f" after {''.join(str(b) for b in self.previous)}"
        if self.repeat:
            text += f", repeat {self.repeat}"
        text += f", {self.arrival} leading)" if self.arrival else ", together)"
        return text


def de_bruijn(symbols, order):
    """Cyclic de Bruijn sequence B(symbols, order), Lyndon-word construction."""
    word = [0] * (order + 1)
    out = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                out.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for s in range(word[t - p] + 1, symbols):
            word[t] = s
            extend(t + 1, t)

    extend(1, 1)
    return out


def values(pairs):
    """Every input value in binary order, the first pair the most significant bit."""
    return list(product((0, 1), repeat=len(pairs)))


def balance(pairs):
    """Hold part, then history part, for a cell with the given input pairs."""
    if not pairs:
        raise ValueError("a balance sequence needs at least one input pair")
    cycles = []

    def add(part, value, arrival=None, repeat=0):
        previous = cycles[-1].value if cycles else None
        cycles.append(Cycle(len(cycles) + 1, part, value, previous, arrival, repeat))

    # hold each value: together, then each pair leading
    every = values(pairs)
    for value in every:
        for repeat in range(1, REPEATS + 1):
            add("hold", value, repeat=repeat)
        for pair in pairs:
            add("hold", value, arrival=pair)

    # history: every ordered change once
    order = de_bruijn(len(every), 2)
    for symbol in order + order[:1]:
        add("history", every[symbol])
    return cycles


def register():
    """D of the register's bench, four cycles a value."""
    cycles = []
    for value in REGISTER_D:
        for repeat in range(1, REPEATS + 1):
            previous = cycles[-1].value if cycles else None
            cycles.append(Cycle(len(cycles) + 1, "hold", (value,), previous, None, repeat))
    return cycles
