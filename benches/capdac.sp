* Roamac capdac bench: MSB settling (both edges), MSB step and the half-LSB step
* One corner per run (signoff prepends models, .temp, .param vdd and vref).
* col: the DAC's 63 Cm plus the rest of the column (array MIMs to their driven bottom plates,
*      comparator input, reset switch, wire) as a 120 fF MIM + 2 fF wire: about 270 fF in all;
*      DC set from VCM through 10 Mohm (floating within the run, tau about 2.7 us).
* VREF: 20 ohm + 20 pF. d[4:0] and compute: kit buffers on VDD fed by sources (50 ps edges).
* Timeline: compute rises at 2 ns (half-LSB step), d4 rises at 7 ns, falls at 12 ns.
* LSB = 0.0174*VREF (Cu*VREF/Ctot with Cu = 2 Cm, Ctot about 270 fF).

.param vcm = {0.6*vdd}
.option method=gear reltol=1e-4

Vsup vdd 0 {vdd}
Vrefs vrefs 0 {vref}
Rref vrefs vref 20
Cref vref 0 20p

Vcm vcms 0 {vcm}
Rcm vcms col 10meg
XCl col 0 cap_cmim w=8.9u l=8.9u
XWc col 0 cparasitic c=2f

Vcp cps 0 PWL(0 0 2n 0 2.05n {vdd})
Vd4 d4s 0 PWL(0 0 7n 0 7.05n {vdd} 12n {vdd} 12.05n 0)
Vd3 d3s 0 0
Vd2 d2s 0 0
Vd1 d1s 0 0
Vd0 d0s 0 0
Xbc compute cps vdd 0 sg13g2_buf_1
Xb4 d4 d4s vdd 0 sg13g2_buf_1
Xb3 d3 d3s vdd 0 sg13g2_buf_1
Xb2 d2 d2s vdd 0 sg13g2_buf_1
Xb1 d1 d1s vdd 0 sg13g2_buf_1
Xb0 d0 d0s vdd 0 sg13g2_buf_1

Xdut col d0 d1 d2 d3 d4 compute vref 0 capdac

.save v(col) v(d4) v(compute) v(vref)
.tran 2p 17n

.control
set noaskquit
run
let fail = 0
let vr = @vrefs[dc]
let vd = @vsup[dc]
let hv = vd/2
let lsb = 0.0174*vr
let tol = lsb/8
meas tran c0 find v(col) at=1.9n
meas tran c1 find v(col) at=6.9n
meas tran c2 find v(col) at=11.9n
meas tran c3 find v(col) at=16.9n
meas tran tdr when v(d4)=$&hv rise=1
meas tran tdf when v(d4)=$&hv fall=1
let half_lsb_mv = 1000*(c1 - c0)
let step_fall_mv = 1000*(c2 - c1)
let step_rise_mv = 1000*(c3 - c2)
let col_step_lsb = abs(step_fall_mv)/(1000*lsb)
let half_lsb_lsb = half_lsb_mv/(1000*lsb)
let lsb_mv = 1000*lsb
echo "lsb_mv = $&lsb_mv"
echo "half_lsb_mv = $&half_lsb_mv"
echo "half_lsb_lsb = $&half_lsb_lsb"
echo "col_step_mv = $&step_fall_mv"
echo "col_step_return_mv = $&step_rise_mv"
echo "col_step_lsb = $&col_step_lsb"
* settling: last time col is off its final value by more than 1/8 LSB, from d4 at the DAC input
let t = time
let e1 = abs(v(col) - c2) gt tol
let w1 = (t gt tdr) * (t lt 11.9n)
let ts1 = vecmax(e1 * w1 * t)
let e2 = abs(v(col) - c3) gt tol
let w2 = (t gt tdf) * (t lt 16.9n)
let ts2 = vecmax(e2 * w2 * t)
let settle_fall_ns = (ts1 - tdr)*1e9
let settle_rise_ns = (ts2 - tdf)*1e9
let settle_ns = settle_fall_ns
if settle_rise_ns gt settle_fall_ns
  let settle_ns = settle_rise_ns
end
echo "settle_msb_fall_ns = $&settle_fall_ns"
echo "settle_msb_rise_ns = $&settle_rise_ns"
echo "settle_msb_ns = $&settle_ns"
* time constant of the tail: time from 8*tol to tol off the final value, over ln 8, then
* referred to R_drv * 32 Cm by the measured share of 32 Cm in Ctot (32 Cm/Ctot = 32*half/VREF)
let ea = abs(v(col) - c2)
let t8a = vecmax((ea gt 8*tol) * w1 * t)
let taucol_f = (ts1 - t8a)/ln(8)
let eb = abs(v(col) - c3)
let t8b = vecmax((eb gt 8*tol) * w2 * t)
let taucol_r = (ts2 - t8b)/ln(8)
let share = 32*half_lsb_mv/(1000*vr)
let tau_msb_fall_ns = 1e9*taucol_f/(1 - share)
let tau_msb_rise_ns = 1e9*taucol_r/(1 - share)
echo "msb_share_of_ctot = $&share"
echo "tau_msb_fall_ns = $&tau_msb_fall_ns"
echo "tau_msb_rise_ns = $&tau_msb_rise_ns"
if settle_fall_ns le 0
  let fail = 1
end
if settle_rise_ns le 0
  let fail = 1
end
if fail ne 0
  echo "a check of the bench failed"
  quit 1
end
.endc
.end
