rx_deser flip-flop setup, both kinds on one clock, D moving 40 ps to -45 ps before the edge
.include ../build/bench/deser_setup/corner.spice
.option klu
* The flip-flops' dynamic nodes float while the clock rests, and slow devices at -40 C leak too
* little to set them, so 10 Gohm to ground at every node sets them. ff_hot_low also needs the
* keepers held high by the power-up state.
.option rshunt=1e10
.include ../build/bench/deser_setup/cells.spice

Vsup vdd 0 {vdd}

* clock through 50 ohm and 40 um of wire
Vck ck_src 0 pulse(0 {vdd} 992.50p 15p 15p 110.00p 250p)
Rck ck_src ck 50
Cwck ck 0 {8f*wire_scale}

* rising-edge flip-flops, each loaded by a second one
Vdr0 sr0 0 pwl(0 0 1952.50p 0 1967.50p {vdd} 2952.50p {vdd} 2967.50p 0)
Rdr0 sr0 dr0 500
Xr0 dr0 ck qr0 vdd 0 rx_deser_dff
Xnr0 qr0 ck qnr0 vdd 0 rx_deser_dff
Vdr1 sr1 0 pwl(0 0 1957.50p 0 1972.50p {vdd} 2957.50p {vdd} 2972.50p 0)
Rdr1 sr1 dr1 500
Xr1 dr1 ck qr1 vdd 0 rx_deser_dff
Xnr1 qr1 ck qnr1 vdd 0 rx_deser_dff
Vdr2 sr2 0 pwl(0 0 1962.50p 0 1977.50p {vdd} 2962.50p {vdd} 2977.50p 0)
Rdr2 sr2 dr2 500
Xr2 dr2 ck qr2 vdd 0 rx_deser_dff
Xnr2 qr2 ck qnr2 vdd 0 rx_deser_dff
Vdr3 sr3 0 pwl(0 0 1967.50p 0 1982.50p {vdd} 2967.50p {vdd} 2982.50p 0)
Rdr3 sr3 dr3 500
Xr3 dr3 ck qr3 vdd 0 rx_deser_dff
Xnr3 qr3 ck qnr3 vdd 0 rx_deser_dff
Vdr4 sr4 0 pwl(0 0 1972.50p 0 1987.50p {vdd} 2972.50p {vdd} 2987.50p 0)
Rdr4 sr4 dr4 500
Xr4 dr4 ck qr4 vdd 0 rx_deser_dff
Xnr4 qr4 ck qnr4 vdd 0 rx_deser_dff
Vdr5 sr5 0 pwl(0 0 1977.50p 0 1992.50p {vdd} 2977.50p {vdd} 2992.50p 0)
Rdr5 sr5 dr5 500
Xr5 dr5 ck qr5 vdd 0 rx_deser_dff
Xnr5 qr5 ck qnr5 vdd 0 rx_deser_dff
Vdr6 sr6 0 pwl(0 0 1982.50p 0 1997.50p {vdd} 2982.50p {vdd} 2997.50p 0)
Rdr6 sr6 dr6 500
Xr6 dr6 ck qr6 vdd 0 rx_deser_dff
Xnr6 qr6 ck qnr6 vdd 0 rx_deser_dff
Vdr7 sr7 0 pwl(0 0 1987.50p 0 2002.50p {vdd} 2987.50p {vdd} 3002.50p 0)
Rdr7 sr7 dr7 500
Xr7 dr7 ck qr7 vdd 0 rx_deser_dff
Xnr7 qr7 ck qnr7 vdd 0 rx_deser_dff
Vdr8 sr8 0 pwl(0 0 1992.50p 0 2007.50p {vdd} 2992.50p {vdd} 3007.50p 0)
Rdr8 sr8 dr8 500
Xr8 dr8 ck qr8 vdd 0 rx_deser_dff
Xnr8 qr8 ck qnr8 vdd 0 rx_deser_dff
Vdr9 sr9 0 pwl(0 0 1997.50p 0 2012.50p {vdd} 2997.50p {vdd} 3012.50p 0)
Rdr9 sr9 dr9 500
Xr9 dr9 ck qr9 vdd 0 rx_deser_dff
Xnr9 qr9 ck qnr9 vdd 0 rx_deser_dff
Vdr10 sr10 0 pwl(0 0 2002.50p 0 2017.50p {vdd} 3002.50p {vdd} 3017.50p 0)
Rdr10 sr10 dr10 500
Xr10 dr10 ck qr10 vdd 0 rx_deser_dff
Xnr10 qr10 ck qnr10 vdd 0 rx_deser_dff
Vdr11 sr11 0 pwl(0 0 2007.50p 0 2022.50p {vdd} 3007.50p {vdd} 3022.50p 0)
Rdr11 sr11 dr11 500
Xr11 dr11 ck qr11 vdd 0 rx_deser_dff
Xnr11 qr11 ck qnr11 vdd 0 rx_deser_dff
Vdr12 sr12 0 pwl(0 0 2012.50p 0 2027.50p {vdd} 3012.50p {vdd} 3027.50p 0)
Rdr12 sr12 dr12 500
Xr12 dr12 ck qr12 vdd 0 rx_deser_dff
Xnr12 qr12 ck qnr12 vdd 0 rx_deser_dff
Vdr13 sr13 0 pwl(0 0 2017.50p 0 2032.50p {vdd} 3017.50p {vdd} 3032.50p 0)
Rdr13 sr13 dr13 500
Xr13 dr13 ck qr13 vdd 0 rx_deser_dff
Xnr13 qr13 ck qnr13 vdd 0 rx_deser_dff
Vdr14 sr14 0 pwl(0 0 2022.50p 0 2037.50p {vdd} 3022.50p {vdd} 3037.50p 0)
Rdr14 sr14 dr14 500
Xr14 dr14 ck qr14 vdd 0 rx_deser_dff
Xnr14 qr14 ck qnr14 vdd 0 rx_deser_dff
Vdr15 sr15 0 pwl(0 0 2027.50p 0 2042.50p {vdd} 3027.50p {vdd} 3042.50p 0)
Rdr15 sr15 dr15 500
Xr15 dr15 ck qr15 vdd 0 rx_deser_dff
Xnr15 qr15 ck qnr15 vdd 0 rx_deser_dff
Vdr16 sr16 0 pwl(0 0 2032.50p 0 2047.50p {vdd} 3032.50p {vdd} 3047.50p 0)
Rdr16 sr16 dr16 500
Xr16 dr16 ck qr16 vdd 0 rx_deser_dff
Xnr16 qr16 ck qnr16 vdd 0 rx_deser_dff
Vdr17 sr17 0 pwl(0 0 2037.50p 0 2052.50p {vdd} 3037.50p {vdd} 3052.50p 0)
Rdr17 sr17 dr17 500
Xr17 dr17 ck qr17 vdd 0 rx_deser_dff
Xnr17 qr17 ck qnr17 vdd 0 rx_deser_dff

