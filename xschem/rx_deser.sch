v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=hi[3:0]}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=lo[3:0]}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=err[3:0]}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=ck_aon}
C {opin.sym} -600 -200 0 0 {name=p6 lab=hi_w[15:0]}
C {opin.sym} -600 -160 0 0 {name=p7 lab=lo_w[15:0]}
C {opin.sym} -600 -120 0 0 {name=p8 lab=err_w[15:0]}
C {opin.sym} -600 -80 0 0 {name=p9 lab=clk_1g}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
C {pfet.sym} 0 -600 0 0 {name=NPck model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=ckn}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ck_aon}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {small input inverter, light load on ck_aon} 40 -560 0 0 0.15 0.15 {}
C {nfet.sym} 0 -500 0 0 {name=NNck model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 -530 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=ck_aon}
C {lab_pin.sym} 20 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l8 lab=vss}
C {pfet.sym} 300 -600 0 0 {name=NPck_hi model=pmos_lvt l=20n nfin=4 nf=2}
C {lab_pin.sym} 320 -630 0 0 {name=l9 lab=ck_hi}
C {lab_pin.sym} 280 -600 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 320 -570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -600 0 0 {name=l12 lab=vdd}
T {drives the hi flip-flops} 340 -560 0 0 0.15 0.15 {}
C {nfet.sym} 300 -500 0 0 {name=NNck_hi model=nmos_lvt l=20n nfin=3 nf=2}
C {lab_pin.sym} 320 -530 0 0 {name=l13 lab=ck_hi}
C {lab_pin.sym} 280 -500 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 320 -470 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -500 0 0 {name=l16 lab=vss}
C {pfet.sym} 600 -600 0 0 {name=NPck_lo model=pmos_lvt l=20n nfin=4 nf=2}
C {lab_pin.sym} 620 -630 0 0 {name=l17 lab=ck_lo}
C {lab_pin.sym} 580 -600 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 620 -570 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -600 0 0 {name=l20 lab=vdd}
T {drives the lo flip-flops} 640 -560 0 0 0.15 0.15 {}
C {nfet.sym} 600 -500 0 0 {name=NNck_lo model=nmos_lvt l=20n nfin=3 nf=2}
C {lab_pin.sym} 620 -530 0 0 {name=l21 lab=ck_lo}
C {lab_pin.sym} 580 -500 0 0 {name=l22 lab=ckn}
C {lab_pin.sym} 620 -470 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -500 0 0 {name=l24 lab=vss}
C {pfet.sym} 900 -600 0 0 {name=NPck_err model=pmos_lvt l=20n nfin=4 nf=2}
C {lab_pin.sym} 920 -630 0 0 {name=l25 lab=ck_err}
C {lab_pin.sym} 880 -600 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 920 -570 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -600 0 0 {name=l28 lab=vdd}
T {drives the err flip-flops} 940 -560 0 0 0.15 0.15 {}
C {nfet.sym} 900 -500 0 0 {name=NNck_err model=nmos_lvt l=20n nfin=3 nf=2}
C {lab_pin.sym} 920 -530 0 0 {name=l29 lab=ck_err}
C {lab_pin.sym} 880 -500 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 920 -470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 -500 0 0 {name=l32 lab=vss}
C {rx_deser_dff.sym} 0 -300 0 0 {name=Xdiv_a}
C {lab_pin.sym} -40 -300 0 0 {name=l33 lab=div_bt}
C {lab_pin.sym} -40 -280 0 0 {name=l34 lab=ckn}
C {lab_pin.sym} 40 -300 0 0 {name=l35 lab=div_a}
C {lab_pin.sym} 0 -340 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 0 -240 0 0 {name=l37 lab=vss}
C {rx_deser_dff.sym} 200 -300 0 0 {name=Xdiv_b}
C {lab_pin.sym} 160 -300 0 0 {name=l38 lab=div_a}
C {lab_pin.sym} 160 -280 0 0 {name=l39 lab=ckn}
C {lab_pin.sym} 240 -300 0 0 {name=l40 lab=div_b}
C {lab_pin.sym} 200 -340 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 200 -240 0 0 {name=l42 lab=vss}
T {two-flop Johnson counter on the falling ck_aon edge, its four states form one loop, so it starts without reset} 0 -380 0 0 0.15 0.15 {}
T {clocked from ckn, one inverter early, so that clk_1g falls near the middle of the history's stable window} 0 -360 0 0 0.15 0.15 {}
C {pfet.sym} 400 -320 0 0 {name=NPdiv model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 -350 0 0 {name=l43 lab=div_bt}
C {lab_pin.sym} 380 -320 0 0 {name=l44 lab=div_b}
C {lab_pin.sym} 420 -290 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 420 -320 0 0 {name=l46 lab=vdd}
T {the one inversion of the loop, first stage of the clk_1g buffer} 440 -280 0 0 0.15 0.15 {}
C {nfet.sym} 400 -220 0 0 {name=NNdiv model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 -250 0 0 {name=l47 lab=div_bt}
C {lab_pin.sym} 380 -220 0 0 {name=l48 lab=div_b}
C {lab_pin.sym} 420 -190 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 -220 0 0 {name=l50 lab=vss}
C {pfet.sym} 600 -320 0 0 {name=NPc1 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 620 -350 0 0 {name=l51 lab=c1}
C {lab_pin.sym} 580 -320 0 0 {name=l52 lab=div_bt}
C {lab_pin.sym} 620 -290 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 620 -320 0 0 {name=l54 lab=vdd}
T {clk_1g buffer, tapered by about 3} 640 -280 0 0 0.15 0.15 {}
C {nfet.sym} 600 -220 0 0 {name=NNc1 model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 620 -250 0 0 {name=l55 lab=c1}
C {lab_pin.sym} 580 -220 0 0 {name=l56 lab=div_bt}
C {lab_pin.sym} 620 -190 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 620 -220 0 0 {name=l58 lab=vss}
C {pfet.sym} 800 -320 0 0 {name=NPc2 model=pmos_lvt l=20n nfin=6 nf=2}
C {lab_pin.sym} 820 -350 0 0 {name=l59 lab=c2}
C {lab_pin.sym} 780 -320 0 0 {name=l60 lab=c1}
C {lab_pin.sym} 820 -290 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 820 -320 0 0 {name=l62 lab=vdd}
C {nfet.sym} 800 -220 0 0 {name=NNc2 model=nmos_lvt l=20n nfin=5 nf=2}
C {lab_pin.sym} 820 -250 0 0 {name=l63 lab=c2}
C {lab_pin.sym} 780 -220 0 0 {name=l64 lab=c1}
C {lab_pin.sym} 820 -190 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 820 -220 0 0 {name=l66 lab=vss}
C {pfet.sym} 1000 -320 0 0 {name=NPc3 model=pmos_lvt l=20n nfin=8 nf=5}
C {lab_pin.sym} 1020 -350 0 0 {name=l67 lab=clk_1g}
C {lab_pin.sym} 980 -320 0 0 {name=l68 lab=c2}
C {lab_pin.sym} 1020 -290 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 -320 0 0 {name=l70 lab=vdd}
T {drives 48 word flip-flops and the logic} 1040 -280 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -220 0 0 {name=NNc3 model=nmos_lvt l=20n nfin=6 nf=5}
C {lab_pin.sym} 1020 -250 0 0 {name=l71 lab=clk_1g}
C {lab_pin.sym} 980 -220 0 0 {name=l72 lab=c2}
C {lab_pin.sym} 1020 -190 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1020 -220 0 0 {name=l74 lab=vss}
C {rx_deser_dff.sym} 0 200 0 0 {name=Xhi_rt[2:1]}
C {lab_pin.sym} -40 200 0 0 {name=l75 lab=hi[2:1]}
C {lab_pin.sym} -40 220 0 0 {name=l76 lab=ck_hi}
C {lab_pin.sym} 40 200 0 0 {name=l77 lab=hi_r[2:1]}
C {lab_pin.sym} 0 160 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l79 lab=vss}
T {phases 1 and 2 on the next rising edge, 2 to 3 UI after sampling} -60 140 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 0 400 0 0 {name=Xhi_rt3}
C {lab_pin.sym} -40 400 0 0 {name=l80 lab=hi[3]}
C {lab_pin.sym} -40 420 0 0 {name=l81 lab=ck_hi}
C {lab_pin.sym} 40 400 0 0 {name=l82 lab=hi_r[3]}
C {lab_pin.sym} 0 360 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 0 460 0 0 {name=l84 lab=vss}
T {phase 3 on the falling edge, 3 UI after sampling, then into the history} -60 480 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 0 600 0 0 {name=Xhi_rt0f}
C {lab_pin.sym} -40 600 0 0 {name=l225 lab=hi[0]}
C {lab_pin.sym} -40 620 0 0 {name=l226 lab=ck_hi}
C {lab_pin.sym} 40 600 0 0 {name=l227 lab=hi_f0}
C {lab_pin.sym} 0 560 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 0 660 0 0 {name=l229 lab=vss}
C {rx_deser_dff.sym} 200 600 0 0 {name=Xhi_rt0}
C {lab_pin.sym} 160 600 0 0 {name=l230 lab=hi_f0}
C {lab_pin.sym} 160 620 0 0 {name=l231 lab=ck_hi}
C {lab_pin.sym} 240 600 0 0 {name=l232 lab=hi_r[0]}
C {lab_pin.sym} 200 560 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 200 660 0 0 {name=l234 lab=vss}
T {phase 0 on the falling edge, 2 UI after sampling, then on the rising edge} -60 680 0 0 0.15 0.15 {}
T {its decision changes about when ck_hi rises, so the rising edge alone races it} -60 700 0 0 0.15 0.15 {}
C {rx_deser_dff.sym} 200 200 0 0 {name=Xhi_h1[3:0]}
C {lab_pin.sym} 160 200 0 0 {name=l85 lab=hi_r[3:0]}
C {lab_pin.sym} 160 220 0 0 {name=l86 lab=ck_hi}
C {lab_pin.sym} 240 200 0 0 {name=l87 lab=hi_h1[3:0]}
C {lab_pin.sym} 200 160 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 200 260 0 0 {name=l89 lab=vss}
C {rx_deser_dff.sym} 400 200 0 0 {name=Xhi_h2[3:0]}
C {lab_pin.sym} 360 200 0 0 {name=l90 lab=hi_h1[3:0]}
C {lab_pin.sym} 360 220 0 0 {name=l91 lab=ck_hi}
C {lab_pin.sym} 440 200 0 0 {name=l92 lab=hi_h2[3:0]}
C {lab_pin.sym} 400 160 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l94 lab=vss}
C {rx_deser_dff.sym} 600 200 0 0 {name=Xhi_h3[3:0]}
C {lab_pin.sym} 560 200 0 0 {name=l95 lab=hi_h2[3:0]}
C {lab_pin.sym} 560 220 0 0 {name=l96 lab=ck_hi}
C {lab_pin.sym} 640 200 0 0 {name=l97 lab=hi_h3[3:0]}
C {lab_pin.sym} 600 160 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 600 260 0 0 {name=l99 lab=vss}
C {rx_deser_dff.sym} 800 200 0 0 {name=Xhi_h4[3:0]}
C {lab_pin.sym} 760 200 0 0 {name=l100 lab=hi_h3[3:0]}
C {lab_pin.sym} 760 220 0 0 {name=l101 lab=ck_hi}
C {lab_pin.sym} 840 200 0 0 {name=l102 lab=hi_h4[3:0]}
C {lab_pin.sym} 800 160 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 800 260 0 0 {name=l104 lab=vss}
T {four cycles of history on the rising edge} 200 140 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 1400 200 0 0 {name=Xhi_w3[3:0]}
C {lab_pin.sym} 1360 200 0 0 {name=l105 lab=hi_h1[3:0]}
C {lab_pin.sym} 1360 220 0 0 {name=l106 lab=clk_1g}
C {lab_pin.sym} 1440 200 0 0 {name=l107 lab=hi_w[15:12]}
C {lab_pin.sym} 1400 160 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1400 260 0 0 {name=l109 lab=vss}
C {rx_deser_dffn.sym} 1600 200 0 0 {name=Xhi_w2[3:0]}
C {lab_pin.sym} 1560 200 0 0 {name=l110 lab=hi_h2[3:0]}
C {lab_pin.sym} 1560 220 0 0 {name=l111 lab=clk_1g}
C {lab_pin.sym} 1640 200 0 0 {name=l112 lab=hi_w[11:8]}
C {lab_pin.sym} 1600 160 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1600 260 0 0 {name=l114 lab=vss}
C {rx_deser_dffn.sym} 1800 200 0 0 {name=Xhi_w1[3:0]}
C {lab_pin.sym} 1760 200 0 0 {name=l115 lab=hi_h3[3:0]}
C {lab_pin.sym} 1760 220 0 0 {name=l116 lab=clk_1g}
C {lab_pin.sym} 1840 200 0 0 {name=l117 lab=hi_w[7:4]}
C {lab_pin.sym} 1800 160 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1800 260 0 0 {name=l119 lab=vss}
C {rx_deser_dffn.sym} 2000 200 0 0 {name=Xhi_w0[3:0]}
C {lab_pin.sym} 1960 200 0 0 {name=l120 lab=hi_h4[3:0]}
C {lab_pin.sym} 1960 220 0 0 {name=l121 lab=clk_1g}
C {lab_pin.sym} 2040 200 0 0 {name=l122 lab=hi_w[3:0]}
C {lab_pin.sym} 2000 160 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2000 260 0 0 {name=l124 lab=vss}
T {word register on the falling clk_1g edge, mid-way between two rising ck_aon edges} 1300 140 0 0 0.15 0.15 {}
T {bit 4k + p is phase p of cycle k, bit 0 is the oldest} 1300 160 0 0 0.15 0.15 {}
C {rx_deser_dff.sym} 0 900 0 0 {name=Xlo_rt[2:1]}
C {lab_pin.sym} -40 900 0 0 {name=l125 lab=lo[2:1]}
C {lab_pin.sym} -40 920 0 0 {name=l126 lab=ck_lo}
C {lab_pin.sym} 40 900 0 0 {name=l127 lab=lo_r[2:1]}
C {lab_pin.sym} 0 860 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 0 960 0 0 {name=l129 lab=vss}
T {phases 1 and 2 on the next rising edge, 2 to 3 UI after sampling} -60 840 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 0 1100 0 0 {name=Xlo_rt3}
C {lab_pin.sym} -40 1100 0 0 {name=l130 lab=lo[3]}
C {lab_pin.sym} -40 1120 0 0 {name=l131 lab=ck_lo}
C {lab_pin.sym} 40 1100 0 0 {name=l132 lab=lo_r[3]}
C {lab_pin.sym} 0 1060 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 0 1160 0 0 {name=l134 lab=vss}
T {phase 3 on the falling edge, 3 UI after sampling, then into the history} -60 1180 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 0 1300 0 0 {name=Xlo_rt0f}
C {lab_pin.sym} -40 1300 0 0 {name=l235 lab=lo[0]}
C {lab_pin.sym} -40 1320 0 0 {name=l236 lab=ck_lo}
C {lab_pin.sym} 40 1300 0 0 {name=l237 lab=lo_f0}
C {lab_pin.sym} 0 1260 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 0 1360 0 0 {name=l239 lab=vss}
C {rx_deser_dff.sym} 200 1300 0 0 {name=Xlo_rt0}
C {lab_pin.sym} 160 1300 0 0 {name=l240 lab=lo_f0}
C {lab_pin.sym} 160 1320 0 0 {name=l241 lab=ck_lo}
C {lab_pin.sym} 240 1300 0 0 {name=l242 lab=lo_r[0]}
C {lab_pin.sym} 200 1260 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 200 1360 0 0 {name=l244 lab=vss}
T {phase 0 on the falling edge, 2 UI after sampling, then on the rising edge} -60 1380 0 0 0.15 0.15 {}
T {its decision changes about when ck_lo rises, so the rising edge alone races it} -60 1400 0 0 0.15 0.15 {}
C {rx_deser_dff.sym} 200 900 0 0 {name=Xlo_h1[3:0]}
C {lab_pin.sym} 160 900 0 0 {name=l135 lab=lo_r[3:0]}
C {lab_pin.sym} 160 920 0 0 {name=l136 lab=ck_lo}
C {lab_pin.sym} 240 900 0 0 {name=l137 lab=lo_h1[3:0]}
C {lab_pin.sym} 200 860 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 200 960 0 0 {name=l139 lab=vss}
C {rx_deser_dff.sym} 400 900 0 0 {name=Xlo_h2[3:0]}
C {lab_pin.sym} 360 900 0 0 {name=l140 lab=lo_h1[3:0]}
C {lab_pin.sym} 360 920 0 0 {name=l141 lab=ck_lo}
C {lab_pin.sym} 440 900 0 0 {name=l142 lab=lo_h2[3:0]}
C {lab_pin.sym} 400 860 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 400 960 0 0 {name=l144 lab=vss}
C {rx_deser_dff.sym} 600 900 0 0 {name=Xlo_h3[3:0]}
C {lab_pin.sym} 560 900 0 0 {name=l145 lab=lo_h2[3:0]}
C {lab_pin.sym} 560 920 0 0 {name=l146 lab=ck_lo}
C {lab_pin.sym} 640 900 0 0 {name=l147 lab=lo_h3[3:0]}
C {lab_pin.sym} 600 860 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 600 960 0 0 {name=l149 lab=vss}
C {rx_deser_dff.sym} 800 900 0 0 {name=Xlo_h4[3:0]}
C {lab_pin.sym} 760 900 0 0 {name=l150 lab=lo_h3[3:0]}
C {lab_pin.sym} 760 920 0 0 {name=l151 lab=ck_lo}
C {lab_pin.sym} 840 900 0 0 {name=l152 lab=lo_h4[3:0]}
C {lab_pin.sym} 800 860 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 800 960 0 0 {name=l154 lab=vss}
T {four cycles of history on the rising edge} 200 840 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 1400 900 0 0 {name=Xlo_w3[3:0]}
C {lab_pin.sym} 1360 900 0 0 {name=l155 lab=lo_h1[3:0]}
C {lab_pin.sym} 1360 920 0 0 {name=l156 lab=clk_1g}
C {lab_pin.sym} 1440 900 0 0 {name=l157 lab=lo_w[15:12]}
C {lab_pin.sym} 1400 860 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1400 960 0 0 {name=l159 lab=vss}
C {rx_deser_dffn.sym} 1600 900 0 0 {name=Xlo_w2[3:0]}
C {lab_pin.sym} 1560 900 0 0 {name=l160 lab=lo_h2[3:0]}
C {lab_pin.sym} 1560 920 0 0 {name=l161 lab=clk_1g}
C {lab_pin.sym} 1640 900 0 0 {name=l162 lab=lo_w[11:8]}
C {lab_pin.sym} 1600 860 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1600 960 0 0 {name=l164 lab=vss}
C {rx_deser_dffn.sym} 1800 900 0 0 {name=Xlo_w1[3:0]}
C {lab_pin.sym} 1760 900 0 0 {name=l165 lab=lo_h3[3:0]}
C {lab_pin.sym} 1760 920 0 0 {name=l166 lab=clk_1g}
C {lab_pin.sym} 1840 900 0 0 {name=l167 lab=lo_w[7:4]}
C {lab_pin.sym} 1800 860 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 1800 960 0 0 {name=l169 lab=vss}
C {rx_deser_dffn.sym} 2000 900 0 0 {name=Xlo_w0[3:0]}
C {lab_pin.sym} 1960 900 0 0 {name=l170 lab=lo_h4[3:0]}
C {lab_pin.sym} 1960 920 0 0 {name=l171 lab=clk_1g}
C {lab_pin.sym} 2040 900 0 0 {name=l172 lab=lo_w[3:0]}
C {lab_pin.sym} 2000 860 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2000 960 0 0 {name=l174 lab=vss}
T {word register on the falling clk_1g edge, mid-way between two rising ck_aon edges} 1300 840 0 0 0.15 0.15 {}
T {bit 4k + p is phase p of cycle k, bit 0 is the oldest} 1300 860 0 0 0.15 0.15 {}
C {rx_deser_dff.sym} 0 1600 0 0 {name=Xerr_rt[2:1]}
C {lab_pin.sym} -40 1600 0 0 {name=l175 lab=err[2:1]}
C {lab_pin.sym} -40 1620 0 0 {name=l176 lab=ck_err}
C {lab_pin.sym} 40 1600 0 0 {name=l177 lab=err_r[2:1]}
C {lab_pin.sym} 0 1560 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 0 1660 0 0 {name=l179 lab=vss}
T {phases 1 and 2 on the next rising edge, 2 to 3 UI after sampling} -60 1540 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 0 1800 0 0 {name=Xerr_rt3}
C {lab_pin.sym} -40 1800 0 0 {name=l180 lab=err[3]}
C {lab_pin.sym} -40 1820 0 0 {name=l181 lab=ck_err}
C {lab_pin.sym} 40 1800 0 0 {name=l182 lab=err_r[3]}
C {lab_pin.sym} 0 1760 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 0 1860 0 0 {name=l184 lab=vss}
T {phase 3 on the falling edge, 3 UI after sampling, then into the history} -60 1880 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 0 2000 0 0 {name=Xerr_rt0f}
C {lab_pin.sym} -40 2000 0 0 {name=l245 lab=err[0]}
C {lab_pin.sym} -40 2020 0 0 {name=l246 lab=ck_err}
C {lab_pin.sym} 40 2000 0 0 {name=l247 lab=err_f0}
C {lab_pin.sym} 0 1960 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 0 2060 0 0 {name=l249 lab=vss}
C {rx_deser_dff.sym} 200 2000 0 0 {name=Xerr_rt0}
C {lab_pin.sym} 160 2000 0 0 {name=l250 lab=err_f0}
C {lab_pin.sym} 160 2020 0 0 {name=l251 lab=ck_err}
C {lab_pin.sym} 240 2000 0 0 {name=l252 lab=err_r[0]}
C {lab_pin.sym} 200 1960 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 200 2060 0 0 {name=l254 lab=vss}
T {phase 0 on the falling edge, 2 UI after sampling, then on the rising edge} -60 2080 0 0 0.15 0.15 {}
T {its decision changes about when ck_err rises, so the rising edge alone races it} -60 2100 0 0 0.15 0.15 {}
C {rx_deser_dff.sym} 200 1600 0 0 {name=Xerr_h1[3:0]}
C {lab_pin.sym} 160 1600 0 0 {name=l185 lab=err_r[3:0]}
C {lab_pin.sym} 160 1620 0 0 {name=l186 lab=ck_err}
C {lab_pin.sym} 240 1600 0 0 {name=l187 lab=err_h1[3:0]}
C {lab_pin.sym} 200 1560 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 200 1660 0 0 {name=l189 lab=vss}
C {rx_deser_dff.sym} 400 1600 0 0 {name=Xerr_h2[3:0]}
C {lab_pin.sym} 360 1600 0 0 {name=l190 lab=err_h1[3:0]}
C {lab_pin.sym} 360 1620 0 0 {name=l191 lab=ck_err}
C {lab_pin.sym} 440 1600 0 0 {name=l192 lab=err_h2[3:0]}
C {lab_pin.sym} 400 1560 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 400 1660 0 0 {name=l194 lab=vss}
C {rx_deser_dff.sym} 600 1600 0 0 {name=Xerr_h3[3:0]}
C {lab_pin.sym} 560 1600 0 0 {name=l195 lab=err_h2[3:0]}
C {lab_pin.sym} 560 1620 0 0 {name=l196 lab=ck_err}
C {lab_pin.sym} 640 1600 0 0 {name=l197 lab=err_h3[3:0]}
C {lab_pin.sym} 600 1560 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 600 1660 0 0 {name=l199 lab=vss}
C {rx_deser_dff.sym} 800 1600 0 0 {name=Xerr_h4[3:0]}
C {lab_pin.sym} 760 1600 0 0 {name=l200 lab=err_h3[3:0]}
C {lab_pin.sym} 760 1620 0 0 {name=l201 lab=ck_err}
C {lab_pin.sym} 840 1600 0 0 {name=l202 lab=err_h4[3:0]}
C {lab_pin.sym} 800 1560 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 800 1660 0 0 {name=l204 lab=vss}
T {four cycles of history on the rising edge} 200 1540 0 0 0.15 0.15 {}
C {rx_deser_dffn.sym} 1400 1600 0 0 {name=Xerr_w3[3:0]}
C {lab_pin.sym} 1360 1600 0 0 {name=l205 lab=err_h1[3:0]}
C {lab_pin.sym} 1360 1620 0 0 {name=l206 lab=clk_1g}
C {lab_pin.sym} 1440 1600 0 0 {name=l207 lab=err_w[15:12]}
C {lab_pin.sym} 1400 1560 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1400 1660 0 0 {name=l209 lab=vss}
C {rx_deser_dffn.sym} 1600 1600 0 0 {name=Xerr_w2[3:0]}
C {lab_pin.sym} 1560 1600 0 0 {name=l210 lab=err_h2[3:0]}
C {lab_pin.sym} 1560 1620 0 0 {name=l211 lab=clk_1g}
C {lab_pin.sym} 1640 1600 0 0 {name=l212 lab=err_w[11:8]}
C {lab_pin.sym} 1600 1560 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1600 1660 0 0 {name=l214 lab=vss}
C {rx_deser_dffn.sym} 1800 1600 0 0 {name=Xerr_w1[3:0]}
C {lab_pin.sym} 1760 1600 0 0 {name=l215 lab=err_h3[3:0]}
C {lab_pin.sym} 1760 1620 0 0 {name=l216 lab=clk_1g}
C {lab_pin.sym} 1840 1600 0 0 {name=l217 lab=err_w[7:4]}
C {lab_pin.sym} 1800 1560 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1800 1660 0 0 {name=l219 lab=vss}
C {rx_deser_dffn.sym} 2000 1600 0 0 {name=Xerr_w0[3:0]}
C {lab_pin.sym} 1960 1600 0 0 {name=l220 lab=err_h4[3:0]}
C {lab_pin.sym} 1960 1620 0 0 {name=l221 lab=clk_1g}
C {lab_pin.sym} 2040 1600 0 0 {name=l222 lab=err_w[3:0]}
C {lab_pin.sym} 2000 1560 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2000 1660 0 0 {name=l224 lab=vss}
T {word register on the falling clk_1g edge, mid-way between two rising ck_aon edges} 1300 1540 0 0 0.15 0.15 {}
T {bit 4k + p is phase p of cycle k, bit 0 is the oldest} 1300 1560 0 0 0.15 0.15 {}
