# ==============================================================================
# test_junctions.py  M3 p-well junctions added to chaos_core netlists
# ==============================================================================

import pytest

from texalo.junctions import ISOLBOX, netlist_with_junctions, with_junctions
from texalo.records import DataError

SCHEMATIC = """* cells
.subckt map_cell vin vout vb vdd vss
XM3 limited vin vout vout sg13_lv_nmos w=4.2u l=0.14u
.ends
.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
xmap1    hold1 out1 vb vdd vss map_cell
xmap2    hold2 out2 vb vdd vss map_cell
xdummy   vref_held dummy_out vss vss vss map_cell
.ends chaos_core
"""

EXTRACTED = """* chaos_core, extracted by Magic
.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
X3 xmap2_source1 hold2 out2 vss sg13_lv_nmos w=1.8u l=0.15u
X41 out1 hold1 xmap1_limited out1 sg13_lv_nmos w=4.2u
+ l=0.14u
Cw13 dummy_out vref_held 1.97683e-15
.ends
"""

LINES = [f"xjunction_out1 out1 vdd vss {ISOLBOX}",
         f"xjunction_out2 out2 vdd vss {ISOLBOX}",
         f"xjunction_dummy_out dummy_out vss vss {ISOLBOX}"]


def core_body(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt chaos_core"))
    end = next(i for i, line in enumerate(lines) if i > start and line.startswith(".ends"))
    return lines[start + 1:end]


def test_schematic_gets_three_junctions_inside_the_core():
    body = core_body(with_junctions(SCHEMATIC))
    assert body[-3:] == LINES
    assert with_junctions(SCHEMATIC).count("isolbox") == 3


def test_extracted_core_with_continuation():
    text = with_junctions(EXTRACTED)
    assert core_body(text)[-3:] == LINES
    assert "+ l=0.14u" in text


def test_other_subcircuits_are_untouched():
    text = with_junctions(SCHEMATIC)
    assert text.split(".subckt chaos_core")[0] == SCHEMATIC.split(".subckt chaos_core")[0]


def test_missing_output_net_fails():
    with pytest.raises(DataError, match="no net dummy_out"):
        with_junctions(SCHEMATIC.replace("dummy_out", "spare"))
    with pytest.raises(DataError, match="no net out2"):
        with_junctions(EXTRACTED.replace("out2", "node7"))


def test_second_run_and_missing_core_fail():
    with pytest.raises(DataError, match="already has an isolbox"):
        with_junctions(with_junctions(SCHEMATIC))
    with pytest.raises(DataError, match="no subcircuit chaos_core"):
        with_junctions(SCHEMATIC.replace("chaos_core", "other_core"))


def test_file_copy_and_unreadable_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    copy = netlist_with_junctions(path, tmp_path)
    assert copy != path and copy.read_text() == with_junctions(EXTRACTED)
    assert path.read_text() == EXTRACTED
    with pytest.raises(DataError, match="cannot read"):
        netlist_with_junctions(tmp_path / "missing.spice", tmp_path)
