* two nets with ground, coupling and unit suffixes
.subckt core a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a vss 2.5f
C1 a b 1.5e-15
c2 b vss 0.004p
Cw3 vss b 500a
.ends core
