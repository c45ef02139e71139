StrongARM slicer quick bench
* ==============================================================================
* comparator.sp  StrongARM slicer quick bench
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
.param vcm     = {vsup/2}
.param vdiff   = 30m
.param period  = 100n
.param tstrobe = 5n
.param thigh   = 20n
.param tgap    = 2n
.param tedge   = 100p

.include $ROOT/build/netlist/comparator.spice
.include sg13g2_stdcell.spice

Vdd  vdd  0 {vsup}
Vaux vaux 0 {vsup}
Vss  vss  0 0

* strobe through a 10 kOhm source
Vstrobe strobe_source 0 pulse(0 {vsup} {tstrobe} {tedge} {tedge} {thigh} {period})
Rstrobe strobe_source clk 10k

* hold nodes, sampled while the strobe is low and floating from tgap before
* the strobe rises until tgap after it falls
Vsample  sample_source  0 pulse({vsup} 0 {tstrobe-tgap} {tedge} {tedge} {thigh+2*tgap} {period})
Vsampleb sampleb_source 0 pulse(0 {vsup} {tstrobe-tgap} {tedge} {tedge} {thigh+2*tgap} {period})
Rsample  sample_source  sample  1k
Rsampleb sampleb_source sampleb 1k

* inp sign per strobe: + + - - +
Vinp inp_source 0 pulse({vcm+vdiff} {vcm-vdiff} {tstrobe+1.5*period} 1n 1n {2*period-1n} {4*period})
Vinn inn_source 0 {vcm}

XSPN inp_source sample  inp vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSPP inp_source sampleb inp vaux sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XSNN inn_source sample  inn vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSNP inn_source sampleb inn vaux sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCP  inp vss cap_cmim w=5.48u l=5.48u m=1
XCN  inn vss cap_cmim w=5.48u l=5.48u m=1

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
X1    inp inn clk out vdd vss comparator
Xload load out vaux vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(inp) v(inn) v(out) v(x1.xn) v(x1.yn) i(vdd)

.control
set num_threads=1
tran 5p 500n

let vsupply   = v(vdd)[0]
let vhalf     = vsupply/2
let split_pos = v(x1.yn)-v(x1.xn)
let split_neg = v(x1.xn)-v(x1.yn)

* decisions timed on strobe 3 (-vdiff after +) and strobe 5 (+vdiff after -),
* preset to -1 so a failed measure shows as failed
let strobe_neg   = -1
let strobe_pos   = -1
let split_neg_at = -1
let split_pos_at = -1
let out_neg_at   = -1
let out_pos_at   = -1
meas tran strobe_neg   when v(clk)=vhalf rise=3
meas tran strobe_pos   when v(clk)=vhalf rise=5
meas tran split_neg_at when split_neg=vhalf rise=1 td=200n
meas tran split_pos_at when split_pos=vhalf rise=1 td=400n
meas tran out_neg_at   when v(out)=vhalf fall=1 td=200n
meas tran out_pos_at   when v(out)=vhalf rise=1 td=400n

* repeated bits (strobes 2 and 4) must leave out untouched
meas tran out_min_rep_pos min v(out) from=100n to=200n
meas tran out_max_rep_neg max v(out) from=300n to=400n

* bits held through reset, read just before the next strobe
meas tran out_hold_neg find v(out) at=304.5n
meas tran out_hold_pos find v(out) at=499n

* inputs around strobe 5: before it, 1.5 ns after it, around its fall
meas tran inp_pre   find v(inp) at=404.7n
meas tran inn_pre   find v(inn) at=404.7n
meas tran inp_post  find v(inp) at=406.5n
meas tran inn_post  find v(inn) at=406.5n
meas tran inp_fall0 find v(inp) at=424.7n
meas tran inn_fall0 find v(inn) at=424.7n
meas tran inp_fall1 find v(inp) at=426.5n
meas tran inn_fall1 find v(inn) at=426.5n

meas tran supply_avg avg i(vdd) from=100n to=500n

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
echo
echo "vdd_v = $&vsupply"
if split_pos_at > 0
  let value = (split_pos_at-strobe_pos)*1e9
  echo "decision_split_pos_ns = $&value"
else
  echo "decision_split_pos_ns = failed"
end
if split_neg_at > 0
  let value = (split_neg_at-strobe_neg)*1e9
  echo "decision_split_neg_ns = $&value"
else
  echo "decision_split_neg_ns = failed"
end
if out_pos_at > 0
  let value = (out_pos_at-strobe_pos)*1e9
  echo "decision_out_pos_ns = $&value"
else
  echo "decision_out_pos_ns = failed"
end
if out_neg_at > 0
  let value = (out_neg_at-strobe_neg)*1e9
  echo "decision_out_neg_ns = $&value"
else
  echo "decision_out_neg_ns = failed"
end

if out_hold_pos > vhalf
  echo "bit_pos = 1"
else
  echo "bit_pos = 0"
end
if out_hold_neg > vhalf
  echo "bit_neg = 1"
else
  echo "bit_neg = 0"
end
let droop = (vsupply-out_min_rep_pos)*1e3
echo "repeat_pos_droop_mv = $&droop"
let droop = out_max_rep_neg*1e3
echo "repeat_neg_rise_mv = $&droop"

let kick_inp = (inp_post-inp_pre)*1e3
let kick_inn = (inn_post-inn_pre)*1e3
let kick_cm  = (kick_inp+kick_inn)/2
let kick_dm  = kick_inp-kick_inn
echo "kick_inp_mv = $&kick_inp"
echo "kick_inn_mv = $&kick_inn"
echo "kick_cm_mv = $&kick_cm"
echo "kick_dm_mv = $&kick_dm"
let kick_inp = (inp_fall1-inp_fall0)*1e3
let kick_inn = (inn_fall1-inn_fall0)*1e3
let kick_cm  = (kick_inp+kick_inn)/2
let kick_dm  = kick_inp-kick_inn
echo "reset_kick_cm_mv = $&kick_cm"
echo "reset_kick_dm_mv = $&kick_dm"

let power = -supply_avg*vsupply*1e6
echo "power_uw = $&power"
.endc
.end
