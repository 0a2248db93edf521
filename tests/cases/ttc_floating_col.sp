* A capacitive divider onto a node with no DC path (col floating while
* computing): a driver resistance, a coupling capacitor and the node's load.
* Needs a shunt resistance (--rshunt) for its operating point.
vin in 0 dc 0
rd in bp 10k
cu bp col 10f
ct col 0 200f
.end
