v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 40 20 40 {}
L 4 -20 -20 -20 40 {}
L 4 20 -20 20 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=d dir=in}
L 4 -40 0 -20 0 {}
B 5 -42.5 17.5 -37.5 22.5 {name=clk dir=in}
L 4 -40 20 -20 20 {}
B 5 37.5 -2.5 42.5 2.5 {name=q dir=out}
L 4 40 0 20 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
T {rx_deser_dffn} -18 -16 0 0 0.1 0.1 {}
T {@name} 22 42 0 0 0.15 0.15 {}
