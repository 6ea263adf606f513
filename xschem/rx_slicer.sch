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
C {nfet.sym} 0 1200 0 0 {name=N28 model=nmos_slvt l=20n nfin=100 nf=1}
C {lab_pin.sym} 20 1170 0 0 {name=l2001 lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l2002 lab=ibias}
C {lab_pin.sym} 20 1230 0 0 {name=l2003 lab=sr}
C {lab_pin.sym} 20 1200 0 0 {name=l2004 lab=vss}
T {DAC reference diode, 100 fins over R1 against 4 fins over 240k make the unit dac_ib / 25, about 0.43 uA at tt} -20 1260 0 0 0.15 0.15 {}
C {nfet.sym} 400 1200 0 0 {name=N29 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 1170 0 0 {name=l2005 lab=ibias}
C {lab_pin.sym} 380 1200 0 0 {name=l2006 lab=enb}
C {lab_pin.sym} 420 1230 0 0 {name=l2007 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l2008 lab=vss}
T {pulls the reference low when disabled} 380 1260 0 0 0.15 0.15 {}
C {pfet.sym} 800 1200 0 0 {name=N30 model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 1170 0 0 {name=l2009 lab=sgnb}
C {lab_pin.sym} 780 1200 0 0 {name=l2010 lab=thr[7]}
C {lab_pin.sym} 820 1230 0 0 {name=l2011 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l2012 lab=vdd}
T {sign inverter, static} 780 1260 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1200 0 0 {name=N31 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l2013 lab=sgnb}
C {lab_pin.sym} 1180 1200 0 0 {name=l2014 lab=thr[7]}
C {lab_pin.sym} 1220 1230 0 0 {name=l2015 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l2016 lab=vss}
T {sign inverter, static} 1180 1260 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1200 0 0 {name=N32 model=nmos_slvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l2017 lab=x2}
C {lab_pin.sym} 1580 1200 0 0 {name=l2018 lab=vc}
C {lab_pin.sym} 1620 1230 0 0 {name=l2019 lab=xp}
C {lab_pin.sym} 1620 1200 0 0 {name=l2020 lab=vss}
T {cascode of x2, slvt 8 fins, so the mirror drains' charge stays off x2 as it falls in evaluation; xp sits at 0.23 to 0.36 V at tt} 1580 1260 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1200 0 0 {name=N33 model=nmos_slvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 2020 1170 0 0 {name=l2021 lab=x1}
C {lab_pin.sym} 1980 1200 0 0 {name=l2022 lab=vc}
C {lab_pin.sym} 2020 1230 0 0 {name=l2023 lab=xn}
C {lab_pin.sym} 2020 1200 0 0 {name=l2024 lab=vss}
T {cascode of x1, matches N32} 1980 1260 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1200 0 0 {name=N39 model=nmos_slvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 2420 1170 0 0 {name=l2025 lab=xp}
C {lab_pin.sym} 2380 1200 0 0 {name=l2026 lab=ibias}
C {lab_pin.sym} 2420 1230 0 0 {name=l2027 lab=skp}
C {lab_pin.sym} 2420 1200 0 0 {name=l2028 lab=vss}
T {keeper on xp, one unit so that N32 conducts at code 0} 2380 1260 0 0 0.15 0.15 {}
C {nfet.sym} 2800 1200 0 0 {name=N75 model=nmos_slvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 2820 1170 0 0 {name=l2029 lab=xn}
C {lab_pin.sym} 2780 1200 0 0 {name=l2030 lab=ibias}
C {lab_pin.sym} 2820 1230 0 0 {name=l2031 lab=skn}
C {lab_pin.sym} 2820 1200 0 0 {name=l2032 lab=vss}
T {keeper on xn, matches N39} 2780 1260 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=N40 model=nmos_slvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 20 1570 0 0 {name=l2033 lab=dm0}
C {lab_pin.sym} -20 1600 0 0 {name=l2034 lab=ibias}
C {lab_pin.sym} 20 1630 0 0 {name=l2035 lab=ds0}
C {lab_pin.sym} 20 1600 0 0 {name=l2036 lab=vss}
T {bit 0 mirror, 4 fins a unit with degeneration for matching, 4 fins} -20 1660 0 0 0.15 0.15 {}
C {nfet.sym} 400 1600 0 0 {name=N41 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 1570 0 0 {name=l2037 lab=xp}
C {lab_pin.sym} 380 1600 0 0 {name=l2038 lab=thr[0]}
C {lab_pin.sym} 420 1630 0 0 {name=l2039 lab=np0}
C {lab_pin.sym} 420 1600 0 0 {name=l2040 lab=vss}
T {bit 0 magnitude switch on xp, static gate} 380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 800 1600 0 0 {name=N42 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 1570 0 0 {name=l2041 lab=xn}
C {lab_pin.sym} 780 1600 0 0 {name=l2042 lab=thr[0]}
C {lab_pin.sym} 820 1630 0 0 {name=l2043 lab=nn0}
C {lab_pin.sym} 820 1600 0 0 {name=l2044 lab=vss}
T {bit 0 magnitude switch on xn, matches the xp switch} 780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1600 0 0 {name=N43 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l2045 lab=np0}
C {lab_pin.sym} 1180 1600 0 0 {name=l2046 lab=sgnb}
C {lab_pin.sym} 1220 1630 0 0 {name=l2047 lab=dm0}
C {lab_pin.sym} 1220 1600 0 0 {name=l2048 lab=vss}
T {bit 0 sign switch, sized as the magnitude switch} 1180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1600 0 0 {name=N44 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1620 1570 0 0 {name=l2049 lab=nn0}
C {lab_pin.sym} 1580 1600 0 0 {name=l2050 lab=thr[7]}
C {lab_pin.sym} 1620 1630 0 0 {name=l2051 lab=dm0}
C {lab_pin.sym} 1620 1600 0 0 {name=l2052 lab=vss}
T {bit 0 sign switch, sized as the magnitude switch} 1580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1600 0 0 {name=N45 model=nmos_slvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 2020 1570 0 0 {name=l2053 lab=dm1}
C {lab_pin.sym} 1980 1600 0 0 {name=l2054 lab=ibias}
C {lab_pin.sym} 2020 1630 0 0 {name=l2055 lab=ds1}
C {lab_pin.sym} 2020 1600 0 0 {name=l2056 lab=vss}
T {bit 1 mirror, 4 fins a unit with degeneration for matching, 8 fins} 1980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1600 0 0 {name=N46 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2420 1570 0 0 {name=l2057 lab=xp}
C {lab_pin.sym} 2380 1600 0 0 {name=l2058 lab=thr[1]}
C {lab_pin.sym} 2420 1630 0 0 {name=l2059 lab=np1}
C {lab_pin.sym} 2420 1600 0 0 {name=l2060 lab=vss}
T {bit 1 magnitude switch on xp, static gate} 2380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 2800 1600 0 0 {name=N47 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2820 1570 0 0 {name=l2061 lab=xn}
C {lab_pin.sym} 2780 1600 0 0 {name=l2062 lab=thr[1]}
C {lab_pin.sym} 2820 1630 0 0 {name=l2063 lab=nn1}
C {lab_pin.sym} 2820 1600 0 0 {name=l2064 lab=vss}
T {bit 1 magnitude switch on xn, matches the xp switch} 2780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 3200 1600 0 0 {name=N48 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 3220 1570 0 0 {name=l2065 lab=np1}
C {lab_pin.sym} 3180 1600 0 0 {name=l2066 lab=sgnb}
C {lab_pin.sym} 3220 1630 0 0 {name=l2067 lab=dm1}
C {lab_pin.sym} 3220 1600 0 0 {name=l2068 lab=vss}
T {bit 1 sign switch, sized as the magnitude switch} 3180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 3600 1600 0 0 {name=N49 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 3620 1570 0 0 {name=l2069 lab=nn1}
C {lab_pin.sym} 3580 1600 0 0 {name=l2070 lab=thr[7]}
C {lab_pin.sym} 3620 1630 0 0 {name=l2071 lab=dm1}
C {lab_pin.sym} 3620 1600 0 0 {name=l2072 lab=vss}
T {bit 1 sign switch, sized as the magnitude switch} 3580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 4000 1600 0 0 {name=N50 model=nmos_slvt l=20n nfin=16 nf=1}
C {lab_pin.sym} 4020 1570 0 0 {name=l2073 lab=dm2}
C {lab_pin.sym} 3980 1600 0 0 {name=l2074 lab=ibias}
C {lab_pin.sym} 4020 1630 0 0 {name=l2075 lab=ds2}
C {lab_pin.sym} 4020 1600 0 0 {name=l2076 lab=vss}
T {bit 2 mirror, 4 fins a unit with degeneration for matching, 16 fins} 3980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 4400 1600 0 0 {name=N51 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 4420 1570 0 0 {name=l2077 lab=xp}
C {lab_pin.sym} 4380 1600 0 0 {name=l2078 lab=thr[2]}
C {lab_pin.sym} 4420 1630 0 0 {name=l2079 lab=np2}
C {lab_pin.sym} 4420 1600 0 0 {name=l2080 lab=vss}
T {bit 2 magnitude switch on xp, static gate} 4380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 4800 1600 0 0 {name=N52 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 4820 1570 0 0 {name=l2081 lab=xn}
C {lab_pin.sym} 4780 1600 0 0 {name=l2082 lab=thr[2]}
C {lab_pin.sym} 4820 1630 0 0 {name=l2083 lab=nn2}
C {lab_pin.sym} 4820 1600 0 0 {name=l2084 lab=vss}
T {bit 2 magnitude switch on xn, matches the xp switch} 4780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 5200 1600 0 0 {name=N53 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 5220 1570 0 0 {name=l2085 lab=np2}
C {lab_pin.sym} 5180 1600 0 0 {name=l2086 lab=sgnb}
C {lab_pin.sym} 5220 1630 0 0 {name=l2087 lab=dm2}
C {lab_pin.sym} 5220 1600 0 0 {name=l2088 lab=vss}
T {bit 2 sign switch, sized as the magnitude switch} 5180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 5600 1600 0 0 {name=N54 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 5620 1570 0 0 {name=l2089 lab=nn2}
C {lab_pin.sym} 5580 1600 0 0 {name=l2090 lab=thr[7]}
C {lab_pin.sym} 5620 1630 0 0 {name=l2091 lab=dm2}
C {lab_pin.sym} 5620 1600 0 0 {name=l2092 lab=vss}
T {bit 2 sign switch, sized as the magnitude switch} 5580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 6000 1600 0 0 {name=N55 model=nmos_slvt l=20n nfin=32 nf=1}
C {lab_pin.sym} 6020 1570 0 0 {name=l2093 lab=dm3}
C {lab_pin.sym} 5980 1600 0 0 {name=l2094 lab=ibias}
C {lab_pin.sym} 6020 1630 0 0 {name=l2095 lab=ds3}
C {lab_pin.sym} 6020 1600 0 0 {name=l2096 lab=vss}
T {bit 3 mirror, 4 fins a unit with degeneration for matching, 32 fins} 5980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 6400 1600 0 0 {name=N56 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 6420 1570 0 0 {name=l2097 lab=xp}
C {lab_pin.sym} 6380 1600 0 0 {name=l2098 lab=thr[3]}
C {lab_pin.sym} 6420 1630 0 0 {name=l2099 lab=np3}
C {lab_pin.sym} 6420 1600 0 0 {name=l2100 lab=vss}
T {bit 3 magnitude switch on xp, fins follow the bit current} 6380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 6800 1600 0 0 {name=N57 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 6820 1570 0 0 {name=l2101 lab=xn}
C {lab_pin.sym} 6780 1600 0 0 {name=l2102 lab=thr[3]}
C {lab_pin.sym} 6820 1630 0 0 {name=l2103 lab=nn3}
C {lab_pin.sym} 6820 1600 0 0 {name=l2104 lab=vss}
T {bit 3 magnitude switch on xn, matches the xp switch} 6780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 7200 1600 0 0 {name=N58 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 7220 1570 0 0 {name=l2105 lab=np3}
C {lab_pin.sym} 7180 1600 0 0 {name=l2106 lab=sgnb}
C {lab_pin.sym} 7220 1630 0 0 {name=l2107 lab=dm3}
C {lab_pin.sym} 7220 1600 0 0 {name=l2108 lab=vss}
T {bit 3 sign switch, sized as the magnitude switch} 7180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 7600 1600 0 0 {name=N59 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 7620 1570 0 0 {name=l2109 lab=nn3}
C {lab_pin.sym} 7580 1600 0 0 {name=l2110 lab=thr[7]}
C {lab_pin.sym} 7620 1630 0 0 {name=l2111 lab=dm3}
C {lab_pin.sym} 7620 1600 0 0 {name=l2112 lab=vss}
T {bit 3 sign switch, sized as the magnitude switch} 7580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 8000 1600 0 0 {name=N60 model=nmos_slvt l=20n nfin=64 nf=1}
C {lab_pin.sym} 8020 1570 0 0 {name=l2113 lab=dm4}
C {lab_pin.sym} 7980 1600 0 0 {name=l2114 lab=ibias}
C {lab_pin.sym} 8020 1630 0 0 {name=l2115 lab=ds4}
C {lab_pin.sym} 8020 1600 0 0 {name=l2116 lab=vss}
T {bit 4 mirror, 4 fins a unit with degeneration for matching, 64 fins} 7980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 8400 1600 0 0 {name=N61 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 8420 1570 0 0 {name=l2117 lab=xp}
C {lab_pin.sym} 8380 1600 0 0 {name=l2118 lab=thr[4]}
C {lab_pin.sym} 8420 1630 0 0 {name=l2119 lab=np4}
C {lab_pin.sym} 8420 1600 0 0 {name=l2120 lab=vss}
T {bit 4 magnitude switch on xp, fins follow the bit current} 8380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 8800 1600 0 0 {name=N62 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 8820 1570 0 0 {name=l2121 lab=xn}
C {lab_pin.sym} 8780 1600 0 0 {name=l2122 lab=thr[4]}
C {lab_pin.sym} 8820 1630 0 0 {name=l2123 lab=nn4}
C {lab_pin.sym} 8820 1600 0 0 {name=l2124 lab=vss}
T {bit 4 magnitude switch on xn, matches the xp switch} 8780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 9200 1600 0 0 {name=N63 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 9220 1570 0 0 {name=l2125 lab=np4}
C {lab_pin.sym} 9180 1600 0 0 {name=l2126 lab=sgnb}
C {lab_pin.sym} 9220 1630 0 0 {name=l2127 lab=dm4}
C {lab_pin.sym} 9220 1600 0 0 {name=l2128 lab=vss}
T {bit 4 sign switch, sized as the magnitude switch} 9180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 9600 1600 0 0 {name=N64 model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 9620 1570 0 0 {name=l2129 lab=nn4}
C {lab_pin.sym} 9580 1600 0 0 {name=l2130 lab=thr[7]}
C {lab_pin.sym} 9620 1630 0 0 {name=l2131 lab=dm4}
C {lab_pin.sym} 9620 1600 0 0 {name=l2132 lab=vss}
T {bit 4 sign switch, sized as the magnitude switch} 9580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 10000 1600 0 0 {name=N65 model=nmos_slvt l=20n nfin=128 nf=1}
C {lab_pin.sym} 10020 1570 0 0 {name=l2133 lab=dm5}
C {lab_pin.sym} 9980 1600 0 0 {name=l2134 lab=ibias}
C {lab_pin.sym} 10020 1630 0 0 {name=l2135 lab=ds5}
C {lab_pin.sym} 10020 1600 0 0 {name=l2136 lab=vss}
T {bit 5 mirror, 4 fins a unit with degeneration for matching, 128 fins} 9980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 10400 1600 0 0 {name=N66 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 10420 1570 0 0 {name=l2137 lab=xp}
C {lab_pin.sym} 10380 1600 0 0 {name=l2138 lab=thr[5]}
C {lab_pin.sym} 10420 1630 0 0 {name=l2139 lab=np5}
C {lab_pin.sym} 10420 1600 0 0 {name=l2140 lab=vss}
T {bit 5 magnitude switch on xp, fins follow the bit current} 10380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 10800 1600 0 0 {name=N67 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 10820 1570 0 0 {name=l2141 lab=xn}
C {lab_pin.sym} 10780 1600 0 0 {name=l2142 lab=thr[5]}
C {lab_pin.sym} 10820 1630 0 0 {name=l2143 lab=nn5}
C {lab_pin.sym} 10820 1600 0 0 {name=l2144 lab=vss}
T {bit 5 magnitude switch on xn, matches the xp switch} 10780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 11200 1600 0 0 {name=N68 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 11220 1570 0 0 {name=l2145 lab=np5}
C {lab_pin.sym} 11180 1600 0 0 {name=l2146 lab=sgnb}
C {lab_pin.sym} 11220 1630 0 0 {name=l2147 lab=dm5}
C {lab_pin.sym} 11220 1600 0 0 {name=l2148 lab=vss}
T {bit 5 sign switch, sized as the magnitude switch} 11180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 11600 1600 0 0 {name=N69 model=nmos_lvt l=20n nfin=8 nf=1}
C {lab_pin.sym} 11620 1570 0 0 {name=l2149 lab=nn5}
C {lab_pin.sym} 11580 1600 0 0 {name=l2150 lab=thr[7]}
C {lab_pin.sym} 11620 1630 0 0 {name=l2151 lab=dm5}
C {lab_pin.sym} 11620 1600 0 0 {name=l2152 lab=vss}
T {bit 5 sign switch, sized as the magnitude switch} 11580 1660 0 0 0.15 0.15 {}
C {nfet.sym} 12000 1600 0 0 {name=N70 model=nmos_slvt l=20n nfin=256 nf=1}
C {lab_pin.sym} 12020 1570 0 0 {name=l2153 lab=dm6}
C {lab_pin.sym} 11980 1600 0 0 {name=l2154 lab=ibias}
C {lab_pin.sym} 12020 1630 0 0 {name=l2155 lab=ds6}
C {lab_pin.sym} 12020 1600 0 0 {name=l2156 lab=vss}
T {bit 6 mirror, 4 fins a unit with degeneration for matching, 256 fins} 11980 1660 0 0 0.15 0.15 {}
C {nfet.sym} 12400 1600 0 0 {name=N71 model=nmos_lvt l=20n nfin=16 nf=1}
C {lab_pin.sym} 12420 1570 0 0 {name=l2157 lab=xp}
C {lab_pin.sym} 12380 1600 0 0 {name=l2158 lab=thr[6]}
C {lab_pin.sym} 12420 1630 0 0 {name=l2159 lab=np6}
C {lab_pin.sym} 12420 1600 0 0 {name=l2160 lab=vss}
T {bit 6 magnitude switch on xp, fins follow the bit current} 12380 1660 0 0 0.15 0.15 {}
C {nfet.sym} 12800 1600 0 0 {name=N72 model=nmos_lvt l=20n nfin=16 nf=1}
C {lab_pin.sym} 12820 1570 0 0 {name=l2161 lab=xn}
C {lab_pin.sym} 12780 1600 0 0 {name=l2162 lab=thr[6]}
C {lab_pin.sym} 12820 1630 0 0 {name=l2163 lab=nn6}
C {lab_pin.sym} 12820 1600 0 0 {name=l2164 lab=vss}
T {bit 6 magnitude switch on xn, matches the xp switch} 12780 1660 0 0 0.15 0.15 {}
C {nfet.sym} 13200 1600 0 0 {name=N73 model=nmos_lvt l=20n nfin=16 nf=1}
C {lab_pin.sym} 13220 1570 0 0 {name=l2165 lab=np6}
C {lab_pin.sym} 13180 1600 0 0 {name=l2166 lab=sgnb}
C {lab_pin.sym} 13220 1630 0 0 {name=l2167 lab=dm6}
C {lab_pin.sym} 13220 1600 0 0 {name=l2168 lab=vss}
T {bit 6 sign switch, sized as the magnitude switch} 13180 1660 0 0 0.15 0.15 {}
C {nfet.sym} 13600 1600 0 0 {name=N74 model=nmos_lvt l=20n nfin=16 nf=1}
C {lab_pin.sym} 13620 1570 0 0 {name=l2169 lab=nn6}
C {lab_pin.sym} 13580 1600 0 0 {name=l2170 lab=thr[7]}
C {lab_pin.sym} 13620 1630 0 0 {name=l2171 lab=dm6}
C {lab_pin.sym} 13620 1600 0 0 {name=l2172 lab=vss}
T {bit 6 sign switch, sized as the magnitude switch} 13580 1660 0 0 0.15 0.15 {}
C {cap.sym} 0 2800 0 0 {name=C1 value=2p}
C {lab_pin.sym} 0 2770 0 0 {name=l2173 lab=ibias}
C {lab_pin.sym} 0 2830 0 0 {name=l2174 lab=vss}
T {2 pF on the DAC reference: with 200 fF or 1 pF a full-scale decision moved with the one before by up to 1.1 mV} -20 2860 0 0 0.15 0.15 {}
C {res.sym} 400 2800 0 0 {name=R1 value=9.6k}
C {lab_pin.sym} 400 2770 0 0 {name=l2175 lab=sr}
C {lab_pin.sym} 400 2830 0 0 {name=l2176 lab=vss}
T {reference degeneration, 9.6k x 100 fins equals 240k x 4 fins} 380 2860 0 0 0.15 0.15 {}
C {res.sym} 800 2800 0 0 {name=R2 value=240k}
C {lab_pin.sym} 800 2770 0 0 {name=l2177 lab=ds0}
C {lab_pin.sym} 800 2830 0 0 {name=l2178 lab=dg}
T {bit 0 degeneration, 0.1 V at the bit current cuts the mirror's mismatch about fourfold} 780 2860 0 0 0.15 0.15 {}
C {res.sym} 1200 2800 0 0 {name=R3 value=120k}
C {lab_pin.sym} 1200 2770 0 0 {name=l2179 lab=ds1}
C {lab_pin.sym} 1200 2830 0 0 {name=l2180 lab=dg}
T {bit 1 degeneration, 240k / 2} 1180 2860 0 0 0.15 0.15 {}
C {res.sym} 1600 2800 0 0 {name=R4 value=60k}
C {lab_pin.sym} 1600 2770 0 0 {name=l2181 lab=ds2}
C {lab_pin.sym} 1600 2830 0 0 {name=l2182 lab=dg}
T {bit 2 degeneration, 240k / 4} 1580 2860 0 0 0.15 0.15 {}
C {res.sym} 2000 2800 0 0 {name=R5 value=30k}
C {lab_pin.sym} 2000 2770 0 0 {name=l2183 lab=ds3}
C {lab_pin.sym} 2000 2830 0 0 {name=l2184 lab=dg}
T {bit 3 degeneration, 240k / 8} 1980 2860 0 0 0.15 0.15 {}
C {res.sym} 2400 2800 0 0 {name=R6 value=15k}
C {lab_pin.sym} 2400 2770 0 0 {name=l2185 lab=ds4}
C {lab_pin.sym} 2400 2830 0 0 {name=l2186 lab=dg}
T {bit 4 degeneration, 240k / 16} 2380 2860 0 0 0.15 0.15 {}
C {res.sym} 2800 2800 0 0 {name=R7 value=7.5k}
C {lab_pin.sym} 2800 2770 0 0 {name=l2187 lab=ds5}
C {lab_pin.sym} 2800 2830 0 0 {name=l2188 lab=dg}
T {bit 5 degeneration, 240k / 32} 2780 2860 0 0 0.15 0.15 {}
C {res.sym} 3200 2800 0 0 {name=R8 value=3.75k}
C {lab_pin.sym} 3200 2770 0 0 {name=l2189 lab=ds6}
C {lab_pin.sym} 3200 2830 0 0 {name=l2190 lab=dg}
T {bit 6 degeneration, 240k / 64} 3180 2860 0 0 0.15 0.15 {}
C {res.sym} 3600 2800 0 0 {name=R9 value=240k}
C {lab_pin.sym} 3600 2770 0 0 {name=l2191 lab=skp}
C {lab_pin.sym} 3600 2830 0 0 {name=l2192 lab=vss}
T {keeper degeneration, as bit 0} 3580 2860 0 0 0.15 0.15 {}
C {res.sym} 4000 2800 0 0 {name=R10 value=240k}
C {lab_pin.sym} 4000 2770 0 0 {name=l2193 lab=skn}
C {lab_pin.sym} 4000 2830 0 0 {name=l2194 lab=vss}
T {keeper degeneration, as bit 0} 3980 2860 0 0 0.15 0.15 {}
C {nfet.sym} 5600 2800 0 0 {name=N76 model=nmos_rvt l=20n nfin=10 nf=1}
C {lab_pin.sym} 5620 2770 0 0 {name=l2195 lab=dg}
C {lab_pin.sym} 5580 2800 0 0 {name=l2203 lab=vc}
C {lab_pin.sym} 5620 2830 0 0 {name=l2196 lab=vss}
C {lab_pin.sym} 5620 2800 0 0 {name=l2204 lab=vss}
T {shared source device, rvt in triode at about 1 kohm, more at ss and less at ff, so it compresses the top codes about as far as the StrongARM expands them at each corner} 5580 2860 0 0 0.15 0.15 {}
C {res.sym} 4400 2800 0 0 {name=R11 value=140k}
C {lab_pin.sym} 4400 2770 0 0 {name=l2197 lab=vdd}
C {lab_pin.sym} 4400 2830 0 0 {name=l2198 lab=vc}
T {cascode gate at 0.72 vdd, 1.4 uA, high enough that the full-scale mirrors keep their drain voltage} 4380 2860 0 0 0.15 0.15 {}
C {res.sym} 4800 2800 0 0 {name=R12 value=360k}
C {lab_pin.sym} 4800 2770 0 0 {name=l2199 lab=vc}
C {lab_pin.sym} 4800 2830 0 0 {name=l2200 lab=vss}
T {cascode gate at 0.72 vdd, 1.4 uA, high enough that the full-scale mirrors keep their drain voltage} 4780 2860 0 0 0.15 0.15 {}
C {cap.sym} 5200 2800 0 0 {name=C2 value=100f}
C {lab_pin.sym} 5200 2770 0 0 {name=l2201 lab=vc}
C {lab_pin.sym} 5200 2830 0 0 {name=l2202 lab=vss}
T {cascode gate decoupling} 5180 2860 0 0 0.15 0.15 {}
