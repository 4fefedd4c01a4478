"""hdl21 Module -> SPICE text, through hdl21's own netlister, then normalised and checked.

`to_spice(module)` calls `h.netlist(module, dest, fmt="spice")` (vlsirtools' SpiceNetlister) and rewrites its
text into one line per statement, in the form the kit's tools read and the project's interfaces write:

    .subckt amp inp inn outp outn vcm ibias vdd vss
    xm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
    .ends amp

What hdl21 7.0.0 writes (seen here): a three-line `*` header, `.SUBCKT name` / `.ENDS` in capitals, every
statement split over `+` continuation lines, instance names prefixed with `x`, parameters quoted
(`w='2' l='0.15'`), numbers as Python writes them (`'0.30000000000000004'`, `'1E-7'`), and `* No parameters`
comment lines. The rewrite joins the continuation lines, drops hdl21's comments, writes `.subckt`/`.ends` in
lower case and unquotes plain numbers. Then the text is checked (NetlistError on any failure):

- the top subckt's pins are the module's declared port order (re-ordered to it if hdl21 wrote another
  order of the same pins; an error if the pin sets differ);
- every instance calls a subckt defined in the text or a kit device model;
- a kit device call has the model's pin count and exactly the kit's parameter names (so `mult=` or a
  misspelt name, which ngspice ignores silently on a subckt call, is caught), counts as plain positive integers,
  and lengths in the kit's convention (irtad.devices): on a "um" kit a plain number with no unit suffix, on
  an "m" kit a micrometre number with the `u` suffix and nothing else (`5u`, not `5e-6`, `5U`, `5um` or `5`);
- no other element than subckt calls (no ideal R, C, L, sources) inside a cell netlist.
"""

from __future__ import annotations

import io
import math
import re

import hdl21 as h

from .devices import COUNT_PARAMS, LENGTH_PARAMS, KitDevices, for_kit

_NUM_RE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
# A length on an "m" kit: micrometres, plain decimal, `u` suffix (as irtad.devices writes it).
_UM_SUFFIX_RE = re.compile(r"^(\d+(\.\d+)?)u$")


class NetlistError(ValueError):
    """hdl21's netlist text is not what the kit's tools need, or the module cannot be netlisted."""


# Declared pin order of each module seen before hdl21 elaborated it: elaboration rewrites the module's
# namespace (bundle ports such as h.Diff are flattened and moved after the scalar ports), so the order is
# taken once, before the first netlisting, and kept here.
_DECLARED: dict[int, tuple[object, list[str]]] = {}


def _bundle_signals(bundle, prefix: str) -> list[str]:
    names = []
    for attr_name, attr in bundle.namespace.items():
        if isinstance(attr, h.Signal):
            if getattr(attr, "width", 1) != 1:
                raise NetlistError(f"bundle port {prefix}: signal {attr_name} is a bus; use scalar signals")
            names.append(f"{prefix}_{attr_name}")
        elif isinstance(attr, h.BundleInstance):
            names.extend(_bundle_signals(attr.of, f"{prefix}_{attr_name}"))
        else:
            raise NetlistError(f"bundle port {prefix}: member {attr_name} of an unknown kind")
    return names


def port_order(module) -> list[str]:
    """The module's port names in declared order, bundle ports flattened as hdl21 names them (`inp_p`)."""
    key = id(module)
    if key in _DECLARED and _DECLARED[key][0] is module:
        return list(_DECLARED[key][1])
    if getattr(module, "_elaborated", None) is not None:
        raise NetlistError(f"module {module.name} was elaborated by hdl21 before irtad.netlist saw it, so its "
                           f"declared port order is lost (hdl21 moves bundle ports last): pass pins=[...]")
    names: list[str] = []
    for attr_name, attr in module.namespace.items():
        if isinstance(attr, h.Signal) and attr.vis == h.Visibility.PORT:
            if getattr(attr, "width", 1) != 1:
                raise NetlistError(f"port {attr_name} of {module.name} is a bus of width {attr.width}: "
                                   f"use scalar ports")
            names.append(attr_name)
        elif isinstance(attr, h.BundleInstance) and attr.port:
            names.extend(_bundle_signals(attr.of, attr_name))
    _DECLARED[key] = (module, names)
    return list(names)


def hdl21_text(module) -> str:
    """hdl21's own SPICE text for the module, unchanged."""
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    return buf.getvalue()


