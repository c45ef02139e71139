#!/usr/bin/env python3
# ==============================================================================
# plot_bifurcation.py  Model orbits and DC maps of every code and corner
# ==============================================================================
# Generates doc/bifurcation.png and doc/map_codes.png (`make bifurcation`).
# Needs matplotlib, which only this generator imports; run it from the
# project's root.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from texalo.lyapunov import estimate                        # noqa: E402
from texalo.model import compile_model, run_model          # noqa: E402
from texalo.modeltables import corners, write_corner       # noqa: E402
from texalo.period import smallest_period                  # noqa: E402
from texalo.records import DataError                       # noqa: E402

WARMUP       = 1000
SHOWN        = 300
MAX_PERIOD   = 8
PERIOD_MATCH = 1e-4
WORK         = ROOT / "build/bifurcation"
GENERATOR    = "doc/plot_bifurcation.py"


def orbit(image, folder, code, tables, vdd):
    trace = run_model(image, folder, code, WARMUP + SHOWN + 1, tables, vref=vdd / 2,
                      h1_init=vdd / 2, h2_init=vdd / 2, name=f"code{code}")
    return trace.h1[WARMUP:], trace.h2[WARMUP:WARMUP + SHOWN]


def describe(corner, code, table, h1, h2, vdd):
    try:
        lyapunov = f"{estimate(h1, h2, table, table, SHOWN, 1e-9).lyapunov:7.3f}"
    except DataError as error:
        lyapunov = f"n/a ({error})"
    period = smallest_period(h1[-100:], MAX_PERIOD, tolerance=PERIOD_MATCH)
    ones = float(np.mean(h1[:-1] > vdd / 2))
    return (f"{corner:8s} code {code}  lyapunov {lyapunov}  period {period or 'none':>4}  "
            f"spread {1e3 * np.ptp(h2):4.0f} mV  ones {ones:4.2f}")


def main():
    image = compile_model(WORK)
    chosen = corners(ROOT)
    orbits, maps, lines = {}, {}, []
    for corner in chosen:
        name, vdd = corner["name"], corner["vdd"]
        tables_folder = WORK / name / "tables"
        tables = write_corner(ROOT, corner, WORK / name / "sweep", tables_folder, GENERATOR)
        maps[name] = tables
        orbits[name] = []
        for code, table in enumerate(tables):
            h1, h2 = orbit(image, WORK / name, code, tables_folder, vdd)
            orbits[name].append(h1[:-1])
            lines.append(describe(name, code, table, h1, h2, vdd))
    (WORK / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # Orbits
    figure, axes = plt.subplots(1, len(chosen), figsize=(7.5, 3), dpi=100, sharey=True)
    for axis, corner in zip(axes, chosen):
        for code, h1 in enumerate(orbits[corner["name"]]):
            axis.plot(np.full(len(h1), code), h1, ".", markersize=1.5, color="k")
        axis.axhline(corner["vdd"] / 2, color="grey", linewidth=0.6)
        axis.set_xticks(range(len(orbits[corner["name"]])))
        axis.set_xlabel("select code")
        axis.set_title(corner["name"], fontsize=9)
    axes[0].set_ylabel("hold1 (V)")
    figure.suptitle(f"Model orbits, noise off, {SHOWN} cycles after {WARMUP}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/bifurcation.png")

    # DC maps
    figure, axes = plt.subplots(1, len(chosen), figsize=(7.5, 2.8), dpi=100, sharey=True)
    for axis, corner in zip(axes, chosen):
        for code, table in enumerate(maps[corner["name"]]):
            axis.plot(table.inputs, table.outputs, linewidth=0.8, label=str(code))
        axis.plot([0, 1.35], [0, 1.35], color="grey", linewidth=0.6)
        axis.set_xlim(0, 1.35)
        axis.set_ylim(0, 1.35)
        axis.set_xlabel("vin (V)")
        axis.set_title(corner["name"], fontsize=9)
    axes[0].set_ylabel("vout (V)")
    axes[-1].legend(title="code", fontsize=6, title_fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/map_codes.png")


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"plot_bifurcation.py: {error}")
