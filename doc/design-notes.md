# Roamac design notes

Each design failure met while building the column, with its cause and fix, and each recorded
attempt at a missed limit or target. Figures name the run that made them and say where they
come from. Sections up to "Calibration with colsw closed and in the frame" are from the
schematic of the first landing (hand-written cells with estimated wire loads). From "The drawn
array" on, the array is the extraction of its drawn layout (capacitance only) and the other
blocks are schematics, unless a figure says otherwise. A run named `signoff sim BENCH CORNER`
is `signoff sim -j 1 signoff/roamac.toml BENCH --corner CORNER --samples 0` on the nominal
devices.

## Switch sizes by the TTC tool

The tool (ttc/, generalized time- and transfer-constant analysis) sized the switches at ss_cold
(1.05 V, -20 C, VREF 0.95 V, passives wcs). `make size` (sizing/size_switches.py) prints these
tables; the run below is the one of 2026-12-25 on the cells as committed.

colsw: the column and sampling network in reset (VCM source, 200 ohm and 5 pF, colsw, col with
every MIM, the bitcell TGs, the DAC drivers and the comparator input as lumped ports); tau =
1/(2 pi f_-3dB) of the prediction carried to all orders; budget 3 ns (architecture, "Blocks").

| colsw W (P = N), um | 1 | 2 | 3 | 4 | 6 |
|---|---|---|---|---|---|
| tau, ns | 10.18 | 4.80 | 3.35 | 2.69 | 2.08 |

4 um is the smallest within 3 ns. The largest tau0 ports at 4 um: the VCM node's 5 pF (1.00 ns,
7% of b1), the DAC's bit-4 port (0.70 ns) and each bitcell's Cu port (0.69 ns each, 4.8% of b1).
No port carries the bandwidth alone: col is one node with many caps on it, so b1 is spread and the
second-order truncation would be misleading (the ttc bench shows it, below).

bitcell TGs: tau0 of the Cu port, x held at a DC level, col held at VCM; budget 0.15 ns at the
settled ends.

| TG NMOS / PMOS W, um | tau0 at VSS, ns | tau0 at VREF, ns | tau0 at mid-swing, ns |
|---|---|---|---|
| 0.15 / 0.3 | 0.020 | 0.055 | 1.80 |
| 0.2 / 0.4 | 0.023 | 0.042 | 1.97 |
| 0.3 / 0.6 | 0.017 | 0.028 | 1.34 |
| 0.4 / 0.8 | 0.013 | 0.021 | 0.93 |

The settled ends meet the budget at the smallest size, but at mid-swing both devices are nearly
off at ss_cold (Vtn + |Vtp| is about VDD). The small-signal constant does not bound a full-rail
step, so the bitcell bench's large-signal step set the size (failure 1 below): 0.4 / 0.8 um.

DAC drivers: tau0 of each bit's bottom-plate port, col held at VCM, both driver states; budget
0.2 ns for the MSB (a trial settles to 1/8 LSB, ln(8 x 32) = 5.5 tau, within 1 ns).

| port | C, fF | tau0, bottom plate at VREF, ns | tau0, at VSS, ns |
|---|---|---|---|
| bit 4 (32 Cm; N 1.2 / P 4 um) | 82.2 | 0.067 | 0.062 |
| bit 3 (16 Cm) | 41.1 | 0.066 | 0.067 |
| bit 2 (8 Cm) | 20.5 | 0.065 | 0.069 |
| bit 1 (4 Cm) | 10.3 | 0.064 | 0.040 |
| bit 0 (2 Cm) | 5.1 | 0.052 | 0.020 |
| half-LSB (1 Cm) | 2.6 | 0.013 | 0.026 |

The capdac bench at ss_cold (`signoff sim capdac ss_cold`) settles the MSB trial to 1/8 LSB in
0.39 ns (falling) and 0.41 ns (rising) after d4 reaches the DAC.

## Failures, with cause and fix

1. **bitcell TG too slow with minimum devices.** The bitcell bench at ss_cold gave a 0.24 ns lag
   of the bottom plate behind x (63% of VREF) with N 0.15 / P 0.15 um and sg13g2_nor2_1 row
   drivers, 0.20 ns with sg13g2_nor2_2 (budget 0.15 ns). Cause: near mid-swing the TG is nearly
   off at 1.05 V, so the full-rail step is slew-limited. Fix: N 0.4 / P 0.8 um and nor2_2 drivers,
   0.120 ns (0.3 / 0.6 um gave 0.137 ns, 0.136-0.147 ns over 10 mismatch samples: too close).
2. **colsw injection on opening.** With a 1 um NMOS beside the 4 um PMOS the colsw bench gave
   +4.1 mV at ss_cold and +7.9 mV at ff_hot (budget 0.1 LSB, about 1.7 mV). Cause: the PMOS's
   channel charge and overlap feedthrough were not balanced by the NMOS. Fix: NMOS = PMOS = 4 um:
   -0.67 mV at ss_cold, +0.07 mV at ff_hot.
3. **colsw edge order.** rst_b rising 100 ps after rst falls gave +3.5 mV at ff_hot (200 ps:
   +5.7 mV). Cause: the PMOS still on while the NMOS opens dumps charge one way. Fix: in the
   column rst comes from a kit buffer and rst_b from a kit inverter on the same net, so rst_b
   does not lag.
4. **colsw at VCM = 0.55 VDD.** R_on 21 kohm at ss_cold, tau 5.7 ns against 3 ns. Cause: the dead
   zone of a TG at 1.05 V; only the PMOS conducts, and its overdrive is VCM - |Vtp|. Fix: VCM =
   0.6 VDD everywhere (the plan allows 0.55-0.65 VDD): 7.5 kohm, about 2.1 ns by hand, 2.69 ns
   by the TTC tool with the whole network.
5. **TTC tool, netlist comments.** A `$` inline comment (the kit's and the cells' style) was read
   as nodes. Fix: the parser drops a `$` that follows a space and the rest of its line
   (`$NAME` with no space before stays an environment variable).
6. **TTC tool, a silent floating node.** A node held by nothing at DC gave a huge R at its port
   and wrecked b2 without a word. Fix: such a node stops the run with ngspice's "singular
   matrix: check node" message (a test), `--rshunt` is there for a network that floats on
   purpose, and ports whose tau0 is over 100 times the next are flagged as near-floating, the
   estimates being given with them at their infinite value (tests).
7. **TTC tool, a2 sign.** a2 came out with the wrong sign on a network with a zero. Fix in
   ttc/analysis.py; a test now compares b1, b2, a1 and a2 with the coefficients of the
   determinant on a random six-port network.
8. **TTC tool, BLAS threads.** numpy started one BLAS thread per core beside ngspice on shared
   cores. Fix: the tool sets one BLAS thread before numpy is imported.
9. **Trim step of the plan cannot cover its range.** Five bits at 1.5 mV give at most +-23 mV,
   less than 5 sigma plus the systematic kickback part (+-25 to +-42 mV). Fix: the trim bank's
   unit is larger: step 3.1 mV and range +-48 mV at ss_cold, mid-code step 3.5 mV and range
   +-83 mV at ff_hot (`signoff sim comparator ss_cold`, `... ff_hot`). A residual of one step
   stays within the offset row's 4 mV at ss_cold. Offset bench with mismatch
   (`signoff sim ... offset --corner ss_cold --samples 40`, after the SR latch fix of failure
   10): 40 of 40 within 4 mV, residual 0.19-3.19 mV, trim codes 11-16 (before the fix:
   0.19-3.31 mV, codes 10-16). At ff_hot (`--corner ff_hot --samples 10`): no sample raised
   cal_fail (trim codes 14-16, far from the ends), but the residual exceeded 4 mV in 2 of 10
   samples (at most 5.94 mV; before the fix 4 of 10, 6.06 mV), as the step grows to about
   5 mV there; that is 0.32 LSB in the code error budget, and the offset row is held at
   ss_cold only.
