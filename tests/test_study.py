"""Study tables."""
import re

import pytest

from tech.rules import kit_file
from uf import bench, study
from uf.netlist import ROOT

CASES = ROOT / "tests" / "cases" / "study"
KEYS = [key for _, column, _ in study.COLUMNS for key in (column if isinstance(column, tuple) else (column,))]


def test_transistor_counts():
    counts = study.transistors((CASES / "cells.spice").read_text())
    print(counts)
    assert counts == {"two_lines": 3, "continued": 1, "no_device": 0}


def test_kit_inverter_against_a_hand_calculation():
    # sg13g2_inv_1: 1.44 by 3.78 um in the kit's LEF, one NMOS and one PMOS
    count = study.transistors(kit_file(bench.KIT_CELLS).read_text())["sg13g2_inv_1"]
    area = study.area_um2("sg13g2_inv_1")
    print(f"sg13g2_inv_1: {area:.4f} um2, {count} transistors")
    assert count == 2
    assert area / count == pytest.approx(1.44 * 3.78 / 2, rel=1e-9)


@pytest.mark.parametrize("values, expected", [([3.0], 3.0), ([4.0, 1.0, 2.0], 2.0), ([4.0, 1.0, 3.0, 2.0], 2.5),
                                              ([1.0, 4.0, 2.0, 3.0], 2.5)])
def test_median(values, expected):
    assert study.median(values) == expected


def test_median_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.median([])


def test_area_table_names_every_cell():
    lines = study.area_table()
    print("\n".join(lines))
    names = [re.split(r"\s*\|\s*", line)[1] for line in lines[2:]]
    assert names[:-1] == list(study.CELLS)
    assert names[-1].startswith("kit sg13g2_stdcell, median of ")


@pytest.mark.parametrize("value", [1e-6, -1e-6, 0.5846, 239.2935, 197.44])
def test_every_column_keeps_four_digits(value):
    found = {key: value for key in KEYS}
    for heading, key, fmt in study.COLUMNS:
        text = study.entry(found, key, fmt)
        print(f"{heading}: {value!r} reads {text}")
        for part in text.split(" to "):
            assert float(part) == pytest.approx(value, rel=5.01e-4), heading


def test_missing_figure_reads_not_available():
    found = {key: 1.0 for key in KEYS if key != "vmax_inner_v"}
    assert study.entry(found, ("vmin_inner_v", "vmax_inner_v"), "{:.4g} to {:.4g}") == "n/a"
    assert study.entry(found, "ned_pct", "{:.4g}") == "1"


# layout bench table

def fake_layout_runs(root, drop=None):
    for cell in study.CELLS:
        if cell.startswith("sg13g2_"):
            continue
        for corner in [row["name"] for row in bench.corners()]:
            folder = root / f"layout_{cell}" / corner
            folder.mkdir(parents=True)
            lines = ["checks: fake", "cap_ratio = 1.000632", "  cap_ratio: Q/Q_N at 0v",
                     "coupling_mirror_ff = 0.04188", "input_pair_diff_ff = 0.09693"]
            if drop:
                lines = [line for line in lines if not line.startswith(drop)]
            (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_layout_table_reads_every_dual_rail_cell(tmp_path):
    fake_layout_runs(tmp_path)
    lines = study.layout_table(tmp_path)
    print("\n".join(lines))
    dual = [cell for cell in study.CELLS if not cell.startswith("sg13g2_")]
    assert len(lines) == 2 + 3 * len(dual)
    assert lines[2].split(" | ")[2:] == ["1.0006", "0.0419", "0.0969 |"]


def test_layout_table_without_a_run_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no run log"):
        study.layout_table(tmp_path)


def test_layout_table_without_cap_ratio_fails(tmp_path):
    fake_layout_runs(tmp_path, drop="cap_ratio")
    with pytest.raises(study.StudyError, match="no cap_ratio line"):
        study.layout_table(tmp_path)
