* a schematic netlist with no capacitor
.subckt core a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends core