10. **The comparator's trip point followed its last decision.** The comparator bench's test
    (-1/4, +1/4, -1/4 LSB about the trip point found with three firings at one input) did not
    move the output at tt and ff_hot: after a 0, +1/4 LSB still gave 0 (`signoff sim
    comparator tt`, `... ff_hot`); at ss_cold it passed. First guess, tried and wrong: the
    floating bottom plates of the trim bank's off units. They do walk (with NMOS switches to
    vss a plate rests at 0 V, falls to -0.5 V in each firing, and its resting level crept from
    0 to 0.27 V over nine firings at tt), but PMOS switches to vdd, which keep the plates
    reverse-biased, left the test failing with the same numbers, and the operating point at
    ss_cold no longer converged; reverted. Cause: lata and latb drove the NAND2 SR latch
    directly, and a NAND2 input's load (its Miller part) depends on the gate's output, so the
    two regenerating nodes were loaded unequally by the stored decision, a hysteresis of more
    than 4 mV. Fix: one kit inverter on each of lata and latb, into a NOR2 SR latch: both
    inverters are in the same state at every reset and at the start of every decision. The
    test now passes at tt (decision 0.57 ns) and ss_cold (1.11 ns, was 1.09 ns with the
    NAND2 latch; budget 1.2 ns); a row (decision_follows) holds it at every corner.
11. **capdac bench printed lsb_mv in volts.** Fixed in the deck.
12. **offset bench used v(vdd) without saving it.** Found before its first run; fixed.
13. **offset and ttc benches lacked the kit cells.** The command benches got only the listed
    blocks from signoff; the kit cells are now in their cell lists.
14. **offset bench: comparisons in ngspice's control language.** `>` and `<` are redirections
    there; the first full run failed on them. Fix: `gt`, `ge`, `lt`, `le`. Its second run lost
    the bisection's vectors with each transient's plot; they are now made before the first
    analysis, in the const plot.

## Calibration with colsw closed and in the frame (R1)

The calibration runs in the conversion frame: colsw opens at c3, col floats on its full
capacitance, and the comparator fires in the SAR slots c5-c7. The comparator bench shows what a
closed colsw would miss. At ss_cold the trip point with the input floating on about 270 fF and
with it driven through 200 ohm differ by 0.43 mV; at ff_hot by 5.5 mV (`kick_offset_mv`,
`signoff sim comparator ss_cold` and `... ff_hot`). The kick dips the floating input by 17 mV
at ss_cold and 37 mV at ff_hot (peak), against 0.8 and 1.6 mV on the driven VCM side. A trim
found with colsw closed would leave that difference (up to 0.3 LSB at ff_hot) untrimmed, on
top of the colsw injection (below 0.05 LSB by the colsw bench). The offset bench runs the
search in the frame: at ss_cold, nominal devices, it ends at trim 14 with a residual of 0.81 mV
(`signoff sim offset ss_cold`, 2026-12-25), the same code as the logic's own search in the column
bench at ss_cold, tt and ff_hot, which returns all 17 codes right. (Before the SR latch fix of
failure 10 the two searches ended one code apart at ss_cold, 13 and 14.)

## The drawn array

layout/array.py draws the 16 rows of the bitcell and a dummy row at each end: 13.5 x 54.0 um,
a 3 um row pitch set by the two MIM units and their Metal5 space. Every row holds its ten
devices side by side, the PMOS in one n-well strip down the column, two ptaps and a 1.0 x 0.6 um
ntap. The two cap_cmim units of a row sit side by side at the same place in every row, each
with its own Via4, under the col strip (TopMetal1). The dummy rows are the same units with
their bottom plates on vss and their top plates on col. `signoff run signoff/array.toml`
(2026-12-25): DRC clean, LVS matched (196 devices, 53 ports), 229 fF of extracted wiring.

Failures met while drawing, each fixed in the script:
- Metal1 strips under Via1 were below the 0.09 um2 minimum area; the via pads were made taller.
- Via pads wider than their strips and jumpers left Metal1 and Metal2 notches; strips and
  jumpers now match the pad widths.
- The wl track on Metal3 ended 0.005 um past its via, short of the end rule; it was extended.

**Gain match (R11).** The extraction has one capacitor from col to each row's bottom plate
beside its two MIMs: 0.368 fF a row (0.370 fF at row 0), 0.184 fF a Cm, 7.8% of a unit. It is
the col strip over the bottom plate's margin outside the MIM. A narrower strip failed the
TopMetal1 width rule and coupled slightly more (0.375 fF a row). With the DAC as drawn on its
schematic, the array bench gave the mean row step 8.08% above the DAC's bit-0 step at tt,
7.44% at ss_cold and 8.86% at ff_hot, and the column on the extraction returned only 16 codes
at ff_hot (count 16 read as `over`) and a code error of 1 LSB at tt. Fix: every DAC bit carries
0.184 fF a Cm from col to its bottom plate, as plain capacitors like the extraction's (the
kit's cparasitic moves 10% with the cap corner, the extraction does not). Row gain_match
(`signoff sim -j 3 signoff/roamac.toml array_step --corner tt,ss_cold,ff_hot`): +0.25% at tt,
+0.27% at ss_cold, +0.24% at ff_hot; step spread 0.004%, 0.016% and 0.005%. The column on the
extraction then returned all 17 codes right at tt, ss_cold and ff_hot.

**Benches on the extraction.** The extraction names a bitcell's inner nets xc<row>_q, so the
column and rowdrv benches probe those names. The ttc bench stays on the array's schematic: with
the extraction each of its ~900 wiring capacitors became a port, and ngspice grew to 23.6 GB and
was killed after 9 minutes. The bandwidth row is a transistor row in the specification.

**Two rules measured on the drawn array** (`make rules`, layout/rule_margins.py, 2026-12-25):
the farthest N+ outside a well is 2.62 um from a substrate tie (LU.b 20 um, margin 17.4 um); the
smallest space beside a wide line is 0.600 um on Metal5 (0.24 um, margin 0.36 um); no other
layer has a wide line with a neighbour near it. Tried on a test GDS, the kit's KLayout deck
passed two 1 um wide Metal2 lines 0.22 um apart over 10 um, where M2.e asks 0.24 um: its
wide-metal checks are shielded by the lines' own edges. The own script, in CI, catches that
case (its tests), and the pending list carries the deck's gap.

## Cost of CI (R13)

The first landing's CI took 41 min on 8 cores and 302 core-min. `rusage all` on the column run
at tt (schematic, first-landing stimulus) gave 23,128 time points, 79,092 iterations and 195.7 s,
of which 177 s loading the devices (PSP through OSDI, about 2 ms an iteration). On one offset
frame: 1380 time points and 11.3 s, spread evenly at about 45 points a clock half cycle, the
clock edges setting the step.

**Stimulus.** Write drivers and input inverters of the bench became sources through 2 kohm (bl,
blb) and 4 kohm (wl, inputs) with 50 ps edges, writes 2 ns a row, rst_n released at 68.5 ns and
the run 35 ns shorter. The energy no longer counts the bench's input inverters on VDD: 2.82 pJ at
tt against 2.92 pJ (schematic). PWL times are integer picoseconds, so the non-increasing PWL
warnings are gone.

**xtrtol on the column.** Runs on the final netlist (drawn array extracted, DAC with its overhang
capacitors), one core each, 2026-12-25:

| corner | trtol | codes | first code, us | energy, pJ | CPU, s |
|---|---|---|---|---|---|
| tt | 1 (XSPICE default) | 0..16 right | 0.34658 | 2.8592 | 167 |
| tt | xtrtol 7 | 0..16 right | 0.34658 | 2.8618 | 111 |
| ss_cold | 1 | 0..16 right | 0.34658 | 2.2596 | 167 |
| ss_cold | xtrtol 7 | 0..16 right | 0.34658 | 2.2600 | 114 |
| ff_hot | 1 | 0..16 right | 0.34658 | 3.4919 | 175 |
| ff_hot | xtrtol 7 | 0..16 right | 0.34658 | 3.5276 | 122 |

Codes and first code do not move; the energy moves 0.1% at tt and ss_cold and 1.0% at ff_hot.
On the schematic the same comparison gave 3.411, 3.429, 3.433 and 3.449 pJ at ff_hot for trtol
1, 2, 4 and 7, the same drift, so at ff_hot the energy is known to about 1% at any of them. On
the extraction before the DAC fix, xtrtol 7 with reltol 3e-4 gave 3.474 pJ against 3.456 pJ at
trtol 1, no closer. The energy row is held at tt, where it moves
0.09%. We keep xtrtol = 7 and give the energy to 0.01 pJ at tt and to 0.1 pJ elsewhere.
A run with `.tran 0.5n` in place of 0.25n at xtrtol 7 took the same time and moved the energy
(2.787 against 2.822 pJ, schematic), so the bound stays.

**Offset bench.** A mismatch sample runs the search and two frames at -4 mV and +4 mV (7 frames
in place of 13); only the nominal run bisects. The ff_hot row (trim_covers_ff_hot) reads only
cal_fail, so it runs the search alone (bench trim). Options tried on the nominal run (trim code
and residual offset, bisection step 0.125 mV):

| variant | ss_cold | ff_hot | time, 13 frames |
|---|---|---|---|
| gear, reltol 1e-4, as landed (schematic) | 14, 0.8125 mV | 14, 5.1875 mV | 134 s |
| gear, reltol 1e-3 | 14, 0.8125 mV | timestep too small at vref | 83 s |
| gear, reltol 3e-4 | 14, 1.0625 mV | 14, 5.4375 mV | 103 s |
| gear, reltol 1e-4, tstep 0.25 ns | 14, 0.8125 mV | - | 133 s |
| gear, reltol 1e-3, tstep 0.25 ns | 13, 2.8125 mV | - | 79 s |
| trap, reltol 1e-3, tstep 0.25 ns | 14, 0.5625 mV | 14, 5.9375 mV | 70 s |
| frame from c1, operating point for the hold | 14, 0.9375 mV | 14, 5.4375 mV | 112 s |
| extracted array, as landed | 14, 0.9375 mV | 14, 5.4375 mV | 153 s |
| extracted array, clock from c4 | 14, 0.9375 mV | 14, 5.4375 mV | 124 s |

We keep gear at reltol 1e-4 and start the clock at c4: while cmp_en is low the comparator's
clock gate holds it, and the figures did not move. A sample takes about 60 s.

**Block rows** run at their binding corners, each with its reason in signoff/roamac.toml: the
bitcell at the three cold corners, colsw at ss_cold and ff_hot, the DAC at ss_cold, the
comparator at tt, ss_cold and ff_hot. The comparator bench is the long one (about 2 min a run).

**Result.** `bash .ci/run` in a fresh clone with an empty HOME, 8 cores, 2026-12-25, under
`/usr/bin/time -v`: 19 min 42 s wall, 150 core-minutes (user 8,954 s, system 30 s), against 41 min
and 302 core-minutes at the first landing. ngspice's own accounting in that run: the column's 45
runs 89 core-minutes (longest 131 s), the offset bench's 40 samples 42 (63 s a sample), the trim
search's 10 samples at ff_hot 7. The array's DRC, LVS and extraction took under 10 s.

With the model, the logic and the flow added (the same command at commit 2939b18, 2026-12-25):
24 min 7 s wall and 154 core-minutes (user 9,215 s, system 40 s), both configurations SIGNOFF
PASS. The new benches cost little CPU: the model bench 108 s at tt and as much again for its
planted fault, the flow 100 s on two cores, the logic bench and its fault 3 s each. The spec
rows took 21.6 min of the wall time and the faults 1.7 min.

**With six trim bits and the drawn comparator (R30).** The machine of 2026-12-26 is slower than
the one above: the column at tt of commit 5a41127 took 175 s of CPU on it, idle, against 111 s
recorded above, a factor of 1.58. By that factor the CI run of 2939b18 would take about 243
core-minutes here. On this machine, one core each, idle unless said:

| Bench | CPU a run, s | Runs in CI | Note |
|---|---|---|---|
| column | 204 (175 with the five-bit schematic comparator) | 45 | extracted comparator: 145 transistors against 68 in its schematic, 64 of them the unit switches |
| offset, a mismatch sample | 116 (132 with the 50 ns frame) | 40 | six search frames and two bound frames |
| offset, nominal | 174 (230 with the 50 ns frame) | 1 | |
| search, a sample at ff_hot | 92 | 10 | |
| trim | 150 to 160 (schematic); 288 a run in CI under load | 3 | about 170 trials |
| comparator (timing) | 84 | 3, and 1 in signoff/comparator.toml | |
| model | 413 at ss_cold | 2 (tt and its fault) | |
| settle, ttc | 32, 37 | 1 each | |

The offset bench's frames now start at c1 from the operating point with colsw closed, where c1
and c2 leave col: 35 ns in place of 50 ns, the same trim codes and residual (26 and 0.19 mV at
ss_cold; 23 to 26 over two samples at ss_cold, 25 to 27 at ff_hot). Trapezoidal integration at
reltol 1e-3 would have cut another 43 %, but moved the residual from 0.19 to 0.94 mV and stopped
one ff_hot sample with "timestep too small"; gear at reltol 3e-4 cut 25 % and moved a sample's
code by one. Neither was kept. In the column, 100 ps bridge edges in place of 30 ps saved
nothing and reltol 2e-3 saved 6 % but moved the trim code from 27 to 24; neither was kept.
Half the column's time points sit in the 0.25 ns after each clock edge, where the clock, the
bridges and the logic's outputs meet.

The first CI run in a fresh clone (commit 08222e5, 2026-12-26, `bash .ci/run` under
`/usr/bin/time -v`, empty HOME, 8 cores) took 47 min 35 s wall and 327 core-minutes (user
19,568 s, system 68 s); the three configurations ended SIGNOFF PASS. The column's 45 runs took
176 core-minutes of ngspice analysis (235 s a run under load). Both budgets are missed on this
machine (30 min, 200 core-minutes), and with two cores the run would take about 164 minutes,
over CI's 120. The pending list carries it (ci_cost).

## The model and its bench (R18, R19, R21)

