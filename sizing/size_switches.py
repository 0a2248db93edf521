#!/usr/bin/env python3
"""Size the column's switches by the TTC tool (generalized time- and
transfer-constant analysis) at the slow corner, and print the tables that set them.

For each switch the script builds the small network that the switch charges, from
the project's own cells, runs the TTC tool (one ngspice run of low-frequency
solutions a point) over a list of candidate widths and over the switch's operating
points, and reports each candidate's worst time constant against its budget
(architecture, "Blocks"). The width in cells/ is the smallest candidate that meets
the budget; the script says whether cells/ holds it.

  colsw       the column and sampling network in reset (VCM source and its 200 ohm,
              colsw, col with every MIM, the comparator in reset), as the ttc bench
              builds it; tau = 1/(2 pi f_-3dB) of the all-orders prediction,
              budget 3 ns; candidates: colsw PMOS = NMOS width.
  bitcell TG  one bitcell's TG from a source on x (held at a DC level) to its
              bottom plate, Cu to col held at VCM; tau0 of the Cu port with the plate
              settled at VSS and at VREF (the settling tail: budget 0.15 ns), and,
              for the record, at mid-swing, where at the slow corner both devices
              are nearly off (the large-signal step crosses it with the source side
              at the rail, so the bitcell bench's step, not this value, bounds it);
              candidates: NMOS width, PMOS twice it.
  DAC driver  the capdac with col held at VCM, d4 at 0 and at 1; tau0 of the bit-4
              port (32 Cm); budget 0.2 ns; the driver is the cell's as drawn.

Corner: ss_cold (mos_ss, res_wcs, cap_wcs, -20 C, vdd 1.05 V, vref 0.95 V).
Usage: python3 sizing/size_switches.py [--out build/size] [--quick]
"""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ttc  # noqa: E402  (before numpy)
from ttc_bench import LUMPED, column_reset, lumped_ports  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD, VREF, TEMP = 1.05, 0.95, -20
VCM = 0.6 * VDD
CELLS = ("bitcell", "array", "colsw", "capdac", "comparator", "rowdrv")


