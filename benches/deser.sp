rx_deser words from PRBS7 decisions on the four phases
.include ../build/bench/deser/corner.spice
.option klu
* The flip-flops' dynamic nodes float while the clock rests, and slow devices at -40 C leak too
* little to set them, so 10 Gohm to ground at every node sets them. ff_hot_low also needs the
* keepers held high by the power-up state.
.option rshunt=1e10
.include ../build/bench/deser/cells.spice

Vsup vdd 0 {vdd}

* ck_aon through 50 ohm and 40 um of wire
Vck ck_src 0 pulse(0 {vdd} 992.50p 15p 15p 110.00p 250p)
Rck ck_src ck_aon 50
Cwck ck_aon 0 {8f*wire_scale}

* decisions behind 500 ohm, each changing 45 ps after its sampling instant
Rd_hi0 s_hi0 d_hi0 500
Rd_hi1 s_hi1 d_hi1 500
Rd_hi2 s_hi2 d_hi2 500
Rd_hi3 s_hi3 d_hi3 500
Rd_lo0 s_lo0 d_lo0 500
Rd_lo1 s_lo1 d_lo1 500
Rd_lo2 s_lo2 d_lo2 500
Rd_lo3 s_lo3 d_lo3 500
Rd_err0 s_err0 d_err0 500
Rd_err1 s_err1 d_err1 500
Rd_err2 s_err2 d_err2 500
Rd_err3 s_err3 d_err3 500
.include ../build/bench/deser/stimulus.spice

Xdut d_hi3 d_hi2 d_hi1 d_hi0 d_lo3 d_lo2 d_lo1 d_lo0 d_err3 d_err2 d_err1 d_err0 ck_aon w_hi15
+ w_hi14 w_hi13 w_hi12 w_hi11 w_hi10 w_hi9 w_hi8 w_hi7 w_hi6 w_hi5 w_hi4 w_hi3 w_hi2 w_hi1 w_hi0
+ w_lo15 w_lo14 w_lo13 w_lo12 w_lo11 w_lo10 w_lo9 w_lo8 w_lo7 w_lo6 w_lo5 w_lo4 w_lo3 w_lo2 w_lo1
+ w_lo0 w_err15 w_err14 w_err13 w_err12 w_err11 w_err10 w_err9 w_err8 w_err7 w_err6 w_err5 w_err4
+ w_err3 w_err2 w_err1 w_err0 clk_1g vdd 0 rx_deser

* logic inputs and the clk_1g tree
Cl_w_hi15 w_hi15 0 1f
Cl_w_hi14 w_hi14 0 1f
Cl_w_hi13 w_hi13 0 1f
Cl_w_hi12 w_hi12 0 1f
Cl_w_hi11 w_hi11 0 1f
Cl_w_hi10 w_hi10 0 1f
Cl_w_hi9 w_hi9 0 1f
Cl_w_hi8 w_hi8 0 1f
Cl_w_hi7 w_hi7 0 1f
Cl_w_hi6 w_hi6 0 1f
Cl_w_hi5 w_hi5 0 1f
Cl_w_hi4 w_hi4 0 1f
Cl_w_hi3 w_hi3 0 1f
Cl_w_hi2 w_hi2 0 1f
Cl_w_hi1 w_hi1 0 1f
Cl_w_hi0 w_hi0 0 1f
Cl_w_lo15 w_lo15 0 1f
Cl_w_lo14 w_lo14 0 1f
Cl_w_lo13 w_lo13 0 1f
Cl_w_lo12 w_lo12 0 1f
Cl_w_lo11 w_lo11 0 1f
Cl_w_lo10 w_lo10 0 1f
Cl_w_lo9 w_lo9 0 1f
Cl_w_lo8 w_lo8 0 1f
Cl_w_lo7 w_lo7 0 1f
Cl_w_lo6 w_lo6 0 1f
Cl_w_lo5 w_lo5 0 1f
Cl_w_lo4 w_lo4 0 1f
Cl_w_lo3 w_lo3 0 1f
Cl_w_lo2 w_lo2 0 1f
Cl_w_lo1 w_lo1 0 1f
Cl_w_lo0 w_lo0 0 1f
Cl_w_err15 w_err15 0 1f
Cl_w_err14 w_err14 0 1f
Cl_w_err13 w_err13 0 1f
Cl_w_err12 w_err12 0 1f
Cl_w_err11 w_err11 0 1f
Cl_w_err10 w_err10 0 1f
Cl_w_err9 w_err9 0 1f
Cl_w_err8 w_err8 0 1f
Cl_w_err7 w_err7 0 1f
Cl_w_err6 w_err6 0 1f
Cl_w_err5 w_err5 0 1f
Cl_w_err4 w_err4 0 1f
Cl_w_err3 w_err3 0 1f
Cl_w_err2 w_err2 0 1f
Cl_w_err1 w_err1 0 1f
Cl_w_err0 w_err0 0 1f
Cl_clk_1g clk_1g 0 10f

