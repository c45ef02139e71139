# ==============================================================================
# mapgate.py  Map gate on iterated DC tables of map_cell
# ==============================================================================

import argparse
import os
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from texalo.maptable import MapTable
from texalo.period import smallest_period
from texalo.records import DataError, column_index, read_wrdata
from texalo.spicerun import run_deck

# ------------------------------------------------------------------------------
# Gate conditions
# ------------------------------------------------------------------------------
STARTS          = 50
WARMUP          = 20
CYCLES          = 300
MIN_LYAPUNOV    = 0.30      # nat/cycle, worst start
AIM_LYAPUNOV    = 0.45      # nat/cycle, printed
MIN_SPREAD      = 0.500     # V, every corner
ENTRY_CYCLES    = 10
ENTRY_MARGIN    = 0.010     # V around the chaotic interval
MIN_BIT_SHARE   = 0.20      # rarer bit value, every start alone
MAX_LIMITER_TT  = 3.6e-6    # A, the crossbar cap near 3 uA
PERIOD_MATCH    = 1e-4      # V
CODES           = 8
DEFAULT_CODE    = 3         # the benches' select pins must agree
MISMATCH_SEEDS  = tuple(range(1, 11))
MIN_MISMATCH    = 9         # samples of ten that pass at tt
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
              and spread >= MIN_SPREAD
              and periodic == 0 and entry <= ENTRY_CYCLES and bit_share >= MIN_BIT_SHARE
              and (corner != "tt" or limiter_peak <= MAX_LIMITER_TT))
    return CodeResult(code, lyapunov, spread, periodic, entry, bit_share, band_margin,
                      c, low, top, limiter_peak, passed)


def verdict(passing, mismatch, default=DEFAULT_CODE):
    """Default code at every corner, a neighbour at every corner, and the mismatch samples."""
    lines, passed = [], True
    for corner, codes in passing.items():
        neighbours = sorted(code for code in (default - 1, default + 1)
                            if 0 <= code < CODES and code in codes)
        ok = default in codes and bool(neighbours)
        passed &= ok
        lines.append(f"{corner:8s} default code {default} {'pass' if default in codes else 'fail'}, "
                     f"neighbours passing: {' '.join(map(str, neighbours)) or 'none'}")
    good = sum(mismatch)
    passed &= len(mismatch) == len(MISMATCH_SEEDS) and good >= MIN_MISMATCH
    lines.append(f"mismatch at tt: default code {default} passes {good} of {len(mismatch)} samples "
                 f"(at least {MIN_MISMATCH} needed)")
    lines.append(f"map gate: {'pass' if passed else 'fail'}")
    return passed, lines


def describe(corner, r):
    aim = "" if r.lyapunov >= AIM_LYAPUNOV else "  below aim"
    return (f"{corner:8s} code {r.code}  lyapunov {r.lyapunov:6.3f}  "
            f"spread {1e3 * r.spread:5.0f} mV  periodic {r.periodic:2d}  "
            f"entry {r.entry:3d}  bits {r.bit_share:4.2f}  "
            f"band {1e3 * r.band_margin:+5.0f} mV  "
            f"vertex {r.vertex:.3f}/{r.vertex_output:.3f} V  top {r.top:.3f} V  "
            f"limiter {1e6 * r.limiter_peak:4.2f} uA  {'pass' if r.passed else 'fail'}{aim}")


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def corner_header(corner, seed=None):
    kinds = {"tt": "typ", "wcs": "wcs", "bcs": "bcs"}
    suffix = "" if seed is None else "_mismatch"
    lines = [f".lib cornerMOSlv.lib mos_{corner['process']}{suffix}",
             f".lib cornerRES.lib res_{kinds[corner.get('res', 'tt')]}{suffix}",
             f".lib cornerCAP.lib cap_{kinds[corner.get('cap', 'tt')]}{suffix}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ""])


def simulate(root, folder, deck_name, header):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "corner.spice").write_text(header)
    (folder / "cells.spice").write_text("".join(
        f".include {root}/build/netlist/{cell}.spice\n" for cell in ("map_cell", "vb_ladder")))
    values = {"ROOT": root, "SIGNOFF_HEADER": (folder / "corner.spice").resolve(),
              "SIGNOFF_NETLIST": (folder / "cells.spice").resolve()}
    try:
        run_deck(root / "benches" / deck_name, folder, values,
                 env=dict(os.environ, PDK="ihp-sg13g2"))
    except DataError as error:
        raise DataError(f"ngspice failed: {error}") from None


