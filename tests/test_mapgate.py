# ==============================================================================
# test_mapgate.py  Map gate figures on piecewise-linear tables
# ==============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from texalo import mapgate
from texalo.mapgate import iterate, judge, vertex
from texalo.maptable import MapTable
from texalo.mapstep import StepFigures
from texalo.records import DataError

ROOT = Path(__file__).resolve().parent.parent
VDD  = 1.2
GRID = np.round(np.linspace(0.0, VDD, 121), 2)      # 10 mV steps, exact at every breakpoint


def table(*points):
    x, y = zip(*points)
    return MapTable(GRID, np.interp(GRID, x, y))


# Slope 1.8 on both sides, so every step stretches by exactly 1.8. The orbit
# lives in [0.1, 1.0] (f(0.6) = 0.1, f(0.1) = 1.0, f(1.0) = 0.82).
CHAOS = table((0.0, 1.18), (0.6, 0.1), (1.2, 1.18))


# ------------------------------------------------------------------------------
# Iteration and vertex
# ------------------------------------------------------------------------------

def test_iterate_applies_table_twice_a_cycle():
    half = MapTable([0.0, 0.6, 1.2], [0.1, 0.4, 0.7])      # x / 2 + 0.1
    hold1, out1 = iterate(half, [0.8, 0.0], 3)
    assert hold1.shape == out1.shape == (3, 2)
    assert hold1[:, 0] == pytest.approx([0.8, 0.35, 0.2375])
    assert out1[:, 0] == pytest.approx([0.5, 0.275, 0.21875])
    assert hold1[:, 1] == pytest.approx([0.0, 0.15, 0.1875])
    assert out1[:, 1] == pytest.approx([0.1, 0.175, 0.19375])


def test_iterate_outside_table_refused():
    high = MapTable([0.0, 0.6, 1.2], [0.5, 1.1, 1.4])
    with pytest.raises(DataError, match="outside the table"):
        iterate(high, [1.0], 2)


def test_vertex_is_first_deep_minimum():
    # A 20 mV dip on the flat top and a deeper limiter dip at 1.05 V are both
    # minima, but only the one at 0.47 V is both deep and first.
    bent = table((0.0, 1.1), (0.05, 1.08), (0.1, 1.1), (0.47, 0.15), (0.9, 1.0),
                 (1.05, 0.05), (1.2, 0.3))
    assert vertex(bent) == pytest.approx(0.47)
    assert vertex(CHAOS) == pytest.approx(0.6)


@pytest.mark.parametrize("points", [
    [(0.0, 1.1), (1.2, 0.1)],
    [(0.0, 1.1), (0.6, 1.05), (1.2, 1.1)],
])
def test_no_vertex_refused(points):
    with pytest.raises(DataError, match="no vertex"):
        vertex(table(*points))
    with pytest.raises(DataError, match="no vertex"):
        judge(table(*points), 0, VDD, "tt", 3e-6)


# ------------------------------------------------------------------------------
# Gate
# ------------------------------------------------------------------------------

def test_chaotic_table_passes():
    result = judge(CHAOS, 5, VDD, "tt", 3.0e-6)
    assert result.passed
    assert result.code == 5
    assert result.lyapunov == pytest.approx(2 * math.log(1.8), rel=1e-9)
    assert (result.vertex, result.vertex_output, result.top) == pytest.approx((0.6, 0.1, 1.0))
    # f(f(f(0.6))) = 0.82, fixed point 0.4214 lies nearest to the 0.42 grid point
    assert result.band_margin == pytest.approx(0.40)
    assert mapgate.MIN_SPREAD < result.spread <= 0.9
    assert result.periodic == 0
    # 0 -> 1.18 -> 1.144 -> 1.079 -> 0.963, so hold1 enters at cycle 2
    assert result.entry == 2
    assert mapgate.MIN_BIT_SHARE < result.bit_share <= 0.5


def test_fixed_point_table_fails():
    # Slope 0.5 on both sides pulls every start onto f(0.4) = 0.4.
    settled = table((0.0, 0.6), (0.6, 0.3), (1.2, 0.6))
    result = judge(settled, 0, VDD, "tt", 3.0e-6)
    assert not result.passed
    assert result.periodic == mapgate.STARTS
    assert result.lyapunov == pytest.approx(2 * math.log(0.5), rel=1e-9)
    assert result.spread < 1e-6
    assert result.bit_share == 0.0


