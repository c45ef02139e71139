.. ============================================================================
.. health_test.rst  Datasheet of the online health test
.. ============================================================================

=============================
Texalo online health test
=============================

health_test watches the raw bit stream of the entropy source and asserts an
alarm when the stream sticks or loses its balance. It runs the repetition count
test and the adaptive proportion test of NIST SP 800-90B (section 4.4) side by
side on binary samples. raw_bit is sampled on every rising edge of clk, about
50 ns after the slicer's latch has settled. Either test asserts alarm on the
clock edge that samples the failing sample, and alarm stays asserted until
rst_n is asserted. The block is synthesisable SystemVerilog
(``rtl/health_test.sv``) and goes through the PDK's stock OpenROAD flow at
10 MHz.

1. Ports
========

The following table lists the ports.

======= ========= ===================================================
Port    Direction Function
======= ========= ===================================================
clk     input     sample clock, 10 MHz, shared with the loop
rst_n   input     asynchronous reset, active low, released in step
                  with clk
raw_bit input     raw bit from the slicer
alarm   output    sticky alarm, high after a failure of either test
======= ========= ===================================================

2. Operation
============

The repetition count test keeps the last sample and the length of the run
that ends with it. The run length counts the run's first sample, and alarm is
asserted when RCT_CUTOFF equal samples have arrived in a row. The count
saturates at the cutoff.

The adaptive proportion test splits the stream into windows of APT_WINDOW
samples that do not overlap. The first sample after reset opens the first
window. The first sample of each window is the reference, and it is counted
as the first match, as the standard defines the count. Alarm is asserted when
the count reaches APT_CUTOFF inside a window, and the next sample after a
window's last opens the next window. A window whose first sample is the rarer
value therefore passes however biased the rest of it is.

The following table lists the registers.

=========== ===== ==========================================
Register    Bits  Content
=========== ===== ==========================================
rct_started 1     a sample has arrived since reset
rct_value   1     last sample
rct_count   9     length of the current run, 1 to 268
apt_index   10    position of the next sample in its window
apt_value   1     first sample of the current window
apt_count   11    matches of apt_value in the window so far
alarm       1     sticky alarm
=========== ===== ==========================================

The counter widths follow the cutoff parameters.

3. Parameters and false alarms
==============================

Both cutoffs follow from the design min-entropy H, with a false-alarm
probability of 2^-40 for each test. The repetition count cutoff is
1 + ceil(40/H). The adaptive proportion cutoff is the smallest C for which
P(B >= C) <= 2^-40, with B following Binomial(1024, 2^-H), which is
1 + CRITBINOM(W, 2^-H, 1 - alpha) in the standard's terms. The tail is summed
exactly with integer arithmetic.

H must not exceed the min-entropy of the source at its worst working corner.
``make design-entropy`` runs the DC sweep of map_cell and the hold noise deck
at each corner, then 10^6 cycles of the model at the default code with its
fresh and slow hold noise (model datasheet, section 3), and applies every
estimate of NIST SP 800-90B, section 6.3, that the project builds to the bits
(model datasheet, section 5). The worst corner at which the noiseless model is
chaotic gives the lowest estimate, and H is that figure rounded down to a step
of 0.05 bit per bit, so that a small change of the model leaves the cutoffs in
place. The script writes ``model/design_entropy.txt``, which the generator
reads. The following table gives that record (``make design-entropy`` on
19d8c90, seed 1), in bit per bit.

======================= ======== ======== ========
Estimate                tt       ss_cold  ff_hot
======================= ======== ======== ========
most common value       0.995    0.996    0.557
collision               0.163    1.000    0.410
Markov                  0.302    0.008    0.485
compression             0.187    0        0.291
t-tuple                 0.448    0        0.470
longest repeated        0.573    0        0.673
lowest                  0.163    0        0.291
noiseless exponent      0.672    -1.465   0.729
======================= ======== ======== ========

ss_cold is left out, because the noiseless model settles into a period of 2
there and its bits alternate. The source has no entropy at ss_cold, and the
test is meant to raise its alarm. tt is then the worst corner, its collision
estimate of 0.163 is the lowest figure, and H is 0.15.

The following table gives the parameters. The RTL defaults must equal the
generator's output, which a unit test checks, and the testbench takes its
cutoffs from the generator, so a default that differs fails the bench as well.

============ ======= ==================================================
Parameter    Value   Origin
============ ======= ==================================================
H            0.15    design min-entropy in bit per bit, from
                     ``model/design_entropy.txt``
RCT_CUTOFF   268     1 + ceil(40/H)
APT_CUTOFF   984     binomial critical value, P(B >= 984) = 5.15e-13
APT_WINDOW   1024    window of the standard for binary samples
============ ======= ==================================================

For an IID source whose likelier value has probability 2^-H, a repetition
alarm can end any run that follows a change of value. Because the count
includes the window's first sample, an adaptive proportion alarm needs 983
matches among the other 1023 samples after a first sample of the likelier
value, a little less likely than the binomial tail that sets the cutoff. The
following table gives the mean times between false alarms at 10 MS/s for such
a source. A unit test recomputes them by an independent route (an exact
Markov chain of the run length, and a direct binomial sum for the window).

============================ ===========
Test                         Mean time
============================ ===========
repetition count             355.3 h
adaptive proportion          57,430 h
both                         353.1 h
============================ ===========

The figures are printed by the generator::

    PYTHONPATH=python python3 -m texalo.health_cutoffs [--entropy H] [--rate S/s]

