* comparator: NMOS-input StrongARM with its NOR2 clock gate, 5-bit capacitive offset trim
* and an SR latch (NOR2) behind one inverter a side. out = 1 when inp > inn (plus the trimmed offset).
* phi = NOR2(clk, NOT cmp_en): evaluates only in the clock's low half and only when enabled;
* phi low = reset (integrating nodes and latch outputs precharged to vdd).
* Trim: side A (switched by trim[4:0]) on the integrating node of the inp device, side B
* (switched by the complement) on the inn device's node; the total load is constant and the
* offset falls as the code rises (code 0: out = 1 at inp = inn; code 31: out = 0).
.subckt comparator inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 out vdd vss

* ---- clock gate ----------------------------------------------------------------------
Xenb  en_b cmp_en vdd vss sg13g2_inv_1          $ cmp_en_b; drives one NOR2 input only
Xgate phi0 clk en_b vdd vss sg13g2_nor2_1       $ NOR2(clk, cmp_en_b)
Xphi  phi phi0 vdd vss sg13g2_buf_4             $ phi: drives tail, precharge gates and the kick dummies (~40 fF)

* ---- StrongARM core ------------------------------------------------------------------
XMt   tail phi vss vss sg13_lv_nmos w=4u l=0.13u ng=2    $ tail: sets the pair's current
XM11  tail phi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ tail precharge: same start every firing
XM1   dia inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4     $ input pair: W*L = 2.4 um^2, sigma(dVt) ~3.6 mV
XM2   dib inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4     $ input pair, own instance (mismatch)
XK1   phi inp phi vss sg13_lv_nmos w=4u l=0.3u ng=2     $ kick compensation on inp
XK2   phi inn phi vss sg13_lv_nmos w=4u l=0.3u ng=2     $ kick compensation on inn
XM3   lata latb dia vss sg13_lv_nmos w=2u l=0.2u ng=1    $ latch NMOS: L 0.2 for matching, ref. to input / integration gain
XM4   latb lata dib vss sg13_lv_nmos w=2u l=0.2u ng=1    $ latch NMOS
XM5   lata latb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1    $ latch PMOS
XM6   latb lata vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1    $ latch PMOS
XM7   dia phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge of integrating node A
XM8   dib phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge of integrating node B
XM9   lata phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ precharge of latch output A
XM10  latb phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ precharge of latch output B

* ---- SR latch: lata falls when inp wins -> q = 1 ---------------------------------------
* lata and latb each drive one inverter, never the latch itself: an inverter's input load
* is the same on both sides in every state (both low in reset, both starting low in a
* decision), so the load on the regenerating nodes does not depend on the last decision.
* With lata and latb on the NAND2 latch's inputs, the loads differed with the stored state
* and the trip point followed the last decision (design notes).
Xia   sa lata vdd vss sg13g2_inv_1              $ set: high when lata falls
Xib   sb latb vdd vss sg13g2_inv_1              $ reset: high when latb falls
Xsr1  q  sb qb vdd vss sg13g2_nor2_1            $ NOR2 latch: q = 1 after a set
Xsr2  qb sa q  vdd vss sg13g2_nor2_1            $ same cell on the other side
Xob   out q vdd vss sg13g2_buf_1                $ output buffer: drives a bridge + buffer input
Xqbd  qbd qb vdd vss sg13g2_inv_1               $ dummy load on qb: same load as q sees

