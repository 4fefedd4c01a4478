"""One run of a tone through a kernel system, and the pool that runs many.

A run: `settle` periods and then a `record` of periods (a power of 2) from rest, with u = amp sin(2 pi bin t /
record + phase), optionally with clock jitter (irtad.sim.jitter, seeded) and noise inputs (irtad.sim.noise,
seeded). Its result is the in-band signal and noise powers of the record (irtad.synth.spectrum), or unstable.
A run that cannot finish (a kernel error, a spectrum the estimator cannot judge) raises; it is never a number.
Many runs go to a pool of worker processes, one per core this process may use (os.sched_getaffinity), each run
with its own fixed seed; results come back in the order of the jobs.
"""

from __future__ import annotations

import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import SimError
from . import jitter as jitter_mod
from . import kernel
from . import noise as noise_mod
from ..synth.spectrum import SpectrumError, inband_sndr


@dataclass(frozen=True)
class Density:
    """A picklable one-sided density against frequency: log-log interpolation of (freqs, values) (units^2/Hz),
    flat beyond either end."""
    freqs: tuple
    values: tuple

    def __post_init__(self):
        f = np.asarray(self.freqs, float)
        v = np.asarray(self.values, float)
        if f.ndim != 1 or f.shape != v.shape or f.size < 2 or not np.all(np.isfinite(f)) or not np.all(f > 0) \
                or not np.all(np.diff(f) > 0) or not np.all(np.isfinite(v)) or not np.all(v > 0):
            raise SimError("a noise density needs two or more rising positive frequencies, each with a positive "
                           "finite value")

    def __call__(self, f):
        """The density at f (Hz; a number or an array)."""
        lf = np.log(np.asarray(self.freqs, float))
        lv = np.log(np.asarray(self.values, float))
        return np.exp(np.interp(np.log(np.asarray(f, float)), lf, lv))


@dataclass(frozen=True)
class Job:
    system: object            # kernel.System
    amp: float                # input amplitude in the system's input units
    bin_: int                 # the tone's bin of the record
    phase: float
    settle: int
    record: int
    band_bin: int
    jitter_sigma: float = 0.0
    seed: int = 0             # jitter and noise draw from default_rng(seed + k) per source k
    noise: tuple = field(default=())       # per noise state: None, a float (white one-sided density, units^2/Hz)
    #                                        or a Density (against Hz)
    dac_noise_var: tuple = field(default=())   # per pulse state: the variance of its sample at each opening
    fs: float = 1.0           # Hz, the clock the noise densities are stated against
    keep_bits: bool = False


@dataclass(frozen=True)
class Result:
    stable: bool
    signal_power: float | None
    noise_power: float | None
    activity: float | None     # mean of (v[n] - v[n-1])^2 over the record
    periods: int
    bits: np.ndarray | None = None

    @property
    def sndr_db(self) -> float | None:
        return 10 * math.log10(self.signal_power / self.noise_power) if self.stable else None


def run_job(job: Job) -> Result:
    n = job.settle + job.record
    sysm = job.system
    jit = None
    if job.jitter_sigma != 0:       # anything but 0 goes to segment_changes, which refuses a garbled sigma
        jit = jitter_mod.segment_changes(sysm.edges, job.jitter_sigma, n, job.seed)
    noise = None
    m = len(sysm.noise_idx)
    if m:
        if len(job.noise) != m:
            raise SimError(f"the system has {m} noise inputs, the job gives {len(job.noise)}")
        fs = job.fs
        cols = []
        for k, src in enumerate(job.noise):
            rng = np.random.default_rng(job.seed + 1000 + k)
            if src is None:
                cols.append(np.zeros(n))
            elif isinstance(src, Density):
                cols.append(noise_mod.shaped(src, fs, n, rng))
            elif isinstance(src, bool) or not isinstance(src, (int, float)):
                raise SimError(f"noise input {k}: {src!r} is neither a density (a number or a Density) nor None")
            else:
                cols.append(noise_mod.white(float(src), fs, n, rng))
        noise = np.column_stack(cols)
    dac = None
    k = len(sysm.pulse_idx)
    if job.dac_noise_var:
        if len(job.dac_noise_var) != k:
            raise SimError(f"the system has {k} DAC capacitors, the job gives {len(job.dac_noise_var)} variances")
        for v in job.dac_noise_var:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
                raise SimError(f"a DAC noise variance must be a finite number >= 0, found {v!r}")
        rng = np.random.default_rng(job.seed + 2000)
        dac = np.column_stack([rng.normal(0.0, math.sqrt(v), n) for v in job.dac_noise_var])
    r = kernel.run(sysm, job.amp, 2 * math.pi * job.bin_ / job.record, n, phase=job.phase, noise=noise,
                   dac_noise=dac, jitter=jit)
    if not r.stable:
        return Result(False, None, None, None, r.periods)
    rec = r.bits[job.settle:].astype(float)
    try:
        s = inband_sndr(rec, job.bin_, job.band_bin)
    except SpectrumError as e:
        raise SimError(f"a run's record cannot be judged: {e}") from e
    act = float(np.mean(np.diff(rec) ** 2))
    return Result(True, s.signal_power, s.noise_power, act, r.periods, rec if job.keep_bits else None)


def workers() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:   # not on Linux
        return max(1, os.cpu_count() or 1)


def run_all(jobs: list[Job], label: str = "", progress: bool = False, processes: int | None = None) -> list[Result]:
    """Every job, in a pool of worker processes (one per core this process may use); results in job order."""
    procs = processes or workers()
    if procs == 1 or len(jobs) <= 1:
        out = []
        for i, j in enumerate(jobs):
            out.append(run_job(j))
            _progress(progress, label, i + 1, len(jobs))
        return out
    out = []
    with ProcessPoolExecutor(max_workers=procs) as ex:
        for i, r in enumerate(ex.map(run_job, jobs, chunksize=max(1, len(jobs) // (8 * procs)))):
            out.append(r)
            _progress(progress, label, i + 1, len(jobs))
    return out


def _progress(on: bool, label: str, done: int, total: int) -> None:
    if on and (done == total or done % max(1, total // 20) == 0):
        print(f"  {label}: {done}/{total} runs", file=sys.stderr, flush=True)


def pooled(results: list[Result]) -> float | None:
    """The SNDR of runs pooled (signal powers over noise powers), None when any run is unstable."""
    if not results:
        raise SimError("no runs to pool")
    if any(not r.stable for r in results):
        return None
    return 10 * math.log10(sum(r.signal_power for r in results) / sum(r.noise_power for r in results))
