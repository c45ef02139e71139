# ==============================================================================
# spicerun.py  Deck templates and checked ngspice batch runs
# ==============================================================================

import re
import subprocess
from pathlib import Path

from texalo.records import DataError

PLACEHOLDER = re.compile(r"\$([A-Z][A-Z0-9_]*)")

# ngspice -b exits 0 after most of these, so the log is read as well
FAILURES = [
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"^\s*Error\b", re.MULTILINE),
    re.compile(r"\bfailed!"),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
]


def render(template, values):
    """Template text with every $NAME replaced; a name without a value is refused."""
    missing = sorted({name for name in PLACEHOLDER.findall(template) if name not in values})
    if missing:
        raise DataError(f"no value for {', '.join('$' + name for name in missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def failure(log):
    """First line of a batch log that shows a failed simulation, else None."""
    for pattern in FAILURES:
        match = pattern.search(log)
        if match:
            start = log.rfind("\n", 0, match.start()) + 1
            end = log.find("\n", match.end())
            return log[start:end if end >= 0 else None].strip()
    return None


def run_deck(template, folder, values, simulator=("ngspice", "-b"), env=None):
    """Render template into folder, run it there in batch mode and check its log."""
    template = Path(template)
    folder = Path(folder)
    try:
        text = template.read_text()
    except OSError as error:
        raise DataError(f"{template}: cannot read ({error})") from None
    deck = folder / template.name
    deck.write_text(render(text, values))
    log = deck.with_suffix(".log")
    try:
        run = subprocess.run([*simulator, deck.name], cwd=folder, capture_output=True,
                             text=True, env=env)
    except OSError as error:
        raise DataError(f"{deck}: cannot start {simulator[0]} ({error})") from None
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0:
        raise DataError(f"{deck}: {simulator[0]} exited with {run.returncode}, see {log}")
    line = failure(text)
    if line:
        raise DataError(f"{deck}: {line}, see {log}")
    return log
