# ==============================================================================
# test_lyapunov.py  Loop exponent estimator, pair check and command line
# ==============================================================================

import math
import os
import random
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import texalo
from texalo import records
from texalo.lyapunov import estimate, main, worst_bin
from texalo.maptable import MapTable
from texalo.records import DataError, write_wrdata

CYCLES    = 300
MARGIN    = 10
TOLERANCE = 1e-3
SEED      = 20240611
LN2       = math.log(2.0)


# ------------------------------------------------------------------------------
# Exact orbits
# ------------------------------------------------------------------------------

def tent(x, full):
    return 2 * x if 2 * x < full else 2 * full - 2 * x


def tent_twice(x, full):
    return tent(tent(x, full), full)


def inverted_tent(x, full):
    return full - tent(x, full)


def skew_tent(x, full):
    return 4 * x if 4 * x < full else (full - x) * Fraction(4, 3)


def orbit(map_one, map_two, cycles=CYCLES + MARGIN, steps_per_cycle=2, exact=True):
    """h1(0..cycles) and h2(0..cycles-1) of x = k / 2**bits, turned into floats at the end.

    Every tent step shifts one bit out of k, so bits must exceed the step count
    to keep the orbit off the fixed point at 0.
    """
    bits = cycles * steps_per_cycle + 64
    full = 1 << bits
    x = random.Random(SEED).getrandbits(bits)
    if not exact:
        x, full = x / full, 1.0
    h1, h2 = [], []
    for _ in range(cycles):
        h1.append(x)
        x = map_one(x, full)
        h2.append(x)
        x = map_two(x, full)
    h1.append(x)

    def to_float(values):
        return np.array([float(Fraction(value) / full) for value in values])

    return to_float(h1), to_float(h2)


def table(inputs, map_function):
    return MapTable(inputs, [float(map_function(Fraction(x), 1)) for x in inputs])


TENT = table([0.0, 0.5, 1.0], tent)


# ------------------------------------------------------------------------------
# Exponent
# ------------------------------------------------------------------------------

def test_tent_orbit_gives_ln2_a_step():
    h1, h2 = orbit(tent, tent)
    result = estimate(h1, h2, TENT, TENT, CYCLES, TOLERANCE)
    assert result.lyapunov == pytest.approx(2 * LN2, rel=0.02)
    assert result.lyapunov_map_one == pytest.approx(LN2, rel=0.02)
    assert result.lyapunov_map_two == pytest.approx(LN2, rel=0.02)
    assert result.residual_max_mv < 1e-9
    assert result.cycles == CYCLES
    assert np.std(h1) > 0.2 and np.min(h1[:CYCLES]) > 0.0


def test_skew_tent_known_exponent():
    skew = table([0.0, 0.25, 1.0], skew_tent)
    h1, h2 = orbit(skew_tent, skew_tent, exact=True)
    result = estimate(h1, h2, skew, skew, CYCLES, TOLERANCE)
    expected = 2 * (0.25 * math.log(4.0) + 0.75 * math.log(4.0 / 3.0))
    assert 0.0 < result.lyapunov_sem < 0.1
    assert abs(result.lyapunov - expected) < 4 * result.lyapunov_sem


def test_slope_four_map_gives_two_ln2_a_step():
    four = table([0.0, 0.25, 0.5, 0.75, 1.0], tent_twice)
    assert four.slope(0.1) == 4.0
    h1, h2 = orbit(tent_twice, tent_twice, steps_per_cycle=4)
    result = estimate(h1, h2, four, four, CYCLES, TOLERANCE)
    assert result.lyapunov == pytest.approx(4 * LN2, rel=0.02)
    assert result.lyapunov != pytest.approx(2 * LN2, rel=0.2)


def test_contracting_map_gives_negative_exponent():
    contract = MapTable([0.0, 0.5, 1.0], [0.375, 0.5, 0.625])
    h1, h2 = orbit(tent, lambda x, full: x / 4 + 0.375, exact=False)
    result = estimate(h1, h2, TENT, contract, CYCLES, TOLERANCE)
    assert result.lyapunov == pytest.approx(-LN2, rel=1e-9)
    assert result.lyapunov_map_two == pytest.approx(-2 * LN2, rel=1e-9)


