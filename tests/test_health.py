# ==============================================================================
# test_health.py  Health-test cutoffs and bench result lines
# ==============================================================================

import functools
import importlib.util
import json
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from texalo import health_cutoffs
from texalo.health_bench import BENCH_CASES, bench_figures, reset_figures
from texalo.health_cutoffs import binomial_tail, critical_count
from texalo.health_flow import corner_slacks, figures
from texalo.records import DataError

ROOT = Path(__file__).resolve().parent.parent


@functools.lru_cache(maxsize=None)
def cutoffs(entropy=health_cutoffs.DESIGN_MIN_ENTROPY):
    return health_cutoffs.cutoffs(entropy)


# ------------------------------------------------------------------------------
# Binomial tail and critical value
# ------------------------------------------------------------------------------

def test_tail_of_small_window_by_hand():
    # W = 4, p = 1/4: P(B >= 3) = 4 (1/4)^3 (3/4) + (1/4)^4 = 13/256
    assert binomial_tail(4, 0.25, 3) == Fraction(13, 256)
    assert binomial_tail(4, 0.25, 0) == 1
    assert binomial_tail(4, 0.25, 5) == 0
    assert binomial_tail(3, 0.5, 2) == Fraction(1, 2)


def test_tail_is_not_symmetric_in_p():
    # W = 5: P(B >= 4) = 5 p^4 q + p^5, so p = 0.75 and p = 0.25 differ
    high = binomial_tail(5, 0.75, 4)
    low = binomial_tail(5, 0.25, 4)
    assert high == Fraction(5 * 3 ** 4 + 3 ** 5, 4 ** 5)
    assert low == Fraction(5 * 3 + 1, 4 ** 5)
    assert high != low


def test_critical_count_by_hand():
    # W = 4, p = 1/4: tails from c = 2 are 67/256, 13/256, 1/256
    assert critical_count(4, 0.25, Fraction(13, 256)) == 3
    assert critical_count(4, 0.25, Fraction(12, 256)) == 4
    assert critical_count(4, 0.25, Fraction(1, 1024)) == 5


def test_tail_agrees_with_log_space_sum():
    window, likely, count = 1024, 2 ** -0.3, 915
    terms = [math.lgamma(window + 1) - math.lgamma(k + 1) - math.lgamma(window - k + 1)
             + k * math.log(likely) + (window - k) * math.log1p(-likely)
             for k in range(count, window + 1)]
    peak = max(terms)
    tail = math.exp(peak) * sum(math.exp(term - peak) for term in terms)
    assert float(binomial_tail(window, likely, count)) == pytest.approx(tail, rel=1e-9)


def test_probability_outside_range_fails():
    with pytest.raises(ValueError):
        binomial_tail(4, 1.5, 2)


# ------------------------------------------------------------------------------
# Cutoffs of the design
# ------------------------------------------------------------------------------

def test_full_entropy_cutoffs():
    result = cutoffs(1.0)
    assert result.rct_cutoff == 41
    assert result.apt_alpha <= 2 ** -40
    assert float(binomial_tail(1024, 0.5, result.apt_cutoff - 1)) > 2 ** -40


def test_design_cutoffs_bound_alpha():
    result = cutoffs()
    alpha = 2.0 ** -health_cutoffs.ALPHA_EXPONENT
    assert result.rct_cutoff == 1 + math.ceil(40 / health_cutoffs.DESIGN_MIN_ENTROPY)
    assert result.rct_alpha <= alpha
    assert result.apt_alpha <= alpha
    likely = 2.0 ** -health_cutoffs.DESIGN_MIN_ENTROPY
    assert float(binomial_tail(1024, likely, result.apt_cutoff - 1)) > alpha


def rtl_defaults():
    text = (ROOT / "rtl/health_test.sv").read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    return {name: int(value) for name, value in found.items()}


def test_rtl_defaults_match_generator():
    result = cutoffs()
    assert rtl_defaults() == {"RCT_CUTOFF": result.rct_cutoff,
                              "APT_CUTOFF": result.apt_cutoff,
                              "APT_WINDOW": health_cutoffs.APT_WINDOW}


def test_report_lists_cutoffs_and_mean_time():
    text = health_cutoffs.report(cutoffs())
    figures = dict(line.split(" = ") for line in text.splitlines())
    assert int(figures["rct_cutoff"]) == cutoffs().rct_cutoff
    assert float(figures["mean_time_h"]) > 0


# ------------------------------------------------------------------------------
# Bench result lines
# ------------------------------------------------------------------------------

CYCLES = 1000