* power-up state
.include ../build/bench/deser/powerup.spice

.control
save v(ck_src) v(ck_aon) v(clk_1g) v(xdut.ck_hi) v(xdut.ck_lo) v(xdut.ck_err) v(d_hi3) v(d_hi2) v(d_hi1) v(d_hi0) v(d_lo3) v(d_lo2) v(d_lo1) v(d_lo0) v(d_err3) v(d_err2) v(d_err1) v(d_err0) v(w_hi15) v(w_hi14) v(w_hi13) v(w_hi12) v(w_hi11) v(w_hi10) v(w_hi9) v(w_hi8) v(w_hi7) v(w_hi6) v(w_hi5) v(w_hi4) v(w_hi3) v(w_hi2) v(w_hi1) v(w_hi0) v(w_lo15) v(w_lo14) v(w_lo13) v(w_lo12) v(w_lo11) v(w_lo10) v(w_lo9) v(w_lo8) v(w_lo7) v(w_lo6) v(w_lo5) v(w_lo4) v(w_lo3) v(w_lo2) v(w_lo1) v(w_lo0) v(w_err15) v(w_err14) v(w_err13) v(w_err12) v(w_err11) v(w_err10) v(w_err9) v(w_err8) v(w_err7) v(w_err6) v(w_err5) v(w_err4) v(w_err3) v(w_err2) v(w_err1) v(w_err0) i(Vsup) v(vdd)
tran 1p 8500p 0 1p
linearize
wrdata deser.txt v(ck_src) v(ck_aon) v(clk_1g) v(xdut.ck_hi) v(xdut.ck_lo) v(xdut.ck_err) v(d_hi3) v(d_hi2) v(d_hi1) v(d_hi0) v(d_lo3) v(d_lo2) v(d_lo1) v(d_lo0) v(d_err3) v(d_err2) v(d_err1) v(d_err0) v(w_hi15) v(w_hi14) v(w_hi13) v(w_hi12) v(w_hi11) v(w_hi10) v(w_hi9) v(w_hi8) v(w_hi7) v(w_hi6) v(w_hi5) v(w_hi4) v(w_hi3) v(w_hi2) v(w_hi1) v(w_hi0) v(w_lo15) v(w_lo14) v(w_lo13) v(w_lo12) v(w_lo11) v(w_lo10) v(w_lo9) v(w_lo8) v(w_lo7) v(w_lo6) v(w_lo5) v(w_lo4) v(w_lo3) v(w_lo2) v(w_lo1) v(w_lo0) v(w_err15) v(w_err14) v(w_err13) v(w_err12) v(w_err11) v(w_err10) v(w_err9) v(w_err8) v(w_err7) v(w_err6) v(w_err5) v(w_err4) v(w_err3) v(w_err2) v(w_err1) v(w_err0) i(Vsup) v(vdd)
echo ngspice_done
.endc
.end
