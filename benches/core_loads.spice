* ==============================================================================
* core_loads.spice  Drawn core's loads on the hold and output nodes
* ==============================================================================

* Wiring of the drawn chaos_core, every extracted capacitor of a net summed
* into one load to vss. Taken from Magic's flat C extraction of the GDS that
* layout/chaos_core.tcl draws at commit e114b4a (270.6 fF in all, 271 fF in
* the pex of the CI run on b977dba), before the map cell was redrawn without
* its isolated p-well. Replace these lines after every redraw.
cwire_hold1      hold1      0  17.9f
cwire_hold2      hold2      0  21.8f
cwire_vref_held  vref_held  0  17.4f
cwire_out1       out1       0  13.3f
cwire_out2       out2       0  21.1f
