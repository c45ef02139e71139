# ==============================================================================
# test_rules.py  LU.b and wide-metal spacing on drawn cases
# ==============================================================================

import math

import klayout.db as db
import pytest

from texalo import rules
from texalo.rules import LAYERS, OPTIONAL, LayoutError, main, measure


class Case:
    """One top cell drawn in um on a 1 nm grid."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.drawn = set()

    def box(self, layer, left, bottom, right, top):
        number, datatype = {**LAYERS, **OPTIONAL}[layer]
        index = self.layout.layer(number, datatype)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))
        self.drawn.add(layer)
        return self

    def tie(self, left, bottom, contact=True):
        self.box("Activ", left, bottom, left + 1, bottom + 1)
        self.box("pSD", left - 0.3, bottom - 0.3, left + 1.3, bottom + 1.3)
        if contact:
            self.box("Cont", left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)
        return self

    def write(self, folder, name="case.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path

    def results(self, folder):
        absent = [layer for layer in LAYERS if layer not in self.drawn]
        return {result.key: result for result in measure(self.write(folder), "top", absent)}


def lines(case, layer, width, gap, run, left=0.0, bottom=0.0):
    """Two lines of one width side by side over a parallel run."""
    case.box(layer, left, bottom, left + width, bottom + run)
    case.box(layer, left + width + gap, bottom, left + 2 * width + gap, bottom + run)
    return case


def only(results, key):
    """The named rule's result, with every other rule clean."""
    others = [result.key for result in results.values() if result.key != key and result.violations]
    assert others == []
    return results[key]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_latchup_reach_along_x(tmp_path, distance, violations):
    case = Case().tie(0, 0)
    case.box("Activ", distance - 1, 0, 1 + distance, 1)
    result = case.results(tmp_path)["lub"]
    assert result.violations == violations
    assert result.worst == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_latchup_reach_along_diagonal(tmp_path, distance, violations):
    offset = distance / math.sqrt(2)
    case = Case().tie(0, 0)
    case.box("Activ", offset, offset, 1 + offset, 1 + offset)
    result = case.results(tmp_path)["lub"]
    assert result.violations == violations
    assert result.worst == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("order", [(20.5, 21.0), (21.0, 20.5)])
def test_latchup_worst_of_two(tmp_path, order):
    case = Case().tie(0, 0)
    right, left = order
    case.box("Activ", right - 1, 0, 1 + right, 1)
    case.box("Activ", -left, 0, 1 - left, 1)
    result = case.results(tmp_path)["lub"]
    assert result.violations == 2
    assert result.worst == pytest.approx(21.0, abs=0.002)


def test_latchup_nplus_in_nwell_is_exempt(tmp_path):
    case = Case().tie(0, 0)
    case.box("Activ", 30, 0, 31, 1)
    case.box("NWell", 29, -1, 32, 2)
    result = case.results(tmp_path)["lub"]
    assert result.violations == 0
    assert result.worst is None


def test_latchup_tie_needs_contact(tmp_path):
    case = Case().tie(0, 0, contact=False)
    case.box("Cont", 40, 40, 40.16, 40.16)
    case.box("Activ", 5, 0, 6, 1)
    result = case.results(tmp_path)["lub"]
    assert result.violations == 1
    assert math.isinf(result.worst)


def test_latchup_p_plus_in_nwell_is_no_tie(tmp_path):
    case = Case().tie(0, 0)
    case.box("NWell", -2, -2, 3, 3)
    case.box("Activ", 5, 0, 6, 1)
    result = case.results(tmp_path)["lub"]
    assert result.violations == 1
    assert math.isinf(result.worst)


def test_latchup_nearest_of_two_ties(tmp_path):
    case = Case().tie(0, 0).tie(40, 0)
    case.box("Activ", 19, 0, 21, 1)
    result = case.results(tmp_path)["lub"]
    assert result.violations == 0
    assert result.worst == pytest.approx(19.5, abs=0.002)


def test_latchup_tie_in_placed_cell(tmp_path):
    case = Case()
    child = case.layout.create_cell("tap")
    for layer, box in (("Activ", (0, 0, 1, 1)), ("pSD", (-0.3, -0.3, 1.3, 1.3)),
                       ("Cont", (0.42, 0.42, 0.58, 0.58))):
        child.shapes(case.layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        case.drawn.add(layer)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 0))))
    case.box("Activ", 25, 0, 31, 1)
    result = case.results(tmp_path)["lub"]
    assert result.violations == 0
    assert result.worst == pytest.approx(20.0, abs=0.002)


# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, gap, violations):
    result = only(lines(Case(), "Metal1", 0.5, gap, 2.0).results(tmp_path), "m1e")
    assert result.violations == violations
    assert result.worst == (pytest.approx(gap) if violations else None)


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run, violations):
    result = only(lines(Case(), "Metal1", 0.5, 0.21, run).results(tmp_path), "m1e")
    assert result.violations == violations


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_metal1_width_limit(tmp_path, width, violations):
    result = only(lines(Case(), "Metal1", width, 0.21, 2.0).results(tmp_path), "m1e")
    assert result.violations == violations


def test_metal1_one_wide_line_is_enough(tmp_path):
    case = Case().box("Metal1", 0, 0, 0.5, 2).box("Metal1", 0.71, 0, 0.91, 2)
    assert only(case.results(tmp_path), "m1e").violations == 1


def test_metal1_notch_of_one_line(tmp_path):
    case = Case().box("Metal1", 0, 0, 0.5, 3).box("Metal1", 0.71, 0, 1.21, 3)
    case.box("Metal1", 0, 3, 1.21, 3.5)
    result = only(case.results(tmp_path), "m1e")
    assert result.violations == 1
    assert result.worst == pytest.approx(0.21)


