v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@spiceprefix@name @pinlist @device"
template="name=R1 spiceprefix=X device=\\"tcleval([kit::line gm_cell rs])\\""}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
P 4 9 0 -20 7.5 -15 -7.5 -7.5 7.5 0 -7.5 7.5 7.5 15 0 20 0 20 0 20 {}
L 4 -10 0 -20 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=b dir=in}
T {@name} 12.5 -17.5 0 0 0.15 0.15 {}
