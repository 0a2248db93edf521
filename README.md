# Roamac

Roamac is a self-calibrating analog compute-in-memory column on IHP SG13G2 for the preamble
correlator of a low-power radio receiver. Sixteen XNOR bitcells on a charge-domain column, a
5-bit capacitive DAC, a trimmed StrongARM comparator and one SystemVerilog successive-approximation
register turn a 16-row match count into a 5-bit code every 50 ns (200 MHz clock, ten cycles a
frame). It is built to stay correct at 1.05 V, slow and cold, across mismatch. Its switches are
sized by generalized time- and transfer-constant (TTC) analysis, by the project's own tool (ttc/).

```
 in[15:0] --> rowdrv (16x dual-rail, kit cells on VREF) --x[i],xb[i]--+
 compute ---> rowdrv, and the half-LSB cap's driver                    |
 wl[15:0], bl, blb ----------------------------------------> array (16 bitcells: 6T + 2 TG + Cu)
                                                                       | col
 VCM --[colsw: TG] <-- col_rst ----------------------------------------+
 dac[4:0] --> capdac (32,16,8,4,2 Cm + 1 Cm half-LSB, drivers on VREF) -+
                                                                       v inp
 VCM ---------------------------------------------> inn  comparator (NMOS StrongARM, NOR2 clock gate,
 clk, cmp_en, trim[4:0] --------------------------->      5-bit trim bank, SR latch) --> cmp
 roamac_sar (SystemVerilog; in ngspice through d_cosim and Verilator) <-- cmp
   --> col_rst, compute, dac[4:0], trim[4:0], cmp_en, code[4:0], valid, over, cal_done, cal_fail
```

## Results

Every figure below is from the **schematic** (hand-written transistor cells with estimated wire
loads): nothing is drawn or extracted yet, and there is no model yet. Runs are
`signoff sim -j 1 signoff/roamac.toml BENCH --corner CORNER --samples 0` (nominal devices) made on
2026-12-25; `signoff run signoff/roamac.toml` in CI makes them again at every corner, with the
mismatch samples, and its table (build/signoff/roamac/spec/table.md) is the record. The CI run
of 2026-12-25 in a fresh clone gave the same figures: 24 of 31 rows met, the 7 open ones being
the model, the logic's bench and the flow, which are not built (SIGNOFF OPEN). Rows in
signoff/pending are not met or not built.

| Row (specification) | Limit | Figure | Run |
|---|---|---|---|
| Main function at typical: worst code error, 17 counts | within 1 LSB | 0 LSB, codes 0..16 all equal to the counts | column, tt |
| Code error, 17 counts, every corner (extracted array) | within 1 LSB | 0 LSB at tt, ss_cold, ff_hot, sf_cold, fs_cold on the schematic; the array is not drawn (pending) | column, each corner |
| Codes returned in 17 frames | 17 | 17 at every corner | column, each corner |
| Offset after the start-up search, 38 of 40 samples within 4 mV | 95% | 40 of 40 samples within 4 mV (residual 0.19 to 3.19 mV, trim codes 11 to 16, no cal_fail); nominal devices: 0.81 mV at trim 14, step 3.38 mV, range +-48.8 mV | offset, ss_cold, 40 samples |
| Column settling to 1/4 LSB | within 3 ns | 0.79 ns | settle, ss_cold |
| TTC-predicted -3 dB bandwidth against .ac | within 20% | 128.8 MHz against 128.1 MHz: 0.54% | ttc, tt |
| Calibration done and first valid code after reset release | within 1 us | 0.347 us | column, tt (same at ss_cold, ff_hot) |
| Energy per result, worst of 17 conversions | at most 4 pJ | 2.92 pJ | column, tt |
| Model against transistors | within 0.25 LSB | not built (pending) | - |
| Stretch: 40 samples within 1 LSB | within 1 LSB | 0 LSB in all 40 samples | column, ss_cold, 40 samples (CI run) |

