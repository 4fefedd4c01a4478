"""The slope of a DC transfer curve where it crosses a level (benches/slope_at_crossing.cir), run in ngspice on sweeps
written for this test, and the two benches that use it (dc_gain_slope.cir, swing/dc_gain_swing_slope.cir) run on a
cell written for this test.

Each sweep here has 81 points 5 uV apart, as the benches' fine sweeps. A line of slope G = 1000 V/V (60 dB) crosses
zero inside one step; the changes below are made to it on purpose: a point moved off the line, a branch the points
jump to and stay on, one step with another slope. The expected values are worked out from the points and written in
the test.
"""

from __future__ import annotations

import math

import pytest

from irtad.cells.integrator import measure
from irtad.cells.integrator.load import topology_load
from irtad.ngspice import NgspiceError, run_deck

OUTPUTS = ("sc_found", "sc_online", "sc_ok", "sc_slope", "sc_k")
N, STEP, G = 81, 5e-6, 1000.0
X0 = -1.5e-4            # first point of the sweep
CROSS = 34              # the line crosses zero between points 34 and 35 (the crossing step is 34)


def line(cross: int = CROSS, g: float = G) -> tuple[list[float], list[float]]:
    """The sweep's inputs and a line of slope g through zero 2 uV past point `cross`."""
    xs = [X0 + i * STEP for i in range(N)]
    x_zero = xs[cross] + 2e-6
    return xs, [g * (x - x_zero) for x in xs]


def _assign(name: str, values: list[float]) -> str:
    """One `let` per element (ngspice's `compose ... values` reads '-a -b' as a difference)."""
    return "\n".join(f"let {name}[{i}] = {v:.12g}" for i, v in enumerate(values))


def _deck(xs: list[float], ys: list[float]) -> str:
    echo = "\n".join(f'echo "IRTAD {n} $&{n}"' for n in OUTPUTS)
    return f"""* slope at a crossing on a sweep written for this test
V1 a 0 1
R1 a 0 1
.control
op
let sc_x = vector({len(xs)})
let sc_y = vector({len(ys)})
{_assign("sc_x", xs)}
{_assign("sc_y", ys)}
{measure.SLOPE_AT_CROSSING.read_text()}
{echo}
echo "IRTAD_END"
.endc
.end
"""


def _run(tmp_path, xs, ys) -> dict[str, float]:
    return run_deck(_deck(xs, ys), tmp_path / "run", "sky130A", required=OUTPUTS, timeout_s=60)


def _least_squares(xs, ys) -> float:
    xm, ym = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sum((x - xm) ** 2 for x in xs)


def test_a_line_gives_its_slope(tmp_path):
    xs, ys = line()
    r = _run(tmp_path, xs, ys)
    assert (r["sc_found"], r["sc_k"], r["sc_online"], r["sc_ok"]) == (1, CROSS, 11, 1)
    assert r["sc_slope"] == pytest.approx(G, rel=5e-6)


def test_a_falling_line_gives_its_negative_slope(tmp_path):
    xs, ys = line(g=-G)
    r = _run(tmp_path, xs, ys)
    assert r["sc_ok"] == 1 and r["sc_slope"] == pytest.approx(-G, rel=5e-6)


def test_the_slope_is_the_one_at_the_crossing_not_the_sweeps(tmp_path):
    """A curve whose slope falls 20 % over the sweep, crossing 30 steps before the sweep's middle: the figure is the
    slope at the middle of the crossing step (exact for a parabola over the window's 12 points, which are symmetric
    about it), and differs from the least-squares slope of the whole sweep by about 0.7 dB."""
    cross = 10
    xs, _ = line(cross=cross)
    x_zero = xs[cross] + 2e-6
    c = 0.2 * G / (2 * (xs[-1] - xs[0]))
    ys = [G * (x - x_zero) - c * (x - x_zero) ** 2 for x in xs]
    r = _run(tmp_path, xs, ys)
    mid = (xs[cross] + xs[cross + 1]) / 2
    assert r["sc_ok"] == 1 and r["sc_online"] == 11
    assert r["sc_slope"] == pytest.approx(G - 2 * c * (mid - x_zero), rel=5e-6)
    whole = _least_squares(xs, ys)
    assert abs(20 * math.log10(whole / r["sc_slope"])) > 0.5


