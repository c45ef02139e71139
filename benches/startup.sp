Texalo startup testbench
* ==============================================================================
* startup.sp  20 cycles from both held nodes at 0 V and at the supply
* ==============================================================================

* Rendered by benches/deck.py, which fills in the corner header, the cells and
* the hold capacitors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stimulus.spice

.param start_level=0
* The kit's cap_cmim holds its charge behind a 55 mOhm series resistor, so
* its inner node takes the same initial value. The capacitor's name comes from
* the netlist, where the extracted core numbers it.
.ic v(xdut.xcore.hold1)={start_level*vdd} v(xdut.xcore.hold2)={start_level*vdd}
+ v(xdut.xcore.$CAP_HOLD1.1)={start_level*vdd} v(xdut.xcore.$CAP_HOLD2.1)={start_level*vdd}
.save v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2.1u 0 0.5n uic
wrdata startup_zero.dat v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit)
alterparam start_level=1
reset
tran 0.1n 2.1u 0 0.5n uic
wrdata startup_supply.dat v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit)
.endc
.end