def test_band_split_fails_on_bit_share():
    # Low band [0.02, 0.57] maps onto the high band [0.63, 1.18] and back, so
    # hold1, read every second step, stays on one side of vdd/2. The fixed
    # point near 0.59 between the bands repels with slope -2.67.
    split = table((0.0, 1.19), (0.02, 1.18), (0.57, 0.63), (0.63, 0.47), (0.78, 0.02),
                  (0.98, 0.57), (1.18, 0.02), (1.2, 0.05))
    result = judge(split, 0, VDD, "ff_hot", 3.0e-6)
    assert result.bit_share == 0.0
    assert result.lyapunov >= mapgate.MIN_LYAPUNOV
    assert result.spread >= mapgate.MIN_SPREAD
    assert result.periodic == 0
    assert result.entry <= mapgate.ENTRY_CYCLES
    assert not result.passed


def test_periodic_starts_fail_alone():
    # Start 0 goes to 1.2, then round 0.58, 0.14, 1.06, 0.86, all at table
    # points, so it repeats exactly. Start 1.2 joins the same cycle. Both show
    # each bit value and out_1 moves 0.48 V or more.
    cycling = table((0.0, 1.2), (0.14, 1.06), (0.58, 0.14), (0.6, 0.1), (0.86, 0.58),
                    (1.06, 0.86), (1.1, 0.9), (1.2, 0.58))
    result = judge(cycling, 0, VDD, "ff_hot", 3.0e-6)
    assert result.periodic == 2
    assert result.spread == pytest.approx(0.48)
    assert result.lyapunov >= mapgate.MIN_LYAPUNOV
    assert result.bit_share >= mapgate.MIN_BIT_SHARE
    assert result.entry <= mapgate.ENTRY_CYCLES
    assert not result.passed


def test_slow_entry_fails_alone():
    # Above 1.03 V the map is x - 8 mV, so start 1.2 walks down 16 mV a cycle
    # and hold1 is still at 1.024 V in cycle 11.
    slow = table((0.0, 1.18), (0.6, 0.1), (1.0, 0.82), (1.03, 1.022), (1.2, 1.192))
    result = judge(slow, 0, VDD, "tt", 3.0e-6)
    assert result.entry == 12
    assert result.lyapunov == pytest.approx(2 * math.log(1.8), rel=1e-9)
    assert result.periodic == 0
    assert result.spread >= mapgate.MIN_SPREAD
    assert result.bit_share >= mapgate.MIN_BIT_SHARE
    assert not result.passed


def test_weak_stretch_fails_alone():
    # The 0.37 slope between 0.8 and 1.1 V undoes most of the stretch elsewhere.
    weak = table((0.0, 1.15), (0.1, 1.1), (0.6, 0.1), (0.8, 0.5), (1.1, 0.61), (1.2, 1.1))
    result = judge(weak, 0, VDD, "tt", 3.0e-6)
    assert 0.0 < result.lyapunov < mapgate.MIN_LYAPUNOV
    assert result.periodic == 0
    assert result.spread >= mapgate.MIN_SPREAD
    assert result.entry <= mapgate.ENTRY_CYCLES
    assert result.bit_share >= mapgate.MIN_BIT_SHARE
    assert not result.passed


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_spread_limit_at_every_corner(corner):
    # Slope 1.8 on [0.32, 0.824] V, so out_1 moves just under 0.5 V
    narrow = table((0.0, 1.1), (0.2, 1.04), (0.6, 0.32), (0.9, 0.86), (1.2, 0.45))
    result = judge(narrow, 0, VDD, corner, 3.0e-6)
    assert 0.49 < result.spread < mapgate.MIN_SPREAD
    assert result.lyapunov >= mapgate.MIN_LYAPUNOV
    assert result.periodic == 0
    assert result.bit_share >= mapgate.MIN_BIT_SHARE
    assert not result.passed


