# ==============================================================================
# test_crossings.py  Crossing cases, bench decks and block judges
# ==============================================================================

from pathlib import Path

import pytest

from texalo import crossings, mapgate
from texalo.crossings import (CASES, DECKS, Outcome, corner, deck_text, figures, judge_bias,
                              judge_comparator, judge_gate, judge_nonoverlap, judge_tgate, table)
from texalo.mapgate import CodeResult
from texalo.records import DataError

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Cases and decks
# ------------------------------------------------------------------------------

def test_cases_are_the_crossings():
    assert CASES["ff_1v08_85c"] == {"process": "ff", "vdd": 1.08, "temp": 85}
    assert CASES["ss_1v32_85c"] == {"process": "ss", "vdd": 1.32, "temp": 85}
    assert CASES["ff_1v32_0c"] == {"process": "ff", "vdd": 1.32, "temp": 0}
    assert CASES["ss_bcs_27c"] == {"process": "ss", "vdd": 1.2, "temp": 27,
                                   "res": "bcs", "cap": "bcs"}
    assert CASES["ff_wcs_27c"] == {"process": "ff", "vdd": 1.2, "temp": 27,
                                   "res": "wcs", "cap": "wcs"}


def test_header_of_mixed_case():
    header = mapgate.corner_header(corner("ss_bcs_27c")).splitlines()
    assert header == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_bcs",
                      ".lib cornerCAP.lib cap_bcs", ".temp 27", ".param vdd=1.2"]


def test_header_after_title_line(tmp_path):
    (tmp_path / "bench.sp").write_text("Title\n.include $ROOT/x.spice\n.end\n")
    text = deck_text(tmp_path, "bench.sp", ".temp 85\n")
    assert text == f"Title\n.temp 85\n.include {tmp_path}/x.spice\n.end\n"


def test_deck_without_title_refused(tmp_path):
    (tmp_path / "bench.sp").write_text(".include x.spice\n.end\n")
    with pytest.raises(DataError, match="no title line"):
        deck_text(tmp_path, "bench.sp", "")


@pytest.mark.parametrize("block", sorted(DECKS))
def test_bench_takes_the_corner(block):
    text = deck_text(ROOT, DECKS[block], "")
    statements = [line.lower() for line in text.splitlines() if line.startswith(".")]
    assert not [line for line in statements if line.startswith((".lib", ".temp"))]
    assert "{vdd}" in text
    assert "$ROOT" not in text and "../" not in text
    assert "set num_threads=1" in text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_from_echo_lines_only():
    log = "\n".join([
        "drop                =  -3.172901e-06",
        "supply_avg          =  -4.7e-07 from=  1.0e-07 to=  5.0e-07",
        "vdd_v = 1.08",
        "ron_kohm_at_0.35 = 3.15169",
        "gap_ph1_fall_ph2_rise_ns = failed",
        "Note: Simulation executed from .control section",
    ])
    assert figures(log) == {"vdd_v": 1.08, "ron_kohm_at_0.35": 3.15169,
                            "gap_ph1_fall_ph2_rise_ns": "failed"}


# ------------------------------------------------------------------------------
# Block judges
# ------------------------------------------------------------------------------

COMPARATOR = {"decision_split_pos_ns": 0.36, "decision_split_neg_ns": 0.38,
              "decision_out_pos_ns": 0.53, "decision_out_neg_ns": 0.49,
              "bit_pos": 1.0, "bit_neg": 0.0}


def test_comparator_decides():
    passed, summary, reasons = judge_comparator(COMPARATOR)
    assert passed and reasons == []
    assert summary == "decides in 0.38 ns, out 0.53 ns"


@pytest.mark.parametrize("change", [{"bit_pos": 0.0}, {"bit_neg": 1.0},
                                    {"decision_out_neg_ns": "failed"}])
def test_comparator_misses(change):
    passed, _, reasons = judge_comparator({**COMPARATOR, **change})
    assert not passed and reasons


@pytest.mark.parametrize("gaps, passed", [((0.5, 3.0), True), ((0.49, 2.0), False),
                                          ((1.0, 3.01), False), ((1.0, "failed"), False)])
def test_nonoverlap_gap_window(gaps, passed):
    found = {"gap_ph2_fall_ph1_rise_ns": gaps[0], "gap_ph1_fall_ph2_rise_ns": gaps[1]}
    assert judge_nonoverlap(found)[0] is passed


TGATE = {"ron_peak_kohm": 13.9, "ron_kohm_at_0.35": 3.2,
         "step_residual_mv_20k": 0.0, "step_residual_mv_150k": 0.95,
         "pedestal_mv_at_040": -0.09, "pedestal_mv_at_060": 0.53,
         "pedestal_mv_at_080": 0.72, "pedestal_mv_at_100": 0.93}


