.. ============================================================================
.. failure_notes.rst  Design failures, their causes and fixes
.. ============================================================================

======================
Texalo design failures
======================

Each note gives what failed, the cause found, and the fix. Sizes are W/L in um.
Map figures come from DC sweeps of map_cell at tt iterated from 50 starts, as
the map gate does (``make gate``), unless a note says otherwise.

1. Map cell as specified
========================

The cell as specified (M1 common source, M2 load and M4 limiter at vb, M3
follower) was sized three times along the levers of the plan. All three are
recorded here because the fallback was applied after them.

The following table lists the attempts.

======== ====================================================== ==========================================================
Attempt  Sizes                                                   Result at tt
======== ====================================================== ==========================================================
1        M1 0.3/0.13, M2 0.3/0.5, M3 4/0.13, M4 0.3/1,           f(vdd) = 7 mV at vb 0.6 V. M1 sinks over 300 uA at full
         vb swept 0.5 to 0.7 V                                   input against 2.7 uA from M2 and M4, so {1.2 V, 7 mV} is a
                                                                 superstable two-point orbit at every vb. No chaos.
2        M1 0.15/1.0, M2 0.3/2 (triode at low vb), M3 4/0.13,    f(vdd) = 52 mV at vb 0.4 V, the same trap. The long M1
         M4 0.3/4, vb swept 0.3 to 0.6 V                         is square-law, and its full-input current is several times
                                                                 its vertex current.
3        Best of 120 random sizings of the specified cell        Chaotic at one vb only (0.48 V: exponent 0.46 nat/cycle,
         (M1 0.22/1.7, M2 0.88/2.3, M3 1.55/0.13 with body at    spread 860 mV), periodic at 0.44 and 0.52 V. M4 carries
         source, M4 0.69/0.26)                                   12.7 uA there, four times the crossbar cap, and the window
                                                                 is far narrower than one tap.
======== ====================================================== ==========================================================

Cause: M1's current at full input is several times its vertex current for
any gate-driven common-source device, so either M4 must carry the excess
(breaking the 3 uA cap) or the map bends down into the trap described in the
design review.

Fix: the fallback of the plan, a resistor in M1's source. R1 (rhigh,
93 kOhm) makes M1's current nearly linear in its input and cuts its
full-input current to what M2 and a 3.1 uA M4 supply. The reason is also
written beside R1 in the schematic. With M1 1.8/0.15, R1 0.5/31.5, M2 0.26/4.4,
M3 4.2/0.14 (body at its source) and M4 0.47/4.4, codes 3 and 4 pass the map
gate at tt (code 3: 0.578 nat/cycle for the worst start, 661 mV spread, M4 peak
3.14 uA).

2. Vertex and settling trade
============================

The first passing sizings from the random search of the fallback cell drew
0.3 to 0.5 uA at the vertex. A transient of the two cells in a loop (scratch
deck, 100 cycles at tt) missed the DC map by 26 mV rms, because
the output resistance on the falling branch is the map slope divided by M1's
transconductance, and the hold node needs slope times 50 fF divided by that
transconductance to settle.

Cause: settling time equals slope times hold load over M1's transconductance,
while the M4 cap bounds that transconductance over the rising branch.

Fix: M1, R1, M2 and M4 were scaled by 1.3 together, which keeps the map shape
and raises the limiter peak to 3.14 uA, the most that still counts as near
3 uA. The loop still misses the DC map by 25 mV rms (loop bench at tt in the
sign-off run), above the 10 mV budget. This stays open and is listed in the pending file.

3. Map gate at the other corners
================================

The same sizes fail the gate at ss_cold for every code: the vertex output
(0.33 to 0.38 V) falls below M1's turn-on, the orbit meets the flat top and
every start is periodic. At ff_hot codes 1, 3 and 5 passed the gate's earlier
conditions (map gate in the first clean-clone CI run), and codes 1, 2, 3 and 5
pass its present ones (``make gate``). One common code for all three corners is
not reached.
Code 3 passes the gate at ff_hot, yet the loop bench there gave 2 ones in 300
bits against 22 % ones for the gate's worst start while the strobe fell from the
rhigh ramp. With the strobe on ph1_late (section 8) the loop bench at ff_hot
gives 88 ones and no bad bits (clean-clone CI run). Which part of the old strobe timing caused the
gap was not isolated. The rows at ss_cold are pending. The follower drop is already reduced by tying M3's body to its source,
so the next lever is the vertex height against the supply at ss_cold.

4. Band-split condition and the limiter bend
============================================

The third iterate of the vertex lies below the fixed point at code 3 (by
48 mV), which for a map with one vertex means the orbit splits into two bands.
The limiter bends this map down above 1.0 V, inside the orbit, so the orbit
still visits both sides of mid-supply from every start (29 % ones for the worst
start). The gate therefore judges the band split directly, from the bit values
of every start alone, and prints the third-iterate margin for reference.

5. Initial conditions on the hold capacitors
============================================

The first start-up and offset runs ignored their initial conditions. The kit's
cap_cmim holds its charge on an inner node behind a 55 mOhm resistor, so an
initial condition on the port alone was pulled back to 0 V at the first time
point. The benches now set the inner node as well.

The extracted core numbers its capacitors (X36 and so on), so the inner node
has no fixed name there. A start from an operating point with the held nodes
forced was tried first, because it needs no inner name. It failed in the
offset bench: at 4 of 16 bisection steps of mismatch sample 2 at tt the
operating point failed gmin and source stepping, ngspice fell back to a
transient operating point that ignored the forced values, and the sample gave
85 mV against -2.9 mV for sample 1 (``signoff sim signoff/texalo.toml offset
--corner tt --samples 2 --schematic``). The benches now take each hold
capacitor's name from the netlist that they simulate (``texalo.holdcaps``) and
keep the start with ``uic``.

6. Netlisting the select tree
=============================

vb_ladder first netlisted with an empty tgate subcircuit, because xschem
resolves the project's own symbols only from inside the xschem folder and the
tgate schematic was missing at the time. The select tree then floated and vb
rose to 0.89 V, which put both map cells into the two-point trap. The Makefile
now runs xschem from inside the folder. The select tree has since been
redrawn with single NMOS switches (section 9) and no longer uses tgate.

7. Simulator tolerance and integration method
=============================================

At reltol 1e-3 the loop bench ran about twice as fast, but gave 92 bad bits at
tt: the slicer read 1 while hold1 lay 50 to 200 mV below vref. The same bench
at reltol 1e-4 gave none (that earlier run also started both hold nodes from
0 V rather than mid-supply, so the two changes are not separated). Several runs
at both tolerances with Gear integration stopped with "timestep too small" at
the bench's driven nodes (clk, vref, sel0), at different cycles for different
corners and mismatch samples. The same period run that stopped at 4.27 us with
Gear ran through with trapezoidal integration, with a 1e12 Ohm shunt on every
node, or with 0.3 ns clock edges.

Fix: every bench runs at reltol 1e-4 with trapezoidal integration. Three runs
of the clean-clone CI sign-off still stopped this way (period samples 4 and 9
at tt, at node clk; offset sample 14 at tt, at node sel0). Their cause is
given in section 8.

8. Timestep stops at self-timed edges
=====================================

The three stops were reproduced from the sign-off decks at the same seeds:
period samples 4 and 9 rerun alone, and offset sample 14 from
``signoff sim signoff/texalo.toml offset --corner tt --samples 15``. The
following table lists where they stopped.

========= ======= =================================== ==============
Run       Seed    Stop                                Node named
========= ======= =================================== ==============
period    4       13.868 us, 67.2 ns into cycle 138   clk
period    9       11.368 us, 67.2 ns into cycle 113   clk
offset    14      10.673 ns, last of 16 bisection     sel0
                  steps, 0.67 ns after the strobe
========= ======= =================================== ==============

Cause: the node that the log names is only the first node of the circuit, in
the order ngspice numbers them. With ``set ngdebug`` a stopped run prints
"non-convergence, node sel0 is nan" for every cut of the step, so the whole
solution has become NaN. It turns NaN on a long step into a fast edge that
the circuit times by itself, and every shorter step after that fails as well.
Every whole-circuit stop seen so far lies on a strobe fall, that is on the
reset of the comparator, reached with steps of 0.3 to 0.5 ns.

In the period runs the strobe fell from the rhigh ramp, 17 ns after the clock
edge and after a run of 0.5 ns steps. The last accepted step ended with the
ramp detector output at 0.54 V, half way through its swing. In the 12 cycles
before the stop the same edge was taken with steps of 11 to 14 ps. The ph2
rise is reached with steps of the same size (the median of the largest step in
the last nanosecond before it is 0.3 ns at every corner) and has not stopped
on its own.

In the offset run the last bisection step left the latch within 10 uV of
balance. It hung near 0.56 V while the step grew to 114 ps, longer than its
regeneration time constant (about 90 ps, from a rerun of that step with a
5 ps limit). Between two accepted steps xn - yn went from -11 mV to +8 mV,
where the 5 ps rerun gives -60 mV, so the latch settled toward the wrong side
before the run stopped.

