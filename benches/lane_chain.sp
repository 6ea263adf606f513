* clock chain aperture
.include ../build/bench/lane_chain/corner.spice
.include ../build/bench/lane_chain/cells.spice

* supply, reference current and the ctle's unused bias
vsupply supply 0 {vdd}
iref 0 iref 2e-05
rref iref 0 1e6
rctle_ib ctle_ib 0 1k

* bench clocks, and the slicer input behind the ctle's output resistance
.include ../build/bench/lane_chain/stimulus.spice
cw_outp outp 0 {9.6f*wire_scale}
cw_outn outn 0 {9.6f*wire_scale}
cdeser_aon ck_aon 0 {3f*cscale}

* interpolators, clock buffers and slicers of rx_slice
.include ../build/bench/lane_chain/path.spice

.include ../build/bench/lane_chain/solver.spice

* slicer clocks start low, as in the whole deck's power-up state
.ic v(ck_i)=0 v(ckb_i)=0 v(ck_q)=0 v(ckb_q)=0

.save v(outp) v(outn) v(ck_i) v(ck_q) v(ckb_i) v(ckb_q) v(err_0) v(err_1) v(err_2) v(err_3)

* tran line, written with the stimulus
.include ../build/bench/lane_chain/tran.spice

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(outp) v(outn) v(ck_i) v(ck_q) v(ckb_i) v(ckb_q) v(err_0) v(err_1) v(err_2) v(err_3)
echo ngspice_done
.endc
.end
