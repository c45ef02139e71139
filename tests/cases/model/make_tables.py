#!/usr/bin/env python3
# ==============================================================================
# make_tables.py  Writes the model test tables of this folder
# ==============================================================================

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent / "python"))

from texalo.model import write_table  # noqa: E402

GENERATOR = "tests/cases/model/make_tables.py"

# Slope-2 tent on 0.1 to 1.1 V. Its vertex and ends are not binary fractions,
# so the floating-point orbit does not collapse onto the fixed point at once.
write_table(HERE / "tent" / "code3.dat", [0.1, 0.6, 1.1], [0.1, 1.1, 0.1],
            f"{GENERATOR}, slope-2 tent")

# Slope-1.8 tent whose orbit stays within 0.38 to 1.1 V, far from the table ends
write_table(HERE / "tent_low" / "code3.dat", [0.0, 0.7, 1.4], [-0.16, 1.1, -0.16],
            f"{GENERATOR}, slope-1.8 tent")
