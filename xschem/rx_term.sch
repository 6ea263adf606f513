v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=padp}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=padn}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vcm}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=vss}
C {res.sym} 0 -100 0 0 {name=R1 value=50}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=padp}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=vcm}
T {line match, half of 100 ohm differential} 70 -110 0 0 0.15 0.15 {}
C {res.sym} 0 100 0 0 {name=R2 value=50}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=padn}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=vcm}
T {line match, half of 100 ohm differential} 70 90 0 0 0.15 0.15 {}
C {res.sym} 300 -100 0 0 {name=R3 value=3.5k}
C {lab_pin.sym} 300 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -70 0 0 {name=l6 lab=vcm}
T {divider top, ctle input common mode} 370 -110 0 0 0.15 0.15 {}
C {res.sym} 300 100 0 0 {name=R4 value=21k}
C {lab_pin.sym} 300 70 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 300 130 0 0 {name=l8 lab=vss}
T {divider bottom, 0.6 V at the tap, 29 uA} 370 90 0 0 0.15 0.15 {}
C {cap.sym} 600 0 0 0 {name=C1 value=4p}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {decap, tap pole near 13 MHz} 670 -10 0 0 0.15 0.15 {}
