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
and an M2 PMOS load at vb, in parallel with a wide M3 source follower whose
drain is fed through an M4 PMOS limiter at the same vb. The limiter caps the
current that flows straight through M3 and M1 at high input near 3 uA. A
StrongARM comparator slices hold1 against a replica of vref held in the same
way once per cycle, which gives the raw bit stream at 10 MS/s. A diode-
referenced rhigh tap ladder with three select pins sets vb, and a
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
commit b977dba, ``signoff run`` on each configuration) unless its row names
another run. The source column says what was simulated. "Extracted" means that
chaos_core is the netlist Magic extracts from the drawn core (capacitance
only) with the junctions of M3's isolated p-wells added by the benches, while the non-overlap generator, the ladder and the map cell of the DC
sweep stay schematics with their estimated wire loads. signoff labels such a
row "schematic", because not every block of it has a layout. "Schematic" is
the schematic with estimated wire loads, and "model" is the real-number model
on the same-corner DC tables.

The following table gives the characteristics at the sign-off corners. A
figure in bold misses its limit.

=============================== ============ ========== ========== ========= =========
Characteristic                  Limit        tt         ss_cold    ff_hot    Source
=============================== ============ ========== ========== ========= =========
Bad bits of 300                 0            **300**    **300**    0         extracted
Ones of 300                                  300        300        74        extracted
Lyapunov exponent (nat/cycle)   0.05 or more 0.242      **-0.052** 0.195     extracted
Spread of out_1 (mV)            400 or more  **178**    **0.06**   469       extracted
Aperiodic share, 10 samples     0.9 or more  **0.0**                         extracted
Start-up spread from 0 V (mV)   100 or more  296        **2.8**    426       extracted
Start-up spread from vdd (mV)   100 or more  178        **0.7**    435       extracted
Ladder current at power-up (uA) 1.0 or more  1.70       1.13       2.27      schematic
Slicer offset sigma (mV)        15 or less   10.2       9.5        10.8      extracted
Supply power at 10 MS/s (uW)    30 or less   11.8                            extracted
Model less transistor exponent  0.1 or less  **0.432**  0.009      **0.645** model
Model exponent, noise off                    0.675      -0.061     0.840     model
Min-entropy (bit/bit)           0.9, stretch 0.906      0          0.461     model
Hold noise estimate (mV rms)                 0.620      0.467      0.652     schematic
Core spread, core alone (mV)    400 or more  **317**    **99**     475       extracted
=============================== ============ ========== ========== ========= =========

The offset row holds 30 mismatch samples at each corner, and the aperiodic
row 10 at tt, of which nine settle into a period of 2 and one into a period
of 4. The model row
compares the noiseless model with the transistor loop, both from the same DC
slopes. The exponent is the mean of ln|slope| of the DC map at the samples
that the loop visits, so the two-point orbit at tt, which lies on steep parts
of the map, meets the row although the loop is periodic. The bad bits, the
spread and the aperiodic row show the orbit.

The loop bench also prints its residual against the DC map, 58.4 mV rms at tt,
2.3 mV at ss_cold and 35.8 mV at ff_hot, and the time from the slicer's
decision to ph2 rising, 0.97, 1.31 and 0.72 ns. At ss_cold the loop settles at
one point, so all 300 bits are ones and count as bad. At tt the extracted loop
settles into a two-point orbit with hold1 above mid-supply (failure notes,
sections 12 and 14). At ff_hot the extracted loop is chaotic, with 0 bad
bits. The junctions of M3's isolated p-wells are now sized to the drawn
p-well. Sized to the ring's outer box, as in the CI run on 2d1c341, they cost
the loop its exponent at ff_hot (-0.290 nat/cycle, failure notes, section
13). Without any junction the drawn core's LVS schematic, with no wire loads
inside the core, gave 0 bad bits, 0.631 nat/cycle, 437 mV and a residual of
20.5 mV rms at tt (``signoff sim signoff/texalo.toml loop --corner tt
--schematic``).