These rates hold only for independent samples, and the model's bits are not
independent. The lowest estimate already counts their correlation, because
the Markov, compression and tuple estimates see it. The false-alarm rate of
the repetition test on the model's own stream is not measured. Its longest run
in 10^6 samples at tt is 42, against the cutoff of 268 (section 4).

4. Verification
===============

The self-checking testbench (``tb/health_tb.sv``) drives health_test with the
real-number model of the loop and with forced patterns. A reference of both
tests, written in the testbench from the standard's text and sharing no code
with the RTL, runs beside the design on every sample of every case, and any
cycle at which the two alarms differ fails the case. The testbench takes the
cutoffs from the generator as plusargs and never reads the design's
parameters, and the design runs with its own defaults.

The health bench (``benches/health.py``) is a command bench of the sign-off at
tt. It runs the DC sweep of map_cell at the default code and the hold noise
deck there itself, and hands the model that table, the fresh and slow hold
noise and seed 1. Each case resets health_test. The expected alarm sample of
every forced pattern is worked out by a direct count in the testbench, and a
case also fails if its expected sample lies outside the range that the case is
meant to hit.

The following table lists the cases with the design's cutoffs.

===================== ================================================ ====================
Case                  Stimulus                                         Expected alarm
===================== ================================================ ====================
healthy_model         10^6 model bits                                  none
stuck_zero, stuck_one constant stream                                  at sample 268
model_then_stuck_zero 5000 model bits, then a constant stream          at the reference's
model_then_stuck_one                                                   sample, 1 to 268
apt_biased_one        20 evenly spread zeros in every window           in the first window
apt_biased_zero       the same with the values exchanged               in the first window
apt_at_cutoff         exactly 984 matches a window                     in the first window
apt_below_cutoff      exactly 983 matches in each of 4 windows         none
apt_first_minority    biased window that opens with the rarer value    in the second window
alarm_sticky          alarm, then 2048 alternating samples             stays asserted
reset_clears          alarm, mid-cycle reset, two runs of 267 across   cleared at once, then
                      a reset                                          none
run_fair_coin         fair-coin trials at C = 3                        see below
window_fair_coin      fair-coin trials at W = 16, C = 13               see below
===================== ================================================ ====================

Two more instances of health_test, at small cutoffs, check the false-alarm
rates against exact figures on a seeded fair coin (splitmix64, seed 1). Each
trial resets them. The run instance (repetition cutoff 3, proportion cutoff
equal to its window of 16) needs 2^3 - 1 = 7 samples on average from reset to
its alarm, with a variance of 22, and alarms at the third sample with
probability 1/4. The window instance (window 16, cutoff 13, repetition cutoff
17) alarms in a window with probability P(Binomial(15, 1/2) >= 12) =
576/32768, because the window's first sample counts once. The reference alone
also counts, on 10^6 samples of one stream, the samples at which a run reaches
its third equal value, which is 1/8 of them. The bench judges each count
within 5 standard deviations of its exact value.

A second testbench (``tb/health_reset_tb.sv``) holds rst_n low from
power-up with raw_bit unknown, releases it, runs 3000 cycles of a seeded stream
and asserts a second reset in mid-cycle. It counts every sample at which alarm
is x or z.

The following table gives the results of ``signoff sim signoff/texalo.toml
health --corner tt`` in the clean-clone CI run on 19d8c90, with Icarus Verilog 13.

============================== ====== ============================
Figure                         Limit  Result
============================== ====== ============================
health.failures                0      0 of 18
health.unknown_outputs         0      0
healthy stream, ones                  500,231 of 10^6
healthy stream, longest run           42
mean wait at C = 3                    7.0044 (exact 7, +0.29 sd)
alarm at the third sample             0.25095 (exact 0.25, +0.69 sd)
run completions at C = 3              0.12493 (exact 0.125, -0.34 sd)
window alarms at W = 16               0.0178 (exact 0.01758, +0.41 sd)
============================== ====== ============================

The planted fault ``tests/faults/apt_count_not_restarted.patch`` keeps the
adaptive proportion count running from one window into the next. The bench
reports 6 failures with it in the fault run of the clean-clone CI run on
19d8c90 (healthy_model, both model_then_stuck cases, apt_below_cutoff,
apt_first_minority and run_fair_coin).

5. Physical implementation
==========================

``flow/run.sh`` runs the stock OpenROAD flow on health_test with the settings
in ``flow/config.mk`` and ``flow/constraint.sdc``. The flow times the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together, with a 5 %
derate on both, a clock uncertainty of 0.5 ns for setup and 0.05 ns for hold,
and a hold margin of 0.1 ns. raw_bit arrives 40 to 55 ns after the rising
edge, and alarm is given 20 ns to the host. Timing is repaired after the clock
tree is built, and a hook at the final report prints the worst slack of each
corner on its own.

The following table gives the results of the health_flow bench in the
clean-clone CI run on 19d8c90, which runs ``python3 benches/health_flow.py``
on one thread.

============================ ========= ===========
Figure                       Limit     Result
============================ ========= ===========
route violations             0         0
setup slack, slow            0 or more 43.47 ns
setup slack, fast            0 or more 44.13 ns
hold slack, slow             0 or more 0.399 ns
hold slack, fast             0 or more 0.134 ns
standard cells                         177
die area                               15,981 um2
flow CPU time                          134 s
============================ ========= ===========

Route violations count the detailed router's DRC errors and the nets with
antenna violations. The die is set by the power ring's margin around the
core. The flow's LVS target fails as
installed and is not run.