@pytest.mark.parametrize("points, lyapunov", [
    # f(0) = 1.15 and f(1.15) = 0 at table points, so the first start cycles
    # exactly, on slopes -1.5 and 2
    ([(0.0, 1.15), (0.1, 1.0), (0.6, 0.1), (1.0, 0.82), (1.15, 0.0), (1.2, 0.1)],
     math.log(1.5 * 2.0)),
    # f(1.2) = 0.05 and f(0.05) = 1.2, so the last start cycles exactly, on
    # slopes -1.5 and -1.5
    ([(0.0, 1.1), (0.05, 1.2), (0.06, 1.185), (0.1, 1.0), (0.6, 0.1), (1.0, 0.82),
      (1.19, 0.065), (1.2, 0.05)],
     math.log(1.5 * 1.5)),
])
def test_one_stuck_start_is_worst(points, lyapunov):
    result = judge(table(*points), 0, VDD, "tt", 3.0e-6)
    assert not result.passed
    assert result.periodic == 1
    assert result.entry == mapgate.WARMUP + mapgate.CYCLES
    assert result.spread == 0.0
    assert result.bit_share == 0.0
    assert result.lyapunov == pytest.approx(lyapunov, rel=1e-6)


@pytest.mark.parametrize("corner, peak, passed", [
    ("tt", 3.5e-6, True),
    ("tt", 3.6e-6, True),
    ("tt", 3.7e-6, False),
    ("ss_cold", 3.7e-6, True),
    ("ff_hot", 5.0e-6, True),
])
def test_limiter_peak_gated_at_tt_only(corner, peak, passed):
    result = judge(CHAOS, 0, VDD, corner, peak)
    assert result.passed == passed
    assert result.limiter_peak == peak


# ------------------------------------------------------------------------------
# Verdict over corners, neighbours and mismatch
# ------------------------------------------------------------------------------

ALL_PASS = [True] * len(mapgate.MISMATCH_SEEDS)


def test_verdict_passes_with_one_neighbour_everywhere():
    passing = {"tt": {2, 3}, "ss_cold": {3, 4}, "ff_hot": {2, 3, 4}}
    passed, lines = mapgate.verdict(passing, ALL_PASS, default=3)
    assert passed
    assert lines[-1] == "map gate: pass"


@pytest.mark.parametrize("passing", [
    {"tt": {3}, "ss_cold": {3, 4}, "ff_hot": {2, 3}},       # no neighbour at tt
    {"tt": {2, 3}, "ss_cold": {3, 4}, "ff_hot": {2, 4}},    # default fails at ff_hot
    {"tt": {2, 3}, "ss_cold": {3, 5}, "ff_hot": {2, 3}},    # 5 is no neighbour of 3
])
def test_verdict_needs_default_and_neighbour_at_every_corner(passing):
    passed, lines = mapgate.verdict(passing, ALL_PASS, default=3)
    assert not passed
    assert lines[-1] == "map gate: fail"


@pytest.mark.parametrize("failures, passed", [(0, True), (1, True), (2, False)])
def test_verdict_mismatch_count(failures, passed):
    samples = [False] * failures + [True] * (len(mapgate.MISMATCH_SEEDS) - failures)
    passing = {"tt": {3, 4}}
    assert mapgate.verdict(passing, samples, default=3)[0] == passed
    assert mapgate.verdict(passing, samples[::-1], default=3)[0] == passed


def test_verdict_short_mismatch_run_fails():
    passing = {"tt": {3, 4}}
    assert not mapgate.verdict(passing, ALL_PASS[:-1], default=3)[0]


@pytest.mark.parametrize("default, neighbour", [(0, 1), (7, 6)])
def test_verdict_edge_codes_have_one_neighbour(default, neighbour):
    passing = {"tt": {default, neighbour}}
    assert mapgate.verdict(passing, ALL_PASS, default=default)[0]
    assert not mapgate.verdict({"tt": {default}}, ALL_PASS, default=default)[0]


def test_mismatch_header_names_seed_and_mismatch_libraries():
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    header = mapgate.corner_header(corner, seed=7)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in header
    assert ".lib cornerRES.lib res_typ_mismatch" in header
    assert ".option seed=7" in header
    assert "mismatch" not in mapgate.corner_header(corner)