Fix: the offset bench limits its step to 50 ps, and all 90 offset samples now
run. The strobe is now trig and ph1_late, so it falls with the ph2 rise instead
of 17 ns later from the ramp. The ramp, its rhigh and cap_cmim, the detector
and the hold inverter are removed, which saves six transistors in every
whole-circuit run. This does not remove the stops, because the comparator
reset is still reached with a long step, now together with the ph2 rise. A
variant with two inverters after ph1_late, which put the reset 55 to 117 ps
behind the ph2 rise, was also tried and dropped: its first step into the ph2
rise still spans the reset. The following table lists the whole-circuit runs
made on each generator at tt unless a corner is named.

=================================== ================ =========================
Run                                 Generator        Stops
=================================== ================ =========================
period, 10 samples (sign-off run)   rhigh ramp       samples 4 and 9
period, 10 samples                  ph1_late         samples 1, 7 and 8, all
                                                     51.8 to 52.0 ns into a
                                                     cycle
period samples 4 and 9 alone        ph1_late         none
loop at tt, ss_cold and ff_hot      ph1_late         none
loop at ff_hot, 2 ns step limit     ph1_late         19.25 us, 51.6 ns into
                                                     cycle 192
period, 10 samples                  delayed          none
loop at tt                          delayed          16.95 us, 51.7 ns into
                                                     cycle 169
=================================== ================ =========================

The first clean-clone CI run on this generator then stopped twice more: the
power bench at tt at 52.38 ns into cycle 5 and the loop bench at ff_hot, both
at the reset. A 10 MOhm shunt on a floating node of the SR latch, and the same
shunt on an unrelated node, each let the power run through. Any change to the
circuit changes the step sequence, so these runs could not name the node.

Fix: stimulus.spice carries a source that only sets breakpoints, every 0.2 ns
from 50.5 to 55 ns into each cycle, so no step longer than 0.2 ns crosses the
ph2 rise and the reset. With it the power bench at tt, the loop bench at
ff_hot (318 s of CPU time) and all ten period samples at tt ran through, and
the period row gave 9 of 10 samples aperiodic. The device that turns the
solution NaN was found later, as the end of this section describes.

The following table gives the generator's block bench
(``benches/blocks/nonoverlap.sp`` with each corner's models) before and after,
at each corner.

=========================================== ======= ======= ======= ======= ======= =======
Figure                                      tt              ss_cold         ff_hot
------------------------------------------- --------------- --------------- ---------------
\                                           before  after   before  after   before  after
=========================================== ======= ======= ======= ======= ======= =======
ph2 fall to ph1 rise gap (ns)               0.99    0.99    1.42    1.42    0.87    0.87
ph1 fall to ph2 rise gap (ns)               2.04    2.04    2.77    2.77    1.92    1.92
strobe rise after ph1 fall (ns)             0.34    0.32    0.53    0.50    0.25    0.24
strobe width (ns)                           17.1    1.74    23.3    2.31    11.0    1.71
strobe fall after ph2 rise (ns)             15.4    0.027   21.1    0.041   9.33    0.025
power (uW)                                  2.71    1.78    1.93    1.36    3.95    2.50
=========================================== ======= ======= ======= ======= ======= =======

The device was found with an instrumented copy of the kit's PSP 103
Verilog-A source, compiled with OpenVAF-reloaded in a scratch folder. One
added statement prints an instance's terminal voltages, currents and charges
whenever a terminal voltage exceeds 5 V or a result is not finite. A binary
compiled here, with or without that statement, rounds differently from the
kit's, so its step sequence leaves the kit's after about 20 time points and
the kit's stops do not recur.
On commit 84d12a7, the last before the forced time points, with the
schematic core, ``signoff sim signoff/texalo.toml power --corner tt`` stops
with the kit's binary at 552.38 ns as in the CI run, but not with the
instrumented one. The search was therefore repeated with the instrumented
model on that commit's power deck at tt with mismatch seeds 1 to 12. Seed 5
stopped at 52.53 ns, in the first slicer reset. The following table gives
the attempts at that point.

========== ============ ======================================================
Attempt    Step end     What the instrumented model printed
           (ns)
========== ============ ======================================================
1          52.93        Newton reaches 4.5 to 7.5 V on the strobe line and on
                        the slicer's NOR latch and set inverter (out, outb,
                        seta) and does not converge on this 0.40 ns step
2          52.63        the first evaluation already sees up to 8.5 kV on the
                        NOR latch, and the set inverters follow; the iterates
                        grow to 3e15 V, where MS4P returns NaN for its current
                        and charges
3 and      52.54 down   every terminal voltage is NaN from the first
later      to 52.527    evaluation, down to the minimum step
========== ============ ======================================================

Cause: the 0.40 ns step spans the ph2 rise, the strobe fall and the slicer
reset at once. The PSP 103 source calls no ``$limit``, so ngspice applies no
voltage limiting to these transistors, and the NOR latch's inner nodes carry
only junction capacitance in the schematic, which gives them almost no
companion conductance on a long step. After a failed step ngspice restarts
Newton from the failed iterate, and an OSDI device takes its bias from that
iterate, so the shorter step starts at kilovolts and the NaN from MS4P stays in
every later attempt. The node named in the log is only the first node of the
circuit.

Further runs check this. With the forced time points the same seed 5 deck
runs its 50 cycles, and no iterate passes 5.8 V (in the generator's
inverters). On the extracted core of 14f9da4 the period deck was run without
the forced time points with the instrumented model, for mismatch seeds 1 to 6
at tt and at ff_hot. None stopped, the largest iterate was 11.8 V on the
slicer's strobe buffer, and the NOR latch never passed 5 V. With the kit's
model and no forced time points, the period deck ran 16 seeds at tt and 12 at
ff_hot with a 1 ns step limit and 8 seeds at each of these corners with a 2 ns
limit, and the power deck ran 200 cycles at tt, all on 14f9da4 and all
without a stop.

Fix: the forced time points stay in stimulus.spice, because they remove the
long step across the reset that starts the failure, on the schematic and on
the drawn core alike. They cost 18 % of the period deck's CPU time on
14f9da4 (134.6 against 113.9 s user time for seed 1 at tt, both runs side by
side).

9. Loop bench cost
==================

The loop bench took its DC map from a copy of map_cell on a second ladder,
ramped slowly through the whole transient. The copy and its ladder added 67
transistors that never switch to the 172 of the circuit, and the transient is
almost all device evaluation. The following table compares the old deck,
rerun alone at tt, with the command bench that replaced it.

======================== ============ ============
Figure at tt             Old deck     New bench
======================== ============ ============
CPU time (s)             519          280
Newton iterations        528 212      375 710
Accepted time points     112 126      75 189
Rejected time points     20 429       16 493
======================== ============ ============

Both ran on a shared machine with a load average of 5 to 8, and CPU time was
taken with ``/usr/bin/time``, the iterations with ``rusage all``. The new bench
(``signoff sim signoff/texalo.toml loop --corner tt``) runs a ``.dc`` of
map_cell on its own ladder first, then the transient with a 1 ns step limit in
place of 0.5 ns, on the generator of section 8. Between 0.1 and 1.3 V the DC
map differs from the old ramp map by 0.37 mV rms and 2.4 mV at worst.

The same bench took 246 s at ss_cold (346 885 iterations) and 314 s at ff_hot
(408 847 iterations), so ff_hot is still above the 5 minute budget and stays
open. A 2 ns step limit stopped at ff_hot (section 8). Allowing 20 Newton
iterations a step in place of 10 did not help: the first 6 us at ff_hot took
57.4 s against 55.9 s.

On the extracted core the same bench took 321.6 s of user time at tt
(``/usr/bin/time`` around ``signoff sim signoff/texalo.toml loop --corner
tt``, nothing else running, load average below 0.4 at the start). Its
transient has 102 913 accepted and 13 298 rejected time points, about 320 a
cycle. In the run with a 2 ns step limit below (277 points a cycle), about 60
points a cycle fall in the 5 ns after the clock's rising edge and about 170
between 50 and 57.5 ns, across the ph2 rise and the slicer reset, where the
breakpoint source of section 8 sets a time point every 0.2 ns. The flat hold
phases take only one or two points per 2.5 ns.

Four cheaper settings were tried on copies of that bench deck, run in
ngspice with two or three runs at a time. The following table lists them.

=================================================== ========= ========== ========= ========
Transient settings at tt, extracted core            ngspice   Accepted   Exponent  Spread
                                                    user (s)  points     (nat/     (mV)
                                                                         cycle)
=================================================== ========= ========== ========= ========
1 ns step limit, breakpoints every 0.2 ns (bench)   316.8     102 913    -0.026    189.4
2 ns step limit, breakpoints every 0.2 ns           292.4     88 798     -0.005    189.5
1 ns step limit, breakpoints every 0.3 ns           308.9     94 484     -0.010    189.5
1 ns step limit, breakpoints every 0.4 ns           305.2     90 154     -0.020    189.4
2 ns step limit, breakpoints every 0.4 ns           283.8     76 055     -0.005    189.5
=================================================== ========= ========== ========= ========

