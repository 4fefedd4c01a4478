"""Values one printed digit past or just inside netgen's property tolerance, and the check of a written value.

netgen compares a device property (W, L) of the layout, a, with the schematic's, b, and flags it when
2|a-b|/(a+b) > t; t is the kit file's [signoff] lvs_tolerance (netgen's {w t} {l t} in the kit set-up).
The edge above a (the wide or long side) is b = a(2+t)/(2-t), below a (narrow or short) b = a(2-t)/(2+t). A value
is written to six significant digits of the edge: "past" is the first such value beyond the edge, "inside" the last
one before it.
The planted-fault patches under tests/faults/ compute their values the same way in their own code;
`check_written` judges a written value from the formula alone (exact decimal arithmetic).

KLayout (the SG13G2 deck) flags the same 2|a-b|/(a+b) > t, with t = 1e-6 and a float slack: it flags only past
t + s, s about 1e-10 (the kit file's [signoff] lvs_tolerance and lvs_tolerance_slack). Values there need more
digits (`digits=8`), and a past value must clear the slack band (t, t + s], which neither side uses: `slack=s`
puts past values beyond t + 2s (with slack=0, as for netgen, nothing changes).
"""

from __future__ import annotations

import math
from fractions import Fraction

SIDES = ("above", "below")
WHERE = ("past", "inside")


def rel(a, b) -> Fraction:
    a, b = Fraction(a), Fraction(b)
    return 2 * abs(a - b) / (a + b)


def edge(a: float, t: float, side: str) -> float:
    return a * (2 + t) / (2 - t) if side == "above" else a * (2 - t) / (2 + t)


def planted(a: float, t: float, side: str, where: str, digits: int = 6, slack: float = 0.0) -> str:
    """The value written: `digits` significant digits, one printed digit past (beyond t + 2 slack) or just
    inside the edge."""
    e = edge(a, t + 2 * slack if where == "past" else t, side)
    decimals = digits - 1 - math.floor(math.log10(e))
    step = 10.0 ** -decimals
    up = (side == "above") == (where == "past")      # past the upper edge or inside the lower one: above e
    n = math.floor(e / step) + 1 if up else math.ceil(e / step) - 1
    return f"{n * step:.{max(decimals, 0)}f}"


def check_written(a: str, b: str, t, side: str, where: str, slack=0) -> None:
    """Assert that b (as written) lies on the named side of a, past or inside t, by one printed digit.

    Past: 2|a-b|/(a+b) > t + slack, and the value one printed digit back towards a is inside or within
    t + 2 slack. Inside: 0 < 2|a-b|/(a+b) <= t, and the value one printed digit further out is past t.
    """
    fa, fb, ft, fs = Fraction(a), Fraction(b), Fraction(str(t)), Fraction(str(slack))
    decimals = len(b.split(".")[1]) if "." in b else 0
    step = Fraction(1, 10 ** decimals)
    out = step if side == "above" else -step        # one printed digit further from a
    assert (fb > fa) if side == "above" else (fb < fa), (a, b, side)
    r = rel(fa, fb)
    if where == "past":
        assert r > ft + fs, f"{b} against {a}: 2|a-b|/(a+b) = {float(r):.7g} is not past {t} + {slack}"
        assert rel(fa, fb - out) <= ft + 2 * fs, f"{b} against {a}: more than one printed digit past {t}"
    else:
        assert 0 < r <= ft, f"{b} against {a}: 2|a-b|/(a+b) = {float(r):.7g} is not inside {t}"
        assert rel(fa, fb + out) > ft, f"{b} against {a}: more than one printed digit inside {t}"
