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

The datasheet (doc/datasheet.md) gives every row at every corner where it runs, with its source
and run, and the ports, timing, model and missed-detection figures. The figures below are from
one CI run in a fresh clone at commit 2939b18 on 2026-12-25 (`bash .ci/run`, which runs `signoff
run` on signoff/array.toml and signoff/roamac.toml at every corner with the mismatch samples).
Both configurations ended **SIGNOFF PASS**, with all 33 rows of the column met. The array is the
extraction of its drawn layout (capacitance only) wherever a bench includes it, and the other
blocks are hand-written schematics.

| Row (specification) | Limit | Figure | Source | Run |
|---|---|---|---|---|
| Main function at typical: worst code error, 17 counts | within 1 LSB | 0 LSB, codes 0..16 equal to the counts | extracted array, schematic blocks, SAR RTL | column, tt |
| Code error, 17 counts, every corner | within 1 LSB | 0 LSB at tt, ss_cold, ff_hot, sf_cold and fs_cold | extracted array, schematic blocks, SAR RTL | column, each corner |
| Codes returned in 17 frames | 17 | 17 at every corner | extracted array, schematic blocks, SAR RTL | column, each corner |
| Offset after the start-up search, 38 of 40 samples within 4 mV | 95% | 40 of 40 within 4 mV, trim codes 11 to 16; nominal devices 0.94 mV at trim 14 (`signoff sim offset ss_cold`) | extracted array, schematic blocks | offset, ss_cold, 40 samples |
| Column settling to 1/4 LSB | within 3 ns | 0.68 ns | extracted array, schematic blocks | settle, ss_cold |
| TTC-predicted -3 dB bandwidth against .ac | within 20% | 0.51% | schematic | ttc, tt |
| Calibration done and first valid code after reset release | within 1 us | 0.347 us at every corner | extracted array, schematic blocks, SAR RTL | column, each corner |
| Energy per result, worst of 17 conversions | at most 4 pJ | 2.86 pJ | extracted array, schematic blocks | column, tt |
| Settled column, model against transistors, 17 counts | within 0.25 LSB | 0.0172 LSB | model against extracted array, schematic blocks | model, tt |
| Stretch: 40 samples within 1 LSB | within 1 LSB | 0 LSB in all 40 samples | extracted array, schematic blocks, SAR RTL | column, ss_cold, 40 samples |
| SAR's self-checking bench: failed checks (of checks made) | 0 (at least 1) | 0 of 228,570 | RTL in Icarus | logic |
| Reset test: outputs unknown after reset | 0 | 0 | RTL in Icarus | logic |
| Setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | setup +0.213 ns, hold +0.101 ns | OpenROAD, routed | flow |
| Routing DRC, antenna and open-net violations | 0 | 0 | OpenROAD, routed | flow |

The own rows (gain match, block budgets, the review's cases) are in the datasheet's table too.
The four planted faults are caught: a colsw slip by colsw_residue, the half-LSB cap built as 2 Cm
by model_agreement (0.48 LSB), a dropped n-tap by DRC, and cmp_en decoded from the present phase
by logic_bench. What is still open is listed in signoff/pending, which CI prints: the
comparator's trim step at the crossings of the operating range (a sixth trim bit, tried on the
cell, not built), the column's run time against its 1.5 min target, and two sign-off tool items
with the project's own checks standing in.

The correlator's missed-detection rate, from the model's closed form at tt (`make
missed-detection`): 5.1e-4 per word at a 1% chip error rate and threshold 14 of 16, with the
column's own share below 1e-50 (datasheet, "Missed detection").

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

Ports, the frame, the input word's window, calibration and the logic's timing budget are in the
datasheet, "Ports" and "Timing". In short: one code every 50 ns (ten cycles of a 200 MHz clock),
valid high in c0, first valid code about 350 ns after rst_n rises, and the input word stable
from 1 ns before c4 until the next c0. At power-up VREF must never exceed VDD by more than
0.3 V.

