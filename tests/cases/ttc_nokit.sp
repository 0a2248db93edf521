* A netlist naming a kit capacitor that no loaded library defines
vin in 0 dc 0
r1 in a 1k
c1 a 0 1p
x1 a 0 nokit_cap w=1u l=1u
.end
