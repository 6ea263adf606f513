* rx_pi jump to code 0 on every control line at once, as reset loads it
.include ../build/bench/pi_reset/corner.spice
.include ../build/bench/pi_reset/cells.spice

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

* deserialiser on ck_aon with 40 um of wire, data held low
Cwaon ck_aon 0 {8f*wire_scale}
Xdeser 0 0 0 0 0 0 0 0 0 0 0 0 ck_aon
+ hi_w15 hi_w14 hi_w13 hi_w12 hi_w11 hi_w10 hi_w9 hi_w8 hi_w7 hi_w6 hi_w5 hi_w4 hi_w3 hi_w2 hi_w1 hi_w0
+ lo_w15 lo_w14 lo_w13 lo_w12 lo_w11 lo_w10 lo_w9 lo_w8 lo_w7 lo_w6 lo_w5 lo_w4 lo_w3 lo_w2 lo_w1 lo_w0
+ err_w15 err_w14 err_w13 err_w12 err_w11 err_w10 err_w9 err_w8 err_w7 err_w6 err_w5 err_w4 err_w3 err_w2 err_w1 err_w0
+ clk_1g vdd 0 rx_deser
Cdiv clk_1g 0 2f

* nodes between two off devices carry only leakage, and without a shunt the fast
* corner's operating point fails
.option rshunt=1e10

* control lines, clocks and the transient
.include ../build/bench/pi_reset/stimulus.spice
.include ../build/bench/pi_reset/powerup.spice

* clock inputs behind their line resistance
Rckip ckip_src ckip 100
Rckin ckin_src ckin 100
Rckqp ckqp_src ckqp 100
Rckqn ckqn_src ckqn 100

.control
run
wrdata reset.txt v(ck_aon) v(clk_1g)
echo ngspice_done
.endc
.end
