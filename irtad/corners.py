"""Corner conditions from the specification, and corner model libraries composed from the kit file.

The specification's [corner_conditions] give each corner's FET, R and C corner, its supply (a factor of the
kit's nominal supply, which the specification also holds) and its temperature, and its [survey] grid names
every other combination the survey runs; corner_conditions returns the supply and temperature a bench runs at.
The kit file's [corner_sections] tables say only how the kit realises each FET, R and C word: the library
section of a FET corner and the names of its R and C parameter files (or sections).

How the corner's models are included depends on the kit file's [models] style.

"sections" (ihp-sg13g2): the kit has one library file each for the FET, R and C corners ([models]
fet_library, res_library, cap_library), and a corner names one section of each; the corner is one
`.lib <file> <section>` line per library, the files written as absolute paths under PDK_ROOT. Each section must
exist, and each file it includes must exist beside its library.

"combined" (sky130A): the specification's corners pair a FET corner with an R and a C corner (slow FETs with
high R and C, ...). The kit's combined ngspice library only offers FET corners with nominal R and C (tt, ss, ff, sf, fs) and
R/C corners with tt FETs (ll, hh, hl, lh). A corner here is therefore composed from the library's own
sections, read from the library file itself:

- the FET corner's section (`.lib <fet>`) gives the .param switches, the FET parameter file, the model
  files and the legacy FET files (corners/<fet>.spice, corners/<fet>/specialized_cells.spice), in its order;
- its continuous/parameters_res_*.spice and parameters_cap_*.spice includes are replaced by the corner's
  R and C files;
- its legacy rescap includes (rescap/res_*__cap_*.spice and the __lin file) are replaced by those of the
  library section that uses the same R and C parameter files (tt for nom/nom, hh for high/high, ll for
  low/low).

Includes are written as absolute paths under PDK_ROOT. Nested relative includes inside the kit's files are
resolved by ngspice relative to the including file, as for the library itself.
"""

from __future__ import annotations

import re
from pathlib import Path

from .kit import CORNER_SECTION_KEYS, KitError, corner_section, load_kit, pdk_root as _env_pdk_root
from .spec import SpecError, all_corner_names, load_spec, nominal_vdd
from .spec import conditions as spec_conditions

_LIB_RE = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
_ENDL_RE = re.compile(r"^\.endl\b", re.IGNORECASE)
_INC_RE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
_RES_RE = re.compile(r"(^|/)parameters_res_(\w+)\.spice$")
_CAP_RE = re.compile(r"(^|/)parameters_cap_(\w+)\.spice$")
_RESCAP_RE = re.compile(r"(^|/)res_\w+__cap_\w+?(__lin)?\.spice$")


class CornerError(ValueError):
    """A corner the specification or the kit file does not define, or one the kit's library cannot compose."""


def _kit(kit: dict | str) -> dict:
    return load_kit(kit) if isinstance(kit, str) else kit


def corner_def(kit: dict | str, name: str, spec: dict | None = None) -> dict:
    """How the kit realises corner `name`: {"fet": library section, "res": R name, "cap": C name}, the kit file's
    [corner_sections] entries of the corner's FET, R and C words. The corner is one of the specification's corners
    or cross corners, or a combination of its survey grid; supply and temperature are not the kit's (see
    corner_conditions)."""
    kit = _kit(kit)
    cond = _conditions(name, spec)
    try:
        return {key: corner_section(kit, key, getattr(cond, key)) for key in CORNER_SECTION_KEYS}
    except KitError as e:
        raise CornerError(str(e)) from e


def _conditions(name: str, spec: dict | None):
    spec = spec if spec is not None else load_spec()
    try:
        return spec_conditions(name, spec)
    except SpecError as e:
        try:
            names = all_corner_names(spec)
        except SpecError:
            raise CornerError(str(e)) from e
        raise CornerError(f"'{name}' is not a corner or cross corner of the specification, nor a combination of "
                          f"its survey grid ({e}); corners: {', '.join(names)}") from e


def corner_conditions(kit: dict | str, name: str, spec: dict | None = None) -> tuple[float, float]:
    """(supply in V, temperature in C) of the corner: the specification's supply factor times the kit's
    nominal supply (both from the specification), and the specification's temperature."""
    kit = _kit(kit)
    spec = spec if spec is not None else load_spec()
    corner_def(kit, name, spec)
    cond = _conditions(name, spec)
    try:
        vdd = nominal_vdd(kit["kit"]["name"], spec) * cond.vdd_factor
    except SpecError as e:
        raise CornerError(f"corner {name}: {e}") from e
    # rounded to 1 nV so that 1.8 * 0.9 is written 1.62, not 1.6200000000000001
    return round(vdd, 9), cond.temp


def read_sections(library: Path) -> dict[str, list[str]]:
    """The `.lib NAME ... .endl` sections of a library file: {NAME: [lines inside, stripped]}."""
    sections: dict[str, list[str]] = {}
    current: str | None = None
    for raw in library.read_text().splitlines():
        line = raw.strip()
        m = _LIB_RE.match(line)
        if m and current is None:
            current = m.group(1)
            if current in sections:
                raise CornerError(f"{library}: section {current} defined twice")
            sections[current] = []
            continue
        if _ENDL_RE.match(line):
            if current is None:
                raise CornerError(f"{library}: .endl outside a section")
            current = None
            continue
        if current is not None and line:
            sections[current].append(line)
    if current is not None:
        raise CornerError(f"{library}: section {current} has no .endl")
    return sections


def _includes(lines: list[str]) -> list[str]:
    return [m.group(1) for m in (_INC_RE.match(l) for l in lines) if m]


