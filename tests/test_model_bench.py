# ==============================================================================
# test_model_bench.py  Model command bench exits on failed runs
# ==============================================================================

from pathlib import Path

import pytest

import benchrun
from benchrun import STOPPED, fake_ngspice

BENCH = Path(__file__).resolve().parent.parent / "benches/model.py"

ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}


def run_bench(tmp_path, simulator, drop=None):
    return benchrun.run_bench(BENCH, tmp_path, simulator, ENVIRONMENT, drop=drop)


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
