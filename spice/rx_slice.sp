* reads the global parameters rscale, cscale (corner) and wire_scale (deck). The supply net is
* vdd_slice because ngspice's parameter pass rewrites a node named vdd on long instance lines

.subckt rx_slice padp padn ckip ckin ckqp ckqn iref
+ ctle_code[2] ctle_code[1] ctle_code[0]
+ quad_i[1] quad_i[0] therm_i[15] therm_i[14] therm_i[13] therm_i[12] therm_i[11] therm_i[10] therm_i[9] therm_i[8] therm_i[7] therm_i[6] therm_i[5] therm_i[4] therm_i[3] therm_i[2] therm_i[1] therm_i[0]
+ quad_q[1] quad_q[0] therm_q[15] therm_q[14] therm_q[13] therm_q[12] therm_q[11] therm_q[10] therm_q[9] therm_q[8] therm_q[7] therm_q[6] therm_q[5] therm_q[4] therm_q[3] therm_q[2] therm_q[1] therm_q[0]
+ thr_hi0[7] thr_hi0[6] thr_hi0[5] thr_hi0[4] thr_hi0[3] thr_hi0[2] thr_hi0[1] thr_hi0[0] thr_lo0[7] thr_lo0[6] thr_lo0[5] thr_lo0[4] thr_lo0[3] thr_lo0[2] thr_lo0[1] thr_lo0[0] thr_err0[7] thr_err0[6] thr_err0[5] thr_err0[4] thr_err0[3] thr_err0[2] thr_err0[1] thr_err0[0]
+ thr_hi1[7] thr_hi1[6] thr_hi1[5] thr_hi1[4] thr_hi1[3] thr_hi1[2] thr_hi1[1] thr_hi1[0] thr_lo1[7] thr_lo1[6] thr_lo1[5] thr_lo1[4] thr_lo1[3] thr_lo1[2] thr_lo1[1] thr_lo1[0] thr_err1[7] thr_err1[6] thr_err1[5] thr_err1[4] thr_err1[3] thr_err1[2] thr_err1[1] thr_err1[0]
+ thr_hi2[7] thr_hi2[6] thr_hi2[5] thr_hi2[4] thr_hi2[3] thr_hi2[2] thr_hi2[1] thr_hi2[0] thr_lo2[7] thr_lo2[6] thr_lo2[5] thr_lo2[4] thr_lo2[3] thr_lo2[2] thr_lo2[1] thr_lo2[0] thr_err2[7] thr_err2[6] thr_err2[5] thr_err2[4] thr_err2[3] thr_err2[2] thr_err2[1] thr_err2[0]
+ thr_hi3[7] thr_hi3[6] thr_hi3[5] thr_hi3[4] thr_hi3[3] thr_hi3[2] thr_hi3[1] thr_hi3[0] thr_lo3[7] thr_lo3[6] thr_lo3[5] thr_lo3[4] thr_lo3[3] thr_lo3[2] thr_lo3[1] thr_lo3[0] thr_err3[7] thr_err3[6] thr_err3[5] thr_err3[4] thr_err3[3] thr_err3[2] thr_err3[1] thr_err3[0]
+ en awake
+ hi_w[15] hi_w[14] hi_w[13] hi_w[12] hi_w[11] hi_w[10] hi_w[9] hi_w[8] hi_w[7] hi_w[6] hi_w[5] hi_w[4] hi_w[3] hi_w[2] hi_w[1] hi_w[0]
+ lo_w[15] lo_w[14] lo_w[13] lo_w[12] lo_w[11] lo_w[10] lo_w[9] lo_w[8] lo_w[7] lo_w[6] lo_w[5] lo_w[4] lo_w[3] lo_w[2] lo_w[1] lo_w[0]
+ err_w[15] err_w[14] err_w[13] err_w[12] err_w[11] err_w[10] err_w[9] err_w[8] err_w[7] err_w[6] err_w[5] err_w[4] err_w[3] err_w[2] err_w[1] err_w[0]
+ clk_1g vdd_slice vss

* line end
xterm padp padn vcm vdd_slice vss rx_term
xctle padp padn outp outn ctle_code[2] ctle_code[1] ctle_code[0] ctle_ib en vdd_slice vss rx_ctle
xbias iref ctle_ib pi_ib[1] pi_ib[0] dac_ib[11] dac_ib[10] dac_ib[9] dac_ib[8] dac_ib[7] dac_ib[6] dac_ib[5] dac_ib[4] dac_ib[3] dac_ib[2] dac_ib[1] dac_ib[0] vdd_slice vss rx_bias

