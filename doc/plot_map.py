#!/usr/bin/env python3
# ==============================================================================
# plot_map.py  Map curves of the map gate at every corner
# ==============================================================================
# Generates doc/map_code3.png from the sweeps that `make gate` leaves in
# build/gate. Needs matplotlib, which only this generator imports; run it
# from the project's root after `make gate`.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from texalo.records import column_index, read_wrdata   # noqa: E402

CODE = 3


def main(gate=Path("build/gate"), out=Path("doc/map_code3.png")):
    figure, axes = plt.subplots(figsize=(4.5, 4), dpi=110)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = gate / corner / "gate.dat"
        names, data = read_wrdata(path)
        axes.plot(data[:, 0], data[:, column_index(path, names, f"v(out{CODE})")], label=corner)
    axes.plot([0, 1.35], [0, 1.35], color="grey", linewidth=0.7)
    axes.set_xlim(0, 1.35)
    axes.set_ylim(0, 1.35)
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("vout (V)")
    axes.set_title(f"map_cell DC transfer, code {CODE}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
