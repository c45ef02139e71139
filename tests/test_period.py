# ==============================================================================
# test_period.py  Smallest period finder and its command line
# ==============================================================================

import random

import numpy as np
import pytest

from texalo import records
from texalo.period import main, smallest_period
from texalo.records import DataError, write_wrdata

TOLERANCE = 1e-3
SEED      = 20240611


def repeat(pattern, count=100):
    return np.resize(np.array(pattern, dtype=float), count)


def tent_orbit(count, bits=1024):
    """Exact integer tent orbit x = k / 2**bits, turned into floats at the end."""
    full = 1 << bits
    k = random.Random(SEED).getrandbits(bits)
    orbit = []
    for _ in range(count):
        orbit.append(k / full)
        k = 2 * k if 2 * k < full else 2 * full - 2 * k
    return np.array(orbit)


# ------------------------------------------------------------------------------
# Period finder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, period", [
    ([0.6], 1),
    ([0.2, 0.7, 0.45], 3),
    ([0.3, 0.8, 0.3, 0.8], 2),
    ([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8], 8),
    ([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9], 0),
])
def test_known_periods(pattern, period):
    assert smallest_period(repeat(pattern), 8, tolerance=TOLERANCE) == period


def test_period_nine_found_with_larger_limit():
    pattern = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    assert smallest_period(repeat(pattern), 9, tolerance=TOLERANCE) == 9


def test_chaotic_orbit_is_aperiodic():
    orbit = tent_orbit(150)
    assert smallest_period(orbit[-100:], tolerance=TOLERANCE) == 0


@pytest.mark.parametrize("factor, period", [(0.999, 3), (1.001, 0)])
def test_tolerance_edge(factor, period):
    x = repeat([0.2, 0.7, 0.45])
    x[50] += factor * TOLERANCE
    assert smallest_period(x, tolerance=TOLERANCE) == period


@pytest.mark.parametrize("samples", [np.full(15, 0.5), np.append(np.full(99, 0.5), np.nan)])
def test_bad_window_refused(samples):
    with pytest.raises(DataError):
        smallest_period(samples, tolerance=TOLERANCE)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_hold_record(path, values, start=records.START, period=records.PERIOD):
    """Holds each sample flat for a fifth of a period around its instant."""
    centres = start + np.arange(len(values)) * period
    time = np.column_stack([centres - 0.1 * period, centres + 0.1 * period]).ravel()
    write_wrdata(path, ["time", records.HOLD_ONE],
                 [np.append(0.0, time), np.append(values[0], np.repeat(values, 2))])


def test_command_periodic(tmp_path, capsys):
    write_hold_record(tmp_path / "loop.txt", repeat([0.2, 0.7, 0.45], 150))
    assert main(["--record", str(tmp_path / "loop.txt")]) == 0
    assert capsys.readouterr().out == "aperiodic = 0\nperiod = 3\n"


def test_command_aperiodic(tmp_path, capsys):
    write_hold_record(tmp_path / "loop.txt", tent_orbit(150))
    assert main(["--record", str(tmp_path / "loop.txt")]) == 0
    assert capsys.readouterr().out == "aperiodic = 1\nperiod = 0\n"


def test_command_refuses_short_record(tmp_path, capsys):
    write_hold_record(tmp_path / "loop.txt", repeat([0.2, 0.7, 0.45], 120))
    assert main(["--record", str(tmp_path / "loop.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "outside the record" in captured.err
