v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=iref}
C {opin.sym} -600 -360 0 0 {name=p7 lab=ctle_ib}
C {opin.sym} -600 -320 0 0 {name=p8 lab=pi_ib[1]}
C {opin.sym} -600 -280 0 0 {name=p9 lab=pi_ib[0]}
C {opin.sym} -600 -240 0 0 {name=p10 lab=dac_ib[11]}
C {opin.sym} -600 -200 0 0 {name=p11 lab=dac_ib[10]}
C {opin.sym} -600 -160 0 0 {name=p12 lab=dac_ib[9]}
C {opin.sym} -600 -120 0 0 {name=p13 lab=dac_ib[8]}
C {opin.sym} -600 -80 0 0 {name=p14 lab=dac_ib[7]}
C {opin.sym} -600 -40 0 0 {name=p15 lab=dac_ib[6]}
C {opin.sym} -600 0 0 0 {name=p16 lab=dac_ib[5]}
C {opin.sym} -600 40 0 0 {name=p17 lab=dac_ib[4]}
C {opin.sym} -600 80 0 0 {name=p18 lab=dac_ib[3]}
C {opin.sym} -600 120 0 0 {name=p19 lab=dac_ib[2]}
C {opin.sym} -600 160 0 0 {name=p20 lab=dac_ib[1]}
C {opin.sym} -600 200 0 0 {name=p21 lab=dac_ib[0]}
C {iopin.sym} -600 240 0 0 {name=p22 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p23 lab=vss}
C {nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {reference diode, 5 uA a fin} 70 190 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {20 uA into the pmos diode} 370 190 0 0 0.15 0.15 {}
C {pfet.sym} 300 -200 0 0 {name=N3 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=pd}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {pmos diode at 20 uA} 370 -210 0 0 0.15 0.15 {}
C {pfet.sym} 600 -200 0 0 {name=N4 model=pmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=pi_ib[0]}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdd}
T {40 uA, twice the diode} 670 -210 0 0 0.15 0.15 {}
C {pfet.sym} 900 -200 0 0 {name=N5 model=pmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 920 -230 0 1 {name=l17 lab=pi_ib[1]}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=vdd}
T {40 uA, twice the diode} 970 -210 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -200 0 0 {name=N6 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 lab=dac_ib[0]}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1220 -170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 -200 0 1 {name=l24 lab=vdd}
T {10 uA, half the diode} 1270 -210 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 1520 -230 0 1 {name=l25 lab=dac_ib[1]}
C {lab_pin.sym} 1480 -200 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 1520 -170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 -200 0 1 {name=l28 lab=vdd}
T {10 uA, half the diode} 1570 -210 0 0 0.15 0.15 {}
C {pfet.sym} 1800 -200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 1820 -230 0 1 {name=l29 lab=dac_ib[2]}
C {lab_pin.sym} 1780 -200 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 1820 -170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l32 lab=vdd}
T {10 uA, half the diode} 1870 -210 0 0 0.15 0.15 {}
C {pfet.sym} 2100 -200 0 0 {name=N9 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 2120 -230 0 1 {name=l33 lab=dac_ib[3]}
C {lab_pin.sym} 2080 -200 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 2120 -170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2120 -200 0 1 {name=l36 lab=vdd}
T {10 uA, half the diode} 2170 -210 0 0 0.15 0.15 {}
C {pfet.sym} 2400 -200 0 0 {name=N10 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 2420 -230 0 1 {name=l37 lab=dac_ib[4]}
C {lab_pin.sym} 2380 -200 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 2420 -170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2420 -200 0 1 {name=l40 lab=vdd}
T {10 uA, half the diode} 2470 -210 0 0 0.15 0.15 {}
C {pfet.sym} 2700 -200 0 0 {name=N11 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 2720 -230 0 1 {name=l41 lab=dac_ib[5]}
C {lab_pin.sym} 2680 -200 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 2720 -170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2720 -200 0 1 {name=l44 lab=vdd}
T {10 uA, half the diode} 2770 -210 0 0 0.15 0.15 {}
C {pfet.sym} 3000 -200 0 0 {name=N12 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 3020 -230 0 1 {name=l45 lab=dac_ib[6]}
C {lab_pin.sym} 2980 -200 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 3020 -170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 3020 -200 0 1 {name=l48 lab=vdd}
T {10 uA, half the diode} 3070 -210 0 0 0.15 0.15 {}
C {pfet.sym} 3300 -200 0 0 {name=N13 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 3320 -230 0 1 {name=l49 lab=dac_ib[7]}
C {lab_pin.sym} 3280 -200 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 3320 -170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3320 -200 0 1 {name=l52 lab=vdd}
T {10 uA, half the diode} 3370 -210 0 0 0.15 0.15 {}
C {pfet.sym} 3600 -200 0 0 {name=N14 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 3620 -230 0 1 {name=l53 lab=dac_ib[8]}
C {lab_pin.sym} 3580 -200 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 3620 -170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 3620 -200 0 1 {name=l56 lab=vdd}
T {10 uA, half the diode} 3670 -210 0 0 0.15 0.15 {}
C {pfet.sym} 3900 -200 0 0 {name=N15 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 3920 -230 0 1 {name=l57 lab=dac_ib[9]}
C {lab_pin.sym} 3880 -200 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 3920 -170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3920 -200 0 1 {name=l60 lab=vdd}
T {10 uA, half the diode} 3970 -210 0 0 0.15 0.15 {}
C {pfet.sym} 4200 -200 0 0 {name=N16 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 4220 -230 0 1 {name=l61 lab=dac_ib[10]}
C {lab_pin.sym} 4180 -200 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 4220 -170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 4220 -200 0 1 {name=l64 lab=vdd}
T {10 uA, half the diode} 4270 -210 0 0 0.15 0.15 {}
C {pfet.sym} 4500 -200 0 0 {name=N17 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 4520 -230 0 1 {name=l65 lab=dac_ib[11]}
C {lab_pin.sym} 4480 -200 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 4520 -170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 4520 -200 0 1 {name=l68 lab=vdd}
T {10 uA, half the diode} 4570 -210 0 0 0.15 0.15 {}
C {nfet.sym} 300 700 0 0 {name=N18 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 320 670 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 320 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l72 lab=vss}
T {ota tail, 10 uA} 370 690 0 0 0.15 0.15 {}
C {nfet.sym} 200 500 0 0 {name=N19 model=nmos_slvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 470 0 1 {name=l73 lab=ota}
C {lab_pin.sym} 180 500 0 0 {name=l74 lab=rep}
C {lab_pin.sym} 220 530 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 220 500 0 1 {name=l76 lab=vss}
T {slvt for headroom at 0.4 V} 270 490 0 0 0.15 0.15 {}
C {nfet.sym} 500 500 0 0 {name=N20 model=nmos_slvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 520 470 0 1 {name=l77 lab=vrep}
C {lab_pin.sym} 480 500 0 0 {name=l78 lab=ref}
C {lab_pin.sym} 520 530 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 520 500 0 1 {name=l80 lab=vss}
T {slvt for headroom at 0.4 V} 570 490 0 0 0.15 0.15 {}
C {pfet.sym} 200 300 0 0 {name=N21 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 270 0 1 {name=l81 lab=ota}
C {lab_pin.sym} 180 300 0 0 {name=l82 lab=ota}
C {lab_pin.sym} 220 330 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l84 lab=vdd}
T {ota mirror load} 270 290 0 0 0.15 0.15 {}
C {pfet.sym} 500 300 0 0 {name=N22 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 520 270 0 1 {name=l85 lab=vrep}
C {lab_pin.sym} 480 300 0 0 {name=l86 lab=ota}
C {lab_pin.sym} 520 330 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l88 lab=vdd}
T {ota mirror load} 570 290 0 0 0.15 0.15 {}
C {cap.sym} 700 300 0 0 {name=C1 value=200f}
C {lab_pin.sym} 700 270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 700 330 0 0 {name=l90 lab=vrep}
T {dominant pole of the replica loop} 770 290 0 0 0.15 0.15 {}
C {pfet.sym} 900 300 0 0 {name=N23 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 920 270 0 1 {name=l91 lab=rep}
C {lab_pin.sym} 880 300 0 0 {name=l92 lab=vrep}
C {lab_pin.sym} 920 330 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l94 lab=vdd}
T {replica source, 20 uA} 970 290 0 0 0.15 0.15 {}
C {res.sym} 920 500 0 0 {name=R1 value=20k}
C {lab_pin.sym} 920 470 0 0 {name=l95 lab=rep}
C {lab_pin.sym} 920 530 0 0 {name=l96 lab=vss}
T {replica of the ctle load, 0.4 V at 20 uA} 990 490 0 0 0.15 0.15 {}
C {pfet.sym} 1200 300 0 0 {name=N24 model=pmos_lvt l=20n nfin=20 nf=1}
C {lab_pin.sym} 1220 270 0 1 {name=l97 lab=ctle_ib}
C {lab_pin.sym} 1180 300 0 0 {name=l98 lab=vrep}
C {lab_pin.sym} 1220 330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l100 lab=vdd}
T {ctle_ib, 5 times the replica} 1270 290 0 0 0.15 0.15 {}
C {res.sym} 1500 300 0 0 {name=R2 value=30k}
C {lab_pin.sym} 1500 270 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1500 330 0 0 {name=l102 lab=ref}
T {reference, 4/7 of vdd} 1570 290 0 0 0.15 0.15 {}
C {res.sym} 1500 500 0 0 {name=R3 value=40k}
C {lab_pin.sym} 1500 470 0 0 {name=l103 lab=ref}
C {lab_pin.sym} 1500 530 0 0 {name=l104 lab=vss}
T {reference, 4/7 of vdd} 1570 490 0 0 0.15 0.15 {}