def bench_text(failed=(), cycles=CYCLES, cases=BENCH_CASES):
    lines = ["health_tb: cutoffs rct 135 apt 915 window 1024",
             f"health_tb: stream healthy_model samples {cycles} ones 412 longest_run 9"]
    for name in cases:
        verdict = "FAIL" if name in failed else "pass"
        lines.append(f"health_tb: case {name} {verdict} alarm_at 0 expected 0")
    lines.append(f"health_tb: result failures {len(failed)} cases {len(cases)}")
    return "\n".join(lines) + "\n"


def test_good_bench_output():
    figures = bench_figures(bench_text(), CYCLES)
    assert figures["failures"] == 0
    assert figures["cases"] == len(BENCH_CASES)


def test_failed_case_is_counted():
    figures = bench_figures(bench_text(failed=("apt_below_cutoff",)), CYCLES)
    assert figures["failures"] == 1


@pytest.mark.parametrize("text, message", [
    ("", "printed nothing"),
    (bench_text().rsplit("health_tb: result", 1)[0], "no single closing result"),
    (bench_text(cases=BENCH_CASES[:-1]), "missing"),
    (bench_text(cycles=10), "healthy samples"),
    (bench_text().replace("cases 12", "cases 13"), "disagrees"),
    (bench_text().replace("failures 0", "failures 1"), "disagrees"),
    (bench_text().replace("case stuck_one pass", "case stuck_one passed"), "unreadable"),
    (bench_text().replace("result failures 0", "result failures zero"), "unreadable"),
    ("FATAL: texalo_model: cannot read map table\n" + bench_text(), "unreadable"),
    (bench_text() + "health_tb: result failures 0 cases 12\n", "no single closing result"),
])
def test_missing_or_garbled_bench_output_fails(text, message):
    with pytest.raises(DataError, match=message):
        bench_figures(text, CYCLES)


def test_good_reset_output():
    text = "health_reset_tb: result unknown_outputs 0 samples 3006\n"
    assert reset_figures(text)["unknown_outputs"] == 0
    text = ("health_reset_tb: unknown alarm x at 1000 ps\n"
            "health_reset_tb: result unknown_outputs 1 samples 3006\n")
    assert reset_figures(text)["unknown_outputs"] == 1


@pytest.mark.parametrize("text, message", [
    ("", "printed nothing"),
    ("health_reset_tb: unknown alarm x at 1000 ps\n", "no single closing result"),
    ("health_reset_tb: result unknown_outputs 0 samples 0\n", "no output"),
    ("health_reset_tb: result unknown_outputs none samples 3\n", "unreadable"),
    ("health_reset_tb: unknown alarm x at 1000 ps\n"
     "health_reset_tb: result unknown_outputs 0 samples 3006\n", "lists 1"),
])
def test_missing_or_garbled_reset_output_fails(text, message):
    with pytest.raises(DataError, match=message):
        reset_figures(text)


# ------------------------------------------------------------------------------
# Bench command
# ------------------------------------------------------------------------------

