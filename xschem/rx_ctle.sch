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
C {res.sym} 200 -50 0 0 {name=R3 value=720}
C {lab_pin.sym} 200 -80 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 200 -20 0 0 {name=l14 lab=sn}
T {degeneration, dc gain near 0.5 and 4x peaking range} 270 -60 0 0 0.15 0.15 {}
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
C {cap.sym} 800 -200 0 0 {name=C10 value=80f}
C {lab_pin.sym} 800 -230 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 800 -170 0 0 {name=l44 lab=cp0}
T {peaking, one unit of 80 fF} 870 -210 0 0 0.15 0.15 {}
C {nfet.sym} 780 -110 0 0 {name=N10 model=nmos_lvt l=20n nfin=9 nf=6}
C {lab_pin.sym} 800 -140 0 1 {name=l45 lab=cp0}
C {lab_pin.sym} 760 -110 0 0 {name=l46 lab=code[0]}
C {lab_pin.sym} 800 -80 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 -110 0 1 {name=l48 lab=vss}
T {switch, ron near 100 ohm a unit, 8 ps with c} 850 -120 0 0 0.15 0.15 {}
C {cap.sym} 800 200 0 0 {name=C11 value=80f}
C {lab_pin.sym} 800 170 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 800 230 0 0 {name=l50 lab=cn0}
T {peaking, one unit of 80 fF} 870 190 0 0 0.15 0.15 {}
C {nfet.sym} 780 290 0 0 {name=N11 model=nmos_lvt l=20n nfin=9 nf=6}
C {lab_pin.sym} 800 260 0 1 {name=l51 lab=cn0}
C {lab_pin.sym} 760 290 0 0 {name=l52 lab=code[0]}
C {lab_pin.sym} 800 320 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 800 290 0 1 {name=l54 lab=vss}
T {switch, ron near 100 ohm a unit, 8 ps with c} 850 280 0 0 0.15 0.15 {}
C {cap.sym} 1300 -200 0 0 {name=C12 value=160f}
C {lab_pin.sym} 1300 -230 0 0 {name=l55 lab=sp}
C {lab_pin.sym} 1300 -170 0 0 {name=l56 lab=cp1}
T {peaking, 2 units of 80 fF} 1370 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1280 -110 0 0 {name=N12 model=nmos_lvt l=20n nfin=9 nf=12}
C {lab_pin.sym} 1300 -140 0 1 {name=l57 lab=cp1}
C {lab_pin.sym} 1260 -110 0 0 {name=l58 lab=code[1]}
C {lab_pin.sym} 1300 -80 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1300 -110 0 1 {name=l60 lab=vss}
T {switch, ron near 100 ohm a unit, 8 ps with c} 1350 -120 0 0 0.15 0.15 {}
C {cap.sym} 1300 200 0 0 {name=C13 value=160f}
C {lab_pin.sym} 1300 170 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 1300 230 0 0 {name=l62 lab=cn1}
T {peaking, 2 units of 80 fF} 1370 190 0 0 0.15 0.15 {}
C {nfet.sym} 1280 290 0 0 {name=N13 model=nmos_lvt l=20n nfin=9 nf=12}
C {lab_pin.sym} 1300 260 0 1 {name=l63 lab=cn1}
C {lab_pin.sym} 1260 290 0 0 {name=l64 lab=code[1]}
C {lab_pin.sym} 1300 320 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1300 290 0 1 {name=l66 lab=vss}
T {switch, ron near 100 ohm a unit, 8 ps with c} 1350 280 0 0 0.15 0.15 {}
C {cap.sym} 1800 -200 0 0 {name=C14 value=320f}
C {lab_pin.sym} 1800 -230 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 1800 -170 0 0 {name=l68 lab=cp2}
T {peaking, 4 units of 80 fF} 1870 -210 0 0 0.15 0.15 {}
C {nfet.sym} 1780 -110 0 0 {name=N14 model=nmos_lvt l=20n nfin=9 nf=24}
C {lab_pin.sym} 1800 -140 0 1 {name=l69 lab=cp2}
C {lab_pin.sym} 1760 -110 0 0 {name=l70 lab=code[2]}
C {lab_pin.sym} 1800 -80 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1800 -110 0 1 {name=l72 lab=vss}
T {switch, ron near 100 ohm a unit, 8 ps with c} 1850 -120 0 0 0.15 0.15 {}
C {cap.sym} 1800 200 0 0 {name=C15 value=320f}
C {lab_pin.sym} 1800 170 0 0 {name=l73 lab=sn}
C {lab_pin.sym} 1800 230 0 0 {name=l74 lab=cn2}
T {peaking, 4 units of 80 fF} 1870 190 0 0 0.15 0.15 {}
C {nfet.sym} 1780 290 0 0 {name=N15 model=nmos_lvt l=20n nfin=9 nf=24}
C {lab_pin.sym} 1800 260 0 1 {name=l75 lab=cn2}
C {lab_pin.sym} 1760 290 0 0 {name=l76 lab=code[2]}
C {lab_pin.sym} 1800 320 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1800 290 0 1 {name=l78 lab=vss}
T {switch, ron near 100 ohm a unit, 8 ps with c} 1850 280 0 0 0.15 0.15 {}