* clock path
xpi_i ckip ckin ckqp ckqn quad_i[1] quad_i[0] therm_i[15] therm_i[14] therm_i[13] therm_i[12] therm_i[11] therm_i[10] therm_i[9] therm_i[8] therm_i[7] therm_i[6] therm_i[5] therm_i[4] therm_i[3] therm_i[2] therm_i[1] therm_i[0] pi_ip pi_in pi_ib[0] en vdd_slice vss rx_pi
xpi_q ckip ckin ckqp ckqn quad_q[1] quad_q[0] therm_q[15] therm_q[14] therm_q[13] therm_q[12] therm_q[11] therm_q[10] therm_q[9] therm_q[8] therm_q[7] therm_q[6] therm_q[5] therm_q[4] therm_q[3] therm_q[2] therm_q[1] therm_q[0] pi_qp pi_qn pi_ib[1] en vdd_slice vss rx_pi
xbuf_i pi_ip pi_in ck_i ckb_i ck_aon awake vdd_slice vss rx_clkbuf
xbuf_q pi_qp pi_qn ck_q ckb_q aon_dummy awake vdd_slice vss rx_clkbuf

* slicers, one row at 4 um pitch
xhi0 outp outn ck_i thr_hi0[7] thr_hi0[6] thr_hi0[5] thr_hi0[4] thr_hi0[3] thr_hi0[2] thr_hi0[1] thr_hi0[0] dac_ib[0] awake hi[0] hib[0] vdd_slice vss rx_slicer
xlo0 outp outn ck_i thr_lo0[7] thr_lo0[6] thr_lo0[5] thr_lo0[4] thr_lo0[3] thr_lo0[2] thr_lo0[1] thr_lo0[0] dac_ib[1] awake lo[0] lob[0] vdd_slice vss rx_slicer
xerr0 outp outn ck_i thr_err0[7] thr_err0[6] thr_err0[5] thr_err0[4] thr_err0[3] thr_err0[2] thr_err0[1] thr_err0[0] dac_ib[2] awake err[0] errb[0] vdd_slice vss rx_slicer
xhi1 outp outn ck_q thr_hi1[7] thr_hi1[6] thr_hi1[5] thr_hi1[4] thr_hi1[3] thr_hi1[2] thr_hi1[1] thr_hi1[0] dac_ib[3] awake hi[1] hib[1] vdd_slice vss rx_slicer
xlo1 outp outn ck_q thr_lo1[7] thr_lo1[6] thr_lo1[5] thr_lo1[4] thr_lo1[3] thr_lo1[2] thr_lo1[1] thr_lo1[0] dac_ib[4] awake lo[1] lob[1] vdd_slice vss rx_slicer
xerr1 outp outn ck_q thr_err1[7] thr_err1[6] thr_err1[5] thr_err1[4] thr_err1[3] thr_err1[2] thr_err1[1] thr_err1[0] dac_ib[5] awake err[1] errb[1] vdd_slice vss rx_slicer
xhi2 outp outn ckb_i thr_hi2[7] thr_hi2[6] thr_hi2[5] thr_hi2[4] thr_hi2[3] thr_hi2[2] thr_hi2[1] thr_hi2[0] dac_ib[6] awake hi[2] hib[2] vdd_slice vss rx_slicer
xlo2 outp outn ckb_i thr_lo2[7] thr_lo2[6] thr_lo2[5] thr_lo2[4] thr_lo2[3] thr_lo2[2] thr_lo2[1] thr_lo2[0] dac_ib[7] awake lo[2] lob[2] vdd_slice vss rx_slicer
xerr2 outp outn ckb_i thr_err2[7] thr_err2[6] thr_err2[5] thr_err2[4] thr_err2[3] thr_err2[2] thr_err2[1] thr_err2[0] dac_ib[8] awake err[2] errb[2] vdd_slice vss rx_slicer
xhi3 outp outn ckb_q thr_hi3[7] thr_hi3[6] thr_hi3[5] thr_hi3[4] thr_hi3[3] thr_hi3[2] thr_hi3[1] thr_hi3[0] dac_ib[9] awake hi[3] hib[3] vdd_slice vss rx_slicer
xlo3 outp outn ckb_q thr_lo3[7] thr_lo3[6] thr_lo3[5] thr_lo3[4] thr_lo3[3] thr_lo3[2] thr_lo3[1] thr_lo3[0] dac_ib[10] awake lo[3] lob[3] vdd_slice vss rx_slicer
xerr3 outp outn ckb_q thr_err3[7] thr_err3[6] thr_err3[5] thr_err3[4] thr_err3[3] thr_err3[2] thr_err3[1] thr_err3[0] dac_ib[11] awake err[3] errb[3] vdd_slice vss rx_slicer

* deserialiser
xdeser hi[3] hi[2] hi[1] hi[0] lo[3] lo[2] lo[1] lo[0] err[3] err[2] err[1] err[0] ck_aon
+ hi_w[15] hi_w[14] hi_w[13] hi_w[12] hi_w[11] hi_w[10] hi_w[9] hi_w[8] hi_w[7] hi_w[6] hi_w[5] hi_w[4] hi_w[3] hi_w[2] hi_w[1] hi_w[0]
+ lo_w[15] lo_w[14] lo_w[13] lo_w[12] lo_w[11] lo_w[10] lo_w[9] lo_w[8] lo_w[7] lo_w[6] lo_w[5] lo_w[4] lo_w[3] lo_w[2] lo_w[1] lo_w[0]
+ err_w[15] err_w[14] err_w[13] err_w[12] err_w[11] err_w[10] err_w[9] err_w[8] err_w[7] err_w[6] err_w[5] err_w[4] err_w[3] err_w[2] err_w[1] err_w[0] clk_1g vdd_slice vss rx_deser

