* A node behind 1 kohm with a slow side branch (a capacitor behind a weak
* switch). The branch gives a pole-zero doublet near 12 MHz (zero at
* 1/(2 pi 10k 1.2p) = 13.3 MHz), well below the 87 MHz bandwidth.
vin in 0 dc 0
rs in col 1k
ccol col 0 1.6p
rb col bp 10k
cb bp 0 1.2p
.end
