# ==============================================================================
# test_mapgate.py  Map gate figures on piecewise-linear tables
# ==============================================================================

import math

import numpy as np
import pytest

from texalo import mapgate
from texalo.mapgate import iterate, judge, vertex
from texalo.maptable import MapTable
from texalo.records import DataError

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
    assert mapgate.MIN_SPREAD_TT < result.spread <= 0.9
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
    # Low band [0.05, 0.55] maps onto the high band [0.65, 1.15] and back, so
    # hold1, read every second step, stays on one side of vdd/2. The fixed
    # point 0.583 between the bands repels with slope -2.
    split = table((0.0, 1.17), (0.05, 1.15), (0.55, 0.65), (0.65, 0.45), (0.8, 0.05),
                  (1.0, 0.55), (1.15, 0.05), (1.2, 0.1))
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
    assert result.spread >= mapgate.MIN_SPREAD_TT
    assert result.bit_share >= mapgate.MIN_BIT_SHARE
    assert not result.passed


def test_weak_stretch_fails_alone():
    # The 0.4 slope between 0.8 and 1.1 V undoes most of the stretch elsewhere.
    weak = table((0.0, 1.15), (0.1, 1.1), (0.6, 0.1), (0.8, 0.5), (1.1, 0.62), (1.2, 1.1))
    result = judge(weak, 0, VDD, "tt", 3.0e-6)
    assert 0.0 < result.lyapunov < mapgate.MIN_LYAPUNOV
    assert result.periodic == 0
    assert result.spread >= mapgate.MIN_SPREAD_TT
    assert result.entry <= mapgate.ENTRY_CYCLES
    assert result.bit_share >= mapgate.MIN_BIT_SHARE
    assert not result.passed


@pytest.mark.parametrize("corner, passed", [("tt", False), ("ss_cold", True)])
def test_spread_limit_by_corner(corner, passed):
    # Slope 1.8 on [0.32, 0.824] V, so out_1 moves less than 0.504 V
    narrow = table((0.0, 1.1), (0.2, 1.04), (0.6, 0.32), (0.9, 0.86), (1.2, 0.45))
    result = judge(narrow, 0, VDD, corner, 3.0e-6)
    assert mapgate.MIN_SPREAD < result.spread < 0.504
    assert result.passed == passed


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
