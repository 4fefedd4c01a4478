"""A reader of flat GDSII streams, enough to hold a written layout against its plan: the bounding box of the
boundaries and boxes of the one structure a layout writer wrote (irtad.layout.klayout's run_layout)."""

from __future__ import annotations

import struct


# The structure in which KLayout stores a layout's persisted meta info (the writer's declared pin order): it holds
# references carrying properties, no shapes of the cell; it is read past, never measured.
CONTEXT_INFO = "$$$CONTEXT_INFO$$$"


def gds_bbox(path: str, cell: str) -> tuple[float, float, float, float]:
    """Bounding box (um) of the boundaries and boxes of a flat GDSII file holding exactly one structure,
    `cell` (besides KLayout's meta-info structure CONTEXT_INFO, whose contents are skipped), with a database
    unit of 1 nm.  Raises RuntimeError on anything else (a reference to another cell in `cell`, a path, a
    truncated or garbled record stream)."""
    try:
        data = open(path, "rb").read()
    except OSError as e:
        raise RuntimeError(f"cannot read {path}: {e}") from None
    pos, names, xs, ys = 0, [], [], []
    elem = None
    units_ok = ended = False
    in_context = False
    while pos < len(data):
        if pos + 4 > len(data):
            raise RuntimeError(f"{path}: truncated record header at byte {pos}")
        ln, rt, dt = struct.unpack(">HBB", data[pos:pos + 4])
        if ln < 4 or pos + ln > len(data):
            raise RuntimeError(f"{path}: garbled record (length {ln}) at byte {pos}")
        body = data[pos + 4:pos + ln]
        if pos == 0 and rt != 0x00:
            raise RuntimeError(f"{path} is not a GDSII stream (no HEADER record)")
        if rt == 0x03:                                    # UNITS: two 8-byte GDS reals
            uu, mu = _gds_real(body[:8]), _gds_real(body[8:16])
            units_ok = abs(mu - 1e-9) < 1e-15
            if not units_ok:
                raise RuntimeError(f"{path}: database unit {mu} m, expected 1e-9")
        elif rt == 0x06:                                  # STRNAME
            names.append(body.rstrip(b"\0").decode("ascii", "replace"))
            in_context = names[-1] == CONTEXT_INFO
        elif rt == 0x07:                                  # ENDSTR
            in_context = False
        elif in_context:                                  # KLayout's meta-info structure: read past
            pass
        elif rt in (0x08, 0x2D):                          # BOUNDARY, BOX
            elem = rt
        elif rt == 0x0C:                                  # TEXT
            elem = rt
        elif rt in (0x09, 0x0A, 0x0B):                    # PATH, SREF, AREF
            raise RuntimeError(f"{path}: record type {rt:#x} (path or cell reference) in a flat cell")
        elif rt == 0x10 and elem in (0x08, 0x2D):         # XY
            vals = struct.unpack(f">{len(body) // 4}i", body)
            xs.extend(vals[0::2])
            ys.extend(vals[1::2])
        elif rt == 0x11:                                  # ENDEL
            elem = None
        elif rt == 0x04:                                  # ENDLIB
            ended = True
            break
        pos += ln
    if not ended:
        raise RuntimeError(f"{path}: no ENDLIB record (truncated)")
    if not units_ok:
        raise RuntimeError(f"{path}: no UNITS record")
    if [n for n in names if n != CONTEXT_INFO] != [cell] or names.count(CONTEXT_INFO) > 1:
        raise RuntimeError(f"{path}: structures {names}, expected exactly [{cell!r}] (and KLayout's {CONTEXT_INFO})")
    if not xs:
        raise RuntimeError(f"{path}: no shapes")
    return (min(xs) / 1000, min(ys) / 1000, max(xs) / 1000, max(ys) / 1000)


def _gds_real(b: bytes) -> float:
    if len(b) != 8:
        raise RuntimeError("garbled GDS real")
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp
