"""LEF abstract tests."""
import re

import klayout.db as db
import pytest

from tech import template as T
from tech.rules import layers
from uf.lef import LefError, abstract, build as build_lef
from uf.layout import build as build_gds
from uf.netlist import load_cell

CELL = "uf_dp2lp_or2_1"
DIRECTIONS = {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT",
              "Q": "OUTPUT", "Q_N": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


@pytest.fixture(scope="module")
def cellmod():
    return load_cell(CELL)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_gds(CELL, out=tmp_path_factory.mktemp("gds") / f"{CELL}.gds")


@pytest.fixture(scope="module")
def lef(gds, cellmod):
    return abstract(gds, CELL, set(cellmod.FUNCTIONS))


@pytest.fixture(scope="module")
def layout(gds):
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def shapes(layout, name):
    return db.Region(layout.cell(CELL).begin_shapes_rec(layout.find_layer(*layers()[name])))


def rects(block, dbu):
    """The RECTs of a LEF block as a Region in database units."""
    out = db.Region()
    for values in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", block):
        out.insert(db.Box(*(round(float(v) / dbu) for v in values)))
    return out


def pins(lef):
    """PIN name -> its text, up to END name."""
    return dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", lef, re.S | re.M))


# check the abstract against the GDS it was read from
def test_size_is_boundary(lef, layout):
    box = shapes(layout, T.BOUNDARY).bbox()
    w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups())
    assert (w, h) == pytest.approx((box.width() * layout.dbu, box.height() * layout.dbu))


def test_pin_rects_lie_on_metal1_and_cover_the_labelled_pin(lef, layout):
    m1 = shapes(layout, "Metal1")
    pin_shapes = shapes(layout, "Metal1.pin")
    labels = db.Texts(layout.cell(CELL).begin_shapes_rec(layout.find_layer(*layers()["Metal1.text"])))
    found = pins(lef)
    assert set(found) == {t.string for t in labels.each()}
    for label in labels.each():
        port = rects(found[label.string], layout.dbu)
        assert (port - m1).is_empty(), label.string
        labelled = pin_shapes.interacting(db.Region(db.Box(label.bbox()).enlarged(1)))
        assert not labelled.is_empty(), label.string
        assert (labelled - port).is_empty(), label.string


def test_every_port_has_a_pin_with_its_direction(lef, cellmod):
    found = pins(lef)
    assert set(cellmod.PORTS) == set(found) == set(DIRECTIONS)
    for name, block in found.items():
        assert f"DIRECTION {DIRECTIONS[name]} ;" in block, name
        assert f"USE {USES.get(name, 'SIGNAL')} ;" in block, name


def test_gds_without_labels_fails(gds, tmp_path, cellmod):
    ly = db.Layout()
    ly.read(str(gds))
    ly.cell(CELL).shapes(ly.find_layer(*layers()["Metal1.text"])).clear()
    bare = tmp_path / "bare.gds"
    ly.write(str(bare))
    with pytest.raises(LefError, match="no labelled pins"):
        abstract(bare, CELL, set(cellmod.FUNCTIONS))


def test_missing_gds_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    with pytest.raises(LefError, match=re.escape(str(missing))):
        build_lef(CELL, gds=missing, out=tmp_path / f"{CELL}.lef")
    assert not (tmp_path / f"{CELL}.lef").exists()


def test_garbled_gds_fails(tmp_path, cellmod):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream")
    with pytest.raises(LefError, match="not a readable GDS"):
        abstract(garbled, CELL, set(cellmod.FUNCTIONS))
