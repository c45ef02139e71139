# ==============================================================================
# test_loop.py  Loop record sampling, bit check and slicer timing
# ==============================================================================

import numpy as np
import pytest

from texalo import loop
from texalo.loop import bad_bits, crossings, decision_margin, samples, spread
from texalo.records import DataError, Record, write_wrdata

VDD     = 1.2
MID     = VDD / 2
NS      = 1e-9
EDGE    = 0.5e-9    # first rising clock edge of the testbench
PERIOD  = 100e-9
JUNK    = -1.0      # value of a column outside its read window
STROBE  = "v(xdut.strobe)"
PH2     = "v(xdut.ph2)"
LATCH_X = "latch_x"
LATCH_Y = "latch_y"


def cycle_start(cycle):
    return EDGE + cycle * PERIOD


# ------------------------------------------------------------------------------
# Bit check
# ------------------------------------------------------------------------------

def agreeing(count=100):
    hold1 = np.where(np.arange(count) % 2 == 0, 0.9, 0.3)
    return hold1, np.where(hold1 > MID, VDD, 0.0)


def test_agreeing_bits_give_zero():
    hold1, bit = agreeing()
    assert bad_bits(hold1, bit, VDD) == 0


def test_disagreeing_bits_counted_exactly():
    hold1, bit = agreeing()
    bit[[3, 10, 11, 40, 77, 98, 99]] = VDD - bit[[3, 10, 11, 40, 77, 98, 99]]
    assert bad_bits(hold1, bit, VDD) == 7


@pytest.mark.parametrize("offset, counted", [(0.029, 0), (0.031, 1), (-0.029, 0), (-0.031, 1)])
def test_slice_margin(offset, counted):
    hold1, bit = agreeing()
    hold1[5] = MID + offset
    bit[5] = 0.0 if offset > 0 else VDD
    assert bad_bits(hold1, bit, VDD) == counted


@pytest.mark.parametrize("ones, bad", [(29, 100), (30, 0), (70, 0), (71, 100)])
def test_rare_bit_value_fails_every_bit(ones, bad):
    hold1 = np.where(np.arange(100) < ones, 0.9, 0.3)
    bit = np.where(hold1 > MID, VDD, 0.0)
    assert bad_bits(hold1, bit, VDD) == bad


def test_inverted_bits_all_bad():
    hold1, bit = agreeing()
    assert bad_bits(hold1, VDD - bit, VDD) == 100


def test_spread():
    assert spread([0.2, 0.9, 0.5]) == pytest.approx(0.7)
    assert spread([0.9, 0.5, 0.2]) == pytest.approx(0.7)
    with pytest.raises(DataError, match="two samples"):
        spread([0.4])
    with pytest.raises(DataError, match="two samples"):
        spread([])


# ------------------------------------------------------------------------------
# Cycle samples
# ------------------------------------------------------------------------------

CYCLES       = 12
HOLD1_VALUES = 0.2 + 0.05 * np.arange(CYCLES)
HOLD2_VALUES = 1.0 - 0.05 * np.arange(CYCLES)
BIT_VALUES   = np.where(np.arange(CYCLES) % 3 == 0, VDD, 0.0)


def windowed(time, values, window):
    """Each cycle's value inside its read window (ns from cycle start), junk elsewhere."""
    cycle = np.floor((time - EDGE) / PERIOD).astype(int)
    phase = (time - cycle_start(cycle)) / NS
    inside = (cycle >= 0) & (cycle < len(values)) & (phase >= window[0]) & (phase < window[1])
    return np.where(inside, values[np.clip(cycle, 0, len(values) - 1)], JUNK)


@pytest.fixture
def loop_record(tmp_path):
    path = tmp_path / "loop.dat"
    time = np.arange(0.0, cycle_start(CYCLES) + 0.1 * NS, 0.25 * NS)
    write_wrdata(path, ["time", loop.HOLD1, loop.HOLD2, loop.BIT],
                 [time, windowed(time, HOLD1_VALUES, (40, 50)),
                  windowed(time, HOLD2_VALUES, (90, 96.5)),
                  windowed(time, BIT_VALUES, (96.5, 100))])
    return path


def test_samples_land_on_their_cycles(loop_record):
    hold1, hold2, bit = samples(Record(loop_record), 2, 9)
    assert hold1 == pytest.approx(HOLD1_VALUES[2:12])
    assert hold2 == pytest.approx(HOLD2_VALUES[2:11])
    assert bit == pytest.approx(BIT_VALUES[2:11])


def test_samples_past_record_end_refused(loop_record):
    # hold1 reads one cycle more than the others, so cycle 12 is outside
    with pytest.raises(DataError, match="outside the record"):
        samples(Record(loop_record), 2, 10)


def test_samples_missing_column_refused(tmp_path):
    path = tmp_path / "nobit.dat"
    time = np.linspace(0.0, cycle_start(4), 401)
    write_wrdata(path, ["time", loop.HOLD1, loop.HOLD2], [time, 0 * time, 0 * time])
    with pytest.raises(DataError, match="no column 'v\\(bit\\)'"):
        samples(Record(path), 0, 2)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@pytest.fixture
