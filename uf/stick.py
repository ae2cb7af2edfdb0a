"""Stick file parser."""
import re
from dataclasses import dataclass, field
from pathlib import Path

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class StickError(ValueError):
    """A stick file that cannot be read. The message names the file and line."""


@dataclass(frozen=True)
class Item:
    kind: str      # 'net', 'device', 'uncontacted' or 'empty' (a device left out, written '.')
    name: str
    column: int    # an uncontacted net takes no column of its own and keeps its left device's
    line: int


@dataclass(frozen=True)
class Track:
    slot: int
    net: str
    first: int
    last: int
    line: int


@dataclass(frozen=True)
class Gate:
    column: int
    net: str
    line: int


@dataclass(frozen=True)
class Pin:
    net: str
    column: int
    slot: int
    line: int


@dataclass(frozen=True)
class Lane:
    side: str      # 'bottom' or 'top'
    net: str
    first: int
    last: int
    line: int


@dataclass(frozen=True)
class Riser:
    net: str
    column: int
    slot: int
    line: int


@dataclass(frozen=True)
class Strap:
    net: str
    column: int
    low: int
    high: int
    line: int


@dataclass(frozen=True)
class Bus:
    slot: int
    net: str
    first: int
    last: int
    line: int


@dataclass(frozen=True)
class Via:
    net: str
    column: int
    slot: int
    line: int


@dataclass(frozen=True)
class Bar:
    net: str
    column: int
    low: int
    high: int
    line: int


@dataclass(frozen=True)
class Jog:
    net: str
    column: int
    low: int
    high: int
    line: int


@dataclass(frozen=True)
class Bridge:
    net: str
    column: int
    line: int


@dataclass
class Stick:
    path: str
    cell: str = None
    width: int = None
    rows: dict = field(default_factory=lambda: {"p": [], "n": []})
    gates: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    lanes: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    buses: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    bridges: list = field(default_factory=list)
    jogs: list = field(default_factory=list)
    _next: dict = field(default_factory=lambda: {"p": 1, "n": 1})
    _expect: dict = field(default_factory=lambda: {"p": "net", "n": "net"})

    def where(self, line):
        return f"{self.path}:{line}"

    def item(self, row, column):
        """The net or device on a column, never an uncontacted net or an empty device place."""
        for it in self.rows[row]:
            if it.column == column and it.kind in ("net", "device"):
                return it
        return None

    def devices(self):
        return [it for r in ("p", "n") for it in self.rows[r] if it.kind == "device"]

    def uncontacted(self):
        """(row, left device, uncontacted net, right device) for each uncontacted net.

        One of the two devices may be an empty place ('.'), where the stick leaves a device out.
        """
        found = []
        for r in ("p", "n"):
            items = self.rows[r]
            for i, it in enumerate(items):
                if it.kind == "uncontacted":
                    found.append((r, items[i - 1], it, items[i + 1]))
        return found


def _int(text, path, line, what):
    if not re.fullmatch(r"-?\d+", text):
        raise StickError(f"{path}:{line}: {what} must be a whole number, not '{text}'")
    return int(text)


def _name(text, path, line, what):
    if not NAME.match(text):
        raise StickError(f"{path}:{line}: {what} '{text}' is not a name")
    return text


def _span(first, last, path, line, what):
    a = _int(first, path, line, "column")
    b = _int(last, path, line, "column")
    if b < a:
        raise StickError(f"{path}:{line}: {what} columns run left to right, {a} > {b}")
    return a, b


