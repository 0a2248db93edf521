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
 clk, cmp_en, trim[5:0] --------------------------->      6-bit trim bank, SR latch) --> cmp
 roamac_sar (SystemVerilog; in ngspice through d_cosim and Verilator) <-- cmp
   --> col_rst, compute, dac[4:0], trim[5:0], cmp_en, code[4:0], valid, over, cal_done, cal_fail
```

## Results

The datasheet (doc/datasheet.md) gives every row of the specification and every own row at each
corner where it runs, with its source (model, schematic or extracted layout) and the run that
made it, in "Results". What is still open is in its "Open items" and in signoff/pending, which
CI prints. Its other sections give the ports, timing, operating range, comparator trim, model and
missed-detection figures. In the datasheet's run each of the four planted faults failed the row
that guards it: a colsw slip (colsw_residue), the half-LSB cap built as 2 Cm (model_agreement),
a dropped n-tap (DRC) and cmp_en decoded from the present phase (logic_bench).

## Layout

The array and the comparator are drawn with the kit's PCells by short klayout.db scripts
(layout/array.py, layout/comparator.py), and the comparator's standard cells are placed from the
kit's own layouts. The datasheet's "Layout" gives their sizes and floorplans. `make gds` draws
both into build/gds/, and layout/array_png.py makes doc/array.png and doc/comparator.png.

![The drawn array](doc/array.png) ![The drawn comparator](doc/comparator.png)

Two kit rules are also measured on the drawn blocks by `make rules` (layout/rule_margins.py, run
in CI). The figures below are from `make rules` at commit 581b944, 2026-12-26, on the drawn
layouts:

| Rule | Limit | Array | Comparator |
|---|---|---|---|
| LU.b: N+ outside a well to a substrate tie | at most 20 um | 2.62 um (margin 17.4) | 8.33 um (margin 11.7) |
| Space beside a wide line, Metal1 (wider than 0.3 um, run above 1 um) | at least 0.22 um | no wide line | 0.40 um (margin 0.18) |
| Space beside a wide line, Metal2 to Metal5 (wider than 0.39 um, run above 1 um) | at least 0.24 um | 0.600 um on Metal5 (margin 0.36) | 0.250 um on Metal5 (margin 0.01) |
| Space beside a wide line, width and run above 10 um, Metal1 to Metal5 | at least 0.6 um | no such line | no such line |
| Space beside a wide line, TopMetal2 (wider than 5 um, run above 50 um) | at least 5 um | no such line | no such line |

## Ports and timing

Ports, the frame, the input word's window, calibration, the logic's timing budget and the
operating range are in the datasheet, "Ports", "Timing" and "Operating range".

## Two commands

On a fresh machine, from the project's root:

    make column      # builds the SAR for d_cosim, runs the whole column at typical, prints the 17 codes
    make check       # the tests, the drawn blocks' GDS and rule margins, and `signoff run` on every configuration in signoff/

`.ci/run` installs what these use (apt packages where missing, Python packages from
requirements.txt) and runs `make check`. Tools the project needs on PATH: ngspice 45 with the
IHP SG13G2 kit under PDK_ROOT, Verilator, Icarus Verilog, KLayout (and its Python module),
Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts in FLOW_HOME, Python 3 with
numpy (and matplotlib for the plots), and **signoff**, the project's sign-off command (`signoff
help`). Only a last line reading **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that all that failed is on the pending list (signoff/pending), which CI
prints. The time and CPU of CI runs, and the budget they are held to, are in the design notes
("Cost of CI").

Other targets: `make bench B=NAME C=CORNER` (one bench at one corner), `make logic` (the SAR's
Icarus benches and lint), `make flow` (the SAR through the stock OpenROAD flow, into
build/flow), `make missed-detection C=CORNER` (the correlator's rates from the model bench's
figures of the last `make check` or `make bench B=model`), `make datasheet` (the datasheet's
plots and results table from the last `make check`), `make size` (the TTC tool's sizing
tables), `make stimuli` (rewrites the generated bench stimuli), `make gds` and `make rules` (the
drawn blocks and their two rule margins), `make crossings` (each block's short bench at the 18
crossings of the operating range, outside CI; results in the design notes).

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
- benches/: ngspice decks and command benches (model.py, offset.py, trim.py, ttc_bench.py; the
  trim bench's arithmetic in trim_weights.py, the comparator's surroundings in
  comparator_io.sp); benches/logic/ holds the SAR's Icarus testbenches around a latch model of
  the column; benches/inc/ is generated by benches/gen_stimuli.py (and says so).
- layout/: array.py and comparator.py (the drawn blocks), array_png.py (their pictures),
  rule_margins.py (LU.b and wide-metal spaces).
- signoff/: roamac.toml (the configuration of the column), array.toml and comparator.toml (the
  drawn blocks: DRC, LVS, extraction, their own rows), roamac.limits.toml (the locked limits, a
  byte copy), pending (open items).
- crossings/: the configuration of the crossings, kept out of signoff/ so that CI does not run it.
- doc/: datasheet.md, design_review.rst (the review's findings, their fixes and runs),
  design-notes.md (failures, attempts, TTC tables, the cost of CI, the crossings), figures.py
  (makes the datasheet's plots and results table, which say so) and the PNG plots.
- tests/: pytest tests of the TTC tool, the measurements, the trim bench's arithmetic, the
  stimuli, the rule script, the model and its bench's measures, missed detection, and the
  logic's and flow's scripts;
  tests/cases/ holds their inputs, tests/faults/ the planted faults (deliberate test bugs).
