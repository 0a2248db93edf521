* Doubly terminated third-order LC ladder (50 ohm, Butterworth, 1 GHz)
vin in 0 dc 0
rs in a 50
l1 a b 7.96n
c2 b 0 6.37p
l3 b out 7.96n
rl out 0 50
.end
