# ==============================================================================
# test_deck_bench.py  Whole-circuit deck runner and its echoed figures
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from texalo.records import DataError

BENCH = Path(__file__).resolve().parent.parent / "benches/deck.py"
spec = importlib.util.spec_from_file_location("deck", BENCH)
deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck)

CORE = """.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
X36 hold1 vss cap_cmim l=4.08u w=4.08u
X51 vref_held vss cap_cmim l=4.08u w=4.08u
X63 hold2 vss cap_cmim l=4.08u w=4.08u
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
    simulator = tmp_path / "bin"
    simulator.mkdir()
    (simulator / "ngspice").write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    (simulator / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "cells.spice").write_text(CORE)
    env = dict(os.environ, PATH=f"{simulator}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, str(BENCH), bench], env=env, capture_output=True,
                          text=True), folder


def test_offset_deck_reaches_the_extracted_capacitors(tmp_path):
    result, folder = run(tmp_path, "offset", "print('offset_mv = -2.5')")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "offset_mv = -2.5\n"
    text = (folder / "offset.sp").read_text()
    assert "v(xcore.x36.1)" in text and "v(xcore.x51.1)" in text


def test_stopped_deck_fails(tmp_path):
    result, _ = run(tmp_path, "power", "print('doAnalyses: TRAN:  Timestep too small')")
    assert result.returncode != 0 and "Timestep too small" in result.stderr


def test_unknown_bench_fails(tmp_path):
    result, _ = run(tmp_path, "loop", "print('')")
    assert result.returncode != 0 and "usage" in result.stderr
