"""Generator of the active-RC integrator and its amplifier, as hdl21 modules: one generator for both kits.

Amplifier (`amp`): fully differential, two stages, Miller compensation with nulling resistors.
  bias      XMB0 diode-connected nfet takes the bias current that flows into pin ibias
  stage 1   XM1/XM2 nfet input pair, XM0 nfet tail; pfet loads XM3/XM4 whose gates sit on the first stage's
            own common mode (cm1, sensed by resistor strings XRCA/XRCB), in parallel with XM3B/XM4B at a fixed
            bias (vbp from XMBN/XMBP)
  stage 2   XM5/XM6 pfet common source; nfet current sinks XM7B/XM8B driven by the output CMFB (and XM7A/XM8A
            at a fixed bias, where sized)
  Miller    XCCA/XCCB MIM caps from the first-stage outputs, in series with nulling resistors XRZA/XRZB
  CMFB      the outputs' common mode is sensed by resistor strings XRSA/XRSB (node scm) and compared with pin
            vcm by the nfet pair XMC1/XMC2 (tail XMC5, diode loads XMC3/XMC4); XMC6 mirrors into the diode XMC7,
            whose gate voltage vcmfb drives XM7B/XM8B: continuous-time, no switches.
  options   (AmpSizes fields, None = not drawn; the SKY130 sizes draw none): nfet cascodes XM1C/XM2C on the pair
            (gate vcas from the diode XMCD on the tail node, fed by XMCP), a cascoded tail XM0C (gate vtc from
            XMTD, fed by XMTP), MIM bypass caps across the CM sense strings (XCBA/XCBB on cm1, XCSA/XCSB on scm),
            an nfet in triode XMZA/XMZB (gate at vdd) in series with each nulling resistor.
Integrator (`integrator`): input resistors XRIP (inp->sump) and XRIN (inn->sumn), integrating caps XCFP
  (sump--outn) and XCFN (sumn--outp); the amplifier's inputs are sump (non-inverting) and sumn.
  Each MIM cap's bottom plate (the larger parasitic to substrate: met3 on SKY130, Metal5 on SG13G2) is on the
  low-impedance side: the amplifier output for the integrating caps, the nulling-resistor node for the Miller caps.

Sizes are in micrometres on both kits (irtad.devices writes them in each kit's convention). The schematic netlist
is written by hdl21 (irtad.netlist.to_spice) and flattened to one `.subckt integrator` whose pin order is PINS,
the same on both kits. What differs per kit is chosen by params_for() from the kit's name.

SKY130 (params_for: IntegratorParams()). R = 100 kOhm and C = 7.5 pF per side, the values the cell was built
with before `irtad synth` (synth's SKY130 values are 87.2 kOhm and 15.3 pF for CIFB): the SKY130 schematic stays
byte for byte the one its planted faults, records and design notes (docs/integrator.md) were made on
(tests/test_integrator_kits.py holds it against tests/cases/integrator/schematic_sky130A.spice).

SG13G2 (params_for: SG13G2_AMP, R and C from synth). Supply 1.2 V (1.08 V at ss, 125 C; 1.32 V at ff, -40 C),
input and output common mode vcm = vdd/2.
- R and C: synth's CIFB values for this kit (tests/cases/synth/cifb.toml, [kit."ihp-sg13g2".components] r_in and
  c1, read by _synth_rc through irtad.synth.checks.load_file): 66.1 kOhm (one rhigh segment, l = 20.31 um) and
  34.2 pF (six square MIM units of 61.61 um). CIFB rather than CIFF (68.8 kOhm, 20.9 pF) because its first
  integrator has the larger capacitor, hence the larger bottom-plate parasitic on the amplifier outputs (Metal5 to
  substrate, 7.136 aF/um2 in the kit's Magic extraction file: about 160 fF per side plus fringe), the harder case
  for row 2; the amplifier was not run with CIFF's values.
- Devices, as measured here in ngspice (scratch runs at W = 5 um, Vds = 0.4 V, 1 to 16 uA): sg13_lv_nmos turns on
  at Vgs 0.18 to 0.35 V in weak inversion but has an early voltage of only 0.9 to 5 V (gm/gds 18 to 46 even at
  L = 10 um); sg13_lv_pmos needs |Vgs| 0.34 to 0.6 V and has an early voltage of 5 to 24 V. Every high-impedance
  node therefore has only pfets or cascoded nfets on it where the gain is made.
- Input pair: nfets. A pfet pair at vcm = 0.54 V (ss) would sit with its sources near 1.0 V under a 1.08 V supply,
  with no room for a tail; the nfet pair's sources sit at 0.31 to 0.35 V. Short (L = 0.5 um) for little gate
  capacitance: through the 34 pF integrating cap the pair's gates load the outputs at the loop's crossover.
- Telescopic first stage (pair_cascode): the pair's own gds would limit the stage to its gm/gds of about 20 to 30.
  The cascode gates (vcas) stand one diode (XMCD) above the pair's own tail node, so the pair keeps its
  drain-source voltage when the input common mode moves. Operating point (op bench on these sizes): pair Vds
  0.10 / 0.13 / 0.09 V and cascode Vds 0.34 / 0.22 / 0.45 V at tt / ss / ff (first-stage outputs at 0.74 / 0.63 /
  0.88 V, one pfet Vsg below vdd).
- Cascoded tail (tail_cascode): through the benches' DC feedback (and at AC through the integrating caps) the
  summing-node common mode moves the tail node; a plain nfet tail (L = 4 um) then changes the first stage's current
  enough that this loop (tail -> first-stage CM -> second stage -> output CM -> summing nodes) had a gain above
  one: with the CMFB loop broken at its sense node, its loop gain had a right-half-plane pole (phase rising by
  about 200 deg at flat gain; cmfb_pm -13 to -35 deg on scratch sizings). Tail Vds (XM0 / XM0C) 0.22 / 0.08 V at
  tt, 0.24 / 0.04 V at ss, 0.19 / 0.16 V at ff: at ss the cascode is barely saturated and helps only in part
  (cmfb_pm and cm_all_pm at ss in docs/integrator.md show the loops there). A lower vtc (XMTD W/L 1/4) gave
  0.19 / 0.09 V at ss but, the nfet tail's current falling with its Vds, 6 % less first-stage current and a lower
  ss crossover (69 against 79 MHz).
- Loads: XM3 (gates at cm1, 1 MOhm strings of eight 38.5 um rhigh segments per side) carries about 9 uA and the
  fixed XM3B 2.6 uA; the second stage XM5 mirrors XM3 (the same 4/0.35 unit, 7 units against XM3's 2). With XM3
  carrying all of the load current, the first-stage CM loop (o1 -> strings -> cm1 -> XM3) rang (the all-CM loop
  gain crossed unity several times); with XM3B carrying most, the second stage's current became the difference of
  two mirrored currents and moved by 30 % from tt to ss. The bypass caps XCBA/XCBB (50 fF) across the cm1 strings
  take the strings' RC pole out of that loop.
- Second stage: pfet common source at L = 0.35 um (small gate on the first-stage output), about 33 uA per side at
  every corner; CMFB-driven nfet sinks only. Fixed sinks (sink_fixed) were tried: the benches then found a second
  stable state at ff, outputs at 0.19 V with the input pair cut off (summing nodes tied to the outputs at DC).
- Compensation: Miller MIM 0.66 pF per side (21 um square) in series with 3.8 kOhm of rhigh (l = 1.08 um) and the
  nfet XMZA/XMZB (W/L = 4/0.5, gate at vdd, in triode). The loop's crossover moves with the pair's gm (weak
  inversion: gm/Id ~ 1/T) and the MIM corner, 2.2 to 2.8 times from ss to ff with a poly nulling resistor alone;
  the nfet's resistance falls from ss to ff (higher vdd - vcm, mobility at -40 C), moving the nulling zero the
  other way (1.7 times with it).
- CMFB: error pair W/L = 4/1 (output CM within 12 mV of vcm at tt, ss, ff), bypass caps XCSA/XCSB (25 fF) across
  the output sense strings (4 x 38.5 um, 500 kOhm per side) for the CMFB loop's phase margin.
- Sized against the extraction (the layout of irtad.layout.klayout, Magic's R and C). On commit 49413d4 (Miller MIM
  18.2 um, 0.5 pF; rhigh 0.98 um, 3.5 kOhm; XM3 2 x 3.5/0.35, XM5 7 x 3.5/0.35) the extracted view gave pm
  64.7 / 72.7 / 57.1 deg at tt / ss / ff against 92.2 / 99.6 / 84.0 on the schematic. Scratch runs of
  lg_middlebrook at ff on copies of that extraction with parts of its parasitics taken out: every parasitic C
  removed 84.2 deg, every wiring R shorted 57.0 (the R costs nothing); the C on the outputs removed 72.6 (their C
  to ground alone 67.0), on the first-stage outputs 60.3, on the summing nodes 60.5, on the Miller and nulling
  nodes 58.6. Each output carries about 205 fF to ground, 162 fF of it the six integrating MIM units' Metal5
  bottom plates (7.136 aF/um2 in the kit's Magic extraction file). Turning the integrating caps over does not
  help: with the outputs' C to ground moved to the summing nodes pm was 57.8 deg at ff, as at the crossover the
  34 pF cap is a short and the output sees the summing node's C through it. The loop gain's phase at ff fell from
  -105 deg at 59 MHz to -152 deg at 187 MHz (-87 and -103 deg with no parasitic C): the poles above the crossover
  (the second stage's output pole first) come down to about twice the crossover. The resize: a larger Miller cap
  (lower crossover; the CMFB loop's margin rose with it), a wider XM5 at the same current (the loads widened in
  step, mirror ratio 3.5 kept) and a longer nulling resistor (zero lower, crossover at ss taken back up). The
  crossover moves steeply with the nulling resistance (rhigh 1.5 um: 142 MHz and 47 deg at ff) and with the
  output CM through the nulling nfet: a second stage mirrored 4 x instead of 3.5 x (sinks not scaled) moved the
  output CM by 20 to 30 mV and the ss crossover from 67 to 80 MHz. Figures of both views: docs/integrator.md,
  section SG13G2.
- Power: 110 uA from vdd plus the 5 uA bias (138 uW at tt, extracted view).
Each unit has ng = 1 and W <= 5 um (m for multiplicity), the MIM units are square (<= 75 um), the rhigh segments
are w = 0.5 um and l <= 38.5 um, so that the layout writer draws each unit as one PCell.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import hdl21 as h

from ...devices import for_kit
from ...netlist import to_spice
from .load import SYNTH_DIR, component, synth_components

AMP_PINS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]
PINS = ["inp", "inn", "sump", "sumn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]


@dataclass(frozen=True)
class Fet:
    w: float          # total width of one m unit over its nf fingers (um), as the model takes it
    l: float          # um
    nf: int = 1
    m: int = 1


@dataclass(frozen=True)
class ResString:
    """A resistor made of n equal xhigh_po segments in series."""
    n: int
    l: float          # um per segment


@dataclass(frozen=True)
class Mim:
    w: float
    l: float
    m: int = 1


@dataclass(frozen=True)
class AmpSizes:
    bias_diode: Fet = Fet(2, 2, 1, 4)
    tail: Fet = Fet(2, 2, 1, 12)
    pair: Fet = Fet(5, 1, 1, 6)
    load_cm: Fet = Fet(2, 0.35, 1, 1)
    load_fixed: Fet | None = Fet(2, 4, 1, 4)
    vbp_n: Fet = Fet(2, 2, 1, 2)
    vbp_p: Fet = Fet(2, 4, 1, 2)
    cm1_sense: ResString = ResString(10, 13.59)
    cs_p: Fet = Fet(5, 0.35, 1, 5)
    sink_fixed: Fet | None = None
    sink_cmfb: Fet = Fet(2, 1, 1, 9)
    miller: Mim = Mim(13, 13, 1)
    nulling: ResString = ResString(1, 1.2)
    out_sense: ResString = ResString(10, 13.59)
    cmfb_tail: Fet = Fet(2, 2, 1, 4)
    cmfb_pair: Fet = Fet(4, 0.5, 1, 1)
    cmfb_load: Fet = Fet(4, 0.5, 1, 1)
    cmfb_mirror: Fet = Fet(4, 0.5, 1, 1)
    cmfb_diode: Fet = Fet(2, 1, 1, 1)
    # Topology options (None: not drawn; SKY130 draws none of them). See the per-kit sections above.
    # Telescopic first stage: nfet cascodes XM1C/XM2C between the input pair and the loads, gates at vcas; vcas
    # is the nfet diode XMCD standing on the pair's own tail node (vcas = tail + Vgs), fed by the pfet XMCP at vbp,
    # so the pair's drain-source voltage is Vgs(XMCD) - Vgs(XM1C) at every corner and input common mode.
    pair_cascode: Fet | None = None
    cas_diode: Fet | None = None
    cas_src: Fet | None = None
    # Cascoded tail: nfet cascode XM0C between the tail node and XM0, gate at vtc, the nfet diode XMTD fed by the
    # pfet XMTP at vbp.
    tail_cascode: Fet | None = None
    vtc_diode: Fet | None = None
    vtc_src: Fet | None = None
    # MIM caps XCBA/XCBB across the first-stage CM sense strings (first-stage output to cm1): cm1 follows the
    # first-stage outputs' common mode above the strings' own RC corner.
    cm1_bypass: Mim | None = None
    # An nfet in triode (XMZA/XMZB, gate at vdd) in series with the nulling string: its resistance falls from ss
    # to ff, with the second stage's transconductance rising.
    nulling_fet: Fet | None = None
    # MIM caps XCSA/XCSB across the output CM sense strings (output to scm), likewise for the output CMFB's sense.
    out_bypass: Mim | None = None

@dataclass(frozen=True)
class IntegratorParams:
    r: float = 100e3              # input resistor per side (ohm); set by synthesis later
    c: float = 7.5e-12            # integrating capacitor per side (F)
    amp: AmpSizes = field(default_factory=AmpSizes)
    ibias: float = 5e-6           # bias current into pin ibias (A), for the benches
    c_units: int = 5              # the integrating cap is drawn as this many parallel MIM units


# --- per-kit parameters ------------------------------------------------------------------------------------

# SG13G2 amplifier (see the module docstring's SG13G2 section for the reasons).
SG13G2_AMP = AmpSizes(
    bias_diode=Fet(2, 4, 1, 2),
    tail=Fet(2, 4, 1, 11),
    pair=Fet(5, 0.5, 1, 6),
    load_cm=Fet(4, 0.35, 1, 2),
    load_fixed=Fet(2, 2, 1, 1),
    vbp_n=Fet(2, 4, 1, 1),
    vbp_p=Fet(2, 2, 1, 1),
    cm1_sense=ResString(8, 38.5),
    cs_p=Fet(4, 0.35, 1, 7),
    sink_fixed=None,
    sink_cmfb=Fet(2, 2, 1, 13),
    miller=Mim(21, 21, 1),
    nulling=ResString(1, 1.08),
    nulling_fet=Fet(4, 0.5, 1, 1),
    out_sense=ResString(4, 38.5),
    cmfb_tail=Fet(4, 2, 1, 1),
    cmfb_pair=Fet(4, 1, 1, 1),
    cmfb_load=Fet(2, 1, 1, 1),
    cmfb_mirror=Fet(2, 1, 1, 1),
    cmfb_diode=Fet(2, 2, 1, 2),
    pair_cascode=Fet(5, 0.5, 1, 3),
    cas_diode=Fet(2, 4, 1, 1),
    cas_src=Fet(2, 2, 1, 1),
    tail_cascode=Fet(5, 1, 1, 5),
    vtc_diode=Fet(1, 8, 1, 1),
    vtc_src=Fet(2, 2, 1, 1),
    cm1_bypass=Mim(5.72, 5.72, 1),
    out_bypass=Mim(4.03, 4.03, 1),
)

# The coefficient file `irtad synth cifb` writes; its [kit."ihp-sg13g2".components] give R and C (see _synth_rc).
SYNTH_FILE = SYNTH_DIR / "cifb.toml"


def _synth_rc(kit_name: str, path: Path = SYNTH_FILE) -> tuple[float, float]:
    """The first integrator's input resistor and integrating capacitor per side (ohm, F) for the kit, from synth's
    CIFB coefficient file (the components table as load.py reads it: load.synth_components, load.component)."""
    comp = synth_components(path, kit_name)
    where = f'{path} [kit."{kit_name}".components]'
    return component(comp, "r_in", where), component(comp, "c1", where)


def params_for(kit: dict) -> IntegratorParams:
    """The integrator's parameters on the kit (one generator; what differs per kit is chosen here by kit name)."""
    name = kit["kit"]["name"]
    if name == "sky130A":
        # R, C and sizes of the SKY130 cell as built before synth (100 kOhm, 7.5 pF): its schematic stays the
        # one the planted faults and records were made on.
        return IntegratorParams()
    if name == "ihp-sg13g2":
        r, c = _synth_rc(name)
        # six square MIM units per side: 34.2 pF needs at least five units of the 75 um maximum; six give
        # 61.6 um sides
        return IntegratorParams(r=r, c=c, amp=SG13G2_AMP, ibias=5e-6, c_units=6)
    raise ValueError(f"the integrator has no parameters for kit {name}")


