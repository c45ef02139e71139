Texalo period testbench
* ==============================================================================
* period.sp  150 cycles of one mismatch sample
* ==============================================================================

* Rendered by benches/deck.py, which fills in the corner header, the cells and
* the hold capacitors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stimulus.spice

* The kit's cap_cmim holds its charge behind a 55 mOhm series resistor, so
* its inner node takes the same initial value. The capacitor's name comes from
* the netlist, where the extracted core numbers it.
.ic v(xdut.xcore.hold1)={vdd/2} v(xdut.xcore.hold2)={vdd/2}
+ v(xdut.xcore.$CAP_HOLD1.1)={vdd/2} v(xdut.xcore.$CAP_HOLD2.1)={vdd/2}
.save v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 15.1u 0 1n uic
wrdata period.dat v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit)
.endc
.end
