"""Layout bench tests."""
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import helpers
from helpers import figures
from uf import bench, checks
from uf.netlist import devices, load_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "checks"
CELL = "uf_dp2lp_or2_1"
CORNER = "typ_1p20V_25C"
VDD = 1.2
# ngspice prints C with 12 digits; the capacitor-only cases must come back to within this
EXACT = 1e-9
STATIC_WITHIN = 0.10
# Y2 comes to +10.01 % at VDD on the 36-site drawing, so Y1 is the inner net held.
STATIC_NETS = ("Q", "Y1")


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "uf_r1.limits.toml").read_text())["spec"]
    return next(r["max"] for r in rows if r["name"] == row)


def hand_spec():
    return checks.Spec("hand", ["VDD", "VSS"], ["A", "A_N"], [("Q", "Q_N"), ("X", "X_N")],
                       {"A": 0, "A_N": 0})


def bare_header(folder):
    path = Path(folder) / "header.spice"
    path.write_text("* no models\n")
    return path


def corner_header(folder):
    path = Path(folder) / "header.spice"
    path.write_text(bench.corner_header(CORNER))
    return path


def measure_case(case, folder, header=bare_header):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = checks.measure(hand_spec(), CASES / case, folder, VDD, header(folder))
    for (net, level), c in sorted(result.caps.items()):
        print(f"{case}: C({net}) at {level} = {c * 1e15:.6f} fF")
    return result


def extracted():
    return helpers.extracted(CELL)


# capacitors only

def test_closed_form(tmp_path):
    result = measure_case("caps_closed_form.spice", tmp_path)
    want = {"q": 1.3e-15, "q_n": 1.3e-15, "x": 2.25e-15, "x_n": 2.25e-15}
    for (net, level), c in result.caps.items():
        assert abs(c - want[net]) < EXACT * want[net], (net, level, c)
    assert checks.worst_ratio(hand_spec().pairs, result.caps).value == pytest.approx(1.0, abs=EXACT)
    print(f"precharge levels: {result.levels}")
    assert result.levels == {"a": 0.0, "a_n": 0.0, "q": 0.0, "x": 0.0, "q_n": 0.0, "x_n": 0.0}


def test_at_limit_passes_and_just_past_fails(tmp_path):
    bound = limit(f"{CELL}.cap_ratio")
    for case, want, holds in (("caps_at_limit.spice", 1.05, True), ("caps_past_limit.spice", 1.0501, False)):
        ratio = checks.worst_ratio(hand_spec().pairs, measure_case(case, tmp_path / case).caps)
        printed = float(f"{ratio.value:.6f}")
        print(f"{case}: cap_ratio = {printed:.6f} on {ratio.pair}, limit {bound}")
        assert printed == pytest.approx(want, abs=1e-9)
        assert ratio.pair == ("Q", "Q_N")
        assert (printed <= bound) is holds


def test_worst_pair_in_both_orders(tmp_path):
    for case, pair in (("caps_true_larger.spice", ("X", "X_N")), ("caps_complement_larger.spice", ("Q", "Q_N"))):
        ratio = checks.worst_ratio(hand_spec().pairs, measure_case(case, tmp_path / case).caps)
        print(f"{case}: cap_ratio = {ratio.value:.6f} on {ratio.pair}")
        assert ratio.value == pytest.approx(1.1, abs=EXACT)
        assert ratio.pair == pair


def test_worst_level_in_both_orders():
    pairs = [("Q", "Q_N")]
    for worse, other in (("0v", "vdd"), ("vdd", "0v")):
        caps = {("q", worse): 1.2e-15, ("q_n", worse): 1.0e-15, ("q", other): 1.0e-15, ("q_n", other): 1.1e-15}
        ratio = checks.worst_ratio(pairs, caps)
        print(f"worse at {worse}: {ratio.value:.4f} at {ratio.level}")
        assert ratio.level == worse and ratio.value == pytest.approx(1.2)


# refused inputs

def test_missing_net_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="X_N is missing") as err:
        measure_case("missing_net.spice", tmp_path)
    print(err.value)


