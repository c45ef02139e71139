Texalo map gate mismatch sample
* ==============================================================================
* map_gate_mismatch.sp  DC map of one map_cell on its own ladder
* ==============================================================================

.include corner.spice
.include $ROOT/build/netlist/map_cell.spice
.include $ROOT/build/netlist/vb_ladder.spice

vsupply vdd 0 {vdd}
vsweep  sweep 0 0.6
vsel0   sel0 0 {sel0}
vsel1   sel1 0 {sel1}
vsel2   sel2 0 {sel2}

xbias   sel0 sel1 sel2 vb vdd 0 vb_ladder
xmap0   sweep out0 vb vdd 0 map_cell

.save v(out0) @n.xmap0.xm4.nsg13_lv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0 1.35 1m
wrdata gate.dat v(out0) @n.xmap0.xm4.nsg13_lv_pmos[ids]
.endc
.end
