#!/usr/bin/env python3
"""ttc bench: the TTC tool's predicted -3 dB bandwidth of the column and sampling
network against ngspice .ac on the same netlist.

A command bench: signoff gives the corner's models ($SIGNOFF_HEADER) and the listed
cells ($SIGNOFF_NETLIST); the network is cells/column.sp in its reset state (the
architecture's "TTC tool" section): the VCM source and its impedance (200 ohm,
5 pF) -> colsw closed -> col with every MIM of the array and the DAC, the bitcell
TGs and row drivers (compute low), the DAC drivers (d = 0), loaded by the
comparator in reset (clock high). Input: the VCM source; output: col.

The array enters as its schematic (cells/array.sp, included here in place of the
listed cell): the extraction's wiring capacitors would each be a port, about 900 of
them. The row is held on the transistors, as the specification names.

Device capacitance enters as one lumped port a block, from that block's own
small-signal .ac at the same operating point: the comparator's input and colsw's
col side (the array's and the DAC's device capacitances sit on bottom plates that
their drivers hold, and are left out). The .ac run has the real devices and no
lumped ports.

Figures: bandwidth_error_pct (|f_ttc / f_ac - 1|), f_ttc_mhz, f_ac_mhz, b1_ps, b2_ps2,
q, fn_mhz, f_zvt_mhz, f_zc_mhz, f_2nd_mhz (and each estimate's error), c_cmp_ff,
c_sw_ff (the lumped ports), and note lines with the five largest tau0 ports.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ttc  # noqa: E402  (before numpy: one BLAS thread)
from gen_stimuli import N_ROWS, WEIGHTS  # noqa: E402

F_CAP = 100e6          # lumped-port measurement frequency (near the network's band)
LUMPED = ["xcol.xcmp", "xcol.xsw"]   # blocks whose device capacitance is one lumped port


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"ttc_bench: environment variable {name} is not set (run through signoff)")
    return v


def column_reset(vdd):
    """Sources that hold the column in its reset state (colsw closed)."""
    vcm = 0.6 * vdd
    lines = [
        f"VDD vdd 0 {vdd}",
        "VREFs vref_s 0 {vref}",
        "Rref vref_s vref 20",
        "Cref vref 0 20p",
        f"VVCMs vcm_s 0 dc {vcm:.6g}",
        "Rvcm vcm_s vcm 200",
        "Cvcm vcm 0 5p",
        f"Vclk clk 0 {vdd}",
        f"Vrst col_rst 0 {vdd}",
        "Vcomp compute 0 0",
        "Ven cmp_en 0 0",
        "Vbl bl 0 0",
        f"Vblb blb 0 {vdd}",
    ]
    for k in range(5):
        lines.append(f"Vd{k} d{k} 0 0")
    for k in range(6):
        lines.append(f"Vt{k} trim{k} 0 {vdd if k == 5 else 0}")
    for i in range(N_ROWS):
        lines.append(f"Vin{i} in{i} 0 0")
        lines.append(f"Vwl{i} wl{i} 0 0")
    ins = " ".join(f"in{i}" for i in range(N_ROWS))
    wls = " ".join(f"wl{i}" for i in range(N_ROWS))
    lines.append(f"Xcol {ins} {wls} bl blb clk col_rst compute d0 d1 d2 d3 d4 "
                 "trim0 trim1 trim2 trim3 trim4 trim5 cmp_en cmp vcm vref vdd 0 column")
    # the stored weights (the cells keep them; an operating point alone would not)
    for i in range(N_ROWS):
        b = (WEIGHTS >> i) & 1
        lines.append(f".nodeset v(xcol.xarr.xc{i}.q)={vdd * b} v(xcol.xarr.xc{i}.qb)={vdd * (1 - b)}")
    return lines


def lumped_cap(header, netlist, workdir, name, body, probe):
    """Capacitance at a block's port from its own .ac: -Im(I)/(2 pi f V)."""
    deck = workdir / f"cin_{name}.sp"
    deck.write_text("\n".join([f"lumped capacitance of {name}", f".include {header}",
                               f".include {netlist}"] + body + [
        f".ac lin 1 {F_CAP} {F_CAP}", ".control", "run",
        f"let y = -imag(i({probe})) / (2*pi*{F_CAP})",
        "print y", ".endc", ".end", ""]))
    log = workdir / f"cin_{name}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=fh,
                           stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    mm = re.search(r"^y\s*=\s*([-+0-9.eE]+)", text, re.M)
    if r.returncode != 0 or not mm or re.search(r"\berror\b", text, re.I):
        sys.exit(f"ttc_bench: the {name} capacitance run failed; see {log}")
    c = float(mm.group(1))
    if not c > 0:
        sys.exit(f"ttc_bench: the {name} capacitance came out {c:g} F")
    return c