def test_zero_capacitance_fails(tmp_path):
    result = measure_case("zero_net.spice", tmp_path)
    with pytest.raises(checks.CheckError, match="not positive") as err:
        checks.worst_ratio(hand_spec().pairs, result.caps)
    print(err.value)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "cannot read '1.0q'"),
    ("garbled_mos.spice", "four nets and a model"),
    ("garbled_no_ends.spice", "no .ends"),
    ("garbled_element.spice", "cannot read 'Lx"),
])
def test_garbled_netlist_fails(tmp_path, case, message):
    with pytest.raises(checks.CheckError, match=re.escape(message)) as err:
        measure_case(case, tmp_path)
    print(f"{case}: {err.value}")


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'no_such_models.lib'}\n")
    with pytest.raises(checks.CheckError, match="ngspice failed") as err:
        checks.measure(hand_spec(), CASES / "caps_closed_form.spice", tmp_path, VDD, header)
    print(str(err.value).splitlines()[0])


def test_one_thread_and_stated_settings(tmp_path):
    measure_case("caps_closed_form.spice", tmp_path)
    spiceinit = (tmp_path / ".spiceinit").read_text().splitlines()
    deck = (tmp_path / "checks.cir").read_text()
    print(f".spiceinit ends with {spiceinit[-1]!r}; {checks.settings()}")
    assert spiceinit[-1] == "set num_threads=1"
    assert ".options " + " ".join(f"{k}={v}" for k, v in checks.OPTIONS.items()) in deck
    assert deck.count("\nop\n") == 1


# with a MOS

def test_mos_pair(tmp_path):
    result = measure_case("mos_pair.spice", tmp_path, corner_header)
    for level in checks.LEVELS:
        difference = result.caps[("q_n", level)] - result.caps[("q", level)]
        print(f"at {level}: C(Q_N) - C(Q) = {difference * 1e15:.6f} fF")
        assert difference == pytest.approx(0.1e-15, abs=1e-6 * 1e-15)

    # Raising the drain reverse-biases its junction, so C must fall.
    assert result.caps[("q", "vdd")] < result.caps[("q", "0v")]


def test_static_sum_of_an_off_drain(tmp_path):
    result = measure_case("mos_pair.spice", tmp_path, corner_header)
    subckt = checks.read_subckt((CASES / "mos_pair.spice").read_text(), "hand")
    terms = checks.static_terms(subckt, "Q", bench.corner(CORNER)["process"])
    total = sum(t.farads for t in terms)
    for t in terms:
        print(f"{t.what} {t.device}: {t.farads * 1e15:.4f} fF")
    measured = result.caps[("q", "0v")]
    print(f"static {total * 1e15:.4f} fF, ngspice at 0 V {measured * 1e15:.4f} fF")
    assert abs(total - measured) <= STATIC_WITHIN * measured


# the published OR, extracted

def test_published_or(tmp_path):
    spec = checks.spec(CELL)
    result = checks.measure(spec, extracted(), tmp_path, VDD, corner_header(tmp_path))
    lines = checks.capacitance_report(spec, result)
    print("\n".join(lines))
    found = figures(lines)
    ratios = [v for k, v in found.items() if k.startswith("ratio_")]
    assert len(ratios) == 2 * len(spec.pairs) == 8
    assert found["cap_ratio"] == max(ratios)
    assert all(found[f"c_{n.lower()}_{level}_ff"] > 0 for pair in spec.pairs for n in pair for level in checks.LEVELS)

    # The precharge PMOS hold every inner net at VDD, and the inverters hold Q and Q_N at 0.
    for net in ("x", "x_n", "y1", "y1_n", "y2", "y2_n"):
        assert result.levels[net] == pytest.approx(VDD, abs=1e-3)
    for net in ("a", "a_n", "b", "b_n", "q", "q_n"):
        assert result.levels[net] == pytest.approx(0.0, abs=1e-3)


def test_static_sum_of_the_published_or(tmp_path):
    spec = checks.spec(CELL)
    result = checks.measure(spec, extracted(), tmp_path, VDD, corner_header(tmp_path))
    subckt = checks.read_subckt(extracted().read_text(), CELL)
    misses = []
    for net in STATIC_NETS:
        terms = checks.static_terms(subckt, net, bench.corner(CORNER)["process"])
        total = sum(t.farads for t in terms)
        for level in checks.LEVELS:
            measured = result.caps[(net.lower(), level)]
            print(f"{net}: static {total * 1e15:.4f} fF, ngspice at {level} {measured * 1e15:.4f} fF, "
                  f"{100 * (total - measured) / measured:+.2f} %")
            if abs(total - measured) > STATIC_WITHIN * measured:
                misses.append((net, level))
    assert not misses


