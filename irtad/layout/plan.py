"""The kit-neutral part of the layout writers (irtad.layout.magic, irtad.layout.klayout).

Netlist parsing and flattening of one ``.subckt`` into Devices, matched-pair finding, the
symmetric arrangement of a row (pairs mirrored about x = 0, common-centroid groups A B B A
at its centre) and the split of a long device list into rows.  Coordinates are integers on
the caller's grid; ``arrange_row`` and ``split_rows`` work on any cell object with ``name``,
``dev`` (a Device), ``ext`` (footprint x1, y1, x2, y2 in local coordinates), ``cc``
(common-centroid slot or None), ``mirror`` and ``X``.

Also the steps both writers take alike, with what differs per kit as arguments: the cells of
the devices with common-centroid halves (``plan_cells``, the writer's cell maker passed in),
the rows (``device_rows``), MIM column heights (``cap_columns``), the walk along a resistor
chain (``walk_chain``), the routing channels (``Channel``; left-edge track packing
``assign_tracks`` with the writer's ``TrackRules``; ``stack_up`` of rows and channels), the
search for a free vertical column (``Columns``), the spacing sweep over routing shapes
(``spacing_conflicts``) and the ``# cell:`` line of a layout script (``script_cell``).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Callable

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


def cap_columns(m: int, max_col: int | None = None) -> list[int]:
    """Split m parallel MIM units into columns (heights), tallest first; max_col units at most per
    column (default: the ceiling of the square root of m)."""
    if max_col is None:
        max_col = max(1, math.ceil(math.sqrt(m) - 1e-9))
    ncol = math.ceil(m / max_col)
    base, extra = divmod(m, ncol)
    return [base + (1 if i < extra else 0) for i in range(ncol)]


# ----------------------------------------------------------------------------------------
# Resistor chains: inner nodes touch exactly two resistor ends and nothing else
# ----------------------------------------------------------------------------------------

def terminals(devs: list[Device]) -> dict[str, list[tuple[Device, str]]]:
    """Net -> the (device, port) ends on it, in device order."""
    terms: dict[str, list[tuple[Device, str]]] = {}
    for d in devs:
        for k, n in d.nets.items():
            terms.setdefault(n, []).append((d, k))
    return terms


def walk_chain(d: Device, inner: set[str], terms: dict[str, list[tuple[Device, str]]],
               ends: tuple[str, str]) -> tuple[list[Device], list[str], str, str]:
    """The resistor chain through d (its two end ports named ``ends``; nets in ``inner`` join two
    segments): (segments from one end, inner nets in that order, first end net, last end net).
    The walk starts from the end reached first through the first port; a lone resistor reads
    from its first port.  Raises ValueError on a loop of resistors."""
    a, b = ends
    cur, came = d, None
    while True:
        nxt = None
        for k in ends:
            n = cur.nets[k]
            if n in inner:
                other = [t[0] for t in terms[n] if t[0] is not cur][0]
                if other is not came:
                    nxt = other
                    break
        if nxt is None:
            break
        came, cur = cur, nxt
        if cur is d:
            raise ValueError(f"resistor loop through {d.name}")
    outer = [cur.nets[k] for k in ends if cur.nets[k] not in inner]
    first = here = outer[0] if outer else cur.nets[a]
    chain, inner_seq = [cur], []
    while True:
        other_net = cur.nets[b] if cur.nets[a] == here else cur.nets[a]
        if other_net not in inner:
            return chain, inner_seq, first, other_net
        cur = [t[0] for t in terms[other_net] if t[0] is not cur][0]
        here = other_net
        chain.append(cur)
        inner_seq.append(other_net)


# ----------------------------------------------------------------------------------------
# Cells and rows from the devices
# ----------------------------------------------------------------------------------------

def plan_cells(devs: list[Device], hints: dict, make: Callable[[Device], list],
               halves: Callable[[Device], tuple[Device, Device]], same: Callable[[Device], object] = _size_key,
               missing: str = "") -> tuple[list, list[tuple[str, str]]]:
    """The cells of the devices and the matched pairs of cell names.  ``make`` draws a device as its
    cells.  In each common-centroid hint group [A, B] (two FETs equal in ``same`` and bulk) each device
    is drawn as its two halves (``halves``), their ``cc`` set to (group, slot) so that arrange_row reads
    slots 0 1 | 2 3 as A B | B A; the other devices pair by ``find_pairs`` with the hint pairs.
    ``missing`` is added to the error naming a group device that is not there."""
    by_name = {d.name: d for d in devs}
    cc_of: dict[str, tuple[int, int]] = {}     # device name -> (group, 0 for A / 1 for B)
    for gi, grp in enumerate(hints.get("common_centroid") or []):
        names = [n.lower() for n in grp]
        if len(names) != 2:
            raise ValueError(f"common_centroid group {grp}: give two device names [A, B]")
        for n in names:
            if n not in by_name:
                raise ValueError(f"common_centroid: no device {n}{missing}")
            if n in cc_of:
                raise ValueError(f"common_centroid: {n} is in two groups")
        da, db = by_name[names[0]], by_name[names[1]]
        if da.kind not in ("nmos", "pmos"):
            raise ValueError(f"common_centroid: {da.name} is not a FET")
        if same(da) != same(db) or da.nets["b"] != db.nets["b"]:
            raise ValueError(f"common_centroid: {da.name} and {db.name} differ in model, size or bulk")
        cc_of[da.name], cc_of[db.name] = (gi, 0), (gi, 1)
    pairs_dev = find_pairs([d for d in devs if d.name not in cc_of], hints.get("pairs"))

    cells: list = []
    cells_of: dict[str, list[str]] = {}
    for d in devs:
        if d.name in cc_of:
            gi, ab = cc_of[d.name]
            new = [c for h in halves(d) for c in make(h)]
            new[0].cc, new[1].cc = (gi, ab), (gi, 3 - ab)      # slots 0 1 | 2 3 read A B | B A
        else:
            new = make(d)
        cells.extend(new)
        cells_of[d.name] = [c.name for c in new]
    pairs: list[tuple[str, str]] = []
    for a, b in pairs_dev:
        pairs.extend(zip(cells_of[a.name], cells_of[b.name]))
    return cells, pairs


def device_rows(cells: list[Cell], pairs: list[tuple[str, str]], max_w: int, cap_gap: int,
                gap: int = 0) -> list[tuple[str, str, list[Cell]]]:
    """The rows, bottom to top, as (kind, pin side, cells): the MIM caps in one row (no pins on a
    channel side), the resistor rows (pins both sides), the NMOS rows (up), the PMOS rows grouped by
    body net, one well a row (down); each no wider than max_w (split_rows) and arranged by arrange_row:
    MIM columns cap_gap apart and never mirrored, the other cells gap apart."""
    rows: list[tuple[str, str, list[Cell]]] = []
    caps = [c for c in cells if c.dev.kind == "mimcap"]
    ress = [c for c in cells if c.dev.kind == "hres"]
    nmos = [c for c in cells if c.dev.kind == "nmos"]
    pmos = [c for c in cells if c.dev.kind == "pmos"]
    if caps:
        rows.append(("mimcap", "none", caps))
    for r in split_rows(ress, pairs, max_w) if ress else []:
        rows.append(("hres", "both", r))
    for r in split_rows(nmos, pairs, max_w) if nmos else []:
        rows.append(("nmos", "up", r))
    for b in sorted({c.body for c in pmos}):
        for r in split_rows([c for c in pmos if c.body == b], pairs, max_w):
            rows.append(("pmos", "down", r))
    for kind, side, rc in rows:
        arrange_row(rc, pairs, gap=cap_gap if kind == "mimcap" else gap, allow_mirror=kind != "mimcap")
    return rows


# ----------------------------------------------------------------------------------------
# Channels: horizontal tracks between the rows, vertical columns across them
# ----------------------------------------------------------------------------------------

@dataclass
class Channel:
    name: str
    side: str                                   # 'up': stubs come from the row below; 'down': from above
    stubs: list[tuple] = field(default_factory=list)                # (net, x, ...): the writer's stub
    extra_x: dict[str, set[int]] = field(default_factory=dict)      # net -> trunk / riser xs
    lines: list[list[tuple[str, int, int]]] = field(default_factory=list)  # per line: (net, x1, x2)
    line_w: list[int] = field(default_factory=list)
    line_y: list[int] = field(default_factory=list)
    y0: int = 0
    height: int = 0

    def nets(self) -> set[str]:
        return {s[0] for s in self.stubs} | set(self.extra_x)

    def track_of(self, net: str) -> tuple[int, int, int, int] | None:
        """(x1, x2, y centre, width) of the net's track in this channel, or None."""
        for i, line in enumerate(self.lines):
            for n, x1, x2 in line:
                if n == net:
                    return (x1, x2, self.line_y[i], self.line_w[i])
        return None


