* made-up jerwin with one cell, its ports over a continuation line
.subckt jerwin vdd vss in0
+ iwin flag0 cal
xcell vdd vss in0 iwin flag0 cal cell
.ends jerwin
