* The comparator's surroundings, shared by the timing bench and the trim bench.
* inp is the column node, floating-like: a 240 fF MIM whose bottom plate is the DAC's step
* source through 20 ohm, DC set through 10 Mohm (about 2.7 us). inn is VCM (0.6 vdd) through
* 200 ohm and 5 pF. The clock is 200 MHz through 50 ohm with 50 ps edges, rising at k * 5 ns;
* cmp_en and the trim code come through kit inverters, as the SAR's buffers drive them; cmp_en
* is high from 0.3 ns, in the first cycle's high half.

.param vcm = {0.6*vdd}
.option method=gear reltol=1e-4
.nodeset v(xdut.q)=0

Vsup vdd 0 {vdd}

* CLOCK AND ENABLE
Vclk clks 0 PULSE(0 {vdd} 0 50p 50p 2.45n 5n)
Rclk clks clk 50
Vens ens 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
Xen cmp_en ens vdd 0 sg13g2_inv_1

* COLUMN NODE
Vcb cbs 0 PWL(0 0 1n 0) AC 1
Rcb cbs cb 20
XCcol inp cb cap_cmim w=12.6u l=12.6u
Vcol cols 0 {vcm}
Rcol cols inp 10meg

* VCM
Vvcm vcms 0 {vcm}
Rvcm vcms inn 200
Cvcm inn 0 5p

* TRIM CODE (pin = NOT source)
Vt0 t0s 0 {vdd}
Vt1 t1s 0 {vdd}
Vt2 t2s 0 {vdd}
Vt3 t3s 0 {vdd}
Vt4 t4s 0 {vdd}
Vt5 t5s 0 {vdd}
Xt0 trim0 t0s vdd 0 sg13g2_inv_1
Xt1 trim1 t1s vdd 0 sg13g2_inv_1
Xt2 trim2 t2s vdd 0 sg13g2_inv_1
Xt3 trim3 t3s vdd 0 sg13g2_inv_1
Xt4 trim4 t4s vdd 0 sg13g2_inv_1
Xt5 trim5 t5s vdd 0 sg13g2_inv_1

* DEVICE AND ITS LOAD
Xdut inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 comparator
Xld outb out vdd 0 sg13g2_buf_1
XWout out 0 cparasitic c=2f