@dataclass(frozen=True)
class TrackRules:
    width: int          # a signal track
    power_width: int    # a power net's track
    space: int          # between track lines, and from a channel's tracks to its edges
    end: int            # a track beyond its outermost via centre


def assign_tracks(ch: Channel, power: set[str], rules: TrackRules) -> None:
    """Left-edge packing of the channel's nets (their stubs' and extra xs, widened by rules.end)
    onto lines of tracks; a line is as wide as its widest track; sets lines, line_w and height."""
    spans: dict[str, list[int]] = {}
    for net, x, *_ in ch.stubs:
        spans.setdefault(net, []).append(x)
    for net, xs in ch.extra_x.items():
        spans.setdefault(net, []).extend(xs)
    items = sorted(((min(xs) - rules.end, max(xs) + rules.end, net) for net, xs in spans.items()),
                   key=lambda t: (t[0], t[1], t[2]))
    lines: list[list[tuple[str, int, int]]] = []
    widths: list[int] = []
    for x1, x2, net in items:
        w = rules.power_width if net in power else rules.width
        for i, line in enumerate(lines):
            if line[-1][2] + 2 * rules.space <= x1:
                line.append((net, x1, x2))
                widths[i] = max(widths[i], w)
                break
        else:
            lines.append([(net, x1, x2)])
            widths.append(w)
    ch.lines, ch.line_w = lines, widths
    ch.height = sum(widths) + rules.space * (len(widths) + 1) if widths else 2 * rules.space