The model is model/column.py: col(count) = VCM + (count + 1/2) Cu VREF / Ctot + injection, with
kT/C of col, the residual offset after the search (uniform between zero and one trim step), the
kit's cap_cmim matching (1 %/sqrt(area in um^2), from the kit's capacitor mismatch library,
subcircuit cap_cmim) and the comparator's noise. The model bench (benches/model.py) takes every
parameter from its own block runs at the corner it is given, then runs the column without the
logic (the settle bench's netlist, comparator on col) through 17 frames of c0 to c4 and reads
col at the end of each. Figures below are from `signoff sim model tt` and `signoff sim model
ss_cold`, extracted array with schematic blocks.

| Figure | tt | ss_cold |
|---|---|---|
| column_error_lsb (row: at most 0.25) | 0.0172 | 0.0167 |
| Cu, fF | 5.083 | 5.514 |
| Ctot, fF (charge up; down) | 285.06 (283.65) | 305.70 (302.38) |
| LSB, mV | 17.83 | 17.14 |
| injection, mV | -0.372 | -0.635 |
| trim step, mV | 4.335 | 3.125 |
| raw offset sigma, mV (whole comparator; pair alone; kit formula) | 4.32 (3.36; 3.62) | 4.24 (3.37; 3.59) |
| kT/C, uV rms | 120.6 | 106.9 |
| comparator noise, uV rms, estimate (bound 4kT/(gm T_int)) | 235.7 (255.9) | 175.0 (189.7) |
| T_int, ps; latch turn-on, mV; gm, uS | 127.7; 712.8; 1982 | 297.7; 562.4; 1305 |
| CPU, one core | 108 s | 141 s |

What we learned while building it:

- The remaining error is the coupling of the x and xb lines themselves to col, about 5.6 aF a
  line. One line of every row rises in each compute whatever the count, so the transistors sit
  0.017 LSB above the model at count 0. The Cu run steps both lines and reads 0.2 % high, which
  tilts the error to +0.014 LSB at count 16.
- Ctot depends a little on the direction of the swing (285.06 fF up, 283.65 fF down at tt). The
  model takes the upward swing, which is the one compute makes.
- The input pair alone understates the raw offset: 3.36 mV against 4.32 mV for 40 whole
  comparators at tt. The latch and the trim bank add the rest, so the model takes the whole
  comparator.
- The regeneration read that gives each comparator's raw offset depends on the time step. A
  50 ps step read the spread 13 % high and 10 ps read it 3 % above 5 ps and 2 ps (ten draws), so
  10 ps is kept.
- The trim step read with one firing per trial is 2 % below two firings at tt. One firing took
  the bench from 139 s to 108 s.
- The trim step at tt is 4.3 mV, well above the 1.5 mV that the architecture's comparator row
  asks for at every corner. The own trim_step row holds 4 mV at ss_cold (3.1 mV there), where
  the offset row is. At tt the residual is therefore up to 0.24 LSB, which the missed-detection
  figures below carry.
- The planted slip of the half-LSB cap built as 2 Cm (tests/faults/capdac_half_lsb_two_units.patch)
  gives 0.481 LSB at tt, so the model_agreement row fails. A slip in what the model measures
  (a DAC unit, the input pair) would have moved both sides.

## Missed detection (R20)

A preamble word has 16 chips and one column scores it, so its count is 16 minus the chip
errors, and a word is detected when the code reaches the threshold. Random data gives a count of
Binomial(16, 1/2), which sets the false alarms. model/detection.py follows one conversion through
the five decisions in closed form. kT/C and the array's unit mismatch are common to the five
decisions, while comparator noise and the trial word's DAC mismatch are drawn anew in each
(their correlation between decisions is neglected). The residual offset is uniform over one
trim step. The common part and the residual are integrated by quadrature. `make
missed-detection` writes the rates with the column's errors on and off, and checks the closed
form with a Monte Carlo of 10^6 words at seeded points where the channel's misses reach 150
events, with the column's error sources raised until it causes 150 or more.

Figures from `make missed-detection` on the model bench's figures at tt and at ss_cold (the
runs in the table above). In LSB the error sources are, at tt: kT/C 0.0068, comparator noise
0.0132 (estimate), residual up to 0.243, one Cm's mismatch 0.0083; at ss_cold: 0.0062, 0.0102,
0.182 and 0.0083.

| Threshold | Chip error rate | Missed, errors off | Missed, the column's share | False alarm | False alarm, the column's share |
|---|---|---|---|---|---|
| 12 | 1e-2 | 3.98e-7 | below 1e-50 | 3.84e-2 | 4.5e-19 (tt), 2.2e-28 (ss_cold) |
| 13 | 1e-2 | 1.65e-5 | below 1e-50 | 1.06e-2 | 1.6e-18 (tt), 4.1e-27 (ss_cold) |
| 14 | 1e-3 | 5.55e-7 | below 1e-50 | 2.09e-3 | 3.4e-18 (tt), 3.4e-26 (ss_cold) |
| 14 | 1e-2 | 5.08e-4 | below 1e-50 | 2.09e-3 | as above |
| 14 | 1e-1 | 0.211 | below 1e-50 | 2.09e-3 | as above |

The column's Gaussian sources sit at least 0.26 LSB (the half LSB less the largest residual)
from every threshold with a combined sigma near 0.035 LSB, so its share is tiny at every chip
error rate, and errors on and off give the same totals to four digits. Shares this small only
say that these sources do not matter. They are not rates that a measurement could confirm, and
the model has no non-Gaussian tail (a metastable decision, a supply glitch). The false-alarm
share is the larger one because the one-sided residual pushes codes up. The Monte Carlo check
(nine points, 10^6 words each, seeds 1 to 9, error sources raised 6 to 12 times) agreed with the
closed form within 2.7 sigma at tt and 2.6 sigma at ss_cold.

## The logic's bench (R22)

The SAR's bench (benches/logic/) models the comparator as its latch: cmp changes only at a
falling clk edge with cmp_en high, holds otherwise, and is unknown before its first firing. col
follows col_rst, compute and dac by charge conservation from the moment colsw opens. The bench
asserts every control in every phase and checks codes, over, cal_fail at both ends of the trim
range, the trim code that the search rule predicts, valid once a frame, and the first code
within 1 us, at 1 and at 4 columns. The planted slip of cmp_en decoded from the present phase
(tests/faults/sar_cmp_en_present_phase.patch) gave 25,634 failed checks. Against a comparator
that ignores cmp_en and the clock, the same slip failed only the cmp_en assertions (986 a run),
with dac, trim, cal_fail, code and over all passing, so the latch model is what catches it.

- Icarus 13 returns 1 from `$isunknown` on an indexed part-select with a loop variable. The
  column model copies the part-select into a variable first.
- The reset test was tried on a scratch RTL without the reset of code: it counted 525 unknown
  outputs, so it sees a missing reset.
- At one column the new RTL ran in lockstep with the previous one for 200,000 cycles with random
  cmp and random resets, with no difference, and `signoff sim column tt` gave the same codes,
  first code and energy (2.86184 pJ) as before.

**Six trim bits.** The SAR's trim width is a parameter (TRIM_BITS, 6). One one-hot trial bit,
as wide as the wider of the trim and DAC codes, serves the trim search and then the DAC search.
The search takes six frames; cal_fail is raised at code 0 or 63, and the cosim wrapper's output
vector is 23 bits wide. `python3 benches/logic/run.py` (2026-12-26) gave 0 failures in 279,892
checks and 0 unknown outputs: tb_sar 61,821 checks at one column and 154,521 at four, cal_done
346.5 ns and the first valid code 396.5 ns after rst_n rises; the reset test 33 resets at each
column count. Verilator -Wall was clean at 1 and 4 columns, at TRIM_BITS = 5 and on the
wrapper. The test set's 17 offsets are in trim steps and reach trim 0 below the range and with
a positive residual, trim 63 at and beyond the top, and 12 codes inside, with every trim bit
both kept and dropped; with the step at 1.9, 2.2, 2.6 and 4.335 mV the trim codes and the
result were the same. The planted cmp_en slip gave 29,367 failed checks.
- Icarus 13 warned "Static variable initialization requires explicit lifetime" on a variable
  given an initial value inside the reset test's initial block, and the bench fails on any
  compiler message. The variable is declared at module level.
