.. ============================================================================
.. crossings.rst  Block benches at the crossings of the ranges
.. ============================================================================

==============================
Texalo crossings of the ranges
==============================

The sign-off corners move process, supply, temperature and passives together.
A block can still fail where they are pulled apart, for example fast
transistors at the low supply, or slow transistors with fast passives. Each
block's shortest bench is therefore run at the crossings of the specification's
ranges, once and outside CI, on the schematic netlists with estimated wire
loads. The typical corner is run beside them as a reference.

1. Cases
========

The following table lists the cases. Passives are typical unless a column
names them.

============ ===== ========= ========== ====== ===========
Case         MOS   Resistors Capacitors Supply Temperature
============ ===== ========= ========== ====== ===========
tt           tt    typ       typ        1.20 V 27 C
ff_1v08_85c  ff    typ       typ        1.08 V 85 C
ss_1v32_85c  ss    typ       typ        1.32 V 85 C
ff_1v32_0c   ff    typ       typ        1.32 V 0 C
ss_bcs_27c   ss    bcs       bcs        1.20 V 27 C
ff_wcs_27c   ff    wcs       wcs        1.20 V 27 C
============ ===== ========= ========== ====== ===========

Every bench gets the map gate's corner header (the cornerMOSlv.lib,
cornerRES.lib and cornerCAP.lib sections, .temp and .param vdd) after its
title line. Each bench prints the supply it ran at, and a run whose supply
differs from its case fails.

2. Benches and criteria
=======================

The following table gives each block's bench and what the block must do there
to count as working. The limits are the map gate's own conditions, the
non-overlap gap budget, the switch's settling and pedestal budgets and the
bias_startup row.

========== ============================== ===================================================
Block      Bench                          Working when
========== ============================== ===================================================
gate       map gate, one corner           code 3 and code 2 or 4 pass the map gate
comparator benches/blocks/comparator.sp   all four decision times are measured, and the
                                          held bits read 1 after +30 mV and 0 after -30 mV
nonoverlap benches/blocks/nonoverlap.sp   both gaps are 0.5 ns or more and 3 ns or less
tgate      benches/blocks/tgate.sp        on-resistance is measured on every plateau, the
                                          steps through 20 kOhm and 150 kOhm settle within
                                          2 mV, and the pedestal is within 2 mV at 0.4, 0.6,
                                          0.8 and 1.0 V
bias       benches/blocks/bias_startup.sp ladder current at least 1 uA
========== ============================== ===================================================

The map gate judges every case with the same conditions as at the sign-off
corners (exponent of 0.3 nat/cycle, spread of 500 mV and the rarer bit at 20 %
for the worst of 50 starts, no periodic start), and applies the 3.6 uA limiter
cap in the tt case only. The mismatch samples of the gate run at tt and are not
part of the crossings.

The start-up bench ramps the supply from 0 V to the case supply in 1 us and
reads the ladder at 3 us, 2 us after the ramp ends. It sets no initial
condition, so the transient starts from the operating point at 0 V, which is
the zero state. The select pins hold code 3 through 1 kOhm from the ramping
supply, and vb drives M4 and M6 of two map cells and 5 fF of wire. The ladder
current is taken as the drain current of the diode-connected top device XMD,
which feeds the resistor string alone. The same deck is the bench of the
bias_startup row in the sign-off configuration, where it gives 2.01 uA at tt,
1.22 uA at ss_cold and 3.65 uA at ff_hot (clean-clone CI run on 4765235).

3. Results
==========

The table below was made by ``make crossings`` on the sources of 19d8c90, the
map cell resized for the ends of the ranges at typical (failure notes, section
21), with the ladder under a PMOS diode (2508 s of CPU time, 1540 s of wall
time, two simulations at once, one ngspice thread each, beside other runs).

