* ==============================================================================
* chaos_core.spice  Map loop, hold capacitors and slicer
* ==============================================================================

.subckt chaos_core ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss

* ------------------------------------------------------------------------------
* Map I and its sample switch
* ------------------------------------------------------------------------------
xmap1    hold1 out1 vb vdd vss map_cell
xs1      out1 hold2 ph1 ph1b vdd vss tgate
xc2      hold2 vss cap_cmim w=4.08u l=4.08u

* ------------------------------------------------------------------------------
* Map II and its sample switch
* ------------------------------------------------------------------------------
xmap2    hold2 out2 vb vdd vss map_cell
xs2      out2 hold1 ph2 ph2b vdd vss tgate
xc1      hold1 vss cap_cmim w=4.08u l=4.08u

* ------------------------------------------------------------------------------
* Reference replica
* ------------------------------------------------------------------------------
* vref_held is refreshed with hold1 and carries the same switch, capacitor and
* map input, so the strobe's kickback lands on both comparator inputs alike.
* The dummy map has its supplies at vss to draw no current.
xs3      vref vref_held ph2 ph2b vdd vss tgate
xc3      vref_held vss cap_cmim w=4.08u l=4.08u
xdummy   vref_held dummy_out vss vss vss map_cell

* ------------------------------------------------------------------------------
* Slicer
* ------------------------------------------------------------------------------
xslicer  hold1 vref_held strobe bit vdd vss comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xw_hold1 hold1     vss cparasitic c=3f
xw_hold2 hold2     vss cparasitic c=3f
xw_vref  vref_held vss cparasitic c=3f
xw_out1  out1      vss cparasitic c=2f
xw_out2  out2      vss cparasitic c=2f
xw_vb    vb        vss cparasitic c=5f

.ends chaos_core