def place_channel(ch: Channel, y0: int, space: int) -> None:
    """Put the channel's bottom at y0: its lines' centres, space apart and from y0."""
    ch.y0 = y0
    y = y0 + space
    ch.line_y = []
    for w in ch.line_w:
        ch.line_y.append(y + w // 2)
        y += w + space


def stack_up(stack: list[tuple[str, object]], place_row: Callable[[int, int], int], space: int) -> None:
    """Place rows and channels from y = 0 upwards in stack order: place_row(row index, y) places a row
    and returns its top; two channels in a row stand space apart."""
    y = 0
    prev = None
    for typ, obj in stack:
        if typ == "row":
            y = place_row(obj, y)  # type: ignore[arg-type]
        else:
            if prev == "chan":
                y += space
            place_channel(obj, y, space)  # type: ignore[arg-type]
            y += obj.height  # type: ignore[attr-defined]
        prev = typ


def first_track(channels: list[Channel], net: str) -> tuple[int, int, int, int] | None:
    """The net's track in the lowest channel that has one."""
    return next((ch.track_of(net) for ch in channels if ch.track_of(net) is not None), None)


def track_rects(ch: Channel, layer: str) -> list[tuple[str, tuple[int, int, int, int], str]]:
    """The channel's tracks as (layer, rect, net)."""
    return [(layer, (x1, ch.line_y[i] - ch.line_w[i] // 2, x2, ch.line_y[i] + ch.line_w[i] // 2), net)
            for i, line in enumerate(ch.lines) for net, x1, x2 in line]


@dataclass
class Columns:
    """The x ranges of vertical wires taken so far; ``take`` finds a free column nearest a preferred x
    (tried at pref, pref + step, pref - step, ...: ``tries`` steps each way), at least ``space`` from
    every taken range, and takes it."""
    width: int
    space: int
    step: int
    tries: int
    what: str
    taken: list[tuple[int, int]] = field(default_factory=list)

    def take(self, pref: int) -> int:
        half = self.width // 2
        for k in range(0, self.tries):
            for sgn in (1, -1):
                x = pref + sgn * k * self.step
                lo, hi = x - half - self.space, x + half + self.space
                if all(hi <= a or lo >= b for a, b in self.taken):
                    self.taken.append((x - half, x + half))
                    return x
        raise RuntimeError(f"no free {self.what} column")


def spacing_conflicts(shapes: list[tuple[str, tuple[int, int, int, int], str]],
                      space: dict[str, int]) -> list[tuple[str, str, str, tuple, tuple]]:
    """Pairs of shapes (layer, rect, net) of different nets on a layer of ``space`` that stand closer
    than its minimum space (or overlap): (layer, net, net, rect, rect), by a sweep along x."""
    bad = []
    for layer, sp in space.items():
        items = sorted((r for r in shapes if r[0] == layer), key=lambda t: t[1][0])
        active: list[tuple[str, tuple[int, int, int, int], str]] = []
        for it in items:
            x1 = it[1][0]
            active = [a for a in active if a[1][2] + sp > x1]
            for a in active:
                if a[2] == it[2]:
                    continue
                r1, r2 = a[1], it[1]
                dx = max(r2[0] - r1[2], r1[0] - r2[2], 0)
                dy = max(r2[1] - r1[3], r1[1] - r2[3], 0)
                if dx < sp and dy < sp:
                    bad.append((layer, a[2], it[2], r1, r2))
            active.append(it)
    return bad


# ----------------------------------------------------------------------------------------
# The layout scripts
# ----------------------------------------------------------------------------------------

def script_cell(path: str) -> str:
    """The cell of a layout script: its one ``# cell: NAME`` line (NAME a plain identifier), else
    RuntimeError."""
    with open(path) as f:
        cells = re.findall(r"^# cell: (\S+)$", f.read(), re.M)
    if len(cells) != 1 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cells[0]):
        raise RuntimeError(f"layout script {path} must hold one '# cell: NAME' line, found {cells}")
    return cells[0]
