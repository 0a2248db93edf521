Roamac array: each row's step on col, and the DAC's bit-0 step on the same col
* Every row is written to 1 (q = 1, so TG1 passes x to the bottom plate), then colsw opens and
* each row's x rises from VSS to VREF for 0.95 ns and returns, one row every 2 ns. The row's step
* is col 0.9 ns after its x edge minus col 0.05 ns before it. Last, the DAC's d0 falls, which moves
* bit 0's bottom plate (2 Cm) from VSS to VREF, the same swing as a row, in the same direction.
* col carries the rest of the column as schematics (capdac, colsw open, comparator held in reset
* with cmp_en low). Rows, DAC inputs and controls come from sources through resistors.

.include cells/capdac.sp
.include cells/colsw.sp
.include cells/comparator.sp
.option method=gear reltol=1e-5

VDD   vdd    0 {vdd}
VREFs vref_s 0 {vref}
Rref  vref_s vref 20
Cref  vref   0    20p
VVCMs vcm_s  0 {0.6*vdd}
Rvcm  vcm_s  vcm  200
Cvcm  vcm    0    5p

* write q = 1 into all rows at once: wl high 0.5-2.5 ns, bl high, blb low
Vwl  wl_s 0 pulse(0 {vdd} 0.5n 50p 50p 2n 1)
Rwl0  wl_s wl0  1k
Rwl1  wl_s wl1  1k
Rwl2  wl_s wl2  1k
Rwl3  wl_s wl3  1k
Rwl4  wl_s wl4  1k
Rwl5  wl_s wl5  1k
Rwl6  wl_s wl6  1k
Rwl7  wl_s wl7  1k
Rwl8  wl_s wl8  1k
Rwl9  wl_s wl9  1k
Rwl10 wl_s wl10 1k
Rwl11 wl_s wl11 1k
Rwl12 wl_s wl12 1k
Rwl13 wl_s wl13 1k
Rwl14 wl_s wl14 1k
Rwl15 wl_s wl15 1k
Vbl  bl_s 0 {vdd}
Rbl  bl_s bl  200
Rblb blb  0   200

* row steps: x_i rises at 6 + 2i ns; every xb_i held low
Vx0  x0_s  0 pulse(0 {vref} 6n  50p 50p 0.9n 1)
Vx1  x1_s  0 pulse(0 {vref} 8n  50p 50p 0.9n 1)
Vx2  x2_s  0 pulse(0 {vref} 10n 50p 50p 0.9n 1)
Vx3  x3_s  0 pulse(0 {vref} 12n 50p 50p 0.9n 1)
Vx4  x4_s  0 pulse(0 {vref} 14n 50p 50p 0.9n 1)
Vx5  x5_s  0 pulse(0 {vref} 16n 50p 50p 0.9n 1)
Vx6  x6_s  0 pulse(0 {vref} 18n 50p 50p 0.9n 1)
Vx7  x7_s  0 pulse(0 {vref} 20n 50p 50p 0.9n 1)
Vx8  x8_s  0 pulse(0 {vref} 22n 50p 50p 0.9n 1)
Vx9  x9_s  0 pulse(0 {vref} 24n 50p 50p 0.9n 1)
Vx10 x10_s 0 pulse(0 {vref} 26n 50p 50p 0.9n 1)
Vx11 x11_s 0 pulse(0 {vref} 28n 50p 50p 0.9n 1)
Vx12 x12_s 0 pulse(0 {vref} 30n 50p 50p 0.9n 1)
Vx13 x13_s 0 pulse(0 {vref} 32n 50p 50p 0.9n 1)
Vx14 x14_s 0 pulse(0 {vref} 34n 50p 50p 0.9n 1)
Vx15 x15_s 0 pulse(0 {vref} 36n 50p 50p 0.9n 1)
Rx0  x0_s  x0  1k
Rx1  x1_s  x1  1k
Rx2  x2_s  x2  1k
Rx3  x3_s  x3  1k
Rx4  x4_s  x4  1k
Rx5  x5_s  x5  1k
Rx6  x6_s  x6  1k
Rx7  x7_s  x7  1k
Rx8  x8_s  x8  1k
Rx9  x9_s  x9  1k
Rx10 x10_s x10 1k
Rx11 x11_s x11 1k
Rx12 x12_s x12 1k
Rx13 x13_s x13 1k
Rx14 x14_s x14 1k
Rx15 x15_s x15 1k
Rxb0  xb0  0 1k
Rxb1  xb1  0 1k
Rxb2  xb2  0 1k
Rxb3  xb3  0 1k
Rxb4  xb4  0 1k
Rxb5  xb5  0 1k
Rxb6  xb6  0 1k
Rxb7  xb7  0 1k
Rxb8  xb8  0 1k
Rxb9  xb9  0 1k
Rxb10 xb10 0 1k
Rxb11 xb11 0 1k
Rxb12 xb12 0 1k
Rxb13 xb13 0 1k
Rxb14 xb14 0 1k
Rxb15 xb15 0 1k

