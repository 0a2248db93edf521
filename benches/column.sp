Roamac column: write the weights, calibrate, 17 conversions (counts 0..16)
* The whole column on transistors with the SAR logic through d_cosim (Verilator).
* Sequence (times from benches/gen_stimuli.py): every row written with the complement
* of the weight pattern, then with the pattern, while rst_n is low; rst_n released at
* 68.5 ns; calibration; conversion frame n (c0 at 415 + 50 n ns) gets the word of
* count n; its code is registered at the next c0 with valid.
* The deck writes the saved vectors to column.dat; benches/column_post.py makes the
* figures (code_error_lsb, codes_returned, first_code_us, energy_pj,
* col_minus_vcm_count0_lsb, weights_written, cal_fail, trim_code, code_NN).
.include cells/column.sp

* trapezoidal integration at the default tolerances; the time step is bounded at 0.25 ns (the column run's time)
* col floats at the operating point until the logic's reset closes colsw, and with the
* drawn comparator's mismatch draws the operating point failed in 10 of 40 samples; a shunt of
* 1e12 ohm on every node (0.1 uV on col over a frame) keeps it defined
.option rshunt=1e12

* Supplies and references through their real source impedances
VDD   vdd    0 {vdd}
VREFs vref_s 0 {vref}
Rref  vref_s vref 20
Cref  vref   0    20p
VVCMs vcm_s  0 {0.6*vdd}
Rvcm  vcm_s  vcm  200
Cvcm  vcm    0    5p

* 200 MHz clock through 50 ohm, 50 ps edges; rising edges at k * 5 ns
Vclk  clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
Rclk  clk_s clk 50
* rst_n from the system, released at 68.5 ns
Vrst  rst_n 0 pwl(0 0 68.5n 0 68.55n {vdd})

.include benches/inc/writes.sp
.include benches/inc/words.sp

Xcol in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ clk col_rst compute d0 d1 d2 d3 d4 trim0 trim1 trim2 trim3 trim4 trim5 cmp_en cmp
+ vcm vref vdd 0 column

* The SAR logic: inputs through adc_bridges, outputs through dac_bridges with edges of
* tens of ps (not the 1 ns default) into the column's kit buffers.
abin  [cmp rst_n clk] [dcmp drst dclk] adcb
.model adcb adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
asar  [dcmp drst dclk] [o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] sar
.model sar d_cosim simulation="$ROOT/build/sar/roamac_sar_cosim.so" delay=20p
aout  [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13]
+     [col_rst compute d0 d1 d2 d3 d4 trim0 trim1 trim2 trim3 trim4 trim5 cmp_en] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
* Observed outputs (measurement only): code, valid, over, cal_done, cal_fail
aobs  [o14 o15 o16 o17 o18 o19 o20 o21 o22] [code0 code1 code2 code3 code4 valid over cal_done cal_fail] obsb
.model obsb dac_bridge out_low=0 out_high=1 t_rise=30p t_fall=30p

* inner nets of the extracted array are named xc<row>_q
.save v(xcol.col) v(vcm) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(valid)
+ v(over) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ i(VDD) i(VREFs) i(VVCMs) v(vdd) v(vref_s) v(vcm_s)
+ v(xcol.xarr.xc0_q) v(xcol.xarr.xc1_q) v(xcol.xarr.xc2_q) v(xcol.xarr.xc3_q)
+ v(xcol.xarr.xc4_q) v(xcol.xarr.xc5_q) v(xcol.xarr.xc6_q) v(xcol.xarr.xc7_q)
+ v(xcol.xarr.xc8_q) v(xcol.xarr.xc9_q) v(xcol.xarr.xc10_q) v(xcol.xarr.xc11_q)
+ v(xcol.xarr.xc12_q) v(xcol.xarr.xc13_q) v(xcol.xarr.xc14_q) v(xcol.xarr.xc15_q)

.tran 0.25n 1270n

.control
run
rusage all
* Power drawn from the three sources that feed the transistor parts
let p_tot = -(v(vdd)*i(VDD) + v(vref_s)*i(VREFs) + v(vcm_s)*i(VVCMs))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata column.dat v(xcol.col) v(vcm) v(valid) v(over) v(cal_fail) v(vdd) p_tot
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xcol.xarr.xc0_q) v(xcol.xarr.xc1_q) v(xcol.xarr.xc2_q) v(xcol.xarr.xc3_q)
+ v(xcol.xarr.xc4_q) v(xcol.xarr.xc5_q) v(xcol.xarr.xc6_q) v(xcol.xarr.xc7_q)
+ v(xcol.xarr.xc8_q) v(xcol.xarr.xc9_q) v(xcol.xarr.xc10_q) v(xcol.xarr.xc11_q)
+ v(xcol.xarr.xc12_q) v(xcol.xarr.xc13_q) v(xcol.xarr.xc14_q) v(xcol.xarr.xc15_q)
.endc
.end