The hold noise is the rms over five inputs of the noise that ``.noise`` gives
at hold2 with map I driving it through S1, integrated from 100 Hz to 1 THz.
ngspice has no periodic noise analysis, so this is an estimate, and kT/C of
25 fF alone is 0.41 mV at 27 C. The same bench checks that the PDK's rhigh
resistors make thermal noise in ``.noise``: their noise density squared is
1.000 times 4kTR at every corner.

5. DC map and select code
=========================

The DC transfer of map_cell on its own ladder at every code and corner is
shown below (``make bifurcation``, from the map gate's sweeps of the
schematic). At ss_cold the vertex output lies below M1's turn-on and every
code has a stable fixed point.

.. image:: map_codes.png

The bifurcation over the select code below comes from the real-number model,
noise off, 300 cycles after 1000, on the same tables. Code 3 is chaotic at tt
and ff_hot and settles at every code at ss_cold.

.. image:: bifurcation.png

The map gate (``make gate``) iterates the DC map of map_cell on its own
ladder from 50 starts at each code and corner. The following table gives its
verdict for the default code and its neighbours, from the clean-clone CI run.

======== =============================== ================================ ===============================
Corner   Code 2                          Code 3                           Code 4
======== =============================== ================================ ===============================
tt       0.453 nat/cycle, 670 mV, rarer  0.577 nat/cycle, 660 mV, rarer   0.429 nat/cycle, 650 mV, rarer
         bit 0.08, fails                 bit 0.27, limiter 3.14 uA,       bit 0.14, fails
                                         passes
ss_cold  periodic, fails                 periodic, fails                  periodic, fails
ff_hot   0.412 nat/cycle, 535 mV, passes 0.782 nat/cycle, 528 mV, passes  periodic, fails
======== =============================== ================================ ===============================

Code 3 passes in 8 of 10 fixed-seed mismatch samples at tt, against 3 of 10
in the run before the ladder's select tree changed. The nominal cell moved by
less than 1 mV at its vertex, so the change is read as a different draw of
the ten samples and not as a gain of the design. The gate's conditions at ss_cold, its neighbour condition at tt and its mismatch
condition are not met, and four families of cell and bias sizings did not meet
them (failure notes, section 10).

6. Drawn core
=============

chaos_core (two map cells, three switches, three 25 fF cap_cmim, the
comparator and the reference replica) is drawn in Magic by
``layout/chaos_core.tcl``. The two map cells sit side by side in one
orientation, S3 and the dummy map mirror S2 and map I about the comparator's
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
Area                                        8156 um2 (129.2 x 63.1 um)
Extracted wiring capacitance                271 fF
LU.b and wide-metal spacing    no violation none, worst N+ to tie 10.3 um
============================== ============ =====================================

The LU.b and wide-metal spacing figures come from the project's own rule
script (``make rules``) on the core's GDS. The isolated p-well of each map
cell's M3 forms a junction of 18 to 21 fF from vout to vdd (the kit's
isolbox, sized to the drawn p-well of 2.7 by 6.5 um), which the extraction
does not carry, so every bench that simulates chaos_core adds it to the
core's netlist. It costs the loop its chaos at tt on the schematic (failure
notes, section 13).

7. Health test
==============

health_test runs the repetition count test and the adaptive proportion test
of NIST SP 800-90B, section 4.4, on the raw bits, and its alarm is sticky until
reset. Each test has a false-alarm probability of 2^-40. The following table
gives its parameters, computed by ``python3 -m texalo.health_cutoffs``.

======================= ======= ==================================================
Parameter               Value   How it is computed
======================= ======= ==================================================
Design min-entropy H    0.125   below the model's most-common-value estimate at
                                every working corner (0.906 at tt, 0.461 at
                                ff_hot), lowered for the correlated runs below
