* rx_slicer mismatch trim, the bench's sources set cycle by cycle through the shared library
.include ../build/bench/slicer_mc/corner.spice
.include ../build/bench/slicer_mc/cells.spice
.include ../build/bench/slicer_mc/seeds.spice

* bench supply, clocks and enable
Vbench bench 0 {vdd}
* The pulse times keep all their digits, because a threshold search moves with the last bit
* of a time.
Vck ck0 0 PULSE(0 {vdd} 100.0p 15.0p 15.0p 110.00000000000001p 250.00000000000003p)
Vckb ckb0 0 PULSE(0 {vdd} 225.0p 15.0p 15.0p 110.00000000000001p 250.00000000000003p)
Ren bench en 1000

* dac_ib lines, then a slicer for each seed and the reference with their input and code sources
.include ../build/bench/slicer_mc/bias.spice
.include ../build/bench/slicer_mc/slicers.spice

* Breakpoints 1.5 ps apart over the first clock edge hold the time step short there. Without
* them one fast-corner seed's tails left the rails on the first Newton try past that edge.
Vpace pace 0 PWL(0 0 108.00p 0 109.50p 1 111.00p 0 112.50p 1 114.00p 0 115.50p 1 117.00p 0 118.50p 1 120.00p 0 121.50p 1 123.00p 0 124.50p 1 126.00p 0 127.50p 1 129.00p 0 130.50p 1)
Rpace pace 0 1000

* the bench raises halt when it stops driving, and ngspice stops on it
Vhalt halt 0 dc 0 external
Rhalt halt 0 1000
.save v(halt)

* solver, then the corner's largest time step and the run's length
.option rshunt=1e10
.include ../build/bench/slicer_mc/solver.spice
.include ../build/bench/slicer_mc/tran.spice
.end
