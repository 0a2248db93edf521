* Roamac comparator bench: clock gating (R5), decision time (R9), kickback and trim
* One corner per run (signoff prepends models, .temp, .param vdd and vref).
* inp: the column node, floating-like: 240 fF MIM (its bottom plate is the "DAC" step source
*      through 20 ohm) + the comparator's own input; DC set through 10 Mohm (tau ~ 2.7 us).
* inn: VCM = 0.6*vdd through 200 ohm + 5 pF (the shared reference buffer's output).
* clk: 200 MHz through 50 ohm, 50 ps edges; rising edges at k*5 ns.
* cmp_en: a kit inverter on vdd, changing 0.3 ns after rising edges (as the SAR launches it).
* trim[4:0]: kit inverters from sources. out loads: a kit buffer input + 2 fF wire.

.param vcm = {0.6*vdd}
.option method=gear reltol=1e-4
.nodeset v(xdut.q)=0

Vsup vdd 0 {vdd}

* clock
Vclk clks 0 PULSE(0 {vdd} 0 50p 50p 2.45n 5n)
Rclk clks clk 50

* cmp_en through a kit inverter: ens = NOT cmp_en. Activity pattern (cycle k = k*5n + 0.3n):
* k   0 1 2 3 4 5 6 7 8 9
* en  0 1 1 0 0 1 0 1 1 0
Vens ens 0 PWL(0 {vdd} 5.3n {vdd} 5.35n 0 15.3n 0 15.35n {vdd} 25.3n {vdd} 25.35n 0
+ 30.3n 0 30.35n {vdd} 35.3n {vdd} 35.35n 0 45.3n 0 45.35n {vdd})
Xen cmp_en ens vdd 0 sg13g2_inv_1

* column node (inp): the step source stands for the DAC bottom plates
Vcb cbs 0 PWL(0 0 5.3n 0 5.35n 34m 10.3n 34m 10.35n -34m 25.3n -34m 25.35n 34m
+ 35.3n 34m 35.35n -34m 40.3n -34m 40.35n 34m) AC 1
Rcb cbs cb 20
XCcol inp cb cap_cmim w=12.6u l=12.6u
Vcol cols 0 {vcm}
Rcol cols inp 10meg

* inn: VCM source
Vvcm vcms 0 {vcm}
Rvcm vcms inn 200
Cvcm inn 0 5p

* trim code: pin = NOT source
Vt0 t0s 0 {vdd}
Vt1 t1s 0 {vdd}
Vt2 t2s 0 {vdd}
Vt3 t3s 0 {vdd}
Vt4 t4s 0 {vdd}
Xt0 trim0 t0s vdd 0 sg13g2_inv_1
Xt1 trim1 t1s vdd 0 sg13g2_inv_1
Xt2 trim2 t2s vdd 0 sg13g2_inv_1
Xt3 trim3 t3s vdd 0 sg13g2_inv_1
Xt4 trim4 t4s vdd 0 sg13g2_inv_1

Xdut inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 out vdd 0 comparator
Xld outb out vdd 0 sg13g2_buf_1
XWout out 0 cparasitic c=2f

.save v(inp) v(inn) v(clk) v(cmp_en) v(out) v(xdut.phi) v(xdut.lata) v(xdut.latb)

.control
set noaskquit
let fail = 0
let vd = @vsup[dc]
let hv = vd/2
let vc0 = @vvcm[dc]
* vectors made before the first analysis live in the const plot and outlive every run
let g = 1
let abp = 0
let fires_disabled = 0
let fires_high_half = 0
let fires_enabled = 0
let offs = vector(4)
let idx = 0
let c = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let s0 = 0
let s1 = 0
let s2 = 0
let s3 = 0
let s4 = 0
let xlo = 0
let xhi = 0
let xm = 0
let vx = 0
let o = 0
let am = 0
let off16 = 0

* ---- input step gain: inp per volt on the step source, in reset (op at t = 0) -------------
ac lin 1 10meg 10meg
let g = abs(v(inp))
let abp = 0.004/g
echo "col_gain = $&g"

* ---- R5: activity run; count output-node falls by the state of clk and cmp_en ------------
tran 5p 50n
linearize v(clk) v(cmp_en) v(xdut.lata) v(xdut.latb)
let n = length(time)
let lo = ((v(xdut.lata) lt hv) + (v(xdut.latb) lt hv)) gt 0.5
let fl = lo[1,n-1] * (1 - lo[0,n-2])
let ck = v(clk)
let en = v(cmp_en)
let ckh = ck[1,n-1] gt hv
let enl = en[1,n-1] lt hv
let fd = fl * enl
let fh = fl * ckh
let fe = fl * (1 - enl) * (1 - ckh)
let fires_disabled = mean(fd)*length(fd)
let fires_high_half = mean(fh)*length(fh)
let fires_enabled = mean(fe)*length(fe)
echo "fires_disabled = $&fires_disabled"
echo "fires_high_half = $&fires_high_half"
echo "fires_enabled = $&fires_enabled"
echo "fires_expected = 5"
if fires_enabled ne 5
  let fail = 1
end

* ---- trim: offset by bisection of inp at codes 0, 15, 16, 31 ----------------------------
* Each trial fires three times (cycles 0..2, enabled from 0.3 ns) and keeps the last decision.
* offset > 0: out = 1 at inp = inn; offset = -(inp - inn at the trip point).
alter @vens[pwl] = [ 0 $&vd 0.3n $&vd 0.35n 0 ]
alter @vcb[pwl] = [ 0 0 ]
foreach code 0 15 16 31
  let c = $code
  let b4 = floor(c/16)
  let b3 = floor((c - 16*b4)/8)
  let b2 = floor((c - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let s0 = vd*(1-b0)
  let s1 = vd*(1-b1)
  let s2 = vd*(1-b2)
  let s3 = vd*(1-b3)
  let s4 = vd*(1-b4)
  alter vt0 dc = $&s0
  alter vt1 dc = $&s1
  alter vt2 dc = $&s2
  alter vt3 dc = $&s3
  alter vt4 dc = $&s4
  let xlo = -0.16
  let xhi = 0.16
  repeat 14
    let xm = (xlo + xhi)/2
    let vx = vc0 + xm
    alter vcol dc = $&vx
    tran 10p 15.2n
    let o = v(out)[length(v(out))-1]
    if o gt hv
      let xhi = xm
    else
      let xlo = xm
    end
  end
  let offs[idx] = -1000*(xlo + xhi)/2
  if abs(offs[idx]) gt 159
    let fail = 1
  end
  let idx = idx + 1
end
let off0 = offs[0]
let off15 = offs[1]
let off16 = offs[2]
let off31 = offs[3]
let trim_range_mv = (off0 - off31)/2
let step_avg = (off0 - off31)/31
let trim_step_mid_mv = off15 - off16
let trim_step_mv = step_avg
if trim_step_mid_mv gt step_avg
  let trim_step_mv = trim_step_mid_mv
end
let trim_monotonic = (off0 gt off15) * (off15 gt off16) * (off16 gt off31)
echo "offset_code0_mv = $&off0"
echo "offset_code15_mv = $&off15"
echo "offset_code16_mv = $&off16"
echo "offset_code31_mv = $&off31"
echo "trim_step_avg_mv = $&step_avg"
echo "trim_step_mid_mv = $&trim_step_mid_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_monotonic = $&trim_monotonic"

* ---- R9: decision time at code 16 for +-1/4 LSB (4 mV) about its trip point --------------
* cycle 0: -4 mV (out -> 0), cycle 1: +4 mV (out 0 -> 1), cycle 2: -4 mV (out 1 -> 0);
* the step source moves at k*5n + 0.3n, in the clock's high half, as the DAC does.
alter vt0 dc = $&vd
alter vt1 dc = $&vd
alter vt2 dc = $&vd
alter vt3 dc = $&vd
alter vt4 dc = 0
let vx = vc0 - off16/1000
alter vcol dc = $&vx
let am = -abp
alter @vcb[pwl] = [ 0 0 0.3n 0 0.35n $&am 5.3n $&am 5.35n $&abp 10.3n $&abp 10.35n $&am ]
tran 5p 15.2n
meas tran o0 find v(out) at=4.95n
meas tran o1 find v(out) at=9.95n
meas tran o2 find v(out) at=14.95n
meas tran vpre find v(inp) at=7.5n
meas tran vmin min v(inp) from=7.5n to=10n
meas tran npre find v(inn) at=7.5n
meas tran nmin min v(inn) from=7.5n to=10n
let decision_ok = (o0 lt hv) * (o1 gt hv) * (o2 lt hv)
echo "decision_ok = $&decision_ok"
* the times exist only where the output followed the input (decision_ok = 1)
if decision_ok gt 0.5
  meas tran tp1 when v(xdut.phi)=$&hv rise=1 from=7.4n to=8n
  meas tran to1 when v(out)=$&hv rise=1 from=7.5n to=10n
  meas tran tp2 when v(xdut.phi)=$&hv rise=1 from=12.4n to=13n
  meas tran to2 when v(out)=$&hv fall=1 from=12.5n to=15n
  meas tran tl1 when v(xdut.lata)=$&hv fall=1 from=7.5n to=10n
  meas tran vdec find v(inp) at=tl1
  let d1 = (to1 - tp1)*1e9
  let d2 = (to2 - tp2)*1e9
  let decision_ns = d1
  if d2 gt d1
    let decision_ns = d2
  end
  let kick_dip_decision_mv = 1000*(vpre - vdec)
  echo "decision_rise_ns = $&d1"
  echo "decision_fall_ns = $&d2"
  echo "decision_ns = $&decision_ns"
  echo "kick_dip_decision_mv = $&kick_dip_decision_mv"
else
  echo "note: the output did not follow the +-1/4 LSB input about the trip point; no decision time"
end
let kick_dip_max_mv = 1000*(vpre - vmin)
let kick_inn_dip_mv = 1000*(npre - nmin)
let kick_fc = kick_dip_max_mv*0.27
echo "kick_dip_max_mv = $&kick_dip_max_mv"
echo "kick_inn_dip_mv = $&kick_inn_dip_mv"
echo "kick_fc = $&kick_fc"

* ---- systematic kickback part: offset at code 16 with inp driven through 200 ohm ----------
alter @vcb[pwl] = [ 0 0 ]
alter rcol = 200
let xlo = -0.16
let xhi = 0.16
repeat 14
  let xm = (xlo + xhi)/2
  let vx = vc0 + xm
  alter vcol dc = $&vx
  tran 10p 15.2n
  let o = v(out)[length(v(out))-1]
  if o gt hv
    let xhi = xm
  else
    let xlo = xm
  end
end
let off16d = -1000*(xlo + xhi)/2
let kick_offset_mv = off16 - off16d
echo "offset_code16_driven_mv = $&off16d"
echo "kick_offset_mv = $&kick_offset_mv"

if fail ne 0
  echo "a check of the bench failed"
  quit 1
end
.endc
.end