* falling-edge flip-flops, D half a period later
Vdf0 sf0 0 pwl(0 0 2077.50p 0 2092.50p {vdd} 3077.50p {vdd} 3092.50p 0)
Rdf0 sf0 df0 500
Xf0 df0 ck qf0 vdd 0 rx_deser_dffn
Xnf0 qf0 ck qnf0 vdd 0 rx_deser_dff
Vdf1 sf1 0 pwl(0 0 2082.50p 0 2097.50p {vdd} 3082.50p {vdd} 3097.50p 0)
Rdf1 sf1 df1 500
Xf1 df1 ck qf1 vdd 0 rx_deser_dffn
Xnf1 qf1 ck qnf1 vdd 0 rx_deser_dff
Vdf2 sf2 0 pwl(0 0 2087.50p 0 2102.50p {vdd} 3087.50p {vdd} 3102.50p 0)
Rdf2 sf2 df2 500
Xf2 df2 ck qf2 vdd 0 rx_deser_dffn
Xnf2 qf2 ck qnf2 vdd 0 rx_deser_dff
Vdf3 sf3 0 pwl(0 0 2092.50p 0 2107.50p {vdd} 3092.50p {vdd} 3107.50p 0)
Rdf3 sf3 df3 500
Xf3 df3 ck qf3 vdd 0 rx_deser_dffn
Xnf3 qf3 ck qnf3 vdd 0 rx_deser_dff
Vdf4 sf4 0 pwl(0 0 2097.50p 0 2112.50p {vdd} 3097.50p {vdd} 3112.50p 0)
Rdf4 sf4 df4 500
Xf4 df4 ck qf4 vdd 0 rx_deser_dffn
Xnf4 qf4 ck qnf4 vdd 0 rx_deser_dff
Vdf5 sf5 0 pwl(0 0 2102.50p 0 2117.50p {vdd} 3102.50p {vdd} 3117.50p 0)
Rdf5 sf5 df5 500
Xf5 df5 ck qf5 vdd 0 rx_deser_dffn
Xnf5 qf5 ck qnf5 vdd 0 rx_deser_dff
Vdf6 sf6 0 pwl(0 0 2107.50p 0 2122.50p {vdd} 3107.50p {vdd} 3122.50p 0)
Rdf6 sf6 df6 500
Xf6 df6 ck qf6 vdd 0 rx_deser_dffn
Xnf6 qf6 ck qnf6 vdd 0 rx_deser_dff
Vdf7 sf7 0 pwl(0 0 2112.50p 0 2127.50p {vdd} 3112.50p {vdd} 3127.50p 0)
Rdf7 sf7 df7 500
Xf7 df7 ck qf7 vdd 0 rx_deser_dffn
Xnf7 qf7 ck qnf7 vdd 0 rx_deser_dff
Vdf8 sf8 0 pwl(0 0 2117.50p 0 2132.50p {vdd} 3117.50p {vdd} 3132.50p 0)
Rdf8 sf8 df8 500
Xf8 df8 ck qf8 vdd 0 rx_deser_dffn
Xnf8 qf8 ck qnf8 vdd 0 rx_deser_dff
Vdf9 sf9 0 pwl(0 0 2122.50p 0 2137.50p {vdd} 3122.50p {vdd} 3137.50p 0)
Rdf9 sf9 df9 500
Xf9 df9 ck qf9 vdd 0 rx_deser_dffn
Xnf9 qf9 ck qnf9 vdd 0 rx_deser_dff
Vdf10 sf10 0 pwl(0 0 2127.50p 0 2142.50p {vdd} 3127.50p {vdd} 3142.50p 0)
Rdf10 sf10 df10 500
Xf10 df10 ck qf10 vdd 0 rx_deser_dffn
Xnf10 qf10 ck qnf10 vdd 0 rx_deser_dff
Vdf11 sf11 0 pwl(0 0 2132.50p 0 2147.50p {vdd} 3132.50p {vdd} 3147.50p 0)
Rdf11 sf11 df11 500
Xf11 df11 ck qf11 vdd 0 rx_deser_dffn
Xnf11 qf11 ck qnf11 vdd 0 rx_deser_dff
Vdf12 sf12 0 pwl(0 0 2137.50p 0 2152.50p {vdd} 3137.50p {vdd} 3152.50p 0)
Rdf12 sf12 df12 500
Xf12 df12 ck qf12 vdd 0 rx_deser_dffn
Xnf12 qf12 ck qnf12 vdd 0 rx_deser_dff
Vdf13 sf13 0 pwl(0 0 2142.50p 0 2157.50p {vdd} 3142.50p {vdd} 3157.50p 0)
Rdf13 sf13 df13 500
Xf13 df13 ck qf13 vdd 0 rx_deser_dffn
Xnf13 qf13 ck qnf13 vdd 0 rx_deser_dff
Vdf14 sf14 0 pwl(0 0 2147.50p 0 2162.50p {vdd} 3147.50p {vdd} 3162.50p 0)
Rdf14 sf14 df14 500
Xf14 df14 ck qf14 vdd 0 rx_deser_dffn
Xnf14 qf14 ck qnf14 vdd 0 rx_deser_dff
Vdf15 sf15 0 pwl(0 0 2152.50p 0 2167.50p {vdd} 3152.50p {vdd} 3167.50p 0)
Rdf15 sf15 df15 500
Xf15 df15 ck qf15 vdd 0 rx_deser_dffn
Xnf15 qf15 ck qnf15 vdd 0 rx_deser_dff
Vdf16 sf16 0 pwl(0 0 2157.50p 0 2172.50p {vdd} 3157.50p {vdd} 3172.50p 0)
Rdf16 sf16 df16 500
Xf16 df16 ck qf16 vdd 0 rx_deser_dffn
Xnf16 qf16 ck qnf16 vdd 0 rx_deser_dff
Vdf17 sf17 0 pwl(0 0 2162.50p 0 2177.50p {vdd} 3162.50p {vdd} 3177.50p 0)
Rdf17 sf17 df17 500
Xf17 df17 ck qf17 vdd 0 rx_deser_dffn
Xnf17 qf17 ck qnf17 vdd 0 rx_deser_dff

