* Source follower driving a capacitive load (TTC paper, Section VII, example 5)
* Small-signal model: input through R1 to the gate, C_pi gate-source,
* C_L source to ground, a VCCS gm*v_gs into the source.
vin in 0 dc 0
r1 in g 2k
cpi g s 50f
cl s 0 50f
* current gm*v(g,s) flows from node 0 through the source into s
gm 0 s g s 20m
.end
