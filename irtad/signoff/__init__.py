"""Sign-off: DRC, LVS and parasitic extraction, one small module per tool.

The kit file's [signoff] drc_tool, lvs_tool and pex_tool name the tool of each step (irtad.flow.SIGNOFF_TOOLS):

- spice_text.py:  reading SPICE text (logical lines, numbers with scale suffixes, unit counts), shared by
                  the modules below.
- magic.py:       run a Magic Tcl script in batch, requiring a sentinel line at its end.
- magic_drc.py:   Magic's full-deck DRC of a .mag cell, a strict report and its parser (sky130A).
- netgen_lvs.py:  Magic extraction + netgen LVS (the kit's set-up, then the project's netgen_per_unit.tcl:
                  each unit compared on its own), judged strictly, plus the project's own check of the .subckt
                  port names and order (sky130A).
- magic_pex.py:   flattened R+C extraction written as a netlist ngspice loads: a .mag cell (sky130A) or the
                  layout writer's <cell>.gds (ihp-sg13g2); what differs per kit is in magic_pex_kits.py.
- klayout_run.py: run the kit's KLayout decks under $PYTHON_EXE in a fresh folder; a GDS cell's declared pins.
- klayout_drc.py: the kit's run_drc.py (full rule set, extra rules on, no density) on <cell>.gds, counted
                  per rule from its report database (ihp-sg13g2).
- klayout_cdl.py: the reference CDL the KLayout LVS deck reads, from the generator's ngspice netlist.
- klayout_lvs.py: the kit's run_lvs.py, judged from its log and .lvsdb, plus the same pin-order check
                  (ihp-sg13g2).

Anything that cannot be run or parsed raises SignoffError (never a silent pass).
run_drc and run_lvs take a required `provenance` (one line: the command and commit of the
run) and write it in their reports.
"""

from .errors import SignoffError

__all__ = ["SignoffError"]
