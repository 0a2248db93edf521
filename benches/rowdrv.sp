* rowdrv bench: row drivers into the 16-cell array, compute edge to column settling
* rowdrv (kit cells on VREF) drives the array (its extraction once drawn); col is
* reset by colsw to VCM and loaded by the rest of the column (MIM 187 fF for the DAC and
* comparator, so Ctot is about 270 fF with the array's 16 Cu and wire). VREF through
* 20 ohm + 20 pF, VCM 0.6 VDD through 200 ohm + 5 pF, compute and the inputs from bench
* sources through kit inverters on VDD, write drivers and wl drivers kit inverters on VDD.
* Sequence (ns): weights w_i = 1 for even i, 0 for odd, written row by row (row i: wl high
* 2+3i to 4+3i); colsw closed 0-53 and open from 53; in_i = w_i (count 16: every bottom
* plate rises, half through TG1 and half through TG2); compute rises at 58, falls at 70.
* Figures: weights_wrong and rows_flipped (rows not holding the pattern at 57 ns, rows whose
* value changed since 1 ns), x_delay_ns and xb_delay_ns (compute 50% at the rowdrv pin to x0 / xb1 at 50% of
* VREF), rail_skew_ns (x0 against xb1 at 50%), settle_ns (compute edge at the rowdrv pin to
* col within 1/4 LSB of its value at 69.9 ns), step_lsb (col step / LSB, LSB = 0.0174 VREF),
* return_lsb (|col at 79.9 ns - col before compute| in LSB, after the bottom plates return).
.include cells/bitcell.sp
.include cells/array.sp
.include cells/rowdrv.sp
.include cells/colsw.sp

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 20
cref vref 0 20p
vcms vcms 0 {0.6*vdd}
rcm vcms vcm 200
ccm vcm 0 5p

xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15 col vdd 0 array
xrd in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 compute
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15 vref 0 rowdrv
xsw col vcm rst rst_b vdd 0 colsw
* rest of the column on col: MIM 11.1 um square (about 186 fF), bottom plate at VSS
XCL col 0 cap_cmim w=11.1u l=11.1u

* inputs: in_i = w_i from static bench levels through kit inverters (source = not in_i)
vin0 inb_s0 0 0
XIN0 in0 inb_s0 vdd 0 sg13g2_inv_1
vin1 inb_s1 0 {vdd}
XIN1 in1 inb_s1 vdd 0 sg13g2_inv_1
vin2 inb_s2 0 0
XIN2 in2 inb_s2 vdd 0 sg13g2_inv_1
vin3 inb_s3 0 {vdd}
XIN3 in3 inb_s3 vdd 0 sg13g2_inv_1
vin4 inb_s4 0 0
XIN4 in4 inb_s4 vdd 0 sg13g2_inv_1
vin5 inb_s5 0 {vdd}
XIN5 in5 inb_s5 vdd 0 sg13g2_inv_1
vin6 inb_s6 0 0
XIN6 in6 inb_s6 vdd 0 sg13g2_inv_1
vin7 inb_s7 0 {vdd}
XIN7 in7 inb_s7 vdd 0 sg13g2_inv_1
vin8 inb_s8 0 0
XIN8 in8 inb_s8 vdd 0 sg13g2_inv_1
vin9 inb_s9 0 {vdd}
XIN9 in9 inb_s9 vdd 0 sg13g2_inv_1
vin10 inb_s10 0 0
XIN10 in10 inb_s10 vdd 0 sg13g2_inv_1
vin11 inb_s11 0 {vdd}
XIN11 in11 inb_s11 vdd 0 sg13g2_inv_1
vin12 inb_s12 0 0
XIN12 in12 inb_s12 vdd 0 sg13g2_inv_1
vin13 inb_s13 0 {vdd}
XIN13 in13 inb_s13 vdd 0 sg13g2_inv_1
vin14 inb_s14 0 0
XIN14 in14 inb_s14 vdd 0 sg13g2_inv_1
vin15 inb_s15 0 {vdd}
XIN15 in15 inb_s15 vdd 0 sg13g2_inv_1
* compute through a kit inverter (source = not compute)
vcp cpb_s 0 pwl(0 {vdd} 58n {vdd} 58.05n 0 70n 0 70.05n {vdd})
XICP compute cpb_s vdd 0 sg13g2_inv_2
* colsw control: closed until 53 ns
vrinb rin_b 0 pwl(0 0 53n 0 53.05n {vdd})
vrin rin 0 pwl(0 {vdd} 53n {vdd} 53.05n 0)
XIR rst rin_b vdd 0 sg13g2_inv_1
XIRB rst_b rin vdd 0 sg13g2_inv_1
* write data: bl = d, blb = not d; d = w_i during row i's write
vd d_s 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0 7.5n 0 7.55n {vdd} 10.5n {vdd} 10.55n 0 13.5n 0 13.55n {vdd} 16.5n {vdd} 16.55n 0
+ 19.5n 0 19.55n {vdd} 22.5n {vdd} 22.55n 0 25.5n 0 25.55n {vdd} 28.5n {vdd} 28.55n 0 31.5n 0 31.55n {vdd}
+ 34.5n {vdd} 34.55n 0 37.5n 0 37.55n {vdd} 40.5n {vdd} 40.55n 0 43.5n 0 43.55n {vdd} 46.5n {vdd} 46.55n 0)
XID1 db d_s vdd 0 sg13g2_inv_1
XIBL bl db vdd 0 sg13g2_inv_1
XIBLB blb d_s vdd 0 sg13g2_inv_1
* word lines: row i high 2+3i to 4+3i (source = not wl_i)
vwl0 wlb_s0 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd})
XIWL0 wl0 wlb_s0 vdd 0 sg13g2_inv_1
vwl1 wlb_s1 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd})
XIWL1 wl1 wlb_s1 vdd 0 sg13g2_inv_1
vwl2 wlb_s2 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd})
XIWL2 wl2 wlb_s2 vdd 0 sg13g2_inv_1
vwl3 wlb_s3 0 pwl(0 {vdd} 11n {vdd} 11.05n 0 13n 0 13.05n {vdd})
XIWL3 wl3 wlb_s3 vdd 0 sg13g2_inv_1
vwl4 wlb_s4 0 pwl(0 {vdd} 14n {vdd} 14.05n 0 16n 0 16.05n {vdd})
XIWL4 wl4 wlb_s4 vdd 0 sg13g2_inv_1
vwl5 wlb_s5 0 pwl(0 {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd})
XIWL5 wl5 wlb_s5 vdd 0 sg13g2_inv_1
vwl6 wlb_s6 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 22n 0 22.05n {vdd})
XIWL6 wl6 wlb_s6 vdd 0 sg13g2_inv_1
vwl7 wlb_s7 0 pwl(0 {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd})
XIWL7 wl7 wlb_s7 vdd 0 sg13g2_inv_1
vwl8 wlb_s8 0 pwl(0 {vdd} 26n {vdd} 26.05n 0 28n 0 28.05n {vdd})
XIWL8 wl8 wlb_s8 vdd 0 sg13g2_inv_1
vwl9 wlb_s9 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
XIWL9 wl9 wlb_s9 vdd 0 sg13g2_inv_1
vwl10 wlb_s10 0 pwl(0 {vdd} 32n {vdd} 32.05n 0 34n 0 34.05n {vdd})
XIWL10 wl10 wlb_s10 vdd 0 sg13g2_inv_1
vwl11 wlb_s11 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 37n 0 37.05n {vdd})
XIWL11 wl11 wlb_s11 vdd 0 sg13g2_inv_1
vwl12 wlb_s12 0 pwl(0 {vdd} 38n {vdd} 38.05n 0 40n 0 40.05n {vdd})
XIWL12 wl12 wlb_s12 vdd 0 sg13g2_inv_1
vwl13 wlb_s13 0 pwl(0 {vdd} 41n {vdd} 41.05n 0 43n 0 43.05n {vdd})
XIWL13 wl13 wlb_s13 vdd 0 sg13g2_inv_1
vwl14 wlb_s14 0 pwl(0 {vdd} 44n {vdd} 44.05n 0 46n 0 46.05n {vdd})
XIWL14 wl14 wlb_s14 vdd 0 sg13g2_inv_1
vwl15 wlb_s15 0 pwl(0 {vdd} 47n {vdd} 47.05n 0 49n 0 49.05n {vdd})
XIWL15 wl15 wlb_s15 vdd 0 sg13g2_inv_1

