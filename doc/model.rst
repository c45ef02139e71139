.. ============================================================================
.. model.rst  Real-number model of the map loop
.. ============================================================================

=================
Texalo loop model
=================

texalo_model (``model/texalo_model.sv``) is a real-number SystemVerilog model
of the two map cells in their loop. On every rising clock edge it iterates

    h2(n) = f_I(h1(n)) + e1(n),   h1(n+1) = f_II(h2(n)) + e2(n),

and drives raw_bit(n) high where h1(n) > vref + v_os. Both maps read one table,
because the two cells are equal, and interpolate it linearly. e1 and e2 are
Gaussian draws of one sigma from a seeded splitmix64 generator (Box-Muller),
so a seed gives the same stream in any simulator. The model runs in Icarus
Verilog 13 with ``iverilog -g2012``.

1. Ports and settings
=====================

The following table lists the ports.

======= ========= =====================================================
Port    Direction Function
======= ========= =====================================================
clk     input     one loop cycle per rising edge
rst_n   input     active low, loads the initial values and the seed
sel     input     select code (3 bits), picks the table
raw_bit output    h1 sliced at vref + v_os, registered on clk
======= ========= =====================================================

The settings are read as plusargs at time 0. A parameter of the same name in
capitals gives each default.

============== ======= =====================================================
Plusarg        Default Meaning
============== ======= =====================================================
+map_dir=      .       folder of the tables
+map_prefix=   code    table file is map_dir/PREFIX<sel>.dat
+sigma=        0       noise per map step (V rms), 0 turns it off
+seed=         1       seed of the noise generator
+vref=         0.6     slicer reference (V)
+v_os=         0       slicer offset (V)
+h1_init=      0.6     h1 after reset (V)
+h2_init=      0.6     h2 after reset (V)
+trace=        none    file that receives cycle, h1, h2 and bit of every cycle
============== ======= =====================================================

The table of a code is read on the first clock edge at that code and again
whenever sel changes. ``model/model_run.sv`` is a free-running clock and
reset around the model for command-line runs (+sel= and +cycles= are
required there).

2. Map tables
=============