def table(path, output, instance, code):
    names, data = read_wrdata(path)
    current = data[:, column_index(path, names, f"@n.{instance}.xm4.nsg13_lv_pmos[ids]")]
    return (MapTable(data[:, 0], data[:, column_index(path, names, output)],
                     name=f"{path} code {code}"), float(np.abs(current).max()))


def sweep(root, corner, folder):
    simulate(root, folder, "map_gate.sp", corner_header(corner))
    return [table(folder / "gate.dat", f"v(out{code})", f"xmap{code}", code)
            for code in range(CODES)]


def input_capacitance(folder):
    """Input level and capacitance pairs that the sweep deck printed."""
    pairs = []
    for line in (folder / "map_gate.log").read_text().splitlines():
        if line.startswith("input_capacitance"):
            try:
                _, level, value = line.split()
                pairs.append((float(level), float(value)))
            except ValueError:
                raise DataError(f"{folder}/map_gate.log: unreadable line '{line}'")
    if not pairs:
        raise DataError(f"{folder}/map_gate.log: no input capacitance printed")
    return pairs


def mismatch_sample(root, corner, seed, folder):
    """The loop bench's own map deck, at the bench's select code."""
    simulate(root, folder, "loop_map.sp", corner_header(corner, seed))
    map_table, peak = table(folder / "map.dat", "v(map_out)", "xmap", DEFAULT_CODE)
    return judge(map_table, DEFAULT_CODE, corner["vdd"], corner["name"], peak)


def gate_corner(root, corner, folder):
    """Judged codes of one corner given as a dict, each a CodeResult or a DataError."""
    results = []
    for code, (table, peak) in enumerate(sweep(root, corner, folder)):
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
    root = args.root.resolve()
    lines, passing, mismatch = [], {}, []
    try:
        for corner in corners:
            passing[corner["name"]] = set()
            for code, r in enumerate(gate_corner(root, corner, args.out / corner["name"])):
                if isinstance(r, DataError):
                    lines.append(f"{corner['name']:8s} code {code}  fail ({r})")
                    continue
                if r.passed:
                    passing[corner["name"]].add(code)
                lines.append(describe(corner["name"], r))
            lines.append(f"{corner['name']:8s} input capacitance (fF) at " + ", ".join(
                f"{level:.2f} V {1e15 * value:.1f}"
                for level, value in input_capacitance(args.out / corner["name"]))
                + " (each hold capacitor 25 fF)")
        typical = next(corner for corner in corners if corner["name"] == "tt")
        for seed in MISMATCH_SEEDS:
            try:
                r = mismatch_sample(root, typical, seed, args.out / f"tt_sample_{seed}")
            except DataError as error:
                if "ngspice failed" in str(error):
                    raise
                lines.append(f"tt seed {seed:2d} fail ({error})")
                mismatch.append(False)
                continue
            mismatch.append(r.passed)
            lines.append(describe(f"seed {seed}", r))
    except DataError as error:
        print(f"map gate: {error}", file=sys.stderr)
        return 2

    typical_codes = sorted(passing.get("tt", ()))
    common = sorted(set.intersection(*passing.values()))
    lines.append(f"codes passing at tt: {' '.join(map(str, typical_codes)) or 'none'}")
    lines.append(f"codes passing at every corner: {' '.join(map(str, common)) or 'none'}")
    passed, summary = verdict(passing, mismatch)
    lines += summary
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "result.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if not typical_codes:
        return 3
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
