# ==============================================================================
# crossings.py  Shortest block benches at the crossings of the ranges
# ==============================================================================

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from texalo import mapgate
from texalo.records import DataError
from texalo.spicerun import failure

# ------------------------------------------------------------------------------
# Cases and limits
# ------------------------------------------------------------------------------
CASES = {
    "tt":          {"process": "tt", "vdd": 1.20, "temp": 27},
    "ff_1v08_85c": {"process": "ff", "vdd": 1.08, "temp": 85},
    "ss_1v32_85c": {"process": "ss", "vdd": 1.32, "temp": 85},
    "ff_1v32_0c":  {"process": "ff", "vdd": 1.32, "temp": 0},
    "ss_bcs_27c":  {"process": "ss", "vdd": 1.20, "temp": 27, "res": "bcs", "cap": "bcs"},
    "ff_wcs_27c":  {"process": "ff", "vdd": 1.20, "temp": 27, "res": "wcs", "cap": "wcs"},
}
BLOCKS = ["gate", "comparator", "nonoverlap", "tgate", "bias"]

DECKS = {
    "comparator": "benches/blocks/comparator.sp",
    "nonoverlap": "benches/blocks/nonoverlap.sp",
    "tgate":      "benches/blocks/tgate.sp",
    "bias":       "benches/blocks/bias_startup.sp",
}

DEFAULT_CODE   = mapgate.DEFAULT_CODE
MIN_GAP        = 0.5        # ns
MAX_GAP        = 3.0        # ns
MAX_SETTLING   = 2.0        # mV, step residual at the end of the phase
MAX_PEDESTAL   = 2.0        # mV, every level
MIN_LADDER     = 1.0        # uA
JOBS           = 2
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


@dataclass
class Outcome:
    case:     str
    block:    str
    passed:   bool
    summary:  str
    reasons:  list = field(default_factory=list)
    figures:  dict = field(default_factory=dict)
    cpu:      float = math.nan     # s, the ngspice run alone


def corner(case):
    return {"name": case, **CASES[case]}


# ------------------------------------------------------------------------------
# Decks and figures
# ------------------------------------------------------------------------------

def deck_text(root, deck, header):
    """The bench with the corner header after its title line and $ROOT filled in."""
    lines = (root / deck).read_text().replace("$ROOT", str(root)).splitlines(keepends=True)
    if not lines or lines[0].startswith((".", "*")):
        raise DataError(f"{deck}: no title line")
    return lines[0] + header + "".join(lines[1:])


FIGURE = re.compile(r"^([a-z][a-z0-9_.]*) = (\S+)$")


