"""Verdict errors: what a listed miss (tests/misses.toml) must fail by.

A listed miss runs as a strict expected failure with `raises=` one of these, so it counts as the expected
failure only when its own verdict says no. A crash (any other exception), a plain `assert` in the test or a
fixture (AssertionError, which these subclass but are not), a time-out or a set-up error fails the run.
Each is raised only by the verdict of a test, never by the project's code or a fixture.
"""


class VerdictError(AssertionError):
    """A test's verdict: the check it holds decided against what the requirements ask."""


class FaultNotCaught(VerdictError):
    """A planted fault passed the check that must catch it."""


class CornerNotShown(VerdictError):
    """A measured corner does not show the specification's word for it (high, low, nominal)."""


class ChecksDisagree(VerdictError):
    """A figure and its independent check (another bench or method) differ beyond the stated tolerance."""


# The names tests/misses.toml may give as `raises`.
VERDICTS = {cls.__name__: cls for cls in (FaultNotCaught, CornerNotShown, ChecksDisagree)}