* ---- trim bank -----------------------------------------------------------------------
* Each unit is two MIMs in series (node -> bp -> vss); the switch grounds bp. Off: the
* series pair, C/2, hangs on the node; on: C. So a unit adds C/2 of load when switched on,
* with capacitors that keep their value as the node falls (no MOS caps). Bit k has 2^k
* units, side A on dia by trim[k], side B on dib by its complement, so the total
* load is constant. Unit C (1.14 x 1.15 um, about 2.2 fF): a step of 3.1-3.3 mV at ss_cold
* and a range of +-48 mV (comparator and offset benches); 3.5 mV mid-code and +-83 mV at
* ff_hot. A 1.5 mV step could not cover 5 sigma plus the systematic kick (design notes).
* Switches: W doubles with the units from bit 1 up (bits 0 and 1 at minimum width), so each
* bit's R_on times its C is about the same and bp is held near vss as the node falls.
Xtb0  trb0 trim0 vdd vss sg13g2_inv_1           $ complement for side B
Xtb1  trb1 trim1 vdd vss sg13g2_inv_1
Xtb2  trb2 trim2 vdd vss sg13g2_inv_1
Xtb3  trb3 trim3 vdd vss sg13g2_inv_1
Xtb4  trb4 trim4 vdd vss sg13g2_inv_1
XSa0  bpa0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCa0_0 dia bpa0 cap_cmim w=1.14u l=1.15u
XDa0_0 bpa0 vss cap_cmim w=1.14u l=1.15u
XSa1  bpa1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCa1_0 dia bpa1 cap_cmim w=1.14u l=1.15u
XDa1_0 bpa1 vss cap_cmim w=1.14u l=1.15u
XCa1_1 dia bpa1 cap_cmim w=1.14u l=1.15u
XDa1_1 bpa1 vss cap_cmim w=1.14u l=1.15u
XSa2  bpa2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCa2_0 dia bpa2 cap_cmim w=1.14u l=1.15u
XDa2_0 bpa2 vss cap_cmim w=1.14u l=1.15u
XCa2_1 dia bpa2 cap_cmim w=1.14u l=1.15u
XDa2_1 bpa2 vss cap_cmim w=1.14u l=1.15u
XCa2_2 dia bpa2 cap_cmim w=1.14u l=1.15u
XDa2_2 bpa2 vss cap_cmim w=1.14u l=1.15u
XCa2_3 dia bpa2 cap_cmim w=1.14u l=1.15u
XDa2_3 bpa2 vss cap_cmim w=1.14u l=1.15u
XSa3  bpa3 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XCa3_0 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_0 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_1 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_1 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_2 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_2 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_3 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_3 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_4 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_4 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_5 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_5 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_6 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_6 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_7 dia bpa3 cap_cmim w=1.14u l=1.15u
XDa3_7 bpa3 vss cap_cmim w=1.14u l=1.15u
XSa4  bpa4 trim4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XCa4_0 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_0 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_1 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_1 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_2 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_2 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_3 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_3 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_4 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_4 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_5 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_5 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_6 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_6 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_7 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_7 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_8 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_8 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_9 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_9 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_10 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_10 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_11 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_11 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_12 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_12 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_13 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_13 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_14 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_14 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_15 dia bpa4 cap_cmim w=1.14u l=1.15u
XDa4_15 bpa4 vss cap_cmim w=1.14u l=1.15u
XSb0  bpb0 trb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCb0_0 dib bpb0 cap_cmim w=1.14u l=1.15u
XDb0_0 bpb0 vss cap_cmim w=1.14u l=1.15u
XSb1  bpb1 trb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCb1_0 dib bpb1 cap_cmim w=1.14u l=1.15u
XDb1_0 bpb1 vss cap_cmim w=1.14u l=1.15u
XCb1_1 dib bpb1 cap_cmim w=1.14u l=1.15u
XDb1_1 bpb1 vss cap_cmim w=1.14u l=1.15u
XSb2  bpb2 trb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCb2_0 dib bpb2 cap_cmim w=1.14u l=1.15u
XDb2_0 bpb2 vss cap_cmim w=1.14u l=1.15u
XCb2_1 dib bpb2 cap_cmim w=1.14u l=1.15u
XDb2_1 bpb2 vss cap_cmim w=1.14u l=1.15u
XCb2_2 dib bpb2 cap_cmim w=1.14u l=1.15u
XDb2_2 bpb2 vss cap_cmim w=1.14u l=1.15u
XCb2_3 dib bpb2 cap_cmim w=1.14u l=1.15u
XDb2_3 bpb2 vss cap_cmim w=1.14u l=1.15u
XSb3  bpb3 trb3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XCb3_0 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_0 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_1 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_1 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_2 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_2 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_3 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_3 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_4 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_4 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_5 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_5 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_6 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_6 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_7 dib bpb3 cap_cmim w=1.14u l=1.15u
XDb3_7 bpb3 vss cap_cmim w=1.14u l=1.15u
XSb4  bpb4 trb4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XCb4_0 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_0 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_1 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_1 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_2 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_2 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_3 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_3 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_4 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_4 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_5 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_5 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_6 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_6 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_7 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_7 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_8 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_8 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_9 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_9 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_10 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_10 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_11 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_11 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_12 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_12 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_13 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_13 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_14 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_14 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_15 dib bpb4 cap_cmim w=1.14u l=1.15u
XDb4_15 bpb4 vss cap_cmim w=1.14u l=1.15u
.ends comparator