def res_length(kit: dict, ohms: float) -> float:
    """Length (um) of one xhigh_po 0.35 segment of `ohms` at the kit's nominal sizing constants."""
    s = kit["sizing"]["hres"]
    length = (ohms - s["r_ends"]) / s["ohm_per_um"] + s["dl"]
    if length < s["l_min"]:
        raise ValueError(f"resistor of {ohms} ohm needs l={length:.3f} um < {s['l_min']} um")
    return round(length, 2)


def mim_side(kit: dict, farad: float, units: int) -> float:
    """Side (um) of each of `units` square MIM caps in parallel that together make `farad`."""
    s = kit["sizing"]["mimcap"]
    side = math.sqrt(farad / units / s["f_per_um2"]) - s["dw"]
    if not s["side_min"] <= side <= s["side_max"]:
        raise ValueError(f"MIM unit side {side:.2f} um outside [{s['side_min']}, {s['side_max']}]")
    return round(side, 2)


def _fet(dev, kind: str, f: Fet):
    inst = getattr(dev, kind)(w=f.w, l=f.l, nf=f.nf, m=f.m)
    d_, g_, s_, b_ = dev.pins(kind)

    def connect(d, g, s, b):
        return inst(**{d_: d, g_: g, s_: s, b_: b})
    return connect


