"""Clock jitter: the draws of the edges' displacements and the segments' changed durations (irtad.sim.kernel).

The model: every clock edge that times the loop is displaced from its nominal time by its own independent Gaussian
draw of standard deviation sigma (in Ts), from numpy's default_rng(seed). NRZ has one edge per period: at t = n the
comparator samples and the pulse of period n starts; it ends at edge n + 1, so its width is 1 + d[n+1] - d[n].
SCR has three: the sampling instant (t = n), the window's opening (n + delay) and its closing (n + delay + width);
the DAC capacitor starts discharging at the opening, so the charge a window delivers depends on its width only.
The input sine runs on true time; only the loop's own instants move.
"""

from __future__ import annotations

import math

import numpy as np

from . import SimError


def segment_changes(edges: int, sigma: float, n: int, seed: int) -> np.ndarray:
    """(n, 3): the change of each period's three segment durations (to the opening, the window, to the next
    sampling instant) under the model above, for `edges` = 3 (SCR) or 1 (NRZ: only the window, the whole period)."""
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma < 0:
        raise SimError(f"jitter sigma must be a finite number >= 0 (of Ts), found {sigma!r}")
    if n <= 0:
        raise SimError("jitter needs at least one period")
    rng = np.random.default_rng(seed)
    out = np.zeros((n, 3))
    if edges == 1:
        e = rng.normal(0.0, sigma, n + 1)
        out[:, 1] = e[1:] - e[:-1]
    elif edges == 3:
        ds = rng.normal(0.0, sigma, n + 1)
        da = rng.normal(0.0, sigma, n)
        db = rng.normal(0.0, sigma, n)
        out[:, 0] = da - ds[:-1]
        out[:, 1] = db - da
        out[:, 2] = ds[1:] - db
    else:
        raise SimError(f"a period has 1 or 3 clock edges, not {edges}")
    return out
