* column: the Roamac column, top level (included by the benches; not a listed cell)
*
* Blocks: array (16 bitcells on col), rowdrv (x/xb rails on VREF), colsw (col to VCM),
* capdac (5-bit binary DAC and the half-LSB cap), comparator (StrongARM with its clock
* gate, trim bank and SR latch). Between the logic's bridges and the analog inputs sit
* kit buffers on VDD, so every control reaches its block with a real edge and drive.
*
* Ports
*   in0..in15   input word (VDD level): stable from 1 ns before the rising edge that
*               starts c4 until the rising edge that starts the next c0 (the row drivers
*               are in AND compute, with no register); present the next word in c0..c3,
*               when valid is high or in the three cycles after
*   wl0..wl15   write word lines; bl, blb write bit lines (VDD level, from write drivers)
*   clk         200 MHz clock (VDD level)
*   col_rst compute d0..d4 trim0..trim5 cmp_en   from the SAR logic (VDD level)
*   cmp         comparator decision to the SAR logic (1: col above vcm)
*   vcm vref vdd vss
.subckt column in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ clk col_rst compute d0 d1 d2 d3 d4 trim0 trim1 trim2 trim3 trim4 trim5 cmp_en cmp
+ vcm vref vdd vss

* Control buffers (kit cells on VDD). Loads: rst/rst_b one TG gate pair each; compute
* 16 row-driver inputs plus the half-LSB driver; each d_k one DAC driver input (the MSB
* driver is the widest); clk, cmp_en and trim one or two gate inputs inside the
* comparator.
Xbrst   rst     col_rst vdd vss sg13g2_buf_1      ; colsw NMOS gate (two stages)
Xirst   rst_b   col_rst vdd vss sg13g2_inv_1      ; colsw PMOS gate (one stage): rst_b rises
*                                                   before rst falls, never after; a late
*                                                   rst_b adds injection on opening (colsw)
Xbcomp  comp_i  compute vdd vss sg13g2_buf_4      ; fans out to 16 row drivers + half-LSB driver
Xbd0    d0_i    d0      vdd vss sg13g2_buf_1
Xbd1    d1_i    d1      vdd vss sg13g2_buf_1
Xbd2    d2_i    d2      vdd vss sg13g2_buf_1
Xbd3    d3_i    d3      vdd vss sg13g2_buf_2      ; 16 Cm driver input
Xbd4    d4_i    d4      vdd vss sg13g2_buf_2      ; 32 Cm driver input
Xbt0    trim0_i trim0   vdd vss sg13g2_buf_1
Xbt1    trim1_i trim1   vdd vss sg13g2_buf_1
Xbt2    trim2_i trim2   vdd vss sg13g2_buf_1
Xbt3    trim3_i trim3   vdd vss sg13g2_buf_1
Xbt4    trim4_i trim4   vdd vss sg13g2_buf_1
Xbt5    trim5_i trim5   vdd vss sg13g2_buf_1
Xben    en_i    cmp_en  vdd vss sg13g2_buf_1
Xbclk   clk_i   clk     vdd vss sg13g2_buf_2      ; comparator clock gate input

Xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15
+ col vdd vss array

Xrow in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 comp_i
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15
+ vref vss rowdrv

Xsw  col vcm rst rst_b vdd vss colsw

Xdac col d0_i d1_i d2_i d3_i d4_i comp_i vref vss capdac

Xcmp col vcm clk_i en_i trim0_i trim1_i trim2_i trim3_i trim4_i trim5_i cmp vdd vss comparator

.ends column
