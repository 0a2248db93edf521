* comparator: NMOS-input StrongARM with its NOR2 clock gate, 6-bit capacitive offset trim
* and an SR latch (NOR2) behind one inverter a side. out = 1 when inp > inn (plus the trimmed offset).
* phi = NOR2(clk, NOT cmp_en): evaluates only in the clock's low half and only when enabled;
* phi low = reset (integrating nodes and latch outputs precharged to vdd).
* Trim: side A (switched by trim[5:0]) on the integrating node of the inp device, side B
* (switched by the complement) on the inn device's node; the total load is constant and the
* offset falls as the code rises (code 0: out = 1 at inp = inn; code 63: out = 0).
.subckt comparator inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss

* ---- clock gate ----------------------------------------------------------------------
Xenb  en_b cmp_en vdd vss sg13g2_inv_1          $ cmp_en_b; drives one NOR2 input only
Xgate phi0 clk en_b vdd vss sg13g2_nor2_1       $ NOR2(clk, cmp_en_b)
Xphi  phi phi0 vdd vss sg13g2_buf_4             $ phi: drives tail, precharge gates and the kick dummies (~40 fF)

* ---- StrongARM core ------------------------------------------------------------------
XMt   tail phi vss vss sg13_lv_nmos w=6u l=0.13u ng=3    $ tail: 6 um for the decision time with wire loads and the trim range at ss
XM11  tail phi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ tail precharge: same start every firing
XM1   dia inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4     $ input pair: W*L = 2.4 um^2, sigma(dVt) ~3.6 mV
XM2   dib inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4     $ input pair, own instance (mismatch)
XK1   phi inp phi vss sg13_lv_nmos w=4u l=0.3u ng=2     $ kick compensation on inp
XK2   phi inn phi vss sg13_lv_nmos w=4u l=0.3u ng=2     $ kick compensation on inn
XM3   lata latb dia vss sg13_lv_nmos w=2u l=0.2u ng=2    $ latch NMOS: L 0.2 for matching, ref. to input / integration gain
XM4   latb lata dib vss sg13_lv_nmos w=2u l=0.2u ng=2    $ latch NMOS
XM5   lata latb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2    $ latch PMOS
XM6   latb lata vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2    $ latch PMOS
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
Xsr1  q  sb qb vdd vss sg13g2_nor2_2            $ NOR2 latch: q = 1 after a set; drive 2 as its twin
Xsr2  qb sa q  vdd vss sg13g2_nor2_2            $ drive 2: after a reset qb rises through two series PMOS (decision time)
Xob   out qb vdd vss sg13g2_inv_1               $ out from qb: a set reaches it through three stages

* ---- trim bank -----------------------------------------------------------------------
* A unit is two MIMs in series (node -> bp -> vss) and its switch grounds bp: off, the series
* pair hangs on the node, on, the upper MIM alone. Bit 0 is a half unit, one upper MIM over
* three lower ones. Side A sits on dia by trim[k], side B on dib by its complement, so the
* total load stays constant. A unit weighs Cu^2/(Cu + Cl): the lower MIM is the kit's smallest
* (MIM.f) and the upper one 6% larger, for a range of +-41 mV at ss_pass_bcs against a largest
* step of 3.7 mV at ff_pass_wcs, as drawn (5 sigma of the raw offset and the kick need about
* 30 mV).
* In integration bp is held by its switch alone, and a unit weighs less the more its switch's
* R and drain junction load bp. So every unit has its own 0.3 um switch of one finger (m: one
* mismatch draw, which enters a weight only through R), the same R and junction a unit at
* every bit, and the half unit 0.6 um, twice a unit's, as one MIM of C couples into a weight
* of C/4. Switches shared by a bit's units, with W in proportion and more fingers for the
* upper bits, left bit 5 heavy: a step of 3.8 mV at 31 to 32 against 2.7 mV at ff_pass_wcs
* (design notes).

