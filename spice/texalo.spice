* ==============================================================================
* texalo.spice  Entropy source top level
* ==============================================================================

.subckt texalo clk sel0 sel1 sel2 vref bit vdd vss
xclock  clk ph1 ph1b ph2 ph2b strobe vdd vss nonoverlap
xbias   sel0 sel1 sel2 vb vdd vss vb_ladder
xcore   ph1 ph1b ph2 ph2b strobe vb vref bit vdd vss chaos_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xw_ph1  ph1    vss cparasitic c=4f
xw_ph1b ph1b   vss cparasitic c=4f
xw_ph2  ph2    vss cparasitic c=6f
xw_ph2b ph2b   vss cparasitic c=6f
xw_strb strobe vss cparasitic c=4f
.ends texalo