def parse(path, devices=None):
    """Read a stick file. With `devices` (the module's device names), any other device fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise StickError(f"{path}:0: cannot read stick file ({err.strerror})") from err
    except UnicodeDecodeError as err:
        line = path.read_bytes()[:err.start].count(b"\n") + 1
        raise StickError(f"{path}:{line}: not UTF-8 text ({err.reason})") from err
    st = Stick(path=str(path))
    seen = {}

    # read statement by statement
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        head, args = words[0], words[1:]
        where = f"{path}:{number}"
        if head == "cell":
            if len(args) != 1:
                raise StickError(f"{where}: 'cell' takes one name")
            st.cell = _name(args[0], path, number, "cell")
        elif head == "width":
            if len(args) != 1:
                raise StickError(f"{where}: 'width' takes one number of sites")
            st.width = _int(args[0], path, number, "width")
            if st.width < 2:
                raise StickError(f"{where}: width must be at least 2 sites")
        elif head in ("p", "n"):
            _row(st, head, args, number, seen, devices)
        elif head == "gate":
            if len(args) != 2:
                raise StickError(f"{where}: 'gate' takes a column and a net")
            st.gates.append(Gate(_int(args[0], path, number, "column"),
                                 _name(args[1], path, number, "net"), number))
        elif head in ("track", "bus"):
            if len(args) != 4:
                raise StickError(f"{where}: '{head}' takes a slot, a net and two columns")
            slot = _int(args[0], path, number, "slot")
            net = _name(args[1], path, number, "net")
            a, b = _span(args[2], args[3], path, number, head)
            kind, found = (Track, st.tracks) if head == "track" else (Bus, st.buses)
            found.append(kind(slot, net, a, b, number))
        elif head in ("pin", "riser", "via"):
            if len(args) != 3:
                raise StickError(f"{where}: '{head}' takes a net, a column and a slot")
            kind, found = {"pin": (Pin, st.pins), "riser": (Riser, st.risers), "via": (Via, st.vias)}[head]
            found.append(kind(_name(args[0], path, number, "net"), _int(args[1], path, number, "column"),
                              _int(args[2], path, number, "slot"), number))
        elif head == "lane":
            if len(args) != 4 or args[0] not in ("bottom", "top"):
                raise StickError(f"{where}: 'lane' takes bottom or top, a net and two columns")
            a, b = _span(args[2], args[3], path, number, "lane")
            st.lanes.append(Lane(args[0], _name(args[1], path, number, "net"), a, b, number))
        elif head in ("m2", "bar", "jog"):
            if len(args) != 4:
                raise StickError(f"{where}: '{head}' takes a net, a column and two slots")
            lo = _int(args[2], path, number, "slot")
            hi = _int(args[3], path, number, "slot")
            if hi <= lo:
                raise StickError(f"{where}: {head} slots run bottom to top, {lo} >= {hi}")
            kind, found = {"m2": (Strap, st.straps), "bar": (Bar, st.bars), "jog": (Jog, st.jogs)}[head]
            found.append(kind(_name(args[0], path, number, "net"), _int(args[1], path, number, "column"),
                              lo, hi, number))
        elif head == "bridge":
            if len(args) != 2:
                raise StickError(f"{where}: 'bridge' takes a net and a column")
            st.bridges.append(Bridge(_name(args[0], path, number, "net"), _int(args[1], path, number, "column"),
                                     number))
        else:
            raise StickError(f"{where}: unknown statement '{head}'")

    # check the whole file
    if st.cell is None:
        raise StickError(f"{path}:0: no 'cell' statement")
    if st.width is None:
        raise StickError(f"{path}:0: no 'width' statement")
    for r in ("p", "n"):
        if st.rows[r] and st.rows[r][-1].kind in ("device", "empty"):
            last = st.rows[r][-1]
            what = f"device {last.name}" if last.kind == "device" else "an empty device place"
            raise StickError(f"{path}:{last.line}: row {r} ends on {what}; a row ends on a net")
        if st.rows[r] and st.rows[r][-1].kind == "uncontacted":
            last = st.rows[r][-1]
            raise StickError(f"{path}:{last.line}: row {r} ends on uncontacted net ({last.name}); "
                             "it must stand between two devices")
    _check_columns(st)
    _check_uncontacted(st)
    return st


def _row(st, row, tokens, number, seen, devices):
    where = f"{st.path}:{number}"
    for tok in tokens:
        if tok == "|":
            if st.rows[row] and st.rows[row][-1].kind != "net":
                prev = st.rows[row][-1]
                what = {"uncontacted": f"uncontacted net ({prev.name})", "device": f"device {prev.name}",
                        "empty": "an empty device place"}[prev.kind]
                raise StickError(f"{where}: break right after {what}; a diffusion run ends on a net")
            # end the diffusion run, leave the column empty
            st._next[row] += 1
            st._expect[row] = "net"
            continue

        # join two devices in series over an uncontacted net, which takes no column
        match = re.fullmatch(r"\((.*)\)", tok)
        if match:
            net = _name(match.group(1), st.path, number, "uncontacted net")
            prev = st.rows[row][-1] if st.rows[row] else None
            if prev is None or prev.kind not in ("device", "empty"):
                raise StickError(f"{where}: uncontacted net ({net}) must stand right after a device")
            st.rows[row].append(Item("uncontacted", net, prev.column, number))
            st._expect[row] = "device"
            continue

        # leave a device's place empty
        if tok == ".":
            if st._expect[row] != "device":
                raise StickError(f"{where}: '.' stands in a device's place, not a net's")
            items = st.rows[row]
            if len(items) >= 2 and items[-1].kind == "uncontacted" and items[-2].kind == "empty":
                raise StickError(f"{where}: uncontacted net ({items[-1].name}) has no device on either side")
            items.append(Item("empty", ".", st._next[row], number))
            st._next[row] += 1
            st._expect[row] = "net"
            continue
        _name(tok, st.path, number, "token")
        kind = st._expect[row]
        if kind == "device":
            if tok in seen:
                raise StickError(f"{where}: device {tok} is drawn twice (first at line {seen[tok]})")
            if devices is not None and tok not in devices:
                raise StickError(f"{where}: unknown device {tok}: the cell's module has no such device")
            seen[tok] = number
        st.rows[row].append(Item(kind, tok, st._next[row], number))
        st._next[row] += 1
        st._expect[row] = "device" if kind == "net" else "net"


def _check_columns(st):
    # Columns 0 and width lie on the cell's left and right edges, and nothing is placed there.
    last = st.width - 1
    for r in ("p", "n"):
        for it in st.rows[r]:
            if not 1 <= it.column <= last:
                raise StickError(f"{st.where(it.line)}: {it.name} falls on column {it.column}, "
                                 f"outside columns 1..{last} of a {st.width}-site cell")
    for head, found in (("track", st.tracks), ("bus", st.buses)):
        for t in found:
            if not (1 <= t.first and t.last <= last):
                raise StickError(f"{st.where(t.line)}: {head} of {t.net} runs outside columns 1..{last}")
    for g in st.gates:
        if not 1 <= g.column <= last:
            raise StickError(f"{st.where(g.line)}: gate column {g.column} outside columns 1..{last}")
    for p in st.pins:
        if not 1 <= p.column <= last:
            raise StickError(f"{st.where(p.line)}: pin {p.net} at column {p.column} outside columns 1..{last}")
    for lane in st.lanes:
        if not (1 <= lane.first and lane.last <= last):
            raise StickError(f"{st.where(lane.line)}: lane of {lane.net} runs outside columns 1..{last}")
    for it in st.risers + st.straps + st.vias + st.bars + st.bridges + st.jogs:
        if not 1 <= it.column <= last:
            raise StickError(f"{st.where(it.line)}: {it.net} at column {it.column} outside columns 1..{last}")


def _check_uncontacted(st):
    # An uncontacted net joins exactly its two neighbours, so it appears once and nothing else
    # may reach it.
    first = {}
    for r in ("p", "n"):
        for it in st.rows[r]:
            if it.kind != "uncontacted":
                continue
            if it.name in first:
                raise StickError(f"{st.where(it.line)}: uncontacted net ({it.name}) is written twice "
                                 f"(first at line {first[it.name][1].line})")
            first[it.name] = (r, it)
    for r in ("p", "n"):
        for it in st.rows[r]:
            if it.kind == "net" and it.name in first:
                raise StickError(f"{st.where(it.line)}: net {it.name} is uncontacted at line "
                                 f"{first[it.name][1].line} and contacted at column {it.column} of row {r}")

    # name the statement's columns and the two columns that the net lies between
    statements = (("track", st.tracks), ("lane", st.lanes), ("riser", st.risers), ("m2", st.straps),
                  ("pin", st.pins), ("gate", st.gates), ("bus", st.buses), ("via", st.vias), ("bar", st.bars),
                  ("bridge", st.bridges), ("jog", st.jogs))
    for head, found in statements:
        for it in found:
            if it.net in first:
                r, net = first[it.net]
                place = f"columns {it.first} to {it.last}" if hasattr(it, "first") else f"column {it.column}"
                raise StickError(f"{st.where(it.line)}: '{head}' on uncontacted net {it.net} at {place}, "
                                 f"which lies between columns {net.column} and {net.column + 1} of row {r} "
                                 f"(line {net.line}); it has no contact to reach")
