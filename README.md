# Texalo

Texalo is a microwatt chaotic-map entropy source for IHP SG13G2 at 1.2 V. It delivers a raw random bit stream at 10 MS/s from two V-shaped map cells closed in a loop. Each cell is an M1 common-source stage with an M2 PMOS load at vb, in parallel with a wide M3 source follower whose drain is fed through an M4 PMOS limiter at the same vb, which caps the crossbar current near 3 uA. M1 carries a source resistor, so that its current stays within what M2 and M4 supply. Each map output is held on a 25 fF cap_cmim capacitor through sg13_lv transmission gates driven by a non-overlapping two-phase generator. A StrongARM comparator slices hold1 against a replica of vref held in the same way, and a diode-referenced rhigh ladder with three select pins sets vb.

## 1. Block diagram

```
                      vb  (vb_ladder, sel[2:0])
                       |                         |
  hold1  +----------+  |  out1          hold2  +----------+  out2
 ---+--->|  map I   |--+--o S1 o---+---------->|  map II  |--o S2 o---+
    |    +----------+     (ph1)    |           +----------+   (ph2)   |
    |                            C2 25 fF                             |
    +--- C1 25 fF ----------------------------------------------------+
    |
    +---> comparator inp
                 inn <--- vref_held (S3 on ph2, C3 25 fF, dummy map input) <--- vref
                 clk <--- strobe (nonoverlap)      out ---> bit
```

The following table lists the blocks.

| Block | Source | Ports |
|---|---|---|
| map_cell | xschem/map_cell.sch | vin vout vb vdd vss |
| tgate | xschem/tgate.sch | a b en enb vdd vss |
| comparator | xschem/comparator.sch | inp inn clk out vdd vss |
| nonoverlap | xschem/nonoverlap.sch | clk ph1 ph1b ph2 ph2b strobe vdd vss |
| vb_ladder | xschem/vb_ladder.sch | sel0 sel1 sel2 vb vdd vss |
| chaos_core | spice/chaos_core.spice, layout/chaos_core.tcl | ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss |
| texalo | spice/texalo.spice | clk sel0 sel1 sel2 vref bit vdd vss |
| health_test | rtl/health_test.sv | clk rst_n raw_bit alarm |
| texalo_model | model/texalo_model.sv | clk rst_n sel raw_bit |

The default select code is 3 (sel0 = 1, sel1 = 1, sel2 = 0). The benches take it from `benches/select_code.spice` alone.

## 2. Results

The table below follows the datasheet ("Texalo chaotic-map entropy source, SG13G2", section 4). Its figures come from the clean-clone CI run (`bash .ci/run`, HOME empty, on commit b977dba). In that run chaos_core is the netlist that Magic extracts from the drawn core, with the junctions of M3's isolated p-wells added by the benches, and the non-overlap generator and the ladder are schematics with estimated wire loads. signoff labels these rows "schematic", because not every block in them has a layout. Rows not met are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, bad bits of 300 | 0 | 300 | | | extracted | open |
| function, bad bits of 300 | 0 | 300 | 300 | 0 | extracted | open |
| lyapunov (nat/cycle) | 0.05 or more | 0.242 | -0.052 | 0.195 | extracted | open |
| spread of out_1 (mV) | 400 or more | 178 | 0.06 | 469 | extracted | open |
| aperiodic, share of 10 samples | 0.9 or more | 0 of 10 | | | extracted | open |
| startup_zero (mV) | 100 or more | 296 | 2.8 | 426 | extracted | open |
| startup_supply (mV) | 100 or more | 178 | 0.7 | 435 | extracted | open |
| bias_startup, ladder current (uA) | 1.0 or more | 1.70 | 1.13 | 2.27 | schematic | met |
| offset sigma, 30 samples (mV) | 15 or less | 10.2 | 9.5 | 10.8 | extracted | met |
| power (uW) | 30 or less | 11.8 | | | extracted | met |
| model_lyapunov (nat/cycle) | 0.1 or less | 0.432 | 0.009 | 0.645 | model, extracted | open |
| min_entropy, stretch (bit/bit) | 0.9 or more | 0.906 | 0 | 0.461 | model | printed |
| health_bench, failures | 0 | 0 | | | Icarus | met |
| health_reset, unknown outputs | 0 | 0 | | | Icarus | met |
| health_route, violations | 0 | 0 | | | stock flow | met |
| health_setup, slack (ns) | 0 or more | 43.03 | | | stock flow | met |
| health_hold, slack (ns) | 0 or more | 0.133 | | | stock flow | met |
| core_spread, core alone (mV) | 400 or more | 317 | 99 | 475 | extracted | open |

