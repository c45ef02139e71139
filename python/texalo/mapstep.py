# ==============================================================================
# mapstep.py  Loaded map loop at one point against its DC map
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from texalo import loop
from texalo.holdcaps import logical_lines
from texalo.lyapunov import estimate, pair_residuals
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
MAP_OUTPUTS  = ("out1", "out2")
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
    junction:          bool      # M3 p-well junctions placed


# ------------------------------------------------------------------------------
# Loads of the drawn core
# ------------------------------------------------------------------------------

def output_body(cell_text, subckt="map_cell"):
    """True where an NMOS of subckt has its body on the output port.

    A body on any other net but vss is refused, because its well would need a
    junction that the loads file does not hold.
    """
    ports, devices = None, []
    for line in logical_lines(cell_text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt:
            ports = words[2:]
            continue
        if words[0].startswith(".ends"):
            if ports is not None:
                break
            continue
        if ports is not None and words[0].startswith("x"):
            pins = [word for word in words[1:] if "=" not in word]
            if len(pins) == 5 and pins[4].endswith("nmos"):
                devices.append((words[0], pins[3]))
    if ports is None:
        raise DataError(f"no subcircuit {subckt} in the netlist")
    if len(ports) != 5:
        raise DataError(f"{subckt}: {len(ports)} ports, vin vout vb vdd vss expected")
    if not devices:
        raise DataError(f"{subckt}: no NMOS found")
    output, ground = ports[1], ports[4]
    for name, body in devices:
        if body not in (output, ground):
            raise DataError(f"{subckt}: {name} has its body on {body}, "
                            f"for which {LOADS} holds no junction")
    return any(body == output for _, body in devices)


def core_loads(text, junction, source=LOADS):
    """Load lines of the loads file, the junctions kept only where junction is set."""
    wiring, junctions = {}, {}
    for line in logical_lines(text):
        words = line.split()
        name = words[0].lower()
        if name.startswith("c") and len(words) == 4 and words[2] == "0":
            try:
                value = float(words[3].lower().removesuffix("f")) * 1e-15
            except ValueError:
                raise DataError(f"{source}: unreadable value in '{line}'") from None
            if not words[3].lower().endswith("f") or not 0 < value < 1e-12:
                raise DataError(f"{source}: '{line}' is not a capacitance in fF")
            wiring.setdefault(words[1], []).append(line)
        elif name.startswith("x") and len(words) >= 5 and words[4] == "isolbox":
            junctions.setdefault(words[1], []).append(line)
        else:
            raise DataError(f"{source}: unreadable line '{line}'")
    for net in WIRED_NETS:
        if len(wiring.get(net, [])) != 1:
            raise DataError(f"{source}: {len(wiring.get(net, []))} wiring lines on {net}, "
                            f"exactly 1 expected")
    if junction:
        for net in MAP_OUTPUTS:
            if len(junctions.get(net, [])) != 1:
                raise DataError(f"{source}: {len(junctions.get(net, []))} junctions on {net}, "
                                f"exactly 1 expected")
    lines = [line for lines in wiring.values() for line in lines]
    if junction:
        lines += [line for lines in junctions.values() for line in lines]
    return "\n".join(lines) + "\n"


def write_loads(root, folder):
    """The loads file as the current map cell needs it, in folder; its path and junction."""
    try:
        cell = (root / "build/netlist/map_cell.spice").read_text()
        text = (root / LOADS).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"cannot read ({error})") from None
    junction = output_body(cell)
    path = folder / "loads.spice"
    path.write_text(core_loads(text, junction))
    return path, junction


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def mean_current(record, column, start, stop):
    """Time average of a column from start to stop, trapezoidal over the record's points."""
    inside = (record.time > start) & (record.time < stop)
    time = np.concatenate([[start], record.time[inside], [stop]])
    value = record.sample(column, time)
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (stop - start))


def figures(record, table, vdd, junction=True):
    hold1, hold2, bit = loop.samples(record, WARMUP, CYCLES, HOLD1, HOLD2, BIT)
    residuals = np.concatenate(pair_residuals(hold1, hold2, table, table))
    worst = residuals[np.argmax(np.abs(residuals))]
    try:
        lyapunov, refusal = estimate(hold1, hold2, table, table, CYCLES, PAIR_CHECK).lyapunov, ""
    except DataError as error:
        lyapunov, refusal = math.nan, str(error)
    ones = float(np.mean(bit > vdd / 2))
    start, stop = loop.cycle_start(WARMUP), loop.cycle_start(WARMUP + CYCLES)
    return StepFigures(
        residual_rms_mv=1e3 * float(np.sqrt(np.mean(residuals**2))),
        residual_worst_mv=1e3 * float(worst),
        lyapunov=lyapunov,
        refusal=refusal,
        spread=loop.spread(hold2),
        bit_share=min(ones, 1 - ones),
        period=smallest_period(hold1[:-1][-WINDOW:], 8, tolerance=PERIOD_MATCH),
        supply_ua=-1e6 * mean_current(record, SUPPLY, start, stop),
        junction=junction,
    )


def loaded_step(root, corner, folder):
    """DC map and loaded loop of one point given as a dict; its StepFigures."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The isolbox comes from the kit's diode library, which the gate's header leaves out.
    header = corner_header(corner) + f".lib cornerDIO.lib dio_{corner['process']}\n"
    loads, junction = write_loads(root, folder)
    simulate(root, folder, "loop_map.sp", header, CELLS)
    table = MapTable.load(folder / "map.dat", "v(map_out)")
    simulate(root, folder, "map_step.sp", header, CELLS, {"LOADS": loads.resolve()})
    return figures(Record(folder / "step.dat"), table, corner["vdd"], junction)
