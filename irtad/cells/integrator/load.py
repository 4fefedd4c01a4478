"""The load on the integrator's outputs in each topology: what its benches hang on outp and outn.

Row 2 of the specification holds the amplifier's unity-gain frequency "into the integrator load", for each topology.
The cell is the modulator's first integrator; what its outputs drive is set by the topology's loop filter, whose
components `irtad synth` writes per kit into the coefficient file tests/cases/synth/<topology>.toml
([kit.<kit>.components]). Each output drives, per side, to the next integrators' virtual grounds (an AC ground at
the common mode):
  cifb   the second integrator's input resistor r2
  ciff   r2, and in parallel the feed-forward capacitor c_ff1 (= f1 x c3) from the first integrator's output into
         the third integrator's virtual ground: CIFF's weighted sum is formed by capacitors into that node (README,
         "Loop synthesis"), so c_ff1 hangs on this cell's outputs
The virtual grounds are taken as ideal AC grounds, the most that the load can be; the later integrators' finite
loop gain at the crossover is not modelled.

A load that cannot be read (a missing or garbled file, table or component, a value that is not a positive finite
number for r2 or not a finite non-negative one for c_ff1, a file synthesised for another modulator than the
specification's) raises LoadError: there is no default load.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

SYNTH_DIR = Path(__file__).resolve().parents[3] / "tests" / "cases" / "synth"

# topology -> (the component loading each output resistively, the one loading it capacitively or None)
LOAD_COMPONENTS = {"cifb": ("r2", None), "ciff": ("r2", "c_ff1")}


class LoadError(ValueError):
    """A topology's load that cannot be read from synth's coefficient file."""


@dataclass(frozen=True)
class Load:
    """Per side, from each output to an AC ground at the common mode: r_ohm in parallel with c_f."""
    topology: str
    r_ohm: float
    c_f: float
    source: str          # where the values come from (file, table and components)

    def as_dict(self) -> dict:
        return {"topology": self.topology, "r_ohm": self.r_ohm, "c_f": self.c_f, "source": self.source}

    def text(self) -> str:
        c = f" || {self.c_f * 1e12:.4g} pF" if self.c_f else ""
        return f"{self.topology} load {self.r_ohm / 1e3:.4g} kOhm{c} per side"


def synth_components(path: Path, kit_name: str, topology: str | None = None) -> dict:
    """The `[kit.<kit_name>.components]` table of the coefficient file at `path`, read through
    irtad.synth.checks.load_file (which never imports cells or flow); with `topology`, the file must be that
    topology's. The file's [modulator] must be the specification's (a file synthesised at another fs or bw is
    refused). LoadError when the file cannot be read, is of another modulator or holds no such table."""
    from ...synth.checks import SynthError, check_modulator, load_file
    from ...synth.params import modulator

    try:
        d = load_file(path)
        if topology is not None and d.get("topology") != topology:
            raise LoadError(f"{path} holds topology {d.get('topology')!r}, not {topology!r}")
        check_modulator(d, modulator(), str(path))
    except SynthError as e:
        raise LoadError(str(e)) from e
    comp = d.get("kit", {}).get(kit_name, {}).get("components")
    if not isinstance(comp, dict):
        raise LoadError(f'{path}: no [kit."{kit_name}".components]')
    return comp


def component(comp: dict, key: str, where: str, positive: bool = True) -> float:
    """One component value of a components table: a finite number, positive (or, with positive=False,
    non-negative); LoadError naming `where` otherwise."""
    v = comp.get(key)
    ok = not isinstance(v, bool) and isinstance(v, (int, float)) and math.isfinite(v) and (
        v > 0 if positive else v >= 0)
    if not ok:
        raise LoadError(f"{where}: {key} = {v!r} is not a {'positive' if positive else 'non-negative'} finite number")
    return float(v)


def topology_load(kit_name: str, topology: str, directory: Path | None = None) -> Load:
    """The load the topology's loop filter puts on the first integrator's outputs on the kit."""
    if topology not in LOAD_COMPONENTS:
        raise LoadError(f"no load is known for topology {topology!r}; known: {', '.join(sorted(LOAD_COMPONENTS))}")
    path = Path(directory or SYNTH_DIR) / f"{topology}.toml"
    comp = synth_components(path, kit_name, topology)
    table = f'[kit."{kit_name}".components]'
    r_key, c_key = LOAD_COMPONENTS[topology]
    r = component(comp, r_key, f"{path} {table}")
    c = component(comp, c_key, f"{path} {table}", positive=False) if c_key else 0.0
    names = r_key + (f" || {c_key}" if c_key else "")
    return Load(topology, r, c, f"tests/cases/synth/{topology}.toml {table} {names}")


def loads(kit_name: str, topologies: list[str], directory: Path | None = None) -> dict[str, Load]:
    """Each topology's load on the kit, in the order given."""
    return {t: topology_load(kit_name, t, directory) for t in topologies}
