rx_deser operating point, ck_aon and every input low
.include ../build/bench/deser_op/corner.spice
* The flip-flops' dynamic nodes float while the clock rests, and slow devices at -40 C leak too
* little to set them, so 10 Gohm to ground at every node sets them. ff_hot_low also needs the
* keepers held high by the power-up state.
.option rshunt=1e10
.include ../build/bench/deser_op/cells.spice

Vsup vdd 0 {vdd}
Rck 0 ck_aon 50
Rd_d_hi3 d_hi3 0 500
Rd_d_hi2 d_hi2 0 500
Rd_d_hi1 d_hi1 0 500
Rd_d_hi0 d_hi0 0 500
Rd_d_lo3 d_lo3 0 500
Rd_d_lo2 d_lo2 0 500
Rd_d_lo1 d_lo1 0 500
Rd_d_lo0 d_lo0 0 500
Rd_d_err3 d_err3 0 500
Rd_d_err2 d_err2 0 500
Rd_d_err1 d_err1 0 500
Rd_d_err0 d_err0 0 500
Xdut d_hi3 d_hi2 d_hi1 d_hi0 d_lo3 d_lo2 d_lo1 d_lo0 d_err3 d_err2 d_err1 d_err0 ck_aon w_hi15
+ w_hi14 w_hi13 w_hi12 w_hi11 w_hi10 w_hi9 w_hi8 w_hi7 w_hi6 w_hi5 w_hi4 w_hi3 w_hi2 w_hi1 w_hi0
+ w_lo15 w_lo14 w_lo13 w_lo12 w_lo11 w_lo10 w_lo9 w_lo8 w_lo7 w_lo6 w_lo5 w_lo4 w_lo3 w_lo2 w_lo1
+ w_lo0 w_err15 w_err14 w_err13 w_err12 w_err11 w_err10 w_err9 w_err8 w_err7 w_err6 w_err5 w_err4
+ w_err3 w_err2 w_err1 w_err0 clk_1g vdd 0 rx_deser

* power-up state
.include ../build/bench/deser_op/powerup.spice

.control
op
print i(Vsup) v(clk_1g)
echo ngspice_done
.endc
.end