## Two commands

On a fresh machine, from the project's root:

    make column      # builds the SAR for d_cosim, runs the whole column at typical, prints the 17 codes
    make check       # the tests, the array's GDS and rule margins, and `signoff run` on every configuration in signoff/

`.ci/run` installs what these use (apt packages where missing, Python packages from
requirements.txt) and runs `make check`. Tools the project needs on PATH: ngspice 45 with the
IHP SG13G2 kit under PDK_ROOT, Verilator, Icarus Verilog, KLayout (and its Python module),
Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts in FLOW_HOME, Python 3 with
numpy (and matplotlib for the plots), and **signoff**, the project's sign-off command (`signoff
help`). Only a last line reading **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that all that failed is on the pending list (signoff/pending), which CI
prints. CI time: `bash .ci/run` in a fresh clone with an empty HOME
on 8 cores, 2026-12-25, at commit 2939b18, under `/usr/bin/time -v`: 24 min 7 s wall and
154 core-minutes (user 9,215 s, system 40 s). The column's 45 runs take about 89
core-minutes, the offset bench's 40 samples about 42. A run pinned to two cores was not made;
154 core-minutes are about 77 minutes of two cores.

Other targets: `make bench B=NAME C=CORNER` (one bench at one corner), `make logic` (the SAR's
Icarus benches and lint), `make flow` (the SAR through the stock OpenROAD flow, into
build/flow), `make missed-detection C=CORNER` (the correlator's rates from the model bench's
figures of the last `make check` or `make bench B=model`), `make datasheet` (the datasheet's
plots and results table from the last `make check`), `make size` (the TTC
tool's sizing tables), `make stimuli` (rewrites the generated bench stimuli), `make gds` and
`make rules` (the array and its two rule margins), `make crossings` (each block's short bench
at the 18 crossings of the operating range, outside CI; results in the design notes).

## Layout of the project

- cells/: one hand-written SPICE subcircuit a block (bitcell, array, rowdrv, colsw, capdac,
  comparator) and the top level column.sp, with the reason for each size beside the device.
- rtl/: roamac_sar.sv, the SAR logic (the column count is a parameter); roamac_sar_cosim.v, its
  one-vector wrapper for d_cosim.
- model/: column.py (the column's equation and error sources), noise.py (comparator noise from
  a .noise density), detection.py and missed_detection.py (the correlator's missed detection).
- flow/: the SAR's configuration, SDC and script for the stock OpenROAD flow.
- ttc/: the TTC tool (`python3 -m ttc --help`), after "Generalized Time- and Transfer-Constant
  Circuit Analysis" (Sections IV-VI); sizing/size_switches.py uses it to size the switches.
- benches/: ngspice decks and command benches (model.py, offset.py, ttc_bench.py); benches/logic/
  holds the SAR's Icarus testbenches around a latch model of the column; benches/inc/ is
  generated by benches/gen_stimuli.py (and says so).
- layout/: array.py (the drawn array), array_png.py (its picture), rule_margins.py (LU.b and
  wide-metal spaces).
- signoff/: roamac.toml (the configuration of the column), array.toml (the drawn array: DRC,
  LVS, extraction, its own row), roamac.limits.toml (the locked limits, a byte copy), pending
  (open items).
- crossings/: the configuration of the crossings, kept out of signoff/ so that CI does not run it.
- doc/: datasheet.md, design_review.rst (the review's findings, their fixes and runs),
  design-notes.md (failures, attempts, TTC tables, the cost of CI, the crossings), figures.py
  (makes the datasheet's plots and results table, which say so) and the PNG plots.
- tests/: pytest tests of the TTC tool, the measurements, the stimuli, the rule script, the
  model and its bench's measures, missed detection, and the logic's and flow's scripts;
  tests/cases/ holds their inputs, tests/faults/ the planted faults (deliberate test bugs).
