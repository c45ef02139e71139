Non-overlap clock generator quick bench
* ==============================================================================
* nonoverlap.sp  Non-overlap clock generator quick bench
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
.param level  = 0.6

.include $ROOT/build/netlist/nonoverlap.spice
.include $ROOT/build/netlist/tgate.spice

Vdd  vdd  0 {vsup}
Vaux vaux 0 {vsup}
Vss  vss  0 0

* host clock through 1 kOhm
Vclk clk_source 0 pulse(0 {vsup} 10n {tedge} {tedge} {period/2-tedge} {period})
Rclk clk_source clk 1k

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
X1 clk ph1 ph1b ph2 ph2b strobe vdd vss nonoverlap

* two switches on each phase pair, sampling a 20 kOhm source onto 45 fF
Vlevel level_source 0 {level}
Rlevel level_source map 20k
XS1A map hold1a ph1 ph1b vaux vss tgate
XS1B map hold1b ph1 ph1b vaux vss tgate
XS2A map hold2a ph2 ph2b vaux vss tgate
XS2B map hold2b ph2 ph2b vaux vss tgate
CH1A hold1a 0 45f
CH1B hold1b 0 45f
CH2A hold2a 0 45f
CH2B hold2b 0 45f

* wire on every phase, comparator clock input plus wire on the strobe
CW1  ph1    0 5f
CW1B ph1b   0 5f
CW2  ph2    0 5f
CW2B ph2b   0 5f
CSTB strobe 0 20f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(strobe) i(vdd)

.control
set num_threads=1

* the cross-coupled set gates can fail the operating point at ss_cold, so the
* run starts from zero and settles through three clock cycles first
tran 5p 420n uic

let vsupply = v(vdd)[0]
let vhalf   = vsupply/2

* cycle 4: clock rises at 310 ns and falls at 360 ns; presets of -1 show a
* failed measure as failed
let ph2_fall    = -1
let ph1_rise    = -1
let ph1_fall    = -1
let ph2_rise    = -1
let strobe_rise = -1
let strobe_fall = -1
let ph1b_fall   = -1
let ph1b_rise   = -1
let ph2b_fall   = -1
let ph2b_rise   = -1
meas tran ph2_fall    when v(ph2)=vhalf fall=1 td=305n
meas tran ph1_rise    when v(ph1)=vhalf rise=1 td=305n
meas tran ph1_fall    when v(ph1)=vhalf fall=1 td=355n
meas tran ph2_rise    when v(ph2)=vhalf rise=1 td=355n
meas tran strobe_rise when v(strobe)=vhalf rise=1 td=355n
meas tran strobe_fall when v(strobe)=vhalf fall=1 td=355n
meas tran ph1b_fall   when v(ph1b)=vhalf fall=1 td=305n
meas tran ph1b_rise   when v(ph1b)=vhalf rise=1 td=355n
meas tran ph2b_rise   when v(ph2b)=vhalf rise=1 td=305n
meas tran ph2b_fall   when v(ph2b)=vhalf fall=1 td=355n
meas tran supply_avg avg i(vdd) from=210n to=410n

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
echo
echo "vdd_v = $&vsupply"
if ph2_fall > 0 & ph1_rise > ph2_fall
  let value = (ph1_rise-ph2_fall)*1e9
  echo "gap_ph2_fall_ph1_rise_ns = $&value"
else
  echo "gap_ph2_fall_ph1_rise_ns = failed"
end
if ph1_fall > 0 & ph2_rise > ph1_fall
  let value = (ph2_rise-ph1_fall)*1e9
  echo "gap_ph1_fall_ph2_rise_ns = $&value"
else
  echo "gap_ph1_fall_ph2_rise_ns = failed"
end
if ph1_fall > 0 & strobe_rise > 0
  let value = (strobe_rise-ph1_fall)*1e9
  echo "strobe_after_ph1_fall_ns = $&value"
else
  echo "strobe_after_ph1_fall_ns = failed"
end
if strobe_rise > 0 & ph2_rise > 0
  let value = (ph2_rise-strobe_rise)*1e9
  echo "strobe_to_ph2_rise_ns = $&value"
else
  echo "strobe_to_ph2_rise_ns = failed"
end
if strobe_rise > 0 & strobe_fall > strobe_rise
  let value = (strobe_fall-strobe_rise)*1e9
  echo "strobe_width_ns = $&value"
else
  echo "strobe_width_ns = failed"
end
if strobe_fall > 0 & ph2_rise > 0
  let value = (strobe_fall-ph2_rise)*1e12
  echo "strobe_fall_after_ph2_rise_ps = $&value"
else
  echo "strobe_fall_after_ph2_rise_ps = failed"
end

* complement skew, positive when the complement is late
if ph1_rise > 0 & ph1b_fall > 0 & ph1_fall > 0 & ph1b_rise > 0
  let value = (ph1b_fall-ph1_rise)*1e12
  echo "skew_ph1b_on_ps = $&value"
  let value = (ph1b_rise-ph1_fall)*1e12
  echo "skew_ph1b_off_ps = $&value"
else
  echo "skew_ph1b_ps = failed"
end
if ph2_rise > 0 & ph2b_fall > 0 & ph2_fall > 0 & ph2b_rise > 0
  let value = (ph2b_fall-ph2_rise)*1e12
  echo "skew_ph2b_on_ps = $&value"
  let value = (ph2b_rise-ph2_fall)*1e12
  echo "skew_ph2b_off_ps = $&value"
else
  echo "skew_ph2b_ps = failed"
end

let power = -supply_avg*vsupply*1e6
echo "power_uw = $&power"
.endc
.end
