#!/usr/bin/env python3
"""offset bench: the comparator's trim search in the calibration frame, then the
4 mV bound tested at the searched code, or (nominal devices) the residual offset by
bisection of inn.

A command bench (signoff runs it once per corner and per mismatch sample). It builds
one ngspice deck from $SIGNOFF_HEADER (models, seed, temperature, vdd, vref),
$SIGNOFF_NETLIST (the listed cells) and cells/column.sp, and runs it in one ngspice
session, so that every transient of the search sees the same mismatch draw.

The frame is the calibration frame of the SAR logic (architecture, "Calibration"),
made here by sources in place of the logic's bridges, into the column's own kit
buffers. Each frame starts at c1 from the operating point with colsw closed, which is
where c1 and c2 leave col; colsw opens at c3 (10 ns), compute and the DAC stay in
reset, the comparator fires in c5, c6 and c7, and col floats on its full capacitance
(array, DAC, colsw, comparator input). The search is the SAR's rule: trim bits MSB
first, the trial bit kept when the majority of the three decisions is 1.

The test input: the VCM source (which also feeds inn) steps by vtest at 12 ns, after
colsw has opened, so the comparator sees col - inn = -vtest plus its offset. The
majority is 1 below the offset and 0 above it. A mismatch sample runs two frames
after the search, at vtest = -4 mV and +4 mV: the offset lies within 4 mV, of either
sign, when the first gives 1 and the second 0. Only the nominal run bisects.

Usage: offset.py [--search-only]   (--search-only: the search and cal_fail alone)

Figures
  within_4mv     1 if |offset| <= 4 mV at the searched code, else 0
  offset_mv      residual offset at the searched code, by bisection   [nominal runs]
  trim_code      the code the search ended at
  cal_fail       1 if the search ended at 0 or 63 (the logic raises cal_fail), else 0
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

T_STEP = 12e-9            # VCM step, in c3 after colsw opened at 10 ns
T_SAMPLE = (24.9e-9, 29.9e-9, 34.9e-9)   # decisions of c5, c6, c7, just before the edges
T_STOP = 35e-9
BOUND = 4e-3              # the offset row's bound
RESIDUAL_SPAN = 16e-3     # bisection span for the residual, +-
RESIDUAL_STEPS = 8        # 32 mV / 2^8 = 0.125 mV
TRIM_BITS = 6


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        sys.exit(f"offset: environment variable {name} is not set (run through signoff)")
    return v


def deck_text(header, netlist, vdd, mode):
    vcm = 0.6 * vdd
    lines = [
        "offset bench: trim search in the calibration frame, then the offset at the searched code",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'column.sp'}",
        ".option method=gear reltol=1e-4",
        ".param " + " ".join(f"t{k}=0" for k in range(TRIM_BITS)) + " vtest=0",
        "VDD vdd 0 {vdd}",
        "VREFs vref_s 0 {vref}",
        "Rref vref_s vref 20",
        "Cref vref 0 20p",
        f"VVCMs vcm_s 0 pwl(0 {vcm:.6g} {T_STEP:.4e} {vcm:.6g} {T_STEP + 0.2e-9:.4e} {{{vcm:.6g}+vtest}})",
        "Rvcm vcm_s vcm 200",
        "Cvcm vcm 0 5p",
        # the clock starts at c4: while cmp_en is low the clock gate holds the comparator,
        # and the trim code and offset were the same with it running from 0 (design notes)
        "Vclk clk_s 0 pulse(0 {vdd} 15n 50p 50p 2.45n 5n)",
        "Rclk clk_s clk 50",
        # sources in place of the logic's bridges (30 ps edges), into the column's buffers
        "Vrst col_rst 0 pwl(0 {vdd} 10.1n {vdd} 10.13n 0)",
        "Ven cmp_en 0 pwl(0 0 20.1n 0 20.13n {vdd})",
        "Vcomp compute 0 0",
    ]
    for k in range(5):
        lines.append(f"Vd{k} d{k} 0 0")
    for k in range(TRIM_BITS):
        lines.append(f"Vt{k} trim{k} 0 {{t{k}*vdd}}")
    ins = " ".join(f"in{i}" for i in range(16))
    wls = " ".join(f"wl{i}" for i in range(16))
    for i in range(16):
        lines.append(f"Vin{i} in{i} 0 0")
        lines.append(f"Vwl{i} wl{i} 0 0")
    lines += [
        "Vbl bl 0 0",
        "Vblb blb 0 {vdd}",
        f"Xcol {ins} {wls} bl blb clk col_rst compute d0 d1 d2 d3 d4 "
        + " ".join(f"trim{k}" for k in range(TRIM_BITS)) + " cmp_en cmp vcm vref vdd 0 column",
        ".save v(cmp) v(vdd)",
        ".control",
    ]
    # Vectors made before the first analysis live in the const plot and outlive every
    # transient; those made after one would vanish with its plot at the next.
    c = ["let " + v + " = 0" for v in (
        "code bit trial tb lo hi mid vh nd maj vos below above offset_mv within calfail").split()]

    def frame():
        """Control lines: reset, run one frame, majority into maj."""
        out = ["reset", f"tran 0.1n {T_STOP:.4e}", "let vh = 0.5*v(vdd)[0]", "let nd = 0"]
        for j, t in enumerate(T_SAMPLE):
            out.append(f"meas tran dd{j} find v(cmp) at={t:.4e}")
            out.append(f"let nd = nd + (dd{j} gt vh)")
        out.append("let maj = nd ge 2")
        return out

    def set_code(var):
        out = []
        for k in range(TRIM_BITS):
            out.append(f"let tb = floor({var} / {2**k}) - 2*floor({var} / {2**(k+1)})")
            out.append(f"alterparam t{k} = $&tb")
        return out

    def bisect(codevar, span, steps, result):
        out = set_code(codevar)
        out += [f"let lo = -{span}", f"let hi = {span}", "repeat " + str(steps),
                "let mid = (lo + hi)/2", "alterparam vtest = $&mid"]
        out += frame()
        out += ["if maj gt 0.5", "let lo = mid", "else", "let hi = mid", "end", "end",
                f"let {result} = (lo + hi)/2",
                "alterparam vtest = 0"]
        return out

    # search
    c += ["let code = 0", f"let bit = {2**(TRIM_BITS - 1)}", f"repeat {TRIM_BITS}", "let trial = code + bit"]
    c += set_code("trial")
    c += frame()
    c += ["if maj gt 0.5", "let code = trial", "end", "let bit = bit/2", "end",
          f"let calfail = (code lt 0.5) + (code gt {2**TRIM_BITS - 1.5})",
          "echo \"cal_fail = $&calfail\"",
          "echo \"trim_code = $&code\""]

    # the 4 mV bound, or the residual
    if mode == "bound":
        c += set_code("code")
        c += [f"alterparam vtest = {-BOUND}"] + frame() + ["let below = maj"]
        c += [f"alterparam vtest = {BOUND}"] + frame() + ["let above = maj"]
        c += ["let within = (below gt 0.5) * (above lt 0.5)"]
    elif mode == "bisect":
        c += bisect("code", RESIDUAL_SPAN, RESIDUAL_STEPS, "vos")
        c += ["let offset_mv = vos * 1e3",
              "let within = abs(offset_mv) le 4",
              "echo \"offset_mv = $&offset_mv\""]
    if mode != "search":
        c += ["echo \"within_4mv = $&within\""]
    lines += c + ["rusage all", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


FIGURES = {"search": ("cal_fail", "trim_code"),
           "bound": ("cal_fail", "trim_code", "within_4mv"),
           "bisect": ("cal_fail", "trim_code", "offset_mv", "within_4mv")}


def main(argv):
    if argv[1:] not in ([], ["--search-only"]):
        sys.exit("usage: offset.py [--search-only]")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    if argv[1:]:
        mode = "search"
    elif os.environ.get("SIGNOFF_SEED", ""):
        mode = "bound"
    else:
        mode = "bisect"
    deck = workdir / "offset.sp"
    deck.write_text(deck_text(header, netlist, vdd, mode))
    log = workdir / "offset.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=fh,
                           stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    errors = [l for l in text.splitlines() if re.search(r"\berror\b|failed", l, re.I)]
    names = "|".join(FIGURES[mode])
    figs = [l for l in text.splitlines() if re.match(rf"^({names}) = ", l)]
    if r.returncode != 0 or errors or len(figs) != len(FIGURES[mode]):
        sys.stderr.write(f"offset: ngspice run failed (exit {r.returncode}); see {log}\n")
        for l in errors[:10]:
            sys.stderr.write("  " + l + "\n")
        sys.exit(1)
    for l in figs:
        print(l)


if __name__ == "__main__":
    main(sys.argv)
