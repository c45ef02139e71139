Texalo resistor noise check
* ==============================================================================
* model_resistor_noise.sp  Thermal noise of the kit's rhigh in .noise
* ==============================================================================

* Rendered by benches/model.py. Each resistor is fed by its own test current,
* so its impedance and its noise density are read at the same node.
* KLU gives wrong .noise results, so this deck forces the sparse solver.
.include $SIGNOFF_HEADER

.option sparse

* ------------------------------------------------------------------------------
* R1 of map_cell, one ladder segment, and R1 across a hold capacitor
* ------------------------------------------------------------------------------
itest1 0 node1 dc 0 ac 1
xr1    node1 0 0 rhigh w=0.5e-6 l=6e-6 b=0
itest2 0 node2 dc 0 ac 1
xr2    node2 0 0 rhigh w=0.5e-6 l=2e-6 b=0
itest3 0 node3 dc 0 ac 1
xr3    node3 0 0 rhigh w=0.5e-6 l=6e-6 b=0
xc3    node3 0 cap_cmim w=4.08u l=4.08u

.control
foreach name 1 2
  ac lin 1 $FREQUENCY $FREQUENCY
  let impedance = mag(v(node$name))
  echo "resistor $name impedance $&impedance"
  destroy all
  noise v(node$name) itest$name lin 1 $FREQUENCY $FREQUENCY
  setplot noise1
  echo "resistor $name density $&onoise_spectrum"
  destroy all
end

* Capacitance read at 1 GHz, where R1 carries a small share of the current
ac lin 1 1g 1g
let capacitance = imag(1/v(node3))/(2*pi*1e9)
echo "hold capacitance $&capacitance"
destroy all
noise v(node3) itest3 dec 10 $FLOW $FHIGH
echo "hold total $&onoise_total"
.endc
.end
