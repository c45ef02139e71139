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

The figures below come from the clean-clone CI run (`bash .ci/run`, HOME empty, on commit 277cddd) of `signoff run signoff/texalo.toml` on the schematic netlists with estimated wire loads, and of `signoff run signoff/core.toml` on the extracted core. Rows not met are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, bad bits of 300 | 0 | 0 | | | met |
| function, bad bits of 300 | 0 | 0 | 300 | 0 | open |
| lyapunov (nat/cycle) | 0.05 or more | 0.543 | -0.057 | 0.656 | open |
| spread of out_1 (mV) | 400 or more | 425 | 17 | 521 | open |
| aperiodic, share of 10 samples at tt | 0.9 or more | 0.9 | | | met |
| startup_zero (mV) | 100 or more | 410 | 31 | 515 | open |
| startup_supply (mV) | 100 or more | 182 | 33 | 108 | open |
| bias_startup, ladder current (uA) | 1.0 or more | 1.70 | 1.13 | 2.27 | met |
| offset sigma, 30 samples (mV) | 15 or less | 5.5 | 5.2 | 6.1 | met |
| power (uW) | 30 or less | 10.0 | | | met |
| core_spread, extracted core (mV) | 400 or more | 389 | 236 | 456 | open |
| model_lyapunov, min_entropy, health rows | | | | | not built |

The loop bench of the same run gives 68 ones in 300 bits at tt and 88 at ff_hot, a block standard error of 0.034 nat/cycle on the exponent at tt, a residual against its DC map of 26.1 mV rms at tt (83.6 mV at worst, 66.3 mV in the worst 100 mV bin) and 18.6 mV rms at ff_hot, and 1.09 ns (tt), 1.66 ns (ss_cold) and 1.35 ns (ff_hot) from the slicer's decision to ph2 rising. At ss_cold the loop settles at one point, so it gives no ones.

The loop bench is a command bench that runs a `.dc` of map_cell on its own ladder at the default code, then 321 cycles of the whole circuit on one ngspice thread. `/usr/bin/time -f "%U user %S sys" signoff sim signoff/texalo.toml loop --corner tt` gave 280 s of CPU time (246 s at ss_cold, 314 s at ff_hot), and 318 s at ff_hot after the breakpoint source below was added. The machine ran other jobs at a load average of 5 to 8 during these runs. The whole-circuit benches force time points every 0.2 ns across the slicer's reset, because a longer step there turned the solution NaN in some runs (failure notes, section 8).

The map gate (`make gate`) judges the DC map of map_cell on its own ladder at every code and corner, and ten mismatch samples of the default code at tt. Code 3 passes at tt (0.578 nat/cycle for the worst of 50 starts, 661 mV spread, 3.14 uA limiter peak) and at ff_hot, no code passes at ss_cold, and code 3 passes in 3 of 10 mismatch samples. The gate also prints the cell's input capacitance with its Miller term, 7 to 29 fF at tt against the 25 fF hold capacitor. Four families of sizings were tried for one code at every corner, and none keeps the loop chaotic at ss_cold (failure notes, section 10). The DC transfer of map_cell at code 3 is plotted in `doc/map_code3.png`, made by `doc/plot_map.py` from the map gate's sweeps.

The CI run took 12 min 42 s of wall time and 4766 s (79 min) of CPU time on 8 cores.

## 3. Layout

chaos_core is drawn in Magic by `layout/chaos_core.tcl`, and `make layout` writes `build/layout/chaos_core.gds`. The map cells, the switches and the comparator are leaf blocks whose Metal4 risers meet one band of Metal5 tracks, with one net on each track. Map II, S1, map I and S2 are placed left of the comparator's input axis. S3 and the dummy map are mirror images of S2 and map I on its right, so hold1 and vref_held see the same switch, capacitor and map input. Each 25 fF cap_cmim sits over its own switch, and the comparator is placed above the axis. Every port and the probed nets hold1, hold2, out1, out2 and vref_held are labelled on Metal5.

![chaos_core layout](doc/chaos_core.png)

The drawing is made by `doc/plot_core.py` from the GDS after `make layout`. The map cell's sizes and M3's body are set at the top of the script. A body at "source" places M3 in an isolated p-well over nBuLay, and "vss" leaves it on the substrate. Both pass DRC. With "vss", LVS was run against a copy of the schematic with M3's body at vss, and matched.

The figures below come from `signoff run signoff/core.toml` in the same CI run, on the extracted core.

| Check or row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC, kit's KLayout deck | no errors | 0 | | | met |
| LVS | match | 63 devices and 10 ports | | | met |
| core_spread (mV) | 400 or more | 389 | 236 | 456 | open |
| planted fault core_inputs_crossed | caught | by LVS | | | met |

The core measures 129.2 x 58.9 um (7614 um2) and carries 338 fF of extracted wiring capacitance. A separate run with `-j 2` took 196 s of CPU time and 127 s of wall time, and the CI run ends SIGNOFF OPEN with core_spread on the pending list. The own rule script finds no LU.b or wide-metal spacing violation on the core's GDS (worst N+ distance to a substrate tie 10.3 um). The isolated p-well's junction to its NWell ring (about 23 to 28 fF from vout to vdd) is not extracted.

## 4. Use

The project needs the `signoff` command, which is its sign-off. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45, xschem, Magic, python3 with numpy, pytest and KLayout's Python module, and the IHP SG13G2 PDK under `$PDK_ROOT`. The plot scripts in `doc/` also need matplotlib.

The main job runs the whole loop at typical and prints the exponent, the spread and the bits:

    make loop

The tests build the netlists and the drawn core, run the unit tests and the map gate, run `signoff run` on every configuration, and measure LU.b and the wide-metal spacing on the core's GDS:

    make test

`bash .ci/run` calls `make test`. Open items are listed in `signoff/pending`, which the test command prints. The map gate's failure passes `make` only while its row map_gate_corners stands in that file.

## 5. Documents

The design failures met so far, with their causes and fixes, are in `doc/failure_notes.rst`. The design review findings and the run that covers each are in `doc/design_review.rst`. The block benches at the crossings of the ranges, with their criteria and results, are kept in "Texalo crossings of the ranges" (`make crossings`). LU.b and the wide-metal spacing rules are measured on a drawn cell by `make rules GDS=cell.gds TOP=cell`, which prints the violations and the worst figure of each rule and exits non-zero on any violation.
