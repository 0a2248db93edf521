* colsw: the column reset switch of the Roamac column, a transmission gate from col to vcm.
* rst = 1 closes it; rst_b is its complement; both arrive at VDD level, with aligned edges.
* It only removes a residue (bottom plates are returned first, so col comes back near VCM by
* charge conservation), so it is sized for tau = (R_on + R_vcm) * Ctot <= 3 ns at ss_cold with
* Ctot = 270 fF and R_vcm = 200 ohm: R_on <= 10 kohm at VCM = 0.6 VDD = 0.63 V, 1.05 V, -20 C.
* There the NMOS has Vgs = 0.42 V and is off, and the PMOS (Vsg = 0.63 V) carries.
* R_on below: .op of this TG at VCM = 0.6 VDD, gates at the rails.
.subckt colsw col vcm rst rst_b vdd vss
* PMOS, the conducting side at the slow corner: R_on = 7.5 kohm at ss_cold, so
*   tau = (7.5 k + 0.2 k) * 270 fF = 2.1 ns (10 ns closed leave exp(-4.8) of the residue).
*   Steep in VCM there: R_on = 21 kohm, tau = 5.7 ns at 0.55 VDD; 3.7 kohm, 1.1 ns at 0.65 VDD.
*   Other corners (TG): tt 1.7 kohm, 0.5 ns; ff_hot 0.7 kohm, 0.25 ns; sf_cold 2.6 kohm,
*   0.75 ns; fs_cold 4.6 kohm, 1.3 ns.
* TTC tool (sizing/size_switches.py, ss_cold), the column and sampling network in reset with
*   every MIM, driver and the comparator input as lumped ports: tau = 1/(2 pi f_-3dB) of the
*   all-orders prediction 10.2 / 4.80 / 3.35 / 2.69 / 2.08 ns for W = 1 / 2 / 3 / 4 / 6 um
*   (P = N): 4 um is the smallest within 3 ns.
* Minimum L: for a given R_on the channel charge grows with L^2. Two fingers of 2u.
XP1 col rst_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2
* NMOS, same width as the PMOS: it conducts at tt and ff_hot (Vgs = 0.53 V at ff_hot), and its
* gate overlap and opposite-sign channel charge cancel the PMOS feedthrough and injection on
* opening. Bench (colsw, aligned rst/rst_b edges): with NMOS 1u the opening step was +4.1 mV
* at ss_cold and +7.9 mV at ff_hot; with 4u it is -0.7 mV and +0.1 mV.
* Edge order on opening matters at ff_hot: rst_b rising 100 ps before rst falls gives -1.5 mV,
* 100 ps after +3.5 mV, 200 ps after +5.7 mV (bench variants): rst_b must not lag rst.
XN1 col rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends colsw
