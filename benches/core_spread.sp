Drawn chaos_core alone, spread of out1
* ==============================================================================
* core_spread.sp  Core driven from the bench for 100 cycles
* ==============================================================================

* Rendered by benches/deck.py, which fills in the corner header and the core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* Select code, supply and reference
* ------------------------------------------------------------------------------
.include $ROOT/benches/select_code.spice

vsupply vdd 0 {vdd}
vref    vref_source 0 {vdd/2}
rref    vref_source vref 1k
xbias   sel0 sel1 sel2 vb vdd 0 vb_ladder

* ------------------------------------------------------------------------------
* Phases of the non-overlap generator at 10 MHz
* ------------------------------------------------------------------------------
* ph1 follows clock high and ph2 clock low, with 2 ns gaps. The strobe rises
* 0.8 ns after ph1 falls and falls in the middle of ph2.
vph1    ph1_source  0 pulse(0 {vdd} 2n  0.1n 0.1n 47.9n 100n)
vph1b   ph1b_source 0 pulse({vdd} 0 2n  0.1n 0.1n 47.9n 100n)
vph2    ph2_source  0 pulse(0 {vdd} 52n 0.1n 0.1n 47.9n 100n)
vph2b   ph2b_source 0 pulse({vdd} 0 52n 0.1n 0.1n 47.9n 100n)
vstrobe strobe_source 0 pulse(0 {vdd} 50.8n 0.1n 0.1n 25n 100n)
rph1    ph1_source    ph1    1k
rph1b   ph1b_source   ph1b   1k
rph2    ph2_source    ph2    1k
rph2b   ph2b_source   ph2b   1k
rstrobe strobe_source strobe 1k

* ------------------------------------------------------------------------------
* Core under test, bit loaded as a flip-flop input
* ------------------------------------------------------------------------------
xdut    ph1 ph1b ph2 ph2b strobe vb vref bit vdd 0 chaos_core
cbit    bit 0 5f

.ic v(xdut.hold1)={vdd/2} v(xdut.hold2)={vdd/2}
.save v(xdut.out1)

* ------------------------------------------------------------------------------
* Spread of out1 at the end of ph1
* ------------------------------------------------------------------------------
* The record is resampled every 0.5 ns, so sample k of cycle n sits at index
* 200 n + 99, 0.5 ns before ph1 falls.
.control
set num_threads=1
tran 0.5n 10.05u 0 0.5n uic
linearize v(xdut.out1)
let n = 0
let high = -1e3
let low = 1e3
while n < 100
  let sample = v(xdut.out1)[200 * n + 99]
  if sample > high
    let high = sample
  end
  if sample < low
    let low = sample
  end
  let n = n + 1
end
let spread_mv = (high - low) * 1000
echo spread_mv = $&spread_mv
.endc
.end