* every cell starts from the complement of the weight written to it, so each write flips it
.ic v(xarr.xc0_q)=0 v(xarr.xc0_qb)={vdd} v(xarr.xc1_q)={vdd} v(xarr.xc1_qb)=0 v(xarr.xc2_q)=0 v(xarr.xc2_qb)={vdd} v(xarr.xc3_q)={vdd} v(xarr.xc3_qb)=0
.ic v(xarr.xc4_q)=0 v(xarr.xc4_qb)={vdd} v(xarr.xc5_q)={vdd} v(xarr.xc5_qb)=0 v(xarr.xc6_q)=0 v(xarr.xc6_qb)={vdd} v(xarr.xc7_q)={vdd} v(xarr.xc7_qb)=0
.ic v(xarr.xc8_q)=0 v(xarr.xc8_qb)={vdd} v(xarr.xc9_q)={vdd} v(xarr.xc9_qb)=0 v(xarr.xc10_q)=0 v(xarr.xc10_qb)={vdd} v(xarr.xc11_q)={vdd} v(xarr.xc11_qb)=0
.ic v(xarr.xc12_q)=0 v(xarr.xc12_qb)={vdd} v(xarr.xc13_q)={vdd} v(xarr.xc13_qb)=0 v(xarr.xc14_q)=0 v(xarr.xc14_qb)={vdd} v(xarr.xc15_q)={vdd} v(xarr.xc15_qb)=0
.save v(col) v(compute) v(x0) v(xb1) v(vrefs) v(vdd) v(xarr.xc0_q) v(xarr.xc1_q) v(xarr.xc2_q) v(xarr.xc3_q) v(xarr.xc4_q) v(xarr.xc5_q) v(xarr.xc6_q) v(xarr.xc7_q) v(xarr.xc8_q) v(xarr.xc9_q) v(xarr.xc10_q) v(xarr.xc11_q) v(xarr.xc12_q) v(xarr.xc13_q) v(xarr.xc14_q) v(xarr.xc15_q)
.tran 10p 80n