def test_falling_map_uses_slope_magnitude():
    inverted = table([0.0, 0.5, 1.0], inverted_tent)
    h1, h2 = orbit(tent, inverted_tent)
    result = estimate(h1, h2, TENT, inverted, CYCLES, TOLERANCE)
    assert result.lyapunov == pytest.approx(2 * LN2, rel=0.02)


def test_flat_segment_refused():
    clipped = MapTable([0.0, 0.5, 1.0], [0.5, 0.5, 0.5])
    h1 = np.full(CYCLES + 1, 0.5)
    h2 = np.full(CYCLES, 0.5)
    with pytest.raises(DataError, match="flat"):
        estimate(h1, h2, clipped, clipped, CYCLES, TOLERANCE)


# ------------------------------------------------------------------------------
# Pair check and record shape
# ------------------------------------------------------------------------------

def test_swapped_pair_refused():
    h1, h2 = orbit(tent, tent)
    h1[50], h2[50] = h2[50], h1[50]
    with pytest.raises(DataError, match="pair check"):
        estimate(h1, h2, TENT, TENT, CYCLES, TOLERANCE)


def test_swapped_cycles_refused():
    h1, h2 = orbit(tent, tent)
    h1[[50, 51]] = h1[[51, 50]]
    h2[[50, 51]] = h2[[51, 50]]
    with pytest.raises(DataError, match="pair check"):
        estimate(h1, h2, TENT, TENT, CYCLES, TOLERANCE)


def test_swapped_holds_refused():
    # With two equal maps a hold swap is just the same orbit half a cycle later.
    inverted = table([0.0, 0.5, 1.0], inverted_tent)
    h1, h2 = orbit(tent, inverted_tent)
    assert estimate(h1, h2, TENT, inverted, CYCLES, TOLERANCE).residual_max_mv < 1e-9
    with pytest.raises(DataError, match="pair check"):
        estimate(np.append(h2, h1[-1]), h1[1:], TENT, inverted, CYCLES, TOLERANCE)


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_map_two_tolerance_edge(factor, passes):
    h1, h2 = orbit(tent, tent)
    h1[CYCLES] += factor * TOLERANCE
    if passes:
        result = estimate(h1, h2, TENT, TENT, CYCLES, TOLERANCE)
        assert result.residual_max_mv == pytest.approx(factor, rel=1e-6)
    else:
        with pytest.raises(DataError, match="map II residual"):
            estimate(h1, h2, TENT, TENT, CYCLES, TOLERANCE)


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_map_one_tolerance_edge(factor, passes):
    contract = MapTable([0.0, 0.5, 1.0], [0.375, 0.5, 0.625])
    h1, h2 = orbit(tent, lambda x, full: x / 4 + 0.375, exact=False)
    h2[100] -= factor * TOLERANCE
    if passes:
        result = estimate(h1, h2, TENT, contract, CYCLES, TOLERANCE)
        assert result.residual_max_mv == pytest.approx(factor, rel=1e-6)
    else:
        with pytest.raises(DataError, match="cycle 100: map I residual"):
            estimate(h1, h2, TENT, contract, CYCLES, TOLERANCE)


def test_short_record_refused():
    h1, h2 = orbit(tent, tent, cycles=CYCLES - 1)
    with pytest.raises(DataError, match="299 cycles, 300 asked"):
        estimate(h1, h2, TENT, TENT, CYCLES, TOLERANCE)


def test_unpaired_lengths_refused():
    h1, h2 = orbit(tent, tent)
    with pytest.raises(DataError, match="one sample more"):
        estimate(h1[:-1], h2, TENT, TENT, CYCLES, TOLERANCE)


def test_nan_sample_refused():
    h1, h2 = orbit(tent, tent)
    h2[7] = np.nan
    with pytest.raises(DataError, match="NaN"):
        estimate(h1, h2, TENT, TENT, CYCLES, TOLERANCE)


def test_sample_outside_table_refused():
    h1, h2 = orbit(tent, tent)
    h1[3] = 1.2
    with pytest.raises(DataError, match="outside the table"):
        estimate(h1, h2, TENT, TENT, CYCLES, 1.0)