The first row is the analysis time from the bench's own ngspice log. Every
run gives the same two-point orbit, with every bit a one and a residual of
52.6 to 52.7 mV rms.

The breakpoints are not the main cost. With a spacing of 0.4 ns the window
still takes about 116 points a cycle, because the circuit's own edges lie in
it. The last setting brings the bench near 288 s with the Python and the DC
map, only 4 % under the budget, against the 15 % that machine load moves CPU
time. It also doubles the longest step across the reset (0.21 ns against
0.11 ns), and a 2 ns step limit stopped the loop at ff_hot before the
breakpoint source was added (section 8). Stops fail the whole CI run, so the
bench keeps its settings.

Fix: the ladder's select tree was the largest block that never switches. It
was built from 14 copies of the sampling switch (tgate, four transistors each
with its charge-cancelling dummies), 56 of the 178 transistors in the loop.
The taps all lie below 0.1 V, so each tree switch is now one NMOS (0.3/0.13)
with 1.1 V of gate drive, and vb, which draws no DC current, is unchanged. The
tree fell to 14 transistors and the loop to 136. The following table gives the
loop bench on the extracted core with the M3 p-well junctions
(``/usr/bin/time -f "%U user %S sys" signoff sim signoff/texalo.toml loop
--corner C``, one run at a time on a quiet machine, user plus system time).

=========== ============ ============ ========= ======== ========
Corner      Before (s)   After (s)    Exponent  Ones     Spread
                                      after               after (mV)
=========== ============ ============ ========= ======== ========
tt          327          270          0.344     300      173.2
ss_cold                  251          -0.052    300      0.04
ff_hot      325          242          -0.290    85       463.9
=========== ============ ============ ========= ======== ========

The loop's figures moved little, because the tree only carries vb's DC level
onto the 340 fF decoupling capacitor. At tt the exponent went from 0.347 to
0.344 nat/cycle and the spread from 172.9 to 173.2 mV (same bench before the
change). At ff_hot, against the clean-clone CI run on 31db629, the exponent
went from -0.285 to -0.290 nat/cycle and the ones from 80 to 85. The loop
bench then met its 5 minute budget at every corner.

The same command was run again on b977dba, where only the size of the M3
junction had changed (section 13), in two series, each run alone on an
otherwise idle machine. The following table gives the CPU time and the Newton
iterations that the bench's ngspice log prints.

=========== ============ ============ ============ ==============
Corner      2d1c341 (s)  First (s)    Second (s)   Iterations
                                                   (thousands)
=========== ============ ============ ============ ==============
tt          270          310          337          384 (380)
ss_cold     251          303          320          373 (375)
ff_hot      242          326          268          394 (395)
=========== ============ ============ ============ ==============

The iterations in parentheses are those of the loop bench in the clean-clone
CI run on 14f9da4, which has the same circuit as 2d1c341. The work of the
bench did not change, but its CPU time per Newton iteration varied by up to
35 % from run to run, and a short reference deck (the stopped power deck of
section 8, on 84d12a7) took 7.0 to 12.1 s of user time at four moments of the
same session. The budget is met only at the machine's faster moments, so it
stands in the pending file again.

10. One select code at every corner
===================================

The gate now judges every corner (worst-of-50-starts exponent of 0.3 nat/cycle
or more, out_1 spread of 500 mV or more, the rarer bit at 20 % or more for
every start, no period of 8 or fewer), needs one neighbouring code at every
corner, and needs nine of ten mismatch samples of the cell and ladder at tt.
Three families of sizings were tried. Each was searched by sweeping the cell's
DC map at the three corners and iterating it as the gate does (scripts outside
the project), and the best of each was then run through ``make gate``.

The following table lists the attempts and their best figures.

======= ========================================= ====================================================================
Attempt Family                                    Best result
======= ========================================= ====================================================================
1       First cut, vb near vss from the           Code 3 passes at tt and ff_hot only. At ss_cold every code is
        passive ladder (M1 1.8/0.15, R1 0.5/31.5, periodic: the vertex output (0.33 to 0.38 V) lies below M1's
        M2 0.26/4.4, M3 4.2/0.14 body at source,  knee (0.39 V). Mismatch at tt: 3 of 10 samples pass
        M4 0.47/4.4)                              (``make gate`` on the first cut with the new conditions).
2       M2 and M4 at a constant overdrive         Periodic at every corner for overdrives of 0.45 to 0.65 V (M2's
        (vb = vdd less the PMOS threshold less    Vsd exceeds its overdrive over most of the orbit, so the falling
        a fixed overdrive), M1 4/0.15, R1 44 to   branch becomes a cliff and the map a step map with stable period-3
        52 um, M4 1.2/4.4                         orbits, exponent -0.1 to -3 nat/cycle).
3       Tent regime: vb near vss, M1 8/0.15 with  Period-3 windows at all corners (exponent near zero with the rarer
        body at gate, R1 up to 55 um, M3 2.5      bit at 33 %): the falling branch is gentle just below the flat top,
        body at source                            because M1's knee and M2's triode curve both flatten it there, and
                                                  the orbit's upper point lands on that gentle part.
4       Reference-fed ladder (MN1's VGS over      Code 1 passes at all three corners (tt 0.43, ss_cold 0.39, ff_hot
        rhigh), M2 a short current-source load,   0.61 nat/cycle; spread 1.0, 0.96 and 0.73 V), with neighbours at tt
        M1 8.66/0.43, R1 0.5/83.25, M3 4.795/0.13 (code 0) and ff_hot (codes 2, 3) but none at ss_cold (code 2 at
        body at gate, M4 3.29/0.29; searched      0.27 nat/cycle). Mismatch at tt: 4 of 10 samples pass. Sizes
        with the ladder in the loop of the        moved by 1 to 2 % lose the pass at one of the three corners in
        search                                    about half of the trials. In the loop (loop bench, schematic)
                                                  hold1 stays between 0.23 and 0.36 V at ss_cold and between 0.23 and
                                                  0.49 V at ff_hot with no ones, and a sample misses the DC map by
                                                  467 and 432 mV.
======= ========================================= ====================================================================

Cause: the room for the orbit at ss_cold is the span from M1's knee to the
supply, about 0.8 V at 1.08 V. The spread is about the falling slope times
the follower drop, the drop is 0.2 V larger at ss_cold than at ff_hot for
every width and body of M3 (0.45 against 0.25 V at 2 um, 0.34 against 0.12 V
at 20 um, body at source), and the falling slope must stay at 1.6 or more for
chaos. So the slope at ff_hot must be 2.5 to 3 times that at ss_cold, while R1
(rhigh, 1700 against 1020 Ohm/sq and -2300 ppm/K) gives a factor of 2 and
M2's resistance works against it unless M2 leaves triode, which turns the
falling branch into a cliff. Every map found is a smooth unimodal map inside a
narrow chaotic window between periodic windows, so the neighbour and
mismatch conditions fail.

Attempt 4 also shows why a DC map that passes the gate is not enough. Its
input capacitance reaches 61 fF at 0.3 V (the Miller term of the steep branch,
printed by the gate) against the 25 fF hold capacitor, and its current-source
load settles a 0.7 V step slowly, so the loop does not follow the DC map. Its
ladder current also fell at ss_cold (2.07 against 2.75 uA at tt).

Fix: none found. The first cut is kept, with its passive ladder (ladder
current 1.70, 1.13 and 2.27 uA at tt, ss_cold and ff_hot), because it is the
only sizing whose loop follows its map at tt. The map gate's conditions at
ss_cold, its neighbour and its mismatch condition stay open and listed. A
sizing that meets them needs a falling branch whose slope rises by a factor of
2.5 to 3 from ss_cold to ff_hot while staying linear, which this cell does not
give.

11. Slicer offset on the extracted core
=======================================

Once the loop benches ran the extracted chaos_core, the slicer's offset at tt
was 172.6 and 205.8 mV in two mismatch samples
(``signoff sim signoff/texalo.toml offset --corner tt --samples 2``), against
a sigma near 5 mV on the schematic.

Cause: the comparator's channel routing. Every net had its Metal4 riser in one
column at the block's left edge and one Metal3 track per channel in the order
of the channel lists, so most tracks ran from the column across the block to
their pins. The hold1 track ran beside xn and its riser beside q, and the
vref_held track ran beside the buffered strobe. Both inputs float on about
46 fF, so every femtofarad to a node that swings 1.2 V at the strobe kicks the
input by about 26 mV. The latch nets were unbalanced as well, because mv1n and
one half of the SR latch sat beyond the input pair, far from the column.

Fix: the NMOS row was reordered, with a gap after the clock buffers, so that
both rows are mirror images about the latch's centre apart from the clock
buffers, the input pair and the tail switch. The sizes, the ABBA order and the
dummies are unchanged, and LVS still matches. In each NMOS quad one device pair
has drain and source swapped, so p faces q and no longer faces yn or tail. Each
latch net has its riser at the mirror image of its twin's, running only between
its own tracks, and a track that the ABBA order leaves short is drawn out to
its twin's length. The inputs take the top two tracks of the gate channel,
where no moving track runs beside them, and rise at the input pair's centre,
which is placed on the core's axis. tail, s1 and s2 stay in one channel and
lost their risers.