- With TRIM_BITS passed to the SAR by the testbenches, a wrong default (5) still passed the
  bench, while the flow uses the default. The testbenches now rely on the default, so a trim
  port of another width stops the compile.

## The SAR through the stock OpenROAD flow

flow/run.py takes the SAR (one column) through OpenROAD-flow-scripts on sg13g2_stdcell with
CORNERS = slow fast and the kit's own Liberty (slow 1.08 V 125 C, fast 1.32 V -40 C), then
times the routed result in one openroad session at both corners with a 5 % derate
(flow/figures.tcl). The SDC (flow/roamac_sar.sdc) carries the column's timing: dac, trim,
compute and col_rst within 1.25 ns of the clock edge with the clock tree, as a max delay against
the falling edge; cmp_en settled before clk falls; cmp 4.1 ns after the rising edge; the
results 2.0 ns before the next rising edge into the user's logic. rst_n is the asynchronous
reset of a two-flop synchroniser. The figures of the last run (`python3 flow/run.py`, 84 s wall,
100 s of CPU with NUM_CORES = 2): setup slack +0.213 ns (slow), hold slack +0.101 ns (fast),
0 violations. The die is 112.7 x 112.7 um with a 77.3 x 75.6 um core at 69 % use, 260 cells
and 540 fillers (42 flip-flops).

- **Setup from cmp to the trim registers.** The first routed SAR missed setup by 65 ps at the
  slow corner. cmp arrives 4.1 ns after the rising edge, and its cone passed the majority
  vote's two-bit adder and then three buffers in series. Floorplan changes alone moved the
  figure between -190 ps and +8 ps (core use 40 to 70 %, placement density 0.60 to 0.85, setup
  repair margin 0.05 to 0.2 ns, port buffers, restructuring), without touching the SDC. Fix: the
  vote written as votes[1] | (votes[0] & cmp), equal to the sum on every reachable state (votes
  is at most 2), gives +0.213 ns with 60 % core use, density 0.75 and a 0.2 ns setup margin. The
  logic bench gave 0 failures in 228,570 checks after the change.
- **Extraction at the corners.** The platform's extraction rules are nominal only. With the
  kit's max rule set used as it is, the total wiring capacitance came out 2.7 times the
  platform's, and 2.1 times with its min set, so the two sets are not on the platform's scale.
  Their ratio to the kit's own nominal set on this layout is 1.114 and 0.877, so the nominal
  extraction is scaled by 1.12 at the slow corner and 0.88 at the fast one. This choice was made
  after the kit's max set had given -0.265 ns on the first floorplan, so it is recorded here
  with its reason. Without the derate the slow setup slack would read 0.078 ns higher.
