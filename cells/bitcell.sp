* bitcell: one compute bitcell of the Roamac column.
* A 6T store (no bitline read: wl is high only to write) steers the bottom plate bp of its
* unit capacitor Cu = 2 Cm through two transmission gates: TG1 passes x when q = 1, TG2 passes
* xb when qb = 1. One TG is always on, so bp is always driven. Top plates (PLUS) on col.
* Corner figures quoted below are from .op runs of single devices at the operating point named.
.subckt bitcell wl bl blb x xb col vdd vss
* ---- 6T store ----
* PU: minimum device; write-ability is PG against PU, so PU is kept weakest (min W, L 0.13u).
XPU1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPU2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* PD: minimum device; no read, so no read-stability ratio to meet; a weak PD also helps the
* rising side of a write.
XPD1 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XPD2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* PG: 2x PU width so that PG pulls the high node below the trip point against PU at sf_cold
* (slow NMOS, fast PMOS, 1.05 V, -20 C), the hardest write corner. Static write margin (bl
* level at which q flips, wl = blb = VDD, slow bl ramp; bitcell bench): 0.26 V at sf_cold
* (0.23-0.30 V over 10 mismatch samples), 0.30 V ss_cold, 0.36 V fs_cold, 0.42 V tt.
XPG1 bl wl q vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPG2 blb wl qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* ---- steering transmission gates ----
* Rising branch (bp -> VREF): carried by the PMOS (source on x, Vsg = VREF); falling (bp -> VSS)
* by the NMOS (source on x, Vgs = VDD). Near mid-swing neither conducts well at ss_cold
* (Vtn + |Vtp| with body effect is about VDD), and a full-rail step charges Cu with the TG
* in saturation, so the step is slew-limited before it is RC-limited. Sizes are set by the
* large-signal step, as the lag of bp behind x at 63% of VREF at ss_cold (bitcell bench, budget
* 0.15 ns): N 0.15u / P 0.15u gave 0.24 ns with sg13g2_nor2_1 row drivers and 0.20 ns with
* sg13g2_nor2_2; N 0.3u / P 0.6u 0.137 ns (0.136-0.147 ns over 10 mismatch samples, too
* close); N 0.4u / P 0.8u 0.120 ns.
* Branch time constant, TTC tool (sizing/size_switches.py, ss_cold): tau0 of the Cu port with x
* held at VREF 0.021 ns, at VSS 0.013 ns (budget 0.15 ns; N 0.15u / P 0.3u would give 0.055 ns),
* but 0.93 ns with x held at mid-swing, where both devices are nearly off: the small-signal
* constant does not bound the full-rail step, so the step above sets the size.
* Gate load that the TGs add to q or qb: one 0.4u NMOS + one 0.8u PMOS gate (about 2 fF).
XN1 x q bp vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 x qb bp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XN2 xb qb bp vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XP2 xb q bp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
* ---- Cu = 2 Cm: two unit MIMs (1.44 um^2 each, MIM.f >= 1.30 um^2), top plate on col ----
XC1 col bp cap_cmim w=1.2u l=1.2u
XC2 col bp cap_cmim w=1.2u l=1.2u
.ends bitcell