The following table lists the wiring capacitance before and after, summed
over the coupling capacitors of each net pair in the netlist that
``signoff extract signoff/core.toml chaos_core`` writes (xslicer prefixes
dropped).

============================================= ========= =========
Net or net pair (fF)                          Before    After
============================================= ========= =========
hold1 to xn                                   1.58      0.00
hold1 to q                                    0.67      0.01
hold1, worst slicer net, strobe or bit        1.58      0.07
vref_held to the buffered strobe              1.33      0.03
vref_held, worst slicer net, strobe or bit    1.33      0.06
hold1, total                                  21.05     17.60
vref_held, total                              20.36     17.09
p, total                                      19.04     9.69
q, total                                      15.13     10.10
xn, total                                     29.36     18.21
yn, total                                     25.12     17.62
seta, total                                   27.26     6.15
setb, total                                   13.26     6.16
p to yn                                       5.08      0.12
q to xn                                       0.32      0.24
p to xn                                       3.09      2.98
q to yn                                       2.12      3.14
p to tail                                     1.31      0.53
q to tail                                     3.86      0.48
core, all wiring                              338.1     279.1
============================================= ========= =========

The couplings of the inputs outside the slicer are unchanged: hold1 couples
1.86 fF to out1, 1.19 fF to out2 and 0.21 and 0.23 fF to ph2 and ph2b, while
vref_held couples 1.82 fF to dummy_out, 1.19 fF to vref and the same to ph2
and ph2b. DRC and LVS pass and the planted fault core_inputs_crossed is still
caught by LVS (``signoff run signoff/core.toml``). That run gives the core
an area of 8156 um2, against 7614 um2 before, because the comparator has more
tracks.

The following table gives the offset after the change with
``signoff sim signoff/texalo.toml offset --corner CORNER --samples N`` on the
extracted core, and on the schematic with ``--schematic``. The run with no
mismatch uses ``--samples 0``.

=========== ======== ================ ================ =============
Corner      Samples  Extracted (mV)   Schematic (mV)   Extracted
                     sigma            sigma            range (mV)
=========== ======== ================ ================ =============
tt          0        1.6 (nominal)    -2.7 (nominal)
tt          6        9.1              4.9              -5.9 to 15.9
tt          12       8.1              5.4              -12.4 to 15.9
ss_cold     4        7.4                               -3.0 to 13.2
ff_hot      4        9.3                               -3.5 to 17.1
=========== ======== ================ ================ =============

The spread of the core bench fell with the change. The following table gives
out1's spread (``signoff sim signoff/core.toml core --corner CORNER``, and the
sign-off run above). Before the change, tt and ss_cold are the figures of the
clean-clone CI run and ff_hot was rerun. The last row is the same bench deck
rerun in ngspice with 3.45 fF from hold1 to vss and 3.27 fF from vref_held to
vss added to the extracted netlist, which restores both hold nodes' earlier
wiring capacitance.

=================================== ====== ======== ========
Spread of out1 (mV)                 tt     ss_cold  ff_hot
=================================== ====== ======== ========
before                              389    236      456.2
after                               341.7  111.8    113.0
after, earlier hold capacitance     348.8  123.3    488.8
=================================== ====== ======== ========

At ff_hot the extra capacitance alone brings the spread back, and restoring
the three old input couplings instead gave 485.8 mV. So the loop sits at the
edge of a periodic window at ff_hot, and a 7 % change of the hold node's
capacitance moves it across. The core_spread row stays open in the pending
file.

12. Loop on the extracted core
==============================

Once the loop bench ran the extracted chaos_core, the loop at tt settled into
a two-point orbit with every bit a one. The following table gives the loop
bench at tt (``signoff sim signoff/texalo.toml loop --corner tt``) on the
schematic with estimated wire loads (clean-clone CI run on 277cddd) and on
the extracted core in three states of the layout.

================================== ======== ====== ======== ========== ========
Netlist at tt                      Exponent Ones   Spread   Residual   Residual
                                   (nat/    of 300 (mV)     rms (mV)   max (mV)
                                   cycle)
================================== ======== ====== ======== ========== ========
schematic, estimated loads         0.543    68     425      26.1       83.6
extracted, first layout            0.060    150    183      61.3       119.2
extracted, balanced comparator     -0.133   300    183      57.5       111.7
extracted, gaps beside out2        -0.026   300    189      52.7       109.8
================================== ======== ====== ======== ========== ========

Map I follows its DC map within 5 mV in the orbit, but map II misses it by up
to 112 mV. In each cycle where map II must pull hold1 down by about 0.4 V,
hold1 is still falling at 2 mV/ns when ph2 ends. The extracted wiring nearly
doubles what each map output drives during its phase: hold1 carries 17.9 fF
of wiring and hold2 21.8 fF (of which 9 and 10 fF to vss, and 5 fF from hold2
to vb), out1 13.3 fF and out2 21.1 fF, against 3 and 2 fF in the estimate.
Together with the 25 fF capacitor and the cell's input capacitance this is
about 74 fF, against about 40 fF on the schematic. The falling branch is
pulled down by M1 through R1 at 1 to 2 uA net of M2, so a 0.4 V step does not
settle in one 45 ns phase.

Four other checks on the first layout were run with ngspice on copies of the
extracted netlist, with the loop bench's own figures, and none brings the
chaos back: every coupling capacitor of out1 and out2 removed (exponent 0.42,
spread 201 mV), those of the three hold nodes removed (0.36, 201 mV), both
removed (-0.33, 205 mV), and the drawn map cells replaced by their schematic
(0.060, 183 mV, the same as the extracted cells). On the final layout, the
hold and output couplings removed give -0.38 nat/cycle and 208 mV with a
residual of only 14.8 mV rms, and the schematic comparator in place of the
drawn one gives -0.020 and 189 mV. With the balanced comparator, the other
select codes 2, 4, 5 and 6 at tt all give two-point orbits of 174 to 192 mV
with every bit a one. So no single part of the drawing is the cause. A loop
that follows its DC map within 15 mV rms still finds a stable orbit at tt,
which is the narrow chaotic window of section 10 in another form. At ff_hot
the extracted loop stays chaotic (0.220 nat/cycle, 489 mV, 86 ones, 0 bad
bits).

Fix, partly: the band now leaves an empty track on either side of out2, which
runs across map I and S1 to S2, and its wiring fell from 32.0 to 21.1 fF. The
core bench's spread at ff_hot rose to 492 mV (``signoff run
signoff/core.toml``), but the loop at tt still settles.

Two further attempts were run at tt, and the schematic loop was rerun for
comparison. The following table gives the loop bench's figures. The schematic
run is ``signoff sim signoff/texalo.toml loop --corner tt --schematic``, which
takes the drawn core's LVS schematic, so the core carries no wire loads and
only the clock lines keep their estimates. The
wiring run is the extracted bench deck rerun in ngspice with every capacitor
of the netlist that touches hold1, hold2, out1 or out2 (to vss and to other
nets, 52 in all) scaled to one fifth, which brings those nodes' wiring close
to the schematic estimate.

================================== ======== ====== ======== ========== ========
Netlist at tt                      Exponent Ones   Spread   Residual   Residual
                                   (nat/    of 300 (mV)     rms (mV)   max (mV)
                                   cycle)
================================== ======== ====== ======== ========== ========
schematic, no core wiring          0.631    51     437      20.5       76.7
extracted, final layout            -0.026   300    189      52.7       109.8
extracted, hold and output wiring  -0.119   300    199      21.7       56.8
at one fifth
================================== ======== ====== ======== ========== ========

With its wiring cut to one fifth, the extracted loop follows its DC map as
closely as the schematic does, and it still settles into the two-point orbit.
So the slow falling branch is not the whole cause. The loop at tt lies near
the edge of a periodic window, and a departure from the DC map of about
20 mV rms, whose pattern differs between the schematic and the extracted
core, decides on which side of that edge it falls (section 10).

