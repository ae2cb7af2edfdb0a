"""Layout checks."""
import argparse
import ast
import itertools
import math
import operator
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tech.rules import kit_file
from uf import bench, coupling, metrics
from uf.netlist import devices, load_cell

ROOT = bench.ROOT
SUPPLIES = bench.SUPPLIES
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# small-signal settings
FREQUENCY_HZ = 1e6
OPTIONS = {"reltol": "1e-6", "abstol": "1e-15", "vntol": "1e-9", "gmin": "1e-12", "rshunt": "1e12"}
LEVELS = ("0v", "vdd")
# Nets of the copy that finds the precharge levels carry this prefix.
FREE = "free_"

# kit model files
CORNER_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
PARAMETER_LIB = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
PSP_MODELS = {"nmos": "sg13g2_lv_nmos_psp", "pmos": "sg13g2_lv_pmos_psp"}
EPSILON_0 = 8.8541878176e-12
GRID_NM = 1

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class CheckError(RuntimeError):
    """A check that cannot run or whose input is refused."""


def number(text, where=""):
    """A SPICE number with an optional scale suffix (0.5u, 1.7e-16, 2f), in SI units."""
    m = NUMBER.fullmatch(text.strip())
    if not m:
        raise CheckError(f"{where}cannot read {text!r} as a number")
    value = float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CheckError(f"{where}{text!r} is not finite")
    return value


# extracted netlist

@dataclass
class Mos:
    name: str
    kind: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: dict   # lower-case name -> value in SI units

    def param(self, name, default=None):
        value = self.params.get(name, default)
        if value is None:
            raise CheckError(f"{self.name}: no {name}=")
        return value


@dataclass
class Element:
    name: str
    kind: str      # 'C' or 'R'
    a: str
    b: str
    value: float


@dataclass
class Subckt:
    name: str
    ports: list
    mos: list = field(default_factory=list)
    passive: list = field(default_factory=list)

    def nets(self):
        found = list(self.ports)
        for dev in self.mos:
            found += [dev.d, dev.g, dev.s, dev.b]
        for element in self.passive:
            found += [element.a, element.b]
        return list(dict.fromkeys(found))


def _logical_lines(text):
    """(line number, words) of every line, continuations joined and comments dropped."""
    out = []
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise CheckError(f"line {number_}: continuation with nothing to continue")
            out[-1][1].extend(line[1:].split())
        else:
            out.append((number_, line.split()))
    return out


def read_subckt(text, name, source="netlist"):
    """The subckt `name` of an extracted netlist: kit MOS instances, capacitors and resistors."""
    lines = _logical_lines(text)
    start = [i for i, (_, words) in enumerate(lines)
             if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower()]
    if len(start) != 1:
        raise CheckError(f"{source}: {len(start)} subckts named {name}")
    ports = [p.lower() for p in lines[start[0]][1][2:]]
    subckt = Subckt(name, ports)
    for number_, words in lines[start[0] + 1:]:
        where = f"{source} line {number_}: "
        head = words[0].lower()
        if head == ".ends":
            break
        if head[0] == "x":
            subckt.mos.append(_mos(words, where))
        elif head[0] in "cr":
            if len(words) != 4:
                raise CheckError(f"{where}{words[0]} needs two nets and a value: {' '.join(words)}")
            subckt.passive.append(Element(words[0], head[0].upper(), words[1].lower(), words[2].lower(),
                                          number(words[3], where)))
        else:
            raise CheckError(f"{where}cannot read {' '.join(words)!r}")
    else:
        raise CheckError(f"{source}: subckt {name} has no .ends")
    if not subckt.mos and not subckt.passive:
        raise CheckError(f"{source}: subckt {name} holds no element")
    return subckt


def _mos(words, where):
    nets = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if len(nets) != 5 or words[1:6] != nets:
        raise CheckError(f"{where}{words[0]} needs four nets and a model ahead of its parameters")
    model = nets[4].lower()
    if model not in MOS_MODELS:
        raise CheckError(f"{where}{words[0]} is a {nets[4]}, not a kit core MOS")
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        if not key or not value:
            raise CheckError(f"{where}{words[0]}: cannot read {word!r}")
        values[key.lower()] = number(value, where)
    for key in ("w", "l"):
        if values.get(key, 0) <= 0:
            raise CheckError(f"{where}{words[0]} has no positive {key}=")
    d, g, s, b = (n.lower() for n in nets[:4])
    return Mos(words[0], MOS_MODELS[model], model, d, g, s, b, values)


