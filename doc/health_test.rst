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
rct_count   9     length of the current run, 1 to 321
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
exactly with integer arithmetic. H must not exceed the min-entropy that the
model measures at the worst working corner.

The following table gives the parameters at the design value of H. The RTL
defaults must equal the generator's output, which a unit test checks. H is set
well below the model's most-common-value estimate (0.920 bit per bit at tt and
0.561 at ff_hot, model bench in the clean-clone CI run on 4765235), because the
model's bits are correlated (section 4). At ss_cold the loop has no chaotic
orbit and every bit is a zero, so the source has no
entropy there and the test is meant to raise its alarm.

============ ======= ==================================================
Parameter    Value   Origin
============ ======= ==================================================
H            0.125   design min-entropy in bit per bit, set in the
                     generator
RCT_CUTOFF   321     1 + ceil(40/H)
APT_CUTOFF   995     binomial critical value, P(B >= 995) = 3.60e-13
APT_WINDOW   1024    window of the standard for binary samples
============ ======= ==================================================

For an IID source whose likelier value has probability 2^-H, a repetition
alarm can end any run that follows a change of value. Because the count
includes the window's first sample, an adaptive proportion alarm needs 994
matches among the other 1023 samples after a first sample of the likelier
value, a little less likely than the binomial tail that sets the cutoff. The
following table gives the mean times between false alarms at 10 MS/s for such
a source.

============================ ===========
Test                         Mean time
============================ ===========
repetition count             401 h
adaptive proportion          81,390 h
both                         399 h
============================ ===========

The figures are printed by the generator::

    PYTHONPATH=python python3 -m texalo.health_cutoffs [--entropy H] [--rate S/s]

Note that these rates hold only for samples that are independent. The model's
stream is not. In 2 x 10^6 model cycles at tt (noise 0.657 mV, seed 1, run
outside CI), the share of runs of at least k equal bits falls by a factor of
about 0.91 for each added sample (from 0.116 at k = 20 to 1.4e-5 at k = 120),
and the longest run is 127 samples, against about 21 for an IID stream with
the same 54 % of ones. Extrapolated at 0.91 to 0.93 a sample, a false-alarm
probability of 2^-40 a sample needs a repetition cutoff of about 270 to 320,
which H = 0.125 gives. At ff_hot the same run gives 28 % ones and a longest
run of 49, near what an IID stream gives. This extrapolation is an estimate,
and the real false-alarm rate of the repetition test on the model's stream is
not measured.

4. Verification
===============

The self-checking testbench (``tb/health_tb.sv``) runs health_test on the
real-number model of the loop at tt and the default select code, and on
forced patterns. The model reads the tt DC table of the default code from
``tests/cases/model_tt/code3.dat`` with a hold noise sigma of 0.657 mV (the
model bench's estimate from .noise at tt) and seed 1. Each case resets health_test, and the expected
alarm sample of every adaptive proportion pattern is worked out by a direct
count of the pattern in the testbench. A case also fails if its expected
sample lies outside the range that the case is meant to hit.

The following table lists the cases.

===================== ================================================ ====================
Case                  Stimulus                                         Expected alarm
===================== ================================================ ====================
healthy_model         10^6 model bits                                  none
stuck_zero, stuck_one constant stream                                  at sample 321
model_then_stuck_zero 5000 model bits, then a constant stream          within 321 samples
model_then_stuck_one
apt_biased_one        14 evenly spread zeros in every window           in the first window
apt_biased_zero       the same with the values exchanged               in the first window
apt_at_cutoff         exactly 995 matches a window                     in the first window
apt_below_cutoff      exactly 994 matches in each of 4 windows         none
apt_first_minority    biased window that opens with the rarer value    in the second window
alarm_sticky          alarm, then 2048 alternating samples             stays asserted
reset_clears          alarm, mid-cycle reset, two runs of 320 across   cleared at once, then
                      a reset                                          none
===================== ================================================ ====================

A second testbench (``tb/health_reset_tb.sv``) holds rst_n low from
power-up with raw_bit unknown, releases it, runs 3000 cycles of a seeded stream
and asserts a second reset in mid-cycle. It counts every sample at which alarm
is x or z.

The following table gives the results of ``python3 benches/health.py``
(``make health``), with Icarus Verilog 13.

====================== ====== =======
Figure                 Limit  Result
====================== ====== =======
health.failures        0      0 of 12
health.unknown_outputs 0      0
====================== ====== =======

The healthy stream holds 475,525 ones in 10^6 samples, and its longest run is
40 samples, against the repetition cutoff of 321 (``make health`` on the tt
tables of the map cell with the triode load, written by ``make model-cases``). The benches took 28 to 39 s
of CPU time.

The planted fault ``tests/faults/apt_count_not_restarted.patch`` keeps the
adaptive proportion count running from one window into the next. The bench
reports 5 failures with it (healthy_model, both model_then_stuck cases,
apt_below_cutoff and apt_first_minority).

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

The following table gives the results of ``signoff sim signoff/texalo.toml
health_flow --corner tt``, which runs ``python3 benches/health_flow.py`` on one
thread.

============================ ========= ===========
Figure                       Limit     Result
============================ ========= ===========
route violations             0         0
setup slack, slow            0 or more 43.03 ns
setup slack, fast            0 or more 43.94 ns
hold slack, slow             0 or more 0.394 ns
hold slack, fast             0 or more 0.133 ns
standard cells                         164
die area                               15,592 um2
CPU time                               92 s
============================ ========= ===========

Route violations count the detailed router's DRC errors and the nets with
antenna violations. The die is set by the power ring's margin around the
core. The flow's LVS target fails as
installed and is not run.
