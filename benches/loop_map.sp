Texalo loop map sweep
* ==============================================================================
* loop_map.sp  DC map of map_cell on its own ladder at the default code
* ==============================================================================

* Rendered by benches/loop.py, which fills in the corner header and the cells,
* and by the map gate for its mismatch samples.
* The transient reads the same header, so both runs see the same corner and
* seed. Under mismatch this copy still draws devices of its own, not those of
* map I or map II.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/select_code.spice

vsupply vdd   0 {vdd}
vsweep  sweep 0 0
xbias   sel0 sel1 sel2 vb vdd 0 vb_ladder
xmap    sweep map_out vb vdd 0 map_cell

.save v(map_out) @n.xmap.xm4.nsg13_lv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1.35 1m
wrdata map.dat v(map_out) @n.xmap.xm4.nsg13_lv_pmos[ids]
.endc
.end
