"""Kit files: one TOML file per process kit under irtad/kits/, the only place a kit differs.

A kit file holds no limit, supply or temperature (the specification holds the nominal supply of each kit and the
conditions of each corner); its [corners.*] tables say only how the kit realises each corner of the
specification, and load_kit refuses a corner that is not the specification's or that carries anything else.

Two keys say what a kit has, so that no caller assumes every kit has everything:
- [kit] flow_steps: the steps of the cell flow (FLOW_STEPS) built for the kit; a kit may have none yet.
- [models] style: how its corner models are included (MODEL_STYLES; see irtad.corners.corner_lib).
"""

from __future__ import annotations

import os
import re
import tomllib
from pathlib import Path

from . import PACKAGE_DIR

KITS_DIR = PACKAGE_DIR / "kits"

# The steps of the cell flow (irtad.flow), in their order.
FLOW_STEPS = ("gen", "layout", "drc", "lvs", "pex", "measure")
# "combined": one library whose FET-corner section irtad.corners composes with the R and C parameter files
# (sky130A's combined library); "sections": one library file each for the FET, R and C corners, each corner a
# `.lib <file> <section>` line (ihp-sg13g2's cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib).
MODEL_STYLES = ("combined", "sections")


class KitError(ValueError):
    """A kit name that has no kit file, or a kit file that does not hold what the flow needs."""


def known_kits() -> list[str]:
    return sorted(p.stem for p in KITS_DIR.glob("*.toml"))


def load_kit(name: str) -> dict:
    """Return the parsed kit file for `name`; raise KitError naming the known kits otherwise."""
    path = KITS_DIR / f"{name}.toml"
    if not name or "/" in name or not path.is_file():
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(known_kits())}")
    with path.open("rb") as f:
        kit = tomllib.load(f)
    for section in ("kit", "models", "corner_sections", "devices", "signoff"):
        if section not in kit:
            raise KitError(f"kit file {path.name} has no [{section}] section")
    if kit["kit"].get("name") != name:
        raise KitError(f"kit file {path.name} names itself '{kit['kit'].get('name')}'")
    steps = kit["kit"].get("flow_steps")
    if (not isinstance(steps, list) or not all(isinstance(s, str) for s in steps)
            or len(set(steps)) != len(steps) or set(steps) - set(FLOW_STEPS)):
        raise KitError(f"kit file {path.name}: [kit] flow_steps must list distinct steps of {list(FLOW_STEPS)} "
                       f"(an empty list for a kit without a cell flow), found {steps!r}")
    style = kit["models"].get("style")
    if style not in MODEL_STYLES:
        raise KitError(f"kit file {path.name}: [models] style must be one of {list(MODEL_STYLES)}, found {style!r}")
    _check_corners(kit, path.name)
    return kit


def has_step(kit: dict, step: str) -> bool:
    """Whether the kit's cell flow has `step` (one of FLOW_STEPS)."""
    if step not in FLOW_STEPS:
        raise KitError(f"'{step}' is not a step of the cell flow {list(FLOW_STEPS)}")
    return step in kit["kit"]["flow_steps"]


# The keys of a kit file's [corner_sections] table: the FET, R and C corner words, each mapped to a section name.
CORNER_SECTION_KEYS = ("fet", "res", "cap")


def corner_section(kit: dict, key: str, word: str) -> str:
    """The kit file's [corner_sections.<key>] entry of a FET, R or C word (KitError when the table or the entry is
    missing or is not a plain name, or the table holds other keys)."""
    kit_name = kit["kit"]["name"]
    table = kit.get("corner_sections")
    if not isinstance(table, dict) or not isinstance(table.get(key), dict):
        raise KitError(f"kit {kit_name} has no [corner_sections.{key}] table")
    extra = set(table) - set(CORNER_SECTION_KEYS)
    if extra:
        raise KitError(f"kit {kit_name}: [corner_sections] holds {sorted(extra)}; only "
                       f"{', '.join(CORNER_SECTION_KEYS)} belong there (supply and temperature are the "
                       "specification's)")
    if word not in table[key]:
        raise KitError(f"kit {kit_name} has no corner section for the {key} word '{word}' "
                       f"([corner_sections.{key}] names {', '.join(table[key])})")
    v = table[key][word]
    if not isinstance(v, str) or not re.fullmatch(r"\w+", v):
        raise KitError(f"kit {kit_name} [corner_sections.{key}]: '{word}' must be a plain name, found {v!r}")
    return v


def _check_corners(kit: dict, file_name: str) -> None:
    """The kit is one of the specification's, and its [corner_sections] realise every FET, R and C word of the
    specification by names only, and no other word."""
    from .spec import FET_CORNERS, RC_CORNERS, load_spec

    spec = load_spec()
    if kit["kit"]["name"] not in spec["kits"]:
        raise KitError(f"kit file {file_name}: kit {kit['kit']['name']} is not a kit of the specification")
    try:
        for key, words in (("fet", FET_CORNERS), ("res", RC_CORNERS), ("cap", RC_CORNERS)):
            for w in words:
                corner_section(kit, key, w)
            extra = set(kit["corner_sections"][key]) - set(words)
            if extra:
                raise KitError(f"kit {kit['kit']['name']} [corner_sections.{key}]: {sorted(extra)} are not words "
                               f"of the specification ({', '.join(words)})")
    except KitError as e:
        raise KitError(f"kit file {file_name}: {e}") from e


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(rel: str) -> Path:
    """A path of the kit file, which is relative to PDK_ROOT."""
    return pdk_root() / rel


def synth_settings(kit: dict) -> tuple[float, float]:
    """(swing_diff_peak in V, dac_level_of_vdd) from the kit file's [synth] table: the differential peak each
    integrator output is scaled to at 0 dBFS, and the SCR DAC's differential level as a fraction of the kit's
    nominal supply. A missing table or entry, or one that is not a positive finite number, is a KitError."""
    import math

    name = kit.get("kit", {}).get("name", "?") if isinstance(kit, dict) else "?"
    s = kit.get("synth") if isinstance(kit, dict) else None
    if not isinstance(s, dict):
        raise KitError(f"kit file {name} has no [synth] table (the stated swing and the DAC level)")
    out = []
    for key in ("swing_diff_peak", "dac_level_of_vdd"):
        v = s.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise KitError(f"kit file {name} [synth]: {key} must be a positive number, found {v!r}")
        out.append(float(v))
    return out[0], out[1]

