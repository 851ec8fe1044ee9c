"""Review variants of the macro benches: the slow-rail top level."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("variants", ROOT / "crossings" / "variants.py")
variants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(variants)

TOP = """.subckt kumiko_sram CLK VDD VSS
XRAIL VDD VSS RAIL_EN WLS_EN TRIM1 TRIM0 WRITE VWLD VWLR kumiko_wlrail
XCTRL CLK VDD VSS kumiko_ctrl
.ends kumiko_sram
"""


def test_slow_rail_adds_two_decaps_on_vwlr_inside_the_top():
    lines = variants.slow_rail_top(TOP).splitlines()
    added = [line for line in lines if line.startswith("XCSLOW")]
    assert added == [f"XCSLOW{i} VWLR VSS {variants.RAIL_DECAP}" for i in range(2)]
    assert lines.index(added[-1]) < lines.index(".ends kumiko_sram")
    # everything else is the top as it was
    assert [line for line in lines if not line.startswith(("XCSLOW", "* review"))] == TOP.splitlines()


def test_slow_rail_decap_is_the_rails_own():
    schematic = (ROOT / "xschem" / "kumiko_wlrail.sch").read_text()
    size = variants.RAIL_DECAP.split(" ", 1)[1].replace(" m=1", "")
    assert f"name=CDEC model=cap_cmim {size}" in schematic


@pytest.mark.parametrize("text", [TOP.replace("VWLR", "VWLX"), TOP.replace(".ends kumiko_sram", ".ends"), ""])
def test_slow_rail_refuses_a_top_it_cannot_place(text):
    with pytest.raises(SystemExit):
        variants.slow_rail_top(text)