Repetition cutoff       321     1 + ceil(40/H)
Proportion window       1024    the standard's window for binary samples
Proportion cutoff       995     smallest C with P(B >= C) <= 2^-40 for
                                B ~ Binomial(1024, 2^-H), summed exactly
======================= ======= ==================================================

For independent samples at H, the mean time between false alarms at 10 MS/s
is 401 h for the repetition test, 81,390 h for the proportion test and 399 h
for both. The model's bits are not independent. In 2 x 10^6 model cycles at
tt the longest run is 127 bits, against about 21 for independent bits with the
same share of ones, and the run-length tail falls by about 0.91 a bit, which
needs a repetition cutoff of about 270 to 320 for 2^-40. This extrapolation
is an estimate, and the false-alarm rate of the test on the model's stream is
not measured. At ss_cold the source has no entropy and the test raises its
alarm, as it must.

The following table gives the health test's rows from the same run.

======================= ========= =================================================
Row                     Limit     Result
======================= ========= =================================================
Bench failures          0         0 of 12 cases, 10^6 model bits at tt raise no
                                  alarm (longest run 120)
Unknown outputs         0         0 after reset
Route violations        0         0, stock flow, 164 cells, 15,592 um2 die
Setup slack             0 or more 43.03 ns slow, 43.94 ns fast, 5% derate
Hold slack              0 or more 0.394 ns slow, 0.133 ns fast
======================= ========= =================================================

The design, its cases and the flow are described in "Texalo online health
test".

8. Power
========

The supply power of the whole circuit at 10 MS/s and tt is 11.8 uW on the
extracted core (power bench, mean over 40 cycles after 10), against the limit
of 30 uW. The schematic with estimated loads gave 10.0 uW (clean-clone CI run
on 277cddd).

9. Open rows
============

The following rows are open. Each stands in ``signoff/pending`` with its
reason, and each was measured in the run above.

=============================== ===========================================================
Row or item                     Best figure and reason
=============================== ===========================================================
function_tt, function           300 bad bits at tt on the extracted core (two-point orbit)
                                and at ss_cold (no chaotic code); 0 at ff_hot
lyapunov                        0.242 nat/cycle at tt on a two-point orbit and 0.195 at
                                ff_hot; missed at ss_cold (-0.052)
spread                          469 mV at ff_hot; missed at tt (178 mV, two-point orbit)
                                and at ss_cold
aperiodic                       0 of 10 mismatch samples aperiodic at tt on the extracted
                                core, nine of period 2 and one of period 4
startup_zero, startup_supply    met at tt and ff_hot, missed at ss_cold (2.8 and 0.7 mV)
model_lyapunov                  met at ss_cold (0.009), missed at tt (0.432) and ff_hot
                                (0.645), where the transistor loop misses its DC map
core_spread                     475 mV at ff_hot, 317 mV at tt, 99 mV at ss_cold
map gate at every corner        code 3 passes at tt and ff_hot only (section 5)
loop residual                   58.4 mV rms at tt against a budget of 10 mV
loop bench CPU time             268 to 337 s a corner against 5 minutes, with the same
                                Newton iterations as the earlier 242 to 270 s
model design check              the model with tables shifted by 5 mV gives 0.276 nat/cycle
                                at tt and short periods at ss_cold and ff_hot
min_entropy (stretch)           0.906 bit/bit at tt, 0 at ss_cold and 0.461 at ff_hot
=============================== ===========================================================

The cause that the rows share is the map cell. Its chaotic windows are
narrow, none exists at ss_cold, and the loop leaves them when the drawn
core's wiring, the cell's input capacitance and the junction of M3's
isolated p-well load the hold and output nodes (failure notes, sections 10
and 12 to 14). On the extracted core the falling branch cannot settle at its
steepest point on about 95 fF, and R1, which keeps M1's current within what
M2 and the limiter supply, bounds the branch's transconductance. The
output's capacitance would have to fall to about 50 fF. No row above has been declared out of reach.