========== =========== ====== ===================================================
Block      Case        Result Figures
========== =========== ====== ===================================================
gate       tt          fail   passing codes 3
gate       ff_1v08_85c fail   passing codes 4 5 6 7
gate       ss_1v32_85c pass   passing codes 2 3
gate       ff_1v32_0c  fail   passing codes 3 6 7
gate       ss_bcs_27c  fail   passing codes 2
gate       ff_wcs_27c  fail   passing codes 4 5 6 7
comparator tt          pass   decides in 0.38 ns, out 0.53 ns
comparator ff_1v08_85c pass   decides in 0.40 ns, out 0.53 ns
comparator ss_1v32_85c pass   decides in 0.40 ns, out 0.57 ns
comparator ff_1v32_0c  pass   decides in 0.26 ns, out 0.35 ns
comparator ss_bcs_27c  pass   decides in 0.49 ns, out 0.69 ns
comparator ff_wcs_27c  pass   decides in 0.31 ns, out 0.42 ns
nonoverlap tt          pass   gaps 0.99 and 2.04 ns
nonoverlap ff_1v08_85c pass   gaps 1.08 and 2.31 ns
nonoverlap ss_1v32_85c pass   gaps 1.16 and 2.43 ns
nonoverlap ff_1v32_0c  pass   gaps 0.71 and 1.51 ns
nonoverlap ss_bcs_27c  pass   gaps 1.21 and 2.42 ns
nonoverlap ff_wcs_27c  pass   gaps 0.84 and 1.78 ns
tgate      tt          pass   ron 13.9 kOhm, settles to 0.95 mV, pedestal 0.93 mV
tgate      ff_1v08_85c pass   ron 9.3 kOhm, settles to 0.89 mV, pedestal 0.97 mV
tgate      ss_1v32_85c pass   ron 12.1 kOhm, settles to 0.88 mV, pedestal 0.97 mV
tgate      ff_1v32_0c  pass   ron 5.6 kOhm, settles to 0.72 mV, pedestal 1.05 mV
tgate      ss_bcs_27c  pass   ron 32.4 kOhm, settles to 1.06 mV, pedestal 0.95 mV
tgate      ff_wcs_27c  pass   ron 7.5 kOhm, settles to 1.08 mV, pedestal 0.92 mV
bias       tt          pass   ladder 2.01 uA
bias       ff_1v08_85c pass   ladder 2.15 uA
bias       ss_1v32_85c pass   ladder 2.54 uA
bias       ff_1v32_0c  pass   ladder 2.27 uA
bias       ss_bcs_27c  pass   ladder 2.45 uA
bias       ff_wcs_27c  pass   ladder 1.74 uA
========== =========== ====== ===================================================

The comparator's decision time is the time from the strobe to the split of its
latch nodes, and "out" is the time to its output. The on-resistance is the
peak over the 0.35 to 1.05 V plateaus, and the settling figure is the residual
of the step through 150 kOhm.

The slicer must decide before ph2 rises. Its latch splits 0.26 to 0.49 ns
after the strobe in these cases for an input of 30 mV, while the non-overlap
bench of the same case puts ph2 1.27 to 2.08 ns after the strobe, so the
decision fits the gap everywhere. A smaller input takes longer, and in the
loop bench at tt 1.08 V 0 C one sample 6.0 mV above mid-supply stays
undecided when the strobe ends (failure notes, section 21).

The benches took 56 to 90 s (comparator), 85 to 123 s (nonoverlap), 180 to
256 s (tgate) and 3 to 5 s (bias) of CPU time per case in this run, beside
other simulations on the same machine.

4. Failures
===========

The map gate fails in five cases, tt included, and passes at ss_1v32_85c.
Every other block works in every case. At tt and ff_1v32_0c code 3 passes but
has no passing neighbour. The map gate's failure at the sign-off corners is
listed in the pending file, and its cause is given in the failure notes
(sections 15, 16 and 21).

The following table gives the map gate's figures for code 3 where it fails on
code 3 itself, each for the worst of 50 starts.

============ ============= ================ ====== =============== =========
Case         Passing codes Exponent, code 3 Spread Periodic starts Bit share
============ ============= ================ ====== =============== =========
ff_1v08_85c  4 5 6 7       0.323            118 mV 0               0.00
ss_bcs_27c   2             -0.932           291 mV 50              0.00
ff_wcs_27c   4 5 6 7       0.649            533 mV 0               0.18
============ ============= ================ ====== =============== =========

At ff_1v08_85c code 3 keeps a positive exponent, but the orbit stays in one
band, so hold1 shows one bit value only. It is the typical-passive twin of the
gate's own point ff 1.08 V 85 C, where code 3 passes with bcs resistors and
capacitors. At ss_bcs_27c the follower's drop exceeds the falling branch's
width, as at ss_cold. At ff_wcs_27c code 3 is chaotic and meets the
specification's limits, and misses only the gate's rarer-bit share of 20 %
(18 %). On the previous cell (4765235) the gate passed at ff_1v32_0c and
ff_wcs_27c and failed at ss_1v32_85c.

5. Rerunning
============

The map gate and the bias rows follow map_cell and vb_ladder, and can be
rerun alone at about a minute of CPU time:

::

    make crossings BLOCKS="gate bias"

CASES picks cases in the same way. Each run leaves its deck, corner header,
ngspice log and result.json in build/crossings/CASE/BLOCK/, and the runner
writes the table to build/crossings/table.rst and the failures and CPU times
to build/crossings/result.txt. The command exits non-zero when any block fails.