def lumped_ports(header, netlist, workdir, vdd):
    """The lumped device-capacitance ports on col: comparator input and colsw."""
    vcm = 0.6 * vdd
    # comparator input on col, in reset (clock high), at VCM
    c_cmp = lumped_cap(header, netlist, workdir, "comparator", [
        f"VDD vdd 0 {vdd}", f"Vin inp 0 dc {vcm:.6g} ac 1", f"Vinn inn 0 {vcm:.6g}",
        f"Vclk clk 0 {vdd}", "Ven cmp_en 0 0",
        "Vt0 t0 0 0", "Vt1 t1 0 0", "Vt2 t2 0 0", "Vt3 t3 0 0", "Vt4 t4 0 0", f"Vt5 t5 0 {vdd}",
        "Xc inp inn clk cmp_en t0 t1 t2 t3 t4 t5 out vdd 0 comparator"], "Vin")
    # colsw's own device capacitance at col (closed; VCM side held by its source)
    c_sw = lumped_cap(header, netlist, workdir, "colsw", [
        f"VDD vdd 0 {vdd}", f"Vcol col 0 dc {vcm:.6g} ac 1", f"Vvcm vcm 0 {vcm:.6g}",
        f"Vr rst 0 {vdd}", "Vrb rstb 0 0",
        "Xs col vcm rst rstb vdd 0 colsw"], "Vcol")
    return [f"ccmp:xcol.col:0:{c_cmp:.6e}", f"csw:xcol.col:0:{c_sw:.6e}"], c_cmp, c_sw


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vcm = 0.6 * vdd

    ports, c_cmp, c_sw = lumped_ports(header, netlist, workdir, vdd)
    net = workdir / "ttc_net.sp"
    net.write_text("\n".join(["column and sampling network in reset",
                              f".include {netlist}",
                              f".include {ROOT / 'cells' / 'array.sp'}",
                              f".include {ROOT / 'cells' / 'column.sp'}"]
                             + column_reset(vdd) + [".end", ""]))
    try:
        r = ttc.analyse(str(net), input="VVCMs", output="xcol.col", header=header,
                        ports=ports, lumped=LUMPED, workdir=str(workdir / "ttc"), keep=True)
        ac = ttc.ac_bandwidth(str(net), input="VVCMs", output="xcol.col", header=header,
                              fstart=1e3, fstop=1e11, workdir=str(workdir / "ac"), keep=True)
    except ttc.TTCError as e:
        sys.exit(f"ttc_bench: {e}")
    (workdir / "ttc_report.txt").write_text(r.report())
    f_ac = ac.f3db_hz

    def err(f):
        return 100.0 * (f / f_ac - 1.0)

    out = [
        ("bandwidth_error_pct", abs(err(r.f_pred_hz))),
        ("f_ttc_mhz", r.f_pred_hz / 1e6),
        ("f_ac_mhz", f_ac / 1e6),
        ("b1_ps", r.b1 * 1e12),
        ("b2_ps2", r.b2 * 1e24),
        ("q", r.q),
        ("c_cmp_ff", c_cmp * 1e15),
        ("c_sw_ff", c_sw * 1e15),
    ]
    for name, f in (("fn_mhz", r.fn_hz), ("f_zvt_mhz", r.f_zvt_hz), ("f_zc_mhz", r.f_zc_hz),
                    ("f_2nd_mhz", r.f_2nd_hz)):
        if f is None or not math.isfinite(f):
            print(f"note: {name[:-4]} is not defined for this network")
            continue
        out.append((name, f / 1e6))
        if name != "fn_mhz":
            out.append((name[:-4] + "_error_pct", err(f)))
    for p in r.ports[:5]:
        print(f"note: port {p.name} ({p.n1} to {p.n2}) C {p.c*1e15:.2f} fF tau0 {p.tau0*1e9:.4f} ns"
              + (" near-floating" if p.near_floating else ""))
    print(f"note: response {r.kind}; {len(r.ports)} ports; {len(r.near_floating)} near-floating")
    for name, v in out:
        if v is None or not math.isfinite(v):
            sys.exit(f"ttc_bench: figure {name} has no value")
        print(f"{name} = {v:.6g}")


if __name__ == "__main__":
    main()