All four planted faults were caught in that run: limiter_gate_to_vdd by the map gate, r1_tenth_length by the model's own check (`make model-check`), apt_count_not_restarted by the health bench, and core_inputs_crossed by LVS.

On the extracted core, with the junctions, the loop settles into a two-point orbit at tt with every bit a one, and at ss_cold it settles at one point. At ff_hot it is chaotic and gives 0 bad bits with 74 ones. The junctions are sized to the drawn p-well (18 to 21 fF). Sized to the ring's outer box, as in the CI run on 2d1c341, they cost the loop its exponent at ff_hot (-0.290 nat/cycle, failure notes, section 13). The lyapunov row is defined on the DC map's slopes at the visited samples, so the two-point orbit at tt, which lies on steep parts of the map, still gives 0.242 nat/cycle there. Without the junctions, the drawn core's LVS schematic (no wire loads inside the core) gives 0 bad bits, 0.631 nat/cycle and 437 mV at tt, with a residual of 20.5 mV rms (`signoff sim signoff/texalo.toml loop --corner tt --schematic`, before the benches added the junctions). The cause and the checks that narrowed it down are in the failure notes, sections 12 to 14. At its steepest point the falling branch of map II cannot settle on the about 95 fF that each map output drives on the extracted core, and R1, which keeps M1's current within what M2 and the limiter supply, bounds its transconductance, so the output's capacitance would have to fall to about 50 fF (section 14). The loop bench of the CI run also gives a residual against the DC map of 58.4 mV rms at tt, 2.3 mV at ss_cold and 35.8 mV at ff_hot, and of the ten period samples at tt nine settle into a period of 2 and one into a period of 4.

The loop bench is a command bench that runs a `.dc` of map_cell on its own ladder at the default code, then 321 cycles of the whole circuit on one ngspice thread. `/usr/bin/time -f "%U user %S sys" signoff sim signoff/texalo.toml loop --corner C` gave 270 s of CPU time at tt, 251 s at ss_cold and 242 s at ff_hot on commit 2d1c341 (user plus system time), each run alone on an otherwise idle machine, against a budget of 5 minutes, once the ladder's select tree moved to single NMOS switches (failure notes, section 9). On commit b977dba, under the same conditions, two series gave 310, 303 and 326 s, then 337, 320 and 268 s. Their Newton iterations (384, 373 and 394 thousand) lie within 1.2 % of the earlier runs, so the bench's work did not change, but the CPU time per iteration on this machine varied by up to 35 % from run to run, and a short reference deck took 7.0 to 12.1 s. The budget is therefore not met reliably and stays listed in `signoff/pending`. The whole-circuit benches force time points every 0.2 ns across the slicer's reset. A longer step there can leave Newton at kilovolts on the slicer's output latch, where the PSP model returns NaN, and ngspice restarts every shorter step from that iterate until the run stops (failure notes, section 8).

The map gate (`make gate`) judges the DC map of map_cell on its own ladder at every code and corner, and ten mismatch samples of the default code at tt. Code 3 passes at tt (0.577 nat/cycle for the worst of 50 starts, 660 mV spread, 3.14 uA limiter peak) and at ff_hot, no code passes at ss_cold, and code 3 passes in 8 of 10 mismatch samples, against 3 of 10 before the ladder's select tree changed. The nominal cell did not move, so this is read as a different draw of the samples and not as a gain. The gate also prints the cell's input capacitance with its Miller term, 7 to 29 fF at tt against the 25 fF hold capacitor. Four families of sizings were tried for one code at every corner, and none keeps the loop chaotic at ss_cold (failure notes, section 10). The DC transfer of map_cell at code 3 is plotted in `doc/map_code3.png` (`doc/plot_map.py`), and the DC maps and the model's bifurcation over the code in `doc/map_codes.png` and `doc/bifurcation.png` (`make bifurcation`).

The CI run took 14 min 39 s of wall time and 4650 s (78 min) of CPU time on 8 cores.

## 3. Layout