# ------------------------------------------------------------------------------
# Residual figures
# ------------------------------------------------------------------------------

def test_map_offset_shows_in_residuals():
    offset = 0.4e-3
    shifted = MapTable([0.0, 0.5, 1.0], [offset, 1.0 + offset, offset])
    h1, h2 = orbit(tent, tent)
    result = estimate(h1, h2, TENT, shifted, CYCLES, TOLERANCE)
    assert result.residual_max_mv == pytest.approx(0.4, rel=1e-6)
    assert result.residual_rms_mv == pytest.approx(0.4 / math.sqrt(2.0), rel=1e-6)
    assert result.residual_bin_worst_mv == pytest.approx(0.4, rel=1e-6)


def test_worst_bin_skips_sparse_bins():
    inputs = np.append(np.linspace(0.0, 0.999, 100), 2.05)
    residuals = np.where((inputs >= 0.3) & (inputs < 0.4), 1e-3, 0.0)
    residuals[-1] = 5e-3
    assert worst_bin(inputs, residuals) == pytest.approx(1e-3)
    assert np.isnan(worst_bin(inputs[:4], residuals[:4]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_loop_record(path, h1, h2, start=records.START, period=records.PERIOD,
                      offset=records.OFFSET):
    """Holds each sample flat for a fifth of a period around its instant."""
    def plateaus(values, first):
        centres = first + np.arange(len(values)) * period
        time = np.column_stack([centres - 0.1 * period, centres + 0.1 * period]).ravel()
        return time, np.repeat(values, 2)

    time_one, value_one = plateaus(h1, start)
    time_two, value_two = plateaus(h2, start + offset)
    time = np.union1d(np.union1d(time_one, time_two), [0.0])
    write_wrdata(path, ["time", records.HOLD_ONE, records.HOLD_TWO],
                 [time, np.interp(time, time_one, value_one), np.interp(time, time_two, value_two)])


@pytest.fixture
def files(tmp_path):
    write_wrdata(tmp_path / "tent.txt", ["v-sweep", "v(out)"], [TENT.inputs, TENT.outputs])
    h1, h2 = orbit(tent, tent)
    write_loop_record(tmp_path / "loop.txt", h1, h2)
    write_loop_record(tmp_path / "short.txt", h1[:201], h2[:200])
    return tmp_path


def arguments(folder, record="loop.txt", *extra):
    return ["--map-one", str(folder / "tent.txt"), "--map-two", str(folder / "tent.txt"),
            "--record", str(folder / record), "--cycles", str(CYCLES), "--tolerance-mv", "1",
            *extra]


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_command_prints_figures(files, capsys):
    assert main(arguments(files)) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["lyapunov"]) == pytest.approx(2 * LN2, rel=0.02)
    assert float(printed["residual_max_mv"]) < 1e-3
    for name in ["lyapunov_sem", "residual_rms_mv", "residual_bin_worst_mv"]:
        assert name in printed


@pytest.mark.parametrize("record, extra, message", [
    ("short.txt", [], "outside the record"),
    ("loop.txt", ["--hold-one", "v(hold2)", "--hold-two", "v(hold1)"], "pair check"),
    ("loop.txt", ["--offset", "0"], "pair check"),
    ("absent.txt", [], "cannot read"),
])
def test_command_refuses(files, capsys, record, extra, message):
    assert main(arguments(files, record, *extra)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_command_refuses_cut_record(files, capsys):
    path = files / "loop.txt"
    path.write_text(path.read_text()[:-9])
    assert main(arguments(files)) != 0
    assert "cut short" in capsys.readouterr().err


def run_module(*command):
    environment = dict(os.environ, PYTHONPATH=str(Path(texalo.__file__).parents[1]))
    return subprocess.run([sys.executable, "-m", "texalo.lyapunov", *command],
                          capture_output=True, text=True, env=environment)


def test_module_entry_exit_codes(files):
    good = run_module(*arguments(files))
    assert good.returncode == 0
    assert "lyapunov = 1.38" in good.stdout
    refused = run_module(*arguments(files, "short.txt"))
    assert refused.returncode != 0
    assert "refused" in refused.stderr
