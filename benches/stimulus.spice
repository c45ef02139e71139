* ==============================================================================
* stimulus.spice  Host drive of the whole circuit at the default code
* ==============================================================================

.include ../spice/texalo.spice
.include host_drive.spice

* ------------------------------------------------------------------------------
* Device under test, bit loaded as a flip-flop input
* ------------------------------------------------------------------------------
xdut    clk sel0 sel1 sel2 vref bit vdd 0 texalo
cbit    bit 0 5f

* The output latch has a balanced solution too, which the start's operating
* point would otherwise find.
.nodeset v(bit)=0