def test_one_point_off_the_line_next_to_the_crossing_is_left_out(tmp_path):
    """A point 25 mV off the line (as on the CI's extraction at commit c633078) spoils the two steps on either side
    of it; the other 9 give the line's slope."""
    xs, ys = line()
    ys[CROSS + 3] += 0.025
    r = _run(tmp_path, xs, ys)
    assert (r["sc_online"], r["sc_ok"]) == (9, 1)
    assert r["sc_slope"] == pytest.approx(G, rel=5e-6)


def test_a_point_off_the_line_at_the_crossing_step_is_no_figure(tmp_path):
    xs, ys = line()
    ys[CROSS + 1] += 0.025
    r = _run(tmp_path, xs, ys)
    assert r["sc_found"] == 1 and r["sc_k"] == CROSS
    assert (r["sc_online"], r["sc_ok"]) == (9, 0)


def _jump(ys: list[float], first: int, level: float = 0.012) -> list[float]:
    """The points from `first` on sit on another branch at `level` (V), as the CI's extraction at commit c3d64bb
    gave."""
    return ys[:first] + [level] * (len(ys) - first)


def test_a_branch_at_the_end_of_the_sweep_is_left_out_where_the_whole_sweeps_line_is_not(tmp_path):
    """The last five points on another branch (the CI's case at commit c3d64bb): the least-squares line through the
    whole sweep is off by more than the flow's 1 dB check, the figure is the line's slope."""
    xs, ys = line(cross=40)
    ys = _jump(ys, N - 5)
    r = _run(tmp_path, xs, ys)
    assert (r["sc_online"], r["sc_ok"]) == (11, 1)
    assert r["sc_slope"] == pytest.approx(G, rel=5e-6)
    assert abs(20 * math.log10(_least_squares(xs, ys) / G)) > 1.0


@pytest.mark.parametrize("first,online,ok", [(CROSS + 4, 8, 1), (CROSS + 3, 0, 0)],
                         ids=["8 of 11 on the line", "7 of 11"])
def test_a_branch_inside_the_window_least_count_just_inside_and_just_past(tmp_path, first, online, ok):
    """Points from `first` on at 12 mV: the step to the branch and the flat steps after it are off the line (the
    flat steps agree with one another, but fewer than 8 of them). With 7 steps left on the line each of them agrees
    with only 7, so that none counts as on the line."""
    xs, ys = line()
    ys = _jump(ys, first)
    r = _run(tmp_path, xs, ys)
    assert (r["sc_online"], r["sc_ok"]) == (online, ok)
    if ok:
        assert r["sc_slope"] == pytest.approx(G, rel=5e-6)


@pytest.mark.parametrize("ratio,online", [(1.052, 11), (1.053, 10), (0.953, 11), (0.952, 10)],
                         ids=["steeper inside", "steeper past", "flatter inside", "flatter past"])
def test_one_step_of_another_slope_5_percent_each_side(tmp_path, ratio, online):
    """One step (3 past the crossing) whose slope is `ratio` times the others', the points after it moved with it:
    it lies on the line while the others are within 5 % of its own slope (ratio <= 1/0.95 = 1.0526, >= 1/1.05 =
    0.9524); the figure is then the mean of all 11 steps, else that of the other 10."""
    xs, ys = line()
    k = CROSS + 3
    extra = (ratio - 1) * G * STEP
    ys = ys[:k + 1] + [y + extra for y in ys[k + 1:]]
    r = _run(tmp_path, xs, ys)
    assert (r["sc_online"], r["sc_ok"]) == (online, 1)
    want = (10 * G + ratio * G) / 11 if online == 11 else G
    assert r["sc_slope"] == pytest.approx(want, rel=5e-6)


def test_no_crossing_is_no_figure(tmp_path):
    xs, ys = line()
    ys = [y + 1.0 for y in ys]
    r = _run(tmp_path, xs, ys)
    assert (r["sc_found"], r["sc_online"], r["sc_ok"]) == (0, 0, 0)


@pytest.mark.parametrize("cross,ok", [(5, 1), (4, 0), (N - 7, 1), (N - 6, 0)],
                         ids=["start inside", "start past", "end inside", "end past"])
def test_window_must_lie_inside_the_sweep(tmp_path, cross, ok):
    xs, ys = line(cross=cross)
    r = _run(tmp_path, xs, ys)
    assert r["sc_found"] == 1 and r["sc_k"] == cross and r["sc_ok"] == ok


