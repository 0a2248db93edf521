* A garbled netlist: the second resistor lost its node and value
vin in 0 dc 0
r1 in a 1k
r2 a
c1 a 0 1p
.end
