"""Layout script of the integrator, written by the layout writer the kit file names ([kit] layout_tool): Magic Tcl
(irtad.layout.magic, SKY130) or a KLayout Python script with the kit's PCells (irtad.layout.klayout, SG13G2).

Placement (both writers, the same hints): MIM caps in the bottom row, resistors above them, then NMOS and PMOS rows;
the input pair in common centroid (each device drawn as two halves, placed A B B A at the centre of the NMOS row);
the other matched pairs (loads, second stage, sinks, Miller caps, input resistors, integrating caps) mirrored about
the cell's vertical axis.
"""

from __future__ import annotations

from pathlib import Path

from ...layout.klayout import layout_py
from ...layout.magic import layout_tcl

WRITERS = {"magic": layout_tcl, "klayout": layout_py}

# Common-centroid groups [A, B]: each device split in two halves, placed A B B A about the axis.
CENTROID = [
    ["xamp_xm1", "xamp_xm2"],
]

# Matched pairs, left and right of the axis (flattened instance names of the schematic).
PAIRS = [
    ["xamp_xm3", "xamp_xm4"],
    ["xamp_xm5", "xamp_xm6"],
    ["xamp_xm7b", "xamp_xm8b"],
    ["xamp_xcca", "xamp_xccb"],
    ["xrip", "xrin"],
    ["xcfp", "xcfn"],
]


def script(kit: dict, spice: str, out_dir: Path) -> str:
    writer = WRITERS[kit["kit"]["layout_tool"]]
    return writer(spice, "integrator", kit, str(out_dir), hints={"pairs": PAIRS, "common_centroid": CENTROID})