* power-up state, clock low and keepers high
.ic v(ck)=0
.ic v(xr0.qn)={vdd}
.ic v(xr1.qn)={vdd}
.ic v(xr2.qn)={vdd}
.ic v(xr3.qn)={vdd}
.ic v(xr4.qn)={vdd}
.ic v(xr5.qn)={vdd}
.ic v(xr6.qn)={vdd}
.ic v(xr7.qn)={vdd}
.ic v(xr8.qn)={vdd}
.ic v(xr9.qn)={vdd}
.ic v(xr10.qn)={vdd}
.ic v(xr11.qn)={vdd}
.ic v(xr12.qn)={vdd}
.ic v(xr13.qn)={vdd}
.ic v(xr14.qn)={vdd}
.ic v(xr15.qn)={vdd}
.ic v(xr16.qn)={vdd}
.ic v(xr17.qn)={vdd}
.ic v(xf0.qn)={vdd}
.ic v(xf1.qn)={vdd}
.ic v(xf2.qn)={vdd}
.ic v(xf3.qn)={vdd}
.ic v(xf4.qn)={vdd}
.ic v(xf5.qn)={vdd}
.ic v(xf6.qn)={vdd}
.ic v(xf7.qn)={vdd}
.ic v(xf8.qn)={vdd}
.ic v(xf9.qn)={vdd}
.ic v(xf10.qn)={vdd}
.ic v(xf11.qn)={vdd}
.ic v(xf12.qn)={vdd}
.ic v(xf13.qn)={vdd}
.ic v(xf14.qn)={vdd}
.ic v(xf15.qn)={vdd}
.ic v(xf16.qn)={vdd}
.ic v(xf17.qn)={vdd}
.ic v(xnr0.qn)={vdd}
.ic v(xnr1.qn)={vdd}
.ic v(xnr2.qn)={vdd}
.ic v(xnr3.qn)={vdd}
.ic v(xnr4.qn)={vdd}
.ic v(xnr5.qn)={vdd}
.ic v(xnr6.qn)={vdd}
.ic v(xnr7.qn)={vdd}
.ic v(xnr8.qn)={vdd}
.ic v(xnr9.qn)={vdd}
.ic v(xnr10.qn)={vdd}
.ic v(xnr11.qn)={vdd}
.ic v(xnr12.qn)={vdd}
.ic v(xnr13.qn)={vdd}
.ic v(xnr14.qn)={vdd}
.ic v(xnr15.qn)={vdd}
.ic v(xnr16.qn)={vdd}
.ic v(xnr17.qn)={vdd}
.ic v(xnf0.qn)={vdd}
.ic v(xnf1.qn)={vdd}
.ic v(xnf2.qn)={vdd}
.ic v(xnf3.qn)={vdd}
.ic v(xnf4.qn)={vdd}
.ic v(xnf5.qn)={vdd}
.ic v(xnf6.qn)={vdd}
.ic v(xnf7.qn)={vdd}
.ic v(xnf8.qn)={vdd}
.ic v(xnf9.qn)={vdd}
.ic v(xnf10.qn)={vdd}
.ic v(xnf11.qn)={vdd}
.ic v(xnf12.qn)={vdd}
.ic v(xnf13.qn)={vdd}
.ic v(xnf14.qn)={vdd}
.ic v(xnf15.qn)={vdd}
.ic v(xnf16.qn)={vdd}
.ic v(xnf17.qn)={vdd}

.control
save v(ck) v(qr0) v(qr1) v(qr2) v(qr3) v(qr4) v(qr5) v(qr6) v(qr7) v(qr8) v(qr9) v(qr10) v(qr11) v(qr12) v(qr13) v(qr14) v(qr15) v(qr16) v(qr17) v(qf0) v(qf1) v(qf2) v(qf3) v(qf4) v(qf5) v(qf6) v(qf7) v(qf8) v(qf9) v(qf10) v(qf11) v(qf12) v(qf13) v(qf14) v(qf15) v(qf16) v(qf17)
tran 0.5p 3500p 0 1p
linearize
wrdata setup.txt v(ck) v(qr0) v(qr1) v(qr2) v(qr3) v(qr4) v(qr5) v(qr6) v(qr7) v(qr8) v(qr9) v(qr10) v(qr11) v(qr12) v(qr13) v(qr14) v(qr15) v(qr16) v(qr17) v(qf0) v(qf1) v(qf2) v(qf3) v(qf4) v(qf5) v(qf6) v(qf7) v(qf8) v(qf9) v(qf10) v(qf11) v(qf12) v(qf13) v(qf14) v(qf15) v(qf16) v(qf17)
echo ngspice_done
.endc
.end
