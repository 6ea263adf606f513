* written by python3 -m benchlib.channel --fit
* the channel is the board, not the IP, so its resistors and capacitors are fixed board
* values and take no rscale or cscale

.subckt channel txp txn rxp rxn
cpin_txp txp 0 2e-13
cpin_txn txn 0 2e-13
cpin_rxp rxp 0 2e-13
cpin_rxn rxn 0 2e-13
xboard txp txn rxp rxn channel_board
.ends

.subckt channel_board txp txn rxp rxn
xp txp rxp channel_leg
xn txn rxn channel_leg
.ends

.subckt channel_leg tx rx
xpkg_tx tx p4 channel_package
cac p4 s0 1e-07
x0 s0 s1 channel_line
x1 s1 s2 channel_line
x2 s2 s3 channel_line
x3 s3 s4 channel_line
x4 s4 s5 channel_line
x5 s5 s6 channel_line
x6 s6 s7 channel_line
x7 s7 s8 channel_line
x8 s8 s9 channel_line
x9 s9 s10 channel_line
x10 s10 s11 channel_line
x11 s11 s12 channel_line
x12 s12 s13 channel_line
x13 s13 s14 channel_line
x14 s14 s15 channel_line
x15 s15 s16 channel_line
x16 s16 s17 channel_line
x17 s17 s18 channel_line
x18 s18 s19 channel_line
x19 s19 s20 channel_line
x20 s20 s21 channel_line
x21 s21 s22 channel_line
x22 s22 s23 channel_line
x23 s23 s24 channel_line
x24 s24 s25 channel_line
x25 s25 s26 channel_line
x26 s26 s27 channel_line
x27 s27 s28 channel_line
x28 s28 s29 channel_line
x29 s29 s30 channel_line
x30 s30 s31 channel_line
x31 s31 s32 channel_line
* an ideal line carries the bulk delay, so the ladder stays short
tdelay s32 0 d 0 z0=50 td=1.14e-09 rel=10
xpkg_rx d rx channel_package
.ends

.subckt channel_package a b
l0 a m0 3e-10
r0 m0 n1 0.3
c0 n1 0 1.2e-13
l1 n1 m1 3e-10
r1 m1 n2 0.3
c1 n2 0 1.2e-13
l2 n2 m2 3e-10
r2 m2 n3 0.3
c2 n3 0 1.2e-13
l3 n3 m3 3e-10
r3 m3 b 0.3
c3 b 0 1.2e-13
.ends

* l0 and c0 are trimmed for 50 ohm at 8 GHz with the loss branches in place
.subckt channel_line a b
l0 a k0 2.043e-10
* skin effect
rs0 k0 k1 0.083847
ls0 k0 k1 1.3345e-09
rs1 k1 k2 0.23716
ls1 k1 k2 4.7181e-10
rs2 k2 k3 0.67078
ls2 k2 k3 1.6681e-10
rs3 k3 k4 1.8972
ls3 k3 k4 5.8976e-11
rs4 k4 k5 5.3662
ls4 k4 k5 2.0851e-11
rs5 k5 k6 15.178
ls5 k5 k6 7.372e-12
rdc k6 b 0.04375
c0 b 0 2.6075e-14
* dielectric loss
rd0 b e0 51155
cd0 e0 0 3.1112e-14
rd1 b e1 6394.4
cd1 e1 0 3.1112e-14
rd2 b e2 799.3
cd2 e2 0 3.1112e-14
rd3 b e3 99.913
cd3 e3 0 3.1112e-14
rd4 b e4 12.489
cd4 e4 0 3.1112e-14
.ends
