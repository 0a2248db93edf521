* array: the 16 compute bitcells of one Roamac column (the core that is drawn).
* This is the LVS schematic: the benches simulate the extracted layout, which carries the wires.
.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb x0
+ x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ xb10 xb11 xb12 xb13 xb14 xb15 col vdd vss
xc0 wl0 bl blb x0 xb0 col vdd vss bitcell
xc1 wl1 bl blb x1 xb1 col vdd vss bitcell
xc2 wl2 bl blb x2 xb2 col vdd vss bitcell
xc3 wl3 bl blb x3 xb3 col vdd vss bitcell
xc4 wl4 bl blb x4 xb4 col vdd vss bitcell
xc5 wl5 bl blb x5 xb5 col vdd vss bitcell
xc6 wl6 bl blb x6 xb6 col vdd vss bitcell
xc7 wl7 bl blb x7 xb7 col vdd vss bitcell
xc8 wl8 bl blb x8 xb8 col vdd vss bitcell
xc9 wl9 bl blb x9 xb9 col vdd vss bitcell
xc10 wl10 bl blb x10 xb10 col vdd vss bitcell
xc11 wl11 bl blb x11 xb11 col vdd vss bitcell
xc12 wl12 bl blb x12 xb12 col vdd vss bitcell
xc13 wl13 bl blb x13 xb13 col vdd vss bitcell
xc14 wl14 bl blb x14 xb14 col vdd vss bitcell
xc15 wl15 bl blb x15 xb15 col vdd vss bitcell
* ---- dummy rows, two units each, at both ends of the column ----
XD0 col vss cap_cmim w=1.2u l=1.2u   $ a Cm like every row's, so row 0 has the neighbours of a middle row
XD1 col vss cap_cmim w=1.2u l=1.2u   $ a Cm like every row's
XD2 col vss cap_cmim w=1.2u l=1.2u   $ a Cm like every row's, so row 15 has the neighbours of a middle row
XD3 col vss cap_cmim w=1.2u l=1.2u   $ a Cm like every row's
.ends array