.control
run
let vd = v(vdd)[0]
let vr = v(vrefs)[0]
let lsb = 0.0174*vr
* weights: q of cell i must be w_i at 57 ns
let wrong = 0
meas tran q_0 find v(xarr.xc0_q) at=57n
if q_0 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_1 find v(xarr.xc1_q) at=57n
if q_1 > 0.1*vd
  let wrong = wrong + 1
end
meas tran q_2 find v(xarr.xc2_q) at=57n
if q_2 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_3 find v(xarr.xc3_q) at=57n
if q_3 > 0.1*vd
  let wrong = wrong + 1
end
meas tran q_4 find v(xarr.xc4_q) at=57n
if q_4 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_5 find v(xarr.xc5_q) at=57n
if q_5 > 0.1*vd
  let wrong = wrong + 1
end
meas tran q_6 find v(xarr.xc6_q) at=57n
if q_6 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_7 find v(xarr.xc7_q) at=57n
if q_7 > 0.1*vd
  let wrong = wrong + 1
end
meas tran q_8 find v(xarr.xc8_q) at=57n
if q_8 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_9 find v(xarr.xc9_q) at=57n
if q_9 > 0.1*vd
  let wrong = wrong + 1
end
meas tran q_10 find v(xarr.xc10_q) at=57n
if q_10 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_11 find v(xarr.xc11_q) at=57n
if q_11 > 0.1*vd
  let wrong = wrong + 1