- **Routing time.** Tracks at 0.48 / 0.42 um from the core's corner and a layer adjustment of 0.3
  halved global and detailed routing (50 s against 104 s with the platform's settings).
- **Six trim bits.** `python3 flow/run.py` (2026-12-26, 137 s wall, 166 s of CPU): setup slack
  +0.115 ns at slow and +0.591 ns at fast, hold slack +0.102 ns at fast and +0.300 ns at slow,
  0 violations. The die is 115.8 x 115.8 um with an 80.2 x 79.4 um core at 68 % use, 276 cells
  (44 flip-flops). The worst setup path is still cmp to a trim register; the sixth bit took
  0.098 ns of the +0.213 ns.

## Six trim bits (R23, R26 to R28)

Figures in this section are from the schematic comparator with nominal devices, in runs of the
trim bench (`signoff sim -j 1 CONFIG trim --corner C --samples 0`) or of the timing bench
(`... comparator ...`), on 2026-12-26. Runs at a crossing or of a trial cell used a scratch
configuration outside signoff/ that includes crossings/roamac.toml and points the comparator at
a copy of the cell.

**Why five bits fell short at ff.** We bisected the five-bit offset of the cell as landed at
codes 0, 1, 2, 4, 8, 16, 31 and 12 to 19 at ff_pass_wcs (a scratch copy of the comparator bench
with fifteen codes, 487 s of CPU):

| Code | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|
| Offset, mV | 19.21 | 12.47 | 7.10 | 0.28 | -3.12 | -9.99 | -15.44 | -22.41 |

The steps from 12 to 19 are 6.74, 5.37, 6.82, 3.40, 6.87, 5.45 and 6.97 mV, so both things
happen. The steps alternate, because bit 0 is heavy: from code 0 one unit of bit 0 takes
6.47 mV, a unit of bit 1 5.85 mV and a unit of bits 2 to 4 5.14 to 5.27 mV. And the step at
mid-code is short (3.40 mV), because the four lower bits together outweigh bit 4 a unit. The
largest of these steps, 6.97 mV, was above the row's figure of 5.50 mV (the mean step), which
therefore did not bound the largest step.

The cause is the switch. In integration a unit's bottom plate bp is held at vss by its switch
alone while the integrating node falls, in about 100 ps at ff. The more the switch's R and its
drain junction let bp move, the less the unit weighs. Bit 0 had one unit on a minimum switch,
half the R·C a unit of bits 1 to 4 (0.075 um a unit), so it weighed more. Bit 1 (two units on
one 0.15 um switch) was still 14% heavier a unit than bits 2 to 4, whose switches have the same
width a unit; the minimum-width device's own R and junction were not separated. At ss_cold the
nodes fall in about 300 ps, the switches matter less, and the five-bit step met 4 mV there.

**The six-bit bank.** Bit 0 is a half unit (one upper MIM over three lower ones) and every
switch carries the same R and drain junction a unit. The steps below are the trim bench's
(largest of all 63 steps, ff_pass_wcs):

| Cell | Step 31 to 32, mV | Largest step, mV | Range at ff_pass_wcs, mV |
|---|---|---|---|
| switches 0.3 um a unit, one switch a bit (bits 4 and 5 with two and four fingers) | 3.80 | 3.80 | 86.0 |
| one single-finger 0.3 um switch a unit, one bp a unit | 2.67 | 2.99 | 84.1 |
| one single-finger 0.3 um switch a unit, one bp a bit (m in the netlist) | 2.66 | 2.99 | 84.1 |

With shared switches bit 5 was heavy: its four fingers share drains, so a unit of bit 5 had
about half the drain junction of a unit of bits 1 to 3, and a bp with less load swings the unit
further. A switch of one finger a unit gives every unit the same junction and R, and the step
from 31 to 32 fell to 2.66 mV. A bp a unit and a bp a bit gave the same figures, the latter at
0.63 of the CPU time (159 s against 251 s), so the units of a bit share bp and their switches
are one device with m (one mismatch draw, which enters a weight only through R). The half unit's
switch is 0.6 um: one MIM of C couples into a weight of C/4, so the same R would cost it twice
the share of its weight that it costs a unit.

The six bits also carry the estimated wire loads of R28 (10 fF on dia and dib, 2 fF on lata and
latb), which lowered the range: 40.7 mV at ss_cold with the tail at 4 um. Two changes were tried
against the range and the decision time at ss_cold, with the largest step at ff_hot:

| Cell | Range at ss_cold, mV | Largest step at ff_hot, mV | Decision at ss_cold, ns |
|---|---|---|---|
| tail 4 um, upper MIM 1.14 x 1.15 um | 40.7 | 2.87 | 1.128 |
| upper MIM 1.14 x 1.30 um | 45.5 | 3.28 | 1.168 |
| tail 6 um | 43.4 | 3.19 | 1.040 |
| tail 6 um, upper MIM 1.14 x 1.22 um (kept) | 45.9 | 3.42 | 1.056 |

A unit weighs Cu^2/(Cu + Cl), so a larger upper MIM adds weight faster than load. A wider tail
raises the pair's Id/gm, which scales every trim weight, and integrates faster. The kept cell
reads, at the extremes of the crossings, a range of 44.1 mV at ss_pass_bcs and a largest step
of 3.57 mV at ff_pass_wcs, a margin of about 10% on both rows.

**The trim bench (R27, R30).** The offset is bisected at code 0 and 63 (+-200 mV, 14 steps), at
the six single-bit codes about the offset that a binary bank would give, and the steps follow
from the bit weights. The single-bit weights do not add up: at ff_pass_wcs their plain sum fell
5.9% short of the span from code 0 to 63 (5.2% at tt and ss_cold), and the offset falls faster
as the code rises. With the weights scaled to the span, the largest predicted step was 5.66 mV
at 31 to 32 where the bisection gave 3.76 mV, on the cell with shared switches. The bench
therefore treats the offset as a quadratic in the code's summed weight, off(0) - x - q x^2,
with the weights and q from the eight bisections, and then bisects, for each carry, the pair of
codes with its largest predicted step. Every step of that carry is scaled by the bisected pair's
ratio to its prediction. The bisected step of the top carry (31 to 32) was 35 to 40% above the
quadratic's prediction at tt, ss_cold and ff_hot, and the others within 12%, so the
confirmations carry the figure. A trial fires the comparator twice at a 50 ps bound on the time
step: against three firings at 10 ps the step from 31 to 32 moved by 0.03 mV at ff_pass_wcs
(3.794 against 3.763 mV), at 0.37 of the CPU time. A run takes about 150 s of CPU a corner.

**Decision time with the wire loads (R28).** With the estimates in place the decision took
1.206 ns at ss_cold, over the 1.2 ns budget: the set path ran through the set inverter, both
NOR2 gates and the two stages of the output buffer. The output now comes from qb through one
inverter (a set reaches it in three stages), the NOR2 gates are drive 2 (a reset raises qb
through two series PMOS), and the dummy inverter on q went, since the SR latch's own loads no
longer reach the regenerating nodes:

| Output stage | Decision at ss_cold, ns (rise, fall) |
|---|---|
| buf_1 from q, NOR2 drive 1 | 1.206 (1.206, 1.054) |
| inv_1 from qb | 1.171 (0.991, 1.171) |
| inv_1 from qb, NOR2 drive 2 | 1.136 |
| inv_1 from qb, no dummy on q | 1.150 |
| inv_1 from qb, NOR2 drive 2, no dummy on q (kept) | 1.125 (1.003, 1.125) |

With the tail at 6 um and the larger upper MIM the decision takes 1.056 ns.

**The row drivers' bench (R26).** Each cell now starts from the complement of the weight written
to it, and the bench counts the rows whose value changed: 16 of 16 at sf_cold, none holding a
wrong weight (`signoff sim rowdrv sf_cold`, extracted array). Row rowdrv_flips holds it.

**The column with six bits.** `signoff sim column` on the extracted array with the schematic
comparator and its estimates: all 17 codes right at tt, ss_cold and ff_hot, first code
0.39658 us (was 0.34658 us with five frames), trim code 30, 28 and 30, energy 3.175 pJ at tt
(2.86 pJ with five bits). The offset bench at ss_cold ends at trim 28 with a residual of
0.81 mV. The model bench at tt gives model_agreement 0.0173 LSB and a trim step (the larger of
the mid-code step and the mean step) of 2.158 mV, which the logic bench's column model takes.

## The comparator drawn

layout/comparator.py draws the comparator with the kit's PCells and places the kit's standard
cells from the kit's own layouts: 47.8 x 39.1 um. The input pair is one diffusion ordered dummy,
A A B B B B A A, dummy, whose dummies have gate, source and drain on tail; the latch pairs are
interdigitated A B A B on shared poly; the precharge and kick devices sit mirrored beside their
own side. Each trim bank has two columns of units: the upper (C) MIMs face each other under
their own dia TopMetal1 strips and the lower (D) MIMs sit outside, a vss Metal5 shield runs
between the C columns' bp plates, and every unit has its own switch and ptap below it. Bank B
is a mirror instance of bank A. `signoff run signoff/comparator.toml` (2026-12-26): DRC clean,
LVS matched (194 devices, 13 ports), 251 fF of extracted wiring.

| Net | Extracted wiring, fF | Estimate on the schematic (R28) |
|---|---|---|
| dia, dib | 16.6, 16.7 (9.6 of it to the units' own bp plates) | 10 |
| lata, latb | 3.6, 3.7 | 2 |
| inp, inn | 3.7, 3.1 | none |

About 9.6 fF of dia's wiring is TopMetal1 fringe onto each unit's own bp plate, in parallel
with that unit's upper MIM, so it moves with the code rather than loading dia; the fixed part
is about 7 fF.

Failures met while drawing, each fixed in the script:
- Adjacent unit MIMs were 0.59 um apart, under MIM.b (0.60 um); the unit pitch is 1.75 um.
- Vias at wire corners had no 0.05 um end cap; wires now run 0.145 um past each via.
- Two Via1s overlapped where a latch source met a pair drain (V1.a); the source now joins the
  pair's via on Metal1.
- Dummies with their gates on vss stayed in LVS as extra devices. A dummy is dropped only when
  gate, source and drain share one net, so the dummy gates go to tail.
- A latch source was left floating because the script took a via of the other net as its own;
  LVS caught it.
- With the C columns facing at the minimum Metal5 space, bp4 and bp5 coupled 3.2 fF, so a bit's
  weight followed its neighbour's state. The Metal5 shield between the C columns brings it to
  0.003 fF, at 0.45 fF more on dia.
- A TopMetal1 join under the bank, and later a Metal5 bar, added 1.4 to 2 fF from dia to vss.
  The dia strips now join directly below the C columns.
- The first SR latch, with its NOR2 gates on opposite sides of the axis, decided in 1.210 ns at
  ss_cold. The NOR2 pair and the output inverter now sit side by side in a second row, which
  keeps q and qb short.
- The shared vss rail of the two cell rows merged tap contacts into bars (CntB rules); both rows
  sit on the 0.48 um site grid.
- phi's lower branch ran to one side only and coupled 0.42 fF onto inp against 0.22 fF onto inn.
  phi now spreads to both sides alike: 0.34 and 0.27 fF.
- The first drawing followed an earlier schematic (tail 4 um, upper MIMs 1.14 x 1.15 um), and
  LVS found both. The upper MIMs, 1.14 x 1.22 um, are turned a quarter so both columns keep the
  1.75 um pitch; Magic reads them as w=1.22 l=1.14 and LVS matches them on area.
- **Bit 0 heavy.** Bit 0's bp plate ran beside the dia strip over its three lower plates, so it
  took 0.66 fF of dia against 0.29 fF for a unit, and it coupled 0.44 and 0.20 fF to bp1 and
  bp3, which float at about 0.4 of dia when their bits are off: 1.38 mean steps from the
  extracted capacitances. Bit 0 now starts the inner column with its upper MIM at the end of the
  dia strip, so no strip runs beside its other two plates; dia leaves through a gap above bit 0.
  A vss Metal5 frame beside its upper plate gives bp0 the wiring to vss of a unit (2.95 fF
  against 1.9 fF). Attempt 1 (bit 0 at the column's top, dia out below the join) gave a largest
  step of 3.65 mV and a smallest of 1.55 mV at ff_hot; attempt 2 (the kept arrangement without a
  vss bar between the exit pad and bp3) gave 3.48 mV at 55 to 56, bp3's end unit heavy. With the
  bar the trim bench on the extraction reads 3.44 mV at ff_hot, with bit 0 at 0.95 mean steps
  (0.98 at ss_cold).

**On the extraction** (`signoff sim -j 1 signoff/roamac.toml trim --corner C --samples 0` and
the timing bench in `signoff run signoff/comparator.toml`, nominal devices):

| Figure | tt | ss_cold | ff_hot | Schematic with estimated loads |
|---|---|---|---|---|
| largest trim step, mV (row at most 4) | 2.537 | 1.668 | 3.444 | 1.70 (ss_cold), 3.42 (ff_hot) |
| smallest trim step, mV | 1.752 | 1.231 | 2.367 | 1.34, 2.69 |
| trim range, mV (row at least 40) | 66.71 | 44.25 | 87.09 | 45.9, 93.4 |
| decision at ss_cold, ns (row at most 1.2) | | 1.122 (rise 0.995) | | 1.056 |

The decision time grew by 66 ps on the extraction. Removing groups of the extracted wiring
from the netlist and running the falling decision again at ss_cold showed where it goes: dia and
dib's own wiring 45 ps, lata and latb 51 ps, the SR latch and out 60 ps. The 78 ps left to the
budget is about 10 fF on the integrating nodes.

## The column on the drawn comparator

**Operating point in 10 of 40 mismatch samples.** The first CI run with the drawn comparator
(fresh clone at commit 08222e5, 2026-12-26) left the stretch row code_error_mismatch unmeasured:
in 10 of its 40 samples at ss_cold the column's operating point failed (gmin and source stepping,
then "Transient op failed, timestep too small", every node NaN). The 30 others read 0 LSB. An
operating point of the failing sample alone reproduced it; with the comparator's schematic in
place of its extraction it converged. At the operating point col floats (the logic's reset has
not yet closed colsw) and so do the bottom plates of the trim bank's off units. Fix: `.option
rshunt=1e12` in the column deck, 1e12 ohm from every node to ground (0.1 uV on col over a 50 ns
frame). With it both sample 1 (which had failed) and sample 2 at ss_cold returned all 17 codes
right (`signoff sim -j 2 signoff/roamac.toml column --corner ss_cold --samples 2`).

**One LSB high at sf_cold (open).** In the same CI run the column at sf_cold read every count
one code high (code error 1 LSB, within the row's 1 LSB), with the logic's search ending at trim
23, while the offset bench at sf_cold ends at 26 with a residual of 0.94 mV. With the
comparator's schematic in place of its extraction the column at sf_cold read every code right
at trim 28. In conversion the comparator decided "above" with col 0.48 to 0.50 LSB below VCM,
so its offset there was at least 8.4 mV, against 0 to 1.7 mV at the end of the search.
The bottom plates of the trim bank's off units float. A run of the column at sf_cold that
saved them (`signoff sim` on a scratch copy of the column deck) showed their resting levels
(clock high, dia precharged) spread between 0 and +0.43 V, set by whether the unit's switch
opened before or after dia was precharged at the edge that ends c7, and one of them creeping
from +0.07 to +0.14 V over the conversions. Each firing pulls a floating plate down by about
0.45 V, so a plate that rests near 0 V goes well below vss, where its off NMOS switch starts to
conduct with the plate as its source and the unit weighs more. The off units' weight therefore
depends on the firing history, which differs between the search (three firings a trial) and the
conversions, and on a race between the trim update and the precharge. The offset bench starts
every frame from an operating point, so it does not see it. A trial with PMOS switches to vdd,
under which a floating plate rests at or above vdd and every firing pulls it away from
conduction, met convergence failures in the column and the trim bench (as the SR latch study
had, failure 10) and was not finished. The fix wants the off units' plates at a known level
before every firing, or switches that a plate's swing cannot turn on, and the column run at
sf_cold and fs_cold with mismatch; it is listed in signoff/pending.

## Targets and limits missed, with attempts

**Column run time (R8, target 1.5 min on one core).** Not a locked row; recorded here.
1. `.tran 0.1n` with trap, default tolerances: about 7 min at tt (stand-in DAC).
2. `.tran 0.25n`: 3 min 25 s at tt (stand-in DAC). KLU, a looser trtol and gear did not make it
   faster; gear moved the codes, so trap stays.
3. `.tran 0.25n` with the capdac cell: 2 min 29 s at tt (`make column`, 2026-12-25). The time
   goes to the PSP model evaluations (about 13 ms a time point for some 1100 devices), not to
   the logic. Still over 1.5 min.
4. `.tran 0.5n` (a looser bound on the time step): the same codes and figures (energy 2.865
   against 2.867 pJ), 2 min 40 s at tt beside other runs: the bound is not what sets the step
   count; the edges of the clock, the bridges and the comparator do. Kept at 0.25 ns.
5. Stimulus as sources through resistances, writes 2 ns a row, xtrtol = 7, on the extracted
   array: 111 s of CPU at tt, 114 s at ss_cold, 122 s at ff_hot (`signoff sim column`, one
   core each, 2026-12-25; "Cost of CI"). Still over 1.5 min; the device evaluations bound it.

**Trim step at the crossings (own row trim_step, at most 4 mV).** Met at all 18 crossings since
the fourth attempt, six bits as built (largest step 3.68 mV at ff_pass_wcs, range 41.4 mV at
ss_pass_bcs, extracted comparator; "Crossings"). The five-bit bank's best figure was 5.50 mV at
ff_pass_wcs. The range and the mean step of a bank come
from the same two bisections, range = (off0 - off31) / 2 and mean step = (off0 - off31) / 31, so
a 5-bit range is 15.5 mean steps whatever the unit. Over the crossings the mean step runs from
3.03 mV (ss_pass_bcs) to 5.50 mV (ff_pass_wcs), a spread of 1.815, while the two rows together
allow 15.5 x 4 / 40 = 1.55. Scaled so that ff_pass_wcs reads 4.00 mV, the range would fall to
34.2 mV at ss_pass_bcs and 35.3 mV at ss_1v05_m20.
1. The bank's unit was made larger so that the range covers 5 sigma of the raw offset and the
   kickback part (failure 9): step 3.1 mV at ss_cold, but over 4 mV at 12 of the 18 crossings.
2. Five bits with a smaller unit (lower MIM of each unit 1.14 x 1.7 um, the upper unchanged):
   3.92 mV at ff_pass_wcs and 3.84 mV at ss_1v32_85, but the range fell to 36.4 mV at
   ss_1v05_m20 and 35.5 mV at ss_pass_bcs, as the analysis predicts. Not kept.
3. Six bits, a half unit below the present five (one unit MIM over three in parallel, Cu/4,
   with a minimum switch and one more inverter): step 2.68, 2.56, 1.52 and 1.48 mV and range
   84.5, 80.6, 47.8 and 46.3 mV at ff_pass_wcs, ss_1v32_85, ss_1v05_m20 and ss_pass_bcs, and
   the decision took 1.12 ns at ss_1v05_m20. At ff_pass_wcs the half unit is worth about 0.9 of
   the local step rather than 0.5, so the steps near mid-code alternate between 0.41 and
   2.97 mV. The cause is not known. A sixth bit made as an MSB of 32 units (lower MIM
   1.14 x 2.0 um) took 1.54 ns to decide and gave 35.2 mV of range at ss_1v05_m20, because it
   doubles the load on the integrating nodes.
Attempts 2 and 3 ran the comparator bench on scratch copies of the cell and bench, one crossing
at a time (`signoff sim -j 1 ... comparator --corner C --samples 0`, 118-139 s of CPU each).
4. Six bits as built ("Six trim bits"): a half unit of one upper MIM over three lower ones, one
   0.3 um switch a unit (0.6 um for the half unit), the tail at 6 um and the upper MIM 6%
   larger; drawn so that bit 0 couples to dia as a unit does. Largest step 3.68 mV, smallest
   1.12 mV, range 41.4 to 93.0 mV over the 18 crossings on the extraction. The half unit's
   weight at ff in attempt 3 (0.9 of the local step) came from its minimum switch and, once
   drawn, from its bp plate beside the dia strip; both are gone.

## Crossings

We ran each block's short bench once at the crossings of the operating range (specification,
"Crossings"): ss, ff, sf and fs at 1.05 V and 1.32 V, at -20 C and 85 C, VREF 0.95 V at 1.05 V
and 1.05 V at 1.32 V, with the passives wcs beside ss, bcs beside ff and typical beside sf and fs,
as in the sign-off corners. Two more cases set the passives against the transistors: ss_pass_bcs
(ss, bcs, 1.05 V, -20 C, VREF 0.95 V) and ff_pass_wcs (ff, wcs, 1.32 V, 85 C, VREF 1.05 V).
ss_1v05_m20 and ff_1v32_85 are ss_cold and ff_hot under other names and repeat their figures.
All runs are on nominal devices; each run's deck and log are in spec/BENCH/CROSSING of its out
folder.

**Comparator and row drivers, 2026-12-26.** After the comparator was drawn with six trim bits
and the row drivers' bench began each cell from its complement, the comparator's two benches and
rowdrv ran again at all 18 crossings (`signoff sim -j 5 crossings/roamac.toml comparator trim
rowdrv --corner <the 18 crossings> --samples 0 --out build/crossings_cmp`, 27 min wall, 128
core-minutes), the comparator and the array as extracted. Every row held at every crossing:

| Crossing | Largest trim step, mV | Smallest step, mV | Trim range, mV | Bit 0's largest step (budget), mV | Decision, ns |
|---|---|---|---|---|---|
| ss_1v05_m20 | 1.668 | 1.231 | 44.25 | 1.668 (-0.77 to 2.63) | 1.123 |
| ss_1v05_85 | 2.168 | 1.588 | 57.37 | 2.168 (0.23 to 3.42) | 1.057 |
| ss_1v32_m20 | 2.620 | 1.874 | 68.62 | 2.620 (1.11 to 4.02) | 0.554 |
| ss_1v32_85 | 3.080 | 2.128 | 81.65 | 3.043 (2.00 to 4.64) | 0.596 |
| ff_1v05_m20 | 1.947 | 1.429 | 52.11 | 1.941 (-0.19 to 3.09) | 0.583 |
| ff_1v05_85 | 2.592 | 1.770 | 65.05 | 2.426 (0.92 to 3.83) | 0.583 |
| ff_1v32_m20 | 2.820 | 1.996 | 73.14 | 2.755 (1.46 to 4.33) | 0.346 |
| ff_1v32_85 | 3.444 | 2.367 | 87.09 | 3.228 (2.53 to 5.06) | 0.381 |
| sf_1v05_m20 | 1.709 | 1.258 | 45.94 | 1.680 (-0.68 to 2.69) | 0.861 |
| sf_1v05_85 | 2.228 | 1.580 | 58.97 | 2.209 (0.35 to 3.45) | 0.820 |
| sf_1v32_m20 | 2.667 | 1.786 | 69.17 | 2.667 (1.16 to 3.99) | 0.455 |
| sf_1v32_85 | 3.170 | 2.225 | 82.18 | 3.138 (2.16 to 4.81) | 0.491 |
| fs_1v05_m20 | 1.922 | 1.377 | 51.10 | 1.922 (-0.23 to 3.02) | 0.752 |
| fs_1v05_85 | 2.452 | 1.769 | 64.17 | 2.348 (0.70 to 3.76) | 0.742 |
| fs_1v32_m20 | 2.782 | 2.010 | 73.02 | 2.717 (1.38 to 4.30) | 0.420 |
| fs_1v32_85 | 3.389 | 2.303 | 86.65 | 3.244 (2.49 to 5.01) | 0.459 |
| ss_pass_bcs | 1.559 | 1.121 | 41.44 | 1.559 (-0.99 to 2.44) | 1.064 |
| ff_pass_wcs | 3.682 | 2.558 | 92.99 | 3.493 (3.01 to 5.43) | 0.400 |

The limits are a step of at most 4 mV, a smallest step above 0.05 mV, a range of at least
40 mV and a decision within 1.2 ns. The step is largest at ff_pass_wcs (margin 8%), the range
smallest at ss_pass_bcs (margin 3.6%) and the decision slowest at ss_1v05_m20 (margin 77 ps).
Bit 0's largest step lies inside its budget (the largest step of the upper five bits less 4 mV,
up to their smallest step) everywhere. The clock gate rows (no decision while disabled or in the
clock's high half, five in the enabled low halves) and decision_follows held at every crossing,
and so did rowdrv_writes and rowdrv_flips (16 of 16 rows flipped).

**The other blocks, 2026-12-25.** `make crossings J=1` on the schematic cells (58 min on one core),
with capdac and rowdrv run again after the DAC gained the array's overhang capacitors and the
array was drawn (`signoff sim -j 1 crossings/roamac.toml capdac rowdrv ...`, 11 min). Their cells
and benches have not changed since, apart from the row drivers' bench above.

| Block | Row, limit | Over the 18 crossings | Held |
|---|---|---|---|
| bitcell | bitcell_write, at least 1 | 1 at every crossing | yes |
| bitcell | bitcell_branch, at most 0.15 ns | 0.028-0.120 ns (ss_1v05_m20) | yes |
| colsw | colsw_injection, at most 0.1 LSB | 0.0002-0.050 LSB (fs_1v05_m20) | yes |
| colsw | colsw_residue, at most 0.05 LSB | 0-0.0086 LSB (ss_1v05_m20) | yes |
| colsw | colsw_droop, at most 0.125 LSB | 0-0.0025 LSB (ff_1v05_85) | yes |
| capdac | dac_settle, at most 1 ns | 0.18-0.43 ns (ss_1v05_85) | yes |

Where the worst case is not a sign-off corner of the row, the margin is large: colsw injection
is worst at fs_1v05_m20 (fs_cold, 0.050 LSB against 0.040 at ss_cold), and droop at ff_1v05_85
(0.0025 LSB, where the fixed +-0.3 V swing comes closest to the rails).

**Why the step spreads over the crossings.** The trim is a fixed capacitance imbalance on the
integrating nodes, and the StrongARM refers it to its input in proportion to the input pair's
Id/gm in integration. Id/gm rises with VCM (0.6 VDD) and with temperature (Vth of the pair falls
from 0.41 to 0.36 V at ss from -20 C to 85 C), while the LSB follows only VREF. A .op of the
input pair with its tail at the start of integration (gates at VCM, drains at VDD, tail on, five
bits' cell) gave Id/gm of 98 mV at ss_1v05_m20, 129 mV at ss_1v05_85, 121 mV at ff_1v05_m20,
149 mV at ss_1v32_m20, 180 mV at ss_1v32_85, 186 mV at sf_1v32_85, 197 mV at fs_1v32_85 and
201 mV at ff_1v32_85. With five bits the range was 15.5 mean steps and the step spread by 1.8
times over the crossings, so no five-bit unit held both 4 mV and 40 mV; the five-bit run of
2026-12-25 missed trim_step at 12 of the 18 crossings, up to 5.50 mV (mean step) at ff_pass_wcs.
Six bits give 31.5 steps of range, and the spread (2.4 times, 1.56 to 3.68 mV) fits.
