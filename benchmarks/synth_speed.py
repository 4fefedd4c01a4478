"""Samples per second of the loop simulators on one core (a benchmark, not a test: nothing here is judged).

    .venv/bin/python benchmarks/synth_speed.py [--samples 65536]

Runs on one core: the first of the cores the process may use (choose it with taskset). The input is fixed: a
sine at -6 dB re the DAC level on coherent_bin(5 kHz, fs, samples), fs from the specification, plus Gaussian
dither of sigma 1e-3 from numpy's default_rng(seed 7). Prints one line per simulator:
- the DT prototype loop in plain Python (irtad.synth.dtproto.simulate_plain_python), the baseline;
- the exact CT loop simulator, from `bench_ct`, or "CT simulator: not yet built" while that returns None.
Each is timed over one run after one warm-up run of the same input.
"""

from __future__ import annotations

import argparse
import os
import sys
import time

import numpy as np

from irtad.synth import dtproto
from irtad.synth.spectrum import coherent_bin

SEED = 7


def bench_input(n: int) -> list[float]:
    s = dtproto.modulator_settings(n=n)
    k = coherent_bin(s.tone_hz, s.fs, n)
    t = np.arange(n, dtype=np.float64)
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * k * t / n) + np.random.default_rng(SEED).normal(0.0, 1e-3, n)
    return u.tolist()


def bench_dt(n: int) -> float:
    """Samples per second of the plain-Python DT prototype loop over n samples."""
    u = bench_input(n)
    coeffs = dtproto.prototype_coefficients()
    dtproto.simulate_plain_python(u, coeffs)
    t0 = time.perf_counter()
    bits = dtproto.simulate_plain_python(u, coeffs)
    dt = time.perf_counter() - t0
    assert len(bits) == n
    return n / dt


# ---- CT SIMULATOR BENCHMARK ----

def bench_ct(n: int) -> float | None:
    """Samples per second of the exact CT loop simulator (irtad.synth.ctsim) over n samples: the CIFB loop with the
    SCR pulse, the bench_input tone at the same level (the simulator carries a sine exactly, so the small noise of
    bench_input is not applied), one warm-up run (which also compiles the kernel) before the timed one."""
    from irtad.synth import ctsim, mapping
    from irtad.synth.loop import scr_pulse
    from irtad.synth.params import modulator

    mod = modulator()
    loop = mapping.synthesize("cifb", scr_pulse(mod), mod.prototype_h)
    s = dtproto.modulator_settings(n=n)
    k = coherent_bin(s.tone_hz, s.fs, n)
    omega = 2 * np.pi * k / n
    ctsim.simulate(loop, 10 ** (-6 / 20), omega, n)
    t0 = time.perf_counter()
    run = ctsim.simulate(loop, 10 ** (-6 / 20), omega, n)
    dt = time.perf_counter() - t0
    assert run.periods == n
    return n / dt
# ---- END OF CT SIMULATOR BENCHMARK ----


def pin_to_one_core() -> int:
    cpu = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {cpu})
    return cpu


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=65536)
    args = ap.parse_args(argv)
    if args.samples < 16 or args.samples & (args.samples - 1):
        print(f"--samples must be a power of 2 of at least 16, found {args.samples}", file=sys.stderr)
        return 2
    cpu = pin_to_one_core()
    n = args.samples
    print(f"DT prototype loop, plain Python: {bench_dt(n):.4g} samples/s over {n} samples on core {cpu}")
    ct = bench_ct(n)
    if ct is None:
        print("CT simulator: not yet built")
    else:
        print(f"CT simulator: {ct:.4g} samples/s over {n} samples on core {cpu}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
