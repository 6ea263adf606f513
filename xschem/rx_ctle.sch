v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p8 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p9 lab=outn}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=code[2]}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=code[1]}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=code[0]}
C {ipin.sym} -600 -120 0 0 {name=p13 lab=ibias}
C {ipin.sym} -600 -80 0 0 {name=p14 lab=en}
C {iopin.sym} -600 -40 0 0 {name=p15 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p16 lab=vss}
C {res.sym} 0 -300 0 0 {name=R1 value=180}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=outn}
T {load, 0.25 V drop at the tail current} 70 -310 0 0 0.15 0.15 {}
C {res.sym} 400 -300 0 0 {name=R2 value=180}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=outp}
T {load, 0.25 V drop at the tail current} 470 -310 0 0 0.15 0.15 {}
C {nfet.sym} 0 -150 0 0 {name=N1 model=nmos_lvt l=20n nfin=8 nf=24}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {1.4 mA at 7 uA a fin, gm near 12 mS} 70 -160 0 0 0.15 0.15 {}
C {nfet.sym} 400 -150 0 0 {name=N2 model=nmos_lvt l=20n nfin=8 nf=24}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vss}
T {1.4 mA at 7 uA a fin, gm near 12 mS} 470 -160 0 0 0.15 0.15 {}
C {res.sym} 200 -50 0 0 {name=R3 value=4184}
C {lab_pin.sym} 200 -80 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 200 -20 0 0 {name=l14 lab=sn}
T {degeneration at code 7, the most peaking} 270 -60 0 0 0.15 0.15 {}
C {nfet.sym} 0 100 0 0 {name=N3 model=nmos_lvt l=20n nfin=12 nf=24}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=sp}
C {lab_pin.sym} -20 100 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l18 lab=vss}
T {tail, 14 times the diode, low density for headroom} 70 90 0 0 0.15 0.15 {}
C {nfet.sym} 400 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=12 nf=24}
C {lab_pin.sym} 420 70 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 380 100 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 420 130 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l22 lab=vss}
T {tail, 14 times the diode, low density for headroom} 470 90 0 0 0.15 0.15 {}
C {nfet.sym} -400 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=10 nf=2}
C {lab_pin.sym} -380 70 0 1 {name=l23 lab=ibias}
C {lab_pin.sym} -420 100 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} -380 130 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l26 lab=vss}
T {diode for the 100 uA ibias, 5 uA a fin} -330 90 0 0 0.15 0.15 {}
C {nfet.sym} -400 -100 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -380 -130 0 1 {name=l27 lab=ibias}
C {lab_pin.sym} -420 -100 0 0 {name=l28 lab=en}
C {lab_pin.sym} -380 -70 0 1 {name=l29 lab=nb}
C {lab_pin.sym} -380 -100 0 1 {name=l30 lab=vss}
T {pass, carries no dc current} -330 -110 0 0 0.15 0.15 {}
C {nfet.sym} -400 300 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -380 270 0 1 {name=l31 lab=nb}
C {lab_pin.sym} -420 300 0 0 {name=l32 lab=enb}
C {lab_pin.sym} -380 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -380 300 0 1 {name=l34 lab=vss}
T {turns the tails off} -330 290 0 0 0.15 0.15 {}
C {pfet.sym} -700 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 170 0 1 {name=l35 lab=enb}
C {lab_pin.sym} -720 200 0 0 {name=l36 lab=en}
C {lab_pin.sym} -680 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -680 200 0 1 {name=l38 lab=vdd}
T {minimum inverter} -630 190 0 0 0.15 0.15 {}
C {nfet.sym} -700 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 370 0 1 {name=l39 lab=enb}
C {lab_pin.sym} -720 400 0 0 {name=l40 lab=en}
C {lab_pin.sym} -680 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -680 400 0 1 {name=l42 lab=vss}
T {minimum inverter} -630 390 0 0 0.15 0.15 {}
C {cap.sym} 800 -200 0 0 {name=C10 value=400f}
C {lab_pin.sym} 800 -230 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 800 -170 0 0 {name=l102 lab=vss}
T {peaking, sets the zero with the degeneration} 870 -210 0 0 0.15 0.15 {}
C {cap.sym} 1000 -200 0 0 {name=C11 value=400f}
C {lab_pin.sym} 1000 -230 0 0 {name=l103 lab=sn}
C {lab_pin.sym} 1000 -170 0 0 {name=l104 lab=vss}
T {peaking, sets the zero with the degeneration} 1070 -210 0 0 0.15 0.15 {}
C {res.sym} 800 200 0 0 {name=R4 value=1295}
C {lab_pin.sym} 800 170 0 0 {name=l105 lab=sp}
C {lab_pin.sym} 800 230 0 0 {name=l106 lab=la0}
T {half of leg 0, 1 unit conductances} 870 190 0 0 0.15 0.15 {}
C {res.sym} 1300 200 0 0 {name=R5 value=1295}
C {lab_pin.sym} 1300 170 0 0 {name=l107 lab=lb0}
C {lab_pin.sym} 1300 230 0 0 {name=l108 lab=sn}
T {half of leg 0, 1 unit conductances} 1370 190 0 0 0.15 0.15 {}
C {nfet.sym} 1080 300 0 0 {name=N10 model=nmos_lvt l=20n nfin=4 nf=10}
C {lab_pin.sym} 1100 270 0 1 {name=l109 lab=la0}
C {lab_pin.sym} 1060 300 0 0 {name=l110 lab=codeb0}
C {lab_pin.sym} 1100 330 0 1 {name=l111 lab=lb0}
C {lab_pin.sym} 1100 300 0 1 {name=l112 lab=vss}
T {leg switch, ron near 5 % of the leg} 1150 290 0 0 0.15 0.15 {}
C {res.sym} 800 500 0 0 {name=R6 value=648}
C {lab_pin.sym} 800 470 0 0 {name=l113 lab=sp}
C {lab_pin.sym} 800 530 0 0 {name=l114 lab=la1}
T {half of leg 1, 2 unit conductances} 870 490 0 0 0.15 0.15 {}
C {res.sym} 1300 500 0 0 {name=R7 value=648}
C {lab_pin.sym} 1300 470 0 0 {name=l115 lab=lb1}
C {lab_pin.sym} 1300 530 0 0 {name=l116 lab=sn}
T {half of leg 1, 2 unit conductances} 1370 490 0 0 0.15 0.15 {}
C {nfet.sym} 1080 600 0 0 {name=N11 model=nmos_lvt l=20n nfin=4 nf=20}
C {lab_pin.sym} 1100 570 0 1 {name=l117 lab=la1}
C {lab_pin.sym} 1060 600 0 0 {name=l118 lab=codeb1}
C {lab_pin.sym} 1100 630 0 1 {name=l119 lab=lb1}
C {lab_pin.sym} 1100 600 0 1 {name=l120 lab=vss}
T {leg switch, ron near 5 % of the leg} 1150 590 0 0 0.15 0.15 {}
C {res.sym} 800 800 0 0 {name=R8 value=324}
C {lab_pin.sym} 800 770 0 0 {name=l121 lab=sp}
C {lab_pin.sym} 800 830 0 0 {name=l122 lab=la2}
T {half of leg 2, 4 unit conductances} 870 790 0 0 0.15 0.15 {}
C {res.sym} 1300 800 0 0 {name=R9 value=324}
C {lab_pin.sym} 1300 770 0 0 {name=l123 lab=lb2}
C {lab_pin.sym} 1300 830 0 0 {name=l124 lab=sn}
T {half of leg 2, 4 unit conductances} 1370 790 0 0 0.15 0.15 {}
C {nfet.sym} 1080 900 0 0 {name=N12 model=nmos_lvt l=20n nfin=4 nf=40}
C {lab_pin.sym} 1100 870 0 1 {name=l125 lab=la2}
C {lab_pin.sym} 1060 900 0 0 {name=l126 lab=codeb2}
C {lab_pin.sym} 1100 930 0 1 {name=l127 lab=lb2}
C {lab_pin.sym} 1100 900 0 1 {name=l128 lab=vss}
T {leg switch, ron near 5 % of the leg} 1150 890 0 0 0.15 0.15 {}
C {pfet.sym} -700 1200 0 0 {name=N13 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 1170 0 1 {name=l129 lab=codeb0}
C {lab_pin.sym} -720 1200 0 0 {name=l130 lab=code[0]}
C {lab_pin.sym} -680 1230 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} -680 1200 0 1 {name=l132 lab=vdd}
T {minimum inverter, a static code line} -630 1190 0 0 0.15 0.15 {}
C {nfet.sym} -700 1300 0 0 {name=N14 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 1270 0 1 {name=l133 lab=codeb0}
C {lab_pin.sym} -720 1300 0 0 {name=l134 lab=code[0]}
C {lab_pin.sym} -680 1330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -680 1300 0 1 {name=l136 lab=vss}
T {minimum inverter, a static code line} -630 1290 0 0 0.15 0.15 {}
C {pfet.sym} -700 1450 0 0 {name=N15 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 1420 0 1 {name=l137 lab=codeb1}
C {lab_pin.sym} -720 1450 0 0 {name=l138 lab=code[1]}
C {lab_pin.sym} -680 1480 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -680 1450 0 1 {name=l140 lab=vdd}
T {minimum inverter, a static code line} -630 1440 0 0 0.15 0.15 {}
C {nfet.sym} -700 1550 0 0 {name=N16 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 1520 0 1 {name=l141 lab=codeb1}
C {lab_pin.sym} -720 1550 0 0 {name=l142 lab=code[1]}
C {lab_pin.sym} -680 1580 0 1 {name=l143 lab=vss}
C {lab_pin.sym} -680 1550 0 1 {name=l144 lab=vss}
T {minimum inverter, a static code line} -630 1540 0 0 0.15 0.15 {}
C {pfet.sym} -700 1700 0 0 {name=N17 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 1670 0 1 {name=l145 lab=codeb2}
C {lab_pin.sym} -720 1700 0 0 {name=l146 lab=code[2]}
C {lab_pin.sym} -680 1730 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} -680 1700 0 1 {name=l148 lab=vdd}
T {minimum inverter, a static code line} -630 1690 0 0 0.15 0.15 {}
C {nfet.sym} -700 1800 0 0 {name=N18 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -680 1770 0 1 {name=l149 lab=codeb2}
C {lab_pin.sym} -720 1800 0 0 {name=l150 lab=code[2]}
C {lab_pin.sym} -680 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} -680 1800 0 1 {name=l152 lab=vss}
T {minimum inverter, a static code line} -630 1790 0 0 0.15 0.15 {}
