# ==============================================================================
# test_holdcaps.py  Hold capacitors found in schematic and extracted netlists
# ==============================================================================

import pytest

from texalo.holdcaps import hold_capacitors, latch_nodes, placeholders
from texalo.records import DataError

SCHEMATIC = """* chaos_core
.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
xmap1    hold1 out1 vb vdd vss map_cell
xc2      hold2 vss cap_cmim w=4.08u l=4.08u
xc1      hold1 vss cap_cmim w=4.08u l=4.08u
xc3      vref_held vss cap_cmim w=4.08u l=4.08u
xslicer  hold1 vref_held strobe bit vdd vss comparator
.ends chaos_core
"""

EXTRACTED = """* chaos_core, extracted by Magic
.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
X12 out1 ph1 hold2 vss sg13_lv_nmos ad=0.204p pd=1.88u w=0.6u l=0.13u
X6 xslicer_xn xslicer_yn xslicer_p vss sg13_lv_nmos w=0.5u l=0.2u
X36 hold1 vss cap_cmim l=4.08u
+ w=4.08u
X51 vref_held vss cap_cmim l=4.08u w=4.08u
X63 hold2 vss cap_cmim l=4.08u w=4.08u
Cw0 bit hold1 5.372e-17
.ends
"""


def test_schematic_names():
    assert hold_capacitors(SCHEMATIC) == {"hold1": "xc1", "hold2": "xc2", "vref_held": "xc3"}


def test_extracted_names_with_continuation():
    assert hold_capacitors(EXTRACTED) == {"hold1": "x36", "hold2": "x63", "vref_held": "x51"}


def test_other_subcircuits_are_ignored():
    other = ".subckt texalo a b\nxc9 hold1 vss cap_cmim w=1u l=1u\n.ends\n"
    assert hold_capacitors(other + SCHEMATIC)["hold1"] == "xc1"
    assert hold_capacitors(SCHEMATIC + other)["hold1"] == "xc1"


def test_missing_capacitor_fails():
    with pytest.raises(DataError, match="0 cap_cmim on hold2"):
        hold_capacitors(SCHEMATIC.replace("xc2      hold2", "xc2      out2"))


def test_two_capacitors_on_one_net_fail():
    doubled = SCHEMATIC.replace(".ends", "xc4 hold1 vss cap_cmim w=1u l=1u\n.ends")
    with pytest.raises(DataError, match="2 cap_cmim on hold1"):
        hold_capacitors(doubled)


def test_missing_subcircuit_fails():
    with pytest.raises(DataError, match="no subcircuit chaos_core"):
        hold_capacitors(SCHEMATIC.replace("chaos_core", "other_core"))


def test_placeholders_and_unreadable_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert placeholders(path) == {"CAP_HOLD1": "x36", "CAP_HOLD2": "x63", "CAP_VREF_HELD": "x51"}
    assert placeholders(path, latch=True) == {
        "CAP_HOLD1": "x36", "CAP_HOLD2": "x63", "CAP_VREF_HELD": "x51",
        "LATCH_X": "xslicer_xn", "LATCH_Y": "xslicer_yn"}
    with pytest.raises(DataError, match="cannot read"):
        placeholders(tmp_path / "missing.spice")


# ------------------------------------------------------------------------------
# Latch nodes
# ------------------------------------------------------------------------------

def test_latch_nodes_of_schematic_and_extracted_core():
    assert latch_nodes(SCHEMATIC) == {"LATCH_X": "xslicer.xn", "LATCH_Y": "xslicer.yn"}
    assert latch_nodes(EXTRACTED) == {"LATCH_X": "xslicer_xn", "LATCH_Y": "xslicer_yn"}


def test_latch_nodes_outside_the_core_are_ignored():
    other = ".subckt texalo a b\nxslicer a b c d e f comparator\n.ends\n"
    with pytest.raises(DataError, match="latch nodes not found"):
        latch_nodes(other + EXTRACTED.replace("X6 xslicer_xn", "X6 xq"))


def test_latch_nodes_missing_or_both_fail():
    with pytest.raises(DataError, match="latch nodes not found"):
        latch_nodes(SCHEMATIC.replace("xslicer  hold1", "xcmp  hold1"))
    with pytest.raises(DataError, match="both as an instance and flattened"):
        latch_nodes(EXTRACTED.replace(".ends", "xslicer hold1 vref_held strobe bit vdd vss comparator\n.ends"))
