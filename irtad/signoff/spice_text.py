"""Reading SPICE text, shared by the sign-off modules: logical lines, numbers with scale suffixes, unit counts.

It imports nothing of the project but SignoffError, so every sign-off module may use it without an import cycle.
"""

from __future__ import annotations

import re
from decimal import Decimal, InvalidOperation

from .errors import SignoffError

# SPICE scale suffixes, longest first (meg before m)
_SUFFIX = (("meg", Decimal("1e6")), ("mil", Decimal("25.4e-6")), ("f", Decimal("1e-15")), ("p", Decimal("1e-12")),
           ("n", Decimal("1e-9")), ("u", Decimal("1e-6")), ("m", Decimal("1e-3")), ("k", Decimal("1e3")),
           ("g", Decimal("1e9")), ("t", Decimal("1e12")))
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
MAX_UNITS = 10000


def logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop comment lines and inline '$' / ';' comments."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0][1:]
        if line.lstrip().startswith("+"):
            if not out:
                raise SignoffError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def spice_number(text: str, suffix_allowed: bool = True) -> Decimal:
    """A SPICE number with an optional scale suffix, exactly: '5u' -> 5E-6, '5e-06' -> 5E-6. With
    suffix_allowed=False a suffix raises (a plain number is wanted, e.g. a size under `.option scale`)."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise SignoffError(f"not a SPICE number: {text!r}")
    try:
        value = Decimal(m.group(1))
    except InvalidOperation as exc:
        raise SignoffError(f"not a SPICE number: {text!r}") from exc
    suffix = m.group(2).lower()
    if suffix and not suffix_allowed:
        raise SignoffError(f"{text!r} is not a plain number (scale suffix {m.group(2)!r})")
    if suffix:
        for s, scale in _SUFFIX:
            if suffix == s:
                return value * scale
        raise SignoffError(f"unknown scale suffix in {text!r}")
    return value


def unit_count(value: Decimal, what: str) -> int:
    """A count of units or fingers: a whole number from 1 to MAX_UNITS."""
    if value != value.to_integral_value() or value < 1 or value > MAX_UNITS:
        raise SignoffError(f"{what} must be a whole number from 1 to {MAX_UNITS}, got {value}")
    return int(value)
