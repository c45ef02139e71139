# ==============================================================================
# test_pair_check.py  Loop and model benches refuse an unfollowed map
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from texalo.lyapunov import estimate
from texalo.maptable import MapTable
from texalo.records import DataError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CYCLES  = 300

# Slope 1.8 on both sides of a vertex at 0.6 V
CHAOS = MapTable([0.0, 0.6, 1.2], [1.18, 0.1, 1.18])


def bench_constant(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.PAIR_CHECK


def record_missing_map_by(miss):
    """A loop that follows CHAOS except for its last map II sample, off by miss volts."""
    h1, h2 = [0.3137], []
    for _ in range(CYCLES):
        h2.append(float(CHAOS.value(h1[-1])))
        h1.append(float(CHAOS.value(h2[-1])))
    h1, h2 = np.array(h1), np.array(h2)
    h1[CYCLES] += miss
    return h1, h2


@pytest.mark.parametrize("bench", ["loop", "model"])
def test_pair_check_is_thirty_millivolts(bench):
    assert bench_constant(bench) == pytest.approx(0.030)


@pytest.mark.parametrize("bench", ["loop", "model"])
def test_forty_millivolt_miss_refused(bench):
    h1, h2 = record_missing_map_by(0.040)
    with pytest.raises(DataError, match="pair check"):
        estimate(h1, h2, CHAOS, CHAOS, CYCLES, bench_constant(bench))


@pytest.mark.parametrize("miss", [0.020, -0.020])
def test_twenty_millivolt_miss_accepted(miss):
    h1, h2 = record_missing_map_by(miss)
    result = estimate(h1, h2, CHAOS, CHAOS, CYCLES, bench_constant("loop"))
    assert result.residual_max_mv == pytest.approx(20.0, abs=1e-6)
