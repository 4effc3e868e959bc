* a capacitor without a value
.subckt core a b vss
C0 a vss 2.5f
C1 a b
.ends core