# cell

@dataclass
class Spec:
    name: str
    supplies: list
    inputs: list
    pairs: list       # (true, complement), output pair first
    precharge: dict   # input -> 0 or 1


def spec(name):
    """The cell as the checks see it, from its cell file."""
    try:
        cell = load_cell(name)
    except (FileNotFoundError, ValueError) as err:
        raise CheckError(f"{name}: {err}") from None
    inputs = [p for p in cell.PORTS if p not in cell.FUNCTIONS and p not in SUPPLIES]
    outputs = [p for p in cell.FUNCTIONS if not p.endswith("_N")]
    pairs = [(p, f"{p}_N") for p in outputs] + [tuple(pair) for pair in cell.INNER_PAIRS]
    check_pair_names(name, pairs)
    return Spec(name, list(SUPPLIES), inputs, pairs, precharge_inputs(cell.PRECHARGE, inputs))


def check_pair_names(name, pairs):
    """Refuse two pairs led by one net, whose ratio lines would print under one figure name."""
    seen = {}
    for pair in pairs:
        first = pair[0].lower()
        if first in seen:
            raise CheckError(f"{name}: pairs {seen[first]} and {pair} both print as ratio_{first}_*; "
                             f"put another net of one of them first")
        seen[first] = pair


def precharge_inputs(condition, inputs):
    """The first input value, counting up from all zeros, that meets the precharge condition."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(inputs, bits))
        try:
            if metrics.evaluate(condition, env):
                return env
        except metrics.MetricsError as err:
            raise CheckError(f"precharge condition: {err}") from None
    raise CheckError(f"no input value meets the precharge condition {condition!r}")


# small-signal capacitance

@dataclass
class Measurement:
    levels: dict      # net -> precharge level (V)
    caps: dict        # (net, level name) -> C (F)
    folder: Path
    wall_s: float
    cpu_s: float


def _check_names(spec_, subckt):
    nets = subckt.nets()
    ports = set(subckt.ports)
    for port in spec_.supplies + spec_.inputs:
        if port.lower() not in ports:
            raise CheckError(f"{spec_.name}: the netlist's subckt has no port {port}")
    for pair in spec_.pairs:
        for net in pair:
            if net.lower() not in nets:
                raise CheckError(f"{spec_.name}: net {net} is missing from the extracted netlist")
    for net in nets:
        if not bench.NET.match(net):
            raise CheckError(f"{spec_.name}: net {net!r} cannot be named in ngspice")
        if net.startswith(FREE):
            raise CheckError(f"{spec_.name}: net {net} clashes with the deck's prefix {FREE}")


def _instance_lines(subckt, rename, suffix):
    lines = []
    for dev in subckt.mos:
        params = " ".join(f"{k}={v:.9g}" for k, v in dev.params.items())
        nets = " ".join(rename(n) for n in (dev.d, dev.g, dev.s, dev.b))
        lines.append(f"{dev.name}{suffix} {nets} {dev.model} {params}")
    for element in subckt.passive:
        lines.append(f"{element.name}{suffix} {rename(element.a)} {rename(element.b)} {element.value:.9g}")
    return lines


def measured_nets(spec_):
    return [net.lower() for pair in spec_.pairs for net in pair]


def settings():
    """The ngspice settings every run states."""
    options = " ".join(f"{k}={v}" for k, v in OPTIONS.items())
    return f"ac at {FREQUENCY_HZ:g} Hz, one point; .options {options}"


def deck(spec_, subckt, vdd, header, measured):
    """One ngspice session: precharge levels from a free copy, then C of each measured net at 0 V and VDD."""
    supplies = {spec_.supplies[0].lower(): vdd, spec_.supplies[1].lower(): 0.0}
    inputs = {p.lower(): bit * vdd for p, bit in spec_.precharge.items()}
    signals = [n for n in subckt.nets() if n not in supplies]
    lines = [f"* capacitance check of {spec_.name}", f".include {header}", ""]

    # supplies
    for net, volts in supplies.items():
        lines.append(f"Vsupply_{net} {net} 0 {volts:.6g}")

    # free copy, inputs at their precharge values
    lines.append("")
    lines += _instance_lines(subckt, lambda n: n if n in supplies else FREE + n, "_free")
    for net, volts in inputs.items():
        lines.append(f"Vfree_{net} {FREE}{net} 0 {volts:.6g}")

    # held copy, every signal net on its own source
    lines.append("")
    lines += _instance_lines(subckt, lambda n: n, "")
    for net in signals:
        lines.append(f"Vhold_{net} {net} 0 dc 0 ac 0")

    # precharge levels
    lines += ["", ".options " + " ".join(f"{k}={v}" for k, v in OPTIONS.items()),
              ".control", "set numdgt=12", "op"]
    for net in signals:
        lines += [f"let level_{net} = v({FREE}{net})", f"print level_{net} >> levels.txt",
                  f"alter vhold_{net} dc = $&level_{net}"]

    # one net at a time at each level, the others held
    for net in measured:
        for level, volts in zip(LEVELS, (0.0, vdd)):
            lines += [f"alter vhold_{net} dc = {volts:.6g}", f"alter vhold_{net} acmag = 1",
                      f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                      f"let cap_{net}_{level} = -imag(i(vhold_{net})) / (2 * pi * {FREQUENCY_HZ:g})",
                      f"print cap_{net}_{level} >> caps.txt",
                      f"alter vhold_{net} acmag = 0", "setplot op1",
                      f"alter vhold_{net} dc = $&level_{net}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _printed(path, prefix):
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path.name} in {path.parent}")
    out = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(rf"\s*{prefix}_(\w+?)\s*=\s*(\S+)\s*", line)
        if m:
            out[m.group(1)] = number(m.group(2), f"{path.name}: ")
    return out


def simulate(folder, text):
    """Run ngspice in `folder` on one thread; wall and CPU seconds."""
    for stale in ("levels.txt", "caps.txt"):
        (folder / stale).unlink(missing_ok=True)
    try:
        return bench.simulate(folder, text, "checks.cir", outputs=())
    except bench.BenchError as err:
        raise CheckError(str(err)) from None


def measure(spec_, netlist, folder, vdd, header, nets=None):
    """C of every net of the pairs (or of `nets`) at 0 V and at VDD, with the precharge level of every net."""
    path = Path(netlist)
    if not path.is_file():
        raise CheckError(f"no such netlist {path}")
    if not Path(header).is_file():
        raise CheckError(f"no such header {header}")
    subckt = read_subckt(path.read_text(), spec_.name, str(path))
    _check_names(spec_, subckt)
    nets = [n.lower() for n in nets] if nets else measured_nets(spec_)
    for net in nets:
        if net not in subckt.nets():
            raise CheckError(f"{spec_.name}: net {net} is missing from the extracted netlist")
    folder = Path(folder)
    wall, cpu = simulate(folder, deck(spec_, subckt, vdd, Path(header).resolve(), nets))

    # read back every level and every C
    levels = _printed(folder / "levels.txt", "level")
    caps = {}
    printed = _printed(folder / "caps.txt", "cap")
    for net in nets:
        for level in LEVELS:
            key = f"{net}_{level}"
            if key not in printed:
                raise CheckError(f"ngspice printed no C of {net} at {level} in {folder}")
            caps[(net, level)] = printed[key]
    missing = [n for n in subckt.nets() if n not in levels and n not in (s.lower() for s in spec_.supplies)]
    if missing:
        raise CheckError(f"ngspice printed no precharge level of {', '.join(missing)}")
    return Measurement(levels, caps, folder, wall, cpu)


@dataclass
class Ratio:
    value: float
    pair: tuple
    level: str


def worst_ratio(pairs, caps):
    """The largest max(C)/min(C) over the pairs and levels; every C must be positive."""
    worst = None
    for pair in pairs:
        for level in LEVELS:
            try:
                values = coupling.pair_caps(pair, level, caps)
            except coupling.CouplingError as err:
                raise CheckError(str(err)) from None
            ratio = max(values) / min(values)
            if worst is None or ratio > worst.value:
                worst = Ratio(ratio, tuple(pair), level)
    if worst is None:
        raise CheckError("no pair to compare")
    return worst


# size classes

def _nm(value_m, what):
    nm = value_m * 1e9
    if abs(nm - round(nm)) > 1e-3:
        raise CheckError(f"{what} of {nm:.4f} nm is off the {GRID_NM} nm grid")
    return int(round(nm))


def schematic_sizes(devices_):
    """(kind, W nm, L nm, fingers) of every device of an Hdl21 module's device table."""
    return {name: (dev.kind, _nm(dev.w_um * 1e-6, f"{name} W"), _nm(dev.l_um * 1e-6, f"{name} L"), dev.nf)
            for name, dev in devices_.items()}


