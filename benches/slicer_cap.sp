* rx_slicer input capacitance of one side, from the ac current at 1 GHz
.include ../build/bench/slicer_cap/corner.spice
.include ../build/bench/slicer_cap/cells.spice
.include ../build/bench/slicer_cap/flop.spice
.include ../build/bench/slicer_cap/stimulus.spice

* supply, clock held low (precharge) or high (evaluate), 50 mV of input at the common mode
Vdd vdd 0 {vdd}
Vck clk 0 {clock*vdd}
Ven en 0 {vdd}
Vp inp 0 dc {common_mode+0.025} ac 1
Vn inn 0 dc {common_mode-0.025}
Vbench bench 0 {vdd}

* dac_ib line from the 20 uA reference, the spare ones into diode-connected devices
Nspare0_11 spare0_11 spare0_11 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_10 spare0_10 spare0_10 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_9 spare0_9 spare0_9 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_8 spare0_8 spare0_8 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_7 spare0_7 spare0_7 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_6 spare0_6 spare0_6 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_5 spare0_5 spare0_5 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_4 spare0_4 spare0_4 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_3 spare0_3 spare0_3 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_2 spare0_2 spare0_2 0 0 nmos_slvt l=20n nfin=32 nf=1
Nspare0_1 spare0_1 spare0_1 0 0 nmos_slvt l=20n nfin=32 nf=1
Iref0 0 iref0 2e-05
Rref0 iref0 0 1000000.0
Xbias0 iref0 ctle0 pi0_1 pi0_0 spare0_11 spare0_10 spare0_9 spare0_8 spare0_7 spare0_6 spare0_5 spare0_4
+ spare0_3 spare0_2 spare0_1 ib0 bench 0 rx_bias
Rctle0 ctle0 0 1k
Rpi0_1 pi0_1 0 1k
Rpi0_0 pi0_0 0 1k

* slicer at code 0 and its retiming flip-flop
Vckb ckb 0 0
X1 inp inn clk 0 0 0 0 0 0 0 0 ib0 en q qb vdd 0 rx_slicer
Xff ckb q qn vdd 0 DFFHQNx1_ASAP7_75t_R

* without a path to ground at every node the operating point fails at the fast corner
.option rshunt=1e10

.control
ac lin 1 1e9 1e9
let cin = abs(imag(i(vp))) / (2 * pi * 1e9)
print cin
echo ngspice_done
.endc
.end