# ------------------------------------------------------------------------------
# Input capacitance print
# ------------------------------------------------------------------------------

def test_input_capacitance_read_from_log(tmp_path):
    (tmp_path / "map_gate.log").write_text("Circuit: sweep\ninput_capacitance 0.3 1.2e-14\n"
                                          "input_capacitance 0.6 2.5e-14\n")
    assert mapgate.input_capacitance(tmp_path) == [(0.3, 1.2e-14), (0.6, 2.5e-14)]


@pytest.mark.parametrize("text, message", [
    ("Circuit: sweep\n", "no input capacitance"),
    ("input_capacitance 0.3\n", "unreadable line"),
    ("input_capacitance 0.3 nan-ish\n", "unreadable line"),
])
def test_input_capacitance_missing_or_garbled_fails(tmp_path, text, message):
    (tmp_path / "map_gate.log").write_text(text)
    with pytest.raises(DataError, match=message):
        mapgate.input_capacitance(tmp_path)


def test_default_code_agrees_with_bench_select_pins():
    text = (Path(__file__).resolve().parent.parent / "benches/select_code.spice").read_text()
    tied = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("rsel"):
            pins = set(fields[1:3])
            tied[int(fields[0][-1])] = "vdd" in pins
    assert sorted(tied) == [0, 1, 2]
    assert sum(tied[bit] << bit for bit in tied) == mapgate.DEFAULT_CODE


# ------------------------------------------------------------------------------
# Falling branch's width and follower drop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("points, knee, width, drop", [
    # slope -1/3 down to 0.3 V, then -3 to the vertex at 0.6 V
    ([(0.0, 1.1), (0.3, 1.0), (0.6, 0.1), (1.2, 1.18)], 0.3, 0.3, 0.5),
    # slope -1.8 from the first input, so the whole branch counts
    ([(0.0, 1.18), (0.6, 0.1), (1.2, 1.18)], 0.0, 0.6, 0.5),
    # a steep step near 0 V comes first and sets the knee
    ([(0.0, 1.15), (0.05, 1.08), (0.3, 1.0), (0.6, 0.2), (1.2, 1.1)], 0.0, 0.6, 0.4),
    # slope -0.25, then -1.2 from 0.2 V and -1.6 to the vertex
    ([(0.0, 0.9), (0.2, 0.85), (0.45, 0.55), (0.7, 0.15), (1.2, 0.9)], 0.2, 0.5, 0.55),
])
def test_width_and_drop_of_known_tables(points, knee, width, drop):
    result = judge(table(*points), 0, VDD, "ff_hot", 3.0e-6)
    assert result.knee == pytest.approx(knee, abs=1e-9)
    assert result.width == pytest.approx(width, abs=1e-9)
    assert result.drop == pytest.approx(drop, abs=1e-9)
    assert result.width - result.drop == pytest.approx(width - drop, abs=1e-9)


def test_no_steep_branch_prints_no_width():
    result = judge(table((0.0, 0.6), (0.6, 0.3), (1.2, 0.6)), 0, VDD, "tt", 3.0e-6)
    assert math.isnan(result.knee) and math.isnan(result.width)
    assert result.drop == pytest.approx(0.3)
    assert "w none d 0.300 w-d none V" in mapgate.describe("tt", result)


def test_describe_prints_width_and_both_verdicts():
    line = mapgate.describe("tt", judge(CHAOS, 3, VDD, "tt", 3.0e-6))
    assert "w 0.600 d 0.500 w-d +0.100 V" in line
    assert "gate pass  spec pass" in line


# ------------------------------------------------------------------------------
# Specification's verdict beside the gate's
# ------------------------------------------------------------------------------

def spec_case(**change):
    values = dict(code=3, lyapunov=0.2, spread=0.45, periodic=0, entry=1, bit_share=0.15,
                  band_margin=0.0, vertex=0.6, vertex_output=0.1, top=1.0,
                  limiter_peak=3e-6, passed=False)
    values.update(change)
    return mapgate.CodeResult(**values)


def test_spec_passes_where_the_gate_fails():
    assert spec_case().spec_passed


