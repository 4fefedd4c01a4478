"""The tool behind each step of the cell flow, as each kit file names it (irtad.flow.tool_module).

A kit file names its layout writer ([kit] layout_tool) and the tool of each sign-off step ([signoff] drc_tool,
lvs_tool, pex_tool); the flow imports that tool's module and calls the same entry point whatever the kit. A name
that the flow does not know, or a missing entry, is refused before anything runs.
"""

from __future__ import annotations

import copy

import pytest

from irtad import flow
from irtad.kit import known_kits, load_kit

ENTRY = {"layout_tool": "run_layout", "drc_tool": "run_drc", "lvs_tool": "run_lvs", "pex_tool": "run_pex"}
# What each kit is signed off with (Irtad requirements, "Stack": SKY130 with Magic and netgen, SG13G2 with the
# kit's KLayout decks; both extracted with Magic, issue 8).
EXPECTED = {
    "sky130A": {"layout_tool": "magic", "drc_tool": "magic", "lvs_tool": "netgen", "pex_tool": "magic"},
    "ihp-sg13g2": {"layout_tool": "klayout", "drc_tool": "klayout", "lvs_tool": "klayout", "pex_tool": "magic"},
}


def _named(kit: dict, key: str):
    return kit["kit"].get(key) if key == "layout_tool" else kit["signoff"].get(key)


def test_every_kit_is_listed():
    assert sorted(EXPECTED) == known_kits()


@pytest.mark.parametrize("kit_name", sorted(EXPECTED))
@pytest.mark.parametrize("key", sorted(ENTRY))
def test_kit_names_its_tool_and_the_flow_finds_its_entry_point(kit_name, key):
    kit = load_kit(kit_name)
    assert _named(kit, key) == EXPECTED[kit_name][key]
    table = flow.LAYOUT_WRITERS if key == "layout_tool" else flow.SIGNOFF_TOOLS[key]
    assert table[_named(kit, key)].split(".")[-1].startswith(_named(kit, key))
    mod = flow.tool_module(kit, key)
    assert callable(getattr(mod, ENTRY[key]))


@pytest.mark.parametrize("key", sorted(ENTRY))
@pytest.mark.parametrize("value", ["nokit", "", None, 3])
def test_unknown_or_missing_tool_is_refused(key, value):
    kit = copy.deepcopy(load_kit("sky130A"))
    table = kit["kit"] if key == "layout_tool" else kit["signoff"]
    if value is None:
        del table[key]
    else:
        table[key] = value
    with pytest.raises(flow.FlowError, match=key):
        flow.tool_module(kit, key)


def test_layout_script_suffix_follows_the_layout_tool():
    assert set(flow.LAYOUT_SCRIPT_SUFFIX) == set(flow.LAYOUT_WRITERS)
    from irtad.cells import get_cell

    cell = get_cell("integrator")
    for kit_name in EXPECTED:
        kit = load_kit(kit_name)
        p = flow.paths(flow.Path("build"), kit, cell)
        assert p["layout_script"].name == f"integrator_layout{flow.LAYOUT_SCRIPT_SUFFIX[kit['kit']['layout_tool']]}"
