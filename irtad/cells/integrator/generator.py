"""Generator of the active-RC integrator and its amplifier, as hdl21 modules.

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
Integrator (`integrator`): input resistors XRIP (inp->sump) and XRIN (inn->sumn), integrating caps XCFP
  (sump--outn) and XCFN (sumn--outp); the amplifier's inputs are sump (non-inverting) and sumn.
  Each MIM cap's bottom plate (pin c1, met3, the larger parasitic to substrate) is on the low-impedance side:
  the amplifier output for the integrating caps, the nulling-resistor node for the Miller caps.

Sizes are in micrometres. The schematic netlist is written by hdl21 (irtad.netlist.to_spice) and flattened to one
`.subckt integrator` whose pin order is PINS.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import hdl21 as h

from ...devices import for_kit
from ...netlist import to_spice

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

@dataclass(frozen=True)
class IntegratorParams:
    r: float = 100e3              # input resistor per side (ohm); set by synthesis later
    c: float = 7.5e-12            # integrating capacitor per side (F)
    amp: AmpSizes = field(default_factory=AmpSizes)
    ibias: float = 5e-6           # bias current into pin ibias (A), for the benches
    c_units: int = 5              # the integrating cap is drawn as this many parallel MIM units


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
    return getattr(dev, kind)(w=f.w, l=f.l, nf=f.nf, m=f.m)


def _string(mod, dev, prefix: str, a, b, sub, rs: ResString) -> None:
    """n series segments a -> b (internal nodes <prefix>_1 ...)."""
    nodes = [a] + [mod.add(h.Signal(name=f"{prefix.lower()}_{i}")) for i in range(1, rs.n)] + [b]
    for i in range(rs.n):
        name = f"{prefix}{i}" if rs.n > 1 else prefix
        mod.add(dev.hres(l=rs.l)(r0=nodes[i], r1=nodes[i + 1], sub=sub), name=name)


def amplifier(kit: dict, s: AmpSizes) -> h.Module:
    dev = for_kit(kit)
    m = h.Module(name="amp")
    p = {n: m.add(h.Port(name=n)) for n in AMP_PINS}
    inp, inn, outp, outn, vcm, ibias, vdd, vss = (p[n] for n in AMP_PINS)
    sig = {n: m.add(h.Signal(name=n)) for n in
           ["tail", "o1a", "o1b", "cm1", "vbp", "zp", "zn", "scm", "ctail", "ca", "cb", "vcmfb"]}

    def add(name, inst):
        m.add(inst, name=name)

    # bias
    add("MB0", _fet(dev, "nmos", s.bias_diode)(d=ibias, g=ibias, s=vss, b=vss))
    # first stage
    add("M0", _fet(dev, "nmos", s.tail)(d=sig["tail"], g=ibias, s=vss, b=vss))
    add("M1", _fet(dev, "nmos", s.pair)(d=sig["o1a"], g=inp, s=sig["tail"], b=vss))
    add("M2", _fet(dev, "nmos", s.pair)(d=sig["o1b"], g=inn, s=sig["tail"], b=vss))
    add("M3", _fet(dev, "pmos", s.load_cm)(d=sig["o1a"], g=sig["cm1"], s=vdd, b=vdd))
    add("M4", _fet(dev, "pmos", s.load_cm)(d=sig["o1b"], g=sig["cm1"], s=vdd, b=vdd))
    if s.load_fixed is not None:
        add("M3B", _fet(dev, "pmos", s.load_fixed)(d=sig["o1a"], g=sig["vbp"], s=vdd, b=vdd))
        add("M4B", _fet(dev, "pmos", s.load_fixed)(d=sig["o1b"], g=sig["vbp"], s=vdd, b=vdd))
        add("MBN", _fet(dev, "nmos", s.vbp_n)(d=sig["vbp"], g=ibias, s=vss, b=vss))
        add("MBP", _fet(dev, "pmos", s.vbp_p)(d=sig["vbp"], g=sig["vbp"], s=vdd, b=vdd))
    _string(m, dev, "RCA", sig["o1a"], sig["cm1"], vss, s.cm1_sense)
    _string(m, dev, "RCB", sig["o1b"], sig["cm1"], vss, s.cm1_sense)
    # second stage
    add("M5", _fet(dev, "pmos", s.cs_p)(d=outp, g=sig["o1a"], s=vdd, b=vdd))
    add("M6", _fet(dev, "pmos", s.cs_p)(d=outn, g=sig["o1b"], s=vdd, b=vdd))
    if s.sink_fixed is not None:
        add("M7A", _fet(dev, "nmos", s.sink_fixed)(d=outp, g=ibias, s=vss, b=vss))
        add("M8A", _fet(dev, "nmos", s.sink_fixed)(d=outn, g=ibias, s=vss, b=vss))
    add("M7B", _fet(dev, "nmos", s.sink_cmfb)(d=outp, g=sig["vcmfb"], s=vss, b=vss))
    add("M8B", _fet(dev, "nmos", s.sink_cmfb)(d=outn, g=sig["vcmfb"], s=vss, b=vss))
    # Miller compensation: top plate c0 on the first-stage output, bottom plate c1 on the nulling resistor
    add("CCA", dev.mimcap(w=s.miller.w, l=s.miller.l, m=s.miller.m)(c0=sig["o1a"], c1=sig["zp"]))
    _string(m, dev, "RZA", sig["zp"], outp, vss, s.nulling)
    add("CCB", dev.mimcap(w=s.miller.w, l=s.miller.l, m=s.miller.m)(c0=sig["o1b"], c1=sig["zn"]))
    _string(m, dev, "RZB", sig["zn"], outn, vss, s.nulling)
    # output CMFB
    _string(m, dev, "RSA", outp, sig["scm"], vss, s.out_sense)
    _string(m, dev, "RSB", outn, sig["scm"], vss, s.out_sense)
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
    m.add(dev.hres(l=rl)(r0=p["inp"], r1=p["sump"], sub=p["vss"]), name="RIP")
    m.add(dev.hres(l=rl)(r0=p["inn"], r1=p["sumn"], sub=p["vss"]), name="RIN")
    side = mim_side(kit, prm.c, prm.c_units)
    # top plate c0 on the summing node, bottom plate c1 on the amplifier output
    m.add(dev.mimcap(w=side, l=side, m=prm.c_units)(c0=p["sump"], c1=p["outn"]), name="CFP")
    m.add(dev.mimcap(w=side, l=side, m=prm.c_units)(c0=p["sumn"], c1=p["outp"]), name="CFN")
    return m


def hierarchical_spice(kit: dict, prm: IntegratorParams | None = None) -> str:
    prm = prm or IntegratorParams()
    return to_spice(integrator(kit, prm), kit, pins=PINS)


def flat_spice(text: str, cell: str, kit: dict) -> str:
    """One `.subckt` holding every device of `cell` (instances of subckts in `text` expanded)."""
    from ...layout.magic import flatten

    pins, devices = flatten(text, cell, kit)
    lines = [f".subckt {cell} {' '.join(pins)}"]
    for d in devices:
        nets = " ".join(d.nets[p] for p in kit_pins(kit, d.model))
        params = " ".join(f"{k}={_num(v)}" for k, v in d.params.items())
        lines.append(f"{d.name} {nets} {d.model} {params}")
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
    prm = prm or IntegratorParams()
    head = (f"* integrator, kit {kit['kit']['name']}: R = {prm.r:g} ohm, C = {prm.c:g} F per side; "
            f"written by irtad gen from hdl21 modules (flattened)\n")
    return head + flat_spice(hierarchical_spice(kit, prm), "integrator", kit)


__all__ = ["PINS", "AMP_PINS", "Fet", "ResString", "Mim", "AmpSizes", "IntegratorParams", "amplifier",
           "integrator", "schematic", "hierarchical_spice", "res_length", "mim_side", "replace"]
