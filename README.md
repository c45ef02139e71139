# Texalo

Texalo is a microwatt chaotic-map entropy source for IHP SG13G2 at 1.2 V. It delivers a raw random bit stream at 10 MS/s from two V-shaped map cells closed in a loop. Each cell is an M1 common-source stage with source resistor R1 and a load of M2, a PMOS in triode with its gate on vss, in series with the rhigh resistor R2. The specification's cell biases M2 at VB. Its gate is on vss instead, because with M2 at vb the falling branch could not settle on the drawn load (failure notes, section 15), and this departure stands open in `signoff/pending` (map_cell_m2_bias). M5, a mirror of about 7.7:1 fed from vb, caps M1's current, and a wide M3 source follower in parallel has its drain fed through an M4 PMOS limiter at vb, which caps the crossbar current near 3 uA. Each map output is held on a 25 fF cap_cmim capacitor through sg13_lv transmission gates driven by a non-overlapping two-phase generator. A StrongARM comparator slices hold1 against a replica of vref held in the same way, and a ladder of rhigh taps under a PMOS diode, with three select pins, sets vb.

On the drawn core the loop is chaotic at the tt and ff_hot corners with 0 bad bits, and every row of the specification is met at both except the stretch row min_entropy, whose lowest estimate gives 0.159 and 0.289 bit per bit. At typical transistors over the supply and temperature ranges the loop is chaotic with 0 bad bits at 1.2 V 0 C, at 1.08 V 85 C and at every 1.32 V point, and aperiodic at all seven points that are checked. At 1.08 V 27 C its orbit splits into one band and every bit is a one (300 bad bits, 211 mV). At 1.08 V 0 C the loop fails: after a supply ramp from 0 V every bit is the same value, and from its own start the loop bench stops at a cycle where the slicer has not decided. At 1.32 V 0 C one sample misses the DC map by 30.7 mV, so no exponent is given there. The rows function_range, lyapunov_range, spread_range and function_edges therefore stand pending (failure notes, section 21). The loop is not chaotic at ss_cold, because there the follower's drop exceeds the width of the falling branch, so every bit at ss_cold is the same value (a zero from the loop bench's start). The IP is therefore not signed off.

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

The latest sign-off verdict is SIGNOFF OPEN for both configurations (texalo and core), from the clean-clone CI runs on commits 19d8c90 and 84ded13 (`bash .ci/run` in a fresh clone beside a copy of the shared folder, HOME empty, the lock check passing), which gave the same figures except the loop bench's time. Only SIGNOFF PASS is signed off.

The table below follows the datasheet ("Texalo chaotic-map entropy source, SG13G2", section 4), and its figures come from that run. chaos_core is the netlist that Magic extracts from the drawn core, while the non-overlap generator and the ladder are schematics with estimated wire loads. signoff labels these rows "schematic", because not every block in them has a layout. Rows not met are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, bad bits of 300 | 0 | 0 | | | extracted | met |
| function, bad bits of 300 | 0 | 0 | 300 | 0 | extracted | open |
| lyapunov (nat/cycle) | 0.05 or more | 0.696 | -0.502 | 0.683 | extracted | open |
| spread of out_1 (mV) | 400 or more | 698 | 269 | 523 | extracted | open |
| aperiodic, share of 10 samples | 0.9 or more | 0.9 | | | extracted | met |
| startup_zero (mV) | 100 or more | 681 | 241 | 468 | extracted | met |
| startup_supply (mV) | 100 or more | 686 | 60 | 484 | extracted | open |
| bias_startup, ladder current (uA) | 1.0 or more | 2.01 | 1.22 | 3.65 | schematic | met |
| offset sigma, 30 samples (mV) | 15 or less | 8.6 | 7.4 | 10.0 | extracted | met |
| power (uW) | 30 or less | 16.8 | | | extracted | met |
| model_lyapunov (nat/cycle) | 0.1 or less | 0.026 | 0.963 | 0.048 | model, extracted | open |
| min_entropy, stretch (bit/bit) | 0.9 or more | 0.159 | 0 | 0.289 | model | printed |
| health_bench, failures | 0 | 0 | | | Icarus | met |
| health_reset, unknown outputs | 0 | 0 | | | Icarus | met |
| health_route, violations | 0 | 0 | | | stock flow | met |
| health_setup, slack (ns) | 0 or more | 43.47 | | | stock flow | met |
| health_hold, slack (ns) | 0 or more | 0.134 | | | stock flow | met |
| core_spread, core alone (mV) | 400 or more | 711 | 294 | 535 | extracted | open |

