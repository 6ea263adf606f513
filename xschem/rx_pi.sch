v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -1200 0 0 {name=p1 lab=ckip}
C {ipin.sym} -1200 -1160 0 0 {name=p2 lab=ckin}
C {ipin.sym} -1200 -1120 0 0 {name=p3 lab=ckqp}
C {ipin.sym} -1200 -1080 0 0 {name=p4 lab=ckqn}
C {ipin.sym} -1200 -1040 0 0 {name=p5 lab=quad[1]}
C {ipin.sym} -1200 -1000 0 0 {name=p6 lab=quad[0]}
C {ipin.sym} -1200 -960 0 0 {name=p7 lab=therm[15]}
C {ipin.sym} -1200 -920 0 0 {name=p8 lab=therm[14]}
C {ipin.sym} -1200 -880 0 0 {name=p9 lab=therm[13]}
C {ipin.sym} -1200 -840 0 0 {name=p10 lab=therm[12]}
C {ipin.sym} -1200 -800 0 0 {name=p11 lab=therm[11]}
C {ipin.sym} -1200 -760 0 0 {name=p12 lab=therm[10]}
C {ipin.sym} -1200 -720 0 0 {name=p13 lab=therm[9]}
C {ipin.sym} -1200 -680 0 0 {name=p14 lab=therm[8]}
C {ipin.sym} -1200 -640 0 0 {name=p15 lab=therm[7]}
C {ipin.sym} -1200 -600 0 0 {name=p16 lab=therm[6]}
C {ipin.sym} -1200 -560 0 0 {name=p17 lab=therm[5]}
C {ipin.sym} -1200 -520 0 0 {name=p18 lab=therm[4]}
C {ipin.sym} -1200 -480 0 0 {name=p19 lab=therm[3]}
C {ipin.sym} -1200 -440 0 0 {name=p20 lab=therm[2]}
C {ipin.sym} -1200 -400 0 0 {name=p21 lab=therm[1]}
C {ipin.sym} -1200 -360 0 0 {name=p22 lab=therm[0]}
C {opin.sym} -1200 -320 0 0 {name=p23 lab=outp}
C {opin.sym} -1200 -280 0 0 {name=p24 lab=outn}
C {iopin.sym} -1200 -240 0 0 {name=p25 lab=ibias}
C {ipin.sym} -1200 -200 0 0 {name=p26 lab=en}
C {iopin.sym} -1200 -160 0 0 {name=p27 lab=vdd}
C {iopin.sym} -1200 -120 0 0 {name=p28 lab=vss}
C {nfet.sym} -800 -1100 0 0 {name=NDIODE model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} -780 -1130 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -820 -1100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -780 -1070 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -780 -1100 0 0 {name=l4 lab=vss}
T {mirror input, 5 uA a fin like the units} -710 -1080 0 0 0.15 0.15 {}
C {nfet.sym} -800 -950 0 0 {name=NOFF model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -780 -980 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -820 -950 0 0 {name=l6 lab=enb}
C {lab_pin.sym} -780 -920 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 -950 0 0 {name=l8 lab=vss}
T {pulls the mirror gate to about 50 mV with en low} -710 -930 0 0 0.15 0.15 {}
C {cap.sym} -600 -1100 0 0 {name=CBIAS value=200f}
C {lab_pin.sym} -600 -1130 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -600 -1070 0 0 {name=l10 lab=vss}
T {holds the mirror gate against code steps and tail ripple} -580 -1080 0 0 0.15 0.15 {}
C {pfet.sym} -800 -800 0 0 {name=NENP model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -780 -830 0 0 {name=l11 lab=enb}
C {lab_pin.sym} -820 -800 0 0 {name=l12 lab=en}
C {lab_pin.sym} -780 -770 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -780 -800 0 0 {name=l14 lab=vdd}
T {enable inverter, drives 32 small gates} -710 -780 0 0 0.15 0.15 {}
C {nfet.sym} -800 -700 0 0 {name=NENN model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -780 -730 0 0 {name=l15 lab=enb}
C {lab_pin.sym} -820 -700 0 0 {name=l16 lab=en}
C {lab_pin.sym} -780 -670 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -780 -700 0 0 {name=l18 lab=vss}
T {enable inverter, drives 32 small gates} -710 -680 0 0 0.15 0.15 {}
C {pfet.sym} -800 -550 0 0 {name=NQ1P model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -780 -580 0 0 {name=l19 lab=quadb1}
C {lab_pin.sym} -820 -550 0 0 {name=l20 lab=quad[1]}
C {lab_pin.sym} -780 -520 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -780 -550 0 0 {name=l22 lab=vdd}
T {complement for the swap gates, static} -710 -530 0 0 0.15 0.15 {}
C {nfet.sym} -800 -450 0 0 {name=NQ1N model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -780 -480 0 0 {name=l23 lab=quadb1}
C {lab_pin.sym} -820 -450 0 0 {name=l24 lab=quad[1]}
C {lab_pin.sym} -780 -420 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -780 -450 0 0 {name=l26 lab=vss}
T {complement for the swap gates, static} -710 -430 0 0 0.15 0.15 {}
C {pfet.sym} -800 -350 0 0 {name=NQ0P model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -780 -380 0 0 {name=l27 lab=quadb0}
C {lab_pin.sym} -820 -350 0 0 {name=l28 lab=quad[0]}
C {lab_pin.sym} -780 -320 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -780 -350 0 0 {name=l30 lab=vdd}
T {complement for the swap gates, static} -710 -330 0 0 0.15 0.15 {}
C {nfet.sym} -800 -250 0 0 {name=NQ0N model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -780 -280 0 0 {name=l31 lab=quadb0}
C {lab_pin.sym} -820 -250 0 0 {name=l32 lab=quad[0]}
C {lab_pin.sym} -780 -220 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -780 -250 0 0 {name=l34 lab=vss}
T {complement for the swap gates, static} -710 -230 0 0 0.15 0.15 {}
C {nfet.sym} -300 -1100 0 0 {name=NSIAN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -280 -1130 0 0 {name=l35 lab=gip}
C {lab_pin.sym} -320 -1100 0 0 {name=l36 lab=quadb0}
C {lab_pin.sym} -280 -1070 0 0 {name=l37 lab=ckip}
C {lab_pin.sym} -280 -1100 0 0 {name=l38 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} -210 -1080 0 0 0.15 0.15 {}
C {pfet.sym} -100 -1100 0 0 {name=NSIAP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -80 -1130 0 0 {name=l39 lab=gip}
C {lab_pin.sym} -120 -1100 0 0 {name=l40 lab=quad[0]}
C {lab_pin.sym} -80 -1070 0 0 {name=l41 lab=ckip}
C {lab_pin.sym} -80 -1100 0 0 {name=l42 lab=vdd}
T {swap gate, passes the high clock level} -10 -1080 0 0 0.15 0.15 {}
C {nfet.sym} -300 -950 0 0 {name=NSIBN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -280 -980 0 0 {name=l43 lab=gip}
C {lab_pin.sym} -320 -950 0 0 {name=l44 lab=quad[0]}
C {lab_pin.sym} -280 -920 0 0 {name=l45 lab=ckin}
C {lab_pin.sym} -280 -950 0 0 {name=l46 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} -210 -930 0 0 0.15 0.15 {}
C {pfet.sym} -100 -950 0 0 {name=NSIBP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -80 -980 0 0 {name=l47 lab=gip}
C {lab_pin.sym} -120 -950 0 0 {name=l48 lab=quadb0}
C {lab_pin.sym} -80 -920 0 0 {name=l49 lab=ckin}
C {lab_pin.sym} -80 -950 0 0 {name=l50 lab=vdd}
T {swap gate, passes the high clock level} -10 -930 0 0 0.15 0.15 {}
C {nfet.sym} -300 -800 0 0 {name=NSICN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -280 -830 0 0 {name=l51 lab=gin}
C {lab_pin.sym} -320 -800 0 0 {name=l52 lab=quadb0}
C {lab_pin.sym} -280 -770 0 0 {name=l53 lab=ckin}
C {lab_pin.sym} -280 -800 0 0 {name=l54 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} -210 -780 0 0 0.15 0.15 {}
C {pfet.sym} -100 -800 0 0 {name=NSICP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -80 -830 0 0 {name=l55 lab=gin}
C {lab_pin.sym} -120 -800 0 0 {name=l56 lab=quad[0]}
C {lab_pin.sym} -80 -770 0 0 {name=l57 lab=ckin}
C {lab_pin.sym} -80 -800 0 0 {name=l58 lab=vdd}
T {swap gate, passes the high clock level} -10 -780 0 0 0.15 0.15 {}
C {nfet.sym} -300 -650 0 0 {name=NSIDN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -280 -680 0 0 {name=l59 lab=gin}
C {lab_pin.sym} -320 -650 0 0 {name=l60 lab=quad[0]}
C {lab_pin.sym} -280 -620 0 0 {name=l61 lab=ckip}
C {lab_pin.sym} -280 -650 0 0 {name=l62 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} -210 -630 0 0 0.15 0.15 {}
C {pfet.sym} -100 -650 0 0 {name=NSIDP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} -80 -680 0 0 {name=l63 lab=gin}
C {lab_pin.sym} -120 -650 0 0 {name=l64 lab=quadb0}
C {lab_pin.sym} -80 -620 0 0 {name=l65 lab=ckip}
C {lab_pin.sym} -80 -650 0 0 {name=l66 lab=vdd}
T {swap gate, passes the high clock level} -10 -630 0 0 0.15 0.15 {}
C {nfet.sym} 150 -1100 0 0 {name=NSQAN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 170 -1130 0 0 {name=l67 lab=gqp}
C {lab_pin.sym} 130 -1100 0 0 {name=l68 lab=quadb1}
C {lab_pin.sym} 170 -1070 0 0 {name=l69 lab=ckqp}
C {lab_pin.sym} 170 -1100 0 0 {name=l70 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} 240 -1080 0 0 0.15 0.15 {}
C {pfet.sym} 350 -1100 0 0 {name=NSQAP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 370 -1130 0 0 {name=l71 lab=gqp}
C {lab_pin.sym} 330 -1100 0 0 {name=l72 lab=quad[1]}
C {lab_pin.sym} 370 -1070 0 0 {name=l73 lab=ckqp}
C {lab_pin.sym} 370 -1100 0 0 {name=l74 lab=vdd}
T {swap gate, passes the high clock level} 440 -1080 0 0 0.15 0.15 {}
C {nfet.sym} 150 -950 0 0 {name=NSQBN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 170 -980 0 0 {name=l75 lab=gqp}
C {lab_pin.sym} 130 -950 0 0 {name=l76 lab=quad[1]}
C {lab_pin.sym} 170 -920 0 0 {name=l77 lab=ckqn}
C {lab_pin.sym} 170 -950 0 0 {name=l78 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} 240 -930 0 0 0.15 0.15 {}
C {pfet.sym} 350 -950 0 0 {name=NSQBP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 370 -980 0 0 {name=l79 lab=gqp}
C {lab_pin.sym} 330 -950 0 0 {name=l80 lab=quadb1}
C {lab_pin.sym} 370 -920 0 0 {name=l81 lab=ckqn}
C {lab_pin.sym} 370 -950 0 0 {name=l82 lab=vdd}
T {swap gate, passes the high clock level} 440 -930 0 0 0.15 0.15 {}
C {nfet.sym} 150 -800 0 0 {name=NSQCN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 170 -830 0 0 {name=l83 lab=gqn}
C {lab_pin.sym} 130 -800 0 0 {name=l84 lab=quadb1}
C {lab_pin.sym} 170 -770 0 0 {name=l85 lab=ckqn}
C {lab_pin.sym} 170 -800 0 0 {name=l86 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} 240 -780 0 0 0.15 0.15 {}
C {pfet.sym} 350 -800 0 0 {name=NSQCP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 370 -830 0 0 {name=l87 lab=gqn}
C {lab_pin.sym} 330 -800 0 0 {name=l88 lab=quad[1]}
C {lab_pin.sym} 370 -770 0 0 {name=l89 lab=ckqn}
C {lab_pin.sym} 370 -800 0 0 {name=l90 lab=vdd}
T {swap gate, passes the high clock level} 440 -780 0 0 0.15 0.15 {}
C {nfet.sym} 150 -650 0 0 {name=NSQDN model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 170 -680 0 0 {name=l91 lab=gqn}
C {lab_pin.sym} 130 -650 0 0 {name=l92 lab=quad[1]}
C {lab_pin.sym} 170 -620 0 0 {name=l93 lab=ckqp}
C {lab_pin.sym} 170 -650 0 0 {name=l94 lab=vss}
T {swap gate, 4 fins keep its pole near 2 ps} 240 -630 0 0 0.15 0.15 {}
C {pfet.sym} 350 -650 0 0 {name=NSQDP model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 370 -680 0 0 {name=l95 lab=gqn}
C {lab_pin.sym} 330 -650 0 0 {name=l96 lab=quadb1}
C {lab_pin.sym} 370 -620 0 0 {name=l97 lab=ckqp}
C {lab_pin.sym} 370 -650 0 0 {name=l98 lab=vdd}
T {swap gate, passes the high clock level} 440 -630 0 0 0.15 0.15 {}
C {nfet.sym} 300 -1100 0 0 {name=NBLEG model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 320 -1130 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 280 -1100 0 0 {name=l100 lab=ibias}
C {lab_pin.sym} 320 -1070 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 320 -1100 0 0 {name=l102 lab=vss}
T {copies the 40 uA reference into the PMOS diode} 390 -1080 0 0 0.15 0.15 {}
C {pfet.sym} 300 -950 0 0 {name=NBDIODE model=pmos_lvt l=20n nfin=5 nf=1}
C {lab_pin.sym} 320 -980 0 0 {name=l103 lab=vbp}
C {lab_pin.sym} 280 -950 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 320 -920 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 320 -950 0 0 {name=l106 lab=vdd}
T {bleeder mirror input} 390 -930 0 0 0.15 0.15 {}
C {pfet.sym} 300 -800 0 0 {name=NBLEEDP model=pmos_lvt l=20n nfin=30 nf=1}
C {lab_pin.sym} 320 -830 0 0 {name=l107 lab=mixp}
C {lab_pin.sym} 280 -800 0 0 {name=l108 lab=vbp}
C {lab_pin.sym} 320 -770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 320 -800 0 0 {name=l110 lab=vdd}
T {about 190 uA, lifts the common mode to 0.53 V} 390 -780 0 0 0.15 0.15 {}
C {pfet.sym} 550 -800 0 0 {name=NBLEEDN model=pmos_lvt l=20n nfin=30 nf=1}
C {lab_pin.sym} 570 -830 0 0 {name=l111 lab=mixn}
C {lab_pin.sym} 530 -800 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 570 -770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 570 -800 0 0 {name=l114 lab=vdd}
T {about 190 uA, lifts the common mode to 0.53 V} 640 -780 0 0 0.15 0.15 {}
C {nfet.sym} 700 -500 0 0 {name=NPIP model=nmos_lvt l=20n nfin=4 nf=8}
C {lab_pin.sym} 720 -530 0 0 {name=l115 lab=mixn}
C {lab_pin.sym} 680 -500 0 0 {name=l116 lab=gip}
C {lab_pin.sym} 720 -470 0 0 {name=l117 lab=ti}
C {lab_pin.sym} 720 -500 0 0 {name=l118 lab=vss}
T {switches 640 uA within the 0.3 V input swing} 790 -480 0 0 0.15 0.15 {}
C {nfet.sym} 950 -500 0 0 {name=NPIN model=nmos_lvt l=20n nfin=4 nf=8}
C {lab_pin.sym} 970 -530 0 0 {name=l119 lab=mixp}
C {lab_pin.sym} 930 -500 0 0 {name=l120 lab=gin}
C {lab_pin.sym} 970 -470 0 0 {name=l121 lab=ti}
C {lab_pin.sym} 970 -500 0 0 {name=l122 lab=vss}
T {switches 640 uA within the 0.3 V input swing} 1040 -480 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -500 0 0 {name=NPQP model=nmos_lvt l=20n nfin=4 nf=8}
C {lab_pin.sym} 1220 -530 0 0 {name=l123 lab=mixn}
C {lab_pin.sym} 1180 -500 0 0 {name=l124 lab=gqp}
C {lab_pin.sym} 1220 -470 0 0 {name=l125 lab=tq}
C {lab_pin.sym} 1220 -500 0 0 {name=l126 lab=vss}
T {switches 640 uA within the 0.3 V input swing} 1290 -480 0 0 0.15 0.15 {}
C {nfet.sym} 1450 -500 0 0 {name=NPQN model=nmos_lvt l=20n nfin=4 nf=8}
C {lab_pin.sym} 1470 -530 0 0 {name=l127 lab=mixp}
C {lab_pin.sym} 1430 -500 0 0 {name=l128 lab=gqn}
C {lab_pin.sym} 1470 -470 0 0 {name=l129 lab=tq}
C {lab_pin.sym} 1470 -500 0 0 {name=l130 lab=vss}
T {switches 640 uA within the 0.3 V input swing} 1540 -480 0 0 0.15 0.15 {}
C {res.sym} 700 -900 0 0 {name=RLp value=1.6k}
C {lab_pin.sym} 700 -930 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 700 -870 0 0 {name=l132 lab=mixp}
T {load, 0.22 V single-ended swing at code 0 with 640 uA} 720 -880 0 0 0.15 0.15 {}
C {cap.sym} 850 -900 0 0 {name=CMp value=40f}
C {lab_pin.sym} 850 -930 0 0 {name=l133 lab=mixp}
C {lab_pin.sym} 850 -870 0 0 {name=l134 lab=vss}
T {first pole, about 70 ps with the load, rounds the edges toward a sine} 870 -880 0 0 0.15 0.15 {}
C {res.sym} 700 -750 0 0 {name=ROp value=1k}
C {lab_pin.sym} 700 -780 0 0 {name=l135 lab=mixp}
C {lab_pin.sym} 700 -720 0 0 {name=l136 lab=outp}
T {second pole, about 45 ps, shrinks the bow of the phase curve and its spread over corners} 720 -730 0 0 0.15 0.15 {}
C {cap.sym} 850 -750 0 0 {name=COp value=40f}
C {lab_pin.sym} 850 -780 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 850 -720 0 0 {name=l138 lab=vss}
T {second pole with the buffer and 4 fF of wire} 870 -730 0 0 0.15 0.15 {}
C {res.sym} 1200 -900 0 0 {name=RLn value=1.6k}
C {lab_pin.sym} 1200 -930 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1200 -870 0 0 {name=l140 lab=mixn}
T {load, 0.22 V single-ended swing at code 0 with 640 uA} 1220 -880 0 0 0.15 0.15 {}
C {cap.sym} 1350 -900 0 0 {name=CMn value=40f}
C {lab_pin.sym} 1350 -930 0 0 {name=l141 lab=mixn}
C {lab_pin.sym} 1350 -870 0 0 {name=l142 lab=vss}
T {first pole, about 70 ps with the load, rounds the edges toward a sine} 1370 -880 0 0 0.15 0.15 {}
C {res.sym} 1200 -750 0 0 {name=ROn value=1k}
C {lab_pin.sym} 1200 -780 0 0 {name=l143 lab=mixn}
C {lab_pin.sym} 1200 -720 0 0 {name=l144 lab=outn}
T {second pole, about 45 ps, shrinks the bow of the phase curve and its spread over corners} 1220 -730 0 0 0.15 0.15 {}
C {cap.sym} 1350 -750 0 0 {name=COn value=40f}
C {lab_pin.sym} 1350 -780 0 0 {name=l145 lab=outn}
C {lab_pin.sym} 1350 -720 0 0 {name=l146 lab=vss}
T {second pole with the buffer and 4 fF of wire} 1370 -730 0 0 0.15 0.15 {}
C {pfet.sym} -800 200 0 0 {name=NTBP[15:0] model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -780 170 0 0 {name=l147 lab=selb[15:0]}
C {lab_pin.sym} -820 200 0 0 {name=l148 lab=sel[15:0]}
C {lab_pin.sym} -780 230 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -780 200 0 0 {name=l150 lab=vdd}
T {minimum inverter, the line is static} -710 220 0 0 0.15 0.15 {}
C {nfet.sym} -800 300 0 0 {name=NTBN[15:0] model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -780 270 0 0 {name=l151 lab=selb[15:0]}
C {lab_pin.sym} -820 300 0 0 {name=l152 lab=sel[15:0]}
C {lab_pin.sym} -780 330 0 0 {name=l153 lab=vss}
C {lab_pin.sym} -780 300 0 0 {name=l154 lab=vss}
T {minimum inverter, the line is static} -710 320 0 0 0.15 0.15 {}
C {pfet.sym} -300 200 0 0 {name=NGIP[15:0] model=pmos_slvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -280 170 0 0 {name=l155 lab=gi[15:0]}
C {lab_pin.sym} -320 200 0 0 {name=l156 lab=sel[15:0]}
C {lab_pin.sym} -280 230 0 0 {name=l157 lab=ibias}
C {lab_pin.sym} -280 200 0 0 {name=l158 lab=vdd}
T {slvt, so the unit gate reaches the mirror voltage within a period} -210 220 0 0 0.15 0.15 {}
C {nfet.sym} -300 300 0 0 {name=NGIN[15:0] model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -280 270 0 0 {name=l159 lab=gi[15:0]}
C {lab_pin.sym} -320 300 0 0 {name=l160 lab=sel[15:0]}
C {lab_pin.sym} -280 330 0 0 {name=l161 lab=vss}
C {lab_pin.sym} -280 300 0 0 {name=l162 lab=vss}
T {minimum, grounds the unit gate} -210 320 0 0 0.15 0.15 {}
C {nfet.sym} -300 400 0 0 {name=NGIE[15:0] model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -280 370 0 0 {name=l163 lab=gi[15:0]}
C {lab_pin.sym} -320 400 0 0 {name=l164 lab=enb}
C {lab_pin.sym} -280 430 0 0 {name=l165 lab=vss}
C {lab_pin.sym} -280 400 0 0 {name=l166 lab=vss}
T {minimum, grounds the unit gate with en low} -210 420 0 0 0.15 0.15 {}
C {pfet.sym} 400 200 0 0 {name=NGQP[15:0] model=pmos_slvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 170 0 0 {name=l167 lab=gq[15:0]}
C {lab_pin.sym} 380 200 0 0 {name=l168 lab=selb[15:0]}
C {lab_pin.sym} 420 230 0 0 {name=l169 lab=ibias}
C {lab_pin.sym} 420 200 0 0 {name=l170 lab=vdd}
T {slvt, so the unit gate reaches the mirror voltage within a period} 490 220 0 0 0.15 0.15 {}
C {nfet.sym} 400 300 0 0 {name=NGQN[15:0] model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 270 0 0 {name=l171 lab=gq[15:0]}
C {lab_pin.sym} 380 300 0 0 {name=l172 lab=selb[15:0]}
C {lab_pin.sym} 420 330 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l174 lab=vss}
T {minimum, grounds the unit gate} 490 320 0 0 0.15 0.15 {}
C {nfet.sym} 400 400 0 0 {name=NGQE[15:0] model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 370 0 0 {name=l175 lab=gq[15:0]}
C {lab_pin.sym} 380 400 0 0 {name=l176 lab=enb}
C {lab_pin.sym} 420 430 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l178 lab=vss}
T {minimum, grounds the unit gate with en low} 490 420 0 0 0.15 0.15 {}
C {nfet.sym} -300 700 0 0 {name=NUI0 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} -280 670 0 0 {name=l179 lab=ti}
C {lab_pin.sym} -320 700 0 0 {name=l180 lab=gi[0]}
C {lab_pin.sym} -280 730 0 0 {name=l181 lab=vss}
C {lab_pin.sym} -280 700 0 0 {name=l182 lab=vss}
T {unit 0, 40 uA, weight fitted to the phase curve of all corners} -210 720 0 0 0.15 0.15 {}
C {nfet.sym} -300 900 0 0 {name=NUQ0 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} -280 870 0 0 {name=l183 lab=tq}
C {lab_pin.sym} -320 900 0 0 {name=l184 lab=gq[0]}
C {lab_pin.sym} -280 930 0 0 {name=l185 lab=vss}
C {lab_pin.sym} -280 900 0 0 {name=l186 lab=vss}
T {unit 0, 40 uA, weight fitted to the phase curve of all corners} -210 920 0 0 0.15 0.15 {}
C {nfet.sym} -50 700 0 0 {name=NUI1 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} -30 670 0 0 {name=l187 lab=ti}
C {lab_pin.sym} -70 700 0 0 {name=l188 lab=gi[1]}
C {lab_pin.sym} -30 730 0 0 {name=l189 lab=vss}
C {lab_pin.sym} -30 700 0 0 {name=l190 lab=vss}
T {unit 1, 40 uA, weight fitted to the phase curve of all corners} 40 720 0 0 0.15 0.15 {}
C {nfet.sym} -50 900 0 0 {name=NUQ1 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} -30 870 0 0 {name=l191 lab=tq}
C {lab_pin.sym} -70 900 0 0 {name=l192 lab=gq[1]}
C {lab_pin.sym} -30 930 0 0 {name=l193 lab=vss}
C {lab_pin.sym} -30 900 0 0 {name=l194 lab=vss}
T {unit 1, 40 uA, weight fitted to the phase curve of all corners} 40 920 0 0 0.15 0.15 {}
C {nfet.sym} 200 700 0 0 {name=NUI2 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 220 670 0 0 {name=l195 lab=ti}
C {lab_pin.sym} 180 700 0 0 {name=l196 lab=gi[2]}
C {lab_pin.sym} 220 730 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l198 lab=vss}
T {unit 2, 35 uA, weight fitted to the phase curve of all corners} 290 720 0 0 0.15 0.15 {}
C {nfet.sym} 200 900 0 0 {name=NUQ2 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 220 870 0 0 {name=l199 lab=tq}
C {lab_pin.sym} 180 900 0 0 {name=l200 lab=gq[2]}
C {lab_pin.sym} 220 930 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l202 lab=vss}
T {unit 2, 35 uA, weight fitted to the phase curve of all corners} 290 920 0 0 0.15 0.15 {}
C {nfet.sym} 450 700 0 0 {name=NUI3 model=nmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 470 670 0 0 {name=l203 lab=ti}
C {lab_pin.sym} 430 700 0 0 {name=l204 lab=gi[3]}
C {lab_pin.sym} 470 730 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 470 700 0 0 {name=l206 lab=vss}
T {unit 3, 30 uA, weight fitted to the phase curve of all corners} 540 720 0 0 0.15 0.15 {}
C {nfet.sym} 450 900 0 0 {name=NUQ3 model=nmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 470 870 0 0 {name=l207 lab=tq}
C {lab_pin.sym} 430 900 0 0 {name=l208 lab=gq[3]}
C {lab_pin.sym} 470 930 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 470 900 0 0 {name=l210 lab=vss}
T {unit 3, 30 uA, weight fitted to the phase curve of all corners} 540 920 0 0 0.15 0.15 {}
C {nfet.sym} 700 700 0 0 {name=NUI4 model=nmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 720 670 0 0 {name=l211 lab=ti}
C {lab_pin.sym} 680 700 0 0 {name=l212 lab=gi[4]}
C {lab_pin.sym} 720 730 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l214 lab=vss}
T {unit 4, 30 uA, weight fitted to the phase curve of all corners} 790 720 0 0 0.15 0.15 {}
C {nfet.sym} 700 900 0 0 {name=NUQ4 model=nmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 720 870 0 0 {name=l215 lab=tq}
C {lab_pin.sym} 680 900 0 0 {name=l216 lab=gq[4]}
C {lab_pin.sym} 720 930 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 720 900 0 0 {name=l218 lab=vss}
T {unit 4, 30 uA, weight fitted to the phase curve of all corners} 790 920 0 0 0.15 0.15 {}
C {nfet.sym} 950 700 0 0 {name=NUI5 model=nmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 970 670 0 0 {name=l219 lab=ti}
C {lab_pin.sym} 930 700 0 0 {name=l220 lab=gi[5]}
C {lab_pin.sym} 970 730 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 970 700 0 0 {name=l222 lab=vss}
T {unit 5, 30 uA, weight fitted to the phase curve of all corners} 1040 720 0 0 0.15 0.15 {}
C {nfet.sym} 950 900 0 0 {name=NUQ5 model=nmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 970 870 0 0 {name=l223 lab=tq}
C {lab_pin.sym} 930 900 0 0 {name=l224 lab=gq[5]}
C {lab_pin.sym} 970 930 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 970 900 0 0 {name=l226 lab=vss}
T {unit 5, 30 uA, weight fitted to the phase curve of all corners} 1040 920 0 0 0.15 0.15 {}
C {nfet.sym} 1200 700 0 0 {name=NUI6 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 1220 670 0 0 {name=l227 lab=ti}
C {lab_pin.sym} 1180 700 0 0 {name=l228 lab=gi[6]}
C {lab_pin.sym} 1220 730 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l230 lab=vss}
T {unit 6, 35 uA, weight fitted to the phase curve of all corners} 1290 720 0 0 0.15 0.15 {}
C {nfet.sym} 1200 900 0 0 {name=NUQ6 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 1220 870 0 0 {name=l231 lab=tq}
C {lab_pin.sym} 1180 900 0 0 {name=l232 lab=gq[6]}
C {lab_pin.sym} 1220 930 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l234 lab=vss}
T {unit 6, 35 uA, weight fitted to the phase curve of all corners} 1290 920 0 0 0.15 0.15 {}
C {nfet.sym} 1450 700 0 0 {name=NUI7 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 1470 670 0 0 {name=l235 lab=ti}
C {lab_pin.sym} 1430 700 0 0 {name=l236 lab=gi[7]}
C {lab_pin.sym} 1470 730 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1470 700 0 0 {name=l238 lab=vss}
T {unit 7, 35 uA, weight fitted to the phase curve of all corners} 1540 720 0 0 0.15 0.15 {}
C {nfet.sym} 1450 900 0 0 {name=NUQ7 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 1470 870 0 0 {name=l239 lab=tq}
C {lab_pin.sym} 1430 900 0 0 {name=l240 lab=gq[7]}
C {lab_pin.sym} 1470 930 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1470 900 0 0 {name=l242 lab=vss}
T {unit 7, 35 uA, weight fitted to the phase curve of all corners} 1540 920 0 0 0.15 0.15 {}
C {nfet.sym} 1700 700 0 0 {name=NUI8 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 1720 670 0 0 {name=l243 lab=ti}
C {lab_pin.sym} 1680 700 0 0 {name=l244 lab=gi[8]}
C {lab_pin.sym} 1720 730 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 1720 700 0 0 {name=l246 lab=vss}
T {unit 8, 40 uA, weight fitted to the phase curve of all corners} 1790 720 0 0 0.15 0.15 {}
C {nfet.sym} 1700 900 0 0 {name=NUQ8 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 1720 870 0 0 {name=l247 lab=tq}
C {lab_pin.sym} 1680 900 0 0 {name=l248 lab=gq[8]}
C {lab_pin.sym} 1720 930 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1720 900 0 0 {name=l250 lab=vss}
T {unit 8, 40 uA, weight fitted to the phase curve of all corners} 1790 920 0 0 0.15 0.15 {}
C {nfet.sym} 1950 700 0 0 {name=NUI9 model=nmos_lvt l=20n nfin=9 nf=1}
C {lab_pin.sym} 1970 670 0 0 {name=l251 lab=ti}
C {lab_pin.sym} 1930 700 0 0 {name=l252 lab=gi[9]}
C {lab_pin.sym} 1970 730 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1970 700 0 0 {name=l254 lab=vss}
T {unit 9, 45 uA, weight fitted to the phase curve of all corners} 2040 720 0 0 0.15 0.15 {}
C {nfet.sym} 1950 900 0 0 {name=NUQ9 model=nmos_lvt l=20n nfin=9 nf=1}
C {lab_pin.sym} 1970 870 0 0 {name=l255 lab=tq}
C {lab_pin.sym} 1930 900 0 0 {name=l256 lab=gq[9]}
C {lab_pin.sym} 1970 930 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1970 900 0 0 {name=l258 lab=vss}
T {unit 9, 45 uA, weight fitted to the phase curve of all corners} 2040 920 0 0 0.15 0.15 {}
C {nfet.sym} 2200 700 0 0 {name=NUI10 model=nmos_lvt l=20n nfin=9 nf=1}
C {lab_pin.sym} 2220 670 0 0 {name=l259 lab=ti}
C {lab_pin.sym} 2180 700 0 0 {name=l260 lab=gi[10]}
C {lab_pin.sym} 2220 730 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l262 lab=vss}
T {unit 10, 45 uA, weight fitted to the phase curve of all corners} 2290 720 0 0 0.15 0.15 {}
C {nfet.sym} 2200 900 0 0 {name=NUQ10 model=nmos_lvt l=20n nfin=9 nf=1}
C {lab_pin.sym} 2220 870 0 0 {name=l263 lab=tq}
C {lab_pin.sym} 2180 900 0 0 {name=l264 lab=gq[10]}
C {lab_pin.sym} 2220 930 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 2220 900 0 0 {name=l266 lab=vss}
T {unit 10, 45 uA, weight fitted to the phase curve of all corners} 2290 920 0 0 0.15 0.15 {}
C {nfet.sym} 2450 700 0 0 {name=NUI11 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 2470 670 0 0 {name=l267 lab=ti}
C {lab_pin.sym} 2430 700 0 0 {name=l268 lab=gi[11]}
C {lab_pin.sym} 2470 730 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 2470 700 0 0 {name=l270 lab=vss}
T {unit 11, 50 uA, weight fitted to the phase curve of all corners} 2540 720 0 0 0.15 0.15 {}
C {nfet.sym} 2450 900 0 0 {name=NUQ11 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 2470 870 0 0 {name=l271 lab=tq}
C {lab_pin.sym} 2430 900 0 0 {name=l272 lab=gq[11]}
C {lab_pin.sym} 2470 930 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 2470 900 0 0 {name=l274 lab=vss}
T {unit 11, 50 uA, weight fitted to the phase curve of all corners} 2540 920 0 0 0.15 0.15 {}
C {nfet.sym} 2700 700 0 0 {name=NUI12 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 2720 670 0 0 {name=l275 lab=ti}
C {lab_pin.sym} 2680 700 0 0 {name=l276 lab=gi[12]}
C {lab_pin.sym} 2720 730 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 2720 700 0 0 {name=l278 lab=vss}
T {unit 12, 50 uA, weight fitted to the phase curve of all corners} 2790 720 0 0 0.15 0.15 {}
C {nfet.sym} 2700 900 0 0 {name=NUQ12 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 2720 870 0 0 {name=l279 lab=tq}
C {lab_pin.sym} 2680 900 0 0 {name=l280 lab=gq[12]}
C {lab_pin.sym} 2720 930 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l282 lab=vss}
T {unit 12, 50 uA, weight fitted to the phase curve of all corners} 2790 920 0 0 0.15 0.15 {}
C {nfet.sym} 2950 700 0 0 {name=NUI13 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 2970 670 0 0 {name=l283 lab=ti}
C {lab_pin.sym} 2930 700 0 0 {name=l284 lab=gi[13]}
C {lab_pin.sym} 2970 730 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 2970 700 0 0 {name=l286 lab=vss}
T {unit 13, 50 uA, weight fitted to the phase curve of all corners} 3040 720 0 0 0.15 0.15 {}
C {nfet.sym} 2950 900 0 0 {name=NUQ13 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 2970 870 0 0 {name=l287 lab=tq}
C {lab_pin.sym} 2930 900 0 0 {name=l288 lab=gq[13]}
C {lab_pin.sym} 2970 930 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 2970 900 0 0 {name=l290 lab=vss}
T {unit 13, 50 uA, weight fitted to the phase curve of all corners} 3040 920 0 0 0.15 0.15 {}
C {nfet.sym} 3200 700 0 0 {name=NUI14 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 3220 670 0 0 {name=l291 lab=ti}
C {lab_pin.sym} 3180 700 0 0 {name=l292 lab=gi[14]}
C {lab_pin.sym} 3220 730 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 3220 700 0 0 {name=l294 lab=vss}
T {unit 14, 50 uA, weight fitted to the phase curve of all corners} 3290 720 0 0 0.15 0.15 {}
C {nfet.sym} 3200 900 0 0 {name=NUQ14 model=nmos_lvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 3220 870 0 0 {name=l295 lab=tq}
C {lab_pin.sym} 3180 900 0 0 {name=l296 lab=gq[14]}
C {lab_pin.sym} 3220 930 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 3220 900 0 0 {name=l298 lab=vss}
T {unit 14, 50 uA, weight fitted to the phase curve of all corners} 3290 920 0 0 0.15 0.15 {}
C {nfet.sym} 3450 700 0 0 {name=NUI15 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 3470 670 0 0 {name=l299 lab=ti}
C {lab_pin.sym} 3430 700 0 0 {name=l300 lab=gi[15]}
C {lab_pin.sym} 3470 730 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 3470 700 0 0 {name=l302 lab=vss}
T {unit 15, 35 uA, weight fitted to the phase curve of all corners} 3540 720 0 0 0.15 0.15 {}
C {nfet.sym} 3450 900 0 0 {name=NUQ15 model=nmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 3470 870 0 0 {name=l303 lab=tq}
C {lab_pin.sym} 3430 900 0 0 {name=l304 lab=gq[15]}
C {lab_pin.sym} 3470 930 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 3470 900 0 0 {name=l306 lab=vss}
T {unit 15, 35 uA, weight fitted to the phase curve of all corners} 3540 920 0 0 0.15 0.15 {}
C {nfet.sym} -2600 -1100 0 0 {name=NXAN model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 -1130 0 0 {name=l307 lab=oddx}
C {lab_pin.sym} -2620 -1100 0 0 {name=l308 lab=quadb0}
C {lab_pin.sym} -2580 -1070 0 0 {name=l309 lab=quad[1]}
C {lab_pin.sym} -2580 -1100 0 0 {name=l310 lab=vss}
T {odd quadrant, quad[1] xor quad[0], static} -2510 -1080 0 0 0.15 0.15 {}
C {pfet.sym} -2600 -1000 0 0 {name=NXAP model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 -1030 0 0 {name=l311 lab=oddx}
C {lab_pin.sym} -2620 -1000 0 0 {name=l312 lab=quad[0]}
C {lab_pin.sym} -2580 -970 0 0 {name=l313 lab=quad[1]}
C {lab_pin.sym} -2580 -1000 0 0 {name=l314 lab=vdd}
T {odd quadrant, quad[1] xor quad[0], static} -2510 -980 0 0 0.15 0.15 {}
C {nfet.sym} -2600 -900 0 0 {name=NXBN model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 -930 0 0 {name=l315 lab=oddx}
C {lab_pin.sym} -2620 -900 0 0 {name=l316 lab=quad[0]}
C {lab_pin.sym} -2580 -870 0 0 {name=l317 lab=quadb1}
C {lab_pin.sym} -2580 -900 0 0 {name=l318 lab=vss}
T {odd quadrant, quad[1] xor quad[0], static} -2510 -880 0 0 0.15 0.15 {}
C {pfet.sym} -2600 -800 0 0 {name=NXBP model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 -830 0 0 {name=l319 lab=oddx}
C {lab_pin.sym} -2620 -800 0 0 {name=l320 lab=quadb0}
C {lab_pin.sym} -2580 -770 0 0 {name=l321 lab=quadb1}
C {lab_pin.sym} -2580 -800 0 0 {name=l322 lab=vdd}
T {odd quadrant, quad[1] xor quad[0], static} -2510 -780 0 0 0.15 0.15 {}
C {pfet.sym} -2600 -650 0 0 {name=NODBP model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -2580 -680 0 0 {name=l323 lab=oddb}
C {lab_pin.sym} -2620 -650 0 0 {name=l324 lab=oddx}
C {lab_pin.sym} -2580 -620 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} -2580 -650 0 0 {name=l326 lab=vdd}
T {restores the xor level, drives 32 small gates} -2510 -630 0 0 0.15 0.15 {}
C {nfet.sym} -2600 -550 0 0 {name=NODBN model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -2580 -580 0 0 {name=l327 lab=oddb}
C {lab_pin.sym} -2620 -550 0 0 {name=l328 lab=oddx}
C {lab_pin.sym} -2580 -520 0 0 {name=l329 lab=vss}
C {lab_pin.sym} -2580 -550 0 0 {name=l330 lab=vss}
T {restores the xor level, drives 32 small gates} -2510 -530 0 0 0.15 0.15 {}
C {pfet.sym} -2600 -400 0 0 {name=NODP model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -2580 -430 0 0 {name=l331 lab=odd}
C {lab_pin.sym} -2620 -400 0 0 {name=l332 lab=oddb}
C {lab_pin.sym} -2580 -370 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} -2580 -400 0 0 {name=l334 lab=vdd}
T {drives 32 small gates} -2510 -380 0 0 0.15 0.15 {}
C {nfet.sym} -2600 -300 0 0 {name=NODN model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} -2580 -330 0 0 {name=l335 lab=odd}
C {lab_pin.sym} -2620 -300 0 0 {name=l336 lab=oddb}
C {lab_pin.sym} -2580 -270 0 0 {name=l337 lab=vss}
C {lab_pin.sym} -2580 -300 0 0 {name=l338 lab=vss}
T {drives 32 small gates} -2510 -280 0 0 0.15 0.15 {}
C {nfet.sym} -2600 0 0 0 {name=NMEN[15:0] model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 -30 0 0 {name=l339 lab=sel[15:0]}
C {lab_pin.sym} -2620 0 0 0 {name=l340 lab=oddb}
C {lab_pin.sym} -2580 30 0 0 {name=l341 lab=therm[15:0]}
C {lab_pin.sym} -2580 0 0 0 {name=l342 lab=vss}
T {minimum, even quadrants pass line k to unit k, static} -2510 20 0 0 0.15 0.15 {}
C {pfet.sym} -2600 100 0 0 {name=NMEP[15:0] model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 70 0 0 {name=l343 lab=sel[15:0]}
C {lab_pin.sym} -2620 100 0 0 {name=l344 lab=odd}
C {lab_pin.sym} -2580 130 0 0 {name=l345 lab=therm[15:0]}
C {lab_pin.sym} -2580 100 0 0 {name=l346 lab=vdd}
T {minimum, even quadrants pass line k to unit k, static} -2510 120 0 0 0.15 0.15 {}
C {nfet.sym} -2600 200 0 0 {name=NMON[15:0] model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 170 0 0 {name=l347 lab=sel[15:0]}
C {lab_pin.sym} -2620 200 0 0 {name=l348 lab=odd}
C {lab_pin.sym} -2580 230 0 0 {name=l349 lab=therm[0:15]}
C {lab_pin.sym} -2580 200 0 0 {name=l350 lab=vss}
T {minimum, odd quadrants pass line 15 - k to unit k, static} -2510 220 0 0 0.15 0.15 {}
C {pfet.sym} -2600 300 0 0 {name=NMOP[15:0] model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} -2580 270 0 0 {name=l351 lab=sel[15:0]}
C {lab_pin.sym} -2620 300 0 0 {name=l352 lab=oddb}
C {lab_pin.sym} -2580 330 0 0 {name=l353 lab=therm[0:15]}
C {lab_pin.sym} -2580 300 0 0 {name=l354 lab=vdd}
T {minimum, odd quadrants pass line 15 - k to unit k, static} -2510 320 0 0 0.15 0.15 {}
