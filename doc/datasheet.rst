.. ============================================================================
.. datasheet.rst  Datasheet of the Texalo entropy source
.. ============================================================================

===========================================
Texalo chaotic-map entropy source, SG13G2
===========================================

1. Design
=========

Texalo is a discrete-time chaotic entropy source for IHP SG13G2 at 1.2 V. Two
V-shaped map cells are closed in a loop through two sg13_lv transmission
gates and two 25 fF cap_cmim hold capacitors, so each clock period applies both
maps once. Each map cell is an M1 common-source stage with source resistor R1
and a load of M2, a PMOS in triode with its gate on vss, in series with the
rhigh resistor R2. The specification's cell biases M2 at VB. Its gate is on
vss instead, because with M2 at vb the falling branch could not settle on the
drawn load (failure notes, section 15), and the departure is listed as open.
M5, a mirror of about 7.7:1 fed from vb, caps M1's current. A wide M3
source follower in parallel has its drain fed through an M4 PMOS limiter at
vb, which caps the current that flows straight through M3 and M1 at high input
near 3 uA. A
StrongARM comparator slices hold1 against a replica of vref held in the same
way once per cycle, which gives the raw bit stream at 10 MS/s. A ladder of
rhigh taps under a PMOS diode, with three select pins, sets vb, and a
non-overlapping generator makes the two phases and the strobe from the host
clock. An online health test in SystemVerilog watches the raw bits.

The following diagram shows the loop.

::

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

The select code is 3 (sel0 = 1, sel1 = 1, sel2 = 0) in every figure below.

2. Pins
=======

The following table lists the pins of the top level (``spice/texalo.spice``).

====== ========= ===========================================================
Pin    Direction Function
====== ========= ===========================================================
clk    input     sample clock, 10 MHz
sel0   input     select bit 0 of the vb tap ladder
sel1   input     select bit 1
sel2   input     select bit 2
vref   input     slicer reference, mid-supply from the host
bit    output    raw bit, valid from about 2 ns after the strobe to the next
vdd    supply    1.2 V
vss    supply    ground
====== ========= ===========================================================

The health test (``rtl/health_test.sv``) has the pins clk, rst_n, raw_bit and
alarm, and is described in "Texalo online health test".

3. Operating conditions
=======================

The following table gives the conditions that every bench applies.

===================== =================================================
Condition             Value
===================== =================================================
Supply                1.08 to 1.32 V, 1.2 V typical
Temperature           0 to 85 C
Clock                 10 MHz, 0.1 ns edges, through 1 kOhm, 20 fF pin
vref                  vdd/2 through 1 kOhm, 100 fF
Select pins           tied through 1 kOhm, 20 fF each
bit load              5 fF (a flip-flop input)
===================== =================================================

The following table gives the sign-off corners.

======== ======= ====== ===== ========= ========
Corner   Process Supply Temp  Resistors MIM caps
======== ======= ====== ===== ========= ========
tt       tt      1.20 V 27 C  typical   typical
ss_cold  ss      1.08 V 0 C   wcs       wcs
ff_hot   ff      1.32 V 85 C  bcs       bcs
======== ======= ====== ===== ========= ========

4. Electrical characteristics
=============================

Every figure below comes from the clean-clone CI run (``bash .ci/run`` on
commit 19d8c90, ``signoff run`` on each configuration) unless its row names
another run. The source column says what was simulated. "Extracted" means that
chaos_core is the netlist Magic extracts from the drawn core (capacitance
only), while the non-overlap generator, the ladder and the map cell of the DC
sweep stay schematics with their estimated wire loads. signoff labels such a
row "schematic", because not every block of it has a layout. "Schematic" is
the schematic with estimated wire loads, and "model" is the real-number model
on the same-corner DC tables.

The following table gives the characteristics at the sign-off corners. A
figure in bold misses its limit.

=============================== ============ ========== ========== ========= =========
Characteristic                  Limit        tt         ss_cold    ff_hot    Source
=============================== ============ ========== ========== ========= =========
Bad bits of 300                 0            0          **300**    0         extracted
Ones of 300                                  156        0          101       extracted
Lyapunov exponent (nat/cycle)   0.05 or more 0.696      **-0.502** 0.683     extracted
Spread of out_1 (mV)            400 or more  698        **269**    523       extracted
Aperiodic share, 10 samples     0.9 or more  0.9                             extracted
Start-up spread from 0 V (mV)   100 or more  681        241        468       extracted
Start-up spread from vdd (mV)   100 or more  686        **60**     484       extracted
Ladder current at power-up (uA) 1.0 or more  2.01       1.22       3.65      schematic
Slicer offset sigma (mV)        15 or less   8.6        7.4        10.0      extracted
Supply power at 10 MS/s (uW)    30 or less   16.8                            extracted
Model less transistor exponent  0.1 or less  0.026      **0.963**  0.048     model
Model exponent, noise off                    0.670      -1.465     0.731     model
Min-entropy (bit/bit)           0.9, stretch **0.159**  **0**      **0.289** model
Most-common-value estimate                   0.985      0.988      0.553     model
Hold noise estimate (mV rms)                 0.688      0.607      0.710     schematic
Core spread, core alone (mV)    400 or more  711        **294**    535       extracted
=============================== ============ ========== ========== ========= =========

