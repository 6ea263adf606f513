rx_ctle gain from the pads to the slicer row, and the pad input capacitance
.include ../build/bench/ctle_ac/corner.spice
.include ../build/bench/ctle_ac/cells.spice
.include ../build/bench/ctle_ac/channel.spice
.include ../build/bench/ctle_ac/codes.spice

* transmitter and channel
Vtxp srcp 0 dc 0.35 ac 1
Vtxn srcn 0 dc 0.35 ac 1 180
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
.include ../build/bench/ctle_ac/load.spice
Cwp outp 0 {9.6f*wire_scale}
Cwn outn 0 {9.6f*wire_scale}

.control
ac dec 40 1e7 4e10
let gain = mag((v(outp) - v(outn)) / (v(padp) - v(padn)))
let cin = imag(i(Vsensep) / v(padp)) / (2 * pi * real(frequency))
wrdata ac.txt gain cin
echo ngspice_done
.endc
.end
