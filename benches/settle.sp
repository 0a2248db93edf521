Roamac column settling after the compute edge, count 0 -> 16
* The column netlist without the logic: its control inputs come from sources with
* 30 ps edges (in place of the logic's bridges) into the column's own kit buffers.
* The weights are written through wl/bl first (complement, then the pattern:
* benches/inc/writes.sp); the word is the weight pattern itself (count 16), held
* through the whole run. colsw opens at 70 ns, compute rises at 75 ns (a full
* cycle later, as in the conversion frame), and col moves from VCM to VCM + 16.5 LSB.
* The deck writes col and the compute edge to settle.dat; benches/settle_post.py makes
* settling_ns: from the compute edge at the row-driver input (xcol.comp_i, the
* compute buffer's output, crossing VDD/2) to col staying within 1/4 LSB of its
* final value (col 20 ns after the edge). LSB from the step itself (16.5 LSB).
.include cells/column.sp
* trapezoidal integration at the default tolerances; the time step is bounded at 0.1 ns

VDD   vdd    0 {vdd}
VREFs vref_s 0 {vref}
Rref  vref_s vref 20
Cref  vref   0    20p
VVCMs vcm_s  0 {0.6*vdd}
Rvcm  vcm_s  vcm  200
Cvcm  vcm    0    5p
Vclk  clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
Rclk  clk_s clk 50

.include benches/inc/writes.sp
.include benches/inc/settle_word.sp

* controls in place of the logic's bridges
Vrst  col_rst 0 pwl(0 {vdd} 70.1n {vdd} 70.13n 0)
Vcomp compute 0 pwl(0 0 75.1n 0 75.13n {vdd})
Ven   cmp_en  0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}

Xcol in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ clk col_rst compute d0 d1 d2 d3 d4 trim0 trim1 trim2 trim3 trim4 trim5 cmp_en cmp
+ vcm vref vdd 0 column

.save v(xcol.col) v(xcol.comp_i) v(vdd)
.tran 0.1n 100n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settle.dat v(xcol.col) v(xcol.comp_i) v(vdd)
.endc
.end