def header(out):
    h = out / "ss_cold.hdr"
    h.write_text("\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_ss",
        f".lib {MODELS}/cornerRES.lib res_wcs",
        f".lib {MODELS}/cornerCAP.lib cap_wcs",
        f".temp {TEMP}",
        f".param vdd={VDD} vref={VREF}", ""]))
    init = out / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"]
        + [f"osdi {OSDI}/{f}" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    return str(h)


def cell_text(name, widths=None):
    """A cell's text, with the W of named devices replaced: widths {instance: 'w'}."""
    text = (ROOT / "cells" / f"{name}.sp").read_text()
    for inst, w in (widths or {}).items():
        pat = re.compile(rf"^({re.escape(inst)}\s[^\n]*?\bw=)([0-9.]+u)", re.M | re.I)
        text, n = pat.subn(rf"\g<1>{w}", text)
        if n != 1:
            sys.exit(f"size_switches: device {inst} not found once in cells/{name}.sp")
    return text


def width_of(name, inst):
    m = re.search(rf"^{re.escape(inst)}\s[^\n]*?\bw=([0-9.]+)u", cell_text(name), re.M | re.I)
    if not m:
        sys.exit(f"size_switches: device {inst} not found in cells/{name}.sp")
    return float(m.group(1))


def cells_file(out, tag, overrides=None):
    """The kit cells and the project's cells (some resized), to be included."""
    texts = [f"* cells for {tag}", f".include {STDCELLS}"]
    for c in CELLS:
        texts.append(cell_text(c, (overrides or {}).get(c)))
    p = out / f"{tag}.cells.sp"
    p.write_text("\n".join(texts) + "\n")
    return str(p)


def netlist(out, tag, body, overrides=None):
    """Write a network netlist: its cells and the body."""
    texts = [f"* sizing network {tag}", f".include {cells_file(out, tag, overrides)}"]
    texts += body + [".end", ""]
    p = out / f"{tag}.sp"
    p.write_text("\n".join(texts))
    return str(p)


def colsw_table(out, hdr, cands):
    body = [f".include {ROOT / 'cells' / 'column.sp'}"] + column_reset(VDD)
    body = [l.replace("{vref}", str(VREF)) for l in body]
    rows = []
    for w in cands:
        ws = f"{w:g}u"
        cells = cells_file(out, f"lump_w{w:g}", {"colsw": {"XP1": ws, "XN1": ws}})
        lumped, _, _ = lumped_ports(hdr, cells, out, VDD)
        net = netlist(out, f"colsw_w{w:g}", body, {"colsw": {"XP1": ws, "XN1": ws}})
        r = ttc.analyse(net, input="VVCMs", output="xcol.col", header=hdr, ports=lumped,
                        lumped=LUMPED, workdir=str(out / f"colsw_w{w:g}"), keep=True)
        rows.append((w, 1.0 / (2 * 3.141592653589793 * r.f_pred_hz), r))
    return rows


def tg_table(out, hdr, cands, levels):
    rows = []
    for wn in cands:
        wp = 2 * wn
        worst = (0.0, None, None)
        taus = {}
        for lv in levels:
            v = lv * VREF
            body = [f"VDD vdd 0 {VDD}", f"VX x 0 dc {v:.6g}", f"VXB xb 0 dc {VREF - v:.6g}",
                    f"VCOL col 0 {VCM:.6g}", "VWL wl 0 0", f"VBL bl 0 {VDD}", "VBLB blb 0 0",
                    "XB wl bl blb x xb col vdd 0 bitcell",
                    f".nodeset v(xb.q)={VDD} v(xb.qb)=0"]
            tag = f"tg_w{wn:g}_l{lv:g}"
            net = netlist(out, tag, body, {"bitcell": {"XN1": f"{wn:g}u", "XP1": f"{wp:g}u",
                                                      "XN2": f"{wn:g}u", "XP2": f"{wp:g}u"}})
            r = ttc.analyse(net, input="VX", output="xb.bp", header=hdr,
                            workdir=str(out / tag), keep=True)
            p = [q for q in r.ports if {q.n1, q.n2} == {"col", "xb.bp"}]
            if len(p) != 1:
                sys.exit(f"size_switches: no Cu port in {tag}")
            taus[lv] = p[0].tau0
        rows.append((wn, taus))
    return rows


def dac_table(out, hdr, overrides=None, tag0="dac"):
    """tau0 of every bit's bottom-plate port (and the half-LSB cap's), all d at 0 and at 1."""
    rows = []
    for d in (0, 1):
        body = [f"VDD vdd 0 {VDD}", f"VREFS vref 0 {VREF}", f"VCOL col 0 {VCM:.6g}",
                "VCMP compute 0 {}".format(VDD * d)]
        for k in range(5):
            body.append(f"VD{k} d{k} 0 {VDD * d}")
        body.append("XD col d0 d1 d2 d3 d4 compute vref 0 capdac")
        tag = f"{tag0}_d{d}"
        net = netlist(out, tag, body, overrides)
        r = ttc.analyse(net, input="VCOL", output="col", header=hdr,
                        workdir=str(out / tag), keep=True)
        taus = {}
        for node, label in [(f"xd.bp{k}", f"bit{k}") for k in range(5)] + [("xd.bph", "half")]:
            p = [q for q in r.ports if node in (q.n1, q.n2) and "col" in (q.n1, q.n2)]
            if len(p) != 1:
                sys.exit(f"size_switches: no single port on {node} in {tag}")
            taus[label] = p[0]
        rows.append((d, taus))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description="TTC sizing of the column's switches at ss_cold")
    ap.add_argument("--out", default=str(ROOT / "build" / "size"))
    ap.add_argument("--quick", action="store_true", help="only the widths in cells/")
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    hdr = header(out)
    try:
        # colsw
        w_now = width_of("colsw", "XP1")
        cands = [w_now] if args.quick else sorted({1.0, 2.0, 3.0, 4.0, 6.0, w_now})
        print("colsw: column and sampling network in reset, ss_cold; tau = 1/(2 pi f_-3dB)")
        print(f"  {'W_um':>6} {'tau_ns':>8}  budget 3 ns")
        rows = colsw_table(out, hdr, cands)
        for w, tau, r in rows:
            print(f"  {w:6g} {tau * 1e9:8.3f}")
        ok = [w for w, tau, r in rows if tau <= 3e-9]
        pick = min(ok) if ok else None
        print(f"  smallest meeting the budget: {pick} um; cells/colsw.sp has {w_now:g} um")
        r = [r for w, tau, r in rows if w == w_now][0]
        (out / "colsw_table.txt").write_text(r.report(max_rows=12))
        print("  tau0 per port at the width in cells/ (largest first):")
        for line in r.report(max_rows=8).splitlines()[:10]:
            print("   " + line)

        # bitcell TG
        wn_now = width_of("bitcell", "XN1")
        cands = [wn_now] if args.quick else sorted({0.15, 0.2, 0.3, 0.4, wn_now})
        levels = (0.0, 1.0, 0.5)
        print("bitcell TG: x held at VSS, VREF and mid-swing, Cu to col at VCM, ss_cold")
        print(f"  {'WN_um':>6} {'WP_um':>6} {'tau0_VSS_ns':>12} {'tau0_VREF_ns':>12} {'tau0_mid_ns':>12}"
              "  budget 0.15 ns (settled ends)")
        rows = tg_table(out, hdr, cands, levels)
        for wn, taus in rows:
            print(f"  {wn:6g} {2 * wn:6g} {taus[0.0] * 1e9:12.4f} {taus[1.0] * 1e9:12.4f} {taus[0.5] * 1e9:12.4f}")
        ok = [wn for wn, taus in rows if max(taus[0.0], taus[1.0]) <= 0.15e-9]
        print(f"  smallest meeting the budget: {min(ok) if ok else None} um; cells/bitcell.sp has "
              f"{wn_now:g} um (the large-signal step sets it higher: see the bitcell bench)")

        # DAC driver: bit 4 over candidate widths (PMOS/NMOS = 10/3 for equal edges), then
        # every bit as drawn
        n_now, p_now = width_of("capdac", "XN4"), width_of("capdac", "XP4")
        cands = [(n_now, p_now)] if args.quick else sorted({(0.3, 1.0), (0.6, 2.0), (n_now, p_now)})
        print("DAC: bit-4 bottom plate (32 Cm), col held at VCM, ss_cold; budget 0.2 ns")
        print(f"  {'WN_um':>6} {'WP_um':>6} {'tau0_d0_ns':>11} {'tau0_d1_ns':>11}")
        ok = []
        drawn = None
        for wn, wp in cands:
            rows = dac_table(out, hdr, {"capdac": {"XN4": f"{wn:g}u", "XP4": f"{wp:g}u"}},
                             tag0=f"dac_n{wn:g}")
            if (wn, wp) == (n_now, p_now):
                drawn = rows
            t0, t1 = rows[0][1]["bit4"].tau0, rows[1][1]["bit4"].tau0
            print(f"  {wn:6g} {wp:6g} {t0 * 1e9:11.4f} {t1 * 1e9:11.4f}")
            if max(t0, t1) <= 0.2e-9:
                ok.append(wn)
        print(f"  smallest meeting the budget: {min(ok) if ok else None} um; cells/capdac.sp has "
              f"{n_now:g} um (the 1/8-LSB settle in the DAC half cycle is checked by the capdac bench)")
        print("DAC: every bit as drawn, ss_cold (d = 0: bottom plates at VREF; d = 1: at VSS)")
        print(f"  {'port':>5} {'C_fF':>7} {'tau0_d0_ns':>11} {'tau0_d1_ns':>11}")
        rows = drawn
        for label in ["bit4", "bit3", "bit2", "bit1", "bit0", "half"]:
            a, b = rows[0][1][label], rows[1][1][label]
            print(f"  {label:>5} {a.c * 1e15:7.1f} {a.tau0 * 1e9:11.4f} {b.tau0 * 1e9:11.4f}")
    except ttc.TTCError as e:
        sys.exit(f"size_switches: {e}")


if __name__ == "__main__":
    main()