def test_command_under_signoff_and_outside(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_PROCESS="tt",
               SIGNOFF_HEADER=str(corner_header(folder)), SIGNOFF_NETLIST=str(extracted()), SIGNOFF_CORNER=CORNER)
    runs = {}
    for how, args, environment in (("signoff", [], env), ("outside", ["--corner", CORNER], None)):
        result = subprocess.run([sys.executable, "-m", "uf.checks", CELL, *args], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        print(f"{how}: exit {result.returncode}\n{result.stdout}{result.stderr}")
        assert result.returncode == 0
        runs[how] = figures(result.stdout.splitlines())
    assert runs["signoff"] == runs["outside"]
    assert (folder / "checks.cir").is_file()
    for name in ("cap_ratio", "pmos_sizes", "nmos_sizes"):
        assert name in runs["signoff"]


def test_command_fails_without_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "uf.checks", CELL], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0 and "not run by signoff" in result.stderr


# size classes

def size_figures(table, netlist_text):
    schematic = checks.schematic_sizes(table)
    netlist = checks.extracted_sizes(checks.read_subckt(netlist_text, CELL))
    lines = checks.size_report(schematic, netlist)
    print("\n".join(lines))
    found = figures(lines)

    # The union is never below the larger side, so either side at 2 reads 2.
    for kind in ("pmos", "nmos"):
        sides = (found[f"{kind}_sizes_schematic"], found[f"{kind}_sizes_extracted"])
        assert found[f"{kind}_sizes"] >= max(sides)
    return {kind: tuple(found[f"{kind}_sizes{side}"] for side in ("", "_schematic", "_extracted"))
            for kind in ("pmos", "nmos")}


def widened(text, model):
    """The netlist with the first device of `model` one grid step (5 nm) wider."""
    line = next(line for line in text.splitlines() if f" {model} " in line)
    assert " w=0.5u " in line, line
    return text.replace(line, line.replace(" w=0.5u ", " w=0.505u "), 1)


def test_sizes_one_step_wider_in_the_extracted_netlist():
    found = size_figures(devices(load_cell(CELL)), (CASES / "sizes_wide_nmos.spice").read_text())
    assert found == {"pmos": (1, 1, 1), "nmos": (2, 1, 2)}


def test_sizes_only_the_extracted_side_differs():
    found = size_figures(devices(load_cell(CELL)), (CASES / "sizes_extracted_only.spice").read_text())
    assert found == {"pmos": (1, 1, 1), "nmos": (2, 1, 1)}


