* colsw bench: residue removal, injection on opening, and droop while col floats
* colsw with col on about 270 fF (a MIM load plus a wire estimate), rst and rst_b from kit
* inverters on VDD driven by bench sources with 50 ps edges, VCM from an ideal 0.6 VDD source
* through 200 ohm with 5 pF on the vcm node.
* Sequence (ns): col starts 10 mV above VCM (.ic, switch open); closed 1-11 (2 cycles of
* 5 ns); open at 11; floats 11-57 near VCM. Then the load's bottom plate is stepped so that
* col sits about +0.3 V (59-104) and -0.3 V (106-151) from VCM, the column's extreme swing
* in conversion, for the droop with the switch's full off-voltage across it.
* Figures: residue_mv (|col - vcm| just before opening), injection_mv (col 1 ns after the
* opening edge minus col just before it), droop_mv (col change over the next 45 ns, 12-57),
* droop_swing_mv (worst |col change| over 45 ns at +-0.3 V from VCM); injection_mv and
* droop_mv are signed; the _lsb figures are magnitudes in LSB (LSB = 0.0174 VREF).
.include cells/colsw.sp

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
vcms vcms 0 {0.6*vdd}
rcm vcms vcm 200
ccm vcm 0 5p

xdut col vcm rst rst_b vdd 0 colsw
* col load: MIM 13.2 um square (about 263 fF) + wire estimate 5 fF; the MIM's bottom plate is
* driven from a bench source through 50 ohm (0 V until 58 ns)
XCL col bpl cap_cmim w=13.2u l=13.2u
XWCOL col 0 cparasitic c=5f
vbpl bpl_s 0 pwl(0 0 58n 0 58.05n 0.3 105n 0.3 105.05n -0.3)
rbpl bpl_s bpl 50

* rst = NOT rin_b, rst_b = NOT rin: complementary bench sources into kit inverters on VDD
vrinb rin_b 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd})
vrin rin 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
XIR rst rin_b vdd 0 sg13g2_inv_1
XIRB rst_b rin vdd 0 sg13g2_inv_1

.ic v(col)={0.6*vdd+0.01}
.save v(col) v(vcm) v(vrefs) v(rst) v(rst_b)
.tran 10p 152n

.control
run
let vr = v(vrefs)[0]
let lsb_mv = 1000*0.0174*vr
meas tran c_a find v(col) at=10.9n
meas tran m_a find v(vcm) at=10.9n
meas tran c_b find v(col) at=12n
meas tran c_c find v(col) at=57n
meas tran c_d find v(col) at=59n
meas tran c_e find v(col) at=104n
meas tran c_f find v(col) at=106n
meas tran c_g find v(col) at=151n
let residue_mv = 1000*abs(c_a - m_a)
let injection_mv = 1000*(c_b - c_a)
let droop_mv = 1000*(c_c - c_b)
let dh = abs(c_e - c_d)*1000
let dl = abs(c_g - c_f)*1000
let droop_swing_mv = dh
if dl > dh
  let droop_swing_mv = dl
end
let residue_lsb = residue_mv/lsb_mv
let injection_lsb = abs(injection_mv)/lsb_mv
let droop_lsb = abs(droop_mv)/lsb_mv
let droop_swing_lsb = droop_swing_mv/lsb_mv
print residue_mv injection_mv droop_mv droop_swing_mv residue_lsb injection_lsb droop_lsb droop_swing_lsb lsb_mv
.endc
.end
