# ==============================================================================
# test_model_bench.py  Model command bench exits on failed runs
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches/model.py"

STOPPED = ('doAnalyses: TRAN:  Timestep too small; time = 6.62e-06, timestep = 1.25e-21: '
           'trouble with node "clk"')
ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}


def fake_ngspice(folder, body):
    """An ngspice on PATH that runs body, a python script, on the deck name."""
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    path.chmod(0o755)
    return folder


CORE = """.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
xc1 hold1 vss cap_cmim w=4.08u l=4.08u
xc2 hold2 vss cap_cmim w=4.08u l=4.08u
xc3 vref_held vss cap_cmim w=4.08u l=4.08u
.ends chaos_core
"""


def run_bench(tmp_path, simulator, drop=None):
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "cells.spice").write_text(CORE)
    env = dict(os.environ, PATH=f"{simulator}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), **ENVIRONMENT)
    env.pop(drop, None)
    return subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True,
                          text=True), run


def test_stopped_map_fails_before_any_other_run(tmp_path):
    result, run = run_bench(tmp_path, fake_ngspice(tmp_path / "bin", f"print({STOPPED!r})"))
    assert result.returncode != 0
    assert "loop_map.sp" in result.stderr and "Timestep too small" in result.stderr
    assert not (run / "model_noise.sp").exists() and not (run / "loop.sp").exists()


def test_missing_map_record_fails(tmp_path):
    result, run = run_bench(tmp_path, fake_ngspice(tmp_path / "bin", "print('done')"))
    assert result.returncode != 0
    assert "map.dat" in result.stderr
    assert not (run / "loop.sp").exists()


def test_missing_noise_lines_fail(tmp_path):
    body = ("if sys.argv[-1] == 'loop_map.sp':\n"
            "    open('map.dat', 'w').write(' v-sweep v(map_out)\\n 0 1.2\\n 0.6 0.6\\n 1.2 0.4\\n')\n"
            "print('done')")
    result, run = run_bench(tmp_path, fake_ngspice(tmp_path / "bin", body))
    assert result.returncode != 0
    assert "hold_noise 0.3" in result.stderr
    assert not (run / "loop.sp").exists()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD",
                                  "SIGNOFF_TEMP", "SIGNOFF_CORNER"])
def test_missing_environment_fails(tmp_path, name):
    result, _ = run_bench(tmp_path, fake_ngspice(tmp_path / "bin", "print('done')"), drop=name)
    assert result.returncode != 0
    assert name in result.stderr
