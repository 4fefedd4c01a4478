"""Errors of the sign-off modules.

Every sign-off step raises SignoffError when it cannot decide: a missing tool, file or
sentinel line, a truncated or garbled report, an unparsed line, a crash or a time-out.
A check that cannot run is never a pass.
"""


class SignoffError(Exception):
    """A sign-off step could not run or its output could not be read."""
