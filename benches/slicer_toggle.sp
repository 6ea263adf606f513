* rx_slicer clock to q at two overdrives about code 0, and power at a data slicer's code
.include ../build/bench/slicer_toggle/corner.spice
.include ../build/bench/slicer_toggle/cells.spice
.include ../build/bench/slicer_toggle/flop.spice

* bench supply, clocks and enable
Vbench bench 0 {vdd}
* The pulse times keep all their digits, because a threshold search moves with the last bit
* of a time.
Vck ck0 0 PULSE(0 {vdd} 100.0p 15.0p 15.0p 110.00000000000001p 250.00000000000003p)
Vckb ckb0 0 PULSE(0 {vdd} 225.0p 15.0p 15.0p 110.00000000000001p 250.00000000000003p)
Ren bench en 1000.0

* dac_ib lines, time step and run length, and the three slicers with their inputs and codes
.include ../build/bench/slicer_toggle/bias.spice
.include ../build/bench/slicer_toggle/stimulus.spice
.include ../build/bench/slicer_toggle/slicers.spice

* at the fast corner the slicers find no operating point unless every node has 10 Gohm to ground
.option rshunt=1e10

.control
run
* slicer 2's own supply and the dac_ib line that rx_bias sources for it
wrdata waves.txt v(q0) v(q1) v(q2) v(clk0) v(clk1) i(vdd2) i(vib2)
echo ngspice_done
.endc
.end
