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
C {res.sym} 0 1100 0 0 {name=R4 value=142k}
C {lab_pin.sym} 0 1070 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=l202 lab=gp}
T {top of the replica divider, gp at 0.797 vdd, 110 mV above the slicer common mode} 70 1090 0 0 0.15 0.15 {}
C {res.sym} 300 1100 0 0 {name=R5 value=220k}
C {lab_pin.sym} 300 1070 0 0 {name=l203 lab=gp}
C {lab_pin.sym} 300 1130 0 0 {name=l204 lab=gn}
T {0.314 vdd between the replica gates, 220 mV at tt} 370 1090 0 0 0.15 0.15 {}
C {res.sym} 600 1100 0 0 {name=R6 value=338k}
C {lab_pin.sym} 600 1070 0 0 {name=l205 lab=gn}
C {lab_pin.sym} 600 1130 0 0 {name=l206 lab=vss}
T {gn at 0.483 vdd; the string centres on 0.64 vdd, the CTLE output common mode, 1 uA in all} 670 1090 0 0 0.15 0.15 {}
C {cap.sym} 900 1100 0 0 {name=C2 value=100f}
C {lab_pin.sym} 900 1070 0 0 {name=l207 lab=gp}
C {lab_pin.sym} 900 1130 0 0 {name=l208 lab=vss}
T {filters data and supply ripple off the replica gate} 970 1090 0 0 0.15 0.15 {}
C {cap.sym} 1200 1100 0 0 {name=C3 value=100f}
C {lab_pin.sym} 1200 1070 0 0 {name=l209 lab=gn}
C {lab_pin.sym} 1200 1130 0 0 {name=l210 lab=vss}
T {matches C2} 1270 1090 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1100 0 0 {name=N25 model=nmos_slvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1520 1070 0 1 {name=l211 lab=ra}
C {lab_pin.sym} 1480 1100 0 0 {name=l212 lab=gn}
C {lab_pin.sym} 1520 1130 0 1 {name=l213 lab=ta}
C {lab_pin.sym} 1520 1100 0 1 {name=l214 lab=vss}
T {replica of one slicer input device, a quarter of it, at the common mode less 110 mV} 1570 1090 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1100 0 0 {name=N26 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 1820 1070 0 1 {name=l215 lab=ta}
C {lab_pin.sym} 1780 1100 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1820 1130 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l218 lab=vss}
T {replica of the slicer tail switch while it conducts, a quarter of it} 1870 1090 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1100 0 0 {name=N27 model=nmos_slvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 1070 0 1 {name=l219 lab=rb}
C {lab_pin.sym} 2080 1100 0 0 {name=l220 lab=gp}
C {lab_pin.sym} 2120 1130 0 1 {name=l221 lab=tb}
C {lab_pin.sym} 2120 1100 0 1 {name=l222 lab=vss}
T {replica input device at the common mode plus 110 mV} 2170 1090 0 0 0.15 0.15 {}
C {nfet.sym} 0 1400 0 0 {name=N28 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 1370 0 1 {name=l223 lab=tb}
C {lab_pin.sym} -20 1400 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l226 lab=vss}
T {replica tail switch, matches N26} 70 1390 0 0 0.15 0.15 {}
C {pfet.sym} 300 1400 0 0 {name=N29 model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 320 1370 0 1 {name=l227 lab=ra}
C {lab_pin.sym} 280 1400 0 0 {name=l228 lab=ra}
C {lab_pin.sym} 320 1430 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 320 1400 0 1 {name=l230 lab=vdd}
T {diode for the low replica, about 3 uA a fin} 370 1390 0 0 0.15 0.15 {}
C {pfet.sym} 600 1400 0 0 {name=N30 model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 620 1370 0 1 {name=l231 lab=rb}
C {lab_pin.sym} 580 1400 0 0 {name=l232 lab=ra}
C {lab_pin.sym} 620 1430 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 620 1400 0 1 {name=l234 lab=vdd}
T {copies the low replica current into rb} 670 1390 0 0 0.15 0.15 {}
C {pfet.sym} 900 1400 0 0 {name=N31 model=pmos_lvt l=20n nfin=7 nf=1}
C {lab_pin.sym} 920 1370 0 1 {name=l235 lab=rb}
C {lab_pin.sym} 880 1400 0 0 {name=l236 lab=rb}
C {lab_pin.sym} 920 1430 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 920 1400 0 1 {name=l238 lab=vdd}
T {takes the difference of the replicas, gm times 220 mV, near N29's current density} 970 1390 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1400 0 0 {name=N6 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1220 1370 0 1 {name=l239 lab=dac_ib[0]}
C {lab_pin.sym} 1180 1400 0 0 {name=l240 lab=rb}
C {lab_pin.sym} 1220 1430 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1220 1400 0 1 {name=l242 lab=vdd}
T {dac_ib, 4/7 of the replica difference, a 2.1 mV step at tt} 1270 1390 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1400 0 0 {name=N7 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1520 1370 0 1 {name=l243 lab=dac_ib[1]}
C {lab_pin.sym} 1480 1400 0 0 {name=l244 lab=rb}
C {lab_pin.sym} 1520 1430 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1520 1400 0 1 {name=l246 lab=vdd}
T {matches N6} 1570 1390 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1400 0 0 {name=N8 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1820 1370 0 1 {name=l247 lab=dac_ib[2]}
C {lab_pin.sym} 1780 1400 0 0 {name=l248 lab=rb}
C {lab_pin.sym} 1820 1430 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1820 1400 0 1 {name=l250 lab=vdd}
T {matches N6} 1870 1390 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1400 0 0 {name=N9 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 2120 1370 0 1 {name=l251 lab=dac_ib[3]}
C {lab_pin.sym} 2080 1400 0 0 {name=l252 lab=rb}
C {lab_pin.sym} 2120 1430 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2120 1400 0 1 {name=l254 lab=vdd}
T {matches N6} 2170 1390 0 0 0.15 0.15 {}
C {pfet.sym} 0 1700 0 0 {name=N10 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 20 1670 0 1 {name=l255 lab=dac_ib[4]}
C {lab_pin.sym} -20 1700 0 0 {name=l256 lab=rb}
C {lab_pin.sym} 20 1730 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l258 lab=vdd}
T {matches N6} 70 1690 0 0 0.15 0.15 {}
C {pfet.sym} 300 1700 0 0 {name=N11 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 320 1670 0 1 {name=l259 lab=dac_ib[5]}
C {lab_pin.sym} 280 1700 0 0 {name=l260 lab=rb}
C {lab_pin.sym} 320 1730 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 320 1700 0 1 {name=l262 lab=vdd}
T {matches N6} 370 1690 0 0 0.15 0.15 {}
C {pfet.sym} 600 1700 0 0 {name=N12 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 620 1670 0 1 {name=l263 lab=dac_ib[6]}
C {lab_pin.sym} 580 1700 0 0 {name=l264 lab=rb}
C {lab_pin.sym} 620 1730 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 620 1700 0 1 {name=l266 lab=vdd}
T {matches N6} 670 1690 0 0 0.15 0.15 {}
C {pfet.sym} 900 1700 0 0 {name=N13 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 920 1670 0 1 {name=l267 lab=dac_ib[7]}
C {lab_pin.sym} 880 1700 0 0 {name=l268 lab=rb}
C {lab_pin.sym} 920 1730 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 920 1700 0 1 {name=l270 lab=vdd}
T {matches N6} 970 1690 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1700 0 0 {name=N14 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1220 1670 0 1 {name=l271 lab=dac_ib[8]}
C {lab_pin.sym} 1180 1700 0 0 {name=l272 lab=rb}
C {lab_pin.sym} 1220 1730 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1220 1700 0 1 {name=l274 lab=vdd}
T {matches N6} 1270 1690 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1700 0 0 {name=N15 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1520 1670 0 1 {name=l275 lab=dac_ib[9]}
C {lab_pin.sym} 1480 1700 0 0 {name=l276 lab=rb}
C {lab_pin.sym} 1520 1730 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1520 1700 0 1 {name=l278 lab=vdd}
T {matches N6} 1570 1690 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1700 0 0 {name=N16 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1820 1670 0 1 {name=l279 lab=dac_ib[10]}
C {lab_pin.sym} 1780 1700 0 0 {name=l280 lab=rb}
C {lab_pin.sym} 1820 1730 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1820 1700 0 1 {name=l282 lab=vdd}
T {matches N6} 1870 1690 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1700 0 0 {name=N17 model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 2120 1670 0 1 {name=l283 lab=dac_ib[11]}
C {lab_pin.sym} 2080 1700 0 0 {name=l284 lab=rb}
C {lab_pin.sym} 2120 1730 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2120 1700 0 1 {name=l286 lab=vdd}
T {matches N6} 2170 1690 0 0 0.15 0.15 {}
