# ttc: time- and transfer-constant analysis of a SPICE netlist

Sizes switches by the generalized time- and transfer-constant (TTC) method of
A. Hajimiri, "Generalized Time- and Transfer-Constant Circuit Analysis"
(Sections IV-VI). One ngspice run gives the port resistance matrix of the
network seen by its capacitors; the time constants, transfer constants,
coefficients and the transfer function to all orders follow from it.

## Command line

```
python3 -m ttc NETLIST --input VIN --output NODE [--header FILE]
               [--port NAME:N1:N2:VALUE ...] [--no-merge] [--workdir DIR]
               [--json FILE] [--ac [--fstart HZ] [--fstop HZ]] [--rshunt OHM] [--rows N]
```

- `NETLIST`: SPICE netlist; its first line is the title. It may hold .subckt
  definitions, .include, .lib, .param, .model, .option, .temp, sources and kit
  device instances. Analyses, .save, .meas and .control blocks are dropped.
- `--header`: a file put before the netlist, e.g. the kit corner:
  `.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt` and
  `.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ`.
  Kit models need ngspice's OSDI set-up (`SPICE_USERINIT_DIR` pointing at a
  `.spiceinit` with the `osdi` lines and `set num_threads=1`).
- `--input`: a top-level V or I source; the tool sets its AC magnitude (every
  other AC specification is removed).
- `--output`: a node: top level (`col`) or a hierarchical path (`xcol.xarr.col`
  is node col inside instance xarr inside instance xcol).
- `--port`: an extra lumped capacitor port, e.g. a block's device capacitance
  taken from its own small-signal .ac: `--port ccmp:col:0:30f`.
- `--no-merge`: keep capacitors on the same node pair as separate ports
  (merging is exact: their capacitances add).
- `--ac`: also run ngspice .ac on the same netlist (capacitors in place) and
  print each estimate's error against it.
- `--rshunt`: `.option rshunt` for a network with a node that has no DC path
  (a floating column); without it such a node stops the run with ngspice's
  "singular matrix: check node ..." message.

Output: the table of ports sorted by tau0 (largest first: who limits the
bandwidth), then `name = value` figures (times in ps, frequencies in MHz) and
`note:` lines. A figure that is not defined (fn without a positive b2, the
second-order estimate with peaking, estimates of a band-pass network) is left
out with a note saying why. Errors: exit code 1 and one line
`ttc: error: ...` on standard error.

## Python

```python
import ttc                       # before numpy: it limits BLAS to one thread
from ttc import analyse, ac_bandwidth
r = analyse("net.sp", input="vin", output="col", header="tt.sp",
            ports=["ccmp:col:0:30f"], workdir="build/run")
r.f_pred_hz, r.b1, r.b2, r.q, r.fn_hz, r.f_zvt_hz, r.f_zc_hz, r.f_2nd_hz
r.ports[0].name, r.ports[0].tau0      # sorted, largest tau0 first
r.R, r.h, r.r_o, r.h0                 # in the order of r.ports
r.near_floating, r.kind               # 'low-pass' or 'band-pass'
r.transfer(f)                         # H(j 2 pi f), all orders
print(r.report())
ac = ac_bandwidth("net.sp", input="vin", output="col", header="tt.sp")
ac.f3db_hz, ac.kind
```

Every failure raises `ttc.TTCError` with a one-line message.

## What it does

1. Reads the netlist (own `.include` files inlined; `.lib` references and kit
   model files under `$PDK_ROOT/*/libs.tech` kept as references, with absolute
   paths) and flattens the netlist's own .subckt definitions recursively. Kit
   standard cells included as .subckt text are flattened too; kit devices stay
   leaf instances. Flat names follow ngspice's: node `x1.x2.n`, element
   `c.x1.x2.c1`, leaf instance `x1.x2.xm1`; subcircuit parameters become
   top-level `.param` lines (`wn__x1_x2`), so ngspice evaluates every
   expression itself.
