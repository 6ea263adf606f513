* rx_slicer threshold search, one slicer a code, each input moved towards its threshold after every decision
.include ../build/bench/slicer_search/corner.spice
.include ../build/bench/slicer_search/cells.spice
.include ../build/bench/slicer_search/flop.spice

* bench supply, clocks and enable
Vbench bench 0 {vdd}
* The pulse times keep all their digits, because a threshold search moves with the last bit
* of a time.
Vck ck0 0 PULSE(0 {vdd} 100.0p 15.0p 15.0p 110.00000000000001p 250.00000000000003p)
Vckb ckb0 0 PULSE(0 {vdd} 225.0p 15.0p 15.0p 110.00000000000001p 250.00000000000003p)
Ren bench en 1000.0

* dac_ib lines, the step schedule with the time step and run length, and one tracked slicer for each code
.include ../build/bench/slicer_search/bias.spice
.include ../build/bench/slicer_search/stimulus.spice
.include ../build/bench/slicer_search/slicers.spice

* at the fast corner the slicers find no operating point unless every node has 10 Gohm to ground
.option rshunt=1e10

.csparam slicers={slicers}

.control
run
let k = 0
while k < slicers
  wrdata slicer{$&k}.txt v(q{$&k}) v(acc{$&k})
  let k = k + 1
end
echo ngspice_done
.endc
.end
