"""The flow's bench runner (flow._run_bench) on benches written for this test: a railed operating point is an error
that names it, whether the bench's other results are there or not; a bench inside the rails runs as before.

The benches here print the operating point they are given (no device models: each runs in well under a second).
"""

from __future__ import annotations

import pytest

from irtad import flow
from irtad.cells import Bench, RailedOperatingPoint, get_cell
from irtad.cells.integrator import measure
from irtad.cells.integrator.load import topology_load
from irtad.kit import load_kit
from irtad.ngspice import NgspiceError

KIT = load_kit("sky130A")
CELL = get_cell("integrator")
VDD = 1.8   # the kit's tt supply, which _run_bench passes to the bench's check
TEMPLATE = """* bench written for this test: prints the operating point it is given
R1 a 0 1k
V1 a 0 1
.control
op
echo "IRTAD op_outcm ${cm}"
echo "IRTAD op_outdm ${dm}"
${figure}
echo "IRTAD_END"
.endc
.end
"""


def _bench(tmp_path, cm, dm, figure=True, fraction=measure.RAIL_FRACTION):
    template = tmp_path / "t.cir"
    template.write_text(TEMPLATE)
    check = (lambda values, vdd: measure.railed(values, vdd, fraction))
    return Bench(name="t", template=template, outputs=("op_outcm", "op_outdm", "x"), timeout_s=60,
                 extra=(("cm", repr(cm)), ("dm", repr(dm)),
                        ("figure", 'echo "IRTAD x 1"' if figure else "* no figure")),
                 op_check=check)


def _run(tmp_path, bench):
    return flow._run_bench(KIT, CELL, bench, "tt", {"": ""}, tmp_path / "run")


def test_the_corner_supply_is_the_one_the_check_is_given():
    from irtad.corners import corner_conditions

    assert corner_conditions(KIT, "tt")[0] == VDD


@pytest.mark.parametrize("figure", [True, False], ids=["with its figure", "figure missing"])
def test_railed_point_found_at_tt_on_the_schematic_is_named(tmp_path, figure):
    with pytest.raises(RailedOperatingPoint) as e:
        _run(tmp_path, _bench(tmp_path, 1.03446, -3.2944, figure=figure))
    msg = str(e.value)
    assert "bench t at tt: railed operating point: outp -0.6127 V, outn 2.682 V" in msg
    assert "DM -3.294 V" in msg and "supply 1.8 V" in msg
    assert ("required results missing: x" in msg) == (not figure)


@pytest.mark.parametrize("figure", [True, False], ids=["with its figure", "figure missing"])
@pytest.mark.parametrize("rail", ["low", "high"])
def test_just_past_a_rail_is_railed_just_inside_is_not(tmp_path, figure, rail):
    edge = measure.RAIL_FRACTION * VDD if rail == "low" else (1 - measure.RAIL_FRACTION) * VDD
    inward = 1e-3 if rail == "low" else -1e-3
    cm = VDD / 2
    # outp at the edge moved by 1 mV inward (inside) or outward (past), outn mirrored about vcm
    for outp, railed in ((edge + inward, False), (edge - inward, True)):
        bench = _bench(tmp_path, cm, 2 * (outp - cm), figure=figure)
        if railed:
            with pytest.raises(RailedOperatingPoint, match=f"outp {outp:.4g} V"):
                _run(tmp_path, bench)
        elif figure:
            assert _run(tmp_path, bench)["x"] == 1.0
        else:
            with pytest.raises(NgspiceError, match="required results missing: x") as e:
                _run(tmp_path, bench)
            assert not isinstance(e.value, RailedOperatingPoint)


def test_open_loop_bench_railed_only_past_the_supply(tmp_path):
    assert _run(tmp_path, _bench(tmp_path, 0.9, 1.79, fraction=0.0))["x"] == 1.0       # outputs 1.795, 0.005 V
    with pytest.raises(RailedOperatingPoint, match="outn -0.005 V"):
        _run(tmp_path, _bench(tmp_path, 0.9, 1.81, fraction=0.0))


def test_bench_that_never_printed_its_operating_point_keeps_its_own_error(tmp_path):
    template = tmp_path / "t.cir"
    template.write_text(TEMPLATE.replace('echo "IRTAD op_outdm ${dm}"\n', ""))
    bench = Bench(name="t", template=template, outputs=("op_outcm", "op_outdm", "x"), timeout_s=60,
                  extra=(("cm", "0.9"), ("dm", "0"), ("figure", "")), op_check=measure.railed)
    with pytest.raises(NgspiceError, match="required results missing: op_outdm, x"):
        _run(tmp_path, bench)


def test_integrator_benches_all_carry_the_check():
    assert all(b.op_check is not None for b in CELL.benches(topology_load("sky130A", "cifb")))
