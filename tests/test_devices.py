"""irtad.devices + irtad.netlist: hdl21 modules of kit devices, the netlist text, and ngspice runs showing
each size parameter took effect."""

from __future__ import annotations

from pathlib import Path

import hdl21 as h
import pytest

from irtad.corners import corner_lib
from irtad.devices import DeviceError, for_kit
from irtad.kit import KitError, load_kit
from irtad.netlist import NetlistError, to_spice
from irtad.ngspice import run_deck

CASES = Path(__file__).parent / "cases" / "devices"


@pytest.fixture(scope="module")
def dev():
    return for_kit("sky130A")


def one_of_each(dev):
    """A small module with one of each kit device; ports declared in a non-alphabetical order on purpose."""

    @h.module
    class one_of_each:
        vss = h.Inout()
        out = h.Output()
        inp = h.Input()
        vdd = h.Inout()
        mid = h.Signal()
        mn = dev.nmos(w=2, l=0.15, nf=2, m=2)(d=out, g=inp, s=vss, b=vss)
        mp = dev.pmos(w=4.5, l=0.35, nf=1, m=1)(d=out, g=inp, s=vdd, b=vdd)
        c1 = dev.mimcap(w=30, l=30, m=1)(c0=out, c1=mid)
        r1 = dev.hres(l=50, m=1)(r0=mid, r1=inp, sub=vss)

    return one_of_each


def test_netlist_matches_stored_reference(dev):
    text = to_spice(one_of_each(dev))
    assert text == (CASES / "one_of_each.spice").read_text()


def test_netlist_lines(dev):
    text = to_spice(one_of_each(dev))
    lines = [l for l in text.splitlines() if l and not l.startswith("*")]
    assert lines[0] == ".subckt one_of_each vss out inp vdd"
    assert "xmn out inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 m=2" in lines
    assert "xmp out inp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 nf=1 m=1" in lines
    assert "xc1 out mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1" in lines
    assert "xr1 mid inp vss sky130_fd_pr__res_xhigh_po_0p35 l=50 m=1" in lines
    assert lines[-1] == ".ends one_of_each"
    assert "mult" not in text and "'" not in text and "u " not in text


def test_devices_follow_kit_file(dev):
    kit = load_kit("sky130A")
    for role, d in kit["devices"].items():
        kd = dev.devices[role]
        assert kd.model == d["model"] and kd.module.name == d["model"]
        assert [p.name for p in kd.module.port_list] == d["pins"]
        assert list(kd.paramclass.__params__) == [p for p in d["params"] if p in ("w", "l")] + \
            [p for p in d["params"] if p in ("nf", "m")]


def test_declared_port_order_kept_with_bundle_port(dev):
    # hdl21 writes flattened bundle ports (h.Diff) after the scalar ports; to_spice restores the declared order.
    @h.module
    class diffcell:
        inp = h.Diff(port=True, role=h.Diff.Roles.SINK)
        vss = h.Inout()
        c = dev.mimcap(w=5, l=5)(c0=inp.p, c1=inp.n)
        r = dev.hres(l=20)(r0=inp.p, r1=inp.n, sub=vss)

    text = to_spice(diffcell)
    assert ".subckt diffcell inp_p inp_n vss" in text.splitlines()


def test_explicit_pins_and_rename(dev):
    m = h.Module(name="gen_cell_3")
    m.b = h.Port()
    m.a = h.Port()
    m.vss = h.Port()
    m.r = dev.hres(l=50)(r0=m.a, r1=m.b, sub=m.vss)
    text = to_spice(m, pins=["a", "b", "vss"], name="res2")
    assert ".subckt res2 a b vss" in text.splitlines()
    with pytest.raises(NetlistError):
        to_spice(m, pins=["a", "b", "vdd"])


