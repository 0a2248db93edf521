Roamac design review
====================

The plan was reviewed five times: before any circuit (R1 to R10), after the column ran on its
schematic (cases 1 to 4 and R11 to R13), on the first landing's tools (R14 to R17), on the
plan of the model, the logic's bench and the flow before they were built (R18 to R22), and on
the plan to draw the remaining blocks, add a sixth trim bit and build sixteen columns (R23 to
R31). Each
finding is a failing case worked by hand or found by running the tools; the plan and the design
changed for every one. The table gives the case, its severity (high: a wrong code or a failed
row; medium: a figure or a cost off its budget; low: a misleading message or document), the fix,
and the test or run that covers it. A run named ``signoff sim BENCH CORNER`` is ``signoff sim
-j 1 signoff/roamac.toml BENCH --corner CORNER --samples 0``; the design notes give the runs'
figures in full. Figures are from the schematic for R1 to R10 and from the extracted array with
schematic blocks from R11 on, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Calibration with colsw closed misses the comparator's kickback on the floating col and
       colsw's injection: 0.8 to 2.5 LSB of one sign at tt and ff_hot.
     - high
     - Each trim trial runs in the conversion frame: colsw open from c3, col floating, the
       comparator fired in c5 to c7, majority of three.
     - offset bench (search in the frame, col on the whole column); column at every corner;
       ``kick_offset_mv`` of the comparator bench (0.43 mV at ss_cold, 5.5 mV at ff_hot).
   * - R2
     - The TTC bandwidth taken as a second-order truncation reads 43% low with sixteen
       identical branches; a floating comparator tail wrecks Q and b2.
     - high
     - Bandwidth from the transfer function carried to all orders; near-floating ports flagged;
       device capacitance as one lumped port a block.
     - tests/test_ttc.py (16 branches within 0.02% of .ac, 1 Gohm node, source follower); ttc
       bench at tt: 0.54% against .ac (row bandwidth, schematic).
   * - R3
     - colsw sized to pull col across its full swing: a dead zone at ss_cold, 25 to 35 um
       devices, injection and leakage over budget.
     - high
     - Bottom plates return first, colsw removes a residue only (tau 3 ns at ss_cold), VCM at
       0.6 VDD.
     - colsw bench at ss_cold and ff_hot (rows colsw_residue, colsw_injection, colsw_droop);
       the planted fault colsw_gates_swapped fails colsw_residue.
   * - R4
     - The half-LSB cap without a polarity gives (count - 1/2) LSB, code = count - 1.
     - high
     - Its bottom plate follows compute (VSS in reset, VREF from compute on).
     - column bench: row half_lsb (+0.50 LSB at tt on the extraction) and the 17 codes.
   * - R5
     - A PMOS-input StrongARM with an NMOS-style gate evaluates while the DAC switches.
     - high
     - NMOS input fixed; the NOR2 clock gate inside the comparator.
     - comparator bench: rows clock_gate_disabled, clock_gate_high_half, clock_gate_enabled at
       tt, ss_cold and ff_hot.
   * - R6
     - Trim sensitivity varies 4 to 8 times over corners: the range fails at ss_cold, the step
       at ff_hot; code 17 flagged as an error.
     - high
     - Trim capacitors that keep their value; step and range at every corner; code 17 passes,
       ``over`` from 18; cal_fail at 0 and 31.
     - comparator bench (trim_step 3.1 mV, trim_range +-48 mV at ss_cold); bench trim with 10
       samples at ff_hot (row trim_covers_ff_hot); the logic bench for 17, 18 and cal_fail is
       pending.
   * - R7
     - The settling bench lacked the row drivers, the compute line and a write.
     - medium
     - The column netlist without the logic, weights written first, timed from the compute edge
       at the row-driver input.
     - ``signoff sim settle ss_cold`` on the extraction: 0.68 ns (row settling, limit 3 ns).
   * - R8
     - The column run's cost: 5 corners and 40 samples of a 5-minute run.
     - medium
     - Run-time target of 1.5 min a run; faults on short benches.
     - Missed: 111 s at tt on one core after five attempts (design notes); on the pending list.
   * - R9
     - Half cycles at the slow corner leave the DAC and the decision without margin.
     - high
     - Budgets per half cycle; the flow's SDC times cmp at T/2 + 1.6 ns.
     - comparator bench: decision_time 1.11 ns at ss_cold (budget 1.2 ns); capdac bench:
       dac_settle; the flow is pending.
   * - R10
     - Sixteen columns calibrating in turn need 1.6 us.
     - medium
     - The search stays bit-parallel: one counter, each column its own bit.
     - Pending: the logic bench with the column count above 1 is not built.
   * - Case 1
     - A bitcell that cannot be overwritten passes a bench that writes once from balance.
     - high
     - The column and settle benches write the complement first, then the pattern.
     - row overwrite (16 rows) at every corner; row bitcell_write at the cold corners.
   * - Case 2
     - The flow does not time dac and cmp_en against the comparator's half cycle.
     - high
     - dac leaves within 1.25 ns of the clock edge, clock tree included; cmp_en settles before
       clk falls; unconstrained outputs fail.
     - Pending with the flow.
   * - Case 3
     - A 5-bit trim of 1.5 mV steps reaches +-23 mV, short of the offset range.
     - high
     - A larger trim unit: 3.1 mV step and +-48 mV at ss_cold; the residual at ff_hot
       (up to 5.9 mV, 0.32 LSB) enters the code-error budget.
     - rows trim_step, trim_range, trim_covers_ff_hot.
   * - Case 4
     - Nothing said that the input word must hold through the whole search.
     - medium
     - The port tables state the window (stable from 1 ns before c4 to the next c0).
     - column bench presents each word in c1.
   * - R11
     - col's TopMetal1 strip overhangs every array unit's bottom plate, which a DAC unit lacks:
       count 16 reads 17 or 18.
     - high
     - Measured on the extraction: 0.184 fF a Cm (7.8%). Every DAC bit carries the same per
       unit; the gain match is a row.
     - row gain_match (array_step bench): +8.1% before the fix, +0.24% to +0.27% after, at
       tt, ss_cold and ff_hot; column on the extraction: codes right at every corner.
   * - R12
     - Dummy MIMs with top plates on vss do not fit beside the col strip; end rows lose a side's
       fringe.
     - medium
     - Dummy rows with top plates on col and bottom plates on vss; cells/array.sp carries them.
     - array LVS (match); row step_spread (0.016% at ss_cold, end rows included).
   * - R13
     - CI does not fit a two-core machine: 41 min and 302 core-min on 8 cores.
     - medium
     - Offset samples test the 4 mV bound in two frames; stimulus as sources; xtrtol 7 where
       codes and first code did not move; block rows at their binding corners; the offset
       bench's clock from c4.
     - ``bash .ci/run`` in a fresh clone, 8 cores: 19 min 42 s and 150 core-minutes; with the
       model, logic and flow 24 min 7 s and 154 core-minutes; both, and the comparisons, in
       the design notes, "Cost of CI". A run pinned to two cores was not made.
   * - R14
     - The TTC tool shorts an inductor silently.
     - medium
     - The tool refuses an inductor, naming it.
     - tests/test_ttc.py: LC ladder refused at the top level and in a subcircuit.
   * - R15
     - The complex-pole note fires on 1e-25 s eigenvalues of capacitor loops; messages name a
       capacitor by its value.
     - low
     - A floor at 1e-9 of the largest time constant; messages name the element and its line.
     - tests/test_ttc.py: capacitor loop, garbled capacitor line.
   * - R16
     - The second-order estimate read 70% low near a doublet while the README said doublets
       cancel in it.
     - low
     - ttc/README.md says where it fails; the all-order bandwidth is the figure.
     - tests/test_ttc.py: doublet case (all orders +0.00%, second order -69.9% against .ac).
   * - R17
     - Input PWL times of four digits collapse after 1 us; kit cells defined twice in the
       column's deck.
     - low
     - PWL times in integer picoseconds with the 50 ps edges kept. The double definitions are
       written by the sign-off command, not by the project (pending, with its reason).
     - tests/test_stimuli.py (strictly increasing PWL, 50 ps edges, no kit cell defined by the
       project); the column log has no PWL warning.
   * - R18
     - The model bench's own transistor run left the comparator off col: Ctot would fall from
       about 270 to 240 fF and count 16 would disagree by 1.7 to 2.5 LSB.
     - high
     - The model bench runs the whole column without the logic (the settle bench's netlist,
       comparator on col, cmp_en low, clock running), and Ctot comes from that column.
     - ``signoff sim model tt``: column_error_lsb 0.0172 LSB, Ctot 285 fF (ss_cold: 0.0167 LSB);
       row model_agreement.
   * - R19
     - Comparator noise from .noise had no bias point: a resolved latch or the metastable point.
     - medium
     - Bias point stated: tail on, latch and precharge off, the pair's drains at the latch's
       turn-on voltage read from a transient at the same corner; referred through the pair's gm
       over 1/(2 T_int), printed as an estimate beside the bound 4kT/(gm T_int).
     - model bench (noise_uv 235.7 against the bound 255.9 uV at tt); tests/test_model.py
       integrates a known white spectrum.
   * - R20
     - A Monte Carlo of 10^6 words cannot show the column's share of missed detections.
     - medium
     - Closed form through the five decisions, summed over the binomial weights of the counts;
       the Monte Carlo checks it with raised noise where both parts pass 100 events.
     - tests/test_detection.py (errors off against the binomial tail; Monte Carlo against the
       closed form); ``make missed-detection`` (nine points within 2.7 sigma).
   * - R21
     - A DAC unit slip or a smaller input pair moves what the model measures, so the model's
       agreement would not move.
     - high
     - The model-moving fault is the half-LSB cap built as 2 Cm, which the equation fixes.
     - [[fault]] tests/faults/capdac_half_lsb_two_units.patch on the model bench: 0.481 LSB at tt,
       row model_agreement fails.
   * - R22
     - A logic bench on the static equation passes cmp_en decoded from the present phase.
     - high
     - The bench's comparator is its latch (changes only at falling clk with cmp_en high, unknown
       before the first firing) and every control is asserted in every phase.
     - bench logic; [[fault]] tests/faults/sar_cmp_en_present_phase.patch fails logic_bench
       (25,634 failed checks; against a static comparator only the 986 cmp_en assertions fail).
   * - R23
     - trim_step was judged at ss_cold only, its best corner (3.1 mV), while the step read
       4.39 mV at tt and 5.4 mV at ff_hot.
     - high
     - Six trim bits; trim_step, trim_monotonic and trim_range judged at tt, ss_cold and ff_hot,
       and recorded at the 18 crossings.
     - rows trim_step, trim_monotonic, trim_range (trim bench, extracted comparator, three
       corners); ``make crossings`` (design notes, "Crossings").
   * - R24
     - The DAC meets gain_match only through six plain capacitors copied from the array's
       extraction, which neither move with the cap corner nor stand where the kit has a MIM.
     - medium
     - Open: the DAC is drawn with the array's unit geometry, after the comparator.
     - gain_match on the two extractions (not yet built).
   * - R25
     - signoff/array.toml names three of the lock's five corners.
     - low
     - Open: every analog configuration gets the five corners with the DAC's drawing.
       signoff/comparator.toml already has all five.
     - ``signoff run signoff/array.toml`` at five corners (not yet built).
   * - R26
     - The row drivers' bench started every cell at q = 0, so half its writes changed nothing
       and no 1-to-0 write was made.
     - medium
     - Each cell starts from the complement of the weight written to it.
     - rowdrv bench: row rowdrv_flips, 16 of 16 rows flipped at sf_cold; rowdrv_writes.
   * - R27
     - trim_step printed the larger of the mid-code and the mean step, which does not bound the
       largest step (some step above 5.50 mV at ff_pass_wcs).
     - high
     - The trim bench bisects code 0, the six single-bit codes and code 63, computes all 63
       steps from the weights and the bank's curvature, and bisects each carry's largest pair.
       The five-bit shortfall was explained first: at ff_pass_wcs its steps alternated 6.7 and
       5.4 mV (bit 0 heavy on its smaller switch) and the mid-code step was 3.4 mV.
     - trim bench at tt, ss_cold, ff_hot; tests/test_trim_weights.py (known weights give known
       steps, a heavy or light bit and a wrong sign show, garbled or missing output fails);
       design notes, "Six trim bits".
   * - R28
     - The comparator's integrating and latch nodes carried no wire load, with 80 ps of margin
       on the decision time.
     - high
     - Estimated loads (10 fF on dia and dib, 2 fF on lata and latb) until drawn; with them the
       decision took 1.206 ns, so the output now comes from qb through one inverter, the SR
       latch's NOR2 gates are drive 2 and the tail is 6 um: 1.056 ns. Judged on the extraction.
     - timing bench at ss_cold on the schematic with the estimates (1.056 ns), then row
       decision_time in signoff/comparator.toml on the extraction (1.122 ns).
   * - R29
     - Sixteen comparators kick one VCM line; the count-dependent part cannot be trimmed and a
       four-column bench on the same VCM cannot fail.
     - high
     - Open: comes with the sixteen-column macro (VCM decoupling in each slice, a scaled
       few-column bench).
     - not yet built.
   * - R30
     - Bisecting every trim code costs about 72 core-minutes at three corners, and CI would
       reach about 270 core-minutes.
     - medium
     - Bit weights in place of 64 bisections, the comparator bench split into a timing and a
       trim bench, trials of two firings at a 50 ps bound; CPU recorded after the extraction.
     - timed ``bash .ci/run`` in a fresh clone (design notes, "Cost of CI").
   * - R31
     - The SAR's port loads are one slice's pins, while in the macro compute and col_rst feed
       sixteen slices and about 110 fF of wire.
     - high
     - Open: comes with the sixteen-column macro (port loads from its floorplan, per-slice
       buffering).
     - not yet built.