Xtb0  trb0 trim0 vdd vss sg13g2_inv_1           $ complement for side B
Xtb1  trb1 trim1 vdd vss sg13g2_inv_1
Xtb2  trb2 trim2 vdd vss sg13g2_inv_1
Xtb3  trb3 trim3 vdd vss sg13g2_inv_1
Xtb4  trb4 trim4 vdd vss sg13g2_inv_1
Xtb5  trb5 trim5 vdd vss sg13g2_inv_1
XSa0  bpa0 trim0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        $ half unit: twice a unit's switch
XCa0_0 dia bpa0 cap_cmim w=1.14u l=1.22u
XDa0_0 bpa0 vss cap_cmim w=1.14u l=1.15u
XDa0_1 bpa0 vss cap_cmim w=1.14u l=1.15u
XDa0_2 bpa0 vss cap_cmim w=1.14u l=1.15u
XSa1  bpa1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ one 0.3 um switch a unit
XCa1_0 dia bpa1 cap_cmim w=1.14u l=1.22u
XDa1_0 bpa1 vss cap_cmim w=1.14u l=1.15u
XSa2  bpa2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XCa2_0 dia bpa2 cap_cmim w=1.14u l=1.22u
XDa2_0 bpa2 vss cap_cmim w=1.14u l=1.15u
XCa2_1 dia bpa2 cap_cmim w=1.14u l=1.22u
XDa2_1 bpa2 vss cap_cmim w=1.14u l=1.15u
XSa3  bpa3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XCa3_0 dia bpa3 cap_cmim w=1.14u l=1.22u
XDa3_0 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_1 dia bpa3 cap_cmim w=1.14u l=1.22u
XDa3_1 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_2 dia bpa3 cap_cmim w=1.14u l=1.22u
XDa3_2 bpa3 vss cap_cmim w=1.14u l=1.15u
XCa3_3 dia bpa3 cap_cmim w=1.14u l=1.22u
XDa3_3 bpa3 vss cap_cmim w=1.14u l=1.15u
XSa4  bpa4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XCa4_0 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_0 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_1 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_1 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_2 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_2 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_3 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_3 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_4 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_4 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_5 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_5 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_6 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_6 bpa4 vss cap_cmim w=1.14u l=1.15u
XCa4_7 dia bpa4 cap_cmim w=1.14u l=1.22u
XDa4_7 bpa4 vss cap_cmim w=1.14u l=1.15u
XSa5  bpa5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XCa5_0 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_0 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_1 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_1 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_2 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_2 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_3 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_3 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_4 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_4 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_5 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_5 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_6 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_6 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_7 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_7 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_8 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_8 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_9 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_9 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_10 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_10 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_11 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_11 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_12 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_12 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_13 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_13 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_14 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_14 bpa5 vss cap_cmim w=1.14u l=1.15u
XCa5_15 dia bpa5 cap_cmim w=1.14u l=1.22u
XDa5_15 bpa5 vss cap_cmim w=1.14u l=1.15u
XSb0  bpb0 trb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XCb0_0 dib bpb0 cap_cmim w=1.14u l=1.22u
XDb0_0 bpb0 vss cap_cmim w=1.14u l=1.15u
XDb0_1 bpb0 vss cap_cmim w=1.14u l=1.15u
XDb0_2 bpb0 vss cap_cmim w=1.14u l=1.15u
XSb1  bpb1 trb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCb1_0 dib bpb1 cap_cmim w=1.14u l=1.22u
XDb1_0 bpb1 vss cap_cmim w=1.14u l=1.15u
XSb2  bpb2 trb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XCb2_0 dib bpb2 cap_cmim w=1.14u l=1.22u
XDb2_0 bpb2 vss cap_cmim w=1.14u l=1.15u
XCb2_1 dib bpb2 cap_cmim w=1.14u l=1.22u
XDb2_1 bpb2 vss cap_cmim w=1.14u l=1.15u
XSb3  bpb3 trb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XCb3_0 dib bpb3 cap_cmim w=1.14u l=1.22u
XDb3_0 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_1 dib bpb3 cap_cmim w=1.14u l=1.22u
XDb3_1 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_2 dib bpb3 cap_cmim w=1.14u l=1.22u
XDb3_2 bpb3 vss cap_cmim w=1.14u l=1.15u
XCb3_3 dib bpb3 cap_cmim w=1.14u l=1.22u
XDb3_3 bpb3 vss cap_cmim w=1.14u l=1.15u
XSb4  bpb4 trb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XCb4_0 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_0 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_1 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_1 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_2 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_2 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_3 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_3 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_4 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_4 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_5 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_5 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_6 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_6 bpb4 vss cap_cmim w=1.14u l=1.15u
XCb4_7 dib bpb4 cap_cmim w=1.14u l=1.22u
XDb4_7 bpb4 vss cap_cmim w=1.14u l=1.15u
XSb5  bpb5 trb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XCb5_0 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_0 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_1 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_1 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_2 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_2 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_3 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_3 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_4 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_4 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_5 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_5 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_6 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_6 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_7 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_7 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_8 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_8 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_9 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_9 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_10 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_10 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_11 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_11 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_12 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_12 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_13 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_13 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_14 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_14 bpb5 vss cap_cmim w=1.14u l=1.15u
XCb5_15 dib bpb5 cap_cmim w=1.14u l=1.22u
XDb5_15 bpb5 vss cap_cmim w=1.14u l=1.15u
.ends comparator