@pytest.mark.parametrize("call", [
    lambda d: d.nmos(w="2u", l=0.15),          # a unit suffix
    lambda d: d.nmos(w=2, l=0.15, m=0),
    lambda d: d.nmos(w=2, l=0.15, nf=1.5),
    lambda d: d.pmos(w=-1, l=0.15),
    lambda d: d.mimcap(w=float("nan"), l=5),
    lambda d: d.hres(l=0),
    lambda d: d.hres(l=50, m=2),              # m is not reliably applied to this model by ngspice
])
def test_bad_sizes_raise(dev, call):
    with pytest.raises(DeviceError):
        call(dev)


def test_mult_is_not_a_parameter(dev):
    with pytest.raises(TypeError):
        dev.nmos(w=2, l=0.15, mult=2)


def test_netlist_check_catches_wrong_parameter_names(dev):
    # ngspice ignores an unknown parameter on a subckt call without a message (seen here with `foo=3`),
    # so the netlist check must catch `mult=` (a look-alike module with the kit model's name).
    @h.paramclass
    class P:
        w = h.Param(dtype=h.Scalar, desc="w")
        l = h.Param(dtype=h.Scalar, desc="l")
        nf = h.Param(dtype=int, desc="nf", default=1)
        mult = h.Param(dtype=int, desc="mult", default=1)

    fake = h.ExternalModule(name="sky130_fd_pr__nfet_01v8", domain="sky130_fd_pr__nfet_01v8",
                            port_list=[h.Inout(name=p) for p in "dgsb"], paramtype=P)

    @h.module
    class badcell:
        a, vss = h.Ports(2)
        m = fake(P(w=2, l=0.15))(d=a, g=a, s=vss, b=vss)

    with pytest.raises(NetlistError, match="mult"):
        to_spice(badcell)


def test_netlist_check_catches_unit_suffix():
    @h.paramclass
    class P:
        l = h.Param(dtype=h.Scalar, desc="l")
        m = h.Param(dtype=int, desc="m", default=1)

    fake = h.ExternalModule(name="sky130_fd_pr__res_xhigh_po_0p35", domain="sky130_fd_pr__res_xhigh_po_0p35",
                            port_list=[h.Inout(name=p) for p in ("r0", "r1", "sub")], paramtype=P)

    @h.module
    class sufcell:
        a, b, vss = h.Ports(3)
        r = fake(P(l=h.Prefixed.new(50, h.prefix.MICRO)))(r0=a, r1=b, sub=vss)

    with pytest.raises(NetlistError, match="plain number"):
        to_spice(sufcell)


def test_netlist_check_catches_ideal_elements(dev):
    @h.module
    class idealcell:
        a, b = h.Ports(2)
        r = h.Resistor(r=1e3)(p=a, n=b)

    with pytest.raises(NetlistError, match="ideal"):
        to_spice(idealcell)


def test_unknown_kit_raises():
    with pytest.raises(KitError):
        for_kit("nokit")


# ---- ngspice: each size parameter took effect (tt models, 27 C) ----

def _run(module, bench: str, names: list[str], run_dir) -> dict[str, float]:
    deck = (f"* device check {module.name}\n{corner_lib('sky130A', 'tt')}.temp 27\n"
            f"{to_spice(module)}\n{bench}\n.end\n")
    return run_deck(deck, run_dir, "sky130A", names, timeout_s=300)


def test_mimcap_size(dev, tmp_path):
    @h.module
    class caps:
        a10, a20, vss = h.Ports(3)
        c10 = dev.mimcap(w=10, l=10)(c0=a10, c1=vss)
        c20 = dev.mimcap(w=20, l=20)(c0=a20, c1=vss)
        c20m2 = dev.mimcap(w=20, l=20, m=2)(c0=a10, c1=vss)

    # c10 and c20m2 share a10: their sum is measured there.
    bench = """x1 a10 a20 0 caps
v10 a10 0 dc 0 ac 1
v20 a20 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
let c10m = mag(i(v10))/(2*pi*1e6)
let c20 = mag(i(v20))/(2*pi*1e6)
echo IRTAD c_a10 $&c10m
echo IRTAD c20 $&c20
echo IRTAD_END
.endc"""
    res = _run(caps, bench, ["c_a10", "c20"], tmp_path / "cap")
    c20 = res["c20"]
    c10 = res["c_a10"] - 2 * c20
    assert c20 == pytest.approx(20 * 20 * 2e-15, rel=0.15)
    assert 3.6 < c20 / c10 < 4.05


