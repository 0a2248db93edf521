# Roamac design notes

Each design failure met while building the column, with its cause and fix, and each recorded
attempt at a missed limit or target. Figures name the run that made them; all are from the
schematic (hand-written cells with estimated wire loads; nothing is drawn or extracted yet).
A run named `signoff sim BENCH CORNER` is `signoff sim -j 1 signoff/roamac.toml BENCH --corner
CORNER --samples 0` on the nominal devices.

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