def figures(text):
    """Figures printed as 'name = value' by echo; meas lines pad their names and are left out."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            try:
                found[name] = float(value)
            except ValueError:
                found[name] = value
    return found


def number(found, name, reasons):
    value = found.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        reasons.append(f"{name} {'missing' if value is None else value}")
        return None
    return value


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def judge_comparator(found):
    reasons = []
    times = [number(found, f"decision_{kind}_{sign}_ns", reasons)
             for kind in ("split", "out") for sign in ("pos", "neg")]
    if found.get("bit_pos") != 1.0 or found.get("bit_neg") != 0.0:
        reasons.append(f"bits {found.get('bit_pos')}/{found.get('bit_neg')} where 1/0 is due")
    if None in times:
        return False, "no decision", reasons
    return not reasons, f"decides in {max(times[:2]):.2f} ns, out {max(times[2:]):.2f} ns", reasons


def judge_nonoverlap(found):
    reasons = []
    gaps = [number(found, name, reasons)
            for name in ("gap_ph2_fall_ph1_rise_ns", "gap_ph1_fall_ph2_rise_ns")]
    if None in gaps:
        return False, "gap not measured", reasons
    for gap in gaps:
        if not MIN_GAP <= gap <= MAX_GAP:
            reasons.append(f"gap {gap:.2f} ns outside {MIN_GAP} to {MAX_GAP} ns")
    return not reasons, f"gaps {gaps[0]:.2f} and {gaps[1]:.2f} ns", reasons


def judge_tgate(found):
    reasons = []
    ron = number(found, "ron_peak_kohm", reasons)
    for name, value in found.items():
        if value == "failed":
            reasons.append(f"{name} failed")
    settling = [number(found, f"step_residual_mv_{source}", reasons) for source in ("20k", "150k")]
    pedestals = [number(found, f"pedestal_mv_at_{level}", reasons)
                 for level in ("040", "060", "080", "100")]
    if ron is None or None in settling or None in pedestals:
        return False, "not measured", reasons
    if max(map(abs, settling)) > MAX_SETTLING:
        reasons.append(f"step residual {max(settling, key=abs):.2f} mV beyond {MAX_SETTLING} mV")
    if max(map(abs, pedestals)) > MAX_PEDESTAL:
        reasons.append(f"pedestal {max(pedestals, key=abs):.2f} mV beyond {MAX_PEDESTAL} mV")
    return (not reasons,
            f"ron {ron:.1f} kOhm, settles to {settling[1]:.2f} mV, "
            f"pedestal {max(pedestals, key=abs):.2f} mV", reasons)


def judge_bias(found):
    reasons = []
    ladder = number(found, "ladder_ua", reasons)
    if ladder is None:
        return False, "no ladder current", reasons
    if ladder < MIN_LADDER:
        reasons.append(f"ladder current {ladder:.3f} uA below {MIN_LADDER} uA")
    return not reasons, f"ladder {ladder:.2f} uA", reasons


def judge_gate(results):
    """Default code and one neighbour must pass."""
    passing = [code for code, r in enumerate(results) if not isinstance(r, DataError) and r.passed]
    reasons = []
    if DEFAULT_CODE not in passing:
        reasons.append(f"code {DEFAULT_CODE} fails ({gate_detail(results[DEFAULT_CODE])})")
    if not {DEFAULT_CODE - 1, DEFAULT_CODE + 1} & set(passing):
        reasons.append(f"neither code {DEFAULT_CODE - 1} nor {DEFAULT_CODE + 1} passes")
    summary = f"passing codes {' '.join(map(str, passing)) or 'none'}"
    return not reasons, summary, reasons


def gate_detail(r):
    if isinstance(r, DataError):
        return str(r).split(": ")[-1]
    return (f"lyapunov {r.lyapunov:.3f}, spread {1e3 * r.spread:.0f} mV, "
            f"periodic {r.periodic}, entry {r.entry}, bits {r.bit_share:.2f}")


JUDGES = {"comparator": judge_comparator, "nonoverlap": judge_nonoverlap,
          "tgate": judge_tgate, "bias": judge_bias}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(root, case, block, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    deck = Path(DECKS[block]).name
    (folder / deck).write_text(deck_text(root, DECKS[block], mapgate.corner_header(corner(case))))
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")

    stop = failure(text)
    if process.returncode != 0 or stop:
        return Outcome(case, block, False, "ngspice failed", [stop or f"exit {process.returncode}"],
                       cpu=cpu)
    found = figures(text)
    passed, summary, reasons = JUDGES[block](found)

    # A supply that misses the case shows a header that did not take effect.
    supply = found.get("vdd_v")
    if not isinstance(supply, float) or abs(supply - CASES[case]["vdd"]) > 1e-3:
        passed = False
        reasons.append(f"supply {supply} V where {CASES[case]['vdd']} V is due")
    return Outcome(case, block, passed, summary, reasons, found, cpu)


def run_gate(root, case, folder):
    try:
        results = mapgate.gate_corner(root, corner(case), folder)
    except DataError as error:
        return Outcome(case, "gate", False, "sweep failed", [str(error)])
    passed, summary, reasons = judge_gate(results)
    details = {f"code{code}": gate_detail(r) for code, r in enumerate(results)}
    return Outcome(case, "gate", passed, summary, reasons, details)


def run(root, case, block, out):
    folder = out / case / block
    if block == "gate":
        outcome = run_gate(root, case, folder)
    else:
        outcome = run_deck(root, case, block, folder)
    (folder / "result.json").write_text(json.dumps(asdict(outcome), indent=2) + "\n")
    return outcome


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(outcomes, blocks):
    """Result table in reStructuredText, one row a run, grouped by block."""
    rows = [["Block", "Case", "Result", "Figures"]]
    for block in blocks:
        rows += [[o.block, o.case, "pass" if o.passed else "fail", o.summary]
                 for o in outcomes if o.block == block]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(rows[0]), rule, *map(line, rows[1:]), rule]) + "\n"


def failures(outcomes):
    return [f"{o.case} {o.block}: {'; '.join(o.reasons) or o.summary}"
            for o in outcomes if not o.passed]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texalo.crossings",
                                     description="Block benches at the crossings of the ranges.")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    parser.add_argument("--blocks", nargs="+", default=BLOCKS, choices=BLOCKS)
    args = parser.parse_args(argv)
    root, out = args.root.resolve(), args.out.resolve()

    for netlist in ("map_cell", "vb_ladder", "comparator", "nonoverlap", "tgate"):
        if not (root / "build/netlist" / f"{netlist}.spice").is_file():
            sys.exit(f"crossings: build/netlist/{netlist}.spice missing (make netlist)")

    start = time.monotonic()
    jobs = [(case, block) for case in args.cases for block in args.blocks]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        outcomes = list(pool.map(lambda job: run(root, *job, out), jobs))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    text = table(outcomes, args.blocks)
    missed = failures(outcomes)
    cpu = children.ru_utime + children.ru_stime
    lines = [text, "Failures:" if missed else "Failures: none", *missed,
             f"CPU time of all simulations: {cpu:.0f} s, wall time {time.monotonic() - start:.0f} s"]
    for o in outcomes:
        if o.block != "gate":
            lines.append(f"cpu {o.case} {o.block} {o.cpu:.1f} s")
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.rst").write_text(text)
    (out / "result.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