The other attempt gave the cell more pull-down current at the same DC map:
M1 at 3.6/0.15, R1 at 1.0/31.5 and M2 at 0.52/4.4, each twice as wide, with
M3 and M4 kept. A DC sweep at tt and code 3 (a scratch deck on the loop
bench's header) shows that the map loses its rising branch. Between 0.65 and
1.0 V of input the output stays at 0.32 to 0.38 V, where the first cut rises
from 0.41 to 0.60 V. At full input M1 draws 6.7 uA (5.0 uA in the first
cut), more than M2 and the limiter (3.19 uA) can supply through the
follower, so M1 pulls the output down into triode. Keeping the rising branch
would need M4 twice as wide as well, which would double the limiter peak to
about 6.3 uA (not simulated), against the specification's crossbar current
near 3 uA and the gate's 3.6 uA at tt.

Fix: none found. The loop rows on the extracted core stay open in the pending
file, with the three layout states and the two attempts above as their
recorded attempts.

13. Junction of M3's isolated p-well
=====================================

M3's body is tied to its source, so each map cell draws M3 in an isolated
p-well over nBuLay inside an NWell ring tied to vdd. The p-well is the map
output, and its junction to the ring loads that output towards vdd. Magic's
extraction does not carry this junction, and the schematic has no device for
it. The kit's isolbox diode, sized to the ring's outer box (5.5 by 9.3 um),
gives 24.1, 25.8 and 28.1 fF with the output at 0.3, 0.6 and 0.9 V (``.ac``
at tt, scratch deck). That is as much again as the output's own wiring.

To see what the junction costs, the loop bench's decks were rerun in ngspice
with one isolbox instance from out1 to vdd and one from out2 to vdd added to
chaos_core. The ff_hot deck is the tt deck with the ff_hot corner's model
sections, temperature and supply. The following table gives the figures
without and with the junction.

=================================== ========== ======== ====== ======== ==========
Netlist                             Junction   Exponent Ones   Spread   Residual
                                               (nat/    of 300 (mV)     rms (mV)
                                               cycle)
=================================== ========== ======== ====== ======== ==========
schematic, no core wiring, tt       without    0.631    51     437      20.5
schematic, no core wiring, tt       with       0.280    300    199      27.3
extracted, tt                       without    -0.026   300    189      52.7
extracted, tt                       with       0.347    300    173      56.8
extracted, ff_hot                   without    0.220    86     489      29.5
extracted, ff_hot                   with       -0.446   91     464      40.5
=================================== ========== ======== ====== ======== ==========

The exponent is estimated from the DC map's slopes at the points that the
loop visits, so an orbit that settles on steep parts of the map can still
show a positive figure. The ones and the spread show the orbit. With the
junction, the schematic loop at tt settles into the same kind of two-point
orbit as the extracted core, with every bit a one, and the extracted loop at
ff_hot keeps its spread and bits but loses its exponent. So the rows met so
far at ff_hot on the extracted core, and at tt on the schematic, stand on a
netlist without the junction.

One attempt removed the isolated p-well: M3 with its body on the substrate,
all sizes kept, judged by the map gate on an edited copy of the cell's
netlist (``python3 -m texalo.mapgate`` with the scratch netlist in the build
folder, restored afterwards). No code passes at tt, where code 3 gives
-0.113 nat/cycle and 166 mV with the vertex output at 0.367 V, because the
body effect adds to the follower drop. No code passes at ss_cold, codes 2, 4
and 5 pass at ff_hot, and none of the ten mismatch samples at tt passes.
Winning back about 0.1 V of drop in subthreshold would take M3 about ten
times as wide, whose gate capacitance then loads the floating hold node
(section 10 and the input capacitance that the gate prints).

Fix, partly: every bench that simulates chaos_core now adds the junction
itself. The loop, model, power, start-up, period, offset and core benches
insert one isolbox per map output into the core's subcircuit, on the
schematic and on the extracted netlist alike (``python/texalo/junctions.py``),
and the model's hold noise deck carries it on both map outputs. The LVS
netlist keeps no device for it, because Magic extracts none. The loop rows
are judged with the junction from this change on. A cell that keeps its
follower drop without an isolated well, or with a smaller one, is still
needed.

Correction: the isolbox above was sized to the ring's outer box, but the kit's
model takes the box outside a 1.05 um ring, while the drawn ring is 1.4 um
wide. Its p-well came out at 3.4 by 7.2 um against the drawn 2.7 by 6.5 um,
and its junction about 25 % too large. The benches now size it at 4.8 by
8.6 um, which gives the drawn p-well's area and perimeter and 18.0, 19.3 and
21.1 fF with the output at 0.3, 0.6 and 0.9 V (``.ac`` at tt, scratch deck).
The following table gives the loop bench on the extracted core
(``signoff sim signoff/texalo.toml loop --corner C`` on a copy of the project
with each size) next to a smaller p-well of 2.5 by 3.0 um (isolbox 4.6 by
5.1 um, 8.2 to 9.6 fF), which was not drawn. The first two rows are the CI
run on 2d1c341, and the drawn-size rows equal the CI run on b977dba.

=================================== ====== ======== ====== ======== ==========
p-well of the junction              Corner Exponent Ones   Spread   Residual
                                           (nat/    of 300 (mV)     rms (mV)
                                           cycle)
=================================== ====== ======== ====== ======== ==========
3.4 by 7.2 um (ring's outer box)    tt     0.344    300    173      56.9
3.4 by 7.2 um (ring's outer box)    ff_hot -0.290   85     464      39.5
2.7 by 6.5 um (drawn)               tt     0.242    300    178      58.4
2.7 by 6.5 um (drawn)               ff_hot 0.195    74     469      35.8
2.5 by 3.0 um (not drawn)           tt     -0.133   300    182      56.6
2.5 by 3.0 um (not drawn)           ff_hot 0.356    66     480      31.1
=================================== ====== ======== ====== ======== ==========

At ff_hot the exponent returns with the drawn size. At tt every size leaves
the loop in its two-point orbit with every bit a one. The drawn core's LVS
schematic, with no wiring inside the core and the junction at the drawn size,
gives 0.126 nat/cycle, 300 ones, 207 mV and a residual of 27.8 mV rms at tt
(``signoff sim signoff/texalo.toml loop --corner tt --schematic``), so there
too the junction still costs the loop its chaos.

14. Settling of the steep branch
================================

The loop bench at tt on the extracted core with the M3 p-well junctions
(section 13, and the run after the ladder change of section 9) settles into
one orbit. hold1 alternates between 1.002 and 0.725 V and hold2 between 0.601
and 0.427 V, so every bit is a one. The following table compares each step of
the orbit with the loop's own DC map at code 3.

============ ============= ============= ========== =============
Map, input   Input (V)     DC map (V)    Loop (V)   DC slope
============ ============= ============= ========== =============
map I        1.002         0.604         0.601      0.47
map I        0.725         0.423         0.427      0.54
map II       0.601         0.615         0.725      -5.57
map II       0.427         1.030         1.002      -1.42
============ ============= ============= ========== =============

Map I, on the rising branch, follows the DC map within 5 mV. Map II misses it
by 110 mV at the one point where the falling branch is steepest. From 1.002 V
it covers only 72 % of the 0.39 V fall, and an output that misses the map
there in the same way every cycle gives a stable orbit.

Cause: near the vertex the falling branch is steep because M1's and M2's
currents nearly balance there, so an output error is restored only through
the branch's output resistance, the slope over M1's effective
transconductance. A ``.dc`` of map_cell on its ladder at code 3 and tt, with
M2's and M4's currents saved (scratch copy of the loop bench's map deck),
gives the following figures.

=========== ======== ======== ======== ======== =========== ============
Input (V)   Output   Slope    M1 (uA)  M2 (uA)  gm of M1    Output
            (V)                                 with R1     resistance
                                                (uS)        (kOhm)
=========== ======== ======== ======== ======== =========== ============
0.45        0.996    -1.55    0.94     0.94     6.0         257
0.55        0.799    -2.61    1.56     1.56     6.0         435
0.60        0.618    -5.54    1.83     1.83     4.2         1307
0.70        0.410    0.42     2.39     1.90     7.2         58
1.00        0.603    0.48     4.68     1.84     7.7         63
=========== ======== ======== ======== ======== =========== ============

During ph2, out2 drives the 25 fF hold capacitor, 17.9 fF of hold1 wiring,
21.1 fF of out2 wiring, the 24 to 28 fF junction and map I's input
capacitance (7 to 29 fF at tt), about 100 fF in all (about 95 fF with the
junction sized to the drawn p-well, section 13). With 1.3 MOhm that is a
time constant of about 130 ns near 0.6 V, against a 45 ns phase. The
schematic without core wiring or junction drives about 40 fF and is chaotic
at tt, with a residual of 20.5 mV rms (section 12).

The transconductance cannot be raised within the cell. R1 keeps M1's current
at the top of the input range (5.0 uA at 1.1 V) within what M2 and the
limiter supply (1.9 and 3.1 uA), which bounds M1's transconductance with R1 to
about 7.5 uS. A slope of 1.6, the least that a chaotic map needs, then gives
an output resistance of 210 kOhm or more, and four time constants in 45 ns
need 50 fF or less on the output. The extracted loop carries twice that.
The bound is needed but not enough. With the wiring of the hold and output
nodes cut to one fifth and no junction, the extracted loop drove about 50 fF
and followed its map within 21.7 mV rms, and it still settled into the
two-point orbit (section 12).

The loop at tt was also run at codes 2, 4 and 5 on the same netlist (loop
bench on copies with the select code changed). The following table gives the
figures.

====== ========= ====== ======== ==========
Code   Exponent  Ones   Spread   Residual
                 of 300 (mV)     rms (mV)
====== ========= ====== ======== ==========
2      0.275     300    163      55.7
3      0.344     300    173      56.9
4      0.354     300    175      52.2
5      0.322     300    170      43.8
====== ========= ====== ======== ==========

Fix: none within this cell, its 25 fF hold capacitors and its limiter near
3 uA. The output's capacitance must fall by half. Folding M3 into four
fingers was estimated and not drawn. The kit device's guard ring and its
spacing take most of the well, so the p-well would shrink by about a quarter.
Even a p-well of 2.5 by 3.0 um, below what the guard ring allows, leaves the
loop at tt in its two-point orbit (section 13), so the loop rows stay open in
the pending file.

15. Map cell without the isolated p-well
========================================

The cell was redrawn along the capped-follower plan. M3's body goes to vss,
so the isolated p-well and its 18 to 21 fF junction leave the output (section
13). M1's current is capped by M5, an 8:1 mirror of M7, which is fed by M6
from vb. M4 limits M3's drain current, and the load is M2 in series with the
rhigh resistor R2. The ladder was rebuilt at the same time. A PMOS diode MD
(6.3/2) at about 0.45 V over rhigh taps of 25 mV each and a 88 um rhigh tail
gives 2.01, 1.22 and 3.65 uA at tt, ss_cold and ff_hot (bias_startup bench,
clean-clone CI run on 4765235), and the select tree
became transmission gates, because its single NMOS switches could not pass
taps near 0.7 V. The old ladder's taps lay below 0.1 V, so every PMOS ran at
full drive and the code hardly moved the limiter.

Each attempt was searched by DC sweeps and loaded steps of scratch copies of
the netlist through the map gate's own functions (scripts outside the
project), and the kept sizes then ran through ``make gate``. The following
table lists the attempts. Sizes not named are those of the row above.

======= ============================================== ==================================================================
Attempt Sizes                                          Result (code 3 unless named)
======= ============================================== ==================================================================
A       Old ladder (vb near 0.05 V). M2 0.62/4.4,      DC gate passes every code at ff_hot, ff 1.08 V 85 C and
        R2 0.5/37, M1 1.2/0.15, R1 0.5/10, M5 3.28/2,  tt 1.2 V 85 C. At tt the map is chaotic (0.666 nat/cycle,
        M4 1.44/2, M3 3/0.13, M6 0.26/10, M7 0.41/2    776 mV) but the limiter peaks at 5.88 uA against 3.6 uA, so no
                                                       code passes the gate there. ss_cold fails (w - d -0.099 V).
                                                       Loaded step at tt 10.5 mV rms.
B       M4 at the minimum width, 0.26/2 to 0.26/3,     Limiter 2.8 to 4.1 uA at tt, but its bend falls inside the
        as a true limiter                              orbit and the chaotic codes move from point to point.
C       Cap mirror 4 times wider, M5 13.1/2 and        M7 runs in weak inversion and DIBL makes M5 carry 2.4 times its
        M7 1.64/2, then M5 2.4/4 and M7 0.3/4          ratio, so the limiter rises to 8 to 10 uA. In strong inversion
                                                       the cap engages before the vertex, lifts the vertex output and
                                                       the spread collapses.
D       New ladder. M2 4.3/2 at vb (a saturated        Passes at tt (0.522 nat/cycle, 759 mV, w - d +0.005 V, limiter
        current source), R2 0.5/33.4, M1 1.04/0.15,    2.74 uA), ff_hot (0.601, 530 mV) and tt 1.2 V 85 C (0.437,
        R1 0.5/9.8, M5 3.24/2, M4 3.7/2, M6 0.6/2      639 mV). Fails at ff 1.08 V 85 C (spread 473 mV, rarer bit
                                                       17 %) and ss_cold (-0.379 nat/cycle, w - d -0.145 V). 8 of 10
                                                       mismatch samples. Every loaded step fails: 38.1, 2.0, 18.7,
                                                       10.3 and 28.8 mV rms at the five points.
E       D with M2 6/2 to 12/2 so that it stays in      Periodic at every point for all 12 sizes, w - d 0.44 to 0.66 V.
        triode, R2 0.5/33.4 to 0.5/46
F       D with the falling branch at 1.5 and 2 times   Periodic at tt for every variant, because the larger current
        the current (M2, M1, M5 wider, R1 and R2       through the crossing raises the follower drop.
        shorter) and M3 3 to 14 um
G       A's falling branch on the new ladder, M2's     Kept. Passes at four of the five points with its loaded step
        gate on vss. R1 0.5/8.5, M4 3.4/2, M6 0.65/2   (tables below). ss_cold fails.
H       G with the falling branch at 1.25 and 1.4      Periodic at tt for M6 0.6/2 to 0.7/2.
        times the current
I       30 random draws of G's sizes within 15 %       See the paragraph below the loop figures.
        (fixed seed), judged with two independent
        mismatch draws as map I and map II
======= ============================================== ==================================================================

Attempt D's figures come from ``make gate`` on d86c909, G's from the runs named
below, and the others' from the scratch scripts.

Attempt D shows why the DC map is not enough. Its loaded step at tt misses the
map by 105 mV on average for inputs from 0.65 to 0.70 V and by less than
2 mV below 0.60 V and above 0.70 V. There M2 leaves triode, the branch turns
into a cliff (slope about -6), and its output resistance rises beyond what
45 ns can settle. The loop bench on the extracted core at tt (``signoff sim
signoff/texalo.toml loop --corner tt`` on d86c909) gave 0 bad bits and 727 mV
but a residual of 48.3 mV rms, so the pair check refused its exponent.

In G, M2's gate is on vss, which departs from the specification's cell,
where M2 is biased at VB. With M2 at vb (attempts D and E) the branch is a
current-source load that cannot settle, or a triode load too shallow to be
chaotic. The departure is listed in the pending file until it is accepted or
another load is found. With its gate on vss, M2 stays in triode over the
whole orbit (0.4 V across it at 3.6 uA at the vertex at tt), so the load is a resistance
whose value follows the mobility and rises with temperature, and M5's cap
(4.7 uA at tt) lies above the load's current. R1 was searched from 7 to 10 um
and M6 from 0.50/2 to 0.80/2. Narrow periodic windows lie between the
chaotic ones at tt, so many neighbouring sizes pass at ff_hot, ff 1.08 V 85 C
and tt 1.2 V 85 C but not at tt. The kept sizes were the pair with 10 of 10
mismatch samples, both shifted maps and the loaded step passing at tt.

The following table gives ``make gate`` at code 3 on 4765235. The loaded step
carries the drawn core's wiring from ``make core-loads`` on the same commit.

=================== ======== ========= ======== ======== ========= ========= ========= ==========
Point               Exponent Spread    Rarer    Limiter  w (V)     d (V)     w - d (V) Gate, spec
                    (nat/    (mV)      bit      (uA)
                    cycle)
=================== ======== ========= ======== ======== ========= ========= ========= ==========
tt                  0.569    722       0.40     2.62     0.386     0.339     +0.047    pass, pass
ss_cold             -0.838   66        0.00     1.62     0.342     0.418     -0.076    fail, fail
ff_hot              0.678    544       0.26     4.28     0.412     0.240     +0.172    pass, pass
ff 1.08 V 85 C      0.563    512       0.33     2.95     0.344     0.233     +0.111    pass, pass
tt 1.2 V 85 C       0.426    616       0.35     2.75     0.388     0.288     +0.100    pass, pass
=================== ======== ========= ======== ======== ========= ========= ========= ==========

Both 5 mV shifts of the map pass at tt, ff_hot and tt 1.2 V 85 C. At ff
1.08 V 85 C the +5 mV shift misses the gate's spread by 2 mV (498 mV) and
still meets the specification. Code 3 passes in 10 of 10 mismatch samples at
tt. A neighbouring code passes at ff_hot and ff 1.08 V 85 C (code 4) but not
at tt, where code 2 gives 170 mV and code 4 is periodic.

The following table gives the loaded steps of the same run.

=================== ========== ========== ======== ======== ======== ======= ========== =========
Point               Residual   Worst      Exponent Spread   Rarer    Period  Supply     Verdict
                    rms (mV)   (mV)                (mV)     bit              (uA)
=================== ========== ========== ======== ======== ======== ======= ========== =========
tt                  7.0        +22.8      0.746    710      0.48     none    10.86      pass
ss_cold             3.9        -5.8       -0.097   74       0.00     2       7.25       fail
ff_hot              4.3        +14.8      0.602    542      0.35     none    17.17      pass
ff 1.08 V 85 C      7.4        +24.1      0.652    507      0.33     none    12.00      pass
tt 1.2 V 85 C       9.4        +26.9      0.475    611      0.35     none    11.52      pass
=================== ========== ========== ======== ======== ======== ======= ========== =========

The falling branch's output resistance from ``.tf`` of the cell on its ladder
at code 3 (scratch deck) is 195 to 208 kOhm at tt, 242 to 259 kOhm at ss_cold
and 171 to 179 kOhm at ff_hot. With about 60 fF on the output (table below)
that is 12 ns at tt and 15 ns at ss_cold, against 11 ns at ss_cold. Attempts
F and H, which lower it, lose tt. The loaded step settles within 10 mV rms at
the four chaotic points all the same. The loop bench on the whole extracted
circuit does not. It misses its map by 11.8 mV rms at tt and 10.3 mV rms at
ff_hot (clean-clone CI run on 4765235), against 7.0 and 4.3 mV for the loaded
step, and its worst sample at tt lies 26.8 mV off, within the 30 mV pair
check. The loop bench runs 300 cycles to the step's 130 and drives the
extracted core, but the reason for the difference was not isolated. The miss
stays listed as loop_residual.

Cause at ss_cold: the follower drop d is 0.418 V against 0.240 V at ff_hot,
and the falling branch's width w grows only from 0.342 to 0.412 V. No code
brings w - d above zero at ss_cold (-0.038 V at code 2, -0.076 V at code 3),
and every ss point of the chaos map fails (section 16). Raising w at ss_cold
needs a steeper branch, which attempts D and E show the cell cannot settle,
and lowering d needs M3's body at its source or a wider M3, which attempt F
and section 10 show moves tt into a periodic window.

The loop bench's ten mismatch samples at tt (clean-clone CI run on
4765235) are aperiodic in 6 cases, while the gate's own mismatch samples, in
which both maps share one draw, pass in 10 of 10. Drawing map I and map II
apart (20 pairs of fixed-seed draws iterated on their DC maps, scratch
script) gives 15 of 20 aperiodic pairs for G, which agrees with the loop. The
periodic windows between the chaotic ones at tt cause it. Attempt I searched
for sizes with fewer windows. Of its 30 draws, 10 passed the gate at tt, and
the following table gives those with 17 or more aperiodic pairs.

====== ======= ================ ============================= ========================
Draw   Pairs   Code 3 passes    Loaded step at tt             Loaded step at tt 1.2 V
       of 20   the gate at                                    85 C
====== ======= ================ ============================= ========================
6      20      tt, ff 1.08 V    9.2 mV rms, refused (37 mV)   10.3 mV rms, refused
               85 C, tt 85 C
9      18      all but ss_cold  10.8 mV rms, refused (35 mV)  9.8 mV rms, refused
12     20      tt, ff_hot,      9.2 mV rms, passes            6.2 mV rms, passes
               tt 85 C
13     17      all but ss_cold  7.3 mV rms, passes            10.6 mV rms, fails
16     19      tt, ff_hot,      5.2 mV rms, rarer bit 5 %     4.6 mV rms, rarer bit 0
               tt 85 C
20     20      all but ss_cold  10.4 mV rms, refused (38 mV)  9.6 mV rms, refused
====== ======= ================ ============================= ========================

"Refused" means that a sample missed the map by more than the 30 mV pair
check, so the step gives no exponent. The draws with fewer windows have a
steeper falling branch, which the drawn load cannot settle, so none improves
on G in both respects.

Fix: G is kept. ss_cold stays out of reach after the attempts above and
those of section 10, and map_gate_corners stays in the pending file.

The following table gives each node's capacitance before and after the
redraw. Wiring is from ``make core-loads``. The junction is the isolbox of
section 13. The next cell's input is the range that ``make gate`` prints at
tt (at most 12.1 fF at the five points after the redraw). A map output drives
its own wiring, the wiring of the hold node it drives, the 25 fF capacitor and
the next map's input while its switch is on. The devices' own junctions, the
resistors' own capacitance and the slicer's input are in the kit's models and
are not counted here.

=============== ============ ============ ====================
Node            Before (fF)  After (fF)   Junction before (fF)
=============== ============ ============ ====================
hold1           17.9         14.16        none
hold2           21.8         10.85        none
vref_held       17.4         13.75        none
out1            13.3         7.34         18 to 21
out2            21.1         8.74         18 to 21
=============== ============ ============ ====================

The next map's input was 7 to 29 fF at tt before and is 4.7 to 10.9 fF after.
out1 thus drives about 7.3 + 10.9 + 25 + 12.1 = 55 fF and out2 about 8.7 +
14.2 + 25 + 12.1 = 60 fF, against about 95 fF before. The coupling from out1
to hold1 fell from 2.01 to 0.12 fF, from out2 to hold2 from 2.05 to 0.21 fF,
and from hold2 to vb from 5.00 to 0.51 fF (extraction of the first drawn core,
as in section 14, and ``make core-loads`` on 4765235).

16. Chaos map of the kept cell
==============================

``make shmoo`` judges code 3 of the kept cell (4765235) on the DC map at
each process over supply and temperature. The following table gives the
worst-start exponent, the spread, the rarer bit and the number of starts of 50
with a period of 8 or fewer, with the gate's verdict and the specification's.

======= ========== ======== ======== =========== ===== ======== ==== ====
Process Supply (V) Temp (C) Exponent Spread (mV) Bits  Periodic Gate Spec
======= ========== ======== ======== =========== ===== ======== ==== ====
ss      1.08       0        -0.838   66          0.00  50       fail fail
ss      1.08       27       -0.442   117         0.00  50       fail fail
ss      1.08       55       -0.661   156         0.00  50       fail fail
ss      1.08       85       -1.327   178         0.00  50       fail fail
ss      1.20       0        -0.036   64          0.00  50       fail fail
ss      1.20       27       -0.381   123         0.00  50       fail fail
ss      1.20       55       -0.839   173         0.00  50       fail fail
ss      1.20       85       -0.060   202         0.00  0        fail fail
ss      1.32       0        -0.262   75          0.00  50       fail fail
ss      1.32       27       -0.395   127         0.00  50       fail fail
ss      1.32       55       -1.107   186         0.00  50       fail fail
ss      1.32       85       0.402    216         0.00  0        fail fail
tt      1.08       0        0.410    227         0.00  0        fail fail
tt      1.08       27       0.610    677         0.30  0        pass pass
tt      1.08       55       -0.233   641         0.39  50       fail fail
tt      1.08       85       0.129    595         0.39  0        fail pass
tt      1.20       0        -0.077   768         0.41  22       fail fail
tt      1.20       27       0.585    723         0.37  0        pass pass
tt      1.20       55       0.577    673         0.36  0        pass pass
tt      1.20       85       0.412    617         0.35  0        pass pass
tt      1.32       0        0.629    819         0.29  0        pass pass
tt      1.32       27       0.377    764         0.35  0        pass pass
tt      1.32       55       0.487    702         0.34  0        pass pass
tt      1.32       85       0.620    637         0.32  0        pass pass
ff      1.08       0        0.594    646         0.39  0        pass pass
ff      1.08       27       0.543    607         0.40  0        pass pass
ff      1.08       55       0.558    562         0.34  0        pass pass
ff      1.08       85       0.547    511         0.31  0        pass pass
ff      1.20       0        0.733    690         0.36  0        pass pass
ff      1.20       27       0.731    639         0.32  0        pass pass
ff      1.20       55       0.671    587         0.31  0        pass pass
ff      1.20       85       0.602    527         0.31  0        pass pass
ff      1.32       0        0.657    726         0.35  0        pass pass
ff      1.32       27       0.742    668         0.29  0        pass pass
ff      1.32       55       0.711    609         0.29  0        pass pass
ff      1.32       85       0.633    545         0.25  0        pass pass
======= ========== ======== ======== =========== ===== ======== ==== ====

Every ff point passes, eight of the twelve tt points pass and no ss point
passes. At tt the misses are periodic windows (1.08 V at 55 C, 1.2 V at
0 C), an orbit confined to one band (1.08 V at 0 C, 227 mV) and a weak
exponent (1.08 V at 85 C, 0.129 nat/cycle, which meets the specification). At
ss the follower drop exceeds the branch's width at every point, as at
ss_cold (section 15), and only the two hot points at 1.2 and 1.32 V are
aperiodic, with a spread near 0.2 V. The cell therefore does not cover tt
over the whole range either, and no per-die trim applies, because no code
found at ss passes over its range. The plot is ``doc/shmoo.png``.

17. Min-entropy from the bias alone
===================================

The model bench gave the most-common-value estimate of NIST SP 800-90B,
section 6.3.1, as its min-entropy. On the first cut's noisy bits at tt it gave
0.906 bit per bit from 53 % ones (model bench in the clean-clone CI run on
e114b4a), while the same bits had P(1 after 1) = 0.894,
P(0 after 0) = 0.881 and a longest run of 124, and a Markov estimate of 0.167.
The figure measured only the bias, and the health test's design min-entropy of
0.125 came from a run-length study that no script kept.

Every estimate of section 6.3 from 6.3.1 to 6.3.6 is now built with
known-answer tests, the min_entropy figure is the lowest of them, and
``make design-entropy`` sets the health test's design min-entropy from the
lowest at the worst chaotic corner (model datasheet, section 5, and health
test datasheet, section 3). On the kept cell the compression estimate is the
lowest at tt (0.225 bit per bit over 10^6 bits, ``make design-entropy`` on
1052e9c), which gives H = 0.2 and the
cutoffs 201 and 961 in place of 321 and 995.

18. Health bench without a reference
====================================

The health bench checked only that the model's stream raised no alarm, took
any alarm from 1 to the cutoff after a stuck start (308 in the clean-clone CI
run on e114b4a, computed nowhere), and read the cutoffs from the design's own
parameters, so a wrong cutoff in the RTL could not fail it. The quoted mean
times to a false alarm were checked only for being positive.

The testbench now carries a reference of both tests, written from the
standard apart from the RTL, which is compared with the design on every
sample of every case. The cutoffs come from the generator as plusargs. Two
instances at small cutoffs are checked against exact false-alarm figures on a
seeded fair coin, and a unit test recomputes the mean times through an exact
Markov chain of the run length and a direct binomial sum. The health bench
also sweeps its own map table and runs the noise deck at tt, in place of a
committed table and a typed-in sigma of 0.657 mV, which no longer matched the
model bench's 0.661 mV (clean-clone CI run on 4765235).

19. Slow noise counted as fresh
===============================

The model drew the whole hold noise, integrated from 100 Hz to 1 THz, fresh
every cycle. A split of the first cut's tt noise deck at 1 MHz (measured at
the review of e114b4a) gave 0.733 mV below and 0.738 mV above at 0.6 V, 0.159
and 0.552 mV at 0.45 V, and 0.054 and 0.366 mV at 0.75 V, so about half of
the variance at the steep point was slow noise that stays correlated over many
cycles.

The noise deck now integrates each decade below 1 MHz and the band above it,
and the model adds a first-order drift for each slow decade to a fresh draw
(model datasheet, section 3). In the kept cell the slow bands carry 0.198 mV
of the 0.661 mV total at tt, 8 % of the power (clean-clone CI run on
e217763), so the split hardly moves the
model's figures.

20. Loop bench time on this machine
===================================

The loop bench's transient took 264, 250 and 261 s at tt, ss_cold and ff_hot
in the clean-clone CI run on 4765235 (ngspice's elapsed time, 387, 376 and 395
thousand Newton iterations), against a budget of 5 minutes. On b977dba, runs
alone on an idle machine with about the same iterations took 268 to 337 s,
because the CPU time per iteration varied by up to 35 % from run to run. The
budget is therefore not met reliably and stays listed (loop_cpu).

In the clean-clone CI run on 19d8c90 the same transients took 736 to 761 s
with 386 to 394 thousand iterations, and the tt transient alone on the idle
machine after that run took 557 s with 386 thousand, so the time per
iteration varies by more than two times between sessions as well. In the
clean-clone CI run on 84ded13 they took 244 to 251 s with 380 to 394
thousand iterations.

21. Loop at the ends of the ranges at typical
=============================================

The sign-off corners put the ends of the supply and temperature ranges only
with slow and fast transistors. With the range rows added and the loop and
period benches run at typical transistors (``signoff sim signoff/texalo.toml
loop period --corner tt --samples 0`` on 5e5cd43 with the rows added), the
extracted loop of the triode-load cell failed at most ends. The following
table gives the loop bench's figures and the period bench's verdict.

============== ========= ====== ======== =========== ==========
Supply, temp   Bad bits  Ones   Spread   Exponent    Period
                                (mV)     (nat/cycle)
============== ========= ====== ======== =========== ==========
1.08 V, 0 C    300       0      363      0.061       4
1.08 V, 27 C   300       0      395      0.455       none
1.08 V, 85 C   300       0      364      0.530       none
1.20 V, 0 C    300       0      454      0.482       none
1.20 V, 27 C   0         105    683      0.718       none
1.32 V, 0 C    300       0      529      0.430       none
1.32 V, 27 C   0         120    692      0.544       5
1.32 V, 85 C   0         99     599      0.606       none
============== ========= ====== ======== =========== ==========

Three causes were found, with DC sweeps of the cell and a scratch loop of two
cells, their switches and capacitors with ideal phases and the drawn core's
wiring, which followed the extracted loop's verdict at six of seven points.

First, the limiter's bend lay inside the orbit. The limiter follows the
ladder current, which falls with the supply, while the follower's demand at
the top of the orbit does not. Where the top reached the bend, the rising
branch went flat, every orbit point near the top was mapped to nearly the same
value, and the loop fell into a short period or a split orbit.

Second, the loop missed its DC map by 10 to 16 mV rms, and the miss decided
on which side of the band split the orbit fell. About half of it is the
falling branch's settling, 230 kOhm on about 60 fF against a 49 ns phase, and
about half is the open switch. While map I evaluates from the floating hold1,
hold2 changes, out2 follows it, and the 1.16 fF that the switch S2's drawing
put between its two sides can move hold1 by up to about 15 mV. In the
scratch loop on the cell of attempt A below, with the phases twice as long and
no coupling, the miss fell to 1.6 to 2.1 mV rms, and 1.08 V at 0 C was
chaotic.

Third, the margin to the band split falls with the supply. The top of the
orbit lies on the flat top of the map, which follows the supply 1:1, while the
fixed point and the vertex move about 0.25 V/V. The image of the top, measured
between the fixed point and the vertex, therefore moves from near the fixed
point (band split) at 1.08 V to near the vertex (period 3) at 1.32 V, and
with ff at 1.32 V it reaches the vertex first. No sizes found in a search of
about 200 variants of the cell on DC sweeps narrowed that range, because it
comes from the load hanging from the supply.

Three attempts were run through the whole extracted loop at tt.

=========== ============================================ ================================================
Attempt     Change                                       Result
=========== ============================================ ================================================
A           M4 3.4/2 to 4.4/2, so that the limiter's     1.20 V 0 C and every 1.32 V point chaotic with 0
            bend lies above the orbit                    bad bits, but the exponent refused at 1.32 V 0 C
                                                         and 27 C (32.8 and 30.7 mV against the 30 mV
                                                         pair check), 1.08 V still split into one band,
                                                         and the slicer undecided in one cycle at 1.08 V
                                                         0 C, 27 C and 85 C (hold1 at 547 mV each time)
B           A, with the switch couplings hold1-out2 and  1.08 V 27 C and 85 C merged (228 and 123 ones),
            hold2-out1 moved to vss in copies of the     1.08 V 0 C now every bit a one; the miss fell to
            extracted netlist (loop decks rerun in       9.7 to 11.2 mV rms
            ngspice at 1.08 V)
C (kept)    Load 1.25 times the current (M2 0.775/4.4,   See the table below
            R2 0.5/29.6), M1 1.5/0.15, R1 0.5/6, the cap
            M6 0.81/2 and M5 3.15/2, M4 4.6/2; each
            switch drawn with its a side outermost, its
            riser leftmost and a vss track between its a
            and b tracks (hold1-out2 1.16 to 0.61 fF)
=========== ============================================ ================================================

R1 was chosen against the chaos map. At 5.8 um the ff points at 1.32 V 0 C
and 1.2 V 85 C fail the map gate, and at 6.4 um or longer the margin at
1.08 V shrinks further. The following
table gives attempt C (``signoff sim`` loop and period benches at tt on the
kept cell, and the same figures in the clean-clone CI run on 19d8c90).

============== ========= ====== ======== =========== ========== ==========
Supply, temp   Bad bits  Ones   Spread   Exponent    Residual   Period
                                (mV)     (nat/cycle) rms (mV)
============== ========= ====== ======== =========== ========== ==========
1.08 V, 0 C    stopped   49     446      none        none       none
1.08 V, 27 C   300       300    211      0.624       10.3       none
1.08 V, 85 C   0         168    571      0.652       10.6       none
1.20 V, 0 C    0         170    747      0.692       10.8       none
1.20 V, 27 C   0         156    698      0.696       10.8       none
1.32 V, 0 C    0         159    799      refused     11.6       none
1.32 V, 27 C   0         147    742      0.718       10.6       none
1.32 V, 85 C   0         96     615      0.737       10.5       none
============== ========= ====== ======== =========== ========== ==========

At 1.08 V and 0 C the bench stops at cycle 38, where hold1 lies 6.0 mV above
mid-supply and the slicer has not decided when the strobe ends with ph2
rising. The loop itself fails there, not only its bench. The whole top level
(the extracted core, the non-overlap generator and the VB ladder as
schematics, code 3, the bit on a kit flip-flop), started by a supply ramp
from 0 V with the clock after it, keeps hold1 above mid-supply in every
counted cycle, so every bit is the same value; started from other held values
the loop stays mostly on one side of mid-supply. At 1.32 V and 0 C one sample misses
the DC map by 30.7 mV, so the exponent is refused. At 1.08 V and 27 C the
orbit still splits, with the residual above the DC map's margin. Every point
is aperiodic on the period bench.

Fix, partly: attempt C is kept. It meets the function, spread and exponent
figures at six of the eight points, is aperiodic at all eight, and the chaos
map gains tt at 1.08 V 0 C and 1.2 V 0 C and five ss points. The remaining
misses stay listed (function_range, lyapunov_range, spread_range and
function_edges), with the supply dependence above as their cause, which a
load that does not hang from the supply or a slicer with a longer decision
window would address. Both are changes to the specification's structure or
timing and were not made.
