* array: the 16 compute bitcells of one Roamac column (the core that is drawn).
* Cell plan: about 3 um (along the column) x 6 um, two MIM units per cell, so the column is
* 48 um long. Until it is drawn, wire loads are estimates with the kit's cparasitic:
*   col: TopMetal1 over the 16 cells, 48 um at 0.15 fF/um (wide line high above the
*        substrate, plus fringe to the Metal5 bottom plates below) = 7.2 fF;
*   bl, blb: Metal2 along the column, 48 um at 0.2 fF/um (minimum width, neighbours on both
*        sides) = 9.6 fF each; the 16 PG junctions come from the device models;
*   x_i, xb_i, wl_i: Metal1/Metal3 across one cell (6 um) plus 4 um to the row driver,
*        10 um at 0.2 fF/um = 2 fF each.
* The bitcells' inner nets (q, qb, bp) carry no estimated load here; the MIM bottom plate's
* own parasitic to substrate is left to extraction (kit note in capacitors_mod.lib).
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
* ---- estimated wire loads ----
XWCOL col vss cparasitic c=7.2f
XWBL bl vss cparasitic c=9.6f
XWBLB blb vss cparasitic c=9.6f
XWX0 x0 vss cparasitic c=2f
XWXB0 xb0 vss cparasitic c=2f
XWWL0 wl0 vss cparasitic c=2f
XWX1 x1 vss cparasitic c=2f
XWXB1 xb1 vss cparasitic c=2f
XWWL1 wl1 vss cparasitic c=2f
XWX2 x2 vss cparasitic c=2f
XWXB2 xb2 vss cparasitic c=2f
XWWL2 wl2 vss cparasitic c=2f
XWX3 x3 vss cparasitic c=2f
XWXB3 xb3 vss cparasitic c=2f
XWWL3 wl3 vss cparasitic c=2f
XWX4 x4 vss cparasitic c=2f
XWXB4 xb4 vss cparasitic c=2f
XWWL4 wl4 vss cparasitic c=2f
XWX5 x5 vss cparasitic c=2f
XWXB5 xb5 vss cparasitic c=2f
XWWL5 wl5 vss cparasitic c=2f
XWX6 x6 vss cparasitic c=2f
XWXB6 xb6 vss cparasitic c=2f
XWWL6 wl6 vss cparasitic c=2f
XWX7 x7 vss cparasitic c=2f
XWXB7 xb7 vss cparasitic c=2f
XWWL7 wl7 vss cparasitic c=2f
XWX8 x8 vss cparasitic c=2f
XWXB8 xb8 vss cparasitic c=2f
XWWL8 wl8 vss cparasitic c=2f
XWX9 x9 vss cparasitic c=2f
XWXB9 xb9 vss cparasitic c=2f
XWWL9 wl9 vss cparasitic c=2f
XWX10 x10 vss cparasitic c=2f
XWXB10 xb10 vss cparasitic c=2f
XWWL10 wl10 vss cparasitic c=2f
XWX11 x11 vss cparasitic c=2f
XWXB11 xb11 vss cparasitic c=2f
XWWL11 wl11 vss cparasitic c=2f
XWX12 x12 vss cparasitic c=2f
XWXB12 xb12 vss cparasitic c=2f
XWWL12 wl12 vss cparasitic c=2f
XWX13 x13 vss cparasitic c=2f
XWXB13 xb13 vss cparasitic c=2f
XWWL13 wl13 vss cparasitic c=2f
XWX14 x14 vss cparasitic c=2f
XWXB14 xb14 vss cparasitic c=2f
XWWL14 wl14 vss cparasitic c=2f
XWX15 x15 vss cparasitic c=2f
XWXB15 xb15 vss cparasitic c=2f
XWWL15 wl15 vss cparasitic c=2f
.ends array