The following table gives the rows at typical transistors inside the supply and temperature ranges, from the same run. The first three are the specification's, the others the project's own (`signoff/texalo.toml`). "Fails" at 1.08 V 0 C means that after a supply ramp from 0 V every bit is the same value, while from its own start the loop bench stops on a slicer cycle left undecided; "stopped" marks the figure that the stopped bench does not give, and "refused" one where a sample misses the DC map by more than the exponent's 30 mV pair check.

| Row | Limit | 1.08 V 0 C | 1.08 V 85 C | 1.32 V 0 C | 1.32 V 85 C | 1.08 V 27 C | 1.32 V 27 C | 1.2 V 0 C | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_range, bad bits | 0 | fails | 0 | 0 | 0 | | | | open |
| lyapunov_range (nat/cycle) | 0.05 or more | stopped | 0.652 | refused | 0.737 | | | | open |
| spread_range (mV) | 400 or more | fails | 571 | 799 | 615 | | | | open |
| function_edges, bad bits | 0 | | | | | 300 | 0 | | open |
| function_cold, bad bits | 0 | | | | | | | 0 | met |
| aperiodic_ends, _edges, _cold | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met |

model_lyapunov at ss_cold is a regression of the triode-load cell (4765235). It was met there before (0.009), when model and loop both settled at one point, and now the loop stays on a 269 mV orbit while the model settles into a period of 2. min_entropy is the lowest of the estimates of NIST SP 800-90B, sections 6.3.1 to 6.3.6, on 100k noisy model bits, which is the collision estimate at tt and the compression estimate at ff_hot. The most-common-value estimate alone gives 0.985 and 0.553, because it sees only the bias. All four planted faults were caught in that run: limiter_gate_to_vdd by the map gate, r1_tenth_length by the model's own check (`make model-check`), apt_count_not_restarted by the health bench, and core_inputs_crossed by LVS.

The loop bench also prints its residual against the DC map, 10.8 mV rms at tt, 10.4 mV at ss_cold and 9.4 mV at ff_hot, against a budget of 10 mV, and the least time from the slicer's decision to ph2 rising, 0.15, 0.08 and 0.70 ns. At ss_cold the loop stays on a 269 mV orbit with hold1 below mid-supply. Of the ten mismatch samples at tt, one settles into a period of 5. The map's chaotic windows at tt lie between narrow periodic ones, and the two cells' mismatch moves them apart (failure notes, section 15).

