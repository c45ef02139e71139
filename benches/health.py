#!/usr/bin/env python3
# ==============================================================================
# health.py  Health-test benches in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from texalo.health_bench import bench_figures, reset_figures  # noqa: E402
from texalo.records import DataError                          # noqa: E402

MAP_TABLE      = "tests/cases/model_tt/code3.dat"   # tt DC table at the default code
MODEL          = "model/texalo_model.sv"
SELECT_FILE    = "benches/select_code.spice"
MODEL_SIGMA    = 0.657e-3  # V, the model bench's hold noise estimate at tt
MODEL_SEED     = 1
HEALTHY_CYCLES = 1_000_000
RESET_CYCLES   = 3000


def default_code(path):
    """Select code from the bench's select pins: rselN tied to vdd is a one."""
    tied = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"rsel[0-2]", fields[0]):
            pins = set(fields[1:3])
            if len(fields) < 4 or not ({"vdd"} <= pins or {"0"} <= pins):
                raise DataError(f"{path}: select pin line unreadable: {line!r}")
            tied[int(fields[0][-1])] = "vdd" in pins
    if sorted(tied) != [0, 1, 2]:
        raise DataError(f"{path}: select pins {sorted(tied)} found, 0 to 2 needed")
    return sum(tied[bit] << bit for bit in tied)


def table_folder(code):
    """Folder and prefix of the model's table plusargs, from MAP_TABLE."""
    table = ROOT / MAP_TABLE
    if not table.is_file():
        raise DataError(f"map table {MAP_TABLE} missing")
    suffix = f"{code}.dat"
    if not table.name.endswith(suffix):
        raise DataError(f"map table {MAP_TABLE} is not the table of code {code}")
    return table.parent, table.name[:-len(suffix)]


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise DataError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/health/run"))
    folder.mkdir(parents=True, exist_ok=True)
    rtl = str(ROOT / "rtl/health_test.sv")

    try:
        code = default_code(ROOT / SELECT_FILE)
        map_dir, map_prefix = table_folder(code)
        model = ROOT / MODEL
        if not model.is_file():
            raise DataError(f"model {MODEL} missing")

        # Self-checking bench around the model
        run(["iverilog", "-g2012", "-o", "health_tb.vvp", str(ROOT / "tb/health_tb.sv"), rtl,
             str(model)], folder, "health_tb_compile.log")
        text = run(["vvp", "-n", "health_tb.vvp", f"+healthy_cycles={HEALTHY_CYCLES}",
                    f"+sel={code}", f"+map_dir={map_dir}", f"+map_prefix={map_prefix}",
                    f"+sigma={MODEL_SIGMA}", f"+seed={MODEL_SEED}"], folder, "health_tb.log")
        bench = bench_figures(text, HEALTHY_CYCLES)

        # Unknown outputs from reset on
        run(["iverilog", "-g2012", "-o", "health_reset_tb.vvp",
             str(ROOT / "tb/health_reset_tb.sv"), rtl], folder, "health_reset_tb_compile.log")
        text = run(["vvp", "-n", "health_reset_tb.vvp", f"+cycles={RESET_CYCLES}"], folder,
                   "health_reset_tb.log")
        reset = reset_figures(text)
    except (DataError, OSError) as error:
        sys.exit(f"health.py: {error}")

    for name in ("failures", "cases", "healthy_ones", "healthy_longest_run"):
        print(f"{name} = {bench[name]}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    main()
