# ==============================================================================
# mapgate.py  Map gate on iterated DC tables of map_cell
# ==============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from texalo.maptable import MapTable
from texalo.period import smallest_period
from texalo.records import DataError, column_index, read_wrdata

# ------------------------------------------------------------------------------
# Gate conditions
# ------------------------------------------------------------------------------
STARTS          = 50
WARMUP          = 20
CYCLES          = 300
MIN_LYAPUNOV    = 0.45      # nat/cycle
MIN_SPREAD_TT   = 0.600     # V, margin on the typical corner
MIN_SPREAD      = 0.400     # V, elsewhere
ENTRY_CYCLES    = 10
ENTRY_MARGIN    = 0.010     # V around the chaotic interval
MIN_BIT_SHARE   = 0.10      # each bit value, every start alone
MAX_LIMITER_TT  = 3.6e-6    # A, the crossbar cap near 3 uA
PERIOD_MATCH    = 1e-4      # V
CODES           = 8
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


@dataclass
class CodeResult:
    code:           int
    lyapunov:       float    # worst start
    spread:         float    # worst start
    periodic:       int      # starts with a period of 8 or fewer
    entry:          int      # cycles the slowest start needs
    bit_share:      float    # rarer bit value, worst start
    band_margin:    float    # f(f(f(vertex))) less the fixed point, printed only
    vertex:         float
    vertex_output:  float
    top:            float
    limiter_peak:   float
    passed:         bool


def iterate(table, starts, cycles):
    """hold1 and out_1 of every start, cycle by cycle."""
    hold1 = np.empty((cycles, len(starts)))
    out1 = np.empty_like(hold1)
    state = np.asarray(starts, dtype=float)
    for cycle in range(cycles):
        hold1[cycle] = state
        out1[cycle] = table.value(state)
        state = table.value(out1[cycle])
    return hold1, out1


def vertex(table):
    """First local minimum of the map from the left, below the flat top."""
    x, y = table.inputs, table.outputs
    for index in range(5, len(y) - 5):
        if y[index] <= y[index - 5:index + 6].min() and y[index] < y[0] - 0.1:
            return x[index]
    raise DataError(f"{table.name}: no vertex found")


def judge(table, code, vdd, corner, limiter_peak):
    """Gate conditions of one code.

    The band margin splits the orbit into two bands only for a map with one
    vertex. The limiter bends this map down again near the top of its orbit,
    so the split is judged directly: every start alone must show both bit
    values.
    """
    c = vertex(table)
    low = float(table.value(c))
    top = float(table.value(low))
    falling = table.inputs < c
    fixed = table.inputs[falling][np.argmin(np.abs(table.outputs[falling] - table.inputs[falling]))]
    band_margin = float(table.value(table.value(table.value(c)))) - fixed

    hold1, out1 = iterate(table, np.linspace(0, vdd, STARTS), WARMUP + CYCLES)
    inside = ((hold1 >= low - ENTRY_MARGIN) & (hold1 <= top + ENTRY_MARGIN)
              & (out1 >= low - ENTRY_MARGIN) & (out1 <= top + ENTRY_MARGIN))
    entry = max((np.nonzero(~inside[:, start])[0].max() + 1) if not inside[:, start].all() else 0
                for start in range(STARTS))
    hold1, out1 = hold1[WARMUP:], out1[WARMUP:]
    with np.errstate(divide="ignore"):
        terms = np.log(np.abs(table.slope(hold1))) + np.log(np.abs(table.slope(out1)))
    lyapunov = float(terms.mean(axis=0).min())
    spread = float((out1.max(axis=0) - out1.min(axis=0)).min())
    periodic = sum(smallest_period(hold1[-100:, start], 8, tolerance=PERIOD_MATCH) > 0
                   for start in range(STARTS))
    ones = (hold1 > vdd / 2).mean(axis=0)
    bit_share = float(np.minimum(ones, 1 - ones).min())

    passed = (lyapunov >= MIN_LYAPUNOV
              and spread >= (MIN_SPREAD_TT if corner == "tt" else MIN_SPREAD)
              and periodic == 0 and entry <= ENTRY_CYCLES and bit_share >= MIN_BIT_SHARE
              and (corner != "tt" or limiter_peak <= MAX_LIMITER_TT))
    return CodeResult(code, lyapunov, spread, periodic, entry, bit_share, band_margin,
                      c, low, top, limiter_peak, passed)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def corner_header(corner):
    kinds = {"tt": "typ", "wcs": "wcs", "bcs": "bcs"}
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{kinds[corner.get('res', 'tt')]}",
        f".lib cornerCAP.lib cap_{kinds[corner.get('cap', 'tt')]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}", ""])


def sweep(root, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "corner.spice").write_text(corner_header(corner))
    deck = (root / "benches/map_gate.sp").read_text().replace("$ROOT", str(root))
    (folder / "map_gate.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "map_gate.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        raise DataError(f"{folder}: ngspice failed, see ngspice.log")
    path = folder / "gate.dat"
    names, data = read_wrdata(path)
    tables, peaks = [], []
    for code in range(CODES):
        output = data[:, column_index(path, names, f"v(out{code})")]
        current = data[:, column_index(path, names, f"@n.xmap{code}.xm4.nsg13_lv_pmos[ids]")]
        tables.append(MapTable(data[:, 0], output, name=f"{path} code {code}"))
        peaks.append(float(np.abs(current).max()))
    return tables, peaks


def gate_corner(root, corner, folder):
    """Judged codes of one corner given as a dict, each a CodeResult or a DataError."""
    tables, peaks = sweep(root, corner, folder)
    results = []
    for code, (table, peak) in enumerate(zip(tables, peaks)):
        try:
            results.append(judge(table, code, corner["vdd"], corner["name"], peak))
        except DataError as error:
            results.append(error)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texalo.mapgate",
                                     description="Map gate of map_cell over codes and corners.")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--limits", type=Path, default=Path("signoff/texalo.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/gate"))
    args = parser.parse_args(argv)

    corners = tomllib.loads((args.root / args.limits).read_text())["corner"]
    lines, passing = [], {}
    try:
        for corner in corners:
            tables, peaks = sweep(args.root.resolve(), corner, args.out / corner["name"])
            passing[corner["name"]] = set()
            for code, (table, peak) in enumerate(zip(tables, peaks)):
                try:
                    r = judge(table, code, corner["vdd"], corner["name"], peak)
                except DataError as error:
                    lines.append(f"{corner['name']:8s} code {code}  fail ({error})")
                    continue
                if r.passed:
                    passing[corner["name"]].add(code)
                lines.append(f"{corner['name']:8s} code {code}  lyapunov {r.lyapunov:6.3f}  "
                             f"spread {1e3 * r.spread:5.0f} mV  periodic {r.periodic:2d}  "
                             f"entry {r.entry:3d}  bits {r.bit_share:4.2f}  "
                             f"band {1e3 * r.band_margin:+5.0f} mV  "
                             f"vertex {r.vertex:.3f}/{r.vertex_output:.3f} V  top {r.top:.3f} V  "
                             f"limiter {1e6 * r.limiter_peak:4.2f} uA  "
                             f"{'pass' if r.passed else 'fail'}")
    except DataError as error:
        sys.exit(f"map gate: {error}")

    typical = sorted(passing.get("tt", ()))
    common = sorted(set.intersection(*passing.values()))
    lines.append(f"codes passing at tt: {' '.join(map(str, typical)) or 'none'}")
    lines.append(f"codes passing at every corner: {' '.join(map(str, common)) or 'none'}")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "result.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if typical else 1


if __name__ == "__main__":
    sys.exit(main())
