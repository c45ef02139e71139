Sampling switch quick bench
* ==============================================================================
* tgate.sp  Sampling switch quick bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------
* The corner header (model sections, .temp and .param vdd) is put in after the
* title line by the crossings runner.
.param vsup = {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param period = 100n
.param tedge  = 100p
.param rmap   = 20k
.param delta  = 10m
.csparam vsup  = {vsup}
.csparam delta = {delta}

.include $ROOT/build/netlist/tgate.spice
.include $ROOT/build/netlist/nonoverlap.spice

Vdd  vdd  0 {vsup}
Vss  vss  0 0

* host clock through 1 kOhm, one phase generator per level so every switch
* sees the edge and load it has in the loop
Vclk clk_source 0 pulse(0 {vsup} 10n {tedge} {tedge} {period/2-tedge} {period})
Rclk clk_source clk 1k

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
.subckt sample_stage ph1 ph1b map hold vdd vss level=0.6
Vlevel level_source vss {level}
Rmap   level_source map {rmap}
XSW    map hold ph1 ph1b vdd vss tgate
XCH    hold vss cap_cmim w=4.08u l=4.08u m=1
CIN    hold vss 20f
.ends

* held at 1.0 V by the first opening, stepped to 0.55 V, where both devices
* are weakest, before the second
.subckt step_stage ph1 ph1b map hold vdd vss rsource=20k
Vstep  step_source vss pwl(0 1.0 100n 1.0 100.1n 0.55)
Rmap   step_source map {rsource}
XSW    map hold ph1 ph1b vdd vss tgate
XCH    hold vss cap_cmim w=4.08u l=4.08u m=1
CIN    hold vss 20f
.ends

.subckt phase_load ph1 ph1b ph2 ph2b
CW1  ph1  0 5f
CW1B ph1b 0 5f
CW2  ph2  0 5f
CW2B ph2b 0 5f
.ends

XG040 clk ph1_040 ph1b_040 ph2_040 ph2b_040 strobe_040 vdd vss nonoverlap
XG060 clk ph1_060 ph1b_060 ph2_060 ph2b_060 strobe_060 vdd vss nonoverlap
XG080 clk ph1_080 ph1b_080 ph2_080 ph2b_080 strobe_080 vdd vss nonoverlap
XG100 clk ph1_100 ph1b_100 ph2_100 ph2b_100 strobe_100 vdd vss nonoverlap
XW040 ph1_040 ph1b_040 ph2_040 ph2b_040 phase_load
XW060 ph1_060 ph1b_060 ph2_060 ph2b_060 phase_load
XW080 ph1_080 ph1b_080 ph2_080 ph2b_080 phase_load
XW100 ph1_100 ph1b_100 ph2_100 ph2b_100 phase_load
CS040 strobe_040 0 20f
CS060 strobe_060 0 20f
CS080 strobe_080 0 20f
CS100 strobe_100 0 20f
XS040 ph1_040 ph1b_040 map_040 hold_040 vdd vss sample_stage level=0.4
XS060 ph1_060 ph1b_060 map_060 hold_060 vdd vss sample_stage level=0.6
XS080 ph1_080 ph1b_080 map_080 hold_080 vdd vss sample_stage level=0.8
XS100 ph1_100 ph1b_100 map_100 hold_100 vdd vss sample_stage level=1.0

* step settling through the 20 kOhm bench source and a 150 kOhm map branch
XGSTEP clk ph1_step ph1b_step ph2_step ph2b_step strobe_step vdd vss nonoverlap
XWSTEP ph1_step ph1b_step ph2_step ph2b_step phase_load
CSSTEP strobe_step 0 20f
XT20   ph1_step ph1b_step map_step20 hold_step20k vdd vss step_stage rsource=20k
XT150  ph1_step ph1b_step map_step150 hold_step150k vdd vss step_stage rsource=150k

* on-resistance fixture: switch held on, delta across it, level stepped
* from 0.35 V to 1.05 V in 50 mV plateaus of 10 ns
Vron  ron_a 0 pwl(
+ 0n 0.35 10n 0.35 10.1n 0.40 20n 0.40 20.1n 0.45 30n 0.45
+ 30.1n 0.50 40n 0.50 40.1n 0.55 50n 0.55 50.1n 0.60 60n 0.60
+ 60.1n 0.65 70n 0.65 70.1n 0.70 80n 0.70 80.1n 0.75 90n 0.75
+ 90.1n 0.80 100n 0.80 100.1n 0.85 110n 0.85 110.1n 0.90 120n 0.90
+ 120.1n 0.95 130n 0.95 130.1n 1.00 140n 1.00 140.1n 1.05 150n 1.05 )
Vdrop ron_b ron_a {delta}
XRON  ron_a ron_b vdd vss vdd vss tgate

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4
.save v(clk) v(ph1_040) v(ph1_060) v(ph1_080) v(ph1_100)
+ v(hold_040) v(hold_060) v(hold_080) v(hold_100)
+ v(map_040) v(map_060) v(map_080) v(map_100) i(vdrop)
+ v(ph1_step) v(hold_step20k) v(hold_step150k)

.control
set num_threads=1

* the operating point of the cross-coupled set gates can fail at ss_cold, so
* the run starts from zero
tran 5p 170n uic
let vhalf = vsup/2
echo
echo "vdd_v = $&vsup"

* on-resistance read 1 ns before the end of every plateau
let ron_peak    = 0
let ron_peak_at = 0
let plateau     = 0
while plateau < 15
  let tread = plateau*10n+9n
  let ron_level = 0.35+plateau*50m
  let drop  = 1e3
  meas tran drop find i(vdrop) at=$&tread
  if abs(drop) < 1e2
    let kohm = delta/abs(drop)/1e3
    if kohm > ron_peak
      let ron_peak    = kohm
      let ron_peak_at = ron_level
    end
    if plateau % 2 = 0
      echo "ron_kohm_at_$&ron_level = $&kohm"
    end
  else
    echo "ron_kohm_at_$&ron_level = failed"
  end
  let plateau = plateau+1
end
echo "ron_peak_kohm = $&ron_peak"
echo "ron_peak_level_v = $&ron_peak_at"

* pedestal on the second ph1 opening, so every hold node tracked through a
* whole phase
foreach level 040 060 080 100
  let open   = -1
  let before = 1e3
  let after  = 1e3
  let input  = 1e3
  meas tran open when v(ph1_$level)=vhalf fall=2
  if open > 0
    let tbefore = open-0.5n
    let tafter  = open+5n
    meas tran before find v(hold_$level) at=$&tbefore
    meas tran after  find v(hold_$level) at=$&tafter
    meas tran input  find v(map_$level) at=$&tbefore
  end
  if open > 0 & before < 1e2 & after < 1e2 & input < 1e2
    let pedestal = (after-input)*1e3
    let track    = (before-input)*1e3
    echo "pedestal_mv_at_$level = $&pedestal"
    echo "tracking_mv_at_$level = $&track"
  else
    echo "pedestal_mv_at_$level = failed"
  end
end

* step settling, residual just before the second opening
foreach source 20k 150k
  let open   = -1
  let before = 1e3
  meas tran open when v(ph1_step)=vhalf fall=2
  if open > 0
    let tbefore = open-0.5n
    meas tran before find v(hold_step$source) at=$&tbefore
  end
  if open > 0 & before < 1e2
    let residual = (before-0.55)*1e3
    echo "step_residual_mv_$source = $&residual"
  else
    echo "step_residual_mv_$source = failed"
  end
end
.endc
.end
