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
the hold noise of the two nodes. Each is a fresh Gaussian draw every cycle
plus a slow drift of its own node, one first-order process for each band
below 1 MHz:

    x_k(n+1) = a_k x_k(n) + sigma_k sqrt(1 - a_k^2) g(n),

where g(n) is a unit Gaussian draw and every x_k starts from its stationary
spread. The draws come from a seeded splitmix64 generator (Box-Muller), so a
seed gives the same stream in any simulator. The model runs in Icarus Verilog
13 with ``iverilog -g2012``.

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
+sigma=        0       fresh noise per map step (V rms), 0 turns it off
+slow_bands=   0       number of slow drift bands, up to 8
+slow_sigmaK=  none    rms of band K (V), needed for every band
+slow_decayK=  none    a_K of band K, from 0 up to but not including 1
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
on its own ladder, are kept in ``tests/cases/model_tt`` for the unit tests and
are rewritten by ``make model-cases``. The benches sweep their own tables at
their corner. The sweep runs from 0 to 1.35 V in 1 mV steps.

3. Hold noise
=============

The noise figures are estimates, because ngspice has no periodic noise
analysis and its devices are silent in transient. The noise deck
(``benches/model_noise.sp``) places map I at the default code on its ladder,
S1 held on, C2 (cap_cmim, 4.08 x 4.08 um), the wire loads and map II as the
load of hold2. The output noise at hold2 is integrated over each decade from
100 Hz, the inverse of the 10 ms record of 100k cycles, to 1 MHz, and from
1 MHz to 1 THz, at inputs of 0.3, 0.45, 0.6, 0.75 and 0.9 V. The power of each
band is averaged over the five inputs. The deck forces the sparse solver,
because KLU gives wrong .noise results.

Noise above 1 MHz, a tenth of the sample rate, is drawn fresh every cycle.
Each decade below it becomes a first-order drift whose corner sits at the
decade's geometric centre f_c, so a_k = exp(-2 pi f_c / 10 MHz). This split is
an estimate. It places a decade's variance at one corner, treats the band from
1 to 10 MHz as uncorrelated from one cycle to the next, and takes the two hold
nodes as independent, because each is driven by a map cell of its own.

The following table gives the split at tt (``signoff sim signoff/texalo.toml
model`` bench at tt in the clean-clone CI run on 19d8c90), as the model uses
it.

================= ========== ========== ==================
Band              rms        a_k        correlation time
================= ========== ========== ==================
100 Hz to 1 kHz   0.075 mV   0.9998     5,033 cycles
1 kHz to 10 kHz   0.076 mV   0.9980     503 cycles
10 kHz to 100 kHz 0.086 mV   0.9803     50 cycles
100 kHz to 1 MHz  0.153 mV   0.8198     5.0 cycles
1 MHz to 1 THz    0.657 mV   fresh
slow bands        0.206 mV
total             0.688 mV
kT/C of 25 fF     0.407 mV
================= ========== ========== ==================

The total at the five inputs runs from 0.512 mV (0.3 V) to 0.957 mV (0.6 V).
The map cell's gain lifts the noise above kT/C on the steep branch near 0.6 V,
and the map II gate adds capacitance, which lowers it elsewhere. Only 9 % of
the noise power lies below 1 MHz in this cell, so the slow drift hardly
changes the model's figures.

The kit's rhigh is a compiled r3_cmc model, so its thermal noise was checked
before any noise figure was used. ``benches/model_resistor_noise.sp`` feeds
an rhigh of R1's size (0.5/6 um) and one ladder segment (0.5/2 um) with a
test current and compares the noise density at 1 MHz with 4kTR of the
impedance read at the same node. It also integrates the noise of that
resistor across one hold capacitor and compares it with kT/C of the
capacitance read at 1 GHz. The model bench repeats the check at every corner,
and the following table gives it at tt (clean-clone CI run on 19d8c90).

============================================== ======
Check at tt                                    Ratio
============================================== ======
R1 density squared over 4kTR                   1.000
ladder segment density squared over 4kTR       1.000
R1 across C2, integrated rms over sqrt(kT/C)   1.003
============================================== ======

4. Model bench
==============

The model bench (``benches/model.py``) is a command bench. At each corner it
runs the loop bench's DC sweep, the two noise decks and the model in Icarus
for 100k cycles after 20, with noise off, with fresh and slow noise on, and
with the table shifted by +5 mV and by -5 mV. It then runs the loop bench's
transient deck for 300 cycles after 20. Both exponents come from the same DC
slopes through the loop exponent estimator, with its pair check at 1 nV for
the noiseless model, eight times the total noise for the noisy model and
30 mV for the transistors.

The following table lists the figures.

====================================== ==========================================================
Figure                                 Meaning
====================================== ==========================================================
lyapunov                               model exponent, noise off (nat/cycle)
lyapunov_noisy                         model exponent, noise on
lyapunov_transistor                    exponent of the transistor loop, 300 cycles
lyapunov_transistor_sem                its block standard error
lyapunov_error                         magnitude of lyapunov less lyapunov_transistor
lyapunov_noisy_error                   the same with noise on, printed only
min_entropy_most_common_value          estimates on the 100k noisy bits (section 5)
min_entropy_collision
min_entropy_markov
min_entropy_compression
min_entropy_t_tuple
min_entropy_longest_repeated_substring
min_entropy                            lowest of the six estimates
ones_share                             share of ones in those bits
noise_sigma_mv                         total hold noise, with its lowest and highest input
noise_fresh_mv, noise_slow_mv          the parts above and below 1 MHz (section 3)
noise_ktc_mv                           kT/C of 25 fF at the corner's temperature
resistor_noise_ratio_map               R1 noise check (section 3)
resistor_noise_ratio_ladder            ladder segment noise check
resistor_capacitor_noise_ratio         R1 across a hold capacitor against kT/C
offset_lyapunov_min                    lower model exponent of the two shifted tables
offset_periodic                        1 where either shifted run shows a period of 8 or fewer
offset_check                           1 where the exponent is 0.3 or more and no period appears
====================================== ==========================================================