end
meas tran q_12 find v(xarr.xc12_q) at=57n
if q_12 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_13 find v(xarr.xc13_q) at=57n
if q_13 > 0.1*vd
  let wrong = wrong + 1
end
meas tran q_14 find v(xarr.xc14_q) at=57n
if q_14 < 0.9*vd
  let wrong = wrong + 1
end
meas tran q_15 find v(xarr.xc15_q) at=57n
if q_15 > 0.1*vd
  let wrong = wrong + 1
end
let weights_wrong = wrong
* rows whose stored value changed between 1 ns and 57 ns
let flipped = 0
meas tran s_0 find v(xarr.xc0_q) at=1n
let flipped = flipped + (abs(q_0 - s_0) gt 0.8*vd)
meas tran s_1 find v(xarr.xc1_q) at=1n
let flipped = flipped + (abs(q_1 - s_1) gt 0.8*vd)
meas tran s_2 find v(xarr.xc2_q) at=1n
let flipped = flipped + (abs(q_2 - s_2) gt 0.8*vd)
meas tran s_3 find v(xarr.xc3_q) at=1n
let flipped = flipped + (abs(q_3 - s_3) gt 0.8*vd)
meas tran s_4 find v(xarr.xc4_q) at=1n
let flipped = flipped + (abs(q_4 - s_4) gt 0.8*vd)
meas tran s_5 find v(xarr.xc5_q) at=1n
let flipped = flipped + (abs(q_5 - s_5) gt 0.8*vd)
meas tran s_6 find v(xarr.xc6_q) at=1n
let flipped = flipped + (abs(q_6 - s_6) gt 0.8*vd)
meas tran s_7 find v(xarr.xc7_q) at=1n
let flipped = flipped + (abs(q_7 - s_7) gt 0.8*vd)
meas tran s_8 find v(xarr.xc8_q) at=1n
let flipped = flipped + (abs(q_8 - s_8) gt 0.8*vd)
meas tran s_9 find v(xarr.xc9_q) at=1n
let flipped = flipped + (abs(q_9 - s_9) gt 0.8*vd)
meas tran s_10 find v(xarr.xc10_q) at=1n
let flipped = flipped + (abs(q_10 - s_10) gt 0.8*vd)
meas tran s_11 find v(xarr.xc11_q) at=1n
let flipped = flipped + (abs(q_11 - s_11) gt 0.8*vd)
meas tran s_12 find v(xarr.xc12_q) at=1n
let flipped = flipped + (abs(q_12 - s_12) gt 0.8*vd)
meas tran s_13 find v(xarr.xc13_q) at=1n
let flipped = flipped + (abs(q_13 - s_13) gt 0.8*vd)
meas tran s_14 find v(xarr.xc14_q) at=1n
let flipped = flipped + (abs(q_14 - s_14) gt 0.8*vd)
meas tran s_15 find v(xarr.xc15_q) at=1n
let flipped = flipped + (abs(q_15 - s_15) gt 0.8*vd)
let rows_flipped = flipped
let vc50 = 0.5*vd
let vx50 = 0.5*vr
meas tran tc when v(compute)=vc50 rise=1 from=57n to=60n
meas tran tx when v(x0)=vx50 rise=1 from=57n to=60n
meas tran txb when v(xb1)=vx50 rise=1 from=57n to=60n
let x_delay_ns = 1e9*(tx - tc)
let xb_delay_ns = 1e9*(txb - tc)
let rail_skew_ns = 1e9*abs(tx - txb)
meas tran col0 find v(col) at=57.9n
meas tran colf find v(col) at=69.9n
meas tran colr find v(col) at=79.9n
let step_lsb = (colf - col0)/lsb
let return_lsb = abs(colr - col0)/lsb
let err = abs(v(col) - colf)
let qlsb = 0.25*lsb
meas tran tset when err=qlsb fall=last from=58n to=69.9n
let settle_ns = 1e9*(tset - tc)
print weights_wrong rows_flipped x_delay_ns xb_delay_ns rail_skew_ns settle_ns step_lsb return_lsb
.endc
.end
