Texalo power testbench
* ==============================================================================
* power.sp  Mean supply power over 40 cycles after 10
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
.save i(vsupply) v(vdd)

.control
tran 0.1n 5.1u 0 0.5n uic
meas tran supply_current avg i(vsupply) from=1.0005u to=5.0005u
meas tran supply_voltage avg v(vdd) from=1.0005u to=5.0005u
let power = -supply_current * supply_voltage * 1e6
echo power_uw = $&power
.endc
.end
