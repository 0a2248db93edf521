* capdac: 5-bit binary capacitive DAC of the column, top plates on col.
* Bit k = 2^(k+1) units Cm (bit 4 = 32 Cm ... bit 0 = 2 Cm) + the half-LSB cap of 1 Cm.
* Cm = one cap_cmim w = l = 1.2 um (1.44 um^2, about 2.35 fF); every Cm is its own instance.
* Each bit's bottom plate is driven by an inverter on VREF/VSS: d_k = 1 -> VSS, d_k = 0 -> VREF
* (reset: all d = 0, all bottom plates at VREF). d_k arrive at VDD level (VDD >= VREF + 0.1 V):
* a high input leaves the VREF-sourced PMOS at Vgs = +0.1 V or more, so it is off.
* The half-LSB cap's bottom plate follows compute (VSS in reset, VREF while compute = 1):
* two inverters on VREF (non-inverting).
* Driver sizes: by the TTC tool (sizing/size_switches.py), the zero-value time constant tau0 of
* each bit's bottom-plate port with col held at VCM, at ss_cold (1.05 V, -20 C, VREF 0.95 V),
* both driver states: budget 0.2 ns for the MSB (a trial settles to 1/8 LSB, ln(8*32) = 5.5 tau,
* within 1 ns of the DAC half cycle); the smaller bits scale with their caps. The tool's table is
* in the design notes.
* col to bottom plate: the drawn array's col strip overhangs each unit's Metal5 bottom plate
* by 0.184 fF a Cm (extraction of the array, 0.368 fF a row of 2 Cm), 7.8% of a unit. Each DAC
* bit carries the same per unit until the DAC is drawn, or count 16 reads 17 or 18. Plain
* capacitors, as in the extraction they stand for: cparasitic would move 10% with the cap
* corner and the extraction does not, a 0.8% gain error at ss_cold and ff_hot.
.subckt capdac col d0 d1 d2 d3 d4 compute vref vss
* ---- bit 4: 32 Cm
XN4 bp4 d4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1   $ pull-down of 32 Cm: TTC tau0 0.062 ns at ss_cold (budget 0.2; 0.6u gives about 2x)
XP4 bp4 d4 vref vref sg13_lv_pmos w=4u l=0.13u ng=1   $ pull-up to VREF: TTC tau0 0.067 ns at ss_cold (PMOS/NMOS 10/3 for equal edges)
Cov4 col bp4 5.888f   $ overhang of 32 Cm
XC4_0 col bp4 cap_cmim w=1.2u l=1.2u
XC4_1 col bp4 cap_cmim w=1.2u l=1.2u
XC4_2 col bp4 cap_cmim w=1.2u l=1.2u
XC4_3 col bp4 cap_cmim w=1.2u l=1.2u
XC4_4 col bp4 cap_cmim w=1.2u l=1.2u
XC4_5 col bp4 cap_cmim w=1.2u l=1.2u
XC4_6 col bp4 cap_cmim w=1.2u l=1.2u
XC4_7 col bp4 cap_cmim w=1.2u l=1.2u
XC4_8 col bp4 cap_cmim w=1.2u l=1.2u
XC4_9 col bp4 cap_cmim w=1.2u l=1.2u
XC4_10 col bp4 cap_cmim w=1.2u l=1.2u
XC4_11 col bp4 cap_cmim w=1.2u l=1.2u
XC4_12 col bp4 cap_cmim w=1.2u l=1.2u
XC4_13 col bp4 cap_cmim w=1.2u l=1.2u
XC4_14 col bp4 cap_cmim w=1.2u l=1.2u
XC4_15 col bp4 cap_cmim w=1.2u l=1.2u
XC4_16 col bp4 cap_cmim w=1.2u l=1.2u
XC4_17 col bp4 cap_cmim w=1.2u l=1.2u
XC4_18 col bp4 cap_cmim w=1.2u l=1.2u
XC4_19 col bp4 cap_cmim w=1.2u l=1.2u
XC4_20 col bp4 cap_cmim w=1.2u l=1.2u
XC4_21 col bp4 cap_cmim w=1.2u l=1.2u
XC4_22 col bp4 cap_cmim w=1.2u l=1.2u
XC4_23 col bp4 cap_cmim w=1.2u l=1.2u
XC4_24 col bp4 cap_cmim w=1.2u l=1.2u
XC4_25 col bp4 cap_cmim w=1.2u l=1.2u
XC4_26 col bp4 cap_cmim w=1.2u l=1.2u
XC4_27 col bp4 cap_cmim w=1.2u l=1.2u
XC4_28 col bp4 cap_cmim w=1.2u l=1.2u
XC4_29 col bp4 cap_cmim w=1.2u l=1.2u
XC4_30 col bp4 cap_cmim w=1.2u l=1.2u
XC4_31 col bp4 cap_cmim w=1.2u l=1.2u
* ---- bit 3: 16 Cm
XN3 bp3 d3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ half of bit 4 for half the caps: TTC tau0 0.067 ns at ss_cold
XP3 bp3 d3 vref vref sg13_lv_pmos w=2u l=0.13u ng=1   $ TTC tau0 0.066 ns at ss_cold
Cov3 col bp3 2.944f   $ overhang of 16 Cm
XC3_0 col bp3 cap_cmim w=1.2u l=1.2u
XC3_1 col bp3 cap_cmim w=1.2u l=1.2u
XC3_2 col bp3 cap_cmim w=1.2u l=1.2u
XC3_3 col bp3 cap_cmim w=1.2u l=1.2u
XC3_4 col bp3 cap_cmim w=1.2u l=1.2u
XC3_5 col bp3 cap_cmim w=1.2u l=1.2u
XC3_6 col bp3 cap_cmim w=1.2u l=1.2u
XC3_7 col bp3 cap_cmim w=1.2u l=1.2u
XC3_8 col bp3 cap_cmim w=1.2u l=1.2u
XC3_9 col bp3 cap_cmim w=1.2u l=1.2u
XC3_10 col bp3 cap_cmim w=1.2u l=1.2u
XC3_11 col bp3 cap_cmim w=1.2u l=1.2u
XC3_12 col bp3 cap_cmim w=1.2u l=1.2u
XC3_13 col bp3 cap_cmim w=1.2u l=1.2u
XC3_14 col bp3 cap_cmim w=1.2u l=1.2u
XC3_15 col bp3 cap_cmim w=1.2u l=1.2u
* ---- bit 2: 8 Cm
XN2 bp2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ TTC tau0 0.069 ns at ss_cold
XP2 bp2 d2 vref vref sg13_lv_pmos w=1u l=0.13u ng=1   $ TTC tau0 0.065 ns at ss_cold
Cov2 col bp2 1.472f   $ overhang of 8 Cm
XC2_0 col bp2 cap_cmim w=1.2u l=1.2u
XC2_1 col bp2 cap_cmim w=1.2u l=1.2u
XC2_2 col bp2 cap_cmim w=1.2u l=1.2u
XC2_3 col bp2 cap_cmim w=1.2u l=1.2u
XC2_4 col bp2 cap_cmim w=1.2u l=1.2u
XC2_5 col bp2 cap_cmim w=1.2u l=1.2u
XC2_6 col bp2 cap_cmim w=1.2u l=1.2u
XC2_7 col bp2 cap_cmim w=1.2u l=1.2u
* ---- bit 1: 4 Cm
XN1 bp1 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum width: TTC tau0 0.040 ns at ss_cold
XP1 bp1 d1 vref vref sg13_lv_pmos w=0.5u l=0.13u ng=1   $ TTC tau0 0.064 ns at ss_cold
Cov1 col bp1 0.736f   $ overhang of 4 Cm
XC1_0 col bp1 cap_cmim w=1.2u l=1.2u
XC1_1 col bp1 cap_cmim w=1.2u l=1.2u
XC1_2 col bp1 cap_cmim w=1.2u l=1.2u
XC1_3 col bp1 cap_cmim w=1.2u l=1.2u
* ---- bit 0: 2 Cm
XN0 bp0 d0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum width: TTC tau0 0.020 ns at ss_cold
XP0 bp0 d0 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1   $ TTC tau0 0.052 ns at ss_cold
Cov0 col bp0 0.368f   $ overhang of 2 Cm
XC0_0 col bp0 cap_cmim w=1.2u l=1.2u
XC0_1 col bp0 cap_cmim w=1.2u l=1.2u
* ---- half-LSB cap: 1 Cm, bottom plate follows compute
XNh1 hb compute vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ first inverter on VREF
XPh1 hb compute vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1
XNh2 bph hb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum width: TTC tau0 0.026 ns at ss_cold
XPh2 bph hb vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1   $ TTC tau0 0.013 ns at ss_cold
Covh col bph 0.184f   $ overhang of 1 Cm
XCh col bph cap_cmim w=1.2u l=1.2u
.ends capdac
