* channel and ctle pulse and burst
.include ../build/bench/lane_pulse/corner.spice
.include ../build/bench/lane_pulse/cells.spice
.include ../build/bench/lane_pulse/row.spice
.include ../build/bench/lane_pulse/channel.spice

* supply and reference current
vsupply supply 0 {vdd}
iref 0 iref 2e-05
rref iref 0 1e6

* transmitter and channel
.include ../build/bench/lane_pulse/stimulus.spice
rtxp txp_src txp 50
rtxn txn_src txn 50
xchannel txp txn padp padn channel

* line end, ctle on its code
xterm padp padn vcm supply 0 rx_term
.include ../build/bench/lane_pulse/codes.spice
xbias iref ctle_ib pi_ib[1] pi_ib[0] dac_ib dac_ib dac_ib dac_ib dac_ib dac_ib dac_ib dac_ib dac_ib dac_ib dac_ib dac_ib supply 0 rx_bias
rpi1 pi_ib[1] 0 1k
rpi0 pi_ib[0] 0 1k

* idle slicer row, twelve slicers in parallel on the joined dac outputs
xslicers outp outn 0 0 0 0 0 0 0 0 0 dac_ib 0 q qb supply 0 rx_slicer_x12
cw_outp outp 0 {9.6f*wire_scale}
cw_outn outn 0 {9.6f*wire_scale}

* The default solver finds this operating point several times faster than klu, and the records
* agree with klu's within 0.2 uV.
.option rshunt=1e10
.include ../build/bench/lane_pulse/state.spice

.save v(outp) v(outn)

* tran line, written with the stimulus
.include ../build/bench/lane_pulse/tran.spice

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata waves.dat v(outp) v(outn)
echo ngspice_done
.endc
.end
