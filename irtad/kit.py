"""Kit files: one TOML file per process kit under irtad/kits/, the only place a kit differs."""

from __future__ import annotations

import os
import tomllib
from pathlib import Path

from . import PACKAGE_DIR

KITS_DIR = PACKAGE_DIR / "kits"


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
    for section in ("kit", "models", "corners", "devices", "signoff"):
        if section not in kit:
            raise KitError(f"kit file {path.name} has no [{section}] section")
    if kit["kit"].get("name") != name:
        raise KitError(f"kit file {path.name} names itself '{kit['kit'].get('name')}'")
    return kit


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(rel: str) -> Path:
    """A path of the kit file, which is relative to PDK_ROOT."""
    return pdk_root() / rel
