# ==============================================================================
# mapgate.py  Map gate on iterated DC tables of map_cell
# ==============================================================================

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from texalo import mapstep
from texalo.maptable import MapTable
from texalo.period import smallest_period
from texalo.records import DataError, column_index, read_wrdata
from texalo.spicerun import corner_header, simulate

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
KNEE_SLOPE      = -1.0      # falling branch's knee, printed only
TABLE_SHIFT     = 0.005     # V, both ways on the default code's table
MAX_STEP_RMS    = 0.010     # V, loaded step against its DC map
JOBS            = min(5, os.cpu_count() or 1)

# Rows of the specification: lyapunov and spread in signoff/texalo.limits.toml,
# and the function row's minority of 30 in 300 bits
SPEC_LYAPUNOV   = 0.05      # nat/cycle
SPEC_SPREAD     = 0.400     # V
SPEC_BIT_SHARE  = 0.10

# Gate points beside the locked corners
EXTRA_POINTS = (
    {"name": "ff_low_hot", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs"},
    {"name": "tt_hot",     "process": "tt", "vdd": 1.20, "temp": 85},
)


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
    knee:           float = math.nan

    @property
    def width(self):
        """Falling branch's input width, vertex less knee."""
        return self.vertex - self.knee

    @property
    def drop(self):
        """Follower drop at the vertex."""
        return self.vertex - self.vertex_output

    @property
    def spec_passed(self):
        return (self.lyapunov >= SPEC_LYAPUNOV and self.spread >= SPEC_SPREAD
                and self.bit_share >= SPEC_BIT_SHARE and self.periodic == 0)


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


def knee(table, c):
    """First input below the vertex c from which the DC slope is KNEE_SLOPE or steeper, else nan."""
    below = np.nonzero((table.inputs[1:] <= c) & (table.slopes <= KNEE_SLOPE))[0]
    return float(table.inputs[below[0]]) if len(below) else math.nan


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
                      c, low, top, limiter_peak, passed, knee(table, c))


def verdict(passing, mismatch, default=DEFAULT_CODE, steps=None, shifts=None):
    """Default code and a neighbour at every point, the mismatch samples, and the loaded step.

    steps and shifts, where given, map each point to its loaded step's verdict
    and to that of both 5 mV shifts of the default code's map, and a point
    without one fails. Without them the DC part alone is judged.
    """
    lines, passed = [], True
    for corner, codes in passing.items():
        neighbours = sorted(code for code in (default - 1, default + 1)
                            if 0 <= code < CODES and code in codes)
        ok = default in codes and bool(neighbours)
        passed &= ok
        lines.append(f"{corner:10s} default code {default} {'pass' if default in codes else 'fail'}, "
                     f"neighbours passing: {' '.join(map(str, neighbours)) or 'none'}")
    if steps is not None:
        for corner in passing:
            ok = steps.get(corner) is True
            passed &= ok
            lines.append(f"{corner:10s} loaded step {'pass' if ok else 'fail'}")
    if shifts is not None:
        for corner in passing:
            ok = shifts.get(corner) is True
            passed &= ok
            lines.append(f"{corner:10s} shifted maps {'pass' if ok else 'fail'}")
    good = sum(mismatch)
    passed &= len(mismatch) == len(MISMATCH_SEEDS) and good >= MIN_MISMATCH
    lines.append(f"mismatch at tt: default code {default} passes {good} of {len(mismatch)} samples "
                 f"(at least {MIN_MISMATCH} needed)")
    lines.append(f"map gate: {'pass' if passed else 'fail'}")
    return passed, lines


