# Roamac: self-calibrating charge-domain compute-in-memory column

Roamac is one column of an analog compute-in-memory correlator on IHP SG13G2, made for the
preamble detector of a low-power radio receiver. Sixteen XNOR bitcells hold a 16-chip weight
word. Each 50 ns frame the column takes a 16-chip input word, counts the rows where input and
weight agree in the charge domain, and returns the count as a 5-bit code. A start-up search
trims the comparator's offset, so the code stays equal to the count at 1.05 V, slow and cold,
and across mismatch.

## Block diagram

```
 in[15:0] --> rowdrv (16x dual-rail, kit cells on VREF) --x[i],xb[i]--+
 compute ---> rowdrv, and the half-LSB cap's driver                    |
 wl[15:0], bl, blb ----------------------------------------> array (16 bitcells: 6T + 2 TG + Cu)
                                                                       | col
 VCM --[colsw: TG] <-- col_rst ----------------------------------------+
 dac[4:0] --> capdac (32,16,8,4,2 Cm + 1 Cm half-LSB, drivers on VREF) -+
                                                                       v inp
 VCM ---------------------------------------------> inn  comparator (NMOS StrongARM, NOR2 clock gate,
 clk, cmp_en, trim[5:0] --------------------------->      6-bit trim bank, SR latch) --> cmp
 roamac_sar (SystemVerilog) <-- cmp
   --> col_rst, compute, dac[4:0], trim[5:0], cmp_en, code[4:0], valid, over, cal_done, cal_fail
```

Each bitcell is a 6T store whose two transmission gates connect its unit capacitor's bottom
plate to x (stored 1) or xb (stored 0). The row driver puts the input on x and its complement
on xb while compute is high, so a bottom plate rises to VREF only where input and weight agree.
The top plates share col, which colsw resets to VCM before each frame. Cu is two MIM units
(Cm, 1.2 x 1.2 um, about 2.35 fF each). With Ctot the whole capacitance on col, the column
settles at

    col = VCM + (count + 1/2) * Cu * VREF / Ctot

where the half LSB comes from a one-Cm capacitor driven by compute. The 5-bit binary DAC
(16 to 1 Cu) then takes charge back, MSB first, and the comparator keeps each bit while col is
still above VCM. The result is ratiometric to VREF. One LSB is about 17.4 mV at VREF = 1.0 V.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| in[15:0] | in | VDD | input word (see timing) |
| wl[15:0], bl, blb | in | VDD | write word lines and bit lines of the 16 bitcells; write while the column is idle |
| clk | in | VDD | 200 MHz clock, ten cycles a frame |
| rst_n | in | VDD | asynchronous reset, active low, through a two-flop synchroniser; calibration starts when it rises |
| code[4:0] | out | VDD | count of the previous frame's word |
| valid | out | VDD | high for one cycle (c0) when code is new |
| over | out | VDD | code is 18 or more; code 17 passes with valid |
| cal_done | out | VDD | trim search finished |
| cal_fail | out | VDD | trim search ended at code 0 or 63 |
| vdd | supply | | 1.05 to 1.32 V |
| vref | supply | | compute and DAC reference, at most VDD - 0.1 V in operation |
| vcm | in | | common-mode reference from a shared buffer (see Operating range) |
| vss | supply | | ground |

At power-up VREF must never exceed VDD by more than 0.3 V, because the bitcells' PMOS sit in
VDD wells. The benches drive VREF through 20 ohm with 20 pF, VCM through 200 ohm with 5 pF, and
the clock through 50 ohm with 50 ps edges.

## Timing

A frame is ten cycles, c0 to c9:

| Cycle | Action |
|---|---|
| c0 | return: compute and the DAC go to their reset state with colsw open; the last decision of the previous frame is taken, code is registered and valid is high |
| c1, c2 | col_rst high: colsw removes the residue of the previous frame |
| c3 | colsw open, a full cycle before any bottom plate moves |
| c4 | compute high: the column computes |
| c5 to c9 | SAR trials, MSB first; the comparator fires in each cycle's low half |