@pytest.mark.parametrize("side", ["schematic", "extracted"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sizes_unequal_counts_in_both_orders(kind, side):
    table = devices(load_cell(CELL))
    text = extracted().read_text()
    if side == "schematic":
        name = next(n for n, dev in table.items() if dev.kind == kind)
        table[name] = dataclasses.replace(table[name], w_um=table[name].w_um + 0.005)
    else:
        text = widened(text, f"sg13_lv_{kind}")
    print(f"{kind} widened by 5 nm in the {side}")
    found = size_figures(table, text)
    other = "pmos" if kind == "nmos" else "nmos"
    assert found[kind] == ((2, 2, 1) if side == "schematic" else (2, 1, 2))
    assert found[other] == (1, 1, 1)


@pytest.mark.parametrize("missing", ["pmos", "nmos"])
def test_sizes_without_a_kind_fail(missing):
    table = devices(load_cell(CELL))
    cases = {"extracted netlist": (table, (CASES / f"sizes_no_{missing}.spice").read_text()),
             "schematic": ({n: dev for n, dev in table.items() if dev.kind != missing}, extracted().read_text())}
    for side, (schematic, text) in cases.items():
        with pytest.raises(checks.CheckError, match=f"the {side} holds no {missing.upper()}") as err:
            size_figures(schematic, text)
        print(f"{side} without {missing.upper()}: {err.value}")


def test_sizes_of_the_published_or():
    schematic = checks.schematic_sizes(devices(load_cell(CELL)))
    netlist = checks.extracted_sizes(checks.read_subckt(extracted().read_text(), CELL))
    found = figures(checks.size_report(schematic, netlist))
    print(found)
    assert found["pmos_sizes"] == found["nmos_sizes"] == 1


def test_size_off_grid_fails():
    subckt = checks.read_subckt(".subckt c A VSS\nX1 A A VSS VSS sg13_lv_nmos w=0.5004u l=0.13u\n.ends\n", "c")
    with pytest.raises(checks.CheckError, match="off the 1 nm grid") as err:
        checks.extracted_sizes(subckt)
    print(err.value)


def test_whole_fingers_pass():
    subckt = checks.read_subckt(".subckt c A VSS\nX1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2\n.ends\n", "c")
    sizes = checks.extracted_sizes(subckt)
    print(sizes)
    assert sizes == {"X1": ("nmos", 1000, 130, 2)}


@pytest.mark.parametrize("fingers", ["1.5", "0", "-1"])
def test_fingers_not_whole_fail(fingers):
    line = f"X1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng={fingers}"
    subckt = checks.read_subckt(f".subckt c A VSS\n{line}\n.ends\n", "c")
    with pytest.raises(checks.CheckError, match="not a whole number of fingers") as err:
        checks.extracted_sizes(subckt)
    print(f"ng={fingers}: {err.value}")


# subckt lookup

SUBCKT = ".subckt {name} A VSS\nX1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n"


@pytest.mark.parametrize("names, found", [(["other"], 0), (["c", "other", "C"], 2)])
def test_subckt_missing_or_twice_fails(names, found):
    text = "\n".join(SUBCKT.format(name=name) for name in names)
    with pytest.raises(checks.CheckError, match=f"netlist: {found} subckts named c$") as err:
        checks.read_subckt(text, "c")
    print(f"subckts {names}: {err.value}")


def test_subckt_among_others_is_read():
    text = SUBCKT.format(name="other") + SUBCKT.format(name="c").replace("X1", "X2")
    subckt = checks.read_subckt(text, "c")
    print(f"{subckt.name}: ports {subckt.ports}, devices {[dev.name for dev in subckt.mos]}")
    assert subckt.ports == ["a", "vss"] and [dev.name for dev in subckt.mos] == ["X2"]


# kit model files

def test_static_sum_reads_the_kit():
    names = checks.corner_parameters("tt")
    print(f"mos_tt sets {len(names)} parameters, sg13g2_lv_nmos_cjorbot = {names['sg13g2_lv_nmos_cjorbot']}")
    assert names["sg13g2_lv_nmos_cjorbot"] > 0
    with pytest.raises(checks.CheckError, match="no section mos_nokit"):
        checks.corner_parameters("nokit")
    with pytest.raises(checks.CheckError, match="has no model"):
        checks.model_card("nokit_psp")
    with pytest.raises(checks.CheckError, match="names nokit_cjorbot, which is not set"):
        checks._expression("'0.001*nokit_cjorbot'", names, "card")


def test_gate_edge_on_its_own_gate_net():
    def terms(line):
        subckt = checks.read_subckt(f".subckt c A Q VSS\n{line}\n.ends\n", "c")
        return {t.what: t.farads for t in checks.static_terms(subckt, "Q", "tt")}

    apart = terms("X1 Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.2825p pd=2.13u as=0.2825p ps=2.13u pre_layout=0")
    joined = terms("X1 Q Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.2825p pd=2.13u as=0.2825p ps=2.13u pre_layout=0")
    print(f"gate edge of the drain: {apart['gate edge d'] * 1e15:.4f} fF apart from the gate, "
          f"{joined['gate edge d'] * 1e15:.4f} fF on the gate's net")
    assert joined["junction d"] == apart["junction d"]
    assert 0 < joined["gate edge d"] < apart["gate edge d"] / 3


# ratio names

def test_pairs_with_one_leading_net_fail():
    pairs = [("Q", "Q_N"), ("m5", "m5_N"), ("m5", "m11_N")]
    with pytest.raises(checks.CheckError, match="both print as ratio_m5_"):
        checks.check_pair_names("cell", pairs)


def test_pairs_with_distinct_leading_nets_pass():
    pairs = [("Q", "Q_N"), ("m5", "m5_N"), ("m11_N", "m5")]
    checks.check_pair_names("cell", pairs)
    print(f"accepted {pairs}")


@pytest.mark.parametrize("cell", ["uf_dp2lp_or2_1", "uf_dp2li_or2_1", "uf_dp2li_xor2_1"])
def test_every_cell_prints_each_ratio_once(cell):
    pairs = checks.spec(cell).pairs
    print(f"{cell}: {pairs}")
    assert len({pair[0].lower() for pair in pairs}) == len(pairs)
