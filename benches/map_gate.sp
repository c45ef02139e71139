Texalo map gate sweep
* ==============================================================================
* map_gate.sp  DC map of map_cell at all eight select codes
* ==============================================================================

.include corner.spice
.include $ROOT/build/netlist/map_cell.spice
.include $ROOT/build/netlist/vb_ladder.spice

vsupply vdd 0 {vdd}
vsweep  sweep 0 dc 0.6 ac 1

* ------------------------------------------------------------------------------
* One ladder and one map cell a code
* ------------------------------------------------------------------------------
xbias0 0    0    0    vb0 vdd 0 vb_ladder
xbias1 vdd  0    0    vb1 vdd 0 vb_ladder
xbias2 0    vdd  0    vb2 vdd 0 vb_ladder
xbias3 vdd  vdd  0    vb3 vdd 0 vb_ladder
xbias4 0    0    vdd  vb4 vdd 0 vb_ladder
xbias5 vdd  0    vdd  vb5 vdd 0 vb_ladder
xbias6 0    vdd  vdd  vb6 vdd 0 vb_ladder
xbias7 vdd  vdd  vdd  vb7 vdd 0 vb_ladder
xmap0  sweep out0 vb0 vdd 0 map_cell
xmap1  sweep out1 vb1 vdd 0 map_cell
xmap2  sweep out2 vb2 vdd 0 map_cell
xmap3  sweep out3 vb3 vdd 0 map_cell
xmap4  sweep out4 vb4 vdd 0 map_cell
xmap5  sweep out5 vb5 vdd 0 map_cell
xmap6  sweep out6 vb6 vdd 0 map_cell
xmap7  sweep out7 vb7 vdd 0 map_cell

.save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vsweep)
.save @n.xmap0.xm4.nsg13_lv_pmos[ids]
.save @n.xmap1.xm4.nsg13_lv_pmos[ids]
.save @n.xmap2.xm4.nsg13_lv_pmos[ids]
.save @n.xmap3.xm4.nsg13_lv_pmos[ids]
.save @n.xmap4.xm4.nsg13_lv_pmos[ids]
.save @n.xmap5.xm4.nsg13_lv_pmos[ids]
.save @n.xmap6.xm4.nsg13_lv_pmos[ids]
.save @n.xmap7.xm4.nsg13_lv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0 1.35 1m
wrdata gate.dat v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) @n.xmap0.xm4.nsg13_lv_pmos[ids] @n.xmap1.xm4.nsg13_lv_pmos[ids] @n.xmap2.xm4.nsg13_lv_pmos[ids] @n.xmap3.xm4.nsg13_lv_pmos[ids] @n.xmap4.xm4.nsg13_lv_pmos[ids] @n.xmap5.xm4.nsg13_lv_pmos[ids] @n.xmap6.xm4.nsg13_lv_pmos[ids] @n.xmap7.xm4.nsg13_lv_pmos[ids]

* Input capacitance with the Miller term, one cell's share of the sweep source
set wr_vecnames
foreach level 0.3 0.45 0.6 0.75 0.9
  alter vsweep dc = $level
  ac lin 1 1meg 1meg
  let cin = -imag(i(vsweep))/(2*pi*1e6)/8
  echo "input_capacitance $level $&cin"
end
.endc
.end
