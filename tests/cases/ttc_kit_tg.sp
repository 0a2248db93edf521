* Transmission gate of kit MOS devices charging a MIM capacitor and a wire load
* (the kit models come from a header: cornerMOSlv.lib mos_tt, cornerCAP.lib cap_typ)
vdd vdd 0 1.2
vin in 0 dc 0.6
* d g s b; both devices on at mid-rail
xn in vdd out 0 sg13_lv_nmos w=1u l=0.13u
xp in 0 out vdd sg13_lv_pmos
+ w=2u l=0.13u
* 10 um x 10 um MIM on out, and an estimated wire load
xc out 0 cap_cmim w=10u l=10u
xw out 0 cparasitic c=5f
.end