* DAC: d0 high (bit 0 at VSS) until 38 ns, other bits and compute low
Vd0  d0_s 0 pulse({vdd} 0 38n 50p 50p 10n 1)
Rd0  d0_s d0 200
Rd1  d1   0  200
Rd2  d2   0  200
Rd3  d3   0  200
Rd4  d4   0  200
Rcp  compute 0 200

* colsw closed until 4 ns; comparator held in reset
Vrst  rst_s  0 pulse({vdd} 0 4n 30p 30p 100n 1)
Vrstb rstb_s 0 pulse(0 {vdd} 4n 30p 30p 100n 1)
Rrst  rst_s  rst   100
Rrstb rstb_s rst_b 100
Rclk  clk    0 200
Ren   cmp_en 0 200
Rt0   trim0  0 200
Rt1   trim1  0 200
Rt2   trim2  0 200
Rt3   trim3  0 200
Rt4   trim4  0 200
Rt5   trim5  0 200

Xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15
+ col vdd 0 array
Xdac col d0 d1 d2 d3 d4 compute vref 0 capdac
Xsw  col vcm rst rst_b vdd 0 colsw
Xcmp col vcm clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 cmp vdd 0 comparator

.save v(col)
.tran 10p 39.5n

.control
run
let fail = 0
let steps = vector(16)
let i = 0
while i < 16
  let t0 = 6n + 2n*i - 50p
  let t1 = 6n + 2n*i + 0.9n
  let c0 = -1
  let c1 = -1
  meas tran c0 find v(col) at=$&t0
  meas tran c1 find v(col) at=$&t1
  if c0 eq -1
    let fail = 1
  end
  if c1 eq -1
    let fail = 1
  end
  let steps[i] = c1 - c0
  let i = i + 1
end
let b0 = -1
let b1 = -1
meas tran b0 find v(col) at=37.95n
meas tran b1 find v(col) at=38.9n
if b0 eq -1
  let fail = 1
end
if b1 eq -1
  let fail = 1
end
let mean_step = mean(steps)
let bit0_step = b1 - b0
let deviation = abs(steps - mean_step)
let step_spread_pct = 100*vecmax(deviation)/mean_step
let mean_step_mv = 1000*mean_step
let bit0_step_mv = 1000*bit0_step
let step_min_mv = 1000*vecmin(steps)
let step_max_mv = 1000*vecmax(steps)
let gain_error_pct = 100*(mean_step/bit0_step - 1)
echo "step_spread_pct = $&step_spread_pct"
echo "mean_step_mv = $&mean_step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "bit0_step_mv = $&bit0_step_mv"
echo "gain_error_pct = $&gain_error_pct"
if mean_step le 0
  let fail = 1
end
if bit0_step le 0
  let fail = 1
end
if fail ne 0
  echo "a measure of the bench failed"
  quit 1
end
.endc
.end