A table holds a generator line, a row count line (``# rows N``) and one
``vin vout`` pair in volts a line, with vin strictly ascending. The model stops
with $fatal, and vvp exits non-zero, when a table is missing, empty, garbled,
not ascending in vin, shorter than its row count, or cut within a line, and
when a sample falls outside the table. Rows are written with 17 significant
digits, so the model and the Python side interpolate the same numbers.

The tables of all eight codes at tt, from the map gate's DC sweep of map_cell
on its own ladder, are kept in ``tests/cases/model_tt`` and are rewritten by
``make model-cases``. A bench reads them with ``+map_dir=tests/cases/model_tt``
and the default code on sel (3), and the defaults of vref and the initial
values suit tt. The sweep runs from 0 to 1.35 V in 1 mV steps.

3. Hold noise
=============

The noise sigma is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The noise deck
(``benches/model_noise.sp``) places map I at the default code on its ladder,
S1 held on, C2 (cap_cmim, 4.08 x 4.08 um), the wire loads and map II as the
load of hold2. The output noise at hold2 is integrated from 100 Hz, the
inverse of the 10 ms record of 100k cycles, to 1 THz, at inputs of 0.3, 0.45,
0.6, 0.75 and 0.9 V. The model takes the rms of the five results as its sigma.
The deck forces the sparse solver, because KLU gives wrong .noise results.

The following table gives the result at tt beside kT/C of a 25 fF capacitor.

================================ ===========
Figure                           tt
================================ ===========
hold2 noise, rms of five inputs  0.657 mV
lowest and highest of the five   0.356 and 1.100 mV
kT/C of 25 fF at 27 C            0.407 mV
================================ ===========

The map cell's gain lifts the noise above kT/C on the steep branch near 0.6 V,
and the map II gate adds capacitance, which lowers it elsewhere.

The kit's rhigh is a compiled r3_cmc model, so its thermal noise was checked
before any noise figure was used. ``benches/model_resistor_noise.sp`` feeds
R1 of map_cell (0.5/31.5 um) and one ladder segment (0.5/2 um) with a test
current and compares the noise density at 1 MHz with 4kTR of the impedance
read at the same node. It also integrates the noise of R1 across one hold
capacitor and compares it with kT/C of the capacitance read at 1 GHz. The
model bench repeats the check at every corner.

============================================== ======
Check at tt                                    Ratio
============================================== ======
R1 density squared over 4kTR (102.3 kOhm)      1.000
ladder segment density squared over 4kTR       1.000
R1 across C2, integrated rms over sqrt(kT/C)   1.020
============================================== ======

4. Model bench
==============

The model bench (``benches/model.py``) is a command bench. At each corner it
runs the loop bench's DC sweep, the two noise decks and the model in Icarus
for 100k cycles after 20, with noise off, with noise on, and with the table
shifted by +5 mV and by -5 mV. It then runs the loop bench's transient deck
for 300 cycles after 20. Both exponents come from the same DC slopes through
the loop exponent estimator, with its pair check at 1 nV for the noiseless
model, eight sigma for the noisy model and 150 mV for the transistors.

The following table lists the figures.

============================== ==========================================================
Figure                         Meaning
============================== ==========================================================
lyapunov                       model exponent, noise off (nat/cycle)
lyapunov_noisy                 model exponent, noise on
lyapunov_transistor            exponent of the transistor loop, 300 cycles
lyapunov_transistor_sem        its block standard error
lyapunov_error                 magnitude of lyapunov less lyapunov_transistor
lyapunov_noisy_error           the same with noise on, printed only
min_entropy                    most-common-value estimate (NIST SP 800-90B, section 6.3.1) on the 100k noisy bits
ones_share                     share of ones in those bits
noise_sigma_mv                 model sigma, with its lowest and highest input (section 3)
noise_ktc_mv                   kT/C of 25 fF at the corner's temperature
resistor_noise_ratio_map       R1 noise check (section 3)
resistor_noise_ratio_ladder    ladder segment noise check
resistor_capacitor_noise_ratio R1 across a hold capacitor against kT/C
offset_lyapunov_min            lower model exponent of the two shifted tables
offset_periodic                1 where either shifted run shows a period of 8 or fewer
offset_check                   1 where the exponent is 0.3 or more and no period appears
============================== ==========================================================

The following table gives the figures of ``signoff sim signoff/texalo.toml
model`` on the schematic netlists with estimated wire loads.

=========================== ======== ======== ========
Figure                      tt       ss_cold  ff_hot
=========================== ======== ======== ========
lyapunov                    0.683    -0.061   0.855
lyapunov_noisy              0.631    -0.060   0.775
lyapunov_transistor         0.543    -0.057   0.656
lyapunov_transistor_sem     0.034    0.000    0.075
lyapunov_error              0.141    0.005    0.199
min_entropy                 0.895    0        0.469
ones_share                  0.534    0        0.281
noise_sigma_mv              0.657    0.503    0.709
noise_ktc_mv                0.407    0.388    0.445
resistor_noise_ratio_map    1.000    1.000    1.000
offset_lyapunov_min         0.287    -0.081   -0.017
offset_periodic             0        1        1
=========================== ======== ======== ========

The model meets the specification's 0.1 nat/cycle at ss_cold, where both the
model and the transistor loop settle to one point, and misses it at tt
(0.141) and ff_hot (0.199). Both misses come from the loop's residual against
the DC map, which the model does not carry. At tt the transistor orbit is
split into two bands (hold1 from 0.40 to 0.61 V, 22% ones), while the model
on the same table merges them (53% ones). The loop's samples lie 22 to 52 mV
above the DC map, on average, for inputs from 0.55 to 0.65 V, where the map
is steepest, and this moves the loop across the band-merging point. At
ff_hot both orbits span 0.39 to 0.91 V with 28 to 30% ones, but the samples
lie 10 to 14 mV below the map at 0.35 to 0.45 V and 32 mV above it at 0.45 to
0.5 V, so the two orbits weight the steep branch differently. The 300-cycle
transistor exponent also carries a block standard error of 0.075 nat/cycle
there. The design check fails at every corner. The -5 mV shift lowers the
model exponent to 0.287 at tt, and at ff_hot one shift ends in a periodic
orbit.

In the models configuration the transistor loop runs on the extracted
chaos_core. The following table gives the figures of the clean-clone CI run
(``bash .ci/run`` on commit 4765235), with the map cell's load a triode PMOS
in series with rhigh and the core redrawn without isolated p-wells (failure
notes, section 15).

=========================== ======== ======== ========
Figure                      tt       ss_cold  ff_hot
=========================== ======== ======== ========
lyapunov                    0.635    -0.834   0.724
lyapunov_noisy              0.609    -0.845   0.714
lyapunov_transistor         0.718    0.039    0.676
lyapunov_transistor_sem     0.027    0.025    0.038
lyapunov_error              0.083    0.874    0.048
min_entropy                 0.920    0        0.561
ones_share                  0.476    0        0.326
noise_sigma_mv              0.661    0.578    0.712
offset_lyapunov_min         0.481    -1.092   0.655
offset_periodic             0        1        0
=========================== ======== ======== ========

The model now meets the agreement row at tt and ff_hot. At ss_cold the model
settles at one point, while the transistor loop stays on a 69 mV orbit whose
DC slopes give 0.039 nat/cycle, so the row misses there by 0.874. The design
check passes at tt and ff_hot and fails at ss_cold. The model is not changed
to follow the transistors, because its tables must be the DC sweep. The
min-entropy is the most-common-value estimate alone.

5. Codes and corners
====================

``make bifurcation`` sweeps all eight codes at every corner, runs the model
on each table with noise off for 300 cycles after 1000, and writes
``doc/bifurcation.png`` and ``doc/map_codes.png``. It is not part of CI.

.. image:: bifurcation.png

.. image:: map_codes.png

The following table gives the model exponent (nat/cycle) of each code over
those 300 cycles, from the run plotted above. A period of 8 or fewer is given
in parentheses.

===== =========== =========== ===========
Code  tt          ss_cold     ff_hot
===== =========== =========== ===========
0     -2.773 (1)  -1.445 (1)  -2.676 (1)
1     -0.362 (1)  -0.191 (1)  -1.575 (1)
2     0.155       -0.684 (2)  0.700
3     0.557       -0.838 (2)  0.711
4     -1.056 (2)  -2.450 (1)  0.731
5     -0.014 (4)  -4.330 (1)  -0.270 (4)
6     0.391       -4.197 (1)  0.787
7     0.464       -3.460 (1)  0.959
===== =========== =========== ===========

At ss_cold every code settles to one point or a period of 2, so the model
there gives a negative exponent. At tt only codes 2, 3, 6 and 7 are
aperiodic, and codes 2, 6 and 7 keep to one band (all ones).
