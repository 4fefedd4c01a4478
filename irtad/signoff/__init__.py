"""Sign-off on SKY130 with Magic and netgen: DRC, LVS and parasitic extraction.

Each tool sits behind one small module:

- magic.py: run a Magic Tcl script in batch, requiring a sentinel line at its end.
- drc.py:   full-deck DRC of a Magic cell, a strict report and its parser.
- lvs.py:   Magic extraction + netgen LVS, judged strictly, plus the project's own
            check of the .subckt port names and order.
- pex.py:   flattened R+C extraction written as a netlist ngspice loads.

Anything that cannot be run or parsed raises SignoffError (never a silent pass).
run_drc and run_lvs take a required `provenance` (one line: the command and commit of the
run) and write it in their reports.
"""

from .errors import SignoffError

__all__ = ["SignoffError"]
