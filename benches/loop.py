#!/usr/bin/env python3
# ==============================================================================
# loop.py  Loop bench: DC map, loop transient and figures
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from texalo import loop                              # noqa: E402
from texalo.holdcaps import placeholders             # noqa: E402
from texalo.lyapunov import estimate, pair_residuals, residual_summary  # noqa: E402
from texalo.maptable import MapTable                 # noqa: E402
from texalo.records import DataError, Record         # noqa: E402
from texalo.spicerun import run_deck                 # noqa: E402

WARMUP     = 20
CYCLES     = 300
PAIR_CHECK = 0.030      # V, three times the loop's 10 mV rms budget


def show(name, value):
    print(f"{name} = {value:.6g}")


def figures(folder, vdd):
    table = MapTable.load(folder / "map.dat", "v(map_out)")
    record = Record(folder / "loop.dat")
    hold1, hold2, bit = loop.samples(record, WARMUP, CYCLES)
    show("bad_bits", loop.bad_bits(hold1[:-1], bit, vdd))
    show("ones", int((bit > vdd / 2).sum()))
    show("spread_mv", 1e3 * loop.spread(hold2))
    show("decision_margin_ns", 1e9 * loop.decision_margin(record, WARMUP, CYCLES, vdd))

    # A loop that misses its DC map gets no exponent, so the lyapunov row stays open
    try:
        result = estimate(hold1, hold2, table, table, CYCLES, PAIR_CHECK)
    except DataError as error:
        rms, worst = residual_summary(np.concatenate(
            pair_residuals(hold1[:CYCLES + 1], hold2[:CYCLES], table, table)))
        show("residual_rms_mv", 1e3 * rms)
        show("residual_max_mv", 1e3 * abs(worst))
        print(f"lyapunov: refused: {error}", file=sys.stderr)
        return
    for name in ("lyapunov", "lyapunov_sem", "residual_rms_mv", "residual_max_mv",
                 "residual_bin_worst_mv"):
        show(name, getattr(result, name))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        values = {"ROOT": ROOT,
                  "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
                  "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"]}
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"loop.py: environment of a signoff command bench needed ({error})")

    # Map first, so that a map that fails costs no transient
    try:
        values.update(placeholders(values["SIGNOFF_NETLIST"], latch=True))
        run_deck(ROOT / "benches/loop_map.sp", folder, values)
        run_deck(ROOT / "benches/loop.sp", folder, values)
        figures(folder, vdd)
    except (DataError, OSError) as error:
        sys.exit(f"loop.py: {error}")


if __name__ == "__main__":
    main()
