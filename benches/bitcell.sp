* bitcell bench: write, overwrite both ways, compute disturb and branch time constant
* One bitcell with the real row driver (rowdrv, kit cells on VREF, row 0 used), kit-inverter
* write drivers on bl/blb, a kit-inverter wl driver, and col loaded to about 270 fF in total
* (a MIM load and a wire estimate) at a VCM source of 200 ohm + 5 pF at 0.6 VDD.
* Sequence (ns): W0 primes q = 0 (1-3); compute with in = 1, then in = 0 (5-10, 12-17);
* W1 writes 1 over 0 (20-22); compute (25-30, 32-37); W2 writes 0 over 1 (40-42); compute
* (45-50, 52-57); W3 writes 1 over 0 (60-62); compute (65-70, 72-77).
* Figures: write_ok (1 if q ends at the written value after each of W1..W3, else 0),
* q_margin_v (worst |q - qb| 1.5 ns after wl falls, W1..W3), disturb_v (worst dip of the high
* storage node or rise of the low one during the compute windows), branch_tau_ns (worst lag of
* bp behind its driving rail at 63% of VREF, rising edges; for a linear branch this lag is
* R * Cu whatever the rail's edge), branch_tau_fall_ns (same at 37%,
* falling edges), x_rise_ns (row-driver output 10-90%), write_margin_v (static write margin
* of a second bitcell: wl = blb = VDD, bl ramped slowly from VDD to 0 with q = 1 stored; the
* bl level at which q falls through VDD/2).
.include cells/bitcell.sp
.include cells/rowdrv.sp

.option method=gear reltol=1e-4

* supplies: VDD ideal at the cell; VREF through 20 ohm + 20 pF; VCM through 200 ohm + 5 pF
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 20
cref vref 0 20p
vcms vcms 0 {0.6*vdd}
rcm vcms vcm 200
ccm vcm 0 5p

* device under test, with the wire loads the array gives each line
xdut wl bl blb x0 xb0 col vdd 0 bitcell
XWX x0 0 cparasitic c=2f
XWXB xb0 0 cparasitic c=2f
XWWL wl 0 cparasitic c=2f
XWBL bl 0 cparasitic c=9.6f
XWBLB blb 0 cparasitic c=9.6f
* col: the rest of the column, about 265 fF (MIM 13.2 um square = 263 fF + 2 fF wire), and VCM
XCL col 0 cap_cmim w=13.2u l=13.2u
XWCOL col 0 cparasitic c=2f
* col held at the vcm node (in place of a closed reset switch): Cu then works into 5 pF, the
* slower case for the branch than a floating col
rcol col vcm 1

* row driver on VREF: in0 and compute from VDD-level bench sources through kit inverters
vin inb_s 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 11n 0 11.05n {vdd} 24n {vdd} 24.05n 0 31n 0 31.05n {vdd}
+ 44n {vdd} 44.05n 0 51n 0 51.05n {vdd} 64n {vdd} 64.05n 0 71n 0 71.05n {vdd})
XIIN in0 inb_s vdd 0 sg13g2_inv_1
vcp cpb_s 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 17n 0 17.05n {vdd}
+ 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0 37n 0 37.05n {vdd}
+ 45n {vdd} 45.05n 0 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0 57n 0 57.05n {vdd}
+ 65n {vdd} 65.05n 0 70n 0 70.05n {vdd} 72n {vdd} 72.05n 0 77n 0 77.05n {vdd})
XICP compute cpb_s vdd 0 sg13g2_inv_2
xrd in0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 compute
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15 vref 0 rowdrv

* write drivers on VDD: bl = d, blb = not d; wl from a kit inverter
vd d_s 0 pwl(0 0 19n 0 19.05n {vdd} 39n {vdd} 39.05n 0 59n 0 59.05n {vdd})
XID1 db d_s vdd 0 sg13g2_inv_1
XIBL bl db vdd 0 sg13g2_inv_1
XIBLB blb d_s vdd 0 sg13g2_inv_1
vwl wlb_s 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 20n {vdd} 20.05n 0 22n 0 22.05n {vdd}
+ 40n {vdd} 40.05n 0 42n 0 42.05n {vdd} 60n {vdd} 60.05n 0 62n 0 62.05n {vdd})
XIWL wl wlb_s vdd 0 sg13g2_inv_1

* static write margin: a second bitcell, wl held high by a kit inverter, blb at VDD and bl
* ramped from VDD to 0 over 70 ns (quasi-static) by bench sources through 50 ohm
xwm wlm blm blbm 0 0 vcm vdd 0 bitcell
XIWM wlm 0 vdd 0 sg13g2_inv_1
vblm blm_s 0 pwl(0 {vdd} 5n {vdd} 75n 0)
rblm blm_s blm 50
vblbm blbm_s 0 {vdd}
rblbm blbm_s blbm 50