def _rescap_lines_for(sections: dict[str, list[str]], res: str, cap: str, library: Path) -> list[str]:
    """The legacy rescap include lines of a library section whose R and C parameter files are res and cap."""
    found: dict[str, list[str]] = {}
    for sec, lines in sections.items():
        inc = _includes(lines)
        r = [m.group(2) for m in (_RES_RE.search(i) for i in inc) if m]
        c = [m.group(2) for m in (_CAP_RE.search(i) for i in inc) if m]
        rc = [l for l in lines if (m := _INC_RE.match(l)) and _RESCAP_RE.search(m.group(1))]
        if r == [res] and c == [cap] and len(rc) == 2:
            found.setdefault(tuple(rc), sec)
    if len(found) != 1:
        raise CornerError(f"{library}: no single set of legacy rescap files for res={res} cap={cap} "
                          f"(sections giving one: {sorted(found.values())})")
    return list(next(iter(found)))


def corner_lib(kit: dict | str, corner_name: str, pdk_root: str | Path | None = None) -> str:
    """The lines a deck includes for the corner's models (no .temp and no supply: see corner_conditions)."""
    kit = _kit(kit)
    c = corner_def(kit, corner_name)
    root = Path(pdk_root) if pdk_root is not None else _env_pdk_root()
    style = kit["models"].get("style")
    if style == "combined":
        return _combined_lib(kit, corner_name, c, root)
    if style == "sections":
        return _sections_lib(kit, corner_name, c, root)
    raise CornerError(f"kit {kit['kit']['name']}: [models] style {style!r} is not one irtad.corners composes "
                      "('combined' or 'sections')")


# The kit file's [models] key of the library that holds each kind of corner section ("sections" style).
SECTION_LIBRARIES = (("fet", "fet_library"), ("res", "res_library"), ("cap", "cap_library"))


def _sections_lib(kit: dict, corner_name: str, c: dict, root: Path) -> str:
    models = kit["models"]
    out = [f"* irtad corner {corner_name} of kit {kit['kit']['name']}: "
           + " ".join(f"{key}={c[key]}" for key, _ in SECTION_LIBRARIES),
           "* one section of each of the kit's corner libraries"]
    for key, lib_key in SECTION_LIBRARIES:
        rel = models.get(lib_key)
        if not isinstance(rel, str) or not rel:
            raise CornerError(f"kit {kit['kit']['name']}: [models] has no {lib_key}")
        library = root / rel
        if not library.is_file():
            raise CornerError(f"model library not found: {library}")
        sections = read_sections(library)
        section = c[key]
        if section not in sections:
            raise CornerError(f"{library}: no section '{section}' for the {key} corner of {corner_name}")
        for inc in _includes(sections[section]):
            _abs(library.parent, inc)     # raises when an included model file is missing
        out.append(f".lib {_abs(library.parent, library.name)} {section}")
    return "\n".join(out) + "\n"


def _combined_lib(kit: dict, corner_name: str, c: dict, root: Path) -> str:
    models = kit["models"]
    library = root / models["library"]
    if not library.is_file():
        raise CornerError(f"model library not found: {library}")
    libdir = library.parent
    # The kit file names the library's folders too: they must be the ones the library includes from.
    for key in ("continuous_dir", "corners_dir", "rescap_dir"):
        if key in models and (root / models[key]).parent != libdir:
            raise CornerError(f"kit [models].{key} = {models[key]} is not beside {models['library']}")
    sections = read_sections(library)
    fet, res, cap = c["fet"], c["res"], c["cap"]
    if fet not in sections:
        raise CornerError(f"{library}: no section '{fet}' for the FET corner of {corner_name}")
    rescap = _rescap_lines_for(sections, res, cap, library)

    out = [f"* irtad corner {corner_name} of kit {kit['kit']['name']}: fet={fet} res={res} cap={cap}",
           f"* composed by irtad.corners from section '{fet}' of {library}"]
    n_res = n_cap = n_rescap = 0
    for line in sections[fet]:
        m = _INC_RE.match(line)
        if not m:
            if line.startswith("*"):
                continue
            if not line.lower().startswith(".param"):
                raise CornerError(f"{library} section {fet}: unexpected line {line!r}")
            out.append(line)
            continue
        rel = m.group(1)
        if _RES_RE.search(rel):
            rel = _RES_RE.sub(rf"\1parameters_res_{res}.spice", rel)
            n_res += 1
        elif _CAP_RE.search(rel):
            rel = _CAP_RE.sub(rf"\1parameters_cap_{cap}.spice", rel)
            n_cap += 1
        elif _RESCAP_RE.search(rel):
            n_rescap += 1
            if n_rescap == 1:
                for rl in rescap:
                    r_rel = _INC_RE.match(rl).group(1)
                    out.append(f".include {_abs(libdir, r_rel)}")
            continue
        out.append(f".include {_abs(libdir, rel)}")
    if (n_res, n_cap, n_rescap) != (1, 1, 2):
        raise CornerError(f"{library} section {fet}: expected 1 R, 1 C and 2 rescap includes, "
                          f"found {n_res}, {n_cap}, {n_rescap}")
    return "\n".join(out) + "\n"


def _abs(libdir: Path, rel: str) -> str:
    p = Path(rel)
    path = p if p.is_absolute() else libdir / p
    if not path.is_file():
        raise CornerError(f"included model file not found: {path}")
    if any(ch.isspace() for ch in str(path)):
        raise CornerError(f"model path with white space cannot be included: {path}")
    return str(path)
