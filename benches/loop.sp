Texalo loop testbench
* ==============================================================================
* loop.sp  Whole circuit, 300 cycles after 20
* ==============================================================================

* Rendered by benches/loop.py, which fills in the corner header, the cells, the
* hold capacitors and the slicer's latch nodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stimulus.spice

* The kit's cap_cmim holds its charge behind a 55 mOhm series resistor, so
* its inner node takes the same initial value. The capacitor's name comes from
* the netlist, where the extracted core numbers it.
.ic v(xdut.xcore.hold1)={vdd/2} v(xdut.xcore.hold2)={vdd/2}
+ v(xdut.xcore.$CAP_HOLD1.1)={vdd/2} v(xdut.xcore.$CAP_HOLD2.1)={vdd/2}
.save v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit) v(xdut.ph2) v(xdut.strobe)
+ v(xdut.xcore.$LATCH_X) v(xdut.xcore.$LATCH_Y)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 32.1u 0 1n uic
let latch_x = v(xdut.xcore.$LATCH_X)
let latch_y = v(xdut.xcore.$LATCH_Y)
wrdata loop.dat v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit) v(xdut.ph2) v(xdut.strobe) latch_x latch_y
rusage all
.endc
.end
