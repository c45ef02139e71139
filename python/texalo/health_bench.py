# ==============================================================================
# health_bench.py  Result lines of the health-test benches
# ==============================================================================

import re

from texalo.records import DataError

BENCH_CASES = ("healthy_model", "stuck_zero", "stuck_one", "model_then_stuck_zero",
               "model_then_stuck_one", "apt_biased_one", "apt_biased_zero", "apt_at_cutoff",
               "apt_below_cutoff", "apt_first_minority", "alarm_sticky", "reset_clears")

BENCH_LINES = {
    "cutoffs": re.compile(r"health_tb: cutoffs rct (\d+) apt (\d+) window (\d+)"),
    "stream":  re.compile(r"health_tb: stream (\w+) samples (\d+) ones (\d+) longest_run (\d+)"),
    "case":    re.compile(r"health_tb: case (\w+) (pass|FAIL) (.+)"),
    "result":  re.compile(r"health_tb: result failures (\d+) cases (\d+)"),
}

RESET_LINES = {
    "unknown": re.compile(r"health_reset_tb: (unknown alarm|alarm) \S+ (at|during) .+"),
    "result":  re.compile(r"health_reset_tb: result unknown_outputs (\d+) samples (\d+)"),
}


def classify(text, patterns, bench):
    """(kind, match) for every non-empty line; any other line is an error."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        for kind, pattern in patterns.items():
            match = pattern.fullmatch(line.rstrip())
            if match:
                lines.append((kind, match))
                break
        else:
            raise DataError(f"{bench} output line {number} unreadable: {line!r}")
    if not lines:
        raise DataError(f"{bench} printed nothing")
    if lines[-1][0] != "result" or sum(kind == "result" for kind, _ in lines) != 1:
        raise DataError(f"{bench} output has no single closing result line")
    return lines


# ------------------------------------------------------------------------------
# Self-checking bench
# ------------------------------------------------------------------------------

def bench_figures(text, healthy_cycles):
    lines = classify(text, BENCH_LINES, "health_tb")
    failures, cases = (int(value) for value in lines[-1][1].groups())

    verdicts = {}
    for kind, match in lines:
        if kind == "case":
            name = match.group(1)
            if name in verdicts:
                raise DataError(f"health_tb case {name} reported twice")
            verdicts[name] = match.group(2) == "pass"
    if set(verdicts) != set(BENCH_CASES):
        missing = sorted(set(BENCH_CASES) - set(verdicts))
        extra = sorted(set(verdicts) - set(BENCH_CASES))
        raise DataError(f"health_tb cases differ from the list: missing {missing}, extra {extra}")
    if cases != len(verdicts) or failures != sum(not passed for passed in verdicts.values()):
        raise DataError(f"health_tb result line ({failures} failures of {cases}) disagrees "
                        f"with its case lines")

    streams = [match for kind, match in lines if kind == "stream"]
    if len(streams) != 1 or streams[0].group(1) != "healthy_model":
        raise DataError("health_tb printed no single healthy stream line")
    samples, ones, longest = (int(value) for value in streams[0].groups()[1:])
    if samples != healthy_cycles:
        raise DataError(f"health_tb ran {samples} healthy samples, {healthy_cycles} asked")
    if sum(kind == "cutoffs" for kind, _ in lines) != 1:
        raise DataError("health_tb printed no single cutoffs line")

    return {"failures": failures, "cases": cases, "healthy_samples": samples,
            "healthy_ones": ones, "healthy_longest_run": longest}


# ------------------------------------------------------------------------------
# Reset bench
# ------------------------------------------------------------------------------

def reset_figures(text):
    lines = classify(text, RESET_LINES, "health_reset_tb")
    unknown, samples = (int(value) for value in lines[-1][1].groups())
    reported = sum(kind == "unknown" for kind, _ in lines)
    if samples < 1:
        raise DataError("health_reset_tb looked at no output")
    if (unknown == 0) != (reported == 0):
        raise DataError(f"health_reset_tb counts {unknown} unknown outputs but lists {reported}")
    return {"unknown_outputs": unknown, "reset_samples": samples}