In the models configuration the transistor loop runs on the extracted
chaos_core. The following table gives the figures of the clean-clone CI run
(``bash .ci/run`` on commit 19d8c90).

====================================== ======== ======== ========
Figure                                 tt       ss_cold  ff_hot
====================================== ======== ======== ========
lyapunov                               0.670    -1.465   0.731
lyapunov_noisy                         0.673    -1.481   0.719
lyapunov_transistor                    0.696    -0.502   0.683
lyapunov_transistor_sem                0.031    0.004    0.023
lyapunov_error                         0.026    0.963    0.048
min_entropy_most_common_value          0.985    0.988    0.553
min_entropy_collision                  0.159    1        0.400
min_entropy_markov                     0.301    0.008    0.482
min_entropy_compression                0.184    0        0.289
min_entropy_t_tuple                    0.424    0        0.464
min_entropy_longest_repeated_substring 0.571    0        0.670
min_entropy                            0.159    0        0.289
ones_share                             0.501    0.5      0.322
noise_sigma_mv                         0.688    0.607    0.710
noise_fresh_mv                         0.657    0.576    0.687
noise_slow_mv                          0.206    0.192    0.180
offset_lyapunov_min                    0.660    -1.997   0.678
offset_periodic                        0        1        0
====================================== ======== ======== ========

The model meets the agreement row at tt and ff_hot. At ss_cold the model
settles into a period of 2, while the transistor loop stays on a 269 mV orbit
whose DC slopes give -0.502 nat/cycle, so the row misses there by 0.963. The design
check passes at tt and ff_hot and fails at ss_cold. The model is not changed
to follow the transistors, because its tables must be the DC sweep.

The collision estimate is the lowest at tt and the compression estimate at
ff_hot, so min_entropy misses the stretch row's 0.9 bit/bit at both. The
most-common-value estimate alone would give 0.985 at tt, because the bits are
nearly balanced there, but the orbit's correlation from one cycle to the next
shows in every other estimate. At ss_cold the model's bits alternate in a
period of 2, so the most-common-value and collision estimates stay high while
the Markov, compression and tuple estimates fall to 0 or nearly 0.

5. Min-entropy
==============

``python/texalo/entropy.py`` gives the min-entropy estimates of NIST SP
800-90B, section 6.3, for binary samples: most common value (6.3.1), collision
(6.3.2), Markov (6.3.3), compression (6.3.4), t-tuple (6.3.5) and longest
repeated substring (6.3.6). The min_entropy figure is the lowest of the six.
The most-common-value estimate sees only the bias, and the others see the
correlation between bits that the loop's orbit leaves. The prediction
estimates of sections 6.3.7 to 6.3.10 are not built, so the figure can still
lie above what a full assessment would give.

The t-tuple and longest-repeated-substring estimates count every tuple length
up to the longest repeat, which reaches the sequence's length on a periodic or
stuck stream. They read the counts of all lengths from one suffix array and
its longest-common-prefix array, in a time that grows linearly with the
sequence's length.

The unit tests (``tests/test_entropy.py``) run each estimate on known inputs.
The following table lists them.

============================== ==============================================================
Input                          Expected
============================== ==============================================================
seeded fair coin, 10^6 bits    every estimate near 1 (collision above 0.85 and compression
                               above 0.75, whose statistics are flat near a fair coin)
seeded IID bits, p(1) = 0.7    most common value, collision and Markov at -log2 0.7 = 0.515
                               within their margins, t-tuple from 0.43 up to the most
                               common value, compression from 0.315 to 0.330 and longest
                               repeated substring near the collision entropy of 0.786
first-order Markov chain       Markov estimate at its value from the known transitions
(P01 = 0.1, P10 = 0.2)         (0.1554)
0101...                        Markov exactly 1/128, compression 0, tuple estimates and the
                               lowest below 0.001, most common value above 0.97 and
                               collision exactly 1
stuck stream                   every estimate 0
empty, short, 2-D or           refused
non-binary input
============================== ==============================================================

The tuple counts from the suffix array are also checked against a direct
count of every tuple on short random sequences.

6. Codes and corners
====================

``make bifurcation`` sweeps all eight codes at every corner, runs the model
on each table with noise off for 300 cycles after 1000, and writes
``doc/bifurcation.png`` and ``doc/map_codes.png``. It is not part of CI.

.. image:: bifurcation.png

.. image:: map_codes.png

The following table gives the model exponent (nat/cycle) of each code over
those 300 cycles, from the run plotted above (``make bifurcation`` on
19d8c90). A period of 8 or fewer is given in parentheses.

===== =========== =========== ===========
Code  tt          ss_cold     ff_hot
===== =========== =========== ===========
0     -3.071 (1)  -2.582 (1)  -3.032 (1)
1     -0.741 (1)  -1.004 (1)  -0.064 (1)
2     0.141       -0.149 (2)  0.411
3     0.665       -1.465 (2)  0.711
4     0.669       -0.770 (2)  0.493
5     0.756       -1.000 (1)  -1.455 (3)
6     -0.684 (2)  -2.892 (1)  -1.148 (3)
7     -0.617 (4)  -2.718 (1)  -2.375 (3)
===== =========== =========== ===========

At ss_cold every code settles to one point or a period of 2, so the model
there gives a negative exponent. At tt codes 2 to 5 are aperiodic, and code 2
keeps to one band (all ones).