def _fet_bench(kind: str, dev):
    fet = dev.nmos if kind == "n" else dev.pmos

    @h.module
    class fets:
        d1, d2, dnf1, dnf2, g, s = h.Ports(6)
        m1 = fet(w=2, l=0.15, nf=1, m=1)(d=d1, g=g, s=s, b=s)
        m2 = fet(w=2, l=0.15, nf=1, m=2)(d=d2, g=g, s=s, b=s)
        f1 = fet(w=4, l=0.15, nf=1, m=1)(d=dnf1, g=g, s=s, b=s)
        f2 = fet(w=4, l=0.15, nf=2, m=1)(d=dnf2, g=g, s=s, b=s)

    fets.name = f"{kind}fets"
    if kind == "n":
        src = "vs s 0 0\nvg g 0 0.9\n"
        drains = "\n".join(f"v{d} {d} 0 0.9" for d in ("d1", "d2", "dnf1", "dnf2"))
    else:
        src = "vs s 0 1.8\nvg g 0 0.9\n"
        drains = "\n".join(f"v{d} {d} 0 0.9" for d in ("d1", "d2", "dnf1", "dnf2"))
    bench = f"""x1 d1 d2 dnf1 dnf2 g s {fets.name}
{src}{drains}
.control
op
let i1 = abs(i(vd1))
let i2 = abs(i(vd2))
let inf1 = abs(i(vdnf1))
let inf2 = abs(i(vdnf2))
echo IRTAD i_m1 $&i1
echo IRTAD i_m2 $&i2
echo IRTAD i_nf1 $&inf1
echo IRTAD i_nf2 $&inf2
echo IRTAD_END
.endc"""
    return fets, bench


@pytest.mark.parametrize("kind", ["n", "p"])
def test_fet_m_and_nf(dev, kind, tmp_path):
    module, bench = _fet_bench(kind, dev)
    res = _run(module, bench, ["i_m1", "i_m2", "i_nf1", "i_nf2"], tmp_path / kind)
    assert res["i_m1"] > 1e-6
    assert res["i_m2"] / res["i_m1"] == pytest.approx(2.0, rel=0.02)
    # w is the total width over all fingers (the kit's spinit sets ngbehavior=hsa): nf=2 at the same w is
    # close to nf=1 (seen here: 0.89 for nfet, 1.13 for pfet at this bias); a per-finger w would give about 2
    assert res["i_nf2"] / res["i_nf1"] == pytest.approx(1.0, abs=0.2)
    # and a wider device carries more: w=4 against w=2
    assert 1.6 < res["i_nf1"] / res["i_m1"] < 2.6   # seen: 2.24 nfet (narrow-width effect)


def test_hres_length(dev, tmp_path):
    @h.module
    class ress:
        a50, a100, a50p, vss = h.Ports(4)
        r50 = dev.hres(l=50)(r0=a50, r1=vss, sub=vss)
        r100 = dev.hres(l=100)(r0=a100, r1=vss, sub=vss)
        # two l=50 in parallel, as separate instances (m on this model is refused: see irtad.devices)
        rp1 = dev.hres(l=50)(r0=a50p, r1=vss, sub=vss)
        rp2 = dev.hres(l=50)(r0=a50p, r1=vss, sub=vss)

    bench = """x1 a50 a100 a50p 0 ress
v50 a50 0 0.5
v100 a100 0 0.5
v50p a50p 0 0.5
.control
op
let r50 = 0.5/abs(i(v50))
let r100 = 0.5/abs(i(v100))
let r50p = 0.5/abs(i(v50p))
echo IRTAD r50 $&r50
echo IRTAD r100 $&r100
echo IRTAD r50p $&r50p
echo IRTAD_END
.endc"""
    res = _run(ress, bench, ["r50", "r100", "r50p"], tmp_path / "r")
    # the two heads are a fixed part of R, so doubling l gives a little under 2x
    assert 1.9 < res["r100"] / res["r50"] < 2.05
    assert res["r50p"] / res["r50"] == pytest.approx(0.5, rel=0.02)
    # about 2 kOhm/sq x 50/0.35 plus heads at tt
    assert 2.5e5 < res["r50"] < 5e5


