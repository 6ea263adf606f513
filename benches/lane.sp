* lane, precoded prbs7
.include ../build/bench/lane/corner.spice
.include ../build/bench/lane/cells.spice
.include ../build/bench/lane/slice.spice
.include ../build/bench/lane/channel.spice

* supply and reference current
vsupply supply 0 {vdd}
iref 0 iref 2e-05
rref iref 0 1e6

* bench clocks and transmitter
.include ../build/bench/lane/stimulus.spice
rtxp txp_src txp 50
rtxn txn_src txn 50
xchannel txp txn padp padn channel

* slice on its codes
.include ../build/bench/lane/codes.spice

* solver and power-up state
.include ../build/bench/lane/solver.spice
.include ../build/bench/lane/state.spice

.save v(xslice.outp) v(xslice.outn) v(clk_1g) i(vsupply)
.save v(hi_w_0) v(hi_w_1) v(hi_w_2) v(hi_w_3) v(hi_w_4) v(hi_w_5) v(hi_w_6) v(hi_w_7) v(hi_w_8) v(hi_w_9) v(hi_w_10) v(hi_w_11) v(hi_w_12) v(hi_w_13) v(hi_w_14) v(hi_w_15)
.save v(lo_w_0) v(lo_w_1) v(lo_w_2) v(lo_w_3) v(lo_w_4) v(lo_w_5) v(lo_w_6) v(lo_w_7) v(lo_w_8) v(lo_w_9) v(lo_w_10) v(lo_w_11) v(lo_w_12) v(lo_w_13) v(lo_w_14) v(lo_w_15)
.save v(err_w_0) v(err_w_1) v(err_w_2) v(err_w_3) v(err_w_4) v(err_w_5) v(err_w_6) v(err_w_7) v(err_w_8) v(err_w_9) v(err_w_10) v(err_w_11) v(err_w_12) v(err_w_13) v(err_w_14) v(err_w_15)

* tran line, written with the stimulus
.include ../build/bench/lane/tran.spice

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(xslice.outp) v(xslice.outn) v(clk_1g) i(vsupply) v(hi_w_0) v(hi_w_1) v(hi_w_2) v(hi_w_3) v(hi_w_4) v(hi_w_5) v(hi_w_6) v(hi_w_7) v(hi_w_8) v(hi_w_9) v(hi_w_10) v(hi_w_11) v(hi_w_12) v(hi_w_13) v(hi_w_14) v(hi_w_15) v(lo_w_0) v(lo_w_1) v(lo_w_2) v(lo_w_3) v(lo_w_4) v(lo_w_5) v(lo_w_6) v(lo_w_7) v(lo_w_8) v(lo_w_9) v(lo_w_10) v(lo_w_11) v(lo_w_12) v(lo_w_13) v(lo_w_14) v(lo_w_15) v(err_w_0) v(err_w_1) v(err_w_2) v(err_w_3) v(err_w_4) v(err_w_5) v(err_w_6) v(err_w_7) v(err_w_8) v(err_w_9) v(err_w_10) v(err_w_11) v(err_w_12) v(err_w_13) v(err_w_14) v(err_w_15)
echo ngspice_done
.endc
.end