* clock wires, 0.2 fF/um
cw_pi_ip pi_ip vss {4f*wire_scale}
cw_pi_in pi_in vss {4f*wire_scale}
cw_pi_qp pi_qp vss {4f*wire_scale}
cw_pi_qn pi_qn vss {4f*wire_scale}
cw_ck_i ck_i vss {6f*wire_scale}
cw_ckb_i ckb_i vss {6f*wire_scale}
cw_ck_q ck_q vss {6f*wire_scale}
cw_ckb_q ckb_q vss {6f*wire_scale}
cw_ck_aon ck_aon vss {8f*wire_scale}
cw_aon_dummy aon_dummy vss {8f*wire_scale}

* the Q buffer's ck_aon driver gets a dummy like the I buffer's load. 3 fF is above the 0.29 fF measured at
* the deserialiser's ck_aon pin, so Q's driver is loaded slightly more than I's
cdummy_aon aon_dummy vss {3f*cscale}

* slicer input row, 48 um a side at 0.2 fF/um
cw_outp outp vss {9.6f*wire_scale}
cw_outn outn vss {9.6f*wire_scale}

* local nets between blocks
cl_vcm vcm vss {0.15f*wire_scale}
cl_ctle_ib ctle_ib vss {0.15f*wire_scale}
cl_pi_ib_0 pi_ib[0] vss {0.15f*wire_scale}
cl_pi_ib_1 pi_ib[1] vss {0.15f*wire_scale}
cl_pi_ip pi_ip vss {0.15f*wire_scale}
cl_pi_in pi_in vss {0.15f*wire_scale}
cl_pi_qp pi_qp vss {0.15f*wire_scale}
cl_pi_qn pi_qn vss {0.15f*wire_scale}
cl_aon_dummy aon_dummy vss {0.15f*wire_scale}
cl_dac_ib_0 dac_ib[0] vss {0.15f*wire_scale}
cl_dac_ib_1 dac_ib[1] vss {0.15f*wire_scale}
cl_dac_ib_2 dac_ib[2] vss {0.15f*wire_scale}
cl_dac_ib_3 dac_ib[3] vss {0.15f*wire_scale}
cl_dac_ib_4 dac_ib[4] vss {0.15f*wire_scale}
cl_dac_ib_5 dac_ib[5] vss {0.15f*wire_scale}
cl_dac_ib_6 dac_ib[6] vss {0.15f*wire_scale}
cl_dac_ib_7 dac_ib[7] vss {0.15f*wire_scale}
cl_dac_ib_8 dac_ib[8] vss {0.15f*wire_scale}
cl_dac_ib_9 dac_ib[9] vss {0.15f*wire_scale}
cl_dac_ib_10 dac_ib[10] vss {0.15f*wire_scale}
cl_dac_ib_11 dac_ib[11] vss {0.15f*wire_scale}
cl_hi_0 hi[0] vss {0.15f*wire_scale}
cl_hi_1 hi[1] vss {0.15f*wire_scale}
cl_hi_2 hi[2] vss {0.15f*wire_scale}
cl_hi_3 hi[3] vss {0.15f*wire_scale}
cl_lo_0 lo[0] vss {0.15f*wire_scale}
cl_lo_1 lo[1] vss {0.15f*wire_scale}
cl_lo_2 lo[2] vss {0.15f*wire_scale}
cl_lo_3 lo[3] vss {0.15f*wire_scale}
cl_err_0 err[0] vss {0.15f*wire_scale}
cl_err_1 err[1] vss {0.15f*wire_scale}
cl_err_2 err[2] vss {0.15f*wire_scale}
cl_err_3 err[3] vss {0.15f*wire_scale}
cl_hib_0 hib[0] vss {0.15f*wire_scale}
cl_hib_1 hib[1] vss {0.15f*wire_scale}
cl_hib_2 hib[2] vss {0.15f*wire_scale}
cl_hib_3 hib[3] vss {0.15f*wire_scale}
cl_lob_0 lob[0] vss {0.15f*wire_scale}
cl_lob_1 lob[1] vss {0.15f*wire_scale}
cl_lob_2 lob[2] vss {0.15f*wire_scale}
cl_lob_3 lob[3] vss {0.15f*wire_scale}
cl_errb_0 errb[0] vss {0.15f*wire_scale}
cl_errb_1 errb[1] vss {0.15f*wire_scale}
cl_errb_2 errb[2] vss {0.15f*wire_scale}
cl_errb_3 errb[3] vss {0.15f*wire_scale}
.ends rx_slice
