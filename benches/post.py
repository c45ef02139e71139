#!/usr/bin/env python3
# ==============================================================================
# post.py  Figures of the startup and period testbenches
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from texalo import loop                      # noqa: E402
from texalo.period import smallest_period    # noqa: E402
from texalo.records import DataError, Record  # noqa: E402

PERIOD_MATCH  = 0.001


def show(name, value):
    print(f"{name} = {value:.6g}")


def startup_figures(folder, vdd):
    for start in ("zero", "supply"):
        record = Record(folder / f"startup_{start}.dat")
        hold1, hold2, bit = loop.samples(record, 10, 10)
        show(f"spread_{start}_mv", 1e3 * loop.spread(hold2))
        show(f"ones_{start}", int((bit > vdd / 2).sum()))


def period_figures(folder, vdd):
    record = Record(folder / "period.dat")
    hold1, hold2, bit = loop.samples(record, 0, 150)
    period = smallest_period(hold1[50:150], 8, tolerance=PERIOD_MATCH)
    show("aperiodic", int(period == 0))
    show("period", period)


FIGURES = {"startup": startup_figures, "period": period_figures}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit(f"usage: post.py {'|'.join(FIGURES)}")
    try:
        FIGURES[sys.argv[1]](Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (DataError, KeyError, OSError) as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
