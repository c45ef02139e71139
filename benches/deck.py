#!/usr/bin/env python3
# ==============================================================================
# deck.py  Whole-circuit, core and slicer benches
# ==============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from texalo import loop                              # noqa: E402
from texalo.holdcaps import placeholders             # noqa: E402
from texalo.period import smallest_period            # noqa: E402
from texalo.records import DataError, Record         # noqa: E402
from texalo.spicerun import run_deck                 # noqa: E402

PERIOD_MATCH = 0.001
NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def show(name, value):
    print(f"{name} = {value:.6g}")


def echoed(log, names):
    """Figures that the deck echoed, each exactly once and as a number."""
    text = Path(log).read_text()
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise DataError(f"{log}: {len(lines)} lines of {name}, exactly 1 expected")
        if not re.fullmatch(NUMBER, lines[0].strip()):
            raise DataError(f"{log}: {name} = {lines[0].strip()} is not a number")
        show(name, float(lines[0]))


# ------------------------------------------------------------------------------
# Figures of each bench
# ------------------------------------------------------------------------------

def startup_figures(folder, vdd, log):
    for start in ("zero", "supply"):
        record = Record(folder / f"startup_{start}.dat")
        hold1, hold2, bit = loop.samples(record, 10, 10)
        show(f"spread_{start}_mv", 1e3 * loop.spread(hold2))
        show(f"ones_{start}", int((bit > vdd / 2).sum()))


def period_figures(folder, vdd, log):
    record = Record(folder / "period.dat")
    hold1, hold2, bit = loop.samples(record, 0, 150)
    period = smallest_period(hold1[50:150], 8, tolerance=PERIOD_MATCH)
    show("aperiodic", int(period == 0))
    show("period", period)

    # An analog figure beside the counts shows the samples' mismatch at work
    # when every sample settles into the same period
    show("spread_mv", 1e3 * loop.spread(hold2[50:150]))
    show("hold1_mean_mv", 1e3 * float(hold1[50:150].mean()))


def power_figures(folder, vdd, log):
    echoed(log, ["power_uw"])


def offset_figures(folder, vdd, log):
    echoed(log, ["offset_mv"])


def core_figures(folder, vdd, log):
    echoed(log, ["spread_mv"])


FIGURES = {"startup": startup_figures, "period": period_figures,
           "power": power_figures, "offset": offset_figures, "core_spread": core_figures}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit(f"usage: deck.py {'|'.join(FIGURES)}")
    bench = sys.argv[1]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        values = {"ROOT": ROOT, "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
                  "SIGNOFF_NETLIST": netlist}
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"deck.py: environment of a signoff command bench needed ({error})")

    try:
        values.update(placeholders(netlist))
        log = run_deck(ROOT / f"benches/{bench}.sp", folder, values)
        FIGURES[bench](folder, vdd, log)
    except (DataError, OSError) as error:
        sys.exit(f"deck.py {bench}: {error}")


if __name__ == "__main__":
    main()