# ---- ihp-sg13g2: models that take metres (netlist_length_unit "m"): sizes written as micrometres with `u` ----

@pytest.fixture(scope="module")
def sg():
    return for_kit("ihp-sg13g2")


def sg_one_of_each(sg):
    @h.module
    class sg_one_of_each:
        vss = h.Inout()
        out = h.Output()
        inp = h.Input()
        vdd = h.Inout()
        mid = h.Signal()
        mn = sg.nmos(w=2, l=0.13, nf=2, m=2)(d=out, g=inp, s=vss, b=vss)
        mp = sg.pmos(w=4.5, l=0.35)(d=out, g=inp, s=vdd, b=vdd)
        c1 = sg.mimcap(w=30, l=30)(**dict(zip(sg.pins("mimcap"), (out, mid))))
        r1 = sg.hres(l=20)(**dict(zip(sg.pins("hres"), (mid, inp, vss))))
        r2 = sg.hres(l=0.1 + 0.2, w=1)(**dict(zip(sg.pins("hres"), (mid, vdd, vss))))

    return sg_one_of_each


def test_sg13g2_netlist_lines(sg):
    text = to_spice(sg_one_of_each(sg), "ihp-sg13g2")
    lines = [l for l in text.splitlines() if l and not l.startswith("*")]
    assert lines[0] == ".subckt sg_one_of_each vss out inp vdd"
    assert "xmn out inp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=2" in lines
    assert "xmp out inp vdd vdd sg13_lv_pmos w=4.5u l=0.35u ng=1 m=1" in lines
    assert "xc1 out mid cap_cmim w=30u l=30u m=1" in lines
    # rhigh takes w: the kit file's [sizing.hres] w unless given; float noise (0.1 + 0.2) is not written
    assert "xr1 mid inp vss rhigh w=0.5u l=20u m=1" in lines
    assert "xr2 mid vdd vss rhigh w=1u l=0.3u m=1" in lines
    assert "* kit ihp-sg13g2: sizes in m (micrometre numbers with the u suffix)" in text
    assert "'" not in text and "e-" not in text.lower()


@pytest.mark.parametrize("call", [
    lambda d: d.nmos(w="2u", l=0.13),          # a size is given as a micrometre number, not as text
    lambda d: d.nmos(w=2, l=0.13, m=0),
    lambda d: d.pmos(w=2, l=float("inf")),
    lambda d: d.hres(l=20, m=2),
    lambda d: d.hres(l=-1),
])
def test_sg13g2_bad_sizes_raise(sg, call):
    with pytest.raises(DeviceError):
        call(sg)


def test_sky130_hres_refuses_a_width(dev):
    # the sky130 resistor model has its width in its name and takes l only
    with pytest.raises(DeviceError, match="not \\['w'\\]"):
        dev.hres(l=50, w=0.35)


