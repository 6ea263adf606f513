* rx_pi code sweep
.include ../build/bench/pi_sweep/corner.spice
.include ../build/bench/pi_sweep/cells.spice

* supplies
Vsup vdd 0 {vdd}
Vpi vdd_pi 0 {vdd}
Ven en 0 {vdd}

* bench reference into rx_bias, which feeds the PI as in the slice
Iref vdd iref 2e-05
Rref vdd iref 1meg
Xbias iref ctle_ib pi_ib1 pi_ib0 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd 0 rx_bias

* the other bias outputs into resistors near their working voltage
Rctle ctle_ib 0 10k
Rdac0 dac0 0 10k
Rdac1 dac1 0 10k
Rdac2 dac2 0 10k
Rdac3 dac3 0 10k
Rdac4 dac4 0 10k
Rdac5 dac5 0 10k
Rdac6 dac6 0 10k
Rdac7 dac7 0 10k
Rdac8 dac8 0 10k
Rdac9 dac9 0 10k
Rdac10 dac10 0 10k
Rdac11 dac11 0 10k
Rpi1 pi_ib1 0 10k
Vib pi_ib0 ibias 0

* interpolator under test
Xpi ckip ckin ckqp ckqn quad1 quad0 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 outp outn ibias en vdd_pi 0 rx_pi

* 20 um to the buffer
Cwp outp 0 {4f*wire_scale}
Cwn outn 0 {4f*wire_scale}
Xbuf outp outn ck ckb ck_aon en vdd 0 rx_clkbuf

* lumped slicer clock loads
Cck ck 0 12f
Cckb ckb 0 12f
Caon ck_aon 0 12f

* control lines, clocks and the transient
.include ../build/bench/pi_sweep/stimulus.spice

* clock inputs behind their line resistance
Rckip ckip_src ckip 100
Rckin ckin_src ckin 100
Rckqp ckqp_src ckqp 100
Rckqn ckqn_src ckqn 100

.control
run
wrdata sweep.txt v(outp)-v(outn) v(ckip)-v(ckin) i(Vpi) i(Vib) (v(outp)+v(outn))/2
echo ngspice_done
.endc
.end
