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
| chaos_core | spice/chaos_core.spice | ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss |
| texalo | spice/texalo.spice | clk sel0 sel1 sel2 vref bit vdd vss |

The default select code is 3 (sel0 = 1, sel1 = 1, sel2 = 0). The benches take it from `benches/select_code.spice` alone.

## 2. Results

The figures below come from single-bench runs (`signoff sim signoff/texalo.toml BENCH --corner CORNER`, with each row's samples) on the schematic netlists with estimated wire loads (no layout is extracted yet), run on this commit's sources. A full `signoff run` has not been made on them. Rows not met are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, bad bits of 300 | 0 | 0 | | | met |
| function, bad bits of 300 | 0 | 0 | 300 | 0 | open |
| lyapunov (nat/cycle) | 0.05 or more | 0.582 | -0.057 | 0.705 | open |
| spread of out_1 (mV) | 400 or more | 425 | 17 | 521 | open |
| aperiodic, share of 10 samples at tt | 0.9 or more | 6 of 7 run | | | open, 3 runs stopped |
| startup_zero (mV) | 100 or more | 415 | 31 | 509 | open |
| startup_supply (mV) | 100 or more | 194 | 33 | 459 | open |
| offset sigma, 30 samples (mV) | 15 or less | 5.5 | 5.2 | 6.1 | met |
| power (uW) | 30 or less | 10.0 | | | met |
| model_lyapunov, min_entropy, health rows | | | | | not built |

The loop bench at tt also gives a block standard error of 0.025 nat/cycle on the exponent, 72 ones in 300 bits, a residual against its DC map of 26.7 mV rms (83.6 mV at worst, 66.0 mV in the worst 100 mV bin), and 1.10 ns from the slicer's decision to ph2 rising. The residual is 17.6 mV rms at ff_hot and 0.6 mV rms at ss_cold, where the loop has settled, and the decision comes 1.33 ns (ff_hot) and 1.56 ns (ss_cold) before ph2 rises. The loop bench is a command bench that runs a `.dc` of map_cell on its own ladder at the default code, then 321 cycles of the whole circuit on one ngspice thread. `/usr/bin/time -f "%U user %S sys" signoff sim signoff/texalo.toml loop --corner tt` gave 280 s of CPU time (246 s at ss_cold, 314 s at ff_hot), measured while the machine ran other jobs at a load average of 6 to 7. The map gate (`make gate`) passes codes 3 and 4 at tt, where code 3 has an exponent of 0.578 nat/cycle for the worst of 50 starts, a 661 mV spread and a 3.14 uA limiter peak. No code passes at ss_cold, and codes 1, 3 and 5 pass at ff_hot (map gate in the clean-clone CI run). The DC transfer of map_cell at code 3 is plotted in `doc/map_code3.png`, made by `doc/plot_map.py` from the map gate's sweeps.

## 3. Layout

chaos_core is drawn in Magic by `layout/chaos_core.tcl`, and `make layout` writes `build/layout/chaos_core.gds`. The map cells, the switches and the comparator are leaf blocks whose Metal4 risers meet one band of Metal5 tracks, with one net on each track. Map II, S1, map I and S2 are placed left of the comparator's input axis. S3 and the dummy map are mirror images of S2 and map I on its right, so hold1 and vref_held see the same switch, capacitor and map input. Each 25 fF cap_cmim sits over its own switch, and the comparator is placed above the axis. Every port and the probed nets hold1, hold2, out1, out2 and vref_held are labelled on Metal5.

![chaos_core layout](doc/chaos_core.png)

The drawing is made by `doc/plot_core.py` from the GDS after `make layout`. The map cell's sizes and M3's body are set at the top of the script. A body at "source" places M3 in an isolated p-well over nBuLay, and "vss" leaves it on the substrate. Both pass DRC. With "vss", LVS was run against a copy of the schematic with M3's body at vss, and matched.

The figures below come from `signoff run -j 2 signoff/core.toml` on the extracted core, with the map cell of this commit.

| Check or row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC, kit's KLayout deck | no errors | 0 | | | met |
| LVS | match | 63 devices and 10 ports | | | met |
| core_spread (mV) | 400 or more | 389 | 236 | 485 | open |
| planted fault core_inputs_crossed | caught | by LVS | | | met |

The core measures 129.2 x 58.9 um (7614 um2) and carries 338 fF of extracted wiring capacitance. The run took 196 s of CPU time and 127 s of wall time on two cores, and ends SIGNOFF OPEN with core_spread on the pending list. The isolated p-well's junction to its NWell ring (about 23 to 28 fF from vout to vdd) is not extracted.

## 4. Use

The project needs the `signoff` command, which is its sign-off. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45, xschem, python3 with numpy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

The main job runs the whole loop at typical and prints the exponent, the spread and the bits:

    make loop

The tests build the netlists, run the unit tests and the map gate, and run `signoff run` on every configuration:

    make test

`bash .ci/run` calls `make test`. Open items are listed in `signoff/pending`, which the test command prints.

## 5. Documents

The design failures met so far, with their causes and fixes, are in `doc/failure_notes.rst`. The design review findings and the run that covers each are in `doc/design_review.rst`. The block benches at the crossings of the ranges, with their criteria and results, are kept in "Texalo crossings of the ranges" (`make crossings`). LU.b and the wide-metal spacing rules are measured on a drawn cell by `make rules GDS=cell.gds TOP=cell`, which prints the violations and the worst figure of each rule and exits non-zero on any violation.