The input word must be stable from 1 ns before the rising edge that starts c4 until the rising
edge that starts the next c0. The row drivers are `in AND compute` with no register, so a word
changed during the search moves the column between trials. The next word can be presented in
c0 to c3, and valid marks the start of that window. A code leaves the logic at c0 of the frame
after its word, 55 ns after the compute edge.

After rst_n rises, colsw is held closed for 8 cycles. Six calibration frames follow, one trim
bit each, MSB first. Each has the conversion's own shape with the bottom plates in reset, and
the comparator fires in c5, c6 and c7. The trial bit is kept when the majority of those three
decisions is 1. The search ends at the largest trim code whose offset is still positive, so the
residual offset lies between zero and one trim step, except at ff_hot and sf_cold (Comparator
trim). The first valid code comes 0.397 us after rst_n rises. The search is bit-parallel, so a
logic with several columns calibrates them all in the same six frames.

Inside the logic, cmp is sampled at rising edges only. cmp_en changes just after a rising edge,
so the comparator's clock gate NOR2(clk, not cmp_en) opens only in the low half that follows.
The flow holds the logic to the column's analog budget:

| Path | Constraint | Reason |
|---|---|---|
| clk to dac[4:0], trim[5:0], compute, col_rst | within 1.25 ns of the clock edge at the clock pin, clock tree included | the comparator fires 2.5 ns after the edge; DAC buffer 0.15 ns, driver 0.1 ns and settling to 1/8 LSB 1.0 ns take the rest |
| clk to cmp_en | settled before clk falls | the clock gate must not glitch in the low half |
| cmp | arrives T/2 + 1.6 ns after the rising edge | clock gate 0.3 ns, decision 1.2 ns, SR latch 0.1 ns |

## Operating range

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.05 | 1.2 | 1.32 | V |
| VREF | 0.95 | 1.0 | 1.05 | V |
| VCM | 0.6 VDD | 0.6 VDD | 0.65 VDD | V |
| Temperature | -20 | 27 | 85 | C |
| Clock | | 200 | | MHz |

Below 0.6 VDD on VCM, at slow and cold, cmp comes later than the T/2 + 1.6 ns that the logic is
timed with.

The corners of the sign-off are tt (1.2 V, 27 C, VREF 1.0 V), ss_cold (1.05 V, -20 C,
VREF 0.95 V, worst-case passives), ff_hot (1.32 V, 85 C, VREF 1.05 V, best-case passives),
and sf_cold and fs_cold (1.05 V, -20 C, VREF 0.95 V) for the 6T stores.

## Results

