"""The kit's rule values, read by rule name from the kit itself.

Design rules come from the KLayout deck's `sg13g2_tech_default.json` (keys like
`M1_b`, exposed here as `M1.b`); routing pitches, offsets, widths and the site
from the kit's LEF files.  Nothing here is typed in.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from functools import lru_cache

from secells.tech import pdk


class RuleError(KeyError):
    pass


@lru_cache(maxsize=1)
def _drc_values() -> dict[str, float]:
    data = json.loads(pdk.DRC_RULES_JSON.read_text())["drc_rules"]
    out = {}
    for key, value in data.items():
        if isinstance(value, (int, float)):
            # NW_f1_digibnd -> NW.f1_digibnd ; M1_b -> M1.b
            head, _, tail = key.partition("_")
            out[f"{head}.{tail}" if tail else head] = float(value)
    return out


@lru_cache(maxsize=None)
def _maximal_deck_value(name: str) -> float | None:
    """A Metal(n) rule the JSON lacks (Mn.c1), as the kit's maximal deck states it for Metal2."""
    if not name.startswith("Mn."):
        return None
    deck = pdk.TECH / "klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
    key = "M2." + name[3:]
    m = re.search(rf'output\("{re.escape(key)}",\s*"[^"]*=\s*([\d.]+)"\)', deck.read_text())
    return float(m.group(1)) if m else None


def rule(name: str) -> float:
    """A rule value in um by the kit's rule name, e.g. rule('M1.b') -> 0.18."""
    try:
        return _drc_values()[name]
    except KeyError:
        v = _maximal_deck_value(name)
        if v is None:
            raise RuleError(f"rule {name!r} is not in {pdk.DRC_RULES_JSON}") from None
        return v


class _Rules:
    """Attribute access for rule names: R['M1.b'] or R.M1_b."""

    def __getitem__(self, name: str) -> float:
        return rule(name)

    def __getattr__(self, name: str) -> float:
        head, _, tail = name.partition("_")
        return rule(f"{head}.{tail}")


R = _Rules()


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str
    pitch: float
    offset: float
    width: float


@lru_cache(maxsize=None)
def routing_layer(name: str) -> RoutingLayer:
    """PITCH, OFFSET, WIDTH and DIRECTION of a routing layer in the kit's tech LEF."""
    text = pdk.TECH_LEF.read_text()
    m = re.search(rf"^LAYER\s+{name}\s*$(.*?)^END\s+{name}\s*$", text, re.M | re.S)
    if not m:
        raise RuleError(f"layer {name} not in {pdk.TECH_LEF}")
    body = m.group(1)

    def field(key: str) -> str:
        f = re.search(rf"^\s*{key}\s+([^;]+);", body, re.M)
        if not f:
            raise RuleError(f"{key} of {name} not in {pdk.TECH_LEF}")
        return f.group(1).strip()

    return RoutingLayer(name, field("DIRECTION"), float(field("PITCH")),
                        float(field("OFFSET")), float(field("WIDTH")))


@lru_cache(maxsize=1)
def core_site() -> tuple[float, float]:
    """SIZE of the kit's CoreSite (width, height)."""
    text = pdk.KIT_LEF.read_text()
    m = re.search(r"^SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise RuleError(f"SITE CoreSite not in {pdk.KIT_LEF}")
    return float(m.group(1)), float(m.group(2))


@lru_cache(maxsize=1)
def manufacturing_grid() -> float:
    m = re.search(r"MANUFACTURINGGRID\s+([\d.]+)", pdk.TECH_LEF.read_text())
    return float(m.group(1))