def _res(dev, l: float):
    """One high-resistance poly segment of length l (um), connected as (end, end, body) whatever the kit's pin
    names (sky130 r0 r1 sub, SG13G2 1 2 bn)."""
    inst = dev.hres(l=l)
    pins = dev.pins("hres")

    def connect(a, b, sub):
        return inst(**dict(zip(pins, (a, b, sub))))
    return connect


def _mim(dev, w: float, l: float, m: int):
    """MIM cap units connected as (top plate, bottom plate): sky130 c0 c1, SG13G2 PLUS MINUS."""
    inst = dev.mimcap(w=w, l=l, m=m)
    pins = dev.pins("mimcap")

    def connect(top, bottom):
        return inst(**dict(zip(pins, (top, bottom))))
    return connect


def _string(mod, dev, prefix: str, a, b, sub, rs: ResString) -> None:
    """n series segments a -> b (internal nodes <prefix>_1 ...)."""
    nodes = [a] + [mod.add(h.Signal(name=f"{prefix.lower()}_{i}")) for i in range(1, rs.n)] + [b]
    for i in range(rs.n):
        name = f"{prefix}{i}" if rs.n > 1 else prefix
        mod.add(_res(dev, rs.l)(nodes[i], nodes[i + 1], sub), name=name)


def amplifier(kit: dict, s: AmpSizes) -> h.Module:
    dev = for_kit(kit)
    m = h.Module(name="amp")
    p = {n: m.add(h.Port(name=n)) for n in AMP_PINS}
    inp, inn, outp, outn, vcm, ibias, vdd, vss = (p[n] for n in AMP_PINS)
    sig = {n: m.add(h.Signal(name=n)) for n in
           ["tail", "o1a", "o1b", "cm1", "vbp", "zp", "zn", "scm", "ctail", "ca", "cb", "vcmfb"]}

    def add(name, inst):
        m.add(inst, name=name)

    def new(name):
        return m.add(h.Signal(name=name))

    # the input pair's drains: the first-stage outputs, or the cascodes' sources in a telescopic first stage
    d1a, d1b = (sig["o1a"], sig["o1b"]) if s.pair_cascode is None else (new("d1a"), new("d1b"))
    # the tail device's drain: the tail node, or the tail cascode's source
    t0 = sig["tail"] if s.tail_cascode is None else new("t0")
    # bias
    add("MB0", _fet(dev, "nmos", s.bias_diode)(d=ibias, g=ibias, s=vss, b=vss))
    # first stage
    add("M0", _fet(dev, "nmos", s.tail)(d=t0, g=ibias, s=vss, b=vss))
    add("M1", _fet(dev, "nmos", s.pair)(d=d1a, g=inp, s=sig["tail"], b=vss))
    add("M2", _fet(dev, "nmos", s.pair)(d=d1b, g=inn, s=sig["tail"], b=vss))
    add("M3", _fet(dev, "pmos", s.load_cm)(d=sig["o1a"], g=sig["cm1"], s=vdd, b=vdd))
    add("M4", _fet(dev, "pmos", s.load_cm)(d=sig["o1b"], g=sig["cm1"], s=vdd, b=vdd))
    if s.load_fixed is not None:
        add("M3B", _fet(dev, "pmos", s.load_fixed)(d=sig["o1a"], g=sig["vbp"], s=vdd, b=vdd))
        add("M4B", _fet(dev, "pmos", s.load_fixed)(d=sig["o1b"], g=sig["vbp"], s=vdd, b=vdd))
    if s.tail_cascode is not None:
        if s.vtc_diode is None or s.vtc_src is None:
            raise ValueError("a cascoded tail needs vtc_diode and vtc_src (its gate bias)")
        vtc = new("vtc")
        add("M0C", _fet(dev, "nmos", s.tail_cascode)(d=sig["tail"], g=vtc, s=t0, b=vss))
        add("MTD", _fet(dev, "nmos", s.vtc_diode)(d=vtc, g=vtc, s=vss, b=vss))
        add("MTP", _fet(dev, "pmos", s.vtc_src)(d=vtc, g=sig["vbp"], s=vdd, b=vdd))
    if any(x is not None for x in (s.load_fixed, s.cas_src, s.vtc_src)):
        add("MBN", _fet(dev, "nmos", s.vbp_n)(d=sig["vbp"], g=ibias, s=vss, b=vss))
        add("MBP", _fet(dev, "pmos", s.vbp_p)(d=sig["vbp"], g=sig["vbp"], s=vdd, b=vdd))
    if s.pair_cascode is not None:
        if s.cas_diode is None or s.cas_src is None:
            raise ValueError("a cascoded input pair needs cas_diode and cas_src (its gate bias)")
        vcas = new("vcas")
        add("M1C", _fet(dev, "nmos", s.pair_cascode)(d=sig["o1a"], g=vcas, s=d1a, b=vss))
        add("M2C", _fet(dev, "nmos", s.pair_cascode)(d=sig["o1b"], g=vcas, s=d1b, b=vss))
        add("MCD", _fet(dev, "nmos", s.cas_diode)(d=vcas, g=vcas, s=sig["tail"], b=vss))
        add("MCP", _fet(dev, "pmos", s.cas_src)(d=vcas, g=sig["vbp"], s=vdd, b=vdd))
    _string(m, dev, "RCA", sig["o1a"], sig["cm1"], vss, s.cm1_sense)
    _string(m, dev, "RCB", sig["o1b"], sig["cm1"], vss, s.cm1_sense)
    if s.cm1_bypass is not None:
        add("CBA", _mim(dev, s.cm1_bypass.w, s.cm1_bypass.l, s.cm1_bypass.m)(sig["o1a"], sig["cm1"]))
        add("CBB", _mim(dev, s.cm1_bypass.w, s.cm1_bypass.l, s.cm1_bypass.m)(sig["o1b"], sig["cm1"]))
    # second stage
    add("M5", _fet(dev, "pmos", s.cs_p)(d=outp, g=sig["o1a"], s=vdd, b=vdd))
    add("M6", _fet(dev, "pmos", s.cs_p)(d=outn, g=sig["o1b"], s=vdd, b=vdd))
    if s.sink_fixed is not None:
        add("M7A", _fet(dev, "nmos", s.sink_fixed)(d=outp, g=ibias, s=vss, b=vss))
        add("M8A", _fet(dev, "nmos", s.sink_fixed)(d=outn, g=ibias, s=vss, b=vss))
    add("M7B", _fet(dev, "nmos", s.sink_cmfb)(d=outp, g=sig["vcmfb"], s=vss, b=vss))
    add("M8B", _fet(dev, "nmos", s.sink_cmfb)(d=outn, g=sig["vcmfb"], s=vss, b=vss))
    # Miller compensation: top plate on the first-stage output, bottom plate on the nulling resistor
    for side, o1, z, out in (("A", sig["o1a"], sig["zp"], outp), ("B", sig["o1b"], sig["zn"], outn)):
        add(f"CC{side}", _mim(dev, s.miller.w, s.miller.l, s.miller.m)(o1, z))
        if s.nulling_fet is not None:
            zq = new(f"zq{side.lower()}")
            add(f"MZ{side}", _fet(dev, "nmos", s.nulling_fet)(d=z, g=vdd, s=zq, b=vss))
            z = zq
        _string(m, dev, f"RZ{side}", z, out, vss, s.nulling)
    # output CMFB
    _string(m, dev, "RSA", outp, sig["scm"], vss, s.out_sense)
    _string(m, dev, "RSB", outn, sig["scm"], vss, s.out_sense)
    if s.out_bypass is not None:
        add("CSA", _mim(dev, s.out_bypass.w, s.out_bypass.l, s.out_bypass.m)(outp, sig["scm"]))
        add("CSB", _mim(dev, s.out_bypass.w, s.out_bypass.l, s.out_bypass.m)(outn, sig["scm"]))
    add("MC5", _fet(dev, "nmos", s.cmfb_tail)(d=sig["ctail"], g=ibias, s=vss, b=vss))
    add("MC1", _fet(dev, "nmos", s.cmfb_pair)(d=sig["ca"], g=sig["scm"], s=sig["ctail"], b=vss))
    add("MC2", _fet(dev, "nmos", s.cmfb_pair)(d=sig["cb"], g=vcm, s=sig["ctail"], b=vss))
    add("MC3", _fet(dev, "pmos", s.cmfb_load)(d=sig["ca"], g=sig["ca"], s=vdd, b=vdd))
    add("MC4", _fet(dev, "pmos", s.cmfb_load)(d=sig["cb"], g=sig["cb"], s=vdd, b=vdd))
    add("MC6", _fet(dev, "pmos", s.cmfb_mirror)(d=sig["vcmfb"], g=sig["ca"], s=vdd, b=vdd))
    add("MC7", _fet(dev, "nmos", s.cmfb_diode)(d=sig["vcmfb"], g=sig["vcmfb"], s=vss, b=vss))
    return m


