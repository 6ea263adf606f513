rx_slicer row and rx_deser retiming, the slicer input flipping sign every cycle
.include ../build/bench/deser_slicers/corner.spice
.option klu
.include ../build/bench/deser_slicers/cells.spice

Vsup vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* phase clocks, each through 50 ohm into three slicers and 30 um of wire
Vck0 ck0_src 0 pulse(0 {vdd} 992.50p 15p 15p 110.00p 250p)
Rck0 ck0_src ck0 50
Cwck0 ck0 0 {6f*wire_scale}
Vck1 ck1_src 0 pulse(0 {vdd} 1055.00p 15p 15p 110.00p 250p)
Rck1 ck1_src ck1 50
Cwck1 ck1 0 {6f*wire_scale}
Vck2 ck2_src 0 pulse(0 {vdd} 1117.50p 15p 15p 110.00p 250p)
Rck2 ck2_src ck2 50
Cwck2 ck2 0 {6f*wire_scale}
Vck3 ck3_src 0 pulse(0 {vdd} 1180.00p 15p 15p 110.00p 250p)
Rck3 ck3_src ck3 50
Cwck3 ck3 0 {6f*wire_scale}

* ck_aon and 40 um of wire
Vck ck_src 0 pulse(0 {vdd} 992.50p 15p 15p 110.00p 250p)
Rck ck_src ck_aon 50
Cwck ck_aon 0 {8f*wire_scale}

* slicer input behind 500 ohm and 48 um of wire from the CTLE, overdrive from stimulus.spice
Rinp inp_src inp 500
Cwinp inp 0 {9.6f*wire_scale}
Rinn inn_src inn 500
Cwinn inn 0 {9.6f*wire_scale}
.include ../build/bench/deser_slicers/stimulus.spice

* slicers at threshold code 0
Ib_hi0 vdd ib_hi0 10u
Rib_hi0 vdd ib_hi0 1meg
Xs_hi0 inp inn ck0 0 0 0 0 0 0 0 0 ib_hi0 en d_hi0 qb_hi0 vdd 0 rx_slicer
Ib_hi1 vdd ib_hi1 10u
Rib_hi1 vdd ib_hi1 1meg
Xs_hi1 inp inn ck1 0 0 0 0 0 0 0 0 ib_hi1 en d_hi1 qb_hi1 vdd 0 rx_slicer
Ib_hi2 vdd ib_hi2 10u
Rib_hi2 vdd ib_hi2 1meg
Xs_hi2 inp inn ck2 0 0 0 0 0 0 0 0 ib_hi2 en d_hi2 qb_hi2 vdd 0 rx_slicer
Ib_hi3 vdd ib_hi3 10u
Rib_hi3 vdd ib_hi3 1meg
Xs_hi3 inp inn ck3 0 0 0 0 0 0 0 0 ib_hi3 en d_hi3 qb_hi3 vdd 0 rx_slicer
Ib_lo0 vdd ib_lo0 10u
Rib_lo0 vdd ib_lo0 1meg
Xs_lo0 inp inn ck0 0 0 0 0 0 0 0 0 ib_lo0 en d_lo0 qb_lo0 vdd 0 rx_slicer
Ib_lo1 vdd ib_lo1 10u
Rib_lo1 vdd ib_lo1 1meg
Xs_lo1 inp inn ck1 0 0 0 0 0 0 0 0 ib_lo1 en d_lo1 qb_lo1 vdd 0 rx_slicer
Ib_lo2 vdd ib_lo2 10u
Rib_lo2 vdd ib_lo2 1meg
Xs_lo2 inp inn ck2 0 0 0 0 0 0 0 0 ib_lo2 en d_lo2 qb_lo2 vdd 0 rx_slicer
Ib_lo3 vdd ib_lo3 10u
Rib_lo3 vdd ib_lo3 1meg
Xs_lo3 inp inn ck3 0 0 0 0 0 0 0 0 ib_lo3 en d_lo3 qb_lo3 vdd 0 rx_slicer
Ib_err0 vdd ib_err0 10u
Rib_err0 vdd ib_err0 1meg
Xs_err0 inp inn ck0 0 0 0 0 0 0 0 0 ib_err0 en d_err0 qb_err0 vdd 0 rx_slicer
Ib_err1 vdd ib_err1 10u
Rib_err1 vdd ib_err1 1meg
Xs_err1 inp inn ck1 0 0 0 0 0 0 0 0 ib_err1 en d_err1 qb_err1 vdd 0 rx_slicer
Ib_err2 vdd ib_err2 10u
Rib_err2 vdd ib_err2 1meg
Xs_err2 inp inn ck2 0 0 0 0 0 0 0 0 ib_err2 en d_err2 qb_err2 vdd 0 rx_slicer
Ib_err3 vdd ib_err3 10u
Rib_err3 vdd ib_err3 1meg
Xs_err3 inp inn ck3 0 0 0 0 0 0 0 0 ib_err3 en d_err3 qb_err3 vdd 0 rx_slicer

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

.control
save v(ck0) v(ck1) v(ck2) v(ck3) v(xdut.ck_hi) v(xdut.ck_lo) v(xdut.ck_err) v(d_hi3) v(d_hi2) v(d_hi1) v(d_hi0) v(d_lo3) v(d_lo2) v(d_lo1) v(d_lo0) v(d_err3) v(d_err2) v(d_err1) v(d_err0)
tran 1p 3500p 0 1p
linearize
wrdata slicers.txt v(ck0) v(ck1) v(ck2) v(ck3) v(xdut.ck_hi) v(xdut.ck_lo) v(xdut.ck_err) v(d_hi3) v(d_hi2) v(d_hi1) v(d_hi0) v(d_lo3) v(d_lo2) v(d_lo1) v(d_lo0) v(d_err3) v(d_err2) v(d_err1) v(d_err0)
echo ngspice_done
.endc
.end
