Texalo slicer offset testbench
* ==============================================================================
* offset.sp  Slicer offset inside chaos_core, hold nodes floating
* ==============================================================================

* Rendered by benches/deck.py, which fills in the corner header, the cells and
* the hold capacitors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/select_code.spice

* ------------------------------------------------------------------------------
* Supply, bias and phases
* ------------------------------------------------------------------------------
* Both switches stay open, so hold1 and vref_held float from their initial
* values as they do while the loop slices. Only the strobe moves. The map and
* bias settle after the start and kick the floating nodes, so the offset is
* taken from the difference just before the strobe, not from the start.
vsupply vdd 0 {vdd}
xbias   sel0 sel1 sel2 vb vdd 0 vb_ladder
rph1    0   ph1  1k
rph1b   vdd ph1b 1k
rph2    0   ph2  1k
rph2b   vdd ph2b 1k
vstrobe strobe_source 0 pulse(0 {vdd} 10n 0.1n 0.1n 20n 100n)
rstrobe strobe_source strobe 1k
vref    vref_source 0 {vdd/2}
rref    vref_source vref 1k
cvref   vref 0 100f
cstrobe strobe 0 20f

xcore   ph1 ph1b ph2 ph2b strobe vb vref bit vdd 0 chaos_core
cbit    bit 0 5f

* ------------------------------------------------------------------------------
* Differential start
* ------------------------------------------------------------------------------
.param difference=0
* The kit's cap_cmim holds its charge behind a 55 mOhm series resistor, so
* its inner node takes the same initial value. The capacitor's name comes from
* the netlist, where the extracted core numbers it.
.ic v(xcore.hold1)={vdd/2+difference/2} v(xcore.vref_held)={vdd/2-difference/2}
+ v(xcore.$CAP_HOLD1.1)={vdd/2+difference/2} v(xcore.$CAP_VREF_HELD.1)={vdd/2-difference/2}
.save v(bit) v(vdd) v(xcore.hold1) v(xcore.vref_held)

* ------------------------------------------------------------------------------
* Bisection of the threshold
* ------------------------------------------------------------------------------
* Twelve steps resolve 0.15 mV over the 0.6 V span. The last steps leave the
* latch within a fraction of a millivolt of balance, where it regenerates with
* a time constant near 90 ps. The 50 ps step limit keeps the trapezoidal steps
* below that, because steps of 0.1 ns let a latch settle on the wrong side and
* then stop with "timestep too small".
.control
let low = -0.3
let high = 0.3
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam difference = $&middle
  reset
  tran 0.05n 16n 0 50p uic
  meas tran decision find v(bit) at=15n
  meas tran before find v(xcore.hold1) at=9.9n
  meas tran reference find v(xcore.vref_held) at=9.9n
  let seen = before - reference
  let level = v(vdd)[0] / 2
  if decision > level
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = 1000 * seen
echo offset_mv = $&offset
.endc
.end
