* rowdrv: the 16 dual-rail return-to-zero row drivers of the Roamac column.
* x_i = in_i AND compute, xb_i = (NOT in_i) AND compute: both rails are low in reset
* (compute = 0), and exactly one rises at compute. Kit standard cells only, all powered
* from VREF (VDD pin on vref), so the bottom plates swing VSS <-> VREF and the column is
* ratiometric to VREF. Inputs in_i and compute arrive at VDD level (VDD >= VREF + 0.1 V):
* a VREF-powered gate takes them with no level shifter (its PMOS sees Vsg = VREF - VDD,
* at most -0.1 V, and stays off).
* Balance: x_i = NOR2(inb_i, cb) and xb_i = NOR2(in_i, cb) are the same cell with cb on the
* same pin (B, the output-side PMOS of the stack), so the compute edge reaches both rails
* through identical paths; in_i settles while compute is low and is not timing-critical.
* Load per output: one bitcell TG and its bottom plate (Cu = 4.7 fF) + about 2 fF of wire.
* Load on compute: four sg13g2_inv_2 inputs (about 20 fF) + wire.
.subckt rowdrv in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 compute x0
+ x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ xb10 xb11 xb12 xb13 xb14 xb15 vref vss
* ---- local compute_b tree: one sg13g2_inv_2 per group of 4 rows (8 NOR2 B inputs, about
* 40 fF with wire). Compute at the pin (50%) to x_i at 50% of VREF: 0.28 ns at ss_cold, 0.16 ns
* at tt (rowdrv bench, count 16 into the array).
XCB0 cb0 compute vref vss sg13g2_inv_2
XCB1 cb1 compute vref vss sg13g2_inv_2
XCB2 cb2 compute vref vss sg13g2_inv_2
XCB3 cb3 compute vref vss sg13g2_inv_2
* estimated wire of each cb net: Metal1/2, 4 rows x 3 um + 4 um of stubs = 16 um at 0.2 fF/um
XWCB0 cb0 vss cparasitic c=3.2f
XWCB1 cb1 vss cparasitic c=3.2f
XWCB2 cb2 vss cparasitic c=3.2f
XWCB3 cb3 vss cparasitic c=3.2f
* ---- per row: inb_i inverter (sg13g2_inv_1, one NOR2 A input) and the two rail NOR2s.
* NOR2 size: sg13g2_nor2_2. The rail edge must cross the bitcell TG's weak mid-swing region
* fast: with a TG of N 0.3u / P 0.6u the bp lag behind x at 63% was 0.17 ns at ss_cold with
* sg13g2_nor2_1 and 0.14 ns with sg13g2_nor2_2 (budget 0.15 ns); with the final TG (N 0.4u /
* P 0.8u) and sg13g2_nor2_2 it is 0.12 ns, and the x rise (10-90%) into one branch 0.19 ns
* (bitcell bench, ss_cold).
XI0 inb0 in0 vref vss sg13g2_inv_1
XX0 x0 inb0 cb0 vref vss sg13g2_nor2_2
XXB0 xb0 in0 cb0 vref vss sg13g2_nor2_2
XI1 inb1 in1 vref vss sg13g2_inv_1
XX1 x1 inb1 cb0 vref vss sg13g2_nor2_2
XXB1 xb1 in1 cb0 vref vss sg13g2_nor2_2
XI2 inb2 in2 vref vss sg13g2_inv_1
XX2 x2 inb2 cb0 vref vss sg13g2_nor2_2
XXB2 xb2 in2 cb0 vref vss sg13g2_nor2_2
XI3 inb3 in3 vref vss sg13g2_inv_1
XX3 x3 inb3 cb0 vref vss sg13g2_nor2_2
XXB3 xb3 in3 cb0 vref vss sg13g2_nor2_2
XI4 inb4 in4 vref vss sg13g2_inv_1
XX4 x4 inb4 cb1 vref vss sg13g2_nor2_2
XXB4 xb4 in4 cb1 vref vss sg13g2_nor2_2
XI5 inb5 in5 vref vss sg13g2_inv_1
XX5 x5 inb5 cb1 vref vss sg13g2_nor2_2
XXB5 xb5 in5 cb1 vref vss sg13g2_nor2_2
XI6 inb6 in6 vref vss sg13g2_inv_1
XX6 x6 inb6 cb1 vref vss sg13g2_nor2_2
XXB6 xb6 in6 cb1 vref vss sg13g2_nor2_2
XI7 inb7 in7 vref vss sg13g2_inv_1
XX7 x7 inb7 cb1 vref vss sg13g2_nor2_2
XXB7 xb7 in7 cb1 vref vss sg13g2_nor2_2
XI8 inb8 in8 vref vss sg13g2_inv_1
XX8 x8 inb8 cb2 vref vss sg13g2_nor2_2
XXB8 xb8 in8 cb2 vref vss sg13g2_nor2_2
XI9 inb9 in9 vref vss sg13g2_inv_1
XX9 x9 inb9 cb2 vref vss sg13g2_nor2_2
XXB9 xb9 in9 cb2 vref vss sg13g2_nor2_2
XI10 inb10 in10 vref vss sg13g2_inv_1
XX10 x10 inb10 cb2 vref vss sg13g2_nor2_2
XXB10 xb10 in10 cb2 vref vss sg13g2_nor2_2
XI11 inb11 in11 vref vss sg13g2_inv_1
XX11 x11 inb11 cb2 vref vss sg13g2_nor2_2
XXB11 xb11 in11 cb2 vref vss sg13g2_nor2_2
XI12 inb12 in12 vref vss sg13g2_inv_1
XX12 x12 inb12 cb3 vref vss sg13g2_nor2_2
XXB12 xb12 in12 cb3 vref vss sg13g2_nor2_2
XI13 inb13 in13 vref vss sg13g2_inv_1
XX13 x13 inb13 cb3 vref vss sg13g2_nor2_2
XXB13 xb13 in13 cb3 vref vss sg13g2_nor2_2
XI14 inb14 in14 vref vss sg13g2_inv_1
XX14 x14 inb14 cb3 vref vss sg13g2_nor2_2
XXB14 xb14 in14 cb3 vref vss sg13g2_nor2_2
XI15 inb15 in15 vref vss sg13g2_inv_1
XX15 x15 inb15 cb3 vref vss sg13g2_nor2_2
XXB15 xb15 in15 cb3 vref vss sg13g2_nor2_2
.ends rowdrv