def describe(corner, r):
    aim = "" if r.lyapunov >= AIM_LYAPUNOV else "  below aim"
    width = "none" if math.isnan(r.knee) else f"{r.width:.3f}"
    margin = "none" if math.isnan(r.knee) else f"{r.width - r.drop:+.3f}"
    return (f"{corner:10s} code {r.code}  lyapunov {r.lyapunov:6.3f}  "
            f"spread {1e3 * r.spread:5.0f} mV  periodic {r.periodic:2d}  "
            f"entry {r.entry:3d}  bits {r.bit_share:4.2f}  "
            f"band {1e3 * r.band_margin:+5.0f} mV  "
            f"vertex {r.vertex:.3f}/{r.vertex_output:.3f} V  top {r.top:.3f} V  "
            f"limiter {1e6 * r.limiter_peak:4.2f} uA  "
            f"w {width} d {r.drop:.3f} w-d {margin} V  "
            f"gate {'pass' if r.passed else 'fail'}  spec {'pass' if r.spec_passed else 'fail'}{aim}")


def shifted(table, shift):
    return MapTable(table.inputs, table.outputs + shift, name=f"{table.name} {1e3 * shift:+.0f} mV")


def judge_step(figures):
    """Reasons why a loaded step fails the gate, none where it passes."""
    f = figures
    reasons = []
    if not f.residual_rms_mv <= 1e3 * MAX_STEP_RMS:
        reasons.append(f"residual {f.residual_rms_mv:.1f} mV rms")
    if f.refusal:
        reasons.append(f"no exponent ({f.refusal})")
    elif not f.lyapunov >= MIN_LYAPUNOV:
        reasons.append(f"lyapunov {f.lyapunov:.3f}")
    if not f.spread >= MIN_SPREAD:
        reasons.append(f"spread {1e3 * f.spread:.0f} mV")
    if not f.bit_share >= MIN_BIT_SHARE:
        reasons.append(f"bits {f.bit_share:.2f}")
    if f.period:
        reasons.append(f"period {f.period}")
    return reasons


def describe_step(corner, f, reasons):
    lyapunov = "refused" if f.refusal else f"{f.lyapunov:6.3f}"
    return (f"{corner:10s} loaded step  residual {f.residual_rms_mv:5.1f} mV rms "
            f"{f.residual_worst_mv:+6.1f} mV worst  lyapunov {lyapunov}  "
            f"spread {1e3 * f.spread:4.0f} mV  bits {f.bit_share:4.2f}  "
            f"period {f.period or 'none'}  supply {f.supply_ua:5.2f} uA  "
            f"{'pass' if not reasons else 'fail (' + ', '.join(reasons) + ')'}")


def step_line(root, corner, folder):
    """Loaded step of one point; its verdict and printed line."""
    try:
        figures = mapstep.loaded_step(root, corner, folder)
    except DataError as error:
        return False, f"{corner['name']:10s} loaded step  fail ({error})"
    reasons = judge_step(figures)
    return not reasons, describe_step(corner["name"], figures, reasons)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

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


def default_code_result(root, corner, folder, seed=None):
    """The loop bench's own map deck at the bench's select code, with mismatch where seeded."""
    simulate(root, folder, "loop_map.sp", corner_header(corner, seed))
    map_table, peak = table(folder / "map.dat", "v(map_out)", "xmap", DEFAULT_CODE)
    return judge(map_table, DEFAULT_CODE, corner["vdd"], corner["name"], peak)


def judged(sweeps, corner):
    """Each code's CodeResult, or its DataError, from one point's sweeps."""
    results = []
    for code, (map_table, peak) in enumerate(sweeps):
        try:
            results.append(judge(map_table, code, corner["vdd"], corner["name"], peak))
        except DataError as error:
            results.append(error)
    return results


def gate_corner(root, corner, folder):
    """Judged codes of one corner given as a dict, each a CodeResult or a DataError."""
    return judged(sweep(root, corner, folder), corner)


def mismatch_line(root, corner, seed, folder):
    """Verdict and printed line of one mismatch sample; a failed ngspice run is raised."""
    try:
        r = default_code_result(root, corner, folder, seed)
    except DataError as error:
        if "ngspice failed" in str(error):
            raise
        return False, f"tt seed {seed:2d} fail ({error})"
    return r.passed, describe(f"seed {seed}", r)