The offset row holds 30 mismatch samples at each corner, and the aperiodic
row 10 at tt, of which one settles into a period of 5. The model row compares
the noiseless model with the transistor loop, both from the same DC slopes.
The exponent is the mean of ln|slope| of the DC map at the samples that the
loop visits. At ss_cold the loop stays on a 269 mV orbit, which gives -0.502
nat/cycle from those slopes, while the model settles into a period of 2. The
min-entropy is the lowest of the estimates of NIST SP 800-90B, sections 6.3.1
to 6.3.6, on 100k noisy model bits, which is the collision estimate at tt and
the compression estimate at ff_hot. The most-common-value estimate, which sees
only the bias, is given beside it. The prediction estimates of sections 6.3.7
to 6.3.10 are not built.

The loop bench also prints its residual against the DC map, 10.8 mV rms at
tt, 10.4 mV at ss_cold and 9.4 mV at ff_hot, and the least time from the
slicer's decision to ph2 rising over the 300 cycles, 0.15, 0.08 and 0.70 ns.
At tt and ff_hot the extracted loop is chaotic with 0 bad bits. At ss_cold it
stays below mid-supply and every bit is the same value (a zero from the loop
bench's start). The periodic mismatch sample at tt comes from the narrow
periodic windows between the map's chaotic ones, which the two cells'
mismatch moves apart (failure notes, section 15).

The following table gives the loop at typical transistors inside the supply
and temperature ranges, from the same run (loop and period benches).
"Fails" at 1.08 V 0 C means that after a supply ramp from 0 V every bit is the
same value, while from its own start the loop bench stops on a slicer cycle
left undecided; "stopped" marks the figures that the stopped bench does not
give, and "refused" one where a sample misses the DC map by more than the
exponent's 30 mV pair check.

============== ========= ======== =========== ========= ==========
Supply, temp   Bad bits  Spread   Exponent    Residual  Aperiodic
                         (mV)     (nat/cycle) rms (mV)
============== ========= ======== =========== ========= ==========
1.08 V, 0 C    fails     fails    stopped     stopped   yes
1.08 V, 27 C   **300**   **211**  0.624       10.3      yes
1.08 V, 85 C   0         571      0.652       10.6      yes
1.20 V, 0 C    0         747      0.692       10.8      yes
1.32 V, 0 C    0         799      refused     11.6      yes
1.32 V, 27 C   0         742      0.718       10.6      yes
1.32 V, 85 C   0         615      0.737       10.5      yes
============== ========= ======== =========== ========= ==========

At 1.08 V 0 C the loop fails: after a supply ramp from 0 V every bit is the
same value. From the loop bench's own start the bench stops at cycle 38, on a
slicer cycle left undecided. At 1.08 V 27 C the orbit
splits into one band and every bit is a one. The causes and the attempts are
in the failure notes, section 21.

The hold noise is the rms over five inputs of the noise that ``.noise`` gives
at hold2 with map I driving it through S1, integrated from 100 Hz to 1 THz.
The model draws the part above 1 MHz fresh every cycle and turns each decade
below it into a slow first-order drift (0.198 mV of the 0.661 mV at tt).
ngspice has no periodic noise analysis, so this is an estimate, and kT/C of
25 fF alone is 0.41 mV at 27 C. The same bench checks that the PDK's rhigh
resistors make thermal noise in ``.noise``: their noise density squared is
1.000 times 4kTR at every corner.

5. DC map and select code
=========================

The DC transfer of map_cell on its own ladder at every code and corner is
shown below (``make bifurcation``, from the map gate's sweeps of the
schematic). At ss_cold the follower's drop (0.420 V at code 3) exceeds the
falling branch's width (0.344 V), so the orbit after the vertex reaches the
flat top and every code is periodic.

.. image:: map_codes.png

The bifurcation over the select code below comes from the real-number model,
noise off, 300 cycles after 1000, on the same tables. Code 3 is chaotic at tt
and ff_hot and every code is periodic at ss_cold.

.. image:: bifurcation.png

The map gate (``make gate`` on 19d8c90, in the CI run) iterates the DC map of map_cell on its
own ladder from 50 starts at each code and at five points, and runs a loaded
step of the two-cell loop with the drawn core's wiring at each. The following
table gives the default code and its neighbours, with the worst-start exponent
in nat/cycle, the spread and the rarer bit.

=============== ========================== ========================== ==========================
Point           Code 2                     Code 3                     Code 4
=============== ========================== ========================== ==========================
tt              0.116, 121 mV, 0, fails    0.572, 726 mV, 0.34,       0.610, 791 mV, 0.42,
                                           passes                     fails (limiter)
ss_cold         periodic, fails            periodic, fails            periodic, fails
ff_hot          0.340, 112 mV, 0, fails    0.646, 550 mV, 0.26,       0.439, 615 mV, 0.29,
                                           passes                     passes
ff 1.08 V 85 C  0.293, 107 mV, 0, fails    0.554, 515 mV, 0.31,       0.608, 572 mV, 0.29,
                                           passes                     passes
tt 1.2 V 85 C   0.247, 121 mV, 0, fails    0.505, 620 mV, 0.33,       0.649, 686 mV, 0.31,
                                           passes                     passes
=============== ========================== ========================== ==========================

Code 3's loaded step misses its DC map by 6.8, 4.2, 5.9 and 7.0 mV rms at
tt, ff_hot, ff 1.08 V 85 C and tt 1.2 V 85 C and passes there, with a supply
current of 12.42 uA at tt. Both 5 mV shifts of the map pass at those four
points, and code 3 passes in 8 of 10 fixed-seed mismatch samples at tt, one
fewer than the gate asks. The limiter peaks at 3.47 uA at tt. Code 4 at tt
meets the specification's limits but its limiter exceeds the gate's 3.6 uA.
The gate's conditions at ss_cold, its neighbour condition at tt and its
mismatch condition are not met (failure notes, sections 10, 15 and 21).

The chaos map below judges code 3 on the DC map at each process over supply
and temperature (``make shmoo`` on 19d8c90, gate verdict over the
specification's). Every ff point passes, ten of the twelve tt points pass
(1.08 V at 55 C is periodic, and 1.08 V at 85 C meets the specification's
limits only), and five of the twelve ss points pass (failure notes, sections
16 and 21).

.. image:: shmoo.png

6. Drawn core
=============

chaos_core (two map cells, three switches, three 25 fF cap_cmim, the
comparator and the reference replica) is drawn in Magic by
``layout/chaos_core.tcl``. Map II is mirrored so that its input and output
both face S1, S3 and the dummy map mirror S2 and map I about the comparator's
input axis, and the comparator's input pair and latch are placed ABBA between
dummies, with mirrored routing.

.. image:: chaos_core.png

The following table gives the checks of the drawn core from
``signoff run signoff/core.toml`` in the same run.

============================== ============ =====================================
Check                          Limit        Result
============================== ============ =====================================
DRC, the PDK's KLayout deck    no errors    0
LVS against the schematic      match        match
Planted fault (inputs crossed) caught       caught by LVS
Area                                        4530 um2 (59.9 x 75.6 um)
Extracted wiring capacitance                258.4 fF (``make core-loads``, 19d8c90)
LU.b and wide-metal spacing    no violation none, worst N+ to tie 10.3 um
============================== ============ =====================================

The LU.b and wide-metal spacing figures come from the project's own rule
script (``make rules``) on the core's GDS. Every NMOS sits in the substrate,
so the core has no isolated p-well. Each map output drives about 55 to 60 fF
with its hold capacitor and the next map's input, and couples 0.12 and
0.20 fF to its own input (failure notes, section 15). Each switch keeps its
map-output side at the outer end of its rows, with a vss track between its
two sides, so that an open switch couples 0.61 to 0.66 fF from the other
map's output onto a floating hold node (failure notes, section 21).

7. Health test
==============

health_test runs the repetition count test and the adaptive proportion test
of NIST SP 800-90B, section 4.4, on the raw bits, and its alarm is sticky until
reset. Each test has a false-alarm probability of 2^-40. The following table
gives its parameters, computed by ``python3 -m texalo.health_cutoffs``.

======================= ======= ==================================================
Parameter               Value   How it is computed
======================= ======= ==================================================
Design min-entropy H    0.15    lowest estimate at the worst chaotic corner
                                (collision, 0.163 at tt over 10^6 model bits,
                                ``make design-entropy`` on 19d8c90), rounded
                                down to a step of 0.05
Repetition cutoff       268     1 + ceil(40/H)
Proportion window       1024    the standard's window for binary samples
Proportion cutoff       984     smallest C with P(B >= C) <= 2^-40 for
                                B ~ Binomial(1024, 2^-H), summed exactly
======================= ======= ==================================================

For independent samples at H, the mean time between false alarms at 10 MS/s
is 355.3 h for the repetition test, 57,430 h for the proportion test and
353.1 h for both. The model's bits are not independent, but the lowest
estimate already counts their correlation. The false-alarm rate on the
model's own stream is not measured, and its longest run in 10^6 samples at tt
is 42, against the cutoff of 268. At ss_cold the source has no entropy and
the test raises its alarm, as it must.

The following table gives the health test's rows from the CI run above. The
health bench sweeps its own map table and runs the noise deck at tt, and
compares the design with a reference of both tests on every sample.

======================= ========= =================================================
Row                     Limit     Result
======================= ========= =================================================
Bench failures          0         0 of 18 cases, 10^6 model bits at tt raise no
                                  alarm (longest run 42)
Unknown outputs         0         0 after reset
Route violations        0         0, stock flow, 177 cells, 15,981 um2 die
Setup slack             0 or more 43.47 ns slow, 44.13 ns fast, 5% derate
Hold slack              0 or more 0.399 ns slow, 0.134 ns fast
======================= ========= =================================================

The design, its cases and the flow are described in "Texalo online health
test".

8. Power
========

The supply power of the whole circuit at 10 MS/s and tt is 16.8 uW on the
extracted core (power bench, mean over 40 cycles after 10), against the limit
of 30 uW. The map gate's loaded step gives a supply current of 12.42 uA at tt
for the two cells, the ladder and the slicer (``make gate`` on 19d8c90). The
map cells draw about a quarter more than before the change of failure notes,
section 21, which sped up their falling branch.

9. Open rows
============

The following rows are open. Each stands in ``signoff/pending`` with its
reason, and each was measured in the run above.

=============================== ===========================================================
Row or item                     Best figure and reason
=============================== ===========================================================
function                        300 bad bits at ss_cold, every bit the same value (a zero
                                from the loop bench's start); 0 at tt and ff_hot
lyapunov, spread                -0.502 nat/cycle and 269 mV at ss_cold; met at tt and
                                ff_hot
function_range                  the loop fails at tt 1.08 V 0 C, every bit the same value
                                after a supply ramp; 0 bad bits at the other three ends
lyapunov_range                  none at tt 1.08 V 0 C, where the loop fails, and refused
                                at tt 1.32 V 0 C (30.7 mV sample); 0.652 and 0.737 at the
                                85 C ends
spread_range                    the loop fails at tt 1.08 V 0 C, every bit the same value
                                after a supply ramp; 571 to 799 mV at the other three ends
function_edges                  300 bad bits at tt 1.08 V 27 C, every bit a one; 0 at
                                1.32 V 27 C
startup_supply                  60 mV at ss_cold; met at tt and ff_hot
model_lyapunov                  0.963 at ss_cold, where the model settles into a period of
                                2, a regression of the triode-load cell (0.009 before);
                                met at tt (0.026) and ff_hot (0.048)
core_spread                     294 mV at ss_cold; met at tt (711 mV) and ff_hot (535 mV)
map gate at every point         code 3 passes at four of five points, none at ss_cold, has
                                no neighbour at tt, and passes in 8 of 10 mismatch
                                samples at tt (section 5)
loop residual                   10.8 mV rms at tt against 10 mV
loop bench CPU time             736 to 761 s a corner in the CI run against 5 minutes, and
                                244 to 251 s with the same iterations in the CI run on
                                84ded13
model design check              passes at tt and ff_hot, periodic at ss_cold
min_entropy (stretch)           0.159 bit/bit at tt (collision), 0.289 at ff_hot
                                (compression) and 0 at ss_cold (0.985 and 0.553 from the
                                most common value alone)
=============================== ===========================================================

The rows at ss_cold share one cause. There the follower's drop exceeds the
falling branch's width, so the map has no chaotic orbit. A steeper branch
would widen it but cannot settle on the drawn load in a 45 ns phase, and a
narrower drop needs a wider M3 or its body at its source, which moves tt into
a periodic window (failure notes, sections 10, 15 and 16). The range rows at
typical transistors miss at 1.08 V, where the margin to the band split is
smallest, because the top of the orbit follows the supply while the map's
fixed point and vertex move about a quarter as much (failure notes, section
21). No row above has been declared out of reach.