def extracted_sizes(subckt):
    out = {}
    for dev in subckt.mos:
        fingers = dev.params.get("ng", 1)
        if fingers != int(fingers) or fingers < 1:
            raise CheckError(f"{dev.name}: ng={fingers} is not a whole number of fingers")
        if dev.params.get("m", 1) != 1:
            raise CheckError(f"{dev.name}: m={dev.params['m']}; the cells use fingers, not multipliers")
        out[dev.name] = (dev.kind, _nm(dev.param("w"), f"{dev.name} W"), _nm(dev.param("l"), f"{dev.name} L"),
                         int(fingers))
    return out


def size_classes(schematic, extracted):
    """Distinct (W nm, L nm, fingers) per kind: schematic, extracted and both together."""
    out = {}
    for kind in ("pmos", "nmos"):
        drawn, built = ({size[1:] for size in side.values() if size[0] == kind} for side in (schematic, extracted))

        # A side without the kind would read 0 classes and pass the row, so it fails instead.
        for side, classes in (("schematic", drawn), ("extracted netlist", built)):
            if not classes:
                raise CheckError(f"the {side} holds no {kind.upper()}")
        out[kind] = (drawn, built, drawn | built)
    return out


# static sum

UNARY = {ast.USub: operator.neg, ast.UAdd: operator.pos}
BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _expression(text, names, where):
    """An arithmetic model expression, with the kit's parameters by name."""
    try:
        tree = ast.parse(text.strip().strip("'"), mode="eval")
    except SyntaxError:
        raise CheckError(f"{where}: cannot read {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise CheckError(f"{where}: {text!r} names {node.id}, which is not set")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](value(node.operand))
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            try:
                return BINARY[type(node.op)](value(node.left), value(node.right))
            except ZeroDivisionError:
                raise CheckError(f"{where}: {text!r} divides by zero") from None
        raise CheckError(f"{where}: {text!r} is not plain arithmetic")
    return value(tree)


def corner_parameters(process, text=None):
    """The .param values of section mos_<process> of the kit's cornerMOSlv.lib."""
    text = text if text is not None else kit_file(CORNER_LIB).read_text()
    m = re.search(rf"^\.lib\s+mos_{process}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if not m:
        raise CheckError(f"{CORNER_LIB} has no section mos_{process}")
    names = {}
    for line in m.group(1).splitlines():
        p = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if p:
            names[p.group(1).lower()] = _expression(p.group(2), names, f"{CORNER_LIB} mos_{process}")
    return names


def model_card(model, text=None):
    """Raw `name = value` pairs of one .model card of the kit's sg13g2_moslv_parm.lib."""
    text = text if text is not None else kit_file(PARAMETER_LIB).read_text()
    m = re.search(rf"^\.model\s+{model}\s+\S+(.*?)(?=^\s*(?:\.|\*)|\Z)", text, re.I | re.M | re.S)
    if not m:
        raise CheckError(f"{PARAMETER_LIB} has no model {model}")
    body = m.group(1).replace("\n+", " ")
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body)
    if not pairs:
        raise CheckError(f"{PARAMETER_LIB}: model {model} holds no parameter")
    return {k.lower(): v for k, v in pairs}


# PSP parameters that the zero-bias sum reads
NEEDED = ("swjuncap", "swjunasym", "toxo", "toxovo", "epsroxo", "lov", "lap", "wot", "dlq", "dwq",
          "lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw", "cfrw", "cgbovl",
          "cjorbot", "cjorsti", "cjorgat")


def model(kind, dev, corner_names, cards):
    """The PSP parameters of a device, with the corner's multipliers and its own pre_layout and ng."""
    names = dict(corner_names, pre_layout=dev.params.get("pre_layout", 1.0), ng=dev.params.get("ng", 1.0))
    card = cards[kind]
    values = {}
    for name in NEEDED:
        if name not in card:
            raise CheckError(f"{PARAMETER_LIB}: model {PSP_MODELS[kind]} has no {name}")
        values[name] = _expression(card[name], names, f"{PSP_MODELS[kind]} {name}")
    if values["swjuncap"] not in (2.0, 3.0):
        raise CheckError(f"{PSP_MODELS[kind]}: swjuncap={values['swjuncap']:g}; only 2 and 3 take AS and PS")
    if values["swjunasym"] != 0:
        raise CheckError(f"{PSP_MODELS[kind]}: swjunasym={values['swjunasym']:g}; drain junction "
                         "parameters differ from the source's")
    return values


@dataclass
class Geometry:
    fingers: float
    we: float         # effective width per finger
    wecv: float
    lecv: float
    wcv: float
    lcv: float


def geometry(dev, m):
    """PSP's effective widths and lengths of one finger."""
    fingers = dev.params.get("ng", 1.0)
    w, l = dev.param("w") / fingers, dev.param("l")
    dl = m["lvaro"] * (1 + m["lvarl"] * 1e-6 / l) * (1 + m["lvarw"] * 1e-6 / w)
    dw = m["wvaro"] * (1 + m["wvarl"] * 1e-6 / l) * (1 + m["wvarw"] * 1e-6 / w)
    return Geometry(fingers, w + dw - 2 * m["wot"], w + dw - 2 * m["wot"] + m["dwq"],
                    l + dl - 2 * m["lap"] + m["dlq"], w + dw + m["dwq"], l + dl + m["dlq"])


@dataclass
class Term:
    what: str
    device: str
    farads: float


def static_terms(subckt, net, process, corner_text=None, parameter_text=None):
    """Zero-bias sum of one net: wiring, junctions, gate edges and gates, term by term."""
    net = net.lower()
    if net not in subckt.nets():
        raise CheckError(f"net {net} is missing from the extracted netlist")
    terms = []
    corner_names = corner_parameters(process, corner_text)
    parameter_text = parameter_text if parameter_text is not None else kit_file(PARAMETER_LIB).read_text()
    cards = {kind: model_card(name, parameter_text) for kind, name in PSP_MODELS.items()}

    # wiring, coupling counted whole
    for element in subckt.passive:
        if element.kind == "C" and net in (element.a, element.b) and element.a != element.b:
            terms.append(Term("wiring", element.name, element.value))

    for dev in subckt.mos:
        if net not in (dev.d, dev.s, dev.g):
            continue
        m = model(dev.kind, dev, corner_names, cards)
        g = geometry(dev, m)
        eps = EPSILON_0 * m["epsroxo"]
        overlap = eps * g.wecv * m["lov"] / m["toxovo"]
        fringe = m["cfrw"] * g.wcv / 1e-6
        jwcorr = 1.0 if m["swjuncap"] == 3 else 0.0

        # Overlap and fringe join the gate to each of source and drain; a pair on one net adds nothing.
        edges = {side: 0.0 if getattr(dev, side) == dev.g else overlap + fringe for side in "ds"}

        # source and drain junctions, PSP's split of AS and PS at swjuncap 2 or 3
        for side, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            if getattr(dev, side) != net:
                continue
            bottom = m["cjorbot"] * dev.param(area) / g.fingers
            sti = m["cjorsti"] * max(dev.param(perimeter) / g.fingers - jwcorr * g.we, 0.0)
            terms.append(Term(f"junction {side}", dev.name, g.fingers * (bottom + sti)))
            terms.append(Term(f"gate edge {side}", dev.name, g.fingers * (m["cjorgat"] * g.we + edges[side])))

        # gate: oxide over the channel, overlaps and fringes, gate to bulk overlap
        if dev.g == net:
            oxide = eps * g.wecv * g.lecv / m["toxo"]
            terms.append(Term("gate", dev.name,
                              g.fingers * (oxide + sum(edges.values()) + m["cgbovl"] * g.lcv / 1e-6)))
    if not terms:
        raise CheckError(f"net {net} has no capacitance in the netlist")
    return terms


# reports

def capacitance_report(spec_, result):
    ratio = worst_ratio(spec_.pairs, result.caps)
    lines = [f"cap_ratio = {ratio.value:.6f}",
             f"  cap_ratio: {ratio.pair[0]}/{ratio.pair[1]} at {ratio.level}"]
    for pair in spec_.pairs:
        for level in LEVELS:
            values = [result.caps[(n.lower(), level)] for n in pair]
            lines.append(f"ratio_{pair[0].lower()}_{level} = {max(values) / min(values):.6f}")
    for pair in spec_.pairs:
        for net in pair:
            for level in LEVELS:
                lines.append(f"c_{net.lower()}_{level}_ff = {result.caps[(net.lower(), level)] * 1e15:.5f}")
    levels = ", ".join(f"{n} {v:.4f}" for n, v in result.levels.items())
    lines.append(f"  precharge levels (V): {levels}")
    return lines


def size_report(schematic, extracted):
    lines = []
    for kind, (drawn, built, both) in size_classes(schematic, extracted).items():
        lines += [f"{kind}_sizes = {len(both)}", f"{kind}_sizes_schematic = {len(drawn)}",
                  f"{kind}_sizes_extracted = {len(built)}"]
        classes = "; ".join(f"W {w} nm L {l} nm {n} finger(s)" for w, l, n in sorted(both))
        lines.append(f"  {kind}_sizes: {classes}")
    return lines


def run(name, folder, vdd, header, netlist):
    """Every figure of the layout bench of one cell, as printed lines."""
    spec_ = spec(name)
    cell = load_cell(name)
    try:
        images = coupling.mirror_map(getattr(cell, "MIRROR", None))
        inputs = coupling.input_pairs(spec_.inputs)
    except coupling.CouplingError as err:
        raise CheckError(f"{name}: {err}") from None
    print(f"checks: {name}: small-signal C by ngspice, {settings()}", flush=True)
    rails = [net.lower() for pair in inputs for net in pair]
    result = measure(spec_, netlist, folder, vdd, header, measured_nets(spec_) + rails)
    lines = capacitance_report(spec_, result)

    print(f"checks: {name}: size classes of the schematic and {netlist}", flush=True)
    try:
        schematic = schematic_sizes(devices(cell))
    except (TypeError, ValueError) as err:
        raise CheckError(f"{name}: schematic devices: {err}") from None
    subckt = read_subckt(Path(netlist).read_text(), name, str(netlist))
    lines += size_report(schematic, extracted_sizes(subckt))

    print(f"checks: {name}: coupling against the cell file's MIRROR, and C of the input pairs", flush=True)
    try:
        lines += coupling.mirror_lines(coupling.mirror_coupling(subckt, images))
        lines += coupling.input_pair_lines(inputs, result.caps)
    except coupling.CouplingError as err:
        raise CheckError(f"{name}: {err}") from None
    lines.append(f"checks: ngspice took {result.wall_s:.1f} s wall and {result.cpu_s:.1f} s CPU")
    return lines


def static_lines(name, net, process, folder, vdd, header, netlist):
    """The static sum of one net beside ngspice's C at 0 V and at VDD."""
    spec_ = spec(name)
    print(f"checks: {name}: static sum of {net} at process {process}; ngspice {settings()}", flush=True)
    subckt = read_subckt(Path(netlist).read_text(), name, str(netlist))
    terms = static_terms(subckt, net, process)
    total = sum(t.farads for t in terms)
    lines = [f"  {t.what:12} {t.device:8} {t.farads * 1e15:.4f} fF" for t in terms]
    lines.append(f"static_{net.lower()}_ff = {total * 1e15:.5f}")
    result = measure(spec_, netlist, folder, vdd, header, [net])
    for level in LEVELS:
        c = result.caps[(net.lower(), level)]
        lines.append(f"c_{net.lower()}_{level}_ff = {c * 1e15:.5f}")
        lines.append(f"static_over_{level}_pct = {100 * (total - c) / c:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uf.checks",
                                     description="Layout bench of one cell: cap_ratio and size classes.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run outside signoff at this corner, on build/extracted/CELL.spice")
    parser.add_argument("--static", metavar="NET", help="print the static sum of NET beside ngspice's C")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            where = bench.outside_signoff(args.cell, args.corner, ROOT / "build" / "checks" / args.cell / args.corner)
            process = bench.corner(args.corner)["process"]
        else:
            where = bench.from_signoff()
            process = os.environ.get("SIGNOFF_PROCESS")
        print(f"checks: {args.cell} in {where[0]}", flush=True)
        if args.static:
            if not process:
                raise CheckError("no process corner: SIGNOFF_PROCESS unset")
            lines = static_lines(args.cell, args.static, process, *where)
        else:
            lines = run(args.cell, *where)
    except (CheckError, bench.BenchError) as err:
        print(f"uf.checks: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
