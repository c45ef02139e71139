# ==============================================================================
# test_deck_bench.py  Whole-circuit deck runner and its echoed figures
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

import benchrun
from benchrun import fake_ngspice

from texalo.records import DataError

BENCH = Path(__file__).resolve().parent.parent / "benches/deck.py"
spec = importlib.util.spec_from_file_location("deck", BENCH)
deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck)

CORE = """.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
X36 hold1 vss cap_cmim l=4.08u w=4.08u
X51 vref_held vss cap_cmim l=4.08u w=4.08u
X63 hold2 vss cap_cmim l=4.08u w=4.08u
X3 xmap2_source1 hold2 out2 vss sg13_lv_nmos w=1.8u l=0.15u
X41 out1 hold1 xmap1_limited out1 sg13_lv_nmos w=4.2u l=0.14u
Cw13 dummy_out vref_held 1.97683e-15
.ends
"""


def test_echoed_figure(tmp_path, capsys):
    log = tmp_path / "power.log"
    log.write_text("Circuit: power\npower_uw = 10.0421\nTotal iterations = 10\n")
    deck.echoed(log, ["power_uw"])
    assert capsys.readouterr().out == "power_uw = 10.0421\n"


@pytest.mark.parametrize("text, message", [
    ("nothing\n", "0 lines of offset_mv"),
    ("offset_mv = 1.0\noffset_mv = 2.0\n", "2 lines of offset_mv"),
    ("offset_mv = nan\n", "not a number"),
    ("offset_mv = 3.1e-3x\n", "not a number"),
])
def test_echoed_figure_refuses_missing_doubled_and_garbled(tmp_path, text, message):
    log = tmp_path / "offset.log"
    log.write_text(text)
    with pytest.raises(DataError, match=message):
        deck.echoed(log, ["offset_mv"])


def run(tmp_path, bench, body):
    return benchrun.run_bench(BENCH, tmp_path, fake_ngspice(tmp_path / "bin", body),
                              {"SIGNOFF_VDD": "1.2"}, arguments=[bench], netlist=CORE)


def test_offset_deck_reaches_the_extracted_capacitors(tmp_path):
    result, folder = run(tmp_path, "offset", "print('offset_mv = -2.5')")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "offset_mv = -2.5\n"
    text = (folder / "offset.sp").read_text()
    assert "v(xcore.x36.1)" in text and "v(xcore.x51.1)" in text


def test_decks_read_the_core_as_given(tmp_path):
    result, folder = run(tmp_path, "core_spread", "print('spread_mv = 412.5')")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "spread_mv = 412.5\n"
    text = (folder / "core_spread.sp").read_text()
    assert "cells_junctions" not in text and "isolbox" not in text


def test_stopped_deck_fails(tmp_path):
    result, _ = run(tmp_path, "power", "print('doAnalyses: TRAN:  Timestep too small')")
    assert result.returncode != 0 and "Timestep too small" in result.stderr


def test_unknown_bench_fails(tmp_path):
    result, _ = run(tmp_path, "loop", "print('')")
    assert result.returncode != 0 and "usage" in result.stderr
