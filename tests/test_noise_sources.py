"""What adds noise to the noise bench's figures, as ngspice lists it, against what the bench's header says.

The noise bench is run on the schematic at tt with ngspice's per-source summary (`noise ... 1`), and the noise
sources ngspice lists are read from `display`. The kit's xhigh_po model gives each resistor body a value that
depends on its voltage; ngspice makes such a resistor a behavioural element without noise, so of an xhigh_po
resistor only its two head resistors are noisy. The bench's header must say so.
"""

from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from irtad.cells.integrator import generator, measure
from irtad.cells.integrator.load import topology_load
from irtad.corners import corner_conditions, corner_lib
from irtad.kit import load_kit, pdk_root
from irtad.ngspice import spiceinit_text

KIT = load_kit("sky130A")


@pytest.fixture(scope="module")
def listed(tmp_path_factory):
    d = tmp_path_factory.mktemp("noise_sources")
    net = d / "integrator.spice"
    net.write_text(generator.schematic(KIT))
    bench = next(b for b in measure.benches(topology_load("sky130A", "cifb")) if b.name == "noise")
    vdd, temp = corner_conditions(KIT, "tt")
    deck = bench.render(kit=KIT, corner_lib=corner_lib(KIT, "tt", pdk_root()), duts={"": f'.include "{net}"'},
                        vdd=vdd, temp=temp)
    deck = deck[:deck.index(".control")] + (".control\nop\nnoise v(outp,outn) Vd lin 1 1e3 1e3 1\ndisplay\n"
                                            "setplot previous\ndisplay\n.endc\n.end\n")
    (d / "deck.cir").write_text(deck)
    (d / ".spiceinit").write_text(spiceinit_text(KIT))
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    p = subprocess.run([exe, "-b", "deck.cir"], cwd=d, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr[-2000:]
    names = set(re.findall(r"^\s*onoise[._](\S+?)\s*:", p.stdout, re.M))
    assert "spectrum" in names, p.stdout[-2000:]
    return {n for n in names if not n.endswith(("_thermal", "_1overf"))} - {"spectrum"}


def test_loads_and_resistor_heads_are_noisy_bodies_are_not(listed):
    assert {"rlp", "rln"} <= listed
    for res in ("xrip", "xrin", "xamp_xrza", "xamp_xrzb", "xamp_xrsa0", "xamp_xrcb9"):
        assert {f"r.x1.{res}.x0.rend1", f"r.x1.{res}.x0.rend2"} <= listed, res
    assert not [n for n in listed if "rbody" in n]
    assert not [n for n in listed if re.search(r"\b(lfb|vd|ep|en|vcmr|vsup|ib|vl)\b", n)]
    assert [n for n in listed if n.startswith("m.x1.xamp_xm1.")], "the input pair is noisy"


def test_noise_bench_header_says_which_elements_add_noise():
    head = "\n".join(ln for ln in (measure.BENCH_DIR / "noise.cir").read_text().splitlines() if ln.startswith("*"))
    noisy = head[head.index("What adds noise"):head.index("What adds none")]
    none = head[head.index("What adds none"):head.index("Results:")]
    assert "RLp/RLn" in noisy and "head resistors" in noisy and "every FET" in noisy
    assert "body of each xhigh_po resistor" in none and "input resistors add no" in none
    assert "inductors" in none and "ideal sources" in none