# --- the benches that use the fragment, on a cell written for this test --------------------------------------------

def _cell(transfer: str) -> str:
    """An ideal amplifier written for this test (not a signed-off cell): outp - outn = transfer(vd) about vcm, vd the
    summing nodes' difference; the pins are the integrator's."""
    return f"""* written for tests/test_slope_at_crossing.py: an ideal amplifier, outp - outn = f(v(sump) - v(sumn))
.subckt integrator inp inn sump sumn outp outn vcm ibias vdd vss
Bp outp vcm V = 0.5*({transfer})
Bn outn vcm V = -0.5*({transfer})
Rib ibias vss 10k
Rip inp sump 1meg
Rin inn sumn 1meg
.ends
"""


# gain 1000; from 150 uV on (input referred, past the balance point) a branch at 12 mV, as the CI's extraction gave
JUMP_PAST_150U = "v(sump,sumn) > 1.5e-4 ? 0.012 : 1000*v(sump,sumn)"
# the same branch from 10 uV on: inside the window at the balance point
JUMP_PAST_10U = "v(sump,sumn) > 1e-5 ? 0.012 : 1000*v(sump,sumn)"


def _bench_run(tmp_path, bench, transfer):
    deck = bench.render(kit={}, corner_lib="* no kit models: the cell is ideal", duts={"": _cell(transfer)},
                        vdd=1.8, temp=27)
    return run_deck(deck, tmp_path / bench.name, "sky130A", required=bench.outputs, timeout_s=120)


def _dc_gain_slope():
    return next(b for b in measure.benches(topology_load("sky130A", "cifb")) if b.name == "dc_gain_slope")


def _swing_slope(sign="pos"):
    return next(b for b in measure.swing_benches(0.8, topology_load("sky130A", "cifb"))
                if b.name == measure.swing_bench_name("dc_gain_swing_slope", sign))


@pytest.mark.parametrize("bench", ["dc_gain_slope", "swing/dc_gain_swing_slope"])
def test_benches_use_the_fragment(bench):
    text = (measure.BENCH_DIR / f"{bench}.cir").read_text()
    control = text[text.index(".control"):]
    assert "${slope_at_crossing}" in control
    assert "sl = " not in control      # no slope of its own


def test_dc_gain_slope_bench_leaves_out_a_branch_past_its_window(tmp_path):
    r = _bench_run(tmp_path, _dc_gain_slope(), JUMP_PAST_150U)
    assert r["dc_gain_slope"] == pytest.approx(60.0, abs=1e-6)
    assert r["slope_online"] == 11


def test_dc_gain_slope_bench_prints_no_figure_for_a_branch_at_its_balance_point(tmp_path):
    with pytest.raises(NgspiceError, match="dc_gain_slope"):
        _bench_run(tmp_path, _dc_gain_slope(), JUMP_PAST_10U)


# a branch past 0.9 mV (input) at each sign: inside the fine sweep about +-0.8 mV, outside its window
JUMP_PAST_900U = {"pos": "v(sump,sumn) > 9e-4 ? 0.912 : 1000*v(sump,sumn)",
                  "neg": "v(sump,sumn) < -9e-4 ? -0.912 : 1000*v(sump,sumn)"}


@pytest.mark.parametrize("sign", ["pos", "neg"])
def test_swing_slope_bench_leaves_out_a_branch_past_its_window_at_each_sign(tmp_path, sign):
    r = _bench_run(tmp_path, _swing_slope(sign), JUMP_PAST_900U[sign])
    want = measure.SWING_SIGNS[sign] * 0.8
    assert r["dc_gain_swing_slope"] == pytest.approx(60.0, abs=1e-6)
    assert r["slope_online"] == 11
    assert abs(r["slope_outdm"] - want) <= G * STEP / 2 + 1e-9      # the middle of the step across the target


def test_swing_slope_bench_that_never_reaches_the_swing_prints_no_figure(tmp_path):
    """The branch past 150 uV holds the outputs at 12 mV: the positive swing is never reached."""
    with pytest.raises(NgspiceError, match="dc_gain_swing_slope"):
        _bench_run(tmp_path, _swing_slope("pos"), JUMP_PAST_150U)