def integrator(kit: dict, prm: IntegratorParams) -> h.Module:
    dev = for_kit(kit)
    amp = amplifier(kit, prm.amp)
    m = h.Module(name="integrator")
    p = {n: m.add(h.Port(name=n)) for n in PINS}
    m.add(amp(inp=p["sump"], inn=p["sumn"], outp=p["outp"], outn=p["outn"], vcm=p["vcm"], ibias=p["ibias"],
              vdd=p["vdd"], vss=p["vss"]), name="AMP")
    rl = res_length(kit, prm.r)
    m.add(_res(dev, rl)(p["inp"], p["sump"], p["vss"]), name="RIP")
    m.add(_res(dev, rl)(p["inn"], p["sumn"], p["vss"]), name="RIN")
    side = mim_side(kit, prm.c, prm.c_units)
    # top plate on the summing node, bottom plate on the amplifier output
    m.add(_mim(dev, side, side, prm.c_units)(p["sump"], p["outn"]), name="CFP")
    m.add(_mim(dev, side, side, prm.c_units)(p["sumn"], p["outp"]), name="CFN")
    return m


def hierarchical_spice(kit: dict, prm: IntegratorParams | None = None) -> str:
    prm = prm or params_for(kit)
    return to_spice(integrator(kit, prm), kit, pins=PINS)