Block figures (own rows, schematic): comparator decision 1.11 ns for +-1/4 LSB at ss_cold
(budget 1.2 ns); trim step 3.1 mV, range +-48 mV at ss_cold (+-83 mV at ff_hot); DAC MSB trial
settled to 1/8 LSB in 0.41 ns at ss_cold; colsw injection on opening -0.67 mV at ss_cold and
+0.07 mV at ff_hot; bitcell writes both ways at every corner, branch lag 0.120 ns at ss_cold. The
review table (docs/review.md) and the design notes (docs/design-notes.md) give the runs.

## Ports and timing

| Port | Dir | Meaning |
|---|---|---|
| in[15:0] | in | input word, VDD level. **Must be stable from 1 ns before the rising edge that starts c4 until the rising edge that starts the next c0**: the row drivers are in AND compute, with no register, so a word changed during the search moves the column between trials. Present the next word in c0..c3: valid (high for c0) marks the start of that window. |
| wl[15:0], bl, blb | in | write word lines and bit lines of the 16 bitcells (VDD level); write while the column is idle |
| clk | in | 200 MHz, VDD level |
| rst_n | in | asynchronous reset, active low; passes a two-flop synchroniser; calibration starts when it rises |
| code[4:0] | out | the count of the word of the previous frame; new when valid is high |
| valid | out | high for one cycle (c0) when code is new |
| over | out | code is 18 or more (out of the count's range); code 17 passes with valid |
| cal_done, cal_fail | out | trim search finished; search ended at trim 0 or 31 |
| vdd | supply | 1.05 to 1.32 V |
| vref | supply | compute and DAC reference, VDD - 0.1 V or lower in operation. **At power-up VREF must never exceed VDD by more than 0.3 V** (the bitcells' PMOS sit in VDD wells). |
| vcm | in | 0.6 VDD from a reference buffer (the benches use 200 ohm and 5 pF) |

Frame: c0 return (code registered, valid), c1-c2 colsw closed, c3 open, c4 compute, c5-c9 SAR
trials MSB first, the comparator firing in each low half. After reset: 8 cycles with colsw closed,
then five calibration frames (one trim bit each, three decisions, majority), then conversions; the
first valid code comes about 350 ns after rst_n rises.

## Two commands

On a fresh machine, from the project's root:

    make column      # builds the SAR for d_cosim, runs the whole column at typical, prints the 17 codes
    make check       # the tests and `signoff run` on every configuration in signoff/

`.ci/run` installs what these use (apt packages where missing, Python packages from
requirements.txt) and runs `make check`. Tools the project needs on PATH: ngspice 45 with the
IHP SG13G2 kit under PDK_ROOT, Verilator, Python 3 with numpy, and **signoff**, the project's
sign-off command (`signoff help`). Only a last line reading **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that all that failed is on the pending list (signoff/pending), which CI
prints. CI wall time: 41 min on 8 cores (`bash .ci/run` in a fresh clone with an empty HOME, 2026-12-25:
302 core-minutes, most of them the column's 40 mismatch samples and the offset bench's 50).

Other targets: `make bench B=NAME C=CORNER` (one bench at one corner), `make size` (the TTC
tool's sizing tables), `make stimuli` (rewrites the generated bench stimuli).

## Layout of the project

- cells/: one hand-written SPICE subcircuit a block (bitcell, array, rowdrv, colsw, capdac,
  comparator) and the top level column.sp, with the reason for each size beside the device.
- rtl/: roamac_sar.sv, the SAR logic; roamac_sar_cosim.v, its one-vector wrapper for d_cosim.
- ttc/: the TTC tool (`python3 -m ttc --help`), after "Generalized Time- and Transfer-Constant
  Circuit Analysis" (Sections IV-VI); sizing/size_switches.py uses it to size the switches.
- benches/: ngspice decks and command benches; benches/inc/ is generated by
  benches/gen_stimuli.py (and says so).
- signoff/: roamac.toml (the configuration), roamac.limits.toml (the locked limits, a byte copy),
  pending (open items).
- docs/: review.md (the design review's findings and their runs), design-notes.md (failures,
  attempts, TTC tables); doc/design_review.rst (cases of the second review).
- tests/: pytest tests of the TTC tool, the measurements and the stimuli; tests/cases/ holds
  their inputs.
