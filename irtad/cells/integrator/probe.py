"""The loop-probe variant `integrator_lg` of a flat integrator netlist (schematic or extracted).

A loop gain needs a break point, and the whole integrator loop lies inside the cell. The variant is made from the
netlist under test: on FET lines only (a FET line calls an nmos or pmos model of a kit's device table: every kit
file's [devices.nmos] and [devices.pmos] model, read by fet_models(); the kits' model names differ, so the
netlist's own kit need not be known), every terminal on a node of net sump/sumn moves to sumpg/sumng (the
input-pair gates), every terminal on outp/outn moves to outpd/outnd (the second-stage drains), and the CMFB's
sense net (xamp_scm) becomes pin scm while FET terminals on it (the error-amplifier gate) move to scmg.
An extracted netlist splits a net into nodes `net.tN`: all nodes of the net count. Parasitic R and C stay on the
original nodes. Tying sumpg=sump, sumng=sumn, outpd=outp, outnd=outn, scmg=scm gives the original circuit back.

    .subckt integrator_lg <integrator pins> sumpg sumng outpd outnd scm scmg
"""

from __future__ import annotations

import re

from ...kit import known_kits, load_kit

FET_ROLES = ("nmos", "pmos")
SPLIT = {"sump": "sumpg", "sumn": "sumng", "outp": "outpd", "outn": "outnd"}
CM_SENSE = "xamp_scm"
EXTRA_PINS = ["sumpg", "sumng", "outpd", "outnd", "scm", "scmg"]


class ProbeError(ValueError):
    pass


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+"):
            if not out:
                raise ProbeError("continuation line without a line before it")
            out[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            out.append(s)
    return out


def fet_models() -> frozenset[str]:
    """The FET model names (lower case) of every kit file's device table ([devices.nmos], [devices.pmos])."""
    out = set()
    for name in known_kits():
        devices = load_kit(name)["devices"]
        for role in FET_ROLES:
            model = devices.get(role, {}).get("model")
            if not isinstance(model, str) or not model:
                raise ProbeError(f"kit {name} names no {role} model in its device table")
            out.add(model.lower())
    return frozenset(out)


def base_net(node: str) -> str:
    """`sump.t6`, `sump.n0` -> `sump`: the net a node of an extracted netlist belongs to (terminal and
    internal nodes of extresist)."""
    return re.sub(r"\.[tn]\d+$", "", node.lower())


def variant(text: str, top: str = "integrator", fets: frozenset[str] | None = None) -> str:
    """The loop-probe variant of `top` in `text`; `fets`: the FET model names (default fet_models())."""
    fets = fet_models() if fets is None else frozenset(f.lower() for f in fets)
    body, pins, inside = [], None, False
    for s in _lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            t = low.split()
            if t[1] == top:
                if pins is not None:
                    raise ProbeError(f"two subckts named {top}")
                pins = [x for x in t[2:] if "=" not in x]
                inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside:
            body.append(s)
    if pins is None:
        raise ProbeError(f"no subckt {top} in the netlist")
    for p in SPLIT:
        if p not in pins:
            raise ProbeError(f"pin {p} missing on {top}")
    def is_fet(model):
        return model is not None and model.lower() in fets

    parsed = []
    for s in body:
        toks = s.split()
        name = toks[0]
        pos = [i for i, x in enumerate(toks) if "=" not in x]
        if name[0] in "xX":
            mi = pos[-1]
            parsed.append((name, toks[1:mi], toks[mi], toks[mi + 1:]))
        elif name[0] in "rRcC":
            parsed.append((name, toks[1:3], None, toks[3:]))
        else:
            raise ProbeError(f"unexpected element: {s}")
    # The node of the CM sense net that becomes pin scm: the bare net name where it exists (schematic),
    # else the first node of the net on a non-FET element (extracted: nodes xamp_scm.tN joined by wiring R).
    cm_nodes = sorted({n.lower() for _, nodes, model, _ in parsed for n in nodes
                       if base_net(n) == CM_SENSE and not is_fet(model)})
    if not cm_nodes:
        raise ProbeError(f"CM sense net {CM_SENSE} not found on any resistor or capacitor")
    cm_pin_node = CM_SENSE if CM_SENSE in cm_nodes else cm_nodes[0]
    moved = {k: 0 for k in [*SPLIT, "scm"]}
    out = []
    for name, nodes, model, params in parsed:
        new = []
        for n in nodes:
            b = base_net(n)
            if b == CM_SENSE and is_fet(model):
                moved["scm"] += 1
                new.append("scmg")
            elif b == CM_SENSE and n.lower() == cm_pin_node:
                new.append("scm")
            elif is_fet(model) and b in SPLIT:
                moved[b] += 1
                new.append(SPLIT[b])
            else:
                new.append(n)
        out.append(" ".join([name, *new, *([model] if model else []), *params]))
    for k, v in moved.items():
        if v == 0:
            raise ProbeError(f"no FET terminal found on net {k}: cannot break the loop there")
    head = f"* loop-probe variant of {top}; FET terminals moved: {moved}"
    return "\n".join([head, f".subckt {top}_lg {' '.join(pins)} {' '.join(EXTRA_PINS)}", *out,
                      f".ends {top}_lg"]) + "\n"
