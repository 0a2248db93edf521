* Roamac comparator timing bench: clock gating (R5), decision time (R9), hysteresis and kickback
* One corner per run (signoff prepends models, .temp, .param vdd and vref).
.include benches/comparator_io.sp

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
let xlo = 0
let xhi = 0
let xm = 0
let vx = 0
let o = 0
let am = 0
let off32 = 0

* ---- input step gain: inp per volt on the step source, in reset (op at t = 0) -------------
ac lin 1 10meg 10meg
let g = abs(v(inp))
let abp = 0.004/g
echo "col_gain = $&g"

* ---- R5: activity run; count output-node falls by the state of clk and cmp_en ------------
* cmp_en by cycle (edges at k*5n + 0.3n): 0 1 1 0 0 1 0 1 1 0; the step source moves the
* input by -+34 mV as the DAC would
alter @vens[pwl] = [ 0 $&vd 5.3n $&vd 5.35n 0 15.3n 0 15.35n $&vd 25.3n $&vd 25.35n 0 30.3n 0 30.35n $&vd 35.3n $&vd 35.35n 0 45.3n 0 45.35n $&vd ]
alter @vcb[pwl] = [ 0 0 5.3n 0 5.35n 34m 10.3n 34m 10.35n -34m 25.3n -34m 25.35n 34m 35.3n 34m 35.35n -34m 40.3n -34m 40.35n 34m ]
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

* ---- trip point at mid code (32) by bisection of inp ----------------------------------------
* Each trial fires twice (cycles 0 and 1, enabled from 0.3 ns) and keeps the second decision,
* as the trim bench does.
* offset > 0: out = 1 at inp = inn; offset = -(inp - inn at the trip point).
alter @vens[pwl] = [ 0 $&vd 0.3n $&vd 0.35n 0 ]
alter @vcb[pwl] = [ 0 0 ]
alter vt5 dc = 0
let xlo = -0.16
let xhi = 0.16
repeat 14
  let xm = (xlo + xhi)/2
  let vx = vc0 + xm
  alter vcol dc = $&vx
  tran 50p 10.2n
  let o = v(out)[length(v(out))-1]
  if o gt hv
    let xhi = xm
  else
    let xlo = xm
  end
end
let off32 = -1000*(xlo + xhi)/2
if abs(off32) gt 159
  let fail = 1
end
echo "offset_code32_mv = $&off32"

* ---- R9: decision time at code 32 for +-1/4 LSB (4 mV) about its trip point --------------
* cycle 0: -4 mV (out -> 0), cycle 1: +4 mV (out 0 -> 1), cycle 2: -4 mV (out 1 -> 0);
* the step source moves at k*5n + 0.3n, in the clock's high half, as the DAC does.
let vx = vc0 - off32/1000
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

* ---- systematic kickback part: offset at code 32 with inp driven through 200 ohm ----------
alter @vcb[pwl] = [ 0 0 ]
alter rcol = 200
let xlo = -0.16
let xhi = 0.16
repeat 14
  let xm = (xlo + xhi)/2
  let vx = vc0 + xm
  alter vcol dc = $&vx
  tran 50p 10.2n
  let o = v(out)[length(v(out))-1]
  if o gt hv
    let xhi = xm
  else
    let xlo = xm
  end
end
let off32d = -1000*(xlo + xhi)/2
let kick_offset_mv = off32 - off32d
echo "offset_code32_driven_mv = $&off32d"
echo "kick_offset_mv = $&kick_offset_mv"

rusage all
if fail ne 0
  echo "a check of the bench failed"
  quit 1
end
.endc
.end
