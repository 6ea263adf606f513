rx_clkbuf quadrature bench, loaded by the slicer row and the deserialiser
.include ../build/bench/clkbuf/corner.spice
.include ../build/bench/clkbuf/cells.spice
.include ../build/bench/clkbuf/run.spice
.csparam stop={stop}

* the buffers alone on vdd, the loads on vload
Vsup vdd 0 pwl(0 0 200p {vdd})
Vload vload 0 pwl(0 0 200p {vdd})
* en falls to en_end at 7.25 ns, to 0 where the gated clocks are checked
Ven en 0 pwl(0 0 200p {vdd} 7250.0p {vdd} 7270.0p {en_end})
Iref 0 iref 2e-5
Rref iref 0 1meg

* the bias outputs of the left-out blocks
Rctle_ib ctle_ib 0 1k
Rpi_ib0 pi_ib_0 0 1k
Rpi_ib1 pi_ib_1 0 1k

* I and Q clocks behind 300 ohm, PRBS7 data behind 180 ohm
.include ../build/bench/clkbuf/stimulus.spice

* rx_slice from the buffer inputs on
.include ../build/bench/clkbuf/slice.spice

* logic inputs and the clk_1g tree
Cl_hi_w_0 hi_w_0 0 1f
Cl_hi_w_1 hi_w_1 0 1f
Cl_hi_w_2 hi_w_2 0 1f
Cl_hi_w_3 hi_w_3 0 1f
Cl_hi_w_4 hi_w_4 0 1f
Cl_hi_w_5 hi_w_5 0 1f
Cl_hi_w_6 hi_w_6 0 1f
Cl_hi_w_7 hi_w_7 0 1f
Cl_hi_w_8 hi_w_8 0 1f
Cl_hi_w_9 hi_w_9 0 1f
Cl_hi_w_10 hi_w_10 0 1f
Cl_hi_w_11 hi_w_11 0 1f
Cl_hi_w_12 hi_w_12 0 1f
Cl_hi_w_13 hi_w_13 0 1f
Cl_hi_w_14 hi_w_14 0 1f
Cl_hi_w_15 hi_w_15 0 1f
Cl_lo_w_0 lo_w_0 0 1f
Cl_lo_w_1 lo_w_1 0 1f
Cl_lo_w_2 lo_w_2 0 1f
Cl_lo_w_3 lo_w_3 0 1f
Cl_lo_w_4 lo_w_4 0 1f
Cl_lo_w_5 lo_w_5 0 1f
Cl_lo_w_6 lo_w_6 0 1f
Cl_lo_w_7 lo_w_7 0 1f
Cl_lo_w_8 lo_w_8 0 1f
Cl_lo_w_9 lo_w_9 0 1f
Cl_lo_w_10 lo_w_10 0 1f
Cl_lo_w_11 lo_w_11 0 1f
Cl_lo_w_12 lo_w_12 0 1f
Cl_lo_w_13 lo_w_13 0 1f
Cl_lo_w_14 lo_w_14 0 1f
Cl_lo_w_15 lo_w_15 0 1f
Cl_err_w_0 err_w_0 0 1f
Cl_err_w_1 err_w_1 0 1f
Cl_err_w_2 err_w_2 0 1f
Cl_err_w_3 err_w_3 0 1f
Cl_err_w_4 err_w_4 0 1f
Cl_err_w_5 err_w_5 0 1f
Cl_err_w_6 err_w_6 0 1f
Cl_err_w_7 err_w_7 0 1f
Cl_err_w_8 err_w_8 0 1f
Cl_err_w_9 err_w_9 0 1f
Cl_err_w_10 err_w_10 0 1f
Cl_err_w_11 err_w_11 0 1f
Cl_err_w_12 err_w_12 0 1f
Cl_err_w_13 err_w_13 0 1f
Cl_err_w_14 err_w_14 0 1f
Cl_err_w_15 err_w_15 0 1f
Cl_clk_1g clk_1g 0 10f

* Every stage rests at its trip point and each flip-flop and latch is bistable, so the run starts
* from a supply ramp instead of an operating point.
.control
save v(srcp_i) v(pi_ip) v(pi_in) v(ck_i) v(ckb_i) v(ck_aon) v(pi_qp) v(pi_qn) v(ck_q) v(ckb_q) v(aon_dummy) v(vdd) i(Vsup)
tran 1p $&stop 0 1p uic
wrdata clkbuf.txt v(srcp_i) v(pi_ip) v(pi_in) v(ck_i) v(ckb_i) v(ck_aon) v(pi_qp) v(pi_qn) v(ck_q) v(ckb_q) v(aon_dummy) v(vdd) i(Vsup)
echo ngspice_done
.endc
.end