@pytest.mark.parametrize("gap, violations", [(0.59, 1), (0.61, 0)])
def test_metal1_ten_micron_space(tmp_path, gap, violations):
    result = only(lines(Case(), "Metal1", 11.0, gap, 12.0).results(tmp_path), "m1f")
    assert result.violations == violations
    assert result.worst == (pytest.approx(gap) if violations else None)


def test_metal1_ten_micron_needs_long_run(tmp_path):
    result = only(lines(Case(), "Metal1", 11.0, 0.59, 9.0).results(tmp_path), "m1f")
    assert result.violations == 0


@pytest.mark.parametrize("order", [(0.20, 0.21), (0.21, 0.20)])
def test_metal1_worst_of_two(tmp_path, order):
    case = Case()
    lines(case, "Metal1", 0.5, order[0], 2.0)
    lines(case, "Metal1", 0.5, order[1], 2.0, left=5.0)
    result = only(case.results(tmp_path), "m1e")
    assert result.violations == 2
    assert result.worst == pytest.approx(0.20)


# ------------------------------------------------------------------------------
# Metal2 to Metal5
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_metaln_wide_space(tmp_path, number, gap, violations):
    case = lines(Case(), f"Metal{number}", 0.5, gap, 2.0)
    result = only(case.results(tmp_path), f"m{number}e")
    assert result.violations == violations
    assert result.worst == (pytest.approx(gap) if violations else None)


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.40, 1)])
def test_metaln_width_limit(tmp_path, width, violations):
    result = only(lines(Case(), "Metal3", width, 0.23, 2.0).results(tmp_path), "m3e")
    assert result.violations == violations


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, violations", [(0.59, 1), (0.61, 0)])
def test_metaln_ten_micron_space(tmp_path, number, gap, violations):
    case = lines(Case(), f"Metal{number}", 11.0, gap, 12.0)
    result = only(case.results(tmp_path), f"m{number}f")
    assert result.violations == violations


def test_metal_layers_are_apart(tmp_path):
    case = Case().box("Metal2", 0, 0, 0.5, 2).box("Metal3", 0.71, 0, 1.21, 2)
    assert all(result.violations == 0 for result in case.results(tmp_path).values())


# ------------------------------------------------------------------------------
# TopMetal2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, run, violations", [(4.9, 60.0, 1), (5.1, 60.0, 0), (4.9, 40.0, 0)])
def test_topmetal2_wide_space(tmp_path, gap, run, violations):
    result = only(lines(Case(), "TopMetal2", 6.0, gap, run).results(tmp_path), "tm2br")
    assert result.violations == violations
    assert result.worst == (pytest.approx(gap) if violations else None)


def test_topmetal2_inductor_is_exempt(tmp_path):
    case = lines(Case(), "TopMetal2", 6.0, 4.9, 60.0)
    case.box("IND", -1, -1, 18, 61)
    assert only(case.results(tmp_path), "tm2br").violations == 0


@pytest.mark.parametrize("order", [(4.0, 4.5), (4.5, 4.0)])
def test_topmetal2_worst_of_two(tmp_path, order):
    case = Case()
    lines(case, "TopMetal2", 6.0, order[0], 60.0)
    lines(case, "TopMetal2", 6.0, order[1], 60.0, left=40.0)
    result = only(case.results(tmp_path), "tm2br")
    assert result.violations == 2
    assert result.worst == pytest.approx(4.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def every_layer(case):
    """A clean cell with a shape on every layer the rules read."""
    case.tie(0, 0)
    case.box("Activ", 5, 0, 6, 1)
    case.box("NWell", 20, 20, 24, 24)
    for number, layer in enumerate(name for name in LAYERS if "Metal" in name):
        case.box(layer, 0, 10 + 10 * number, 2, 12 + 10 * number)
    return case


def test_command_line_clean(tmp_path, capsys):
    path = every_layer(Case()).write(tmp_path)
    assert main([str(path), "top"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["lub.violations"] == "0"
    assert printed["lub.worst_um"] == "5.000"
    for rule in rules.SPACING:
        assert printed[f"{rule.key}.violations"] == "0"
        assert printed[f"{rule.key}.worst_um"] == "none"


def test_command_line_violation(tmp_path, capsys):
    case = every_layer(Case())
    lines(case, "Metal4", 0.5, 0.23, 2.0, left=50.0)
    assert main([str(case.write(tmp_path)), "top"]) == 1
    printed = capsys.readouterr().out
    assert "m4e.violations = 1\n" in printed
    assert "m4e.worst_um = 0.230\n" in printed


def test_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds"), "top"]) == 2
    assert "no such file" in capsys.readouterr().err


def test_unreadable_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert main([str(path), "top"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_layer(tmp_path, capsys):
    path = Case().tie(0, 0).box("Activ", 5, 0, 6, 1).write(tmp_path)
    assert main([str(path), "top"]) == 2
    assert "missing layer NWell (31/0)" in capsys.readouterr().err
    with pytest.raises(LayoutError, match="missing layer"):
        measure(path, "top", absent=["NWell"])


def test_missing_top_cell(tmp_path, capsys):
    path = every_layer(Case()).write(tmp_path)
    assert main([str(path), "core"]) == 2
    assert "no cell named core" in capsys.readouterr().err


def test_absent_layer_declared(tmp_path, capsys):
    case = Case().tie(0, 0).box("Activ", 5, 0, 6, 1).box("Metal1", 0, 10, 2, 12)
    absent = ["NWell", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
    arguments = [str(case.write(tmp_path)), "top"]
    for layer in absent:
        arguments += ["--absent", layer]
    assert main(arguments) == 0
    assert f"absent = {' '.join(sorted(absent))}" in capsys.readouterr().out
