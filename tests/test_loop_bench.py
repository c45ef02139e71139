# ==============================================================================
# test_loop_bench.py  Loop command bench exits on failed simulations
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

import benchrun
from benchrun import STOPPED, fake_ngspice

BENCH = Path(__file__).resolve().parent.parent / "benches/loop.py"

ENVIRONMENT = {"SIGNOFF_VDD": "1.2"}


def run_bench(tmp_path, simulator, netlist=benchrun.CORE):
    return benchrun.run_bench(BENCH, tmp_path, simulator, ENVIRONMENT, netlist=netlist)


def test_stopped_map_fails_before_the_transient(tmp_path):
    simulator = fake_ngspice(tmp_path / "bin", f"print({STOPPED!r})")
    result, run = run_bench(tmp_path, simulator)
    assert result.returncode != 0
    assert "loop_map.sp" in result.stderr and "Timestep too small" in result.stderr
    assert not (run / "loop.sp").exists()


def test_stopped_transient_fails(tmp_path):
    body = (f"if sys.argv[-1] == 'loop.sp':\n    print({STOPPED!r})\n"
            "else:\n    print('No. of Data Rows : 1351')")
    result, run = run_bench(tmp_path, fake_ngspice(tmp_path / "bin", body))
    assert result.returncode != 0
    assert "loop.sp" in result.stderr and "Timestep too small" in result.stderr


def test_missing_records_fail(tmp_path):
    result, _ = run_bench(tmp_path, fake_ngspice(tmp_path / "bin", "print('done')"))
    assert result.returncode != 0
    assert "map.dat" in result.stderr


def test_core_without_slicer_fails_before_any_run(tmp_path):
    result, run = run_bench(tmp_path, fake_ngspice(tmp_path / "bin", "print('done')"),
                            netlist=benchrun.CORE.replace("xslicer hold1", "xcmp hold1"))
    assert result.returncode != 0
    assert "slicer latch nodes not found" in result.stderr
    assert not (run / "loop_map.sp").exists()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_missing_environment_fails(tmp_path, name):
    simulator = fake_ngspice(tmp_path / "bin", "print('done')")
    env = {key: value for key, value in os.environ.items() if key != name}
    env["PATH"] = f"{simulator}{os.pathsep}{os.environ['PATH']}"
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"),
                       ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n")):
        if key != name:
            env[key] = value
    result = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert name in result.stderr
