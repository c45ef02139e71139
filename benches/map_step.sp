Texalo loaded map step
* ==============================================================================
* map_step.sp  Map loop with the drawn core's loads, 150 cycles
* ==============================================================================

* Rendered by texalo.mapstep, which fills in the corner header, the cells and
* the loads read from benches/core_loads.spice
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $LOADS
.include $ROOT/benches/host_drive.spice
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Phases and bias
* ------------------------------------------------------------------------------
xclock   clk ph1 ph1b ph2 ph2b strobe vdd 0 nonoverlap
xbias    sel0 sel1 sel2 vb vdd 0 vb_ladder

* ------------------------------------------------------------------------------
* Map I and its sample switch
* ------------------------------------------------------------------------------
xmap1    hold1 out1 vb vdd 0 map_cell
xs1      out1 hold2 ph1 ph1b vdd 0 tgate
xc2      hold2 0 cap_cmim w=4.08u l=4.08u

* ------------------------------------------------------------------------------
* Map II and its sample switch
* ------------------------------------------------------------------------------
xmap2    hold2 out2 vb vdd 0 map_cell
xs2      out2 hold1 ph2 ph2b vdd 0 tgate
xc1      hold1 0 cap_cmim w=4.08u l=4.08u

* ------------------------------------------------------------------------------
* Reference replica and slicer
* ------------------------------------------------------------------------------
xs3      vref vref_held ph2 ph2b vdd 0 tgate
xc3      vref_held 0 cap_cmim w=4.08u l=4.08u
xdummy   vref_held dummy_out 0 0 0 map_cell
xslicer  hold1 vref_held strobe bit vdd 0 comparator
cbit     bit 0 5f

* The output latch has a balanced solution too, which the start's operating
* point would otherwise find. The cap_cmim inner nodes sit behind a 55 mOhm
* series resistor and take the hold node's initial value.
.nodeset v(bit)=0
.ic v(hold1)={vdd/2} v(hold2)={vdd/2} v(xc1.1)={vdd/2} v(xc2.1)={vdd/2}
.save v(hold1) v(hold2) v(bit) i(vsupply)

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 0.1n 15.05u 0 1n uic
wrdata step.dat v(hold1) v(hold2) v(bit) i(vsupply)
rusage all
.endc
.end
