* Two LC sections as subcircuits between 50 ohm terminations
vin in 0 dc 0
rs in a 50
.subckt section left right
l1 left right 8n
c1 right 0 3.2p
.ends
x1 a m section
x2 m out section
rl out 0 50
.end
