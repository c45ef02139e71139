Select ladder start-up bench
* ==============================================================================
* bias_startup.sp  Ladder current after a supply ramp from 0 V
* ==============================================================================

* The corner header (model sections, .temp and .param vdd) is put in after the
* title line by the crossings runner.

.include $ROOT/build/netlist/vb_ladder.spice
.include $ROOT/build/netlist/map_cell.spice

* ------------------------------------------------------------------------------
* Supply ramp and default select code
* ------------------------------------------------------------------------------
* read 2 us after the ramp ends
.param tramp = 1u

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
.include $ROOT/benches/select_code.spice
csel0   sel0 0 20f
csel1   sel1 0 20f
csel2   sel2 0 20f

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut    sel0 sel1 sel2 vb vdd 0 vb_ladder

* vb drives M4 and M6 of both map cells, inputs held at mid-supply
vinput  input_source 0 pwl(0 0 {tramp} {vdd/2})
rinput  input_source input 1k
xmap1   input out1 vb vdd 0 map_cell
xmap2   input out2 vb vdd 0 map_cell
cwire   vb 0 5f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4
.save v(vdd) v(vb) @n.xdut.xmd.nsg13_lv_pmos[ids]

.control
set num_threads=1

* no .ic and no uic: the operating point at 0 V supply is the zero state
tran 1n 3u

* The ladder current is taken as the drain current of the diode-connected
* top device XMD, which feeds the resistor string alone. Presets of 1e3 show
* a failed measure as failed.
let current = 1e3
let level   = 1e3
meas tran current find @n.xdut.xmd.nsg13_lv_pmos[ids] at=3u
meas tran level   find v(vb) at=3u

echo
let vsupply = v(vdd)[length(v(vdd))-1]
echo "vdd_v = $&vsupply"
if abs(current) < 1e2 & abs(level) < 1e2
  let ladder = abs(current)*1e6
  echo "ladder_ua = $&ladder"
  echo "vb_v = $&level"
else
  echo "ladder_ua = failed"
end
.endc
.end
