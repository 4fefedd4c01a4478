"""The loop-gain reductions of the benches (benches/loop_reduction.cir), run in ngspice on loop gains written for
this test, and the benches that use them.

Each loop gain T here is built in the control script from x = log10(f) on an AC sweep of 10 points per decade:
log10|T| and the phase are piecewise linear in x with their breaks on sweep points, so that the fragment's
interpolation is exact and the expected values below are worked out from the formulas and written in the test.
"""

from __future__ import annotations

import re

import pytest

from irtad.cells.integrator import measure
from irtad.cells.integrator.load import topology_load
from irtad.ngspice import run_deck

OUTPUTS = ("lr_t0db", "lr_found", "lr_ncross", "lr_ugf", "lr_pm", "lr_pmmin", "lr_phrise")

# log10|T|: -0.55 at f = 1 Hz, up to 0.45 at 10 Hz, down to -0.55 at 100 Hz, up to 0.45 at 1 kHz, then down
# (slope 1 per decade each way): unity at x = 0.55 (rising), 1.45 (falling), 2.55 (rising), 3.45 (falling).
TWO_PEAKS = "-0.55 + x - (x - 1 + abs(x - 1)) + (x - 2 + abs(x - 2)) - (x - 3 + abs(x - 3))"


def _deck(log_mag: str, phase_deg: str) -> str:
    echo = "\n".join(f'echo "IRTAD {n} $&{n}"' for n in OUTPUTS)
    return f"""* loop-gain reductions on a loop gain written for this test
V1 a 0 DC 0 AC 1
R1 a 0 1
.control
ac dec 10 1 1e6
let x = log10(real(frequency))
let g = {log_mag}
let p = {phase_deg}
let T = 10^g*cos(p*pi/180) + j(10^g*sin(p*pi/180))
{measure.LOOP_REDUCTION.read_text()}
{echo}
echo "IRTAD_END"
.endc
.end
"""


def _reduce(tmp_path, log_mag, phase_deg):
    return run_deck(_deck(log_mag, phase_deg), tmp_path / "run", "sky130A", required=OUTPUTS, timeout_s=60)


@pytest.mark.parametrize("phase,pm,pm_min,phrise", [
    # margins 69, 51, 29, 11 deg at the four crossings: the least is the last, a fall
    ("-100 - 20*x", 51.0, 11.0, 0.0),
    # margins 21, 39, 61, 79 deg: the least is the first, a rise; the phase rises 20 deg/decade over 6 decades
    ("-170 + 20*x", 39.0, 21.0, 120.0),
])
def test_two_falls_with_unequal_margins_after_a_rise_both_orders(tmp_path, phase, pm, pm_min, phrise):
    r = _reduce(tmp_path, TWO_PEAKS, phase)
    assert r["lr_t0db"] == pytest.approx(-11.0, abs=1e-4)            # 20 * -0.55
    assert r["lr_found"] == 1 and r["lr_ncross"] == 4
    assert r["lr_ugf"] == pytest.approx(10 ** 1.45, rel=1e-5)        # the first fall, not the first crossing
    assert r["lr_pm"] == pytest.approx(pm, abs=1e-3)
    assert r["lr_pmmin"] == pytest.approx(pm_min, abs=1e-3)
    assert r["lr_phrise"] == pytest.approx(phrise, abs=1e-3)


def test_margin_wrapped_below_minus_180(tmp_path):
    r = _reduce(tmp_path, TWO_PEAKS, "-200 + 0*x")
    assert r["lr_pm"] == pytest.approx(-20.0, abs=1e-3) and r["lr_pmmin"] == pytest.approx(-20.0, abs=1e-3)


def test_loop_gain_that_never_falls_through_unity(tmp_path):
    r = _reduce(tmp_path, "-0.5 - 0.1*x", "-90 + 0*x")
    assert r["lr_found"] == 0 and r["lr_ncross"] == 0 and r["lr_pmmin"] == 1000


def test_python_recomputation_agrees_with_the_fragment(tmp_path):
    """The flow's own recomputation (measure.unity_crossings) on the same loop gain, from the points printed."""
    points = "\n".join([
        "let lp_f = real(frequency)", "let lp_re = real(T)", "let lp_im = imag(T)", "let lp_n = length(lp_f)",
        'echo "IRTAD lp_n $&lp_n"', "let lp_k = 0", "while lp_k < lp_n",
        "  let lp_x = lp_f[lp_k]", '  echo "IRTAD lp_f_$&lp_k $&lp_x"',
        "  let lp_x = lp_re[lp_k]", '  echo "IRTAD lp_re_$&lp_k $&lp_x"',
        "  let lp_x = lp_im[lp_k]", '  echo "IRTAD lp_im_$&lp_k $&lp_x"',
        "  let lp_k = lp_k + 1", "end"])
    deck = _deck(TWO_PEAKS, "-100 - 20*x").replace('echo "IRTAD_END"', points + '\necho "IRTAD_END"')
    r = run_deck(deck, tmp_path / "run", "sky130A", required=(*OUTPUTS, "lp_n"), timeout_s=60)
    got = measure.unity_crossings(measure.loop_points(r))
    assert [round(pm, 2) for _, pm, _ in got] == [69.0, 51.0, 29.0, 11.0]
    assert min(pm for _, pm, _ in got) == pytest.approx(r["lr_pmmin"], abs=1e-3)
    first_fall = next(f for f, _, falling in got if falling)
    assert first_fall == pytest.approx(r["lr_ugf"], rel=1e-5)


# --- the benches that use the fragment ----------------------------------------------------------------------

LOOP_BENCHES = ("lg_middlebrook", "lg_tian", "cmfb_tian", "cmfb_middlebrook", "cm_all_tian", "cm_all_middlebrook")


@pytest.mark.parametrize("name", LOOP_BENCHES)
def test_loop_benches_use_the_fragment_and_copy_no_reduction(name):
    text = (measure.BENCH_DIR / f"{name}.cir").read_text()
    control = text[text.index(".control"):]
    assert "${loop_reduction}" in control
    # no crossing search of its own: the fragment's names only
    assert not re.search(r"^\s*let (ncross|pmmin|ugf|found|phrise) ", control, re.M), name
    bench = next(b for b in measure.benches(topology_load("sky130A", "cifb")) if b.name == name)
    deck = bench.render(kit={}, corner_lib="* lib", duts={"": "* dut", "lg": "* dut lg"}, vdd=1.8, temp=27)
    assert deck.count("let lr_mag = mag(T)") == (2 if name == "lg_middlebrook" else 1)
    assert "${" not in deck


BENCH_FILES = sorted(p.name for p in measure.BENCH_DIR.glob("*.cir"))


@pytest.mark.parametrize("name", BENCH_FILES)
def test_bench_headers_name_files_that_exist(name):
    text = (measure.BENCH_DIR / name).read_text()
    comments = "\n".join(ln for ln in text.splitlines() if ln.startswith("*"))
    named = set(re.findall(r"\b([\w/]+\.(?:py|cir))\b", comments))
    roots = [measure.BENCH_DIR, measure.BENCH_DIR.parent, measure.BENCH_DIR.parents[3]]
    for f in named:
        assert any((r / f).is_file() for r in roots), f"{name} names {f}, which does not exist"


def test_every_bench_file_is_a_bench_or_the_fragment():
    assert set(BENCH_FILES) == {f"{b}.cir" for b, _, _ in measure.BENCHES} | {p.name for _, p in measure.FRAGMENTS}