2. Ports: every C element and every instance of a two-terminal kit capacitor
   (`cap_cmim`, and `cparasitic`, whose value is c times the kit's cap_cpara),
   plus `--port` ones; merged by node pair unless `--no-merge`. `cap_rfcmim`
   (substrate terminal) is refused.
3. One ngspice run in the work folder (given, or a fresh temporary folder
   removed afterwards): the port capacitors are removed (a 0 F capacitor stays
   in their place so that ngspice still reports a node without a DC path);
   each port gets a current source into n1 and out of n2; `.op`; one .ac point
   per port with a unit current there, then one with AC 1 at the input.
   The frequency is 1 uHz: a 1 pF device capacitance left inside a kit model
   then has 6e-18 S against ngspice's gmin of 1e-12 S, so 2 pi f C R is
   negligible for every resistance the circuit can show; the reactive part of
   the solution is reported as `lf_reactive_ratio`. Each distinct capacitor
   value is measured in the same run by a side circuit (AC 1 V on one copy,
   C = -Im(I)/(2 pi f) at 1 MHz), so the corner and models are those of the run.
4. From R (R_ij = v_i/I_j; not symmetric in general), h, r_o and H0:
   tau_i^0 = R_ii C_i; b1 = sum tau_i^0; b2 = sum over pairs of
   C_i C_j (R_ii R_jj - R_ij R_ji) = sum tau_i^0 tau_j^i; a1 = sum tau_i^0 H^i;
   a2 = sum tau_i^0 tau_j^i H^ij; Q = sqrt(b2)/b1; fn = 1/(2 pi sqrt(b2));
   ZVT bandwidth 1/(2 pi b1); zero-corrected 1/(2 pi sum tau_i^0 (1 - |H^i/H0|))
   (Section VI-D); the second-order estimate
   [(b1^2 - 2 b2) - (a1^2 - 2 a0 a2)/a0^2]^-1/2 (below); and the all-orders
   prediction, the -3 dB
   of H(s) = H0 - s r_o^T C (I + s R C)^-1 h, scanned on a grid from 1/1000 of
   the slowest to 1000 times the fastest natural frequency and refined by
   bisection. `f_trunc2` is the -3 dB of the plain second-order truncation
   (1 + a1/a0 s + a2/a0 s^2)/(1 + b1 s + b2 s^2), for comparison.
5. -3 dB: low-pass: where |H| first falls to |H0|/sqrt 2 (peaking allowed);
   band-pass (|H0| under 1% of the peak): the upper frequency where |H| falls
   to peak/sqrt 2. ac_bandwidth() uses the same definition, with H0 from an
   .ac point at 1 uHz, interpolating between sweep points in dB over log f.
6. Near-floating ports: from the top of the sorted list, the ports above the
   first gap where one tau0 is over 100 times the next (a gap that would flag
   more than half the ports is not taken). b1, b2, Q, fn and the ZVT,
   zero-corrected and second-order estimates take them at their infinite value
   (shorted: Schur complement of R); the all-orders prediction keeps them at
   their real value. `b1_all_ps`, `b2_all_ps2` are b1, b2 with every port real.

Capacitive loops make R singular (port voltages around a loop are dependent);
that is a lower order, not an error. Their zero eigenvalues of R C come out
near 1e-25 s with rounding, sometimes as complex pairs, so the complex-pole note
leaves out eigenvalues below 1e-9 of the largest. The tool stops on a
non-finite or all-zero R, a singular R block on the near-floating ports, and a
b1 that is not positive. A message about a capacitor names the element and its
netlist line (`c2 (net.sp:6)`, `c.x1.c1`, `x1.xc1`).

## The second-order estimate

`f_2nd_mhz` keeps |H(j w)|^2 / H0^2 to its w^2 term, whose coefficient is -X,
with X = (b1^2 - 2 b2) - (a1^2 - 2 a0 a2)/a0^2. For real poles p_i and zeros z_i (in
rad/s), X is the sum of 1/p_i^2 less the sum of 1/z_i^2, and the estimate is
the -3 dB of 1/(1 + X w^2). A pole-zero doublet cancels in it only as far as
its two ends are equal, and every pair weighs as 1/p^2, so the slowest
features set it:

- Doublets well above the bandwidth drop out. On the sixteen-branch case
  (branches of 94 ps against a 146 MHz bandwidth) it is within 3% of .ac.
- A doublet below or near the bandwidth does not. A node behind 1 kohm with a
  1.2 pF side branch behind 10 kohm (doublet near 12-13 MHz, bandwidth
  87 MHz) reads 70% low, and the zero-corrected estimate 35% low.

It is printed for comparison only. The bandwidth figure is the all-orders
prediction (`f_pred_mhz`), which matches .ac on both cases.

## Limits

- Inductors (L elements, at the top level or inside an own subcircuit) are
  refused with an error that names them. The low-frequency solution would
  short them and lose their time constants.
- Device capacitance inside kit models is not a port; give it as a lumped
  `--port` (the prediction then reads a little high against .ac otherwise).
- Not flattened: `.if` inside own subcircuits, `poly`/`table`/`laplace`
  controlled sources, `m=` on an instance of an own subcircuit (each is a
  clear error). A subcircuit in a `.lib FILE SECTION` is a leaf: capacitors
  inside it are not found.
- A mismatch run measures one copy of each distinct capacitor: the port value
  is its nominal-with-one-draw value, not each instance's own draw.
- Files referenced by relative path from device parameters (PWL files, shared
  objects) must be given absolute, as ngspice runs in the work folder.

Tests: `tests/test_ttc.py` (pytest), netlists in `tests/cases/ttc_*.sp`.