* defined start (W0 writes the first cell again)
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xwm.q)={vdd} v(xwm.qb)=0

.save v(xdut.q) v(xdut.qb) v(xdut.bp) v(x0) v(xb0) v(wl) v(vrefs) v(vdd) v(xwm.q) v(blm)
.tran 5p 80n

.control
run
let vd = v(vdd)[0]
let vr = v(vrefs)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let fail = 0
* ---- writes: q sampled 1.5 ns after wl falls ----
meas tran q1 find v(xdut.q) at=23.5n
meas tran qb1 find v(xdut.qb) at=23.5n
meas tran q2 find v(xdut.q) at=43.5n
meas tran qb2 find v(xdut.qb) at=43.5n
meas tran q3 find v(xdut.q) at=63.5n
meas tran qb3 find v(xdut.qb) at=63.5n
let write_ok = 0
if q1 > hi
  if q2 < lo
    if q3 > hi
      let write_ok = 1
    end
  end
end
let m1 = abs(q1 - qb1)
let m2 = abs(q2 - qb2)
let m3 = abs(q3 - qb3)
let q_margin_v = m1
if m2 < q_margin_v
  let q_margin_v = m2
end
if m3 < q_margin_v
  let q_margin_v = m3
end
* ---- compute disturb: windows with q = 0 (A: 4.5-18.5, C: 44.5-58.5), q = 1 (B, D) ----
meas tran qmaxa max v(xdut.q) from=4.5n to=18.5n
meas tran qbmina min v(xdut.qb) from=4.5n to=18.5n
meas tran qmaxc max v(xdut.q) from=44.5n to=58.5n
meas tran qbminc min v(xdut.qb) from=44.5n to=58.5n
meas tran qminb min v(xdut.q) from=24.5n to=38.5n
meas tran qbmaxb max v(xdut.qb) from=24.5n to=38.5n
meas tran qmind min v(xdut.q) from=64.5n to=78.5n
meas tran qbmaxd max v(xdut.qb) from=64.5n to=78.5n
let dv = vector(8)
let dv[0] = qmaxa
let dv[1] = vd - qbmina
let dv[2] = qmaxc
let dv[3] = vd - qbminc
let dv[4] = vd - qminb
let dv[5] = qbmaxb
let dv[6] = vd - qmind
let dv[7] = qbmaxd
let disturb_v = vecmax(dv)
* ---- branch lag at 63% (rising) and 37% (falling) of VREF ----
let v63 = 0.632*vr
let v37 = 0.368*vr
* q = 1: x0 drives bp (B at 25 ns, D at 65 ns); q = 0: xb0 drives bp (A at 12 ns, C at 52 ns)
meas tran txb when v(x0)=v63 rise=1 from=24n to=31n
meas tran tpb when v(xdut.bp)=v63 rise=1 from=24n to=31n
meas tran txd when v(x0)=v63 rise=1 from=64n to=71n
meas tran tpd when v(xdut.bp)=v63 rise=1 from=64n to=71n
meas tran txa when v(xb0)=v63 rise=1 from=11n to=18n
meas tran tpa when v(xdut.bp)=v63 rise=1 from=11n to=18n
meas tran txc when v(xb0)=v63 rise=1 from=51n to=58n
meas tran tpc when v(xdut.bp)=v63 rise=1 from=51n to=58n
meas tran fxb when v(x0)=v37 fall=1 from=29n to=36n
meas tran fpb when v(xdut.bp)=v37 fall=1 from=29n to=36n
meas tran fxa when v(xb0)=v37 fall=1 from=16n to=23n
meas tran fpa when v(xdut.bp)=v37 fall=1 from=16n to=23n
let tv = vector(4)
let tv[0] = tpb - txb
let tv[1] = tpd - txd
let tv[2] = tpa - txa
let tv[3] = tpc - txc
let branch_tau_ns = 1e9*vecmax(tv)
let fv = vector(2)
let fv[0] = fpb - fxb
let fv[1] = fpa - fxa
let branch_tau_fall_ns = 1e9*vecmax(fv)
* row-driver output edge, 10-90% of VREF, loaded by the branch (B)
let v10 = 0.1*vr
let v90 = 0.9*vr
meas tran tx10 when v(x0)=v10 rise=1 from=24n to=31n
meas tran tx90 when v(x0)=v90 rise=1 from=24n to=31n
let x_rise_ns = 1e9*(tx90 - tx10)
* static write margin
let vh = 0.5*vd
meas tran twm when v(xwm.q)=vh fall=1 from=5n to=75n
meas tran write_margin_v find v(blm) at=twm
print write_ok q_margin_v disturb_v branch_tau_ns branch_tau_fall_ns x_rise_ns write_margin_v

.endc
.end
