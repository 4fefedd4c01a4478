"""The kit-neutral part of the layout writers (irtad.layout.magic, irtad.layout.klayout).

Netlist parsing and flattening of one ``.subckt`` into Devices, matched-pair finding, the
symmetric arrangement of a row (pairs mirrored about x = 0, common-centroid groups A B B A
at its centre) and the split of a long device list into rows.  Coordinates are integers on
the caller's grid; ``arrange_row`` and ``split_rows`` work on any cell object with ``name``,
``dev`` (a Device), ``ext`` (footprint x1, y1, x2, y2 in local coordinates), ``cc``
(common-centroid slot or None), ``mirror`` and ``X``.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def parse_value(text: str) -> float:
    """A SPICE number.  Sizes in our netlists are plain um numbers; a scale suffix is an error
    for w and l (checked by the caller), but is parsed here."""
    t = text.strip().strip("'\"{}").lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", t)
    if not m:
        raise ValueError(f"cannot parse number {text!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= _SUFFIX[m.group(2)]
    return v


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError("continuation line without a line before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


@dataclass
class Subckt:
    name: str
    pins: list[str]
    lines: list[str]


def parse_subckts(text: str) -> dict[str, Subckt]:
    """All .subckt blocks of a SPICE text (names lower-cased)."""
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(text):
        low = line.lower()
        toks = low.split()
        if toks[0] == ".subckt":
            if cur is not None:
                raise ValueError(f"nested .subckt in {cur.name}")
            pins = [t for t in toks[2:] if "=" not in t]
            cur = Subckt(toks[1], pins, [])
        elif toks[0] == ".ends":
            if cur is None:
                raise ValueError(".ends without .subckt")
            subs[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.lines.append(low)
    if cur is not None:
        raise ValueError(f".subckt {cur.name} has no .ends")
    return subs


def _split_instance(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    line = re.sub(r"\s*=\s*", "=", line)
    toks = line.split()
    name = toks[0]
    params: dict[str, str] = {}
    rest: list[str] = []
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k] = v
        else:
            rest.append(t)
    if len(rest) < 2:
        raise ValueError(f"instance line too short: {line!r}")
    return name, rest[:-1], rest[-1], params


@dataclass
class Device:
    name: str          # flattened instance name (sanitised, no dots)
    kind: str          # nmos | pmos | mimcap | hres
    model: str
    nets: dict[str, str]
    params: dict[str, float]
    order: int = 0     # position in the flattened netlist
    inner: list[str] = field(default_factory=list)  # merged series resistor: inner nets, from r0 on


def kit_models(kit: dict) -> dict[str, tuple[str, list[str]]]:
    """model name -> (device kind key of the kit, pin names)."""
    out = {}
    for key, d in kit["devices"].items():
        out[d["model"].lower()] = (key, [p.lower() for p in d["pins"]])
    return out


def flatten(text: str, cell: str, kit: dict, length_unit: str = "um") -> tuple[list[str], list[Device]]:
    """Flatten ``cell`` of ``text``: X instances of subckts defined in the same text are
    expanded (instance names joined with '_', internal nets prefixed); X calls of the kit's
    models become Devices.  Returns (pins of cell, devices).

    ``length_unit`` is the netlist's convention for w and l (a kit file's
    ``netlist_length_unit``): "um", plain micrometre numbers (a unit suffix is refused), or
    "m", SPICE values in metres such as ``w=5u`` (converted to micrometres in the Device)."""
    subs = parse_subckts(text)
    cell = cell.lower()
    if cell not in subs:
        raise ValueError(f"subckt {cell} not found (have {sorted(subs)})")
    models = kit_models(kit)
    devices: list[Device] = []

    def walk(sc: Subckt, prefix: str, netmap: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise ValueError("subckt nesting too deep (recursion?)")
        for line in sc.lines:
            if line.startswith("."):
                raise ValueError(f"unsupported control line in {sc.name}: {line!r}")
            if line[0] != "x":
                raise ValueError(f"only X subcircuit calls are supported: {line!r}")
            name, nodes, target, params = _split_instance(line)

            def mapnet(n: str) -> str:
                if n in netmap:
                    return netmap[n]
                if n == "0":
                    return "0"
                return f"{prefix}{n}" if prefix else n

            nets = [mapnet(n) for n in nodes]
            full = (prefix + name).replace(".", "_").replace("/", "_")
            if target in subs:
                child = subs[target]
                if len(child.pins) != len(nets):
                    raise ValueError(f"{name}: {len(nets)} nodes for {len(child.pins)} pins of {target}")
                walk(child, full + "_", dict(zip(child.pins, nets)), depth + 1)
            elif target in models:
                kind, pins = models[target]
                if len(pins) != len(nets):
                    raise ValueError(f"{name}: {len(nets)} nodes for {len(pins)} pins of {target}")
                pv = {k: parse_value(v) for k, v in params.items()}
                if length_unit == "um":
                    for k in ("w", "l"):
                        if k in params and re.search(r"[a-z]\s*$", params[k].strip("'\"{} ")):
                            raise ValueError(f"{name}: {k}={params[k]} has a unit suffix; use plain um")
                elif length_unit == "m":
                    for k in ("w", "l"):
                        if k in pv:
                            pv[k] = round(pv[k] * 1e6, 6)
                else:
                    raise ValueError(f"unknown netlist length unit {length_unit!r} (um or m)")
                devices.append(Device(full, kind, target, dict(zip(pins, nets)), pv, len(devices)))
            else:
                raise ValueError(f"{name}: unknown subckt/model {target}")

    top = subs[cell]
    walk(top, "", {p: p for p in top.pins}, 0)
    return top.pins, devices


_COMPL = {("p", "n"), ("n", "p"), ("1", "2"), ("2", "1"), ("a", "b"), ("b", "a"), ("l", "r"), ("r", "l")}


def _size_key(d: Device) -> tuple:
    return (d.kind, d.model, tuple(sorted((k, round(v, 4)) for k, v in d.params.items())))


def _pair_names(na: str, nb: str) -> int:
    """0: not a pair; 1: na is the left member; -1: nb is the left member.  Names must be
    equal except at one position, holding complementary characters (p/n, a/b, l/r, 1/2)
    or consecutive digits odd/even (3/4, 5/6, 7/8)."""
    if len(na) != len(nb) or na == nb:
        return 0
    diff = [i for i in range(len(na)) if na[i] != nb[i]]
    if len(diff) != 1:
        return 0
    i = diff[0]
    a, b = na[i], nb[i]
    if i + 1 < len(na) and na[i + 1].isdigit() and (a.isdigit() or b.isdigit()):
        return 0      # part of a longer number (xm12 / xm22)
    if i > 0 and na[i - 1].isdigit() and a.isdigit():
        return 0
    if (a, b) in _COMPL:
        return 1 if (a, b) in {("p", "n"), ("1", "2"), ("a", "b"), ("l", "r")} else -1
    if a.isdigit() and b.isdigit():
        x, y = int(a), int(b)
        if x % 2 == 1 and y == x + 1:
            return 1
        if y % 2 == 1 and x == y + 1:
            return -1
    return 0


def find_pairs(devs: list[Device], hint_pairs: list[list[str]] | None = None) -> list[tuple[Device, Device]]:
    """Matched pairs: from hints first, then same model and sizes with names that differ
    in one character only (p/n, a/b, l/r, 1/2, or odd/even digits 3/4, 5/6, ...)."""
    by = {d.name.lower(): d for d in devs}
    used: set[str] = set()
    pairs: list[tuple[Device, Device]] = []
    for hp in hint_pairs or []:
        a, b = hp[0].lower(), hp[1].lower()
        if a in by and b in by and a not in used and b not in used:
            pairs.append((by[a], by[b]))
            used |= {a, b}
    for i, a in enumerate(devs):
        for b in devs[i + 1:]:
            na, nb = a.name.lower(), b.name.lower()
            if na in used or nb in used or _size_key(a) != _size_key(b):
                continue
            r = _pair_names(na, nb)
            if r:
                pairs.append((a, b) if r > 0 else (b, a))
                used |= {na, nb}
    return pairs


def arrange_row(cells: list[Cell], pairs: list[tuple[str, str]], gap: int = 0,
                allow_mirror: bool = True) -> int:
    """Order a row symmetrically and set X (centred on 0) and mirror.  Pairs go outwards
    from the centre in netlist order, single cells in the middle; the right member of each
    pair is mirrored.  Returns the row width.

    A row holding common-centroid groups (cells with ``cc`` set, see ``centroid_halves``)
    puts them at the centre, nested in group order: the first group reads A B | B A about
    x = 0, the next A B ... B A around it, so every device of every group has its finger
    centroid on x = 0.  The single cells then go left and right of that block, split to
    balance their widths; the narrower side gets an empty gap so that the pairs further out
    stay mirror-symmetric about x = 0.  Right-hand halves are mirrored."""
    byname = {c.name: c for c in cells}
    in_pair = set()
    plist = []
    for a, b in pairs:
        if a in byname and b in byname:
            plist.append((byname[a], byname[b]))
            in_pair |= {a, b}
    ccs = [c for c in cells if c.cc is not None and c.name not in in_pair]
    singles = [c for c in cells if c.name not in in_pair and c.cc is None]
    plist.sort(key=lambda ab: min(ab[0].dev.order, ab[1].dev.order))
    singles.sort(key=lambda c: c.dev.order)
    left = [a for a, _ in reversed(plist)]
    right = [b for _, b in plist]
    mirrored = {c.name for c in right}
    pad_left = pad_right = 0
    if ccs:
        groups: dict[int, dict[int, Cell]] = {}
        for c in ccs:
            groups.setdefault(c.cc[0], {})[c.cc[1]] = c
        cc_left: list[Cell] = []
        cc_right: list[Cell] = []
        for gi in sorted(groups):
            gr = groups[gi]
            if sorted(gr) != [0, 1, 2, 3]:
                raise ValueError(f"common-centroid group {gi} is not complete in one row: "
                                 f"{sorted(c.name for c in gr.values())}")
            cc_left = [gr[0], gr[1]] + cc_left
            cc_right = cc_right + [gr[2], gr[3]]
        mirrored |= {c.name for c in cc_right}
        sl: list[Cell] = []
        sr: list[Cell] = []
        wl = wr = 0
        for c in singles:
            w = c.ext[2] - c.ext[0] + gap
            if wl <= wr:
                sl.append(c)
                wl += w
            else:
                sr.append(c)
                wr += w
        pad_left, pad_right = max(0, wr - wl), max(0, wl - wr)
        mid = list(reversed(sl)) + cc_left + cc_right + sr
    else:
        mid = singles
    seq = left + mid + right
    for c in seq:
        c.mirror = allow_mirror and c.name in mirrored
    # widths from ext (mirror flips ext)
    widths = []
    for c in seq:
        x1, _, x2, _ = c.ext
        lo, hi = (-x2, -x1) if c.mirror else (x1, x2)
        widths.append((lo, hi))
    # empty gaps that keep the pairs symmetric when the singles beside a centroid block differ in width
    pads = [0] * (len(seq) + 1)
    pads[len(left)] = pad_left
    pads[len(left) + len(mid)] = pad_right
    total = sum(hi - lo for lo, hi in widths) + gap * (len(seq) - 1) + sum(pads)
    x = -total // 2
    for c, (lo, hi), pd in zip(seq, widths, pads):
        x += pd
        c.X = x - lo
        x += (hi - lo) + gap
    cells[:] = seq
    return total


def split_rows(cells: list[Cell], pairs: list[tuple[str, str]], max_w: int) -> list[list[Cell]]:
    """Greedy split of a device list into rows no wider than max_w (pairs stay together)."""
    pmap = {}
    for a, b in pairs:
        pmap[a] = b
        pmap[b] = a
    units: list[list[Cell]] = []
    seen: set[str] = set()
    byname = {c.name: c for c in cells}
    for c in sorted(cells, key=lambda c: c.dev.order):
        if c.name in seen:
            continue
        u = [c]
        seen.add(c.name)
        if c.cc is not None:
            u = [x for x in cells if x.cc is not None and x.cc[0] == c.cc[0]]
            seen.update(x.name for x in u)
        elif c.name in pmap and pmap[c.name] in byname:
            u.append(byname[pmap[c.name]])
            seen.add(pmap[c.name])
        units.append(u)
    rows: list[list[Cell]] = [[]]
    width = 0
    for u in units:
        uw = sum(c.ext[2] - c.ext[0] for c in u)
        if rows[-1] and width + uw > max_w:
            rows.append([])
            width = 0
        rows[-1].extend(u)
        width += uw
    return rows
