v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist @model l=@l nfin=@nfin nf=@nf asej=\{@nfin *27*(25*(2-@nf +2*floor(@nf /2))+34*floor((@nf -1)/2))*1e-18\} adej=\{@nfin *27*(25*(@nf -2*floor(@nf /2))+34*floor(@nf /2))*1e-18\} psej=\{((2-@nf +2*floor(@nf /2))*(27*@nfin +50)+68*floor((@nf -1)/2))*1e-9\} pdej=\{((@nf -2*floor(@nf /2))*(27*@nfin +50)+68*floor(@nf /2))*1e-9\}"
template="name=N1 model=pmos_lvt l=20n nfin=2 nf=1"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@model nfin=@nfin nf=@nf} 25 -18.75 0 0 0.15 0.15 {}
T {@name} 25 7.5 0 0 0.2 0.2 {}
