* A garbled capacitor: its value lost its closing brace
.param cu=4.7f
vin in 0 dc 0
r1 in a 1k
c1 a 0 1p
c2 a b {2*cu
r2 b 0 1k
.end
