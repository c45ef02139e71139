# ==============================================================================
# mapstep.py  Loaded map loop at one point against its DC map
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from texalo import loop
from texalo.holdcaps import logical_lines
from texalo.lyapunov import estimate, pair_residuals, residual_summary
from texalo.maptable import MapTable
from texalo.period import smallest_period
from texalo.records import DataError, Record
from texalo.spicerun import corner_header, simulate

# ------------------------------------------------------------------------------
# Step settings
# ------------------------------------------------------------------------------
WARMUP       = 20
CYCLES       = 130          # read after the warm-up, 150 in all
WINDOW       = 100          # last samples checked for a period
PAIR_CHECK   = 0.030        # V
PERIOD_MATCH = 0.001        # V, transient samples
CELLS        = ("map_cell", "vb_ladder", "tgate", "comparator", "nonoverlap")
LOADS        = "benches/core_loads.spice"
WIRED_NETS   = ("hold1", "hold2", "vref_held", "out1", "out2")
HOLD1, HOLD2, BIT, SUPPLY = "v(hold1)", "v(hold2)", "v(bit)", "i(vsupply)"


@dataclass
class StepFigures:
    residual_rms_mv:   float
    residual_worst_mv: float     # signed, largest in magnitude
    lyapunov:          float     # nan where the pair check refused
    refusal:           str       # the pair check's message, else empty
    spread:            float     # out_1, V
    bit_share:         float     # rarer bit value
    period:            int       # 0 where none of 8 or fewer
    supply_ua:         float


# ------------------------------------------------------------------------------
# Loads of the drawn core
# ------------------------------------------------------------------------------

def core_loads(text, source=LOADS):
    """Checked load lines of the loads file, one wiring capacitor on each wired net."""
    wiring = {}
    for line in logical_lines(text):
        words = line.split()
        if not (words[0].lower().startswith("c") and len(words) == 4 and words[2] == "0"):
            raise DataError(f"{source}: unreadable line '{line}'")
        try:
            value = float(words[3].lower().removesuffix("f")) * 1e-15
        except ValueError:
            raise DataError(f"{source}: unreadable value in '{line}'") from None
        if not words[3].lower().endswith("f") or not 0 < value < 1e-12:
            raise DataError(f"{source}: '{line}' is not a capacitance in fF")
        wiring.setdefault(words[1], []).append(line)
    for net in WIRED_NETS:
        if len(wiring.get(net, [])) != 1:
            raise DataError(f"{source}: {len(wiring.get(net, []))} wiring lines on {net}, "
                            f"exactly 1 expected")
    return "\n".join(line for lines in wiring.values() for line in lines) + "\n"


def write_loads(root, folder):
    """The checked loads file in folder; its path."""
    try:
        text = (root / LOADS).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"cannot read ({error})") from None
    path = folder / "loads.spice"
    path.write_text(core_loads(text))
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def mean_current(record, column, start, stop):
    """Time average of a column from start to stop, trapezoidal over the record's points."""
    inside = (record.time > start) & (record.time < stop)
    time = np.concatenate([[start], record.time[inside], [stop]])
    value = record.sample(column, time)
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (stop - start))


def figures(record, table, vdd):
    hold1, hold2, bit = loop.samples(record, WARMUP, CYCLES, HOLD1, HOLD2, BIT)
    rms, worst = residual_summary(np.concatenate(pair_residuals(hold1, hold2, table, table)))
    try:
        lyapunov, refusal = estimate(hold1, hold2, table, table, CYCLES, PAIR_CHECK).lyapunov, ""
    except DataError as error:
        lyapunov, refusal = math.nan, str(error)
    ones = float(np.mean(bit > vdd / 2))
    start, stop = loop.cycle_start(WARMUP), loop.cycle_start(WARMUP + CYCLES)
    return StepFigures(
        residual_rms_mv=1e3 * rms,
        residual_worst_mv=1e3 * worst,
        lyapunov=lyapunov,
        refusal=refusal,
        spread=loop.spread(hold2),
        bit_share=min(ones, 1 - ones),
        period=smallest_period(hold1[:-1][-WINDOW:], 8, tolerance=PERIOD_MATCH),
        supply_ua=-1e6 * mean_current(record, SUPPLY, start, stop),
    )


def loaded_step(root, corner, folder):
    """DC map and loaded loop of one point given as a dict; its StepFigures."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(corner)
    loads = write_loads(root, folder)
    simulate(root, folder, "loop_map.sp", header, CELLS)
    table = MapTable.load(folder / "map.dat", "v(map_out)")
    simulate(root, folder, "map_step.sp", header, CELLS, {"LOADS": loads.resolve()})
    return figures(Record(folder / "step.dat"), table, corner["vdd"])
