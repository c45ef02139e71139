# ==============================================================================
# test_modelcheck.py  Model check on tables with known behaviour
# ==============================================================================

import pytest

from texalo import modelcheck, modeltables
from texalo.maptable import MapTable
from texalo.model import table_path, write_table
from texalo.records import DataError

SKEW_TENT = ([0.1, 0.55, 1.1], [0.1, 1.1, 0.1])      # slopes 2.22 and -1.82
CONTRACTION = ([0.0, 0.6, 1.2], [0.45, 0.6, 0.75])    # slope 0.25, one fixed point


def planted(monkeypatch, points):
    def write_corner(root, corner, work, out, generator):
        inputs, outputs = points
        tables = []
        for code in range(8):
            write_table(table_path(out, code), inputs, outputs, "tests/test_modelcheck.py")
            tables.append(MapTable(inputs, outputs))
        return tables
    monkeypatch.setattr(modeltables, "write_corner", write_corner)


def test_chaotic_table_passes(monkeypatch, tmp_path, capsys):
    planted(monkeypatch, SKEW_TENT)
    assert modelcheck.main(["--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "period none" in out and "model check: chaotic" in out


def test_contracting_table_fails(monkeypatch, tmp_path, capsys):
    planted(monkeypatch, CONTRACTION)
    assert modelcheck.main(["--work", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "period 1" in out and "not chaotic" in out


def test_unknown_corner_cannot_run(tmp_path, capsys):
    assert modelcheck.main(["--work", str(tmp_path), "--corner", "nokit_corner"]) == 2
    assert "no corner" in capsys.readouterr().err


def test_failed_sweep_cannot_run(monkeypatch, tmp_path, capsys):
    def write_corner(*arguments):
        raise DataError("map_gate.sp: Timestep too small")
    monkeypatch.setattr(modeltables, "write_corner", write_corner)
    assert modelcheck.main(["--work", str(tmp_path)]) == 2
    assert "Timestep too small" in capsys.readouterr().err
