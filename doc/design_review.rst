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
withdrawn. Findings P1 to P5 come from the review of the plan's revision after
the corners, which made the map cell a capped follower. Findings N1 to N6 come
from an independent review of that cell at the sizes of attempt A (failure
notes, section 15), which read only the specification and the design and
worked cases at ss_cold and at ff 1.08 V 85 C. Cases C6 to C10 come from the
review of the first drawn core, and cases C11 to C13 from the review of the
model and the health test. Findings T1 to T5 come from an independent
review of the kept cell, whose M2 has its gate on vss (failure notes, section
15), which read only the specification and the cell's and ladder's netlists
and worked cases with its own scratch decks and its own switches. Case T6
comes from the range rows at typical transistors.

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
     - The map gate asks 0.30 nat/cycle or more of the worst of 50 starts at
       every point, with both 5 mV shifts of the table, and prints 0.45 as an
       aim. The model's design check asks 0.3 nat/cycle and no period of 8 or
       fewer of both shifted tables. The loop bench prints the block standard
       error.
     - Period bench (10 samples), loop bench, ``make gate``, model bench
       (offset_check).
   * - DR5
     - A noisy model compared with a noiseless transient misses 0.1.
     - Blocking for model agreement
     - The agreement row uses the noise-free model run, and the noisy run's
       error is printed only. The loop bench prints the residual in 100 mV
       bins.
     - Model bench (model_lyapunov, met at tt and ff_hot and listed at
       ss_cold).
   * - DR6
     - A ratiometric vb collapses the PMOS overdrive at ss_cold.
     - Threatens power
     - The ladder hangs from a PMOS diode of the same length as M4 and M6
       (2 um), with taps from about 0.45 V down in 25 mV steps, so vb follows
       the PMOS threshold. M2's gate is on vss.
     - Power bench at tt. Operating points at the other corners are stage 2
       work.
   * - DR7
     - The hold load was underestimated and the steep branch settles slowly.
     - Degrades settling
     - The output's load fell to about 60 fF and the load became a triode
       PMOS in series with rhigh (failure notes, section 15).
     - Loop bench residual figures.
   * - DR8
     - A models configuration never judges DRC or LVS of the drawn core.
     - Blocks drawn-block checks
     - ``signoff/core.toml``, of kind analog, judges the drawn core's DRC, LVS
       and its own row.
     - ``signoff run signoff/core.toml`` in CI (DRC and LVS pass on cb593eb,
       core_spread listed at ss_cold).
   * - DR9
     - A false-alarm rate of 2^-20 latches the alarm within seconds.
     - Defeats the alarm
     - 2^-40 for both health tests, which gives 353.1 h between false alarms
       at 10 MS/s for an IID source at the design min-entropy of 0.15.
     - Health bench (health_bench row), and a unit test that recomputes the
       mean times by an independent route.
   * - DR10
     - The offset budget used a device's mismatch for a pair.
     - Minor
     - Input devices of 1.0 um2 (the 1.5 um2 pair would load each hold node
       with 18 fF). On the extracted core the offset bench gives 10.0, 8.8 and
       11.6 mV sigma at tt, ss_cold and ff_hot over 30 samples (clean-clone CI
       run on cb593eb), within the 15 mV row but about twice the input pair's
       own 5.5 mV.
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
     - ``make gate`` (2.62 uA at code 3 on 4765235).
   * - C1
     - No code is chaotic at ss_cold: the vertex output (0.33 to 0.38 V) lies
       below M1's knee, so the orbit reaches the flat top.
     - Blocking at ss_cold
     - Four families of sizings were tried (failure notes, section 10) and
       eight more on the capped-follower cell (section 15). None keeps one
       code chaotic at ss_cold while the loop follows its map. Open.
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
       core most of the residual came from the falling branch, which could
       not settle at its steepest point on about 100 fF (failure notes,
       section 14). The redrawn core drives about 60 fF, and the kept cell's
       loaded step misses its map by 3.9 to 9.4 mV rms at the five points
       (section 15).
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
   * - P1
     - At ff_hot the resistor-load cell's vertex current is the supply less
       the vertex output over the load, so a reference-fed cap on M1 cannot
       lower the vertex. Reaching tt's margin at ff_hot needs a mean falling
       slope of 3.6 against 2.2 to 2.4.
     - Blocking at ff_hot
     - The falling branch's load is M2 in triode at full drive in series with
       rhigh, whose resistance rises with temperature. The cap (4.7 uA at tt)
       lies above the load's 3.6 uA, so it does not set the vertex.
     - ``make gate``: code 3 passes at ff_hot (w - d +0.172 V).
   * - P2
     - Settling to 2 % at ss_cold on 95 fF needs about 91 kOhm at tt and a
       crossbar current above 3.6 uA.
     - Blocking for the loop rows
     - The core was redrawn to about 60 fF on each map output. The falling
       branch's output resistance stays at 195 to 259 kOhm, 12 ns at tt and
       15 ns at ss_cold against the 11 ns aimed at, but the loaded step
       settles within 10 mV rms at the four chaotic points.
     - ``make gate`` loaded step, ``make core-loads`` (failure notes,
       section 15).
   * - P3
     - At 91 kOhm the cells, the cap and a 1:2 cap mirror take the power at tt
       to 34.5 to 36.6 uW.
     - Threatens power
     - Cap mirror at 1:8 (M5 3.28/2 over M7 0.41/2) from a 0.59 uA reference.
       The loaded step prints the supply current (10.86 uA at tt).
     - ``make gate`` loaded step, power bench.
   * - P4
     - The resistor-load cell's code moves its vertex by 7 to 9 mV, and a tt
       die trimmed at 1.2 V 27 C still fails at 85 C.
     - Blocks a per-die trim
     - No trim. The ladder now moves the limiter from 1.11 to 5.81 uA over
       the codes at tt, and ``make shmoo`` shows that no code passes over
       the ss range, so no trim could rescue it.
     - ``make shmoo`` (failure notes, section 16).
   * - P5
     - ff at 1.08 V and 85 C was worse than ff_hot, and the gate looked at
       three corners only.
     - Blocking
     - The gate's DC part and loaded step run at ff 1.08 V 85 C and tt 1.2 V
       85 C as well.
     - ``make gate`` (code 3 passes at both).
   * - N1
     - No chaos at ss_cold: a four-cycle with -0.44 nat/cycle, its minimum on
       the flat top. No code and no single size change helps.
     - Blocking at ss_cold
     - Not fixed. The follower drop exceeds the branch's width at every ss
       point (failure notes, sections 15 and 16).
     - ``make gate``, ``make shmoo``, listed in the pending file.
   * - N2
     - The old ladder gives vb of 5 to 90 mV, its diode takes more than 1 V,
       and the select pins move nothing.
     - Moderate
     - Ladder rebuilt on rhigh with its diode at about 0.45 V, 25 mV taps and
       transmission-gate selection (2.01 uA at tt, code 3 at 0.672 V).
     - ``make gate`` (limiter over the codes), bias_startup bench.
   * - N3
     - M4 never limits, so the crossbar current reaches 6 uA.
     - Moderate
     - M4 mirrors the new ladder (3.4/2). The limiter peak is 2.62 uA at tt.
     - ``make gate``.
   * - N4
     - The falling branch's output resistance of 204 to 284 kOhm leaves 5.2,
       9.3 and 6.2 % of a step unsettled at 45 ns on 60 fF at tt, ss_cold and
       ff_hot.
     - Moderate
     - Partly. The kept cell's output resistance is 195 to 259 kOhm, and its
       loaded step misses the map by 7.0, 3.9 and 4.3 mV rms at tt, ss_cold
       and ff_hot.
     - ``make gate`` loaded step.
   * - N5
     - ff 1.08 V 85 C is fragile (DC exponent -0.055 to 0.24 over small
       changes, loop 0.30).
     - Moderate
     - The kept cell passes there with 0.563 nat/cycle on the DC map and
       0.652 in the loaded step.
     - ``make gate``.
   * - N6
     - M5 runs in triode at ss_cold, so the cap does not hold near the
       vertex.
     - Minor
     - Accepted. At ss_cold M5 leaves triode only above 0.85 V at the input
       and adds to R1's degeneration below it. ss_cold fails on the follower
       drop in any case.
     - Operating points at ss_cold (scratch deck).
   * - C6
     - Bias at the rail: the old ladder's taps lay below 0.1 V, so no code
       reached ss.
     - Blocking at ss
     - Ladder rebuilt (N2). No code passes at ss_cold all the same (N1).
     - ``make gate`` at the five points.
   * - C7
     - The falling branch was too slow for the drawn load.
     - Blocking for the loop rows
     - Triode load, smaller output load (P2).
     - ``make gate`` loaded step at the five points, loop bench residual.
   * - C8
     - The exponent was reported on a periodic orbit.
     - Blocking for the lyapunov row
     - The pair check of the loop and model benches falls to 30 mV, so a
       loop that misses its map by more gets no exponent.
     - Pair check unit test (a record 40 mV off its map is refused).
   * - C9
     - A map's output was coupled to its own input by 2.0 fF.
     - Degrades the map
     - The map's input and output risers are parted by a supply track
       (0.12 and 0.21 fF).
     - ``make core-loads`` prints both couplings.
   * - C10
     - w - d grew 0.32 V from ss_cold to ff_hot.
     - Blocking at ss_cold
     - The kept cell's w - d runs from -0.076 V at ss_cold to +0.172 V at
       ff_hot, 0.25 V, still with no room at ss_cold.
     - ``make gate`` prints w, d and w - d at the five points.
   * - C11
     - The min_entropy figure was the most-common-value estimate alone, which
       sees only bias. It gave 0.906 bit/bit on model bits whose Markov
       estimate is 0.167 (model bench on e114b4a), and the health test's
       cutoffs rested on neither.
     - Blocking for the health test's cutoffs
     - Every estimate of NIST SP 800-90B, sections 6.3.1 to 6.3.6, with
       known-answer tests. min_entropy is the lowest, and the health test's
       design min-entropy is the lowest at the worst chaotic corner, rounded
       down (0.2 from 0.225 at tt, ``make design-entropy`` on 1052e9c).
     - Unit tests of the estimates, model bench at every corner,
       ``make design-entropy``.
   * - C12
     - The health bench had no reference. It checked only that the model
       stream raised no alarm, accepted any alarm up to the cutoff after a
       stuck start, and read the cutoffs from the design itself.
     - Blocking for the health_bench row
     - A reference of both tests in the testbench is compared with the design
       on every sample of every case. The cutoffs come from the generator,
       and two small instances check the false-alarm rates on a seeded fair
       coin against exact figures.
     - Health bench (18 cases), unit tests of the mean times.
   * - C13
     - The model drew its whole hold noise fresh every cycle, while about
       half of the first cut's noise power at the steep point lay below
       1 MHz and stays correlated over many cycles.
     - Minor for the kept cell
     - The model draws the noise above 1 MHz fresh and adds a first-order
       drift for each decade below it. In the kept cell 8 % of the noise
       power at tt lies below 1 MHz (clean-clone CI run on e217763).
     - Model bench (noise_fresh_mv and noise_slow_mv), unit tests of the
       slow bands.
   * - T1
     - ss_cold at code 3: the DC map settles on a period-4 orbit (0.482,
       0.900, 0.417 and 1.018 V, orbit gain 0.22, -0.745 nat/cycle), on the
       flat top below M1's turn-on and on the rising branch above 0.97 V,
       where M4 saturates. The slow MOS model alone causes it, and codes 1 to
       7 fail as well. M4 at twice the width stays periodic and raises the
       crossbar current at tt to 3.21 uA.
     - Blocking at ss_cold
     - Not fixed (N1). The departure of M2's bias is listed in the pending
       file (map_cell_m2_bias).
     - ``make gate``, ``make shmoo``, listed in the pending file.
   * - T2
     - A single full step leaves 31 to 42 mV at tt and 70 to 85 mV at
       ss_cold at the end of the 45 ns phase (output resistance 200 and
       249 kOhm, about 80 fF with the next cell's Miller load). In the
       review's own loop with its own switches, the tt attractor split into
       two bands (spread 0.22 V).
     - Moderate
     - Not fixed. The loaded step with the project's switches and the drawn
       wiring misses its DC map by 7.0 mV rms at tt, and the loop bench on
       the extracted core spans 683 mV at tt with no band split (clean-clone
       CI run on 4765235). The residual stays listed (loop_residual).
     - ``make gate`` loaded step, loop bench residual and spread.
   * - T3
     - The vertex and the falling branch no longer follow vb, so the code
       moves only M4 and the cap. Only code 3 is chaotic at tt.
     - Moderate
     - Not fixed. The code cannot rescue a corner, and no trim is claimed.
       Listed with the bias departure (map_cell_m2_bias).
     - ``make gate`` (codes at every point), ``make shmoo``.
   * - T4
     - With M2's gate on vss the map moves 0.93 V/V with vdd at vin = 0.5 V,
       and a 50 mV supply step in 1 ns moves the held sample by 30 mV.
     - Moderate
     - Partly fixed. On the extracted core at tt the loop meets its rows at
       1.2 V 0 C and 1.08 V 85 C and keeps its bits at every 1.32 V point,
       but splits into one band at 1.08 V 27 C and fails at 1.08 V 0 C,
       where every bit is the same value after a supply ramp; those rows
       stand pending (failure notes, section 21).
     - Range rows, ``make shmoo`` (tt at 1.08, 1.2 and 1.32 V).
   * - T5
     - M4 peaks at 4.28 uA at ff_hot.
     - Minor
     - None. M4 is now wider and peaks at 5.65 uA at ff_hot, the cap of
       3.6 uA holds at tt (3.47 uA), and power at tt is 16.8 uW.
     - ``make gate`` (limiter peak), power bench.
   * - T6
     - At tt the loop split or fell into short periods at the range ends.
     - Moderate
     - The limiter was widened, the load current raised and the switches
       redrawn. The 1.08 V misses stay pending (failure notes, section 21).
     - Range rows, period bench.