@pytest.mark.parametrize("change", [
    {"lyapunov": 0.049}, {"spread": 0.399}, {"bit_share": 0.099}, {"periodic": 1},
])
def test_spec_misses_each_limit_alone(change):
    assert not spec_case(**change).spec_passed


def test_spec_limits_agree_with_the_specification():
    limits = tomllib.loads((ROOT / "signoff/texalo.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert rows["lyapunov"]["min"] == mapgate.SPEC_LYAPUNOV
    assert rows["spread"]["min"] == pytest.approx(1e3 * mapgate.SPEC_SPREAD)


def test_shifted_table_moves_outputs_only():
    up = mapgate.shifted(CHAOS, 0.005)
    assert up.inputs == pytest.approx(CHAOS.inputs)
    assert up.outputs == pytest.approx(CHAOS.outputs + 0.005)
    assert mapgate.shifted(CHAOS, -0.005).outputs == pytest.approx(CHAOS.outputs - 0.005)


def test_extra_points_follow_the_locked_corners(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n'
                                          'vdd = 1.2\ntemp = 27\n')
    points = mapgate.points(tmp_path, Path("limits.toml"))
    assert [point["name"] for point in points] == ["tt", "ff_low_hot", "tt_hot"]
    assert points[1] == {"name": "ff_low_hot", "process": "ff", "vdd": 1.08, "temp": 85,
                         "res": "bcs", "cap": "bcs"}
    header = mapgate.corner_header(points[2])
    assert "mos_tt" in header and "res_typ" in header and ".temp 85" in header


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'tt'\n[[corner\n"])
def test_points_without_corners_fail(tmp_path, text):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(DataError, match="no corners"):
        mapgate.points(tmp_path, Path("limits.toml"))


# ------------------------------------------------------------------------------
# Loaded step's verdict
# ------------------------------------------------------------------------------

def step(**change):
    values = dict(residual_rms_mv=6.0, residual_worst_mv=-18.0, lyapunov=0.5, refusal="",
                  spread=0.6, bit_share=0.3, period=0, supply_ua=9.0)
    values.update(change)
    return StepFigures(**values)


def test_loaded_step_passes():
    assert mapgate.judge_step(step()) == []


@pytest.mark.parametrize("change, reason", [
    ({"residual_rms_mv": 10.1}, "residual 10.1 mV rms"),
    ({"lyapunov": 0.29}, "lyapunov 0.290"),
    ({"lyapunov": math.nan, "refusal": "cycle 3: map II residual 41.000 mV exceeds"},
     "no exponent"),
    ({"spread": 0.49}, "spread 490 mV"),
    ({"bit_share": 0.19}, "bits 0.19"),
    ({"period": 2}, "period 2"),
    ({"residual_rms_mv": math.nan}, "residual nan"),
])
def test_loaded_step_misses_each_condition_alone(change, reason):
    reasons = mapgate.judge_step(step(**change))
    assert len(reasons) == 1 and reasons[0].startswith(reason)


def test_verdict_needs_the_loaded_step_at_every_point():
    passing = {"tt": {3, 4}, "ff_hot": {2, 3}}
    assert mapgate.verdict(passing, ALL_PASS, default=3, steps={"tt": True, "ff_hot": True})[0]
    for steps in ({"tt": True, "ff_hot": False}, {"tt": False, "ff_hot": True}, {"tt": True}):
        passed, lines = mapgate.verdict(passing, ALL_PASS, default=3, steps=steps)
        assert not passed
        assert lines[-1] == "map gate: fail"


def test_verdict_needs_both_shifted_maps_at_every_point():
    passing = {"tt": {3, 4}, "ff_hot": {2, 3}}
    steps = {"tt": True, "ff_hot": True}
    assert mapgate.verdict(passing, ALL_PASS, default=3, steps=steps,
                           shifts={"tt": True, "ff_hot": True})[0]
    for shifts in ({"tt": True, "ff_hot": False}, {"tt": True}):
        passed, lines = mapgate.verdict(passing, ALL_PASS, default=3, steps=steps, shifts=shifts)
        assert not passed
        assert "ff_hot     shifted maps fail" in lines