def flat_spice(text: str, cell: str, kit: dict) -> str:
    """One `.subckt` holding every device of `cell` (instances of subckts in `text` expanded by the layout
    writers' own flattening, irtad.layout.plan.flatten, so that the schematic and the layout read one netlist the
    same way), each size written in the kit's convention: plain micrometre numbers on sky130, `u`-suffixed
    micrometres on SG13G2 (its models take metres)."""
    from ...layout.plan import flatten

    unit = kit["kit"]["netlist_length_unit"]
    pins, devices = flatten(text, cell, kit, length_unit=unit)
    suffix = "u" if unit == "m" else ""
    lines = [f".subckt {cell} {' '.join(pins)}"]
    for d in devices:
        nets = " ".join(d.nets[p] for p in kit_pins(kit, d.model))
        vals = " ".join(f"{k}={_num(v)}{suffix if k in ('w', 'l') else ''}" for k, v in d.params.items())
        lines.append(f"{d.name} {nets} {d.model} {vals}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def kit_pins(kit: dict, model: str) -> list[str]:
    for d in kit["devices"].values():
        if d["model"].lower() == model.lower():
            return [x.lower() for x in d["pins"]]
    raise KeyError(model)


def _num(v: float) -> str:
    if float(v) == int(v):
        return str(int(v))
    return f"{v:.6f}".rstrip("0").rstrip(".")


def schematic(kit: dict, prm: IntegratorParams | None = None) -> str:
    """The cell's schematic netlist: one flat `.subckt integrator` with pins PINS, written from hdl21."""
    prm = prm or params_for(kit)
    head = (f"* integrator, kit {kit['kit']['name']}: R = {prm.r:g} ohm, C = {prm.c:g} F per side; "
            f"written by irtad gen from hdl21 modules (flattened)\n")
    return head + flat_spice(hierarchical_spice(kit, prm), "integrator", kit)


__all__ = ["PINS", "AMP_PINS", "Fet", "ResString", "Mim", "AmpSizes", "IntegratorParams", "amplifier",
           "integrator", "schematic", "hierarchical_spice", "res_length", "mim_side", "replace", "params_for",
           "SG13G2_AMP"]