chaos_core is drawn in Magic by `layout/chaos_core.tcl`, and `make layout` writes `build/layout/chaos_core.gds`. The map cells, the switches and the comparator are leaf blocks whose Metal4 risers meet one band of Metal5 tracks, with one net on each track, a supply or an empty track beside every hold and output track, and an empty track between hold2 and vb. Map II, S1, map I and S2 are placed left of the comparator's input axis, map II mirrored so that its input and output both face S1. S3 and the dummy map are mirror images of S2 and map I on its right, so hold1 and vref_held see the same switch, capacitor and map input. Each 25 fF cap_cmim sits over its own switch, and the comparator is placed above the axis with its two halves and their routing mirrored about it. Every port and the probed nets hold1, hold2, out1, out2 and vref_held are labelled on Metal5.

![chaos_core layout](doc/chaos_core.png)

The drawing is made by `doc/plot_core.py` from the GDS after `make layout`. The script reads every width and length of the map cell from `build/netlist/map_cell.spice` when it runs, so a resized schematic needs only `make netlist layout`. The map cell's two rhigh resistors hang below its rows as combs of segments in series. `make core-loads` extracts the GDS, rewrites `benches/core_loads.spice` (the drawn core's wiring on the hold and output nodes, which the map gate's loaded step adds) and prints the couplings of each map's output to its own input and of hold2 to vb.

`signoff run signoff/core.toml` in the same CI run gives zero DRC errors, an LVS match, and the planted fault core_inputs_crossed caught by LVS. The core measures 129.2 x 63.1 um (8156 um2) and carries 271 fF of extracted wiring capacitance. The own rule script finds no LU.b or wide-metal spacing violation on the core's GDS (worst N+ distance to a substrate tie 10.3 um). The isolated p-well's junction to its NWell ring (18 to 21 fF from vout to vdd, the kit's isolbox sized to the drawn p-well of 2.7 by 6.5 um) is not extracted, so every bench that simulates chaos_core adds it (`python/texalo/junctions.py`). Without it the loop was chaotic at tt on the schematic, and with it the loop is not (failure notes, section 13).

## 4. Model and health test

texalo_model (`model/texalo_model.sv`) iterates h2(n) = f_I(h1(n)) + e1(n) and h1(n+1) = f_II(h2(n)) + e2(n) on the same-corner DC table of map_cell at the default code, with seeded Gaussian noise of the sigma that `.noise` gives for a hold node. That sigma is an estimate, because ngspice has no periodic noise analysis. The model bench (`benches/model.py`) runs the DC sweep, the noise decks and its own 300-cycle transistor loop at each corner, and the model for 100k cycles with noise off and on. The model is described in "Texalo loop model".

health_test (`rtl/health_test.sv`) runs the repetition count and adaptive proportion tests of NIST SP 800-90B, section 4.4, at 2^-40 each, with a design min-entropy of 0.125 bit per bit (cutoffs 321 and 995 in a window of 1024). Its benches run in Icarus Verilog, and `flow/run.sh` takes it through the PDK's stock OpenROAD flow at 10 MHz with the slow and fast corners and a 5% derate. It is described in "Texalo online health test".

## 5. Use

The project needs the `signoff` command, which is its sign-off. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys, OpenROAD with the stock flow scripts in `$FLOW_HOME`, python3 with numpy, pytest and KLayout's Python module, and the IHP SG13G2 PDK under `$PDK_ROOT`. The plot scripts in `doc/` also need matplotlib.

The main job runs the whole loop at typical and prints the exponent, the spread and the bits:

    make loop

The tests build the netlists and the drawn core, run the unit tests and the map gate, run `signoff run` on every configuration, and measure LU.b and the wide-metal spacing on the core's GDS:

    make test

`bash .ci/run` calls `make test`. Open items are listed in `signoff/pending`, which the test command prints. The map gate's failure passes `make` only while its row map_gate_corners stands in that file. Outside CI, `make crossings` runs the block benches at the crossings of the ranges, `make bifurcation` draws the model's plots, `make model-cases` writes the tt tables that the health bench reads, and `make health` and `make health-flow` run the health test's benches alone.

## 6. Documents

The datasheet is "Texalo chaotic-map entropy source, SG13G2" (`doc/datasheet.rst`). The design failures met so far, with their causes and fixes, are in `doc/failure_notes.rst`. The design review findings and the run that covers each are in `doc/design_review.rst`. The block benches at the crossings of the ranges are kept in "Texalo crossings of the ranges" (`doc/crossings.rst`), the model in "Texalo loop model" (`doc/model.rst`), and the health test in "Texalo online health test" (`doc/health_test.rst`). LU.b and the wide-metal spacing rules are measured on a drawn cell by `make rules GDS=cell.gds TOP=cell`, which prints the violations and the worst figure of each rule and exits non-zero on any violation.
