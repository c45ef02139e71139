* ==============================================================================
* host_drive.spice  Host supply, clock, reference and select pins
* ==============================================================================

.include select_code.spice

* ------------------------------------------------------------------------------
* Supply, clock and reference
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vclock  clock_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 49.9n 100n)
rclock  clock_source clk 1k
vref    vref_source 0 {vdd/2}
rref    vref_source vref 1k

* Pin and wire capacitance of the host's drive
cclock  clk  0 20f
cvref   vref 0 100f
csel0   sel0 0 20f
csel1   sel1 0 20f
csel2   sel2 0 20f

* Time points every 0.2 ns while ph2 rises and the slicer resets, 50.5 to
* 55 ns into each cycle. A longer step across the reset can leave Newton at
* kilovolts on the slicer's output latch, and ngspice restarts the shorter
* step from there until the solution is NaN. This source only sets
* breakpoints and drives nothing but its own load.
vtick   tick 0 pwl(0 0 50.4n 0 50.6n 1m 50.8n 0 51.0n 1m 51.2n 0 51.4n 1m 51.6n 0
+                  51.8n 1m 52.0n 0 52.2n 1m 52.4n 0 52.6n 1m 52.8n 0 53.0n 1m 53.2n 0
+                  53.4n 1m 53.6n 0 53.8n 1m 54.0n 0 54.2n 1m 54.4n 0 54.6n 1m 54.8n 0
+                  55.0n 1m 55.2n 0 100n 0) r=0
rtick   tick 0 1meg
