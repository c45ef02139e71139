.. ============================================================================
.. design_review.rst  Design review findings and their coverage
.. ============================================================================

=============================
Texalo design review findings
=============================

The plan was reviewed before design work by reading and hand calculation.
The table below keeps each finding with its failing case, severity, the fix
taken or the reason for none, and the test or run that covers it. A covering
run that belongs to a later stage is named as such. Findings R1 to R3 come
from a second reading of the plan. Cases C1 to C5 come from the review of the
first cut at typical, and findings F1 to F4 from the review of a changed map
cell and bias (a reference-fed ladder and a current-source load), which was
reviewed by working cases at ss_cold and ff_hot with scratch decks and then
withdrawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A limiter near 3 uA lets M1 pull f(1.2 V) to about 30 mV, a superstable
       two-point orbit from both starts.
     - Blocking
     - Three sizings of the specified cell failed (failure notes, section 1),
       so M1 got a source resistor. The map gate runs at all codes and corners.
     - ``make gate`` (passes at tt, codes 3 and 4), startup and loop benches.
   * - DR2
     - The strobe kicks a floating hold1 by 40 to 70 mV but not a driven vref.
     - Blocking
     - vref is sampled onto vref_held by a third switch and capacitor with a
       dummy map input, so the kick is common mode.
     - Loop bench (function rows), offset bench with both nodes floating.
   * - DR3
     - An NMOS pair at a 0.54 V common mode decides too slowly at ss_cold.
     - Blocking at ss_cold
     - NMOS pair sized for the common mode (W/L 4). The quick comparator bench
       gives 0.93 ns to the output at ss_cold for 30 mV.
     - Loop bench prints the time from decision to ph2 rising at each corner.
   * - DR4
     - An exponent of 0.1 to 0.2 sits among periodic windows.
     - Blocking for the period row
     - The gate asks 0.45 nat/cycle for the worst of 50 starts. The loop bench
       prints the block standard error.
     - Period bench (10 samples), loop bench. The offset-table check of the
       model is stage 3 work.
   * - DR5
     - A noisy model compared with a noiseless transient misses 0.1.
     - Blocking for model agreement
     - The agreement row will use a noise-free model run. The loop bench
       prints the residual in 100 mV bins.
     - Model bench, stage 3 work, not built.
   * - DR6
     - A ratiometric vb collapses the PMOS overdrive at ss_cold.
     - Threatens power
     - The ladder hangs from a diode matched in length to M2 and M4. The taps
       sit near 50 mV, so M2 and M4 run with about 0.7 V of overdrive.
     - Power bench at tt. Operating points at the other corners are stage 2
       work.
   * - DR7
     - The hold load was underestimated and the steep branch settles slowly.
     - Degrades settling
     - Cell currents were raised until the limiter peak reached 3.1 uA. The
       loop still misses the DC map by 26.7 mV rms at tt (loop bench, open).
     - Loop bench residual figures.
   * - DR8
     - A models configuration never judges DRC or LVS of the drawn core.
     - Blocks drawn-block checks
     - A second configuration of kind analog arrives with the layout.
     - Stage 2 work, not built.
   * - DR9
     - A false-alarm rate of 2^-20 latches the alarm within seconds.
     - Defeats the alarm
     - 2^-40 for both health tests.
     - Health bench, stage 3 work, not built.
   * - DR10
     - The offset budget used a device's mismatch for a pair.
     - Minor
     - Input devices of 1.0 um2 (the 1.5 um2 pair would load each hold node
       with 18 fF). The offset bench gives 5.5, 5.1 and 6.0 mV sigma at tt,
       ss_cold and ff_hot (sign-off run, one tt sample stopped in ngspice).
     - Offset bench, 30 samples at each corner.
   * - DR11
     - A float tent orbit collapses and independent draws fail the pair check.
     - Minor
     - An exact integer orbit, wide enough for every step, with the pair
       check on.
     - Estimator unit tests.
   * - R1
     - Equal maps can lock hold1 into one band, giving only ones from a
       supply start while every row passes.
     - Blocking
     - The gate judges every start alone and needs both bit values from each.
       The third-iterate condition is printed but not gated, because the
       limiter bend makes the map non-unimodal (failure notes, section 4).
     - ``make gate``, startup bench prints the ones from each start.
   * - R2
     - The map cannot reach 400 mV of spread at ss_cold, and the gate ran at tt
       only.
     - Blocking at ss_cold
     - The gate runs at all three corners with one code. M3's body is tied to
       its source. ss_cold still fails the gate (open).
     - ``make gate``, listed in the pending file.
   * - R3
     - Sizing M4 for M1's full-input current breaks the 3 uA cap unseen.
     - Specification breach
     - The gate prints M4's peak current and needs 3.6 uA or less at tt. R1
       holds M1's full-input current within what M2 and M4 supply.
     - ``make gate`` (3.14 uA at code 3).
   * - C1
     - No code is chaotic at ss_cold: the vertex output (0.33 to 0.38 V) lies
       below M1's knee, so the orbit reaches the flat top.
     - Blocking at ss_cold
     - Four families of sizings were tried (failure notes, section 10). None
       keeps one code chaotic at all corners with a neighbour and with mismatch
       while the loop follows its map. Open.
     - ``make gate`` at every corner, listed in the pending file.
   * - C2
     - The orbit splits into two bands, so hold1 sees 14 % ones at tt and
       0.7 % at ff_hot.
     - Blocking for the function rows
     - The gate needs the rarer bit at 20 % or more for every start alone. The
       loop bench prints the ones at every corner.
     - ``make gate``, loop bench (ones).
   * - C3
     - Mismatch runs stop with "timestep too small" at the self-timed strobe
       fall.
     - Blocking for the period and offset rows
     - The strobe now falls with the ph2 rise instead of at the end of an rhigh
       ramp, and the offset bench steps at 50 ps at most, which removed the
       offset stop. The whole-circuit benches force time points every 0.2 ns
       across the reset. A longer step there leaves Newton at kilovolts on the
       slicer's NOR latch, where MS4P returns NaN, and ngspice restarts every
       shorter step from that iterate (failure notes, section 8).
     - The whole CI run, with no stopped simulation.
   * - C4
     - The loop bench took 565 CPU s for 320 cycles, mostly in two ladders
       that never switch.
     - Threatens the CI time
     - The map is taken from a DC sweep before the transient, and the map
       copy and its ladder leave the transient. The ladder's select tree uses
       single NMOS switches in place of full switches with dummies, which
       brought the bench to 242 to 270 s (failure notes, section 9). Later
       runs with the same Newton iterations took 268 to 337 s, because the
       machine's time per iteration varies, so the budget stays listed.
     - Loop bench CPU time in the README.
   * - C5
     - The loop misses its DC map by 25 mV rms at tt, because hold1 floats
       while the map's input capacitance couples out_1 back onto it.
     - Degrades the exponent estimate
     - The gate prints the cell's input capacitance with its Miller term
       (7 to 29 fF at tt against the 25 fF hold capacitor). On the extracted
       core most of the residual comes from the falling branch, which cannot
       settle at its steepest point on about 100 fF (failure notes, section
       14). The budget of 10 mV rms is not met. Open.
     - Loop bench residual at every corner.
   * - F1
     - With the changed cell, a map output cannot settle in one phase: M2
       supplies 0.22 uA at ss_cold, so a 1 V rising step onto 70 to 120 fF
       reaches 0.57 V of 1.08 V in 46.5 ns. The loop falls into a period of
       1 to 8 at every corner although its DC map is chaotic.
     - Blocking
     - The change was withdrawn and the first cut kept.
     - Loop bench at ss_cold and ff_hot on the changed cell (failure notes,
       section 10).
   * - F2
     - The changed cell's default code passes 4 of 10 mismatch samples at tt
       and has no neighbour at ss_cold.
     - Blocking for the period row
     - Withdrawn with F1.
     - ``make gate``.
   * - F3
     - The start-up pull-down MNS sinks as much as the mirror MPX sources, so
       the start-up device injects a third of a unit at ff_hot.
     - Moderate
     - Withdrawn with F1.
     - Review decks only.
   * - F4
     - The ladder current moved from 2.07 to 4.58 uA and the limiter peak from
       1.67 to 4.91 uA between ss_cold and ff_hot.
     - Moderate
     - Withdrawn with F1.
     - ``make gate`` (limiter peak), bias_startup bench.
