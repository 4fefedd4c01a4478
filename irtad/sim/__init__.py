"""`irtad sim --model behav`: the behavioural CT loop with its non-idealities (finite-gain, finite-bandwidth
amplifiers, resistor, DAC and amplifier noise, clock jitter), the sweeps built on it, and the row-4 estimator.
Each module's docstring states its model."""


class SimError(ValueError):
    """An input the behavioural simulation cannot use (a file, a figure, a setting), or a run it cannot finish."""
