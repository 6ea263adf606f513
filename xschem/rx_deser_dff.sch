v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=clk}
C {opin.sym} -600 -320 0 0 {name=p3 lab=q}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage, transparent while clk is low} 40 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 100 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2 nf=1}
T {clock gate of the input stage, matches NP1} 40 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 nf=1}
T {input pull-down, 2 fins like the pull-up path} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {pfet.sym} 300 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
T {precharge while clk is low} 340 40 0 0 0.15 0.15 {}
C {nfet.sym} 300 100 0 0 {name=NN2 model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=y}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=vss}
T {evaluates on the rising edge, wide to shorten the output glitch} 340 140 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=NN3 model=nmos_lvt l=20n nfin=3 nf=1}
T {clocked foot, 3 fins like NN2} 340 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=y}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
C {pfet.sym} 600 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=qn}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {output stage, holds while clk is low} 640 40 0 0 0.15 0.15 {}
C {nfet.sym} 600 100 0 0 {name=NN4 model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=z}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {stack sized to overcome the keeper} 640 140 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=NN5 model=nmos_lvt l=20n nfin=3 nf=1}
T {foot of the output stack, 3 fins like NN4} 640 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=z}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {pfet.sym} 900 0 0 0 {name=NP6 model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=q}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=qn}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
T {static output, the inner node is dynamic} 940 40 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1 nf=1}
T {output inverter pull-down, 1 fin for the one load} 940 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=q}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=qn}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=NP7 model=pmos_rvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=qn}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vdd}
T {weak keeper, gives qn a defined level while the output stage holds and at the operating point} 1240 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=NN7 model=nmos_rvt l=20n nfin=1 nf=1}
T {weak rvt keeper pull-down, 1 fin so the stack wins} 1240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=qn}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