def points(root, limits):
    """Locked corners of the limits file followed by the gate's own points."""
    try:
        corners = tomllib.loads((root / limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DataError(f"{limits}: no corners ({error})") from None
    return list(corners) + [dict(point) for point in EXTRA_POINTS]


def dc_lines(root, corner, folder):
    """Printed lines, passing codes and the shifts' verdict of one point's DC sweep."""
    lines, passing, shifts_passed = [], set(), True
    name = corner["name"]
    sweeps = sweep(root, corner, folder)
    for code, r in enumerate(judged(sweeps, corner)):
        if isinstance(r, DataError):
            lines.append(f"{name:10s} code {code}  fail ({r})")
            continue
        if r.passed:
            passing.add(code)
        lines.append(describe(name, r))
    map_table, peak = sweeps[DEFAULT_CODE]
    for shift in (TABLE_SHIFT, -TABLE_SHIFT):
        label = f"{name} {1e3 * shift:+.0f}mV"
        try:
            r = judge(shifted(map_table, shift), DEFAULT_CODE, corner["vdd"], name, peak)
        except DataError as error:
            lines.append(f"{label:10s} code {DEFAULT_CODE}  fail ({error})")
            shifts_passed = False
            continue
        shifts_passed &= r.passed
        lines.append(describe(label, r))
    lines.append(f"{name:10s} input capacitance (fF) at " + ", ".join(
        f"{level:.2f} V {1e15 * value:.1f}" for level, value in input_capacitance(folder))
        + " (each hold capacitor 25 fF)")
    return lines, passing, shifts_passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texalo.mapgate",
                                     description="Map gate of map_cell over codes and points.")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--limits", type=Path, default=Path("signoff/texalo.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/gate"))
    parser.add_argument("--step", metavar="POINT",
                        help="run the loaded step alone at this point")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    out = args.out.resolve()

    try:
        corners = points(root, args.limits)
    except DataError as error:
        print(f"map gate: {error}", file=sys.stderr)
        return 2
    names = [corner["name"] for corner in corners]
    if args.step is not None:
        if args.step not in names:
            print(f"map gate: no point {args.step} (points: {' '.join(names)})", file=sys.stderr)
            return 2
        corner = corners[names.index(args.step)]
        passed, line = step_line(root, corner, out / "step" / args.step)
        print(line)
        return 0 if passed else 1

    # DC sweeps first, so that a sweep that cannot run costs no transient
    lines, passing, shifts = [], {}, {}
    typical = next(corner for corner in corners if corner["name"] == "tt")
    try:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            for corner, (found, codes, shifted_ok) in zip(corners, pool.map(
                    lambda corner: dc_lines(root, corner, out / corner["name"]), corners)):
                lines += found
                passing[corner["name"]] = codes
                shifts[corner["name"]] = shifted_ok
            samples = list(pool.map(lambda seed: mismatch_line(
                root, typical, seed, out / f"tt_sample_{seed}"), MISMATCH_SEEDS))
            mismatch = [passed for passed, _ in samples]
            lines += [line for _, line in samples]

            # The steps cannot change a verdict of exit 3, so they are left out there.
            if passing["tt"]:
                steps = list(pool.map(lambda corner: step_line(
                    root, corner, out / "step" / corner["name"]), corners))
            else:
                steps = [(False, f"{corner['name']:10s} loaded step  not run, no code passes at tt")
                         for corner in corners]
    except DataError as error:
        print(f"map gate: {error}", file=sys.stderr)
        return 2
    step_passed = {corner["name"]: passed for corner, (passed, _) in zip(corners, steps)}
    lines += [line for _, line in steps]

    typical_codes = sorted(passing.get("tt", ()))
    common = sorted(set.intersection(*passing.values()))
    lines.append(f"codes passing at tt: {' '.join(map(str, typical_codes)) or 'none'}")
    lines.append(f"codes passing at every point: {' '.join(map(str, common)) or 'none'}")
    passed, summary = verdict(passing, mismatch, steps=step_passed, shifts=shifts)
    lines += summary
    out.mkdir(parents=True, exist_ok=True)
    (out / "result.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if not typical_codes:
        return 3
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
