v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=padp}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=padn}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {res.sym} 0 -100 0 0 {name=R1 value=50}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=padp}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=vcm}
T {line match, half of 100 ohm differential} 20 -120 0 0 0.15 0.15 {}
C {res.sym} 0 100 0 0 {name=R2 value=50}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=padn}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=vcm}
T {line match, half of 100 ohm differential} 20 80 0 0 0.15 0.15 {}
C {res.sym} 300 -100 0 0 {name=R3 value=6k}
C {lab_pin.sym} 300 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -70 0 0 {name=l6 lab=vcm}
T {divider top, sets the CTLE input common mode} 320 -120 0 0 0.15 0.15 {}
C {res.sym} 300 100 0 0 {name=R4 value=10k}
C {lab_pin.sym} 300 70 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 300 130 0 0 {name=l8 lab=vss}
T {divider bottom, 0.625 vdd at the tap, 44 uA} 320 80 0 0 0.15 0.15 {}
C {cap.sym} 600 0 0 0 {name=C1 value=4p}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {decap, tap pole near 7 MHz against 3.75k} 620 -20 0 0 0.15 0.15 {}