def _join_lines(text: str) -> list[str]:
    """Statements of SPICE text: `+` continuations joined, comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [" ".join(l.split()) for l in out]


def _unquote(tok: str) -> str:
    if "=" not in tok:
        return tok
    k, v = tok.split("=", 1)
    if len(v) >= 2 and v[0] == v[-1] == "'" and (_NUM_RE.match(v[1:-1]) or _UM_SUFFIX_RE.match(v[1:-1])):
        v = v[1:-1]
    return f"{k}={v}"


def normalise(text: str) -> list[str]:
    lines = []
    for st in _join_lines(text):
        toks = st.split()
        head = toks[0].lower()
        if head == ".subckt":
            lines.append(" ".join([".subckt", *toks[1:]]))
        elif head == ".ends":
            lines.append(".ends")
        else:
            lines.append(" ".join(_unquote(t) for t in toks))
    return lines


def to_spice(module, kit: dict | str = "sky130A", name: str | None = None,
             pins: list[str] | None = None) -> str:
    """SPICE text of `module` and every module under it (kit devices as calls of the model subckts).

    `name` renames the top subckt (e.g. a generator's module to the interface name `amp`). `pins` gives the
    top's pin order explicitly (it must hold the same pins hdl21 writes); by default the declared order.
    """
    devs: KitDevices = for_kit(kit)
    declared = list(pins) if pins is not None else port_order(module)
    try:
        raw = hdl21_text(module)
    except Exception as exc:  # hdl21 raises many types; any is a failed netlist
        raise NetlistError(f"hdl21 could not netlist {getattr(module, 'name', module)}: {exc}") from exc
    lines = normalise(raw)
    top_name = module.name

    # Subckt blocks: each opened once, closed, nothing outside them.
    order: list[str] = []
    current = None
    for line in lines:
        toks = line.split()
        if toks[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in hdl21 output: {line}")
            current = toks[1]
            if current in order:
                raise NetlistError(f"subckt {current} written twice")
            order.append(current)
        elif toks[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subckt")
            current = None
        elif current is None:
            raise NetlistError(f"statement outside any subckt: {line}")
    if current is not None:
        raise NetlistError(f"subckt {current} has no .ends")
    if top_name not in order:
        raise NetlistError(f"hdl21 wrote no subckt named {top_name}; it wrote {order}")
    if order[-1] != top_name:
        raise NetlistError(f"top module {top_name} is not the last subckt written ({order})")

    models = devs.by_model()
    defined_pins: dict[str, list[str]] = {}
    for line in lines:
        toks = line.split()
        if toks[0] == ".subckt":
            defined_pins[toks[1]] = [t for t in toks[2:] if "=" not in t]

    # The top's pins in declared order.
    written = defined_pins[top_name]
    if written != declared:
        if sorted(written) != sorted(declared):
            raise NetlistError(f"top subckt {top_name}: hdl21 wrote pins {written}, the module declares {declared}")
        for i, line in enumerate(lines):
            toks = line.split()
            if toks[0] == ".subckt" and toks[1] == top_name:
                lines[i] = " ".join([".subckt", top_name, *declared, *[t for t in toks[2:] if "=" in t]])
        defined_pins[top_name] = declared

    # Element checks.
    problems: list[str] = []
    for line in lines:
        toks = line.split()
        if toks[0] in (".subckt", ".ends"):
            continue
        if not toks[0].lower().startswith("x"):
            problems.append(f"not a subckt call (no ideal elements in a cell): {line}")
            continue
        nodes = [t for t in toks[1:] if "=" not in t]
        params = [t for t in toks[1:] if "=" in t]
        if not nodes:
            problems.append(f"instance with no subckt name: {line}")
            continue
        sub, pins = nodes[-1], nodes[:-1]
        if sub in models:
            dev = models[sub]
            if len(pins) != len(dev.pins):
                problems.append(f"{toks[0]}: {sub} takes {len(dev.pins)} pins, got {len(pins)}")
            names = [p.split("=", 1)[0] for p in params]
            if names != list(dev.params):
                problems.append(f"{toks[0]}: {sub} parameters {names}, the kit's are {list(dev.params)}")
            for p in params:
                k, v = p.split("=", 1)
                if k in LENGTH_PARAMS and devs.length_unit == "m":
                    mu = _UM_SUFFIX_RE.match(v)
                    if not mu:
                        problems.append(f"{toks[0]}: {k}={v} is not a micrometre number with the u suffix "
                                        f"(kit {devs.kit_name} takes metres: e.g. {k}=5u)")
                        continue
                    x = float(mu.group(1))
                elif not _NUM_RE.match(v):
                    problems.append(f"{toks[0]}: {k}={v} is not a plain number (no unit suffix, no expression)")
                    continue
                else:
                    x = float(v)
                if not math.isfinite(x) or x <= 0:
                    problems.append(f"{toks[0]}: {k}={v} must be positive")
                if k in COUNT_PARAMS and x != int(x):
                    problems.append(f"{toks[0]}: {k}={v} must be an integer")
        elif sub in defined_pins:
            if len(pins) != len(defined_pins[sub]):
                problems.append(f"{toks[0]}: {sub} takes {len(defined_pins[sub])} pins, got {len(pins)}")
            if params:
                problems.append(f"{toks[0]}: parameters on a call of the project's own subckt {sub}: {params}")
        else:
            problems.append(f"{toks[0]}: calls {sub}, which is neither defined here nor a kit device")
    if problems:
        raise NetlistError("; ".join(problems))

    if name is not None and name != top_name:
        if name in defined_pins or name in models:
            raise NetlistError(f"cannot rename {top_name} to {name}: the name is taken")
        for i, line in enumerate(lines):
            toks = line.split()
            if toks[0] == ".subckt" and toks[1] == top_name:
                lines[i] = " ".join([".subckt", name, *toks[2:]])
        top_name = name

    out = [f"* {top_name}: netlisted by hdl21 {h.__version__} (vlsirtools SpiceNetlister), normalised by irtad.netlist",
           f"* kit {devs.kit_name}: sizes in {devs.length_unit}"
           + (" (micrometre numbers with the u suffix)" if devs.length_unit == "m" else "")]
    current_name = None
    for line in lines:
        if line.startswith(".subckt"):
            current_name = line.split()[1]
        if line.startswith(".subckt") and out[-1] != "":
            out.append("")
        out.append(line)
        if line == ".ends":
            out[-1] = f".ends {current_name}"
            out.append("")
    return "\n".join(out).rstrip("\n") + "\n"
