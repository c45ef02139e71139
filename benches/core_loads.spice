* ==============================================================================
* core_loads.spice  Drawn core's loads on the hold and output nodes
* ==============================================================================

* Wiring of the drawn chaos_core, every extracted capacitor of a net summed
* into one load to vss. Taken from Magic's flat C extraction of the GDS that
* layout/chaos_core.tcl draws at commit e114b4a (270.6 fF in all, 271 fF in
* the pex of the CI run on b977dba). Replace these lines after every redraw.
cwire_hold1      hold1      0  17.9f
cwire_hold2      hold2      0  21.8f
cwire_vref_held  vref_held  0  17.4f
cwire_out1       out1       0  13.3f
cwire_out2       out2       0  21.1f

* Junction of M3's isolated p-well to its NWell ring, which Magic does not
* extract. The kit's isolbox is kept as a device, and only while the map cell
* has an NMOS with its body on the output. Its size gives the drawn p-well of
* 2.7 by 6.5 um.
xjunction_out1       out1       vdd  0  isolbox w=4.8u l=8.6u
xjunction_out2       out2       vdd  0  isolbox w=4.8u l=8.6u
xjunction_dummy_out  dummy_out  0    0  isolbox w=4.8u l=8.6u