def load_bench():
    spec = importlib.util.spec_from_file_location("health_bench_command",
                                                  ROOT / "benches/health.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_tools(folder, bench, reset, status=0):
    """iverilog that writes its output file, and vvp that prints bench or reset text."""
    folder.mkdir()
    compiler = folder / "iverilog"
    compiler.write_text(f"#!{sys.executable}\nimport sys\n"
                        "open(sys.argv[sys.argv.index('-o') + 1], 'w').close()\n")
    simulator = folder / "vvp"
    simulator.write_text(f"#!{sys.executable}\nimport sys\n"
                         f"text = {reset!r} if 'reset' in sys.argv[2] else {bench!r}\n"
                         f"print(text, end='')\nsys.exit({status})\n")
    for tool in (compiler, simulator):
        tool.chmod(0o755)
    return folder


def run_command(tmp_path, monkeypatch, capsys, bench, reset, status=0, code=3):
    module = load_bench()
    table = tmp_path / "tables" / f"code{code}.dat"
    table.parent.mkdir()
    table.write_text("# rows 2\n0 0\n1 1\n")
    model = tmp_path / "texalo_model.sv"
    model.write_text("module texalo_model; endmodule\n")
    monkeypatch.setattr(module, "MAP_TABLE", str(table))
    monkeypatch.setattr(module, "MODEL", str(model))
    tools = fake_tools(tmp_path / "bin", bench, reset, status)
    monkeypatch.setenv("PATH", f"{tools}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    module.main()
    return capsys.readouterr().out


RESET_GOOD = "health_reset_tb: result unknown_outputs 0 samples 3006\n"


def test_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    module = load_bench()
    out = run_command(tmp_path, monkeypatch, capsys,
                      bench_text(cycles=module.HEALTHY_CYCLES), RESET_GOOD)
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert figures["failures"] == "0"
    assert figures["unknown_outputs"] == "0"


def test_command_fails_on_simulator_exit(tmp_path, monkeypatch, capsys):
    module = load_bench()
    with pytest.raises(SystemExit, match="vvp exited with 1"):
        run_command(tmp_path, monkeypatch, capsys, bench_text(cycles=module.HEALTHY_CYCLES),
                    RESET_GOOD, status=1)
    assert "failures" not in capsys.readouterr().out


def test_command_fails_on_garbled_reset_output(tmp_path, monkeypatch, capsys):
    module = load_bench()
    with pytest.raises(SystemExit, match="unreadable"):
        run_command(tmp_path, monkeypatch, capsys, bench_text(cycles=module.HEALTHY_CYCLES),
                    "health_reset_tb: result unknown_outputs ? samples 1\n")


def test_command_fails_on_table_of_other_code(tmp_path, monkeypatch, capsys):
    module = load_bench()
    with pytest.raises(SystemExit, match="not the table of code 3"):
        run_command(tmp_path, monkeypatch, capsys, bench_text(cycles=module.HEALTHY_CYCLES),
                    RESET_GOOD, code=4)


def test_default_code_from_select_pins():
    assert load_bench().default_code(ROOT / "benches/select_code.spice") == 3


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

CORNER_REPORT = """corner slow setup
Group                                    Slack
----------------------------------------------
asynchronous                           98.5048
clk                                    43.4398

corner slow hold
Group                                    Slack
----------------------------------------------
clk                                     0.4006

corner fast setup
Group                                    Slack
----------------------------------------------
asynchronous                           99.1450
clk                                    44.1175

corner fast hold
Group                                    Slack
----------------------------------------------
clk                                     0.1345
"""


def test_corner_report_gives_worst_group():
    slacks = corner_slacks(CORNER_REPORT)
    assert slacks["slow", "setup"] == pytest.approx(43.4398)
    assert slacks["fast", "hold"] == pytest.approx(0.1345)


@pytest.mark.parametrize("text, message", [
    ("", "needed"),
    (CORNER_REPORT.split("corner fast hold")[0], "needed"),
    (CORNER_REPORT.replace("0.1345", "0.13x5"), "unreadable"),
    (CORNER_REPORT.replace("clk                                     0.1345\n", ""),
     "no timed path"),
    (CORNER_REPORT + "corner slow setup\n", "repeated"),
])
def test_missing_or_garbled_corner_report_fails(text, message):
    with pytest.raises(DataError, match=message):
        corner_slacks(text)


def flow_tree(work, drc=0, hold_ws=0.1345, corner_report=CORNER_REPORT):
    tail = Path("ihp-sg13g2/health_test/base")
    for name in ("logs", "reports", "results"):
        (work / name / tail).mkdir(parents=True)
    (work / "results" / tail / "6_final.odb").write_text("")
    (work / "logs" / tail / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": drc,
         "detailedroute__antenna__violating__nets": 0}))
    (work / "reports" / tail / "5_route_drc.rpt").write_text(
        "violation type: Short\n" * drc)
    (work / "logs" / tail / "6_report.json").write_text(json.dumps(
        {"finish__flow__errors__count": 0, "finish__timing__setup__ws": 43.4398,
         "finish__timing__hold__ws": hold_ws, "finish__design__instance__count__stdcell": 167,
         "finish__design__die__area": 15340.1}))
    (work / "reports" / tail / "6_corner_slack.rpt").write_text(corner_report)
    return work


def test_flow_figures_take_worst_corner(tmp_path):
    values = figures(flow_tree(tmp_path))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(43.4398)
    assert values["hold_slack_ns"] == pytest.approx(0.1345)


def test_flow_route_violations_counted(tmp_path):
    assert figures(flow_tree(tmp_path, drc=3))["route_violations"] == 3


@pytest.mark.parametrize("remove, message", [
    ("logs/ihp-sg13g2/health_test/base/6_report.json", "missing"),
    ("logs/ihp-sg13g2/health_test/base/5_2_route.json", "missing"),
    ("reports/ihp-sg13g2/health_test/base/6_corner_slack.rpt", "missing"),
    ("reports/ihp-sg13g2/health_test/base/5_route_drc.rpt", "missing"),
    ("results/ihp-sg13g2/health_test/base/6_final.odb", "6_final.odb"),
])
def test_flow_missing_report_fails(tmp_path, remove, message):
    work = flow_tree(tmp_path)
    (work / remove).unlink()
    with pytest.raises(DataError, match=message):
        figures(work)


def test_flow_garbled_metrics_fail(tmp_path):
    work = flow_tree(tmp_path)
    (work / "logs/ihp-sg13g2/health_test/base/6_report.json").write_text("{ not json")
    with pytest.raises(DataError, match="unreadable"):
        figures(work)


def test_flow_corner_report_must_agree_with_metrics(tmp_path):
    with pytest.raises(DataError, match="differs"):
        figures(flow_tree(tmp_path, hold_ws=-0.2))
