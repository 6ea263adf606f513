v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ckb}
C {opin.sym} -400 -140 0 0 {name=p5 lab=ck_aon}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {cap.sym} 0 0 0 0 {name=C1 value=20f}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {ac coupling, 10x the stage input, blocks the CML common mode} 20 40 0 0 0.15 0.15 {}
C {res.sym} 0 200 0 0 {name=R1 value=50k}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=x1p}
T {self bias at the trip point, settles in about 2 ns with C1} 20 240 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=x1p}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {first gain stage, small to keep the input near 3 fF} 340 40 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=NN1 model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 320 170 0 0 {name=l9 lab=x1p}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 320 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}
T {first gain stage, small to keep the input near 3 fF} 340 240 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=x2p}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=x1p}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {restores rail to rail, fanout about 5} 640 40 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=x2p}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=x1p}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=vss}
T {restores rail to rail, fanout about 5} 640 240 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=ckbar}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=x2p}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vdd}
T {NAND pull-up, clock input} 940 40 0 0 0.15 0.15 {}
C {pfet.sym} 900 200 0 0 {name=NP4 model=pmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 920 170 0 0 {name=l25 lab=ckbar}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l28 lab=vdd}
T {NAND pull-up, en low holds the output low} 940 240 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=NN3 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 920 370 0 0 {name=l29 lab=ckbar}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=x2p}
C {lab_pin.sym} 920 430 0 0 {name=l31 lab=sck}
C {lab_pin.sym} 920 400 0 0 {name=l32 lab=vss}
T {series pair, 8 fins to match the pull-up, clock at the output} 940 440 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=NN4 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 920 570 0 0 {name=l33 lab=sck}
C {lab_pin.sym} 880 600 0 0 {name=l34 lab=en}
C {lab_pin.sym} 920 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l36 lab=vss}
T {series pair, en at the rail} 940 640 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NP5 model=pmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=ckbar}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
T {three slicers and 30 um, edges near 17 ps} 1240 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=NN5 model=nmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=ckbar}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
T {three slicers and 30 um, edges near 17 ps} 1240 240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=NP6 model=pmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l45 lab=x3p}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=x2p}
C {lab_pin.sym} 1520 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l48 lab=vdd}
T {ck_aon predriver, fanout about 3} 1540 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=NN6 model=nmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1520 170 0 0 {name=l49 lab=x3p}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=x2p}
C {lab_pin.sym} 1520 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l52 lab=vss}
T {ck_aon predriver, fanout about 3} 1540 240 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=NP7 model=pmos_lvt l=20n nfin=40 nf=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l53 lab=ck_aon}
C {lab_pin.sym} 1780 0 0 0 {name=l54 lab=x3p}
C {lab_pin.sym} 1820 30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l56 lab=vdd}
T {60 flip-flop clock pins and 40 um, within 2 ps of ck} 1840 40 0 0 0.15 0.15 {}
C {nfet.sym} 1800 200 0 0 {name=NN7 model=nmos_lvt l=20n nfin=40 nf=1}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=ck_aon}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=x3p}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
T {60 flip-flop clock pins and 40 um, within 2 ps of ck} 1840 240 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C1b value=20f}
C {lab_pin.sym} 0 1170 0 0 {name=l61 lab=inn}
C {lab_pin.sym} 0 1230 0 0 {name=l62 lab=gn}
T {ac coupling, 10x the stage input, blocks the CML common mode} 20 1240 0 0 0.15 0.15 {}
C {res.sym} 0 1400 0 0 {name=R1b value=50k}
C {lab_pin.sym} 0 1370 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 0 1430 0 0 {name=l64 lab=x1n}
T {self bias at the trip point, settles in about 2 ns with C1} 20 1440 0 0 0.15 0.15 {}
C {pfet.sym} 300 1200 0 0 {name=NP1b model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 320 1170 0 0 {name=l65 lab=x1n}
C {lab_pin.sym} 280 1200 0 0 {name=l66 lab=gn}
C {lab_pin.sym} 320 1230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l68 lab=vdd}
T {first gain stage, small to keep the input near 3 fF} 340 1240 0 0 0.15 0.15 {}
C {nfet.sym} 300 1400 0 0 {name=NN1b model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 320 1370 0 0 {name=l69 lab=x1n}
C {lab_pin.sym} 280 1400 0 0 {name=l70 lab=gn}
C {lab_pin.sym} 320 1430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l72 lab=vss}
T {first gain stage, small to keep the input near 3 fF} 340 1440 0 0 0.15 0.15 {}
C {pfet.sym} 600 1200 0 0 {name=NP2b model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 620 1170 0 0 {name=l73 lab=x2n}
C {lab_pin.sym} 580 1200 0 0 {name=l74 lab=x1n}
C {lab_pin.sym} 620 1230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l76 lab=vdd}
T {restores rail to rail, fanout about 5} 640 1240 0 0 0.15 0.15 {}
C {nfet.sym} 600 1400 0 0 {name=NN2b model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 620 1370 0 0 {name=l77 lab=x2n}
C {lab_pin.sym} 580 1400 0 0 {name=l78 lab=x1n}
C {lab_pin.sym} 620 1430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l80 lab=vss}
T {restores rail to rail, fanout about 5} 640 1440 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=NP3b model=pmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 920 1170 0 0 {name=l81 lab=ckbbar}
C {lab_pin.sym} 880 1200 0 0 {name=l82 lab=x2n}
C {lab_pin.sym} 920 1230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l84 lab=vdd}
T {NAND pull-up, clock input} 940 1240 0 0 0.15 0.15 {}
C {pfet.sym} 900 1400 0 0 {name=NP4b model=pmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 920 1370 0 0 {name=l85 lab=ckbbar}
C {lab_pin.sym} 880 1400 0 0 {name=l86 lab=en}
C {lab_pin.sym} 920 1430 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l88 lab=vdd}
T {NAND pull-up, en low holds the output low} 940 1440 0 0 0.15 0.15 {}
C {nfet.sym} 900 1600 0 0 {name=NN3b model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 920 1570 0 0 {name=l89 lab=ckbbar}
C {lab_pin.sym} 880 1600 0 0 {name=l90 lab=x2n}
C {lab_pin.sym} 920 1630 0 0 {name=l91 lab=sckb}
C {lab_pin.sym} 920 1600 0 0 {name=l92 lab=vss}
T {series pair, 8 fins to match the pull-up, clock at the output} 940 1640 0 0 0.15 0.15 {}
C {nfet.sym} 900 1800 0 0 {name=NN4b model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 920 1770 0 0 {name=l93 lab=sckb}
C {lab_pin.sym} 880 1800 0 0 {name=l94 lab=en}
C {lab_pin.sym} 920 1830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l96 lab=vss}
T {series pair, en at the rail} 940 1840 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1200 0 0 {name=NP5b model=pmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 lab=ckbbar}
C {lab_pin.sym} 1220 1230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l100 lab=vdd}
T {three slicers and 30 um, edges near 17 ps} 1240 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1400 0 0 {name=NN5b model=nmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1220 1370 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 1180 1400 0 0 {name=l102 lab=ckbbar}
C {lab_pin.sym} 1220 1430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l104 lab=vss}
T {three slicers and 30 um, edges near 17 ps} 1240 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1200 0 0 {name=NP6b model=pmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l105 lab=x3n}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=x2n}
C {lab_pin.sym} 1520 1230 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l108 lab=vdd}
T {dummy of the ck_aon predriver, equal load on both sides} 1540 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1400 0 0 {name=NN6b model=nmos_lvt l=20n nfin=12 nf=1}
C {lab_pin.sym} 1520 1370 0 0 {name=l109 lab=x3n}
C {lab_pin.sym} 1480 1400 0 0 {name=l110 lab=x2n}
C {lab_pin.sym} 1520 1430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l112 lab=vss}
T {dummy of the ck_aon predriver, equal load on both sides} 1540 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1200 0 0 {name=NP7b model=pmos_lvt l=20n nfin=40 nf=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l113 lab=x4n}
C {lab_pin.sym} 1780 1200 0 0 {name=l114 lab=x3n}
C {lab_pin.sym} 1820 1230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l116 lab=vdd}
T {dummy of the ck_aon driver, loaded by C2 like ck_aon} 1840 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1400 0 0 {name=NN7b model=nmos_lvt l=20n nfin=40 nf=1}
C {lab_pin.sym} 1820 1370 0 0 {name=l117 lab=x4n}
C {lab_pin.sym} 1780 1400 0 0 {name=l118 lab=x3n}
C {lab_pin.sym} 1820 1430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l120 lab=vss}
T {dummy of the ck_aon driver, loaded by C2 like ck_aon} 1840 1440 0 0 0.15 0.15 {}
C {cap.sym} 2200 1300 0 0 {name=C2 value=8f}
C {lab_pin.sym} 2200 1270 0 0 {name=l121 lab=x4n}
C {lab_pin.sym} 2200 1330 0 0 {name=l122 lab=vss}
T {the 40 um ck_aon wire, so the dummy sees the real load; unloaded, the fast corner's newton diverged on x4n} 2180 1360 0 0 0.15 0.15 {}
