Texalo loop testbench
* ==============================================================================
* loop.sp  Whole circuit, 300 cycles after 20, with same-corner DC map
* ==============================================================================

.include $ROOT/benches/stimulus.spice

* ------------------------------------------------------------------------------
* DC map copy on its own ladder at the same code
* ------------------------------------------------------------------------------
* The copy's input ramps slowly through the whole run instead of a .dc sweep,
* because the operating point of the whole circuit does not converge at
* ss_cold. At 42 mV/us against a copy output that settles in about 1 ns, the
* ramp stays within 0.1 mV of the DC map.
xcopy_bias sel0 sel1 sel2 vb_copy vdd 0 vb_ladder
xcopy_map  sweep map_out vb_copy vdd 0 map_cell
vsweep     sweep 0 pwl(0 0 32.1u 1.35)

* The kit's cap_cmim holds its charge behind a 55 mOhm series resistor, so
* its inner node takes the same initial value.
.ic v(xdut.xcore.hold1)={vdd/2} v(xdut.xcore.hold2)={vdd/2}
+ v(xdut.xcore.xc1.1)={vdd/2} v(xdut.xcore.xc2.1)={vdd/2}
.save v(sweep) v(map_out) v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit) v(xdut.ph2) v(xdut.strobe)
+ v(xdut.xcore.xslicer.xn) v(xdut.xcore.xslicer.yn)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 32.1u 0 0.5n uic
wrdata loop.dat v(sweep) v(map_out) v(xdut.xcore.hold1) v(xdut.xcore.hold2) v(bit) v(xdut.ph2) v(xdut.strobe) v(xdut.xcore.xslicer.xn) v(xdut.xcore.xslicer.yn)
.endc
.end