@pytest.mark.parametrize("bad", ["2", "2e-6", "2U", "2um", "2.u", "0.5uu"])
def test_sg13g2_netlist_check_refuses_a_length_without_the_u_convention(bad):
    # a look-alike module with the kit model's name, so that hdl21 writes the garbled size
    @h.paramclass
    class P:
        w = h.Param(dtype=h.Scalar, desc="w")
        l = h.Param(dtype=h.Scalar, desc="l")
        ng = h.Param(dtype=int, desc="ng", default=1)
        m = h.Param(dtype=int, desc="m", default=1)

    fake = h.ExternalModule(name="sg13_lv_nmos", domain="sg13_lv_nmos",
                            port_list=[h.Inout(name=p) for p in "dgsb"], paramtype=P)

    @h.module
    class badcell:
        a, vss = h.Ports(2)
        m = fake(P(w=h.Literal(bad), l=h.Literal("0.13u")))(d=a, g=a, s=vss, b=vss)

    with pytest.raises(NetlistError, match="u suffix"):
        to_spice(badcell, "ihp-sg13g2")


@pytest.mark.parametrize("edit,match", [
    (lambda k: k["kit"].__setitem__("netlist_length_unit", "mm"), "netlist_length_unit"),
    (lambda k: k["kit"].pop("netlist_length_unit"), "netlist_length_unit"),
    (lambda k: k["sizing"]["hres"].__setitem__("w", "0.5u"), "sizing.hres"),
    (lambda k: k["sizing"]["hres"].__setitem__("w", -0.5), "sizing.hres"),
])
def test_kit_with_a_garbled_unit_or_width_is_refused(edit, match):
    import copy

    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["kit"]["name"] = "garbled-sg13g2"       # for_kit caches by name
    edit(kit)
    with pytest.raises(KitError, match=match):
        for_kit(kit)


def test_sg13g2_sizes_take_effect_in_ngspice(sg, tmp_path):
    @h.module
    class sgdevs:
        d1, d2, dw, g, a20, a40, vss = h.Ports(7)
        m1 = sg.nmos(w=2, l=0.5, m=1)(d=d1, g=g, s=vss, b=vss)
        m2 = sg.nmos(w=2, l=0.5, m=2)(d=d2, g=g, s=vss, b=vss)
        mw = sg.nmos(w=4, l=0.5, m=1)(d=dw, g=g, s=vss, b=vss)
        r20 = sg.hres(l=20)(**dict(zip(sg.pins("hres"), (a20, vss, vss))))
        r40 = sg.hres(l=40)(**dict(zip(sg.pins("hres"), (a40, vss, vss))))
    bench = """x1 d1 d2 dw g a20 a40 0 sgdevs
vd1 d1 0 0.6
vd2 d2 0 0.6
vdw dw 0 0.6
vg g 0 0.6
v20 a20 0 0.5
v40 a40 0 0.5
.control
op
let i1 = abs(i(vd1))
let i2 = abs(i(vd2))
let iw = abs(i(vdw))
let r20 = 0.5/abs(i(v20))
let r40 = 0.5/abs(i(v40))
echo IRTAD i1 $&i1
echo IRTAD i2 $&i2
echo IRTAD iw $&iw
echo IRTAD r20 $&r20
echo IRTAD r40 $&r40
echo IRTAD_END
.endc"""
    deck = (f"* device check sgdevs\n{corner_lib('ihp-sg13g2', 'tt')}.temp 27\n"
            f"{to_spice(sgdevs, 'ihp-sg13g2')}\n{bench}\n.end\n")
    res = run_deck(deck, tmp_path / "sg", "ihp-sg13g2", ["i1", "i2", "iw", "r20", "r40"], timeout_s=300)
    assert 1e-6 < res["i1"] < 1e-3
    assert res["i2"] / res["i1"] == pytest.approx(2.0, rel=0.02)
    assert 1.6 < res["iw"] / res["i1"] < 2.4                      # w was taken in micrometres, not metres
    kit = load_kit("ihp-sg13g2")["sizing"]["hres"]
    for l, r in ((20, res["r20"]), (40, res["r40"])):
        assert r == pytest.approx(kit["r_ends"] + kit["ohm_per_um"] * l, rel=0.02)
