* Three capacitors in a loop (a-b-c), each node with a capacitor to ground as
* well: the port voltages are dependent, so R C has exact zero eigenvalues.
vin in 0 dc 0
r1 in a 2k
c1 a b 10f
c2 b c 60f
c3 c a 30f
ca a 0 40f
cb b 0 80f
cc c 0 25f
r2 b 0 500
r3 c 0 3k
.end
