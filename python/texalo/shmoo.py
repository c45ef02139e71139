# ==============================================================================
# shmoo.py  Default code's DC map over process, supply and temperature
# ==============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from texalo import mapgate
from texalo.records import DataError

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
PROCESSES = {"ss": "wcs", "tt": "tt", "ff": "bcs"}     # res and cap corner of each
SUPPLIES  = (1.08, 1.20, 1.32)
TEMPS     = (0, 27, 55, 85)
NOMINAL   = ("tt", 1.20, 27)     # the only point where the limiter peak is judged


def grid():
    for process, kind in PROCESSES.items():
        for vdd in SUPPLIES:
            for temp in TEMPS:
                name = "tt" if (process, vdd, temp) == NOMINAL else f"{process}_{vdd:.2f}v_{temp}c"
                yield {"name": name, "process": process, "vdd": vdd, "temp": temp,
                       "res": kind, "cap": kind}


def run_point(root, point, out):
    """CodeResult of the default code at one point, or the DataError that stopped it."""
    folder = out / f"{point['process']}_{point['vdd']:.2f}v_{point['temp']}c"
    try:
        return mapgate.default_code_result(root, point, folder)
    except DataError as error:
        return error


# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------

def verdicts(result):
    if isinstance(result, DataError):
        return "fail", "fail"
    return ("pass" if result.passed else "fail"), ("pass" if result.spec_passed else "fail")


def table(points, results):
    """reStructuredText table, one row a point."""
    rows = [["Process", "Supply (V)", "Temp (C)", "Exponent", "Spread (mV)", "Bits",
             "Periodic", "Gate", "Spec"]]
    for point, r in zip(points, results):
        gate, spec = verdicts(r)
        figures = (["", "", "", ""] if isinstance(r, DataError) else
                   [f"{r.lyapunov:.3f}", f"{1e3 * r.spread:.0f}", f"{r.bit_share:.2f}",
                    str(r.periodic)])
        rows.append([point["process"], f"{point['vdd']:.2f}", str(point["temp"]), *figures,
                     gate, spec])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(rows[0]), rule, *map(line, rows[1:]), rule]) + "\n"


def plot(points, results, path):
    """Grid of verdicts as a PNG; False where matplotlib is missing."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return False
    colours = {("pass", "pass"): "#4caf50", ("fail", "pass"): "#ffc107",
               ("pass", "fail"): "#ff9800", ("fail", "fail"): "#e53935"}
    figure, axes = plt.subplots(1, len(PROCESSES), figsize=(10, 3.2), sharey=True)
    for axis, process in zip(axes, PROCESSES):
        for point, r in zip(points, results):
            if point["process"] != process:
                continue
            column, row = TEMPS.index(point["temp"]), SUPPLIES.index(point["vdd"])
            gate, spec = verdicts(r)
            axis.add_patch(plt.Rectangle((column, row), 0.95, 0.95, color=colours[gate, spec]))
            axis.text(column + 0.47, row + 0.47, f"{gate}\n{spec}", ha="center", va="center",
                      fontsize=7)
        axis.set_xlim(0, len(TEMPS))
        axis.set_ylim(0, len(SUPPLIES))
        axis.set_xticks([index + 0.47 for index in range(len(TEMPS))], [str(t) for t in TEMPS])
        axis.set_yticks([index + 0.47 for index in range(len(SUPPLIES))],
                        [f"{v:.2f}" for v in SUPPLIES])
        axis.set_xlabel("Temperature (C)")
        axis.set_title(f"{process}, res and cap {PROCESSES[process]}")
    axes[0].set_ylabel("Supply (V)")
    figure.suptitle(f"Map gate at code {mapgate.DEFAULT_CODE}, gate verdict over spec verdict")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return True


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texalo.shmoo",
                                     description="Default code's map gate over a shmoo grid.")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--out", type=Path, default=Path("build/shmoo"))
    args = parser.parse_args(argv)
    root, out = args.root.resolve(), args.out.resolve()

    points = list(grid())
    with ThreadPoolExecutor(max_workers=mapgate.JOBS) as pool:
        results = list(pool.map(lambda point: run_point(root, point, out), points))

    text = table(points, results)
    lines = [text]
    lines += [f"{p['process']} {p['vdd']:.2f} V {p['temp']} C: {r}"
              for p, r in zip(points, results) if isinstance(r, DataError)]
    out.mkdir(parents=True, exist_ok=True)
    (out / "shmoo.rst").write_text(text)
    if plot(points, results, out / "shmoo.png"):
        lines.append(f"plot: {out / 'shmoo.png'}")
    else:
        lines.append("plot: matplotlib is not installed, no PNG written")
    print("\n".join(lines))
    return 2 if any(isinstance(r, DataError) for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
