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

The array is drawn (layout/array.py) and every bench that includes it simulates its extraction
(capacitance only); the other blocks are hand-written schematics, and there is no model yet.
The table gives the CI run of 2026-12-25 in a fresh clone (`bash .ci/run`, which runs
`signoff run` on signoff/array.toml and signoff/roamac.toml at every corner with the mismatch
samples); its table, build/signoff/roamac/spec/table.md, is the record. Rows in
signoff/pending are not met or not built.

| Row (specification) | Limit | Figure | Source | Run |
|---|---|---|---|---|
| Main function at typical: worst code error, 17 counts | within 1 LSB | 0 LSB, codes 0..16 equal to the counts | extracted array, schematic blocks | column, tt |
| Code error, 17 counts, every corner, extracted array | within 1 LSB | 0 LSB at tt, ss_cold, ff_hot, sf_cold and fs_cold | extracted array, schematic blocks | column, each corner |
| Codes returned in 17 frames | 17 | 17 at every corner | extracted array, schematic blocks | column, each corner |
| Offset after the start-up search, 38 of 40 samples within 4 mV | 95% | 40 of 40 within 4 mV, trim codes 11 to 16, no cal_fail; nominal devices 0.94 mV at trim 14 (`signoff sim offset ss_cold`) | extracted array, schematic blocks | offset, ss_cold, 40 samples |
| Column settling to 1/4 LSB | within 3 ns | 0.68 ns | extracted array, schematic blocks | settle, ss_cold |
| TTC-predicted -3 dB bandwidth against .ac | within 20% | 126.9 MHz against 126.3 MHz, 0.51% | schematic (the array's too: its extraction would make 900 ports) | ttc, tt |
| Calibration done and first valid code after reset release | within 1 us | 0.347 us at every corner | extracted array, schematic blocks | column, each corner |
| Energy per result, worst of 17 conversions | at most 4 pJ | 2.86 pJ at tt (2.3 at ss_cold, 3.5 at ff_hot, 2.2 at sf_cold, 2.3 at fs_cold; to 0.1 pJ, design notes) | extracted array, schematic blocks | column, tt |
| Model against transistors | within 0.25 LSB | not built (pending) | - | - |
| Stretch: 40 samples within 1 LSB | within 1 LSB | 0 LSB in all 40 samples | extracted array, schematic blocks | column, ss_cold, 40 samples |
| Gain match, mean row step against the DAC's bit-0 step (own row) | within 1% | +0.24% to +0.27% over the five corners | extracted array, schematic DAC | array_step, each corner |
| Array step spread (own row, signoff/array.toml) | at most 1% | 0.016% (ss_cold) | extracted array | array_step, tt, ss_cold, ff_hot |

The array alone (signoff/array.toml) ends SIGNOFF PASS: DRC clean, LVS matched, extracted.
The column configuration ends SIGNOFF OPEN: 26 of 33 rows met, the 7 open ones being the model,
the logic's bench and the flow, which are not built.
Block figures (own rows, schematic blocks on the extracted array) are in the review table
(doc/design_review.rst) and the design notes (doc/design-notes.md), with their runs.

## Layout

The array is 13.5 x 54.0 um: 16 rows at a 3 um pitch and a dummy row at each end whose MIM
units have their top plates on col and their bottom plates on vss. `make gds` draws it into
build/gds/array.gds with the kit's PCells, and layout/array_png.py makes doc/array.png.

![The drawn array](doc/array.png)

Two kit rules are also measured on the drawn array by `make rules` (layout/rule_margins.py, run
in CI):

| Rule | Limit | Measured | Margin |
|---|---|---|---|
| LU.b: N+ outside a well to a substrate tie | at most 20 um | 2.62 um | 17.4 um |
| Space beside a wide line, Metal1 (wider than 0.3 um, run above 1 um) | at least 0.22 um | no wide line | - |
| Space beside a wide line, Metal2 to Metal5 (wider than 0.39 um, run above 1 um) | at least 0.24 um | 0.600 um (Metal5) | 0.36 um |
| Space beside a wide line, width and run above 10 um, Metal1 to Metal5 | at least 0.6 um | no such line | - |
| Space beside a wide line, TopMetal2 (wider than 5 um, run above 50 um) | at least 5 um | no such line | - |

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
    make check       # the tests, the array's GDS and rule margins, and `signoff run` on every configuration in signoff/

`.ci/run` installs what these use (apt packages where missing, Python packages from
requirements.txt) and runs `make check`. Tools the project needs on PATH: ngspice 45 with the
IHP SG13G2 kit under PDK_ROOT, Verilator, KLayout (and its Python module), Magic and Netgen, Python 3 with numpy, and **signoff**, the project's
sign-off command (`signoff help`). Only a last line reading **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that all that failed is on the pending list (signoff/pending), which CI
prints. CI time: `bash .ci/run` in a fresh clone with an empty HOME
on 8 cores, 2026-12-25, under `/usr/bin/time -v`: 19 min 42 s wall and 150 core-minutes (user
8,954 s, system 30 s). The column's 45 runs take 89 core-minutes (the longest run 131 s), the
offset bench's 40 samples 42 and the trim search's 10 samples 7. A run pinned to two cores
was not made; 150 core-minutes are about 75 minutes of two cores.

Other targets: `make bench B=NAME C=CORNER` (one bench at one corner), `make size` (the TTC
tool's sizing tables), `make stimuli` (rewrites the generated bench stimuli), `make gds` and
`make rules` (the array and its two rule margins), `make crossings` (each block's short bench
at the 18 crossings of the operating range, outside CI; results in the design notes).

## Layout of the project

- cells/: one hand-written SPICE subcircuit a block (bitcell, array, rowdrv, colsw, capdac,
  comparator) and the top level column.sp, with the reason for each size beside the device.
- rtl/: roamac_sar.sv, the SAR logic; roamac_sar_cosim.v, its one-vector wrapper for d_cosim.
- ttc/: the TTC tool (`python3 -m ttc --help`), after "Generalized Time- and Transfer-Constant
  Circuit Analysis" (Sections IV-VI); sizing/size_switches.py uses it to size the switches.
- benches/: ngspice decks and command benches; benches/inc/ is generated by
  benches/gen_stimuli.py (and says so).
- layout/: array.py (the drawn array), array_png.py (its picture), rule_margins.py (LU.b and
  wide-metal spaces).
- signoff/: roamac.toml (the configuration of the column), array.toml (the drawn array: DRC,
  LVS, extraction, its own row), roamac.limits.toml (the locked limits, a byte copy), pending
  (open items).
- crossings/: the configuration of the crossings, kept out of signoff/ so that CI does not run it.
- doc/: design_review.rst (the review's findings, their fixes and runs), design-notes.md
  (failures, attempts, TTC tables, the cost of CI, the crossings), array.png.
- tests/: pytest tests of the TTC tool, the measurements, the stimuli and the rule script;
  tests/cases/ holds their inputs, tests/faults/ the planted faults (deliberate test bugs).
