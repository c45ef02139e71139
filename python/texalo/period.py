# ==============================================================================
# period.py  Smallest period of a sampled hold sequence
# ==============================================================================

import argparse
import sys

import numpy as np

from texalo import records
from texalo.records import DataError, Record, hold_samples


def smallest_period(samples, max_period=8, *, tolerance):
    """Smallest p <= max_period with |x[n+p] - x[n]| <= tolerance over the whole window, else 0."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise DataError("samples must be a finite 1-D sequence")
    if max_period < 1 or len(x) < 2 * max_period:
        raise DataError(f"{len(x)} samples, at least {2 * max_period} needed "
                        f"for periods up to {max_period}")
    for period in range(1, max_period + 1):
        if np.all(np.abs(x[period:] - x[:-period]) <= tolerance):
            return period
    return 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texalo.period",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Periodicity of a hold sequence in a record.")
    parser.add_argument("--record", required=True, help="transient record (wrdata)")
    parser.add_argument("--column", default=records.HOLD_ONE, help="hold column")
    parser.add_argument("--start", type=float, default=records.START,
                        help="instant of sample 0 in s")
    parser.add_argument("--period", type=float, default=records.PERIOD, help="clock period in s")
    parser.add_argument("--offset", type=float, default=0.0, help="added to every instant in s")
    parser.add_argument("--samples", type=int, default=150, help="samples read")
    parser.add_argument("--window", type=int, default=100, help="last samples checked")
    parser.add_argument("--max-period", type=int, default=8, help="longest period tried")
    parser.add_argument("--tolerance-mv", type=float, default=1.0, help="sample match tolerance")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.window <= args.samples:
            raise DataError(f"window of {args.window} does not fit {args.samples} samples")
        record = Record(args.record)
        x = hold_samples(record, args.column, args.samples, args.start, args.period, args.offset)
        period = smallest_period(x[-args.window:], args.max_period,
                                 tolerance=args.tolerance_mv * 1e-3)
    except DataError as error:
        print(f"period: refused: {error}", file=sys.stderr)
        return 1

    print(f"aperiodic = {int(period == 0)}")
    print(f"period = {period}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
