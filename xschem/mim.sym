v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@spiceprefix@name @pinlist @device"
template="name=C1 spiceprefix=X device=\\"tcleval([kit::line gm_cell cs])\\""}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 12.5 -17.5 0 0 0.15 0.15 {}