def test_switch_works():
    passed, summary, _ = judge_tgate(TGATE)
    assert passed
    assert summary == "ron 13.9 kOhm, settles to 0.95 mV, pedestal 0.93 mV"


@pytest.mark.parametrize("change", [{"step_residual_mv_150k": -2.1}, {"pedestal_mv_at_060": 2.5},
                                    {"ron_kohm_at_0.40": "failed"}, {"ron_peak_kohm": None}])
def test_switch_misses(change):
    found = {name: value for name, value in {**TGATE, **change}.items() if value is not None}
    passed, _, reasons = judge_tgate(found)
    assert not passed and reasons


@pytest.mark.parametrize("found, passed", [({"ladder_ua": 1.0}, True), ({"ladder_ua": 0.99}, False),
                                           ({"ladder_ua": "failed"}, False), ({}, False)])
def test_ladder_current(found, passed):
    assert judge_bias(found)[0] is passed


def code(number, passed):
    return CodeResult(number, 0.5, 0.6, 0, 3, 0.3, 0.01, 0.5, 0.1, 1.0, 3e-6, passed)


@pytest.mark.parametrize("passing, passed", [({3, 4}, True), ({2, 3}, True), ({3}, False),
                                             ({2, 4}, False), (set(), False)])
def test_gate_needs_default_and_neighbour(passing, passed):
    results = [code(number, number in passing) for number in range(8)]
    assert judge_gate(results)[0] is passed


def test_gate_code_without_vertex():
    results = [code(number, True) for number in range(8)]
    results[3] = DataError("gate.dat code 3: no vertex found")
    passed, _, reasons = judge_gate(results)
    assert not passed
    assert reasons == ["code 3 fails (no vertex found)"]


# ------------------------------------------------------------------------------
# Table and command line
# ------------------------------------------------------------------------------

def test_table_lists_every_run():
    outcomes = [Outcome("tt", "bias", True, "ladder 1.70 uA"),
                Outcome("ff_wcs_27c", "bias", False, "ladder 0.50 uA", ["below"])]
    lines = table(outcomes, ["bias"]).splitlines()
    assert lines[1].split() == ["Block", "Case", "Result", "Figures"]
    assert lines[3].split()[:3] == ["bias", "tt", "pass"]
    assert lines[4].split()[:3] == ["bias", "ff_wcs_27c", "fail"]
    assert lines[0] == lines[2] == lines[5]


def test_missing_netlist_stops(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        crossings.main(["--root", str(tmp_path), "--out", str(tmp_path / "out")])


# ------------------------------------------------------------------------------
# Runs through a stand-in simulator
# ------------------------------------------------------------------------------

@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """A stand-in ngspice that prints the given log and exits with the given status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:{crossings.os.environ['PATH']}")
    deck = tmp_path / "root" / crossings.DECKS["bias"]
    deck.parent.mkdir(parents=True)
    deck.write_text("Bias bench\n.end\n")

    def install(log, status=0):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\nexit {status}\n")
        script.chmod(0o755)
        return tmp_path / "root"
    return install


def test_run_passes(simulator, tmp_path):
    root = simulator("vdd_v = 1.08\nladder_ua = 1.42")
    outcome = crossings.run(root, "ff_1v08_85c", "bias", tmp_path / "out")
    assert outcome.passed and outcome.summary == "ladder 1.42 uA"
    deck = (tmp_path / "out/ff_1v08_85c/bias/bias_startup.sp").read_text()
    assert deck.splitlines()[:3] == ["Bias bench", ".lib cornerMOSlv.lib mos_ff",
                                     ".lib cornerRES.lib res_typ"]
    assert (tmp_path / "out/ff_1v08_85c/bias/result.json").is_file()


@pytest.mark.parametrize("log, status, reason", [
    ("vdd_v = 1.2\nladder_ua = 1.42", 0, "supply 1.2 V where 1.08 V is due"),
    ("ladder_ua = 1.42", 0, "supply None V where 1.08 V is due"),
    ("doAnalyses: TRAN:  Timestep too small\nvdd_v = 1.08\nladder_ua = 1.42", 0,
     "doAnalyses: TRAN:  Timestep too small"),
    ("vdd_v = 1.08\nladder_ua = 1.42", 1, "exit 1"),
])
def test_run_fails(simulator, tmp_path, log, status, reason):
    root = simulator(log, status)
    outcome = crossings.run(root, "ff_1v08_85c", "bias", tmp_path / "out")
    assert not outcome.passed
    assert reason in outcome.reasons
