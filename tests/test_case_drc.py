"""Kit DRC of the stick cases."""
import dataclasses
import json
import subprocess
import tomllib

import pytest

from uf.layout import draw
from uf.lef import abstract
from uf.netlist import ROOT, devices, load_cell
from uf.stick import parse

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "uf_cases.toml"
OUT = ROOT / "build" / "cases"
REPORT = ROOT / "build" / "signoff" / "uf_cases" / "report.json"

# the cases that draw with the published OR's devices
PUBLISHED = ["bridge", "bus", "gate_slots_n", "gate_slots_p", "inverter", "jog", "lane_gives_way",
             "no_p1", "rail_bar", "series", "series_left_out", "stub_gives_way", "two_lanes", "via_pad_fill"]
# the cases that draw with three NMOS in series, gates A, B and C
STACK = ["series_three_slots"]


def series_stack(devs):
    """Three NMOS of N5's size in series from VSS to Y, with gates A, B and C."""
    size = devs["N5"]
    return {"N1": dataclasses.replace(size, d="m1", g="A", s="VSS"),
            "N2": dataclasses.replace(size, d="m2", g="B", s="m1"),
            "N3": dataclasses.replace(size, d="Y", g="C", s="m2")}


@pytest.fixture(scope="module")
def drawn():
    """Write each case's GDS and LEF under build/cases as cell c_<case>."""
    devs = devices(load_cell("uf_dp2lp_or2_1"))
    stack = series_stack(devs)
    OUT.mkdir(parents=True, exist_ok=True)
    names = []
    for case, dv, known in [(c, devs, None) for c in PUBLISHED] + [(c, stack, set(stack)) for c in STACK]:
        name = f"c_{case}"
        print(f"drawing layout_{case}.stick as {name}")
        drawing = draw(parse(CASES / f"layout_{case}.stick", devices=known), dv, name=name)
        gds = OUT / f"{name}.gds"
        drawing.layout.write(str(gds))
        outputs = sorted({d.d for d in dv.values()} & {"Q", "Q_N", "X", "Y"})
        (OUT / f"{name}.lef").write_text(abstract(gds, name, outputs))
        names.append(name)
    return names


def test_config_lists_every_drawn_case(drawn):
    with open(CONFIG, "rb") as f:
        assert tomllib.load(f)["library"]["cells"] == sorted(drawn)


def test_every_drawn_case_passes_the_kit_drc(drawn):
    REPORT.unlink(missing_ok=True)
    print("signoff run tests/cases/uf_cases.toml --only drc")
    done = subprocess.run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "drc", "-v"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL")
    drc = json.loads(REPORT.read_text())["checks"]["drc"]
    items = {item["name"]: item["status"] for item in drc["items"]}
    assert items == {name: "pass" for name in drawn}
