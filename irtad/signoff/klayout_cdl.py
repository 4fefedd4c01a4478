"""The reference netlist (CDL) the kit's KLayout LVS reads, written from the generator's ngspice netlist.

The generator's netlist is flat: one `.subckt <cell> <ports>` whose lines call the kit's model subcircuits, e.g.
    xamp_xm1 xamp_o1a sump xamp_tail vss sg13_lv_nmos w=5u l=1u ng=1 m=6
    xrip inp sump vss rhigh w=0.5u l=20u m=1
    xcfp sump outn cap_cmim w=60u l=60u m=5
with the nets in the pin order of the kit file's [devices.*] table. The deck's reader (custom_reader.lvs) takes
CDL letters: `M d g s b <model> W= L=`, `R a b <body> rhigh w= l=`, `C <top> <bottom> cap_cmim w= l=`.

Each device with m > 1 is written as m unit lines (<name>_u0 ... <name>_u<m-1>), each with the unit's sizes: the
layout draws each unit as its own PCell, and the LVS run compares units (klayout_lvs: no simplification, so
nothing is merged on either side). The reader would otherwise fold m into W for a MOS (W x m) and compare one
wide device with m drawn ones. ng > 1 is refused: a net-only run of the deck on an nmos PCell with w=2u ng=2 gave
two devices of W=1u each (w/ng), their gates on two nets the PCell leaves unjoined; no layout writer draws
fingers and no test matches them, so their CDL form (ng lines of w/ng each) is not written.
Sizes are converted exactly (decimal arithmetic) and written in micrometres with the `u` suffix; the .subckt
port order is kept as the netlist gives it.
"""

from __future__ import annotations

import re
from decimal import Decimal

from .errors import SignoffError
from .spice_text import logical_lines as _logical_lines
from .spice_text import spice_number  # noqa: F401  (read by tests/test_signoff_klayout.py)
from .spice_text import unit_count as _count

# What each device role writes: CDL letter, and the parameters that are sizes (written in um) besides m and ng
_ROLES = {"nmos": ("M", ("W", "L")), "pmos": ("M", ("W", "L")), "hres": ("R", ("w", "l")),
          "mimcap": ("C", ("w", "l"))}


def _um(value: Decimal, what: str) -> str:
    if value <= 0:
        raise SignoffError(f"{what} must be positive, got {value}")
    um = (value * Decimal("1e6")).normalize()
    return f"{um:f}u"


def to_cdl(spice_text: str, cell: str, devices: dict, source: str = "") -> str:
    """CDL of `cell` from the generator's ngspice netlist; devices: model -> (role, pins, params) (the kit's)."""
    lines = _logical_lines(spice_text)
    out: list[str] = []
    head = None
    ended = False
    names: set[str] = set()
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if head is not None or len(words) < 3 or words[1] != cell:
                raise SignoffError(f"CDL: only one .subckt, of {cell} and with ports, is expected: {line!r}")
            if any("=" in w for w in words[2:]):
                raise SignoffError(f"CDL: parameters on the .subckt line are not supported: {line!r}")
            head = words[2:]
        elif key == ".ends":
            if head is None or ended:
                raise SignoffError(f"CDL: .ends without its .subckt {cell}: {line!r}")
            ended = True
        elif key == ".end":
            continue
        elif key.startswith("x"):
            if head is None or ended:
                raise SignoffError(f"CDL: device line outside .subckt {cell}: {line!r}")
            out.extend(_device_lines(words, devices, names))
        else:
            raise SignoffError(f"CDL: line not understood (a flat netlist of kit model calls is expected): {line!r}")
    if head is None or not ended:
        raise SignoffError(f"CDL: no complete .subckt {cell} ... .ends")
    if not out:
        raise SignoffError(f"CDL: .subckt {cell} has no device")
    text = [f"* CDL reference netlist of {cell} for the kit's KLayout LVS, written by irtad.signoff.klayout_cdl"
            + (f" from {source}" if source else ""),
            "* each device with m > 1 is written as m unit lines: the layout draws each unit as its own PCell",
            f".SUBCKT {cell} {' '.join(head)}", *out, f".ENDS {cell}"]
    return "\n".join(text) + "\n"


def _device_lines(words: list[str], devices: dict, names: set) -> list[str]:
    name = words[0]
    params = {}
    nets_model = []
    for w in words[1:]:
        if "=" in w:
            k, _, v = w.partition("=")
            k = k.lower()
            if not k or not v or k in params:
                raise SignoffError(f"CDL: bad or repeated parameter {w!r} on {name}")
            params[k] = v
        elif params:
            raise SignoffError(f"CDL: a net or model after the parameters of {name}: {' '.join(words)!r}")
        else:
            nets_model.append(w)
    if len(nets_model) < 2:
        raise SignoffError(f"CDL: {name} has no nets or model")
    model, nets = nets_model[-1], nets_model[:-1]
    if model not in devices:
        raise SignoffError(f"CDL: {name} calls {model!r}, not a device of the kit file ({sorted(devices)})")
    role, pins, allowed = devices[model]
    if role not in _ROLES:
        raise SignoffError(f"CDL: no CDL form for the kit's {role} device {model}")
    if len(nets) != len(pins):
        raise SignoffError(f"CDL: {name} ({model}) has {len(nets)} nets, the kit's pins are {list(pins)}")
    extra = set(params) - set(allowed)
    if extra:
        raise SignoffError(f"CDL: {name} has parameters {sorted(extra)} the kit file does not list for {model}")
    letter, size_names = _ROLES[role]
    for p in ("w", "l"):
        if p not in params:
            raise SignoffError(f"CDL: {name} lacks {p}=")
    w = _um(spice_number(params["w"]), f"{name} w")
    l = _um(spice_number(params["l"]), f"{name} l")
    m = _count(spice_number(params.get("m", "1")), f"{name} m")
    if "ng" in params and _count(spice_number(params["ng"]), f"{name} ng") != 1:
        raise SignoffError(f"CDL: {name} has ng={params['ng']}: multi-finger devices are not supported")
    base = f"{letter}{name}"
    units = [base] if m == 1 else [f"{base}_u{k}" for k in range(m)]
    lines = []
    for u in units:
        if u.lower() in names:
            raise SignoffError(f"CDL: device name {u} written twice")
        names.add(u.lower())
        lines.append(f"{u} {' '.join(nets)} {model} {size_names[0]}={w} {size_names[1]}={l}")
    return lines
