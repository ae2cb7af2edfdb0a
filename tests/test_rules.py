"""Kit rule and layer tests."""
import json
import re

import pytest

from tech.rules import KIT, RULE_TABLE, KitError, Layers, Rules, kit_file, layers, rules


def test_known_rule_reads_from_json():
    table = json.loads(kit_file(RULE_TABLE).read_text())["drc_rules"]
    assert rules()["Cnt.f"] == table["Cnt_f"]


def test_missing_rule_names_rule_and_file():
    with pytest.raises(KitError, match=r"Zz\.q.*sg13g2_tech_default\.json"):
        rules()["Zz.q"]


def test_rule_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"Cnt_f": "0.11", "Gat_a": True}}))
    table = Rules(path=path)
    for name in ("Cnt.f", "Gat.a"):
        with pytest.raises(KitError, match=name.replace(".", r"\.")):
            table[name]


def test_pdk_root_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"{KIT}.*{re.escape(str(tmp_path))}"):
        Rules()
    with pytest.raises(KitError, match=KIT):
        Layers()


def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        Rules("nokit")
    with pytest.raises(KitError, match="nokit"):
        Layers("nokit")


def test_rule_table_not_json_fails(tmp_path):
    path = tmp_path / "sg13g2_tech_default.json"
    path.write_text(kit_file(RULE_TABLE).read_text()[:200])
    with pytest.raises(KitError, match=re.escape(str(path))):
        Rules(path=path)


def test_rule_table_without_drc_rules_fails(tmp_path):
    table = json.loads(kit_file(RULE_TABLE).read_text())
    del table["drc_rules"]
    path = tmp_path / "sg13g2_tech_default.json"
    path.write_text(json.dumps(table))
    with pytest.raises(KitError, match="drc_rules"):
        Rules(path=path)


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(KitError, match="absent.json"):
        Rules(path=tmp_path / "absent.json")


def test_missing_layer_fails():
    with pytest.raises(KitError, match="NoSuchLayer"):
        layers()["NoSuchLayer"]


def test_layer_map_without_layers_fails(tmp_path):
    path = tmp_path / "sg13g2.lyp"
    path.write_text("<layer-properties></layer-properties>\n")
    with pytest.raises(KitError, match="no layers"):
        Layers(path=path)


def test_layer_numbers():
    assert layers()["Metal1.pin"] == (8, 2)

    # read a bare name as the drawing purpose
    assert layers()["Metal1"] == layers()["Metal1.drawing"]
