# ==============================================================================
# benchrun.py  Command benches run on a stand-in ngspice
# ==============================================================================

import os
import subprocess
import sys

STOPPED = ('doAnalyses: TRAN:  Timestep too small; time = 6.62e-06, timestep = 1.25e-21: '
           'trouble with node "clk"')

CORE = """.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss
xc1 hold1 vss cap_cmim w=4.08u l=4.08u
xc2 hold2 vss cap_cmim w=4.08u l=4.08u
xc3 vref_held vss cap_cmim w=4.08u l=4.08u
xmap1 hold1 out1 vb vdd vss map_cell
xmap2 hold2 out2 vb vdd vss map_cell
xdummy vref_held dummy_out vss vss vss map_cell
xslicer hold1 vref_held strobe bit vdd vss comparator
.ends chaos_core
"""


def fake_ngspice(folder, body):
    """An ngspice on PATH that runs body, a python script, on the deck name."""
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    path.chmod(0o755)
    return folder


def run_bench(script, tmp_path, simulator, environment, arguments=(), netlist=CORE, drop=None):
    """script run as signoff runs a command bench, in tmp_path/run."""
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "cells.spice").write_text(netlist)
    env = dict(os.environ, PATH=f"{simulator}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), **environment)
    env.pop(drop, None)
    return subprocess.run([sys.executable, str(script), *arguments], env=env,
                          capture_output=True, text=True), run
