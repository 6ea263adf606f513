rx_ctle operating point behind the channel, loaded by the slicer row
.include ../build/bench/ctle_op/corner.spice
.include ../build/bench/ctle_op/cells.spice
.include ../build/bench/ctle_op/channel.spice
.include ../build/bench/ctle_op/codes.spice

* transmitter and channel
Vtxp srcp 0 dc 0.35
Vtxn srcn 0 dc 0.35
Rtxp srcp txp 50
Rtxn srcn txn 50
Xch txp txn padp padn channel

* supplies, the ctle and tap on their own source
Vsup vdd 0 {vdd}
Vctle vddc 0 {vdd}
Ven en 0 {vdd}
Vc2 c2 0 {code2*vdd}
Vc1 c1 0 {code1*vdd}
Vc0 c0 0 {code0*vdd}

* bias, its other outputs ended in diodes as the blocks end them
Iref 0 iref 2e-5
Rref 0 iref 1meg
Xbias iref ctle_ib pi1 pi0 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd 0 rx_bias
Vib ctle_ib ibias 0
Vpi0 pi0 pid0 0
Npi0 pid0 pid0 0 0 nmos_lvt l=20n nfin=8 nf=1
Vpi1 pi1 pid1 0
Npi1 pid1 pid1 0 0 nmos_lvt l=20n nfin=8 nf=1
Vdac0 dac0 dacd0 0
Ndac0 dacd0 dacd0 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac1 dac1 dacd1 0
Ndac1 dacd1 dacd1 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac2 dac2 dacd2 0
Ndac2 dacd2 dacd2 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac3 dac3 dacd3 0
Ndac3 dacd3 dacd3 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac4 dac4 dacd4 0
Ndac4 dacd4 dacd4 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac5 dac5 dacd5 0
Ndac5 dacd5 dacd5 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac6 dac6 dacd6 0
Ndac6 dacd6 dacd6 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac7 dac7 dacd7 0
Ndac7 dacd7 dacd7 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac8 dac8 dacd8 0
Ndac8 dacd8 dacd8 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac9 dac9 dacd9 0
Ndac9 dacd9 dacd9 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac10 dac10 dacd10 0
Ndac10 dacd10 dacd10 0 0 nmos_lvt l=20n nfin=2 nf=1
Vdac11 dac11 dacd11 0
Ndac11 dacd11 dacd11 0 0 nmos_lvt l=20n nfin=2 nf=1

* receiver
Xterm padp padn vcm vddc 0 rx_term
Vsensep padp inp 0
Vsensen padn inn 0
Xctle inp inn outp outn c2 c1 c0 ibias en vddc 0 rx_ctle

* slicer row gates and 48 um of wire
.include ../build/bench/ctle_op/load.spice
Cwp outp 0 {9.6f*wire_scale}
Cwn outn 0 {9.6f*wire_scale}

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let out_diff = v(outp) - v(outn)
let in_cm = v(padp)
let ctle_ma = -i(Vctle) * 1000
let ib_ua = i(Vib) * 1e6
let pi0_ua = i(Vpi0) * 1e6
let pi1_ua = i(Vpi1) * 1e6
print out_cm out_diff in_cm ctle_ma ib_ua pi0_ua pi1_ua
let dac0_ua = i(Vdac0) * 1e6
let dac1_ua = i(Vdac1) * 1e6
let dac2_ua = i(Vdac2) * 1e6
let dac3_ua = i(Vdac3) * 1e6
let dac4_ua = i(Vdac4) * 1e6
let dac5_ua = i(Vdac5) * 1e6
let dac6_ua = i(Vdac6) * 1e6
let dac7_ua = i(Vdac7) * 1e6
let dac8_ua = i(Vdac8) * 1e6
let dac9_ua = i(Vdac9) * 1e6
let dac10_ua = i(Vdac10) * 1e6
let dac11_ua = i(Vdac11) * 1e6
print dac0_ua dac1_ua dac2_ua dac3_ua dac4_ua dac5_ua dac6_ua dac7_ua dac8_ua dac9_ua dac10_ua dac11_ua
echo ngspice_done
.endc
.end
