"""Kit rules and layers."""
import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"

# Every width, spacing, enclosure, extension and grid the generators use is read at run time from
# the kit's DRC rule table, and every layer number from its KLayout layer map. No rule value is
# typed here.
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(RuntimeError):
    """The kit, one of its files, a rule or a layer is missing."""


def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT={pdk_root}")
    return root


def kit_file(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError(f"kit {kit} has no {relative}")
    return path


class Rules:
    """The kit's rule table. rules['Cnt.f'] is the value in um of rule Cnt.f."""

    def __init__(self, kit=KIT, path=None):
        self.path = Path(path) if path else kit_file(RULE_TABLE, kit)
        try:
            table = json.loads(self.path.read_text())["drc_rules"]
        except (OSError, ValueError, KeyError) as err:
            raise KitError(f"{self.path}: no readable drc_rules table ({err})") from err
        self.table = table

    def __getitem__(self, name):
        # the table spells rule Cnt.f as Cnt_f
        key = name.replace(".", "_")
        value = self.table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise KitError(f"rule {name} is missing from {self.path}")
        return float(value)

    @property
    def grid(self):
        return self["grid"]


class Layers:
    """The kit's layer map. layers['Metal1.pin'] is (8, 2)."""

    def __init__(self, kit=KIT, path=None):
        self.path = Path(path) if path else kit_file(LAYER_MAP, kit)
        try:
            text = self.path.read_text()
        except (OSError, ValueError) as err:
            raise KitError(f"{self.path}: no readable layer map ({err})") from err
        self.table = {
            m.group(1): (int(m.group(2)), int(m.group(3)))
            for m in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
        }
        if not self.table:
            raise KitError(f"{self.path}: no layers read")

    def __getitem__(self, name):
        # a bare name is the drawing purpose
        if "." not in name:
            name += ".drawing"
        if name not in self.table:
            raise KitError(f"layer {name} is missing from {self.path}")
        return self.table[name]


@lru_cache(maxsize=None)
def rules(kit=KIT):
    return Rules(kit)


@lru_cache(maxsize=None)
def layers(kit=KIT):
    return Layers(kit)


def snap(value, grid):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)
