# Roamac review table

Each finding of the plan's design review (R1-R10), the test or run that covers it, and its
status. Runs are `signoff sim -j 1 signoff/roamac.toml BENCH --corner CORNER --samples 0`
(nominal devices, schematic: hand-written cells with estimated wire loads) unless a row says
otherwise; the dates are those of the runs. `signoff run` in CI runs every bench at every corner
and the mismatch samples; its table (build/signoff/roamac/spec/table.md) is the record of a
landing.

| # | Finding | Test or run | Status |
|---|---|---|---|
| R1 | Calibration with colsw closed misses kickback and injection | offset bench: the trim search in the conversion frame, col floating on the whole column (array, DAC, colsw, comparator), then the residual by bisection; column bench at tt, ss_cold and ff_hot (calibration by the logic in the frame); comparator bench: trip point with the input floating against driven (`kick_offset_mv`); design note "Calibration with colsw closed and in the frame" | offset at ss_cold, nominal: search ends at trim 14, residual 0.81 mV (within 4 mV), step 3.38 mV, range +-48.8 mV (2026-12-25); 40 mismatch samples: all within 4 mV (0.19 to 3.19 mV, trim codes 11 to 16, no cal_fail; `signoff sim ... offset --corner ss_cold --samples 40`). Column: all 17 codes right at tt, ss_cold, ff_hot, sf_cold and fs_cold (2026-12-25). Floating against driven: 0.43 mV at ss_cold, 5.5 mV at ff_hot. |
| R2 | TTC bandwidth as a second-order truncation; near-floating ports | tests/test_ttc.py: 16 identical R-C branches behind a two-pole source (all orders within 0.02% of .ac; second-order truncation -39.6%), 10 fF on a 1 Gohm node (146.104 to 146.103 MHz), source follower (b1 5.000 ps, b2 250 ps^2, Q 3.162, fn 10.07 GHz, exact -3 dB 15.50 GHz), labels in both orders, garbled and missing netlists, a missing node; ttc bench | Met. ttc bench at tt: 128.8 MHz against 128.1 MHz from .ac, 0.54% (row bandwidth); beside it ZVT -57.7%, zero-corrected -16.4%, doublet-insensitive second order +5.7% (2026-12-25). |
| R3 | colsw sized for a full swing; dead zone at ss_cold | colsw bench at ss_cold and ff_hot: residue after the 10 ns reset window, injection on opening, droop over 45 ns at +-0.3 V; rows colsw_residue, colsw_injection, colsw_droop at every corner; TTC sizing table (design notes) | Met on the block bench: residue 0.141 mV at ss_cold; injection -0.67 mV ss_cold, +0.07 mV ff_hot (below 0.05 LSB); droop at most 0.005 mV. TTC tau 2.69 ns at ss_cold (budget 3 ns). VCM = 0.6 VDD. |
| R4 | Half-LSB cap polarity | column bench prints col_minus_vcm_count0_lsb and the 17 codes; row half_lsb at tt | Met: +0.48 LSB at tt, +0.46 at ss_cold, +0.47 at ff_hot; codes equal to the counts. |
| R5 | PMOS-input StrongARM with NMOS-style gate and latch | comparator bench: 10-cycle activity run, decisions counted by the clock's half and cmp_en; rows clock_gate_disabled, clock_gate_high_half, clock_gate_enabled at every corner | Met at ss_cold and ff_hot: 0 decisions disabled, 0 in high halves, 5 of 5 enabled. |
| R6 | Trim sensitivity varies across corners; step, range, code 17, cal_fail | comparator bench: offset at codes 0, 15, 16, 31, step and range; offset bench prints trim_step_mv, trim_range_mv (nominal) and cal_fail; rows trim_step (ss_cold), trim_range (every corner); code 17 passes with valid and `over` marks 18 and more in the logic | Step 3.1 mV and range +-48 mV at ss_cold; mid-code step 3.5 mV, mean step 5.4 mV, range +-83 mV at ff_hot. The logic bench for 17, 18 and cal_fail is not built yet (pending). |
| R7 | Settling bench lacked row drivers, compute line and a write | settle bench: the column without the logic, weights written through wl/bl (complement, then the pattern), 0 to 16 timed from the compute edge at the row-driver input, VREF from its source | Met: 0.79 ns at ss_cold (limit 3 ns, row settling; 2026-12-25). |
| R8 | CI time: the column run's time | column run at tt on one core, timed | Missed target: 2 min 29 s at tt, 2 min 58 s at ss_cold and ff_hot, 2 min 40 s at sf_cold and fs_cold (target 1.5 min); attempts in the design notes. CI wall time: 41 min on 8 cores in a fresh clone (README). |
| R9 | Half cycles at the slow corner | comparator bench: decision time of a +-1/4 LSB input about the trip point at ss_cold (row decision_time); capdac bench: MSB trial settled to 1/8 LSB (row dac_settle); the flow's SDC | Decision 1.11 ns at ss_cold (budget 1.2 ns; 0.57 ns at tt, 0.40 ns at ff_hot); the output follows -1/4, +1/4, -1/4 LSB at all five corners (row decision_follows, after the fix of design-notes failure 10); DAC 0.41 ns to 1/8 LSB at ss_cold (budget 1.0 ns). The flow is not built yet: its SDC rules are in rtl/roamac_sar.sv and the pending list. |
| R10 | Sixteen columns calibrating in turn | logic bench with the column count as a parameter | Pending: the logic's bench is not built yet. The logic keeps the search bit-parallel by construction (one phase counter; the trim register is the column's own). |
