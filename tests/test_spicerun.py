# ==============================================================================
# test_spicerun.py  Deck templates and batch log checks
# ==============================================================================

import sys

import pytest

from texalo.records import DataError
from texalo.spicerun import failure, render, run_deck

CLEAN_LOG = """
Circuit: texalo loop testbench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: redefinition of .subckt tgate, ignored
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
No. of Data Rows : 80412
Total iterations = 240311
"""

STOPPED = ('doAnalyses: TRAN:  Timestep too small; time = 6.62e-06, timestep = 1.25e-21: '
           'trouble with node "xdut.xclock.hold"')


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

def test_render_fills_every_placeholder():
    text = ".include $SIGNOFF_HEADER\n.include $ROOT/benches/stimulus.spice\n$ROOT\n"
    assert render(text, {"ROOT": "/p", "SIGNOFF_HEADER": "/r/header.spice"}) == (
        ".include /r/header.spice\n.include /p/benches/stimulus.spice\n/p\n")


def test_render_leaves_lower_case_and_numbers():
    text = "alterparam difference = $&middle\n$1\n"
    assert render(text, {}) == text


def test_render_missing_value_refused():
    with pytest.raises(DataError, match=r"no value for \$SIGNOFF_NETLIST"):
        render(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n",
               {"SIGNOFF_HEADER": "/r/header.spice"})


# ------------------------------------------------------------------------------
# Batch logs
# ------------------------------------------------------------------------------

def test_clean_log_passes():
    assert failure(CLEAN_LOG) is None


@pytest.mark.parametrize("line", [
    STOPPED,
    "tran simulation(s) aborted",
    "Error: no such vector v(xdut.xcore.hold1)",
    " meas tran decision find v(bit) at=24n failed!",
    "Warning: singular matrix:  check node xdut.xcore.hold1",
    "Note: No convergence in DC sweep",
])
def test_failed_run_found(line):
    assert failure(CLEAN_LOG + line + "\n" + "Total iterations = 12\n") == line.strip()


def test_stop_named_before_abort():
    log = CLEAN_LOG + STOPPED + "\ntran simulation(s) aborted\n"
    assert failure(log) == STOPPED


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fake(tmp_path, script):
    """A stand-in simulator: python running script with the deck name as argument."""
    path = tmp_path / "fake.py"
    path.write_text(script)
    return (sys.executable, str(path))


def test_run_renders_deck_and_keeps_log(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include $ROOT/x.spice\n")
    folder = tmp_path / "run"
    folder.mkdir()
    simulator = fake(tmp_path, "import sys\nprint(open(sys.argv[1]).read())\n")
    log = run_deck(template, folder, {"ROOT": "/project"}, simulator)
    assert (folder / "deck.sp").read_text() == "title\n.include /project/x.spice\n"
    assert ".include /project/x.spice" in log.read_text()


def test_run_nonzero_exit_refused(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n")
    simulator = fake(tmp_path, "import sys\nsys.exit(3)\n")
    with pytest.raises(DataError, match="exited with 3"):
        run_deck(template, tmp_path, {}, simulator)


def test_run_stop_in_log_refused(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n")
    simulator = fake(tmp_path, f"print({STOPPED!r})\n")
    with pytest.raises(DataError, match="Timestep too small"):
        run_deck(template, tmp_path, {}, simulator)


def test_run_missing_template_refused(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        run_deck(tmp_path / "absent.sp", tmp_path, {}, fake(tmp_path, ""))


def test_run_missing_simulator_refused(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n")
    with pytest.raises(DataError, match="cannot start"):
        run_deck(template, tmp_path, {}, (str(tmp_path / "no_simulator"),))