def square(tmp_path):
    path = tmp_path / "square.dat"
    time = np.array([0, 10, 11, 30, 31, 50, 51, 60]) * NS
    write_wrdata(path, ["time", "v(clk)"], [time, VDD * np.array([0, 0, 1, 1, 0, 0, 1, 1])])
    return Record(path)


def test_crossings_of_square_wave(square):
    # 1 ns edges, so a quarter of the swing is reached 0.25 ns into a rising edge
    assert crossings(square, "v(clk)", 0.3, rising=True) / NS == pytest.approx([10.25, 50.25])
    assert crossings(square, "v(clk)", 0.3, rising=False) / NS == pytest.approx([30.75])
    assert crossings(square, "v(clk)", 0.9, rising=True) / NS == pytest.approx([10.75, 50.75])
    assert crossings(square, "v(clk)", 0.9, rising=False) / NS == pytest.approx([30.25])


def test_crossings_of_ramp(tmp_path):
    path = tmp_path / "ramp.dat"
    time = np.linspace(0.0, 1e-6, 11)
    write_wrdata(path, ["time", "v(ramp)"], [time, time * 1e6])
    record = Record(path)
    assert crossings(record, "v(ramp)", 0.37, rising=True) == pytest.approx([0.37e-6])
    assert len(crossings(record, "v(ramp)", 0.37, rising=False)) == 0


def test_crossings_missing_column_refused(square):
    with pytest.raises(DataError, match="no column"):
        crossings(square, "v(ph2)", MID, rising=True)


# ------------------------------------------------------------------------------
# Decision margin
# ------------------------------------------------------------------------------

STEP        = 0.1 * NS
STROBE_RISE = 46.1      # ns from cycle start, mid-swing
PH2_RISE    = 55.1


def edge(start, low, high):
    return [(start - 0.1, low), (start + 0.1, high)]


def slicer_record(path, margins, strobes=None):
    """One cycle per margin (ns from decision to ph2 rising), None for a latch that never splits.

    The losing latch node falls linearly from the strobe edge, so the nodes
    differ by vdd/2 exactly at the decision instant. The loser alternates.
    """
    strobes = strobes or [True] * len(margins)
    points = {STROBE: [(0, 0)], PH2: [(0, 0)], LATCH_X: [(0, VDD)], LATCH_Y: [(0, VDD)]}
    for cycle, (margin, strobe) in enumerate(zip(margins, strobes)):
        begin = cycle_start(cycle) / NS
        if strobe:
            points[STROBE] += edge(begin + STROBE_RISE, 0, VDD) + edge(begin + 90.1, VDD, 0)
        points[PH2] += edge(begin + PH2_RISE, 0, VDD) + edge(begin + 99.1, VDD, 0)
        if margin is not None:
            decision = begin + PH2_RISE - margin
            loser = LATCH_X if cycle % 2 else LATCH_Y
            points[loser] += [(begin + STROBE_RISE, VDD),
                              (2 * decision - begin - STROBE_RISE, 0),
                              (begin + 90.0, 0), (begin + 90.2, VDD)]
    time = np.arange(0.0, cycle_start(len(margins)) + STEP, STEP)
    columns = [np.interp(time / NS, *zip(*points[name])) for name in points]
    write_wrdata(path, ["time", *points], [time, *columns])
    return Record(path)


@pytest.mark.parametrize("margins", [[3.0, 7.0, 5.0], [5.0, 7.0, 3.0]])
def test_decision_margin_least_cycle(tmp_path, margins):
    record = slicer_record(tmp_path / "slicer.dat", margins)
    # the decision is taken at the first time step past it, up to one step late
    assert decision_margin(record, 0, 3, VDD) / NS == pytest.approx(2.95, abs=0.06)


def test_decision_margin_reads_only_its_cycles(tmp_path):
    record = slicer_record(tmp_path / "slicer.dat", [1.0, 6.0, 4.0, 2.0])
    assert decision_margin(record, 1, 2, VDD) / NS == pytest.approx(3.95, abs=0.06)


def test_undecided_last_cycle_refused(tmp_path):
    record = slicer_record(tmp_path / "slicer.dat", [5.0, 7.0, None])
    with pytest.raises(DataError, match="cycle 2: slicer never decided"):
        decision_margin(record, 0, 3, VDD)


def test_undecided_middle_cycle_refused(tmp_path):
    record = slicer_record(tmp_path / "slicer.dat", [5.0, None, 7.0])
    with pytest.raises(DataError, match="cycle 1: slicer never decided"):
        decision_margin(record, 0, 3, VDD)


def test_missing_strobe_edge_refused(tmp_path):
    record = slicer_record(tmp_path / "slicer.dat", [5.0, 6.0, 7.0], strobes=[True, False, True])
    with pytest.raises(DataError, match="cycle 1: 0 strobe and 1 ph2 edges"):
        decision_margin(record, 0, 3, VDD)


def test_missing_latch_column_refused(tmp_path):
    path = tmp_path / "nolatch.dat"
    time = np.linspace(0.0, cycle_start(2), 201)
    write_wrdata(path, ["time", STROBE, PH2], [time, 0 * time, 0 * time])
    with pytest.raises(DataError, match="no column"):
        decision_margin(Record(path), 0, 1, VDD)
