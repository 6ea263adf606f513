v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -340 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -310 0 0 {name=p_thr7 lab=thr[7]}
C {ipin.sym} -400 -280 0 0 {name=p_thr6 lab=thr[6]}
C {ipin.sym} -400 -250 0 0 {name=p_thr5 lab=thr[5]}
C {ipin.sym} -400 -220 0 0 {name=p_thr4 lab=thr[4]}
C {ipin.sym} -400 -190 0 0 {name=p_thr3 lab=thr[3]}
C {ipin.sym} -400 -160 0 0 {name=p_thr2 lab=thr[2]}
C {ipin.sym} -400 -130 0 0 {name=p_thr1 lab=thr[1]}
C {ipin.sym} -400 -100 0 0 {name=p_thr0 lab=thr[0]}
C {ipin.sym} -400 -70 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -40 0 0 {name=p_en lab=en}
C {opin.sym} -400 -10 0 0 {name=p_q lab=q}
C {opin.sym} -400 20 0 0 {name=p_qb lab=qb}
C {iopin.sym} -400 50 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p_vss lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, slvt for overdrive across +-260 mV, 4 fins keep Cin near 0.3 fF} -20 60 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=x2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input pair, matches N1} 380 60 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clkg}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {tail switch of N1 alone, so a large input does not starve the other side} 780 60 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N38 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=tail2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clkg}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {tail switch of N2, matches N3} 1180 60 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=o1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=o2}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {cross-coupled NMOS, rvt so the integration runs longer and stays linear} 1580 60 0 0 0.15 0.15 {}
C {nfet.sym} 2000 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=o2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {cross-coupled NMOS, matches N4} 1980 60 0 0 0.15 0.15 {}
C {pfet.sym} 2400 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=o1}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {cross-coupled PMOS, half the NMOS for balanced regeneration} 2380 60 0 0 0.15 0.15 {}
C {pfet.sym} 2800 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {cross-coupled PMOS, matches N6} 2780 60 0 0 0.15 0.15 {}
C {pfet.sym} 3200 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 3220 -30 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=clkg}
C {lab_pin.sym} 3220 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l36 lab=vdd}
T {output precharge within 30 ps} 3180 60 0 0 0.15 0.15 {}
C {pfet.sym} 3600 0 0 0 {name=N9 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 3620 -30 0 0 {name=l37 lab=o2}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=clkg}
C {lab_pin.sym} 3620 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l40 lab=vdd}
T {output precharge, matches N8} 3580 60 0 0 0.15 0.15 {}
C {pfet.sym} 4000 0 0 0 {name=N10 model=pmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 4020 -30 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 3980 0 0 0 {name=l42 lab=clkg}
C {lab_pin.sym} 4020 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 4020 0 0 0 {name=l44 lab=vdd}
T {integration node precharge, carries the DAC current while clk is low with little drop} 3980 60 0 0 0.15 0.15 {}
C {pfet.sym} 4400 0 0 0 {name=N11 model=pmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 4420 -30 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 4380 0 0 0 {name=l46 lab=clkg}
C {lab_pin.sym} 4420 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 4420 0 0 0 {name=l48 lab=vdd}
T {integration node precharge, matches N10} 4380 60 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N12 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=ckn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {clock gate NAND, small load on the clock line} -20 460 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=ckn}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=en}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vdd}
T {clock gate NAND} 380 460 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=ckn}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=ckmid}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
T {clock gate NAND, clk on top for the fast edge} 780 460 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=ckmid}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {clock gate NAND} 1180 460 0 0 0.15 0.15 {}
C {pfet.sym} 1600 400 0 0 {name=N16 model=pmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=clkg}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=ckn}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vdd}
T {clock driver for 32 fins of tail and precharge gates} 1580 460 0 0 0.15 0.15 {}
C {nfet.sym} 2000 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=6 nf=1}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=clkg}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=ckn}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {clock driver, fast rising edge into the tail} 1980 460 0 0 0.15 0.15 {}
C {pfet.sym} 2400 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2420 370 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 2380 400 0 0 {name=l74 lab=en}
C {lab_pin.sym} 2420 430 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l76 lab=vdd}
T {static enable inverter} 2380 460 0 0 0.15 0.15 {}
C {nfet.sym} 2800 400 0 0 {name=N19 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2820 370 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 2780 400 0 0 {name=l78 lab=en}
C {lab_pin.sym} 2820 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l80 lab=vss}
T {static enable inverter} 2780 460 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=N20 model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {output inverter, isolates o1 from the latch so the last decision does not load it} -20 860 0 0 0.15 0.15 {}
C {nfet.sym} 400 800 0 0 {name=N21 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 770 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 380 800 0 0 {name=l86 lab=o1}
C {lab_pin.sym} 420 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l88 lab=vss}
T {output inverter, minimum load on o1} 380 860 0 0 0.15 0.15 {}
C {pfet.sym} 800 800 0 0 {name=N22 model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 770 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 780 800 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 820 830 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l92 lab=vdd}
T {output inverter, matches N20} 780 860 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=N23 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 770 0 0 {name=l93 lab=s2}
C {lab_pin.sym} 1180 800 0 0 {name=l94 lab=o2}
C {lab_pin.sym} 1220 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l96 lab=vss}
T {output inverter, matches N21} 1180 860 0 0 0.15 0.15 {}
C {pfet.sym} 1600 800 0 0 {name=N24 model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 1620 770 0 0 {name=l97 lab=qm}
C {lab_pin.sym} 1580 800 0 0 {name=l98 lab=s2}
C {lab_pin.sym} 1620 830 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l100 lab=vdd}
T {SR latch NOR, series PMOS sized for the flip-flop D pin} 1580 860 0 0 0.15 0.15 {}
C {pfet.sym} 2000 800 0 0 {name=N25 model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 2020 770 0 0 {name=l101 lab=q}
C {lab_pin.sym} 1980 800 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 2020 830 0 0 {name=l103 lab=qm}
C {lab_pin.sym} 2020 800 0 0 {name=l104 lab=vdd}
T {SR latch NOR, series PMOS} 1980 860 0 0 0.15 0.15 {}
C {nfet.sym} 2400 800 0 0 {name=N26 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2420 770 0 0 {name=l105 lab=q}
C {lab_pin.sym} 2380 800 0 0 {name=l106 lab=s2}
C {lab_pin.sym} 2420 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l108 lab=vss}
T {SR latch NOR, reset pull-down} 2380 860 0 0 0.15 0.15 {}
C {nfet.sym} 2800 800 0 0 {name=N27 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2820 770 0 0 {name=l109 lab=q}
C {lab_pin.sym} 2780 800 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 2820 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l112 lab=vss}
T {SR latch NOR, feedback pull-down} 2780 860 0 0 0.15 0.15 {}
C {pfet.sym} 3200 800 0 0 {name=N34 model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 3220 770 0 0 {name=l113 lab=qbm}
C {lab_pin.sym} 3180 800 0 0 {name=l114 lab=s1}
C {lab_pin.sym} 3220 830 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3220 800 0 0 {name=l116 lab=vdd}
T {SR latch NOR, matches N24} 3180 860 0 0 0.15 0.15 {}
C {pfet.sym} 3600 800 0 0 {name=N35 model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 3620 770 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 3580 800 0 0 {name=l118 lab=q}
C {lab_pin.sym} 3620 830 0 0 {name=l119 lab=qbm}
C {lab_pin.sym} 3620 800 0 0 {name=l120 lab=vdd}
T {SR latch NOR, matches N25} 3580 860 0 0 0.15 0.15 {}
C {nfet.sym} 4000 800 0 0 {name=N36 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 4020 770 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 3980 800 0 0 {name=l122 lab=s1}
C {lab_pin.sym} 4020 830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 4020 800 0 0 {name=l124 lab=vss}
T {SR latch NOR, set pull-down} 3980 860 0 0 0.15 0.15 {}
C {nfet.sym} 4400 800 0 0 {name=N37 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 4420 770 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 4380 800 0 0 {name=l126 lab=q}
C {lab_pin.sym} 4420 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 4420 800 0 0 {name=l128 lab=vss}
T {SR latch NOR, feedback pull-down} 4380 860 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N28 model=nmos_slvt l=20n nfin=32 nf=1}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
T {DAC reference diode, dac_ib over 32 fins is the unit, about 0.34 uA at tt} -20 1260 0 0 0.15 0.15 {}
C {nfet.sym} 400 1200 0 0 {name=N29 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 1170 0 0 {name=l133 lab=ibias}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 420 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l136 lab=vss}
T {pulls the reference low when disabled} 380 1260 0 0 0.15 0.15 {}
C {pfet.sym} 800 1200 0 0 {name=N30 model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 1170 0 0 {name=l137 lab=sgnb}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=thr[7]}
C {lab_pin.sym} 820 1230 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l140 lab=vdd}
T {sign inverter, static} 780 1260 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1200 0 0 {name=N31 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 lab=sgnb}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 lab=thr[7]}
C {lab_pin.sym} 1220 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 lab=vss}
T {sign inverter, static} 1180 1260 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=N40 model=nmos_slvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 20 1570 0 0 {name=l145 lab=dm0}
C {lab_pin.sym} -20 1600 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 20 1630 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l148 lab=vss}
T {bit 0 mirror, 1 unit fin of the reference} -20 1660 0 0 0.15 0.15 {}
C {nfet.sym} 400 1600 0 0 {name=N41 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 1570 0 0 {name=l149 lab=x2}
C {lab_pin.sym} 380 1600 0 0 {name=l150 lab=thr[0]}
C {lab_pin.sym} 420 1630 0 0 {name=l151 lab=np0}
C {lab_pin.sym} 420 1600 0 0 {name=l152 lab=vss}
T {bit 0 magnitude switch on x2, static gate, cascode for the mirror} 380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 800 1600 0 0 {name=N42 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 1570 0 0 {name=l153 lab=x1}
C {lab_pin.sym} 780 1600 0 0 {name=l154 lab=thr[0]}
C {lab_pin.sym} 820 1630 0 0 {name=l155 lab=nn0}
C {lab_pin.sym} 820 1600 0 0 {name=l156 lab=vss}
T {bit 0 magnitude switch on x1, loads x1 exactly as N41 loads x2} 780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1600 0 0 {name=N43 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l157 lab=np0}
C {lab_pin.sym} 1180 1600 0 0 {name=l158 lab=sgnb}
C {lab_pin.sym} 1220 1630 0 0 {name=l159 lab=dm0}
C {lab_pin.sym} 1220 1600 0 0 {name=l160 lab=vss}
T {bit 0 sign switch, positive threshold pulls x2} 1180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1600 0 0 {name=N44 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1620 1570 0 0 {name=l161 lab=nn0}
C {lab_pin.sym} 1580 1600 0 0 {name=l162 lab=thr[7]}
C {lab_pin.sym} 1620 1630 0 0 {name=l163 lab=dm0}
C {lab_pin.sym} 1620 1600 0 0 {name=l164 lab=vss}
T {bit 0 sign switch, negative threshold pulls x1} 1580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1600 0 0 {name=N45 model=nmos_slvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 2020 1570 0 0 {name=l165 lab=dm1}
C {lab_pin.sym} 1980 1600 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 2020 1630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l168 lab=vss}
T {bit 1 mirror, 2 unit fins of the reference} 1980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1600 0 0 {name=N46 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2420 1570 0 0 {name=l169 lab=x2}
C {lab_pin.sym} 2380 1600 0 0 {name=l170 lab=thr[1]}
C {lab_pin.sym} 2420 1630 0 0 {name=l171 lab=np1}
C {lab_pin.sym} 2420 1600 0 0 {name=l172 lab=vss}
T {bit 1 magnitude switch on x2, static gate, cascode for the mirror} 2380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 2800 1600 0 0 {name=N47 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2820 1570 0 0 {name=l173 lab=x1}
C {lab_pin.sym} 2780 1600 0 0 {name=l174 lab=thr[1]}
C {lab_pin.sym} 2820 1630 0 0 {name=l175 lab=nn1}
C {lab_pin.sym} 2820 1600 0 0 {name=l176 lab=vss}
T {bit 1 magnitude switch on x1, loads x1 exactly as N46 loads x2} 2780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 3200 1600 0 0 {name=N48 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 3220 1570 0 0 {name=l177 lab=np1}
C {lab_pin.sym} 3180 1600 0 0 {name=l178 lab=sgnb}
C {lab_pin.sym} 3220 1630 0 0 {name=l179 lab=dm1}
C {lab_pin.sym} 3220 1600 0 0 {name=l180 lab=vss}
T {bit 1 sign switch, positive threshold pulls x2} 3180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 3600 1600 0 0 {name=N49 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 3620 1570 0 0 {name=l181 lab=nn1}
C {lab_pin.sym} 3580 1600 0 0 {name=l182 lab=thr[7]}
C {lab_pin.sym} 3620 1630 0 0 {name=l183 lab=dm1}
C {lab_pin.sym} 3620 1600 0 0 {name=l184 lab=vss}
T {bit 1 sign switch, negative threshold pulls x1} 3580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 4000 1600 0 0 {name=N50 model=nmos_slvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 4020 1570 0 0 {name=l185 lab=dm2}
C {lab_pin.sym} 3980 1600 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 4020 1630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 4020 1600 0 0 {name=l188 lab=vss}
T {bit 2 mirror, 4 unit fins of the reference} 3980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 4400 1600 0 0 {name=N51 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 4420 1570 0 0 {name=l189 lab=x2}
C {lab_pin.sym} 4380 1600 0 0 {name=l190 lab=thr[2]}
C {lab_pin.sym} 4420 1630 0 0 {name=l191 lab=np2}
C {lab_pin.sym} 4420 1600 0 0 {name=l192 lab=vss}
T {bit 2 magnitude switch on x2, static gate, cascode for the mirror} 4380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 4800 1600 0 0 {name=N52 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 4820 1570 0 0 {name=l193 lab=x1}
C {lab_pin.sym} 4780 1600 0 0 {name=l194 lab=thr[2]}
C {lab_pin.sym} 4820 1630 0 0 {name=l195 lab=nn2}
C {lab_pin.sym} 4820 1600 0 0 {name=l196 lab=vss}
T {bit 2 magnitude switch on x1, loads x1 exactly as N51 loads x2} 4780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 5200 1600 0 0 {name=N53 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 5220 1570 0 0 {name=l197 lab=np2}
C {lab_pin.sym} 5180 1600 0 0 {name=l198 lab=sgnb}
C {lab_pin.sym} 5220 1630 0 0 {name=l199 lab=dm2}
C {lab_pin.sym} 5220 1600 0 0 {name=l200 lab=vss}
T {bit 2 sign switch, positive threshold pulls x2} 5180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 5600 1600 0 0 {name=N54 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 5620 1570 0 0 {name=l201 lab=nn2}
C {lab_pin.sym} 5580 1600 0 0 {name=l202 lab=thr[7]}
C {lab_pin.sym} 5620 1630 0 0 {name=l203 lab=dm2}
C {lab_pin.sym} 5620 1600 0 0 {name=l204 lab=vss}
T {bit 2 sign switch, negative threshold pulls x1} 5580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 0 2000 0 0 {name=N55 model=nmos_slvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 20 1970 0 0 {name=l205 lab=dm3}
C {lab_pin.sym} -20 2000 0 0 {name=l206 lab=ibias}
C {lab_pin.sym} 20 2030 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l208 lab=vss}
T {bit 3 mirror, 8 unit fins of the reference} -20 2060 0 0 0.15 0.15 {}
C {nfet.sym} 400 2000 0 0 {name=N56 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 1970 0 0 {name=l209 lab=x2}
C {lab_pin.sym} 380 2000 0 0 {name=l210 lab=thr[3]}
C {lab_pin.sym} 420 2030 0 0 {name=l211 lab=np3}
C {lab_pin.sym} 420 2000 0 0 {name=l212 lab=vss}
T {bit 3 magnitude switch on x2, static gate, cascode for the mirror} 380 2060 0 0 0.15 0.15 {}
C {nfet.sym} 800 2000 0 0 {name=N57 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 1970 0 0 {name=l213 lab=x1}
C {lab_pin.sym} 780 2000 0 0 {name=l214 lab=thr[3]}
C {lab_pin.sym} 820 2030 0 0 {name=l215 lab=nn3}
C {lab_pin.sym} 820 2000 0 0 {name=l216 lab=vss}
T {bit 3 magnitude switch on x1, loads x1 exactly as N56 loads x2} 780 2060 0 0 0.15 0.15 {}
C {nfet.sym} 1200 2000 0 0 {name=N58 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 1970 0 0 {name=l217 lab=np3}
C {lab_pin.sym} 1180 2000 0 0 {name=l218 lab=sgnb}
C {lab_pin.sym} 1220 2030 0 0 {name=l219 lab=dm3}
C {lab_pin.sym} 1220 2000 0 0 {name=l220 lab=vss}
T {bit 3 sign switch, positive threshold pulls x2} 1180 2060 0 0 0.15 0.15 {}
C {nfet.sym} 1600 2000 0 0 {name=N59 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1620 1970 0 0 {name=l221 lab=nn3}
C {lab_pin.sym} 1580 2000 0 0 {name=l222 lab=thr[7]}
C {lab_pin.sym} 1620 2030 0 0 {name=l223 lab=dm3}
C {lab_pin.sym} 1620 2000 0 0 {name=l224 lab=vss}
T {bit 3 sign switch, negative threshold pulls x1} 1580 2060 0 0 0.15 0.15 {}
C {nfet.sym} 2000 2000 0 0 {name=N60 model=nmos_slvt l=20n nfin=16 nf=1}
C {lab_pin.sym} 2020 1970 0 0 {name=l225 lab=dm4}
C {lab_pin.sym} 1980 2000 0 0 {name=l226 lab=ibias}
C {lab_pin.sym} 2020 2030 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2020 2000 0 0 {name=l228 lab=vss}
T {bit 4 mirror, 16 unit fins of the reference} 1980 2060 0 0 0.15 0.15 {}
C {nfet.sym} 2400 2000 0 0 {name=N61 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2420 1970 0 0 {name=l229 lab=x2}
C {lab_pin.sym} 2380 2000 0 0 {name=l230 lab=thr[4]}
C {lab_pin.sym} 2420 2030 0 0 {name=l231 lab=np4}
C {lab_pin.sym} 2420 2000 0 0 {name=l232 lab=vss}
T {bit 4 magnitude switch on x2, static gate, cascode for the mirror} 2380 2060 0 0 0.15 0.15 {}
C {nfet.sym} 2800 2000 0 0 {name=N62 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2820 1970 0 0 {name=l233 lab=x1}
C {lab_pin.sym} 2780 2000 0 0 {name=l234 lab=thr[4]}
C {lab_pin.sym} 2820 2030 0 0 {name=l235 lab=nn4}
C {lab_pin.sym} 2820 2000 0 0 {name=l236 lab=vss}
T {bit 4 magnitude switch on x1, loads x1 exactly as N61 loads x2} 2780 2060 0 0 0.15 0.15 {}
C {nfet.sym} 3200 2000 0 0 {name=N63 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 3220 1970 0 0 {name=l237 lab=np4}
C {lab_pin.sym} 3180 2000 0 0 {name=l238 lab=sgnb}
C {lab_pin.sym} 3220 2030 0 0 {name=l239 lab=dm4}
C {lab_pin.sym} 3220 2000 0 0 {name=l240 lab=vss}
T {bit 4 sign switch, positive threshold pulls x2} 3180 2060 0 0 0.15 0.15 {}
C {nfet.sym} 3600 2000 0 0 {name=N64 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 3620 1970 0 0 {name=l241 lab=nn4}
C {lab_pin.sym} 3580 2000 0 0 {name=l242 lab=thr[7]}
C {lab_pin.sym} 3620 2030 0 0 {name=l243 lab=dm4}
C {lab_pin.sym} 3620 2000 0 0 {name=l244 lab=vss}
T {bit 4 sign switch, negative threshold pulls x1} 3580 2060 0 0 0.15 0.15 {}
C {nfet.sym} 4000 2000 0 0 {name=N65 model=nmos_slvt l=20n nfin=32 nf=1}
C {lab_pin.sym} 4020 1970 0 0 {name=l245 lab=dm5}
C {lab_pin.sym} 3980 2000 0 0 {name=l246 lab=ibias}
C {lab_pin.sym} 4020 2030 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 4020 2000 0 0 {name=l248 lab=vss}
T {bit 5 mirror, 32 unit fins of the reference} 3980 2060 0 0 0.15 0.15 {}
C {nfet.sym} 4400 2000 0 0 {name=N66 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 4420 1970 0 0 {name=l249 lab=x2}
C {lab_pin.sym} 4380 2000 0 0 {name=l250 lab=thr[5]}
C {lab_pin.sym} 4420 2030 0 0 {name=l251 lab=np5}
C {lab_pin.sym} 4420 2000 0 0 {name=l252 lab=vss}
T {bit 5 magnitude switch on x2, static gate, cascode for the mirror} 4380 2060 0 0 0.15 0.15 {}
C {nfet.sym} 4800 2000 0 0 {name=N67 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 4820 1970 0 0 {name=l253 lab=x1}
C {lab_pin.sym} 4780 2000 0 0 {name=l254 lab=thr[5]}
C {lab_pin.sym} 4820 2030 0 0 {name=l255 lab=nn5}
C {lab_pin.sym} 4820 2000 0 0 {name=l256 lab=vss}
T {bit 5 magnitude switch on x1, loads x1 exactly as N66 loads x2} 4780 2060 0 0 0.15 0.15 {}
C {nfet.sym} 5200 2000 0 0 {name=N68 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 5220 1970 0 0 {name=l257 lab=np5}
C {lab_pin.sym} 5180 2000 0 0 {name=l258 lab=sgnb}
C {lab_pin.sym} 5220 2030 0 0 {name=l259 lab=dm5}
C {lab_pin.sym} 5220 2000 0 0 {name=l260 lab=vss}
T {bit 5 sign switch, positive threshold pulls x2} 5180 2060 0 0 0.15 0.15 {}
C {nfet.sym} 5600 2000 0 0 {name=N69 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 5620 1970 0 0 {name=l261 lab=nn5}
C {lab_pin.sym} 5580 2000 0 0 {name=l262 lab=thr[7]}
C {lab_pin.sym} 5620 2030 0 0 {name=l263 lab=dm5}
C {lab_pin.sym} 5620 2000 0 0 {name=l264 lab=vss}
T {bit 5 sign switch, negative threshold pulls x1} 5580 2060 0 0 0.15 0.15 {}
C {nfet.sym} 6000 2000 0 0 {name=N70 model=nmos_slvt l=20n nfin=64 nf=1}
C {lab_pin.sym} 6020 1970 0 0 {name=l265 lab=dm6}
C {lab_pin.sym} 5980 2000 0 0 {name=l266 lab=ibias}
C {lab_pin.sym} 6020 2030 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 6020 2000 0 0 {name=l268 lab=vss}
T {bit 6 mirror, 64 unit fins of the reference} 5980 2060 0 0 0.15 0.15 {}
C {nfet.sym} 6400 2000 0 0 {name=N71 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 6420 1970 0 0 {name=l269 lab=x2}
C {lab_pin.sym} 6380 2000 0 0 {name=l270 lab=thr[6]}
C {lab_pin.sym} 6420 2030 0 0 {name=l271 lab=np6}
C {lab_pin.sym} 6420 2000 0 0 {name=l272 lab=vss}
T {bit 6 magnitude switch on x2, static gate, cascode for the mirror} 6380 2060 0 0 0.15 0.15 {}
C {nfet.sym} 6800 2000 0 0 {name=N72 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 6820 1970 0 0 {name=l273 lab=x1}
C {lab_pin.sym} 6780 2000 0 0 {name=l274 lab=thr[6]}
C {lab_pin.sym} 6820 2030 0 0 {name=l275 lab=nn6}
C {lab_pin.sym} 6820 2000 0 0 {name=l276 lab=vss}
T {bit 6 magnitude switch on x1, loads x1 exactly as N71 loads x2} 6780 2060 0 0 0.15 0.15 {}
C {nfet.sym} 7200 2000 0 0 {name=N73 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 7220 1970 0 0 {name=l277 lab=np6}
C {lab_pin.sym} 7180 2000 0 0 {name=l278 lab=sgnb}
C {lab_pin.sym} 7220 2030 0 0 {name=l279 lab=dm6}
C {lab_pin.sym} 7220 2000 0 0 {name=l280 lab=vss}
T {bit 6 sign switch, positive threshold pulls x2} 7180 2060 0 0 0.15 0.15 {}
C {nfet.sym} 7600 2000 0 0 {name=N74 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 7620 1970 0 0 {name=l281 lab=nn6}
C {lab_pin.sym} 7580 2000 0 0 {name=l282 lab=thr[7]}
C {lab_pin.sym} 7620 2030 0 0 {name=l283 lab=dm6}
C {lab_pin.sym} 7620 2000 0 0 {name=l284 lab=vss}
T {bit 6 sign switch, negative threshold pulls x1} 7580 2060 0 0 0.15 0.15 {}
C {cap.sym} 0 2800 0 0 {name=C1 value=50f}
C {lab_pin.sym} 0 2770 0 0 {name=lc1 lab=ibias}
C {lab_pin.sym} 0 2830 0 0 {name=lc2 lab=vss}
T {holds the DAC reference against the mirror drains' swing in evaluation} -20 2860 0 0 0.15 0.15 {}
