# ==============================================================================
# loop.py  Cycle samples and figures of a loop transient record
# ==============================================================================

import numpy as np

from texalo.records import DataError, Record, hold_samples

# ------------------------------------------------------------------------------
# Testbench timing
# ------------------------------------------------------------------------------
CLOCK_DELAY  = 0.5e-9      # first rising clock edge
PERIOD       = 100e-9
HOLD1_OFFSET = 45e-9       # hold1 read while map I drives, before the strobe kick
HOLD2_OFFSET = 95e-9       # hold2 read while held, after ph1 opened
BIT_OFFSET   = 98e-9       # bit read just before the next rising edge

HOLD1   = "v(xdut.xcore.hold1)"
HOLD2   = "v(xdut.xcore.hold2)"
BIT     = "v(bit)"
LATCH_X = "latch_x"        # the slicer's xn and yn, named by the deck
LATCH_Y = "latch_y"

SLICE_MARGIN = 0.030       # bits closer to vref than this are not judged
MINORITY     = 30          # fewer of either bit value fails every bit


def cycle_start(cycle):
    return CLOCK_DELAY + cycle * PERIOD


def samples(record, first, count, hold1=HOLD1, hold2=HOLD2, bit=BIT):
    """hold1(n) for count + 1 cycles, hold2(n) and bit(n) for count cycles from cycle first.

    The column names default to those of the whole-circuit benches.
    """
    start = cycle_start(first)
    hold1 = hold_samples(record, hold1, count + 1, start, PERIOD, HOLD1_OFFSET)
    hold2 = hold_samples(record, hold2, count, start, PERIOD, HOLD2_OFFSET)
    bit = hold_samples(record, bit, count, start, PERIOD, BIT_OFFSET)
    return hold1, hold2, bit


def bad_bits(hold1, bit, vdd):
    """Bits that disagree with hold1 sliced at mid-supply, or all where one value is rare."""
    bit = np.asarray(bit) > vdd / 2
    hold1 = np.asarray(hold1)
    ones = int(np.count_nonzero(bit))
    if min(ones, len(bit) - ones) < MINORITY:
        return len(bit)
    judged = np.abs(hold1 - vdd / 2) >= SLICE_MARGIN
    return int(np.count_nonzero(judged & (bit != (hold1 > vdd / 2))))


def spread(values):
    values = np.asarray(values)
    if values.size < 2:
        raise DataError("spread needs at least two samples")
    return float(values.max() - values.min())


def crossings(record, name, level, rising):
    """Times where a column crosses level in one direction, linearly interpolated."""
    time, value = record.time, record.sample(name, record.time)
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decision_margin(record, first, count, vdd):
    """Least time from the slicer's decision to ph2 rising, over the cycles read.

    The decision is the first instant after the strobe rises where the latch
    nodes differ by vdd/2.
    """
    strobe = crossings(record, "v(xdut.strobe)", vdd / 2, rising=True)
    ph2 = crossings(record, "v(xdut.ph2)", vdd / 2, rising=True)
    split = np.abs(record.sample(LATCH_X, record.time) - record.sample(LATCH_Y, record.time))
    margins = []
    for cycle in range(first, first + count):
        begin, end = cycle_start(cycle), cycle_start(cycle + 1)
        rise = strobe[(strobe > begin) & (strobe < end)]
        after = ph2[(ph2 > begin) & (ph2 < end)]
        if len(rise) != 1 or len(after) != 1:
            raise DataError(f"cycle {cycle}: {len(rise)} strobe and {len(after)} ph2 edges")
        window = (record.time > rise[0]) & (record.time < end) & (split > vdd / 2)
        if not np.any(window):
            raise DataError(f"cycle {cycle}: slicer never decided")
        margins.append(after[0] - record.time[np.argmax(window)])
    return float(min(margins))