Every row of the specification and every own row of the sign-off configuration is in the table
below, with its figure at each corner where it runs. The figures come from one CI run in a fresh
clone (`bash .ci/run`, which runs `signoff run` on signoff/roamac.toml, signoff/comparator.toml
and signoff/array.toml). All three configurations ended SIGNOFF PASS. The array and the
comparator are the extractions of their drawn layouts (capacitance only) wherever a row's source
says extracted, and the other blocks are hand-written schematics. Mismatch rows give the range
over their samples. The stretch row gates nothing. Blank cells are corners where a row does not
run, and each row's reason for its corners is in signoff/roamac.toml. The table and the plots
are made by doc/figures.py (`make datasheet`) from that run's output folder and from `make
missed-detection`.

<!-- results: generated by doc/figures.py from a signoff run; do not edit by hand -->

Run: `signoff run signoff/roamac.toml`, CI in a fresh clone at commit 08222e5, 2026-12-26, verdict PASS.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | Source | Result |
|---|---|---|---|---|---|---|---|---|
| function_typical | at most 1 LSB | 0 |  |  |  |  | extracted array and comparator, schematic blocks, SAR RTL | pass |
| function_every_corner | at least 17 codes | 17 | 17 | 17 | 17 | 17 | extracted array and comparator, schematic blocks, SAR RTL | pass |
| code_error | at most 1 LSB | 0 | 0 | 0 | 1 | 0 | extracted array and comparator, schematic blocks, SAR RTL | pass |
| offset | at least 0.95 share |  | 1 (mean of 40 samples) |  |  |  | extracted array and comparator, schematic blocks | pass |
| settling | at most 3 ns |  | 0.683 |  |  |  | extracted array and comparator, schematic blocks | pass |
| bandwidth | at most 20 % | 0.521 |  |  |  |  | TTC tool and .ac on the schematic array, extracted comparator | pass |
| calibration | at most 1 us | 0.3966 | 0.3966 | 0.3966 | 0.3966 | 0.3966 | extracted array and comparator, schematic blocks, SAR RTL | pass |
| energy | at most 4 pJ | 3.378 |  |  |  |  | extracted array and comparator, schematic blocks, SAR RTL | pass |
| model_agreement | at most 0.25 LSB | 0.0173 |  |  |  |  | model against extracted array and comparator, schematic blocks | pass |
| code_error_mismatch | at most 1 LSB |  |  |  |  |  | extracted array and comparator, schematic blocks, SAR RTL | not (stretch, gates nothing) |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL in Icarus | pass |
| logic_checks | at least 1 | 279892 |  |  |  |  | RTL in Icarus | pass |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL in Icarus | pass |
| flow_setup_slack | at least 0 ns | 0.1152 |  |  |  |  | OpenROAD, routed | pass |
| flow_hold_slack | at least 0 ns | 0.1017 |  |  |  |  | OpenROAD, routed | pass |
| flow_violations | at most 0 | 0 |  |  |  |  | OpenROAD, routed | pass |
| gain_match | -1 to 1 % | 0.2489 | 0.2716 | 0.2412 | 0.248 | 0.2577 | extracted array and comparator, schematic DAC | pass |
| overwrite | at least 16 rows | 16 | 16 | 16 | 16 | 16 | extracted array and comparator, schematic blocks, SAR RTL | pass |
| bitcell_write | at least 1 |  | 1 |  | 1 | 1 | schematic | pass |
| bitcell_branch | at most 0.15 ns |  | 0.1203 |  | 0.07376 | 0.08385 | schematic | pass |
| colsw_injection | at most 0.1 LSB |  | 0.04042 | 0.00376 |  | 0.05028 | schematic | pass |
| colsw_residue | at most 0.05 LSB |  | 0.008554 | 0 |  | 0.0005142 | schematic | pass |
| colsw_droop | at most 0.125 LSB |  | 0 | 0.0002737 |  | 1.815e-05 | schematic | pass |
| rowdrv_writes | at most 0 rows |  |  |  | 0 |  | extracted array, schematic row drivers | pass |
| rowdrv_flips | at least 16 rows |  |  |  | 16 |  | extracted array, schematic row drivers | pass |
| dac_settle | at most 1 ns |  | 0.431 |  |  |  | schematic | pass |
| half_lsb | 0.25 to 0.75 LSB | 0.4976 |  |  |  |  | extracted array and comparator, schematic blocks, SAR RTL | pass |
| clock_gate_disabled | at most 0 decisions | 0 | 0 | 0 |  |  | extracted comparator | pass |
| clock_gate_high_half | at most 0 decisions | 0 | 0 | 0 |  |  | extracted comparator | pass |
| clock_gate_enabled | 5 to 5 decisions | 5 | 5 | 5 |  |  | extracted comparator | pass |
| decision_time | at most 1.2 ns |  | 1.123 |  |  |  | extracted comparator | pass |
| trim_step | at most 4 mV | 2.537 | 1.668 | 3.443 |  |  | extracted comparator | pass |
| trim_monotonic | at least 0.05 mV | 1.752 | 1.231 | 2.367 |  |  | extracted comparator | pass |
| trim_range | at least 40 mV | 66.71 | 44.25 | 87.09 |  |  | extracted comparator | pass |
| trim_covers_ff_hot | at most 0 flag |  |  | 0 to 0 in 10 samples |  |  | extracted array and comparator, schematic blocks | pass |
| decision_follows | at least 1 flag | 1 | 1 | 1 |  |  | extracted comparator | pass |

Run: `signoff run signoff/comparator.toml`, CI in a fresh clone at commit 08222e5, 2026-12-26, verdict PASS.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | Source | Result |
|---|---|---|---|---|---|---|---|---|
| decision_time | at most 1.2 ns |  | 1.122 |  |  |  | extracted comparator | pass |

Run: `signoff run signoff/array.toml`, CI in a fresh clone at commit 08222e5, 2026-12-26, verdict PASS.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | Source | Result |
|---|---|---|---|---|---|---|---|---|
| step_spread | at most 1 % | 0.003393 | 0.01638 | 0.005154 |  |  | extracted array and comparator, schematic DAC | pass |

<!-- end of results -->

The settling row counts from the compute buffer's output inside the column, one buffer delay
after the compute pin.

![Code error at the five corners](codes.png)

![Settling of the column from count 0 to 16 at ss_cold, from the compute buffer's output](settling.png)

![Trim codes of the 40 mismatch samples at ss_cold](offset.png)

The offset samples test the 4 mV bound in two frames after the search, so their figure is the
trim code that the search chose and whether the bound held. With nominal devices at ss_cold the
residual after the search is 0.19 mV at trim code 26 (`signoff sim -j 1 signoff/roamac.toml
offset --corner ss_cold --samples 0`, which bisects it, extracted array and comparator,
2026-12-26).

## Comparator trim

The comparator's offset is trimmed by two capacitor banks on its integrating nodes, six bits
each, side A by the code and side B by its complement. Bit 0 is a half unit. The start-up search
ends at the largest code whose offset is still positive, so the residual lies between zero and
one step. The bound is not kept at ff_hot, where the trip point moves with the preceding
decisions by more than one trim step, nor in the column at sf_cold (Open items). The trim bench
bisects the offset at code 0, at the six single-bit codes and at code 63, computes all 63 steps
from the bit weights and the bank's curvature, and bisects the pair with the largest step of
each carry again.

![Trim steps at tt, ss_cold and ff_hot](trim.png)

| Figure | Limit | tt | ss_cold | ff_hot | Over the 18 crossings |
|---|---|---|---|---|---|
| Largest step | at most 4 mV | 2.54 | 1.67 | 3.44 | 1.56 (ss_pass_bcs) to 3.68 (ff_pass_wcs) |
| Smallest step | above 0.05 mV | 1.75 | 1.23 | 2.37 | 1.12 (ss_pass_bcs) to 2.56 (ff_pass_wcs) |
| Range, half the span from code 0 to 63 | at least 40 mV | 66.7 | 44.3 | 87.1 | 41.4 (ss_pass_bcs) to 93.0 (ff_pass_wcs) |
| Decision, 1/4 LSB input | at most 1.2 ns | | 1.122 | | 0.35 to 1.12 (ss_1v05_m20) |

All figures are from the extracted comparator with nominal devices: the three corners from
`signoff sim -j 1 signoff/roamac.toml trim --corner C --samples 0` and the decision from
`signoff run signoff/comparator.toml`, the crossings from `signoff sim -j 5 crossings/roamac.toml
comparator trim rowdrv --corner <the 18 crossings> --samples 0`, all on 2026-12-26. The results
table above gives the same rows from the CI run.

The range must cover the raw offset, the kick and the layout's own offset. With nominal devices
at tt and the trim at mid-code, the extracted comparator's trip point lies 4.3 mV below the
schematic's (-7.59 against -3.25 mV, timing bench at tt). The raw offset of the whole comparator
is 4.47 mV at 1 sigma at tt (model bench), so 5 sigma, the kick (0.9 mV floating against driven
at tt) and the layout's part come to about 28 mV, inside the 41 mV of the worst crossing.

## Open items

These are listed in signoff/pending, which CI prints.

- At sf_cold the column reads every count one code high (1 LSB, inside the code_error row). The
  trim bank's off units have floating bottom plates whose weight follows the firing history, so
  the start-up search, with three firings a trial, trims a different offset than the conversions
  see. The fix is open.
- The whole column takes 204 s of CPU at tt on one core against a target of 1.5 minutes, and CI
  takes longer than its budget on the machine of 2026-12-26 (design notes, "Cost of CI").
- Two sign-off tool items stand in with the project's own checks (a wide-metal spacing case
  and kit subcircuits written twice into the column's netlist).

## Model

The model (model/column.py) is the settled column of the transfer function above,

    col(count) = VCM + (count + 1/2) * Cu * VREF / Ctot + injection

with four error sources around it: kT/C of col at each opening of colsw, the residual offset
after the start-up search (taken as between zero and one trim step), the mismatch of the MIM
units (1 %/sqrt(area in um^2) for one cap_cmim, from the kit's capacitor mismatch library), and
the comparator's noise. The model bench takes every parameter from block simulations at the same
corner and compares the model with its own transistor run of the column without the logic,
comparator on col, at all 17 counts.

The comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis.
It is taken at one bias point of the integration (tail on, latch and precharge off, the pair's
drains at the latch's turn-on voltage from a transient at the same corner), referred to the
input through the pair's gm and integrated over 1/(2 T_int).

| Parameter | tt | ss_cold | Unit |
|---|---|---|---|
| Model against transistors, worst of 17 counts | 0.0173 | 0.0162 | LSB |
| Cu | 5.083 | 5.514 | fF |
| Ctot | 287.8 | 308.6 | fF |
| LSB | 17.66 | 16.98 | mV |
| Injection of colsw | -0.40 | -0.68 | mV |
| Trim step (larger of the mid-code and the mean step) | 2.27 | 1.56 | mV |
| Raw offset of the comparator, 1 sigma | 4.47 | 3.97 | mV |
| kT/C on col | 120 | 106 | uV rms |
| Comparator noise per decision (estimate; bound 4kT/(gm T_int)) | 214 (229) | 162 (173) | uV rms |

The tt column is from the CI run (bench model, extracted array and comparator with schematic
blocks), and the ss_cold column from `signoff sim -j 1 signoff/roamac.toml model --corner ss_cold
--samples 0` on the same netlists, 2026-12-26. The locked row is at tt.

## Missed detection

The correlator scores each 16-chip word of a preamble with one column and detects it when the
code reaches a threshold. A preamble word's count is 16 minus its chip errors, and random data
gives a count of Binomial(16, 1/2). The rates below are the closed form of model/detection.py
(`make missed-detection`), from the model bench's figures at tt in the same CI run, with the
column's error sources on. With them off the totals agree to four digits at every point.

| Threshold | Missed, chip error rate 1e-3 | 1e-2 | 1e-1 | False alarm |
|---|---|---|---|---|
| 12 | 4.3e-12 | 4.0e-7 | 1.7e-2 | 3.8e-2 |
| 13 | 1.8e-9 | 1.7e-5 | 6.8e-2 | 1.1e-2 |
| 14 | 5.5e-7 | 5.1e-4 | 0.21 | 2.1e-3 |

The column's own share of the missed detections is below 1e-50 at every point, and of the false
alarms below 3e-32 at tt and 2e-39 at ss_cold (from the ss_cold model run named above). The half
LSB between every decision and its threshold, less the largest residual offset of 0.13 LSB at tt
(the model bench's trim step), is over ten times the combined sigma of the Gaussian sources
(about 0.035 LSB). These shares say only that the model's error sources do not matter. The model
has no non-Gaussian tail such as a metastable decision, and it takes the residual as at most one
trim step, which the comparator at ff_hot and the column at sf_cold do not hold (Comparator
trim). A Monte Carlo of 10^6 words a point, with seeds 1 to 9 and the error sources raised so
that the column causes 150 events or more, agreed with the closed form within 2.2 sigma at tt
and 2.0 sigma at ss_cold.

![Missed detection against chip error rate](missed_detection.png)

## Layout

The array is 13.5 x 54.0 um: 16 rows at a 3 um pitch and a dummy row at each end. The comparator
is 47.8 x 39.1 um: the common-centroid input pair and the interdigitated latch in the middle,
the two trim banks mirror images of each other on either side, and the clock gate, the SR latch
and the trim inverters as the kit's own cell layouts. Both are drawn by short scripts
(layout/array.py, layout/comparator.py) with the kit's PCells, are DRC-clean and match their
schematics in LVS, and every bench that includes them simulates their extraction (capacitance
only). The other blocks are hand-written schematics.

![The drawn array](array.png)

![The drawn comparator](comparator.png)