The loop bench is a command bench that runs a `.dc` of map_cell on its own ladder at the default code, then 321 cycles of the whole circuit on one ngspice thread. Its transient took 250, 244 and 251 s at tt, ss_cold and ff_hot in the CI run on 84ded13 (ngspice's elapsed time, 380 to 394 thousand Newton iterations), and 736, 746 and 761 s with the same iterations in the run on 19d8c90, against a budget of 5 minutes. The budget is not met reliably, so it stays listed in `signoff/pending` (failure notes, section 20).

The map gate (`make gate`) judges the DC map of map_cell on its own ladder at every code at five points (the three corners, ff at 1.08 V 85 C and tt at 1.2 V 85 C), prints w, d and w - d with the verdict against the specification's limits beside its own, and runs a loaded step of the two-cell loop with the drawn core's wiring (`benches/core_loads.spice`) at each point. On 19d8c90 code 3 passes with its loaded step at four points (tt 0.572 nat/cycle, 726 mV, limiter 3.47 uA, step residual 6.8 mV rms), and both 5 mV shifts of the map pass at those four, but code 3 passes in only 8 of 10 mismatch samples at tt. It fails at ss_cold (w - d -0.076 V), where no code passes, and has no passing neighbour at tt. The attempts behind the cell, and the chaos map over process, supply and temperature (`make shmoo`, every ff point, ten of twelve tt points and five of twelve ss points pass), are in the failure notes, sections 15, 16 and 21. The DC transfer of map_cell at code 3 is plotted in `doc/map_code3.png` (`doc/plot_map.py`), the DC maps and the model's bifurcation over the code in `doc/map_codes.png` and `doc/bifurcation.png` (`make bifurcation`), and the chaos map in `doc/shmoo.png`.

The CI run on 84ded13 took 20 min 4 s of wall time and 7758 s (129 min) of CPU time on 8 cores.

## 3. Layout

chaos_core is drawn in Magic by `layout/chaos_core.tcl`, and `make layout` writes `build/layout/chaos_core.gds`. The map cells, the switches and the comparator are leaf blocks whose Metal4 risers meet one band of Metal5 tracks, with one net on each track, a supply or an empty track beside every hold and output track, and an empty track between hold2 and vb. Map II, S1, map I and S2 are placed left of the comparator's input axis, map II mirrored so that its input and output both face S1. S3 and the dummy map are mirror images of S2 and map I on its right, so hold1 and vref_held see the same switch, capacitor and map input. Each switch has its a side (the map output) at the outer end of its rows and its leftmost riser, with a vss track between its a and b tracks, so that an open switch couples 0.61 to 0.66 fF from the other map's output onto a floating hold node. Each 25 fF cap_cmim sits over its own switch, and the comparator is placed above the axis with its two halves and their routing mirrored about it. Every port and the probed nets hold1, hold2, out1, out2 and vref_held are labelled on Metal5.

![chaos_core layout](doc/chaos_core.png)

The drawing is made by `doc/plot_core.py` from the GDS after `make layout`. The script reads every width and length of the map cell from `build/netlist/map_cell.spice` when it runs, so a resized schematic needs only `make netlist layout`. The map cell's two rhigh resistors hang below its rows as combs of segments in series. `make core-loads` extracts the GDS, rewrites `benches/core_loads.spice` (the drawn core's wiring on the hold and output nodes, which the map gate's loaded step adds) and prints the couplings of each map's output to its own input and of hold2 to vb.

`signoff run signoff/core.toml` in the same CI run gives zero DRC errors, an LVS match, and the planted fault core_inputs_crossed caught by LVS. The core measures 59.9 x 75.6 um (4530 um2), and `make core-loads` on 19d8c90 finds 258.4 fF of extracted wiring capacitance in it. Each map output drives about 55 to 60 fF with its hold capacitor and the next map's input, and couples 0.12 and 0.21 fF to its own input (failure notes, section 15). Every NMOS sits in the substrate, so the core has no isolated p-well and no junction beyond what Magic extracts. The own rule script finds no LU.b or wide-metal spacing violation on the core's GDS (worst N+ distance to a substrate tie 10.3 um).

## 4. Model and health test

texalo_model (`model/texalo_model.sv`) iterates h2(n) = f_I(h1(n)) + e1(n) and h1(n+1) = f_II(h2(n)) + e2(n) on the same-corner DC table of map_cell at the default code. The hold noise e1 and e2 is a seeded Gaussian draw every cycle for the part above 1 MHz that `.noise` gives for a hold node, plus a slow first-order drift for each decade below it. These figures are estimates, because ngspice has no periodic noise analysis. The model bench (`benches/model.py`) runs the DC sweep, the noise decks and its own 300-cycle transistor loop at each corner, and the model for 100k cycles with noise off and on, and prints every min-entropy estimate of NIST SP 800-90B, sections 6.3.1 to 6.3.6, with their lowest. The model is described in "Texalo loop model".

health_test (`rtl/health_test.sv`) runs the repetition count and adaptive proportion tests of NIST SP 800-90B, section 4.4, at 2^-40 each, with a design min-entropy of 0.15 bit per bit (cutoffs 268 and 984 in a window of 1024), which `make design-entropy` takes from the lowest estimate at the model's worst chaotic corner. Its benches run in Icarus Verilog and compare the design with a reference of both tests on every sample, and `flow/run.sh` takes it through the PDK's stock OpenROAD flow at 10 MHz with the slow and fast corners and a 5% derate. It is described in "Texalo online health test".

## 5. Use

The project needs the `signoff` command, which is its sign-off. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys, OpenROAD with the stock flow scripts in `$FLOW_HOME`, python3 with numpy, pytest and KLayout's Python module, and the IHP SG13G2 PDK under `$PDK_ROOT`. The plot scripts in `doc/` also need matplotlib.

The main job runs the whole loop at typical and prints the exponent, the spread and the bits:

    make loop

The tests build the netlists and the drawn core, run the unit tests and the map gate, run `signoff run` on every configuration, and measure LU.b and the wide-metal spacing on the core's GDS:

    make test

`bash .ci/run` calls `make test`. Open items are listed in `signoff/pending`, which the test command prints. The map gate's failure passes `make` only while its row map_gate_corners stands in that file. Outside CI, `make crossings` runs the block benches at the crossings of the ranges, `make shmoo` maps the default code's DC gate over process, supply and temperature, `make bifurcation` draws the model's plots, `make model-cases` writes the tt tables that the model's unit tests read, `make design-entropy` rewrites the health test's design min-entropy (`model/design_entropy.txt`), and `make health` and `make health-flow` run the health test's benches alone.

## 6. Documents

The datasheet is "Texalo chaotic-map entropy source, SG13G2" (`doc/datasheet.rst`). The design failures met so far, with their causes and fixes, are in `doc/failure_notes.rst`. The design review findings and the run that covers each are in `doc/design_review.rst`. The block benches at the crossings of the ranges are kept in "Texalo crossings of the ranges" (`doc/crossings.rst`), the model in "Texalo loop model" (`doc/model.rst`), and the health test in "Texalo online health test" (`doc/health_test.rst`). LU.b and the wide-metal spacing rules are measured on a drawn cell by `make rules GDS=cell.gds TOP=cell`, which prints the violations and the worst figure of each rule and exits non-zero on any violation.
