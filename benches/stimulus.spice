* ==============================================================================
* stimulus.spice  Host drive of the whole circuit at the default code
* ==============================================================================

.include ../spice/texalo.spice
.include select_code.spice

* ------------------------------------------------------------------------------
* Supply, clock and reference
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vclock  clock_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 49.9n 100n)
rclock  clock_source clk 1k
vref    vref_source 0 {vdd/2}
rref    vref_source vref 1k

* Pin and wire capacitance of the host's drive
cclock  clk  0 20f
cvref   vref 0 100f
csel0   sel0 0 20f
csel1   sel1 0 20f
csel2   sel2 0 20f

* ------------------------------------------------------------------------------
* Device under test, bit loaded as a flip-flop input
* ------------------------------------------------------------------------------
xdut    clk sel0 sel1 sel2 vref bit vdd 0 texalo
cbit    bit 0 5f
