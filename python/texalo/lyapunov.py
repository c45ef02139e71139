# ==============================================================================
# lyapunov.py  Lyapunov exponent of the two-map loop
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, fields

import numpy as np

from texalo import records
from texalo.maptable import MapTable
from texalo.records import DataError, Record, hold_samples

BLOCKS      = 10
BIN_WIDTH   = 0.1
BIN_MINIMUM = 5


@dataclass
class Estimate:
    lyapunov:              float
    lyapunov_sem:          float
    lyapunov_map_one:      float
    lyapunov_map_two:      float
    residual_rms_mv:       float
    residual_max_mv:       float
    residual_bin_worst_mv: float
    cycles:                int


def estimate(hold_one, hold_two, map_one, map_two, cycles, tolerance):
    """Exponent per cycle of h2(n) = f_I(h1(n)), h1(n+1) = f_II(h2(n)).

    hold_one holds h1(0..N) and hold_two holds h2(0..N-1), so hold_one is one
    sample longer and its last sample closes the pair check of cycle N-1. The
    first cycles cycles are used and tolerance is in volts.
    """
    h1, h2 = checked_pairs(hold_one, hold_two)
    if cycles < 2 * BLOCKS:
        raise DataError(f"{cycles} cycles asked for, at least {2 * BLOCKS} needed")
    if len(h2) < cycles:
        raise DataError(f"record holds {len(h2)} cycles, {cycles} asked for")
    h1 = h1[:cycles + 1]
    h2 = h2[:cycles]

    # Pair check
    residual_one, residual_two = pair_residuals(h1, h2, map_one, map_two)
    residuals = np.concatenate([residual_one, residual_two])
    rms, _ = residual_summary(residuals)
    worst = int(np.argmax(np.abs(residuals)))
    if abs(residuals[worst]) > tolerance:
        stage, cycle = ("map I", worst) if worst < cycles else ("map II", worst - cycles)
        raise DataError(f"cycle {cycle}: {stage} residual {residuals[worst] * 1e3:.3f} mV "
                        f"exceeds the {tolerance * 1e3:.3f} mV pair check")

    # Exponent and block error
    slope_one = np.abs(map_one.slope(h1[:-1]))
    slope_two = np.abs(map_two.slope(h2))
    if np.any(slope_one == 0) or np.any(slope_two == 0):
        raise DataError("record visits a flat map segment, exponent is minus infinity")
    terms_one = np.log(slope_one)
    terms_two = np.log(slope_two)
    terms = terms_one + terms_two
    block = cycles // BLOCKS
    block_means = terms[:block * BLOCKS].reshape(BLOCKS, block).mean(axis=1)

    return Estimate(
        lyapunov=float(terms.mean()),
        lyapunov_sem=float(block_means.std(ddof=1) / np.sqrt(BLOCKS)),
        lyapunov_map_one=float(terms_one.mean()),
        lyapunov_map_two=float(terms_two.mean()),
        residual_rms_mv=rms * 1e3,
        residual_max_mv=abs(float(residuals[worst])) * 1e3,
        residual_bin_worst_mv=float(np.fmax(worst_bin(h1[:-1], residual_one),
                                            worst_bin(h2, residual_two))) * 1e3,
        cycles=cycles,
    )


def checked_pairs(hold_one, hold_two):
    h1 = np.asarray(hold_one, dtype=float)
    h2 = np.asarray(hold_two, dtype=float)
    if h1.ndim != 1 or h2.ndim != 1 or len(h1) != len(h2) + 1:
        raise DataError(f"hold1 needs exactly one sample more than hold2 "
                        f"(got {len(h1)} and {len(h2)})")
    if not (np.all(np.isfinite(h1)) and np.all(np.isfinite(h2))):
        raise DataError("record holds NaN or infinite samples")
    return h1, h2


def pair_residuals(hold_one, hold_two, map_one, map_two):
    """h2(n) less f_I(h1(n)), and h1(n+1) less f_II(h2(n)), over every sample given."""
    h1, h2 = checked_pairs(hold_one, hold_two)
    return h2 - map_one.value(h1[:-1]), h1[1:] - map_two.value(h2)


def residual_summary(residuals):
    """rms and the signed residual of largest magnitude, both in V."""
    worst = residuals[int(np.argmax(np.abs(residuals)))]
    return float(np.sqrt(np.mean(residuals**2))), float(worst)


def worst_bin(inputs, residuals):
    """Largest mean residual magnitude over input bins holding at least BIN_MINIMUM samples."""
    _, bins, counts = np.unique(np.floor(inputs / BIN_WIDTH), return_inverse=True,
                                return_counts=True)
    means = np.bincount(bins, weights=residuals) / counts
    full = counts >= BIN_MINIMUM
    return float(np.max(np.abs(means[full]))) if np.any(full) else float("nan")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texalo.lyapunov",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Lyapunov exponent of a two-map loop record.")
    parser.add_argument("--map-one", required=True, help="map I DC table (wrdata)")
    parser.add_argument("--map-two", required=True, help="map II DC table (wrdata)")
    parser.add_argument("--map-one-column", help="map I output column, else the second")
    parser.add_argument("--map-two-column", help="map II output column, else the second")
    parser.add_argument("--record", required=True, help="transient record (wrdata)")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--tolerance-mv", type=float, required=True, help="pair check tolerance")
    parser.add_argument("--hold-one", default=records.HOLD_ONE, help="hold1 column")
    parser.add_argument("--hold-two", default=records.HOLD_TWO, help="hold2 column")
    parser.add_argument("--start", type=float, default=records.START,
                        help="hold1 instant of cycle 0 in s")
    parser.add_argument("--period", type=float, default=records.PERIOD, help="clock period in s")
    parser.add_argument("--offset", type=float, default=records.OFFSET,
                        help="hold2 instant after hold1 in s")
    args = parser.parse_args(argv)

    try:
        map_one = MapTable.load(args.map_one, args.map_one_column)
        map_two = MapTable.load(args.map_two, args.map_two_column)
        record = Record(args.record)
        hold_one = hold_samples(record, args.hold_one, args.cycles + 1, args.start, args.period)
        hold_two = hold_samples(record, args.hold_two, args.cycles, args.start, args.period,
                                args.offset)
        result = estimate(hold_one, hold_two, map_one, map_two, args.cycles,
                          args.tolerance_mv * 1e-3)
    except DataError as error:
        print(f"lyapunov: refused: {error}", file=sys.stderr)
        return 1

    for field in fields(result):
        print(f"{field.name} = {getattr(result, field.name):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
