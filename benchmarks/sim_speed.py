"""Samples per second of the behavioural loops of `irtad sim` on one core (a benchmark, not a test: nothing here is
judged).

    .venv/bin/python benchmarks/sim_speed.py [--samples 65536]

--samples: the record, a power of 2 on which every [synth] test tone lies inside the band, as `irtad sim --samples`
(32768 or more at the specification's fs and tones).

Runs on one core: the first of the cores the process may use (choose it with taskset). Each loop runs one tone
(coherent_bin(5.2 kHz, fs, samples), the [synth] peak tone) from rest for [synth] settle periods plus a record of
--samples periods, the seed the specification's [sim] seed. Prints one line per loop, in one run:
- (a) the ideal SCR loop: irtad.sim.behav.ideal_system of the CIFB coefficient file's loop_fs("scr"), at -6 dBFS;
- (b) the same loop with clock jitter on: every edge moved by its own Gaussian draw of sigma [synth] jitter_sigma
  (irtad.sim.jitter), corrected by the kernel's series;
- (c) the circuit-level CIFB loop with its non-idealities on, as the row-4 estimator runs it
  (irtad.sim.estimator.corner_circuit at tt on sky130A, the committed amplifier figures
  tests/cases/sim/integrator_sky130A.toml, every noise input: the amplifiers' density, the resistors' thermal
  noise and the SCR DAC's kT/C), at 0 dBFS;
- (d) that circuit-level loop with clock jitter on as well (the estimator adds jitter by its closed form instead).
Each loop is run once to warm up (numba compiles the kernel on the first run) and then timed over one run of the
same input. Two figures per loop: the whole run as the sweeps run it (irtad.sim.runs.run_job: the jitter and noise
draws, the kernel, the in-band estimate of the record), and the kernel alone (irtad.sim.kernel.run, the draws made
before the clock starts).
"""

from __future__ import annotations

import argparse
import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from irtad import REPO_DIR  # noqa: E402
from irtad.sim import SimError, coeffs, estimator, jitter, kernel, noise, runs, sweeps  # noqa: E402
from irtad.sim.ampfile import load_figures  # noqa: E402
from irtad.sim.behav import ideal_system  # noqa: E402
from irtad.sim.params import settings, synth_settings  # noqa: E402
from irtad.spec import corner_conditions  # noqa: E402
from irtad.synth import search  # noqa: E402
from irtad.synth.params import SynthError  # noqa: E402

FIG = Path(REPO_DIR) / "tests" / "cases" / "sim" / "integrator_sky130A.toml"


def pin_to_one_core() -> int:
    cpu = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {cpu})
    return cpu


def jobs(record: int) -> list[tuple[str, runs.Job]]:
    mod, meth = synth_settings()
    meth = sweeps.with_record(meth, record)
    sett = settings()
    cf = coeffs.load(coeffs.default_path("cifb"), "cifb", mod)
    b = sweeps.peak_bin(mod, meth)
    band = search.band_bin(mod, meth)
    ideal = ideal_system(cf.loop_fs("scr"), meth.stability_bound)
    amp = 10 ** (-6 / 20)
    out = [("(a) ideal SCR loop", runs.Job(ideal, amp, b, 0.3, meth.settle, meth.record, band, 0.0, sett.seed)),
           (f"(b) ideal SCR loop, jitter {meth.jitter_sigma:g} Ts",
            runs.Job(ideal, amp, b, 0.3, meth.settle, meth.record, band, meth.jitter_sigma, sett.seed))]
    figs = load_figures(FIG)
    circ, _, cfig = estimator.corner_circuit(cf, "sky130A", "tt", figs, mod, meth)
    j = estimator._jobs(circ, cfig, "all", mod.fs_amplitude, b, meth, mod, corner_conditions("tt").temp, sett.seed,
                        1)[0]
    out.append(("(c) circuit-level loop, tt, all noise inputs", j))
    out.append((f"(d) circuit-level loop, tt, all noise inputs, jitter {meth.jitter_sigma:g} Ts",
                replace(j, jitter_sigma=meth.jitter_sigma)))
    return out


def kernel_args(job: runs.Job) -> dict:
    """The draws of run_job for the job, made before the kernel is timed (the same generators and seeds)."""
    n = job.settle + job.record
    s = job.system
    kw: dict = {}
    if job.jitter_sigma > 0:
        kw["jitter"] = jitter.segment_changes(s.edges, job.jitter_sigma, n, job.seed)
    if len(s.noise_idx):
        cols = []
        for k, src in enumerate(job.noise):
            rng = np.random.default_rng(job.seed + 1000 + k)
            if src is None:
                cols.append(np.zeros(n))
            elif isinstance(src, runs.Density):
                cols.append(noise.shaped(src, job.fs, n, rng))
            else:
                cols.append(noise.white(float(src), job.fs, n, rng))
        kw["noise"] = np.column_stack(cols)
    if job.dac_noise_var:
        rng = np.random.default_rng(job.seed + 2000)
        kw["dac_noise"] = np.column_stack([rng.normal(0.0, math.sqrt(v), n) for v in job.dac_noise_var])
    return kw


def bench(job: runs.Job) -> tuple[float, float, runs.Result]:
    """(whole run, kernel alone) in samples per second, and the run's result, after one warm-up run."""
    n = job.settle + job.record
    runs.run_job(job)
    t0 = time.perf_counter()
    res = runs.run_job(job)
    whole = time.perf_counter() - t0
    if res.periods != n:
        raise RuntimeError(f"the run stopped after {res.periods} of {n} periods (unstable)")
    kw = kernel_args(job)
    omega = 2 * math.pi * job.bin_ / job.record
    kernel.run(job.system, job.amp, omega, n, phase=job.phase, **kw)
    t0 = time.perf_counter()
    r = kernel.run(job.system, job.amp, omega, n, phase=job.phase, **kw)
    alone = time.perf_counter() - t0
    if r.periods != n:
        raise RuntimeError(f"the kernel stopped after {r.periods} of {n} periods")
    return n / whole, n / alone, res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=None, help="record length, a power of 2 (default [synth] record)")
    args = ap.parse_args(argv)
    mod, meth = synth_settings()
    record = args.samples if args.samples is not None else meth.record
    try:   # the rule of `irtad sim --samples`: a power of 2 on which every test tone lies inside the band
        search.tone_bins(mod, sweeps.with_record(meth, record))
    except (SimError, SynthError) as e:
        print(f"--samples {record}: {e}", file=sys.stderr)
        return 2
    cpu = pin_to_one_core()
    print(f"irtad sim loops on core {cpu}: {meth.settle} + {record} periods per run, one warm-up run first")
    for name, job in jobs(record):
        whole, alone, res = bench(job)
        print(f"{name}: {whole:.4g} samples/s (whole run), {alone:.4g} samples/s (kernel alone); "
              f"{job.system.n} states; SNDR {res.sndr_db:.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
