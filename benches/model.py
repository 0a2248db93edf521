#!/usr/bin/env python3
"""model bench: the column's model at parameters from block runs at the given corner,
against the settled col of the column's own transistors at counts 0..16 (column_error_lsb,
in model LSB)."""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the project's root ahead of benches/, so that `model` is the model's package, not this file
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure as m  # noqa: E402
from gen_stimuli import N_ROWS, changes_only, pwl, word  # noqa: E402
from model.column import Column  # noqa: E402
from model import noise as nz  # noqa: E402

N_COUNTS = N_ROWS + 1
VCM_RATIO = 0.6                 # VCM = 0.6 VDD, as every column bench
PS = 1e-12

# ---- Cu: the array alone
T_X_STEP = 3e-9                 # every x and xb line steps here
T_Q_FROM = 2.5e-9               # charge window
T_Q_TO = 12e-9

# ---- Ctot and injection: the whole column, two frames from 5 ns
T_OPEN_A = 20.1e-9              # colsw opens (c3 of frame A)
T_INJ_A = 25.1e-9               # +Q into col (c4)
T_OPEN_B = 45.1e-9
T_INJ_B = 50.1e-9               # -Q
T_PULSE = 1e-9                  # charge pulse, flat part
T_EDGE = 50e-12
T_CTOT_STOP = 55e-9
T_READ = 0.2e-9                 # read col this long before the next clock edge

# ---- the 17 counts: frames c0..c4 after the writes
T0_PS = 70_000                  # c0 of frame 0
T_FRAME_PS = 25_000             # c0..c4

# ---- comparator runs
TRIM_CODES = (0, 31, 32, 63)
TRIM_SPAN = {0: 0.16, 31: 0.04, 32: 0.04, 63: 0.16}   # bisection span of inp - inn, V
TRIM_STEPS = 10
N_SPREAD = 200                  # input pairs drawn at the bias point
N_MC = 40                       # whole comparators drawn
GAIN_PROBE = 1e-3               # input of the gain copies, V
GAIN_READ = 4.0                 # read the latch differential where the gain reaches this
LINEAR_MAX = 0.15               # of VDD: the largest latch differential still read as linear
LATCH_ON = 0.99                 # the latch has turned on when its outputs fall below 0.99 VDD
NOISE_SWEEP = (1e3, 100e9)      # .noise sweep, Hz
ESTIMATE = " (estimate from .noise at one bias point of the integration)"

# kit mismatch of sg13_lv_nmos (IHP SG13G2 ngspice models, MOS mismatch library):
# sg13g2_lv_nmos_delvto_mm 3.9 mV um and sg13g2_lv_nmos_factuo_mm 0.5 % um, over sqrt(W L)
KIT_DVT_UM = 3.9e-3
KIT_BETA_UM = 0.005


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        sys.exit(f"model: environment variable {name} is not set (run through signoff)")
    return v


# ---- measurements ---------------------------------------------------------------------

def unit_cap(data, n_rows, t_from, t_to):
    """Cu from the charge into the held col while every bottom plate steps by one x line."""
    t = data["time"]
    step = m.at(t, data["v(x0)"], t_to) - m.at(t, data["v(x0)"], t_from)
    if not step > 0.1:
        raise m.MeasureError(f"the x lines did not step up (step {step:.4g} V)")
    q = m.integral(t, data["i(vcol)"], t_from, t_to)
    cu = q / (n_rows * step)
    if not cu > 0:
        raise m.MeasureError(f"the charge into col has the wrong sign ({q:.4g} C)")
    return cu


def pwl_charge(points):
    """Charge of a PWL current given as (time, current) corners."""
    return sum(0.5 * (i0 + i1) * (t1 - t0) for (t0, i0), (t1, i1) in zip(points, points[1:]))


def charge_cap(data, q, t_before, t_after):
    """Capacitance on col from a known charge q and the col step it makes."""
    t, col = data["time"], data["v(xcol.col)"]
    dv = m.at(t, col, t_after) - m.at(t, col, t_before)
    if dv == 0 or q == 0:
        raise m.MeasureError("no charge or no col step")
    c = q / dv
    if not c > 0:
        raise m.MeasureError(f"col moved against the charge ({dv * 1e3:.4g} mV for {q:.4g} C)")
    return c


def settled_levels(data, reads):
    t, col = data["time"], data["v(xcol.col)"]
    return [m.at(t, col, ts) for ts in reads]


def count_errors(model_levels, levels, lsb):
    """(model - transistors) in LSB at each count, and the worst magnitude."""
    if len(model_levels) != len(levels) or not levels:
        raise m.MeasureError("model and transistor levels differ in number or are empty")
    if not lsb > 0:
        raise m.MeasureError(f"LSB is not positive ({lsb:g})")
    errors = [(a - b) / lsb for a, b in zip(model_levels, levels)]
    return errors, max(abs(e) for e in errors)


def integration_window(data, vdd, after):
    """T_int and the integrating nodes' level when the latch turns on, one firing.

    The tail turns on as phi rises through VDD/2. The latch has turned on when the common
    mode of its outputs, kicked above VDD by phi, falls below LATCH_ON VDD. The level
    of the integrating nodes (common mode of dia and dib) there is the turn-on voltage."""
    t = data["time"]
    phi = data["v(xdut.phi)"]
    lat = 0.5 * (data["v(xdut.lata)"] + data["v(xdut.latb)"])
    di = 0.5 * (data["v(xdut.dia)"] + data["v(xdut.dib)"])
    t_on = m.first_rise(t, phi, vdd / 2, after=after)
    t_end = m.first_rise(t, -lat, -LATCH_ON * vdd, after=t_on)
    v_on = m.at(t, di, t_end)
    if not 0 < v_on < vdd:
        raise m.MeasureError(f"integrating nodes at {v_on:.4g} V when the latch turned on")
    return t_end - t_on, v_on


def latch_differential(data, name):
    a, b = f"v(x{name}.lata)", f"v(x{name}.latb)"
    if a not in data or b not in data:
        raise m.MeasureError(f"no latch outputs of {name} in the record")
    return data[a] - data[b]


def regeneration_gain(data, after, before):
    """Time after `after` at which the latch differential of the two probe copies, per volt
    of input, first reaches GAIN_READ, and the gain's sign there."""
    t = data["time"]
    g = (latch_differential(data, "gp") - latch_differential(data, "gn")) / (2 * GAIN_PROBE)
    found = []
    for sign in (1, -1):
        try:
            found.append((m.first_rise(t, sign * g, GAIN_READ, after=after), sign * GAIN_READ))
        except m.MeasureError:
            pass
    if not found or min(found)[0] > before:
        raise m.MeasureError(f"the probe copies do not reach a gain of {GAIN_READ:g} before {before:.3g} s")
    return min(found)


def mismatch_sigma(data, n, t_r, gain, vdd):
    """Raw offset spread of n comparators from their latch differentials at t_r."""
    if n < 20:
        raise m.MeasureError(f"only {n} comparators")
    t = data["time"]
    d = [m.at(t, latch_differential(data, f"m{k}"), t_r) for k in range(n)]
    if max(abs(x) for x in d) > LINEAR_MAX * vdd:
        raise m.MeasureError("a latch differential is past the linear range at the read time")
    v = [x / gain for x in d]
    mean = sum(v) / n
    return math.sqrt(sum((x - mean) ** 2 for x in v) / (n - 1))


def read_spectrum(path):
    """frequency, input-referred and output noise densities from wrdata of a noise plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such noise file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum", "onoise_spectrum"]:
        raise m.MeasureError(f"{path}: not a noise wrdata header")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        parts = line.split()
        try:
            row = [float(x) for x in parts]
        except ValueError:
            raise m.MeasureError(f"{path}:{k}: not a number: {line.strip()[:60]}")
        if len(row) != 3:
            raise m.MeasureError(f"{path}:{k}: {len(row)} fields where the header has 3")
        rows.append(row)
    # wrdata repeats the first point of a sweep; keep rising frequencies only
    out, last = [], 0.0
    for row in rows:
        if row[0] > last:
            out.append(row)
            last = row[0]
    if len(out) < 10:
        raise m.MeasureError(f"{path}: fewer than 10 frequencies")
    f, vin, vout = (list(c) for c in zip(*out))
    if not all(math.isfinite(x) and x > 0 for x in vin + vout):
        raise m.MeasureError(f"{path}: a density is zero, negative or not finite")
    return f, vin, vout


def trim_step(offsets):
    """As the comparator bench: the larger of the mid-code step and the mean step."""
    off0, off31, off32, off63 = (offsets[c] for c in TRIM_CODES)
    if not off0 > off31 > off32 > off63:
        raise m.MeasureError(f"trim offsets not falling with the code: {offsets}")
    return max(off31 - off32, (off0 - off63) / 63)


def spread_sigma(diffs, gm):
    """Input-referred offset spread from the pairs' drain-current differences."""
    if len(diffs) < 20:
        raise m.MeasureError(f"only {len(diffs)} pairs")
    if not gm > 0:
        raise m.MeasureError(f"gm is not positive ({gm:g})")
    v = [d / gm for d in diffs]
    mean = sum(v) / len(v)
    return math.sqrt(sum((x - mean) ** 2 for x in v) / (len(v) - 1))


# ---- netlist pieces ---------------------------------------------------------------------

def subckt_devices(netlist_text, cell, names):
    """Instance lines of `names` inside subcircuit `cell`, as (nodes, rest of the line)."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not body:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    found = {}
    for line in body.group(0).splitlines():
        line = re.sub(r"\s\$.*", "", line).strip()
        words = line.split()
        if words and words[0].lower() in (n.lower() for n in names):
            found[words[0].lower()] = (words[1:5], " ".join(words[5:]))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError(f"subcircuit {cell} has no {', '.join(missing)}")
    return [found[n.lower()] for n in names]


def pair_lines(devices, rename, suffix=""):
    out = []
    for name, (nodes, rest) in zip(("XMt", "XM1", "XM2"), devices):
        mapped = [rename.get(n, n + suffix) for n in nodes]
        out.append(f"{name}{suffix} {' '.join(mapped)} {rest}")
    return out


def column_instance():
    ins = " ".join(f"in{i}" for i in range(N_ROWS))
    wls = " ".join(f"wl{i}" for i in range(N_ROWS))
    return (f"Xcol {ins} {wls} bl blb clk col_rst compute d0 d1 d2 d3 d4 "
            "trim0 trim1 trim2 trim3 trim4 trim5 cmp_en cmp vcm vref vdd 0 column")


def sources(vcm):
    """Supplies, references and clock as the settle bench has them."""
    return ["VDD vdd 0 {vdd}", "VREFs vref_s 0 {vref}", "Rref vref_s vref 20", "Cref vref 0 20p",
            f"VVCMs vcm_s 0 {vcm:.6g}", "Rvcm vcm_s vcm 200", "Cvcm vcm 0 5p",
            "Vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)", "Rclk clk_s clk 50"]


def fixed_controls():
    """DAC in reset, trim at mid code, comparator disabled (it loads col without firing)."""
    lines = ["Ven cmp_en 0 0"] + [f"Vd{k} d{k} 0 0" for k in range(5)]
    lines += [f"Vt{k} trim{k} 0 {{vdd*{1 if k == 5 else 0}}}" for k in range(6)]
    return lines


def write_all_zero():
    """Every row written to 0 at once (a defined start for the 6T stores)."""
    lines = ["Vwl wl_s 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0)",
             "Vbl bl 0 0", "Vblb blb 0 {vdd}"]
    lines += [f"Rwl{i} wl_s wl{i} 4k" for i in range(N_ROWS)]
    return lines


def pulse_30ps(changes):
    """PWL of a control source (30 ps edges, as the logic's bridges) from (time, 0/1)."""
    out = [f"0 {{vdd*{changes[0][1]}}}"]
    for t, v in changes[1:]:
        out.append(f"{t:.4e} {{vdd*{1 - v}}} {t + 30e-12:.4e} {{vdd*{v}}}")
    return "pwl(" + " ".join(out) + ")"


def wrdata(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"wrdata {name} " + " ".join(vectors)]


# ---- decks ------------------------------------------------------------------------------

def deck_cu(header, netlist, vdd):
    # The array alone, col held at VCM by a source, so the charge does not depend on Ctot.
    # Every x and xb line steps together: each bottom plate moves whatever its stored bit,
    # and the charge into the source over 16 rows is Cu with the extracted wiring (the col
    # strip's overhang on the bottom plates). It also counts the x and xb lines' own
    # coupling to col, 11 aF a row (0.2 %), of which one line a row moves in compute
    # whatever the count.
    lines = ["model bench: Cu from a charge step on the array", f".include {header}",
             f".include {netlist}", f"VDD vdd 0 {{vdd}}", f"Vcol col 0 {VCM_RATIO * vdd:.6g}"]
    lines += write_all_zero()
    lines.append(f"Vx xs 0 pwl(0 0 {T_X_STEP:.4e} 0 {T_X_STEP + T_EDGE:.4e} {{vref}})")
    for i in range(N_ROWS):
        lines += [f"Rx{i} xs x{i} 1k", f"Rxb{i} xs xb{i} 1k"]
    xs = " ".join(f"x{i}" for i in range(N_ROWS))
    xbs = " ".join(f"xb{i}" for i in range(N_ROWS))
    wls = " ".join(f"wl{i}" for i in range(N_ROWS))
    lines += [f"Xarr {wls} bl blb {xs} {xbs} col vdd 0 array",
              ".save i(vcol) v(x0)", f".tran 10p {T_Q_TO + 1e-9:.4e}", ".control", "run"]
    lines += wrdata("model_cu.dat", ["i(vcol)", "v(x0)"]) + [".endc", ".end", ""]
    return "\n".join(lines)


def deck_ctot(header, netlist, vdd, q_up, q_down):
    # The whole column, colsw open, cmp_en low and the clock running, so the comparator's
    # input loads col as in compute. A known charge from an ideal current pulse (no
    # capacitor model enters the measure) goes into col after colsw opens: in frame A up by
    # the charge of count 16 and the half-LSB cap, the swing whose chord the settled levels
    # follow, in frame B down by 16 units (printed only). Junctions and gates on col make
    # the two differ by about 0.5 %. Frame A's col before its charge, a cycle after the
    # opening, gives the injection.
    vcm = VCM_RATIO * vdd
    lines = ["model bench: Ctot and injection on the whole column", f".include {header}",
             f".include {netlist}", f".include {ROOT / 'cells' / 'column.sp'}"]
    lines += sources(vcm) + write_all_zero() + fixed_controls()
    lines += [f"Vin{i} in{i} 0 0" for i in range(N_ROWS)] + ["Vcomp compute 0 0"]
    lines.append("Vrst col_rst 0 " + pulse_30ps([(0, 1), (T_OPEN_A, 0), (T_OPEN_A + 15e-9, 1),
                                                 (T_OPEN_B, 0)]))
    pts = []
    for t0, q in ((T_INJ_A, q_up), (T_INJ_B, q_down)):
        i0 = q / T_PULSE        # the PWL below carries i0 * T_PULSE
        pts += [(t0, 0.0), (t0 + T_EDGE, i0), (t0 + T_PULSE, i0), (t0 + T_PULSE + T_EDGE, 0.0)]
    lines.append("Iinj 0 xcol.col pwl(0 0 " + " ".join(f"{t:.6e} {i:.6e}" for t, i in pts) + ")")
    lines += [column_instance(), ".save v(xcol.col)", f".tran 0.1n {T_CTOT_STOP:.4e}",
              ".control", "run"] + wrdata("model_ctot.dat", ["v(xcol.col)"]) + [".endc", ".end", ""]
    return "\n".join(lines), pts


def count_times(n):
    c0 = (T0_PS + n * T_FRAME_PS) * PS
    return {"c0": c0, "rst": c0 + 5.1e-9, "open": c0 + 15.1e-9, "compute": c0 + 20.1e-9,
            "end": c0 + 25e-9, "word": T0_PS + n * T_FRAME_PS + 7_500}


def deck_counts(header, netlist, vdd):
    # The settle bench's netlist with frames of the conversion's shape: word in c1, colsw
    # closed in c1-c2 and open from c3, compute in c4; the frame stops after c4, where the
    # SAR would start, and the next frame's c0 returns the bottom plates.
    vcm = VCM_RATIO * vdd
    lines = ["model bench: settled col at counts 0..16 on the column", f".include {header}",
             f".include {netlist}", f".include {ROOT / 'cells' / 'column.sp'}"]
    lines += sources(vcm)
    lines += [f".include {ROOT / 'benches' / 'inc' / 'writes.sp'}"]
    lines += fixed_controls()
    rst, comp = [(0, 1)], [(0, 0)]
    for n in range(N_COUNTS):
        tm = count_times(n)
        if n:
            rst.append((tm["rst"], 1))
        rst.append((tm["open"], 0))
        comp += [(tm["compute"], 1), (tm["end"] + 0.1e-9, 0)]
    lines += ["Vrst col_rst 0 " + pulse_30ps(rst), "Vcomp compute 0 " + pulse_30ps(comp[:-1])]
    for i in range(N_ROWS):
        levels = [(0, (word(0) >> i) & 1)]
        levels += [(count_times(n)["word"], (word(n) >> i) & 1) for n in range(1, N_COUNTS)]
        lines += [f"Vin{i} in{i}_s 0 pwl({pwl(changes_only(levels))})", f"Rin{i} in{i}_s in{i} 4k"]
    stop = count_times(N_COUNTS - 1)["end"]
    lines += [column_instance(), ".save v(xcol.col)", f".tran 0.25n {stop:.4e}", ".control", "run",
              "rusage all"] + wrdata("model_counts.dat", ["v(xcol.col)"]) + [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_load(k, inp, trims):
    return [f"Xdut{k} {inp} inn clk cmp_en {' '.join(trims)} out{k} vdd 0 comparator",
            f"Xld{k} outb{k} out{k} vdd 0 sg13g2_buf_1", f"XWout{k} out{k} 0 cparasitic c=2f"]


def deck_trim(header, netlist, vdd):
    # As the comparator bench measures it: inp floating-like on 240 fF (DC through 10 Mohm),
    # inn on VCM through 200 ohm and 5 pF, trim through kit inverters, the last of repeated
    # firings kept, the trip point by bisection of inp at codes 0, 31, 32 and 63. To save
    # time one copy a code is bisected side by side, with a span a code and one firing a
    # trial where the bench fires three (at tt the step came out 2 % below that of two
    # firings, 4.34 against 4.42 mV).
    vcm = VCM_RATIO * vdd
    lines = ["model bench: trim step of the comparator", f".include {header}", f".include {netlist}",
             ".option method=gear reltol=1e-4", "VDD vdd 0 {vdd}",
             "Vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)", "Rclk clk_s clk 50",
             "Vens ens 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)", "Xen cmp_en ens vdd 0 sg13g2_inv_1",
             f"Vvcm vcms 0 {vcm:.6g}", "Rvcm vcms inn 200", "Cvcm inn 0 5p"]
    for k, code in enumerate(TRIM_CODES):
        lines += [f"Vcol{k} cols{k} 0 {vcm:.6g}", f"Rcol{k} cols{k} inp{k} 10meg",
                  f"XCcol{k} inp{k} 0 cap_cmim w=12.6u l=12.6u"]
        for b in range(6):
            level = "0" if (code >> b) & 1 else "{vdd}"
            lines += [f"Vt{k}_{b} ts{k}_{b} 0 {level}", f"Xt{k}_{b} tr{k}_{b} ts{k}_{b} vdd 0 sg13g2_inv_1"]
        lines += comparator_load(k, f"inp{k}", [f"tr{k}_{b}" for b in range(6)])
    lines.append(".nodeset " + " ".join(f"v(xdut{k}.q)=0" for k in range(len(TRIM_CODES))))
    lines.append(".save " + " ".join(f"v(out{k})" for k in range(len(TRIM_CODES))))
    lines.append(".control")
    c = ["let hv = " + f"{vdd / 2:.6g}", "let o = 0"]
    for k, code in enumerate(TRIM_CODES):
        c += [f"let lo{k} = {-TRIM_SPAN[code]}", f"let hi{k} = {TRIM_SPAN[code]}",
              f"let mid{k} = 0", f"let vx{k} = 0", f"let off{k} = 0"]
    c.append(f"repeat {TRIM_STEPS}")
    for k in range(len(TRIM_CODES)):
        c += [f"let mid{k} = (lo{k} + hi{k})/2", f"let vx{k} = {vcm:.6g} + mid{k}",
              f"alter vcol{k} dc = $&vx{k}"]
    c.append("tran 50p 4.9n")
    for k in range(len(TRIM_CODES)):
        c += [f"let o = v(out{k})[length(v(out{k}))-1]", "if o gt hv", f"let hi{k} = mid{k}",
              "else", f"let lo{k} = mid{k}", "end"]
    c.append("end")
    for k, code in enumerate(TRIM_CODES):
        c += [f"let off{k} = -1000*(lo{k} + hi{k})/2", f"echo \"offset_code{code}_mv = $&off{k}\""]
    lines += c + ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_bench(vdd, title, header, netlist):
    """A clocked comparator's surroundings: clock through 50 ohm, enabled, trim at mid code,
    inn on VCM through 200 ohm and 5 pF."""
    vcm = VCM_RATIO * vdd
    lines = [title, header, f".include {netlist}", ".option method=gear reltol=1e-4",
             "VDD vdd 0 {vdd}", "Vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)",
             "Rclk clk_s clk 50", "Ven cmp_en 0 {vdd}",
             f"Vinn inn_s 0 {vcm:.6g}", "Rinn inn_s inn 200", "Cinn inn 0 5p"]
    lines += [f"Vt{k} trim{k} 0 {{vdd*{1 if k == 5 else 0}}}" for k in range(6)]
    return lines


def input_source(node, level):
    return [f"V{node} {node}_s 0 {level:.6g}", f"R{node} {node}_s {node} 200", f"C{node} {node} 0 5p"]


def comparator_copy(name, inp):
    return [f"X{name} {inp} inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 out_{name} vdd 0 comparator",
            f"Xld_{name} outb_{name} out_{name} vdd 0 sg13g2_buf_1"]


def deck_integration(header, netlist, vdd):
    # Both inputs of dut on VCM, two firings, the second read (steady firing). Beside it
    # two copies at +-GAIN_PROBE give the gain from the input to the latch outputs in
    # regeneration, read in the first firing as the mismatch run has it.
    vcm = VCM_RATIO * vdd
    lines = comparator_bench(vdd, "model bench: integration window of the comparator",
                             f".include {header}", netlist)
    lines += input_source("inp", vcm) + comparator_copy("dut", "inp")
    lines += input_source("inpp", vcm + GAIN_PROBE) + comparator_copy("gp", "inpp")
    lines += input_source("inpn", vcm - GAIN_PROBE) + comparator_copy("gn", "inpn")
    lines.append(".nodeset v(xdut.q)=0 v(xgp.q)=0 v(xgn.q)=0")
    vecs = INT_VECTORS + [f"v(x{c}.{n})" for c in ("gp", "gn") for n in ("lata", "latb")]
    lines += [".save " + " ".join(vecs), ".tran 5p 10n", ".control", "run"]
    lines += wrdata("model_int.dat", vecs) + [".endc", ".end", ""]
    return "\n".join(lines)


def deck_mismatch(header_text, netlist, vdd, t_stop):
    # N_MC whole comparators, each its own instances with the kit's mismatch models (own
    # draws of every device and trim MIM), both inputs shared on VCM, one firing. Early in
    # regeneration the latch differential is still linear in input plus offset, so each
    # one's differential over the probe copies' gain is its raw offset: one transient for
    # every draw where a bisection each would take ten. At tt a 10 ps step read the spread
    # 3 % above a 5 ps or 2 ps step (ten draws), at 64 % of the time of 5 ps.
    vcm = VCM_RATIO * vdd
    lines = comparator_bench(vdd, "model bench: raw offset spread of the comparator",
                             mismatch_header(header_text), netlist)
    lines += input_source("inp", vcm)
    for k in range(N_MC):
        lines += comparator_copy(f"m{k}", "inp")
    lines.append(".nodeset " + " ".join(f"v(xm{k}.q)=0" for k in range(N_MC)))
    vecs = [f"v(xm{k}.{n})" for k in range(N_MC) for n in ("lata", "latb")]
    lines += [".save " + " ".join(vecs), f".tran 10p {t_stop:.4e}", ".control", "run"]
    lines += wrdata("model_mc.dat", vecs) + [".endc", ".end", ""]
    return "\n".join(lines)


INT_VECTORS = ["v(xdut.phi)", "v(xdut.dia)", "v(xdut.dib)", "v(xdut.lata)", "v(xdut.latb)"]
PAIR_RENAME = {"phi": "vdd", "vss": "0", "inp": "inp", "inn": "inn"}


def deck_noise(header, devices, vdd, v_on):
    # R19's bias point: tail on (phi at VDD), the pair's drains held at the latch's turn-on
    # voltage, latch and precharge devices left out (off). The differential drain current
    # (two CCVS of 1 ohm) over the input is gm; its noise over gm is the input density.
    vcm = VCM_RATIO * vdd
    lines = ["model bench: comparator noise at the integration bias point", f".include {header}",
             "VDD vdd 0 {vdd}", f"Vinp inp 0 dc {vcm:.6g} ac 1", f"Vinn inn 0 dc {vcm:.6g}",
             f"Vda dia 0 {v_on:.6g}", f"Vdb dib 0 {v_on:.6g}"]
    lines += pair_lines(devices, PAIR_RENAME)
    lines += ["H1 n1 0 Vda 1", "H2 out n1 Vdb -1", ".control", "op",
              "let id = abs(i(Vda))", "echo \"pair_id = $&id\"", "ac lin 1 1k 1k",
              "let gm = abs(v(out))", "echo \"pair_gm = $&gm\"",
              f"noise v(out) Vinp dec 20 {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}", "setplot noise1"]
    lines += wrdata("model_noise.dat", ["inoise_spectrum", "onoise_spectrum"]) + [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_header(text):
    """The corner's header with the mismatch sections of the MOS and MIM libraries, as
    for a mismatch sample."""
    out, done = [], set()
    for line in text.splitlines():
        mm = re.match(r"(\.lib\s+\S*corner(MOSlv|CAP)\.lib\s+)(\w+)\s*$", line)
        if mm:
            section = mm.group(3)
            line = mm.group(1) + (section if section.endswith("_mismatch") else section + "_mismatch")
            done.add(mm.group(2))
        out.append(line)
    if done != {"MOSlv", "CAP"}:
        raise BenchError("the header lacks the cornerMOSlv.lib or cornerCAP.lib section")
    return "\n".join(out) + "\n"


def deck_spread(header_text, devices, vdd, v_on):
    # N_SPREAD pairs with their tails, each its own instances (own mismatch draws), at the
    # noise run's bias point: the drain-current difference over gm is each pair's offset.
    vcm = VCM_RATIO * vdd
    lines = ["model bench: offset spread of the input pair", mismatch_header(header_text),
             "VDD vdd 0 {vdd}", f"Vinp inp 0 {vcm:.6g}", f"Vinn inn 0 {vcm:.6g}"]
    for k in range(N_SPREAD):
        lines += [f"Vda{k} dia_{k} 0 {v_on:.6g}", f"Vdb{k} dib_{k} 0 {v_on:.6g}"]
        lines += pair_lines(devices, PAIR_RENAME, suffix=f"_{k}")
    lines += [".control", "op", f"let d = vector({N_SPREAD})"]
    lines += [f"let d[{k}] = i(Vda{k}) - i(Vdb{k})" for k in range(N_SPREAD)]
    lines += ["print d > model_spread.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spread(path, n):
    path = pathlib.Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such file")
    vals = [float(x) for x in re.findall(r"(?m)^\s*\d+\s+(\S+)\s*$", path.read_text())]
    if len(vals) != n:
        raise m.MeasureError(f"{path}: {len(vals)} pairs where {n} were run")
    return vals


# ---- running ----------------------------------------------------------------------------

def ngspice(workdir, name, text):
    deck = workdir / f"model_{name}.sp"
    deck.write_text(text)
    log = workdir / f"model_{name}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=fh,
                           stderr=subprocess.STDOUT, timeout=1800)
    out = log.read_text()
    bad = [l for l in out.splitlines()
           if re.search(r"\berror\b|failed|too small|aborted|singular", l, re.I)]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {r.returncode}); see {log}"
                         + "".join("\n  " + l for l in bad[:5]))
    return out


def figure_value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise m.MeasureError(f"{name}: {len(found)} values in the log")
    return float(found[0])


def run(workdir, header, netlist, vdd, vref, temp):
    vcm = VCM_RATIO * vdd
    figs = {}

    # Cu, from the array alone
    ngspice(workdir, "cu", deck_cu(header, netlist, vdd))
    cu = unit_cap(m.read_wrdata(workdir / "model_cu.dat", ["i(vcol)", "v(x0)"]),
                  N_ROWS, T_Q_FROM, T_Q_TO)

    # Ctot and injection, from the whole column
    q_up = (N_ROWS + 0.5) * cu * vref
    text, pts = deck_ctot(header, netlist, vdd, q_up, -N_ROWS * cu * vref)
    ngspice(workdir, "ctot", text)
    data = m.read_wrdata(workdir / "model_ctot.dat", ["v(xcol.col)"])
    q_a, q_b = pwl_charge(pts[:4]), pwl_charge(pts[4:])
    before_a, after_a = T_INJ_A - T_READ, T_INJ_A + 5e-9 - 0.1e-9 - T_READ
    before_b, after_b = T_INJ_B - T_READ, T_INJ_B + 5e-9 - 0.1e-9 - T_READ
    ctot = charge_cap(data, q_a, before_a, after_a)
    ctot_down = charge_cap(data, q_b, before_b, after_b)
    injection = settled_levels(data, [before_a])[0] - vcm

    # comparator: trim step, integration window, noise, offset spread
    log = ngspice(workdir, "trim", deck_trim(header, netlist, vdd))
    offsets = {c: figure_value(log, f"offset_code{c}_mv") * 1e-3 for c in TRIM_CODES}
    for c, v in offsets.items():
        if abs(v) > TRIM_SPAN[c] * (1 - 2 ** (1 - TRIM_STEPS)):
            raise m.MeasureError(f"trim code {c}: the trip point is at the end of its span")
    step = trim_step(offsets)

    ngspice(workdir, "int", deck_integration(header, netlist, vdd))
    int_vecs = INT_VECTORS + [f"v(x{c}.{n})" for c in ("gp", "gn") for n in ("lata", "latb")]
    data = m.read_wrdata(workdir / "model_int.dat", int_vecs)
    t_int, v_on = integration_window(data, vdd, after=7e-9)
    t_read, gain = regeneration_gain(data, after=2.5e-9, before=5e-9)

    # The noise run's pair and tail are the schematic's devices, which LVS matches to the
    # drawing; the extracted netlist renames them and splits them into fingers.
    schematic = (ROOT / "cells" / "comparator.sp").read_text()
    devices = subckt_devices(schematic, "comparator", ("XMt", "XM1", "XM2"))
    log = ngspice(workdir, "noise", deck_noise(header, devices, vdd, v_on))
    gm = figure_value(log, "pair_gm")
    i_d = figure_value(log, "pair_id")
    f, vin, _ = read_spectrum(workdir / "model_noise.dat")
    noise = nz.integrated_rms(f, vin, t_int)
    bound = nz.thermal_bound(gm, t_int, temp)

    # the whole comparator's raw spread goes into the model; the input pair's alone, and
    # the kit's figure for the pair, are printed beside it
    header_text = pathlib.Path(header).read_text()
    ngspice(workdir, "mc", deck_mismatch(header_text, netlist, vdd, t_read + 0.1e-9))
    mc_vecs = [f"v(xm{k}.{n})" for k in range(N_MC) for n in ("lata", "latb")]
    sigma = mismatch_sigma(m.read_wrdata(workdir / "model_mc.dat", mc_vecs), N_MC, t_read, gain, vdd)
    ngspice(workdir, "spread", deck_spread(header_text, devices, vdd, v_on))
    sigma_pair = spread_sigma(read_spread(workdir / "model_spread.txt", N_SPREAD), gm)
    w_l = pair_area_um2(devices[1][1])

    # the model at these parameters
    col = Column(vcm=vcm, vref=vref, cu=cu, ctot=ctot, injection=injection, trim_step=step,
                 offset_sigma=sigma, noise=noise, temp_c=temp)

    # the transistors at all 17 counts
    ngspice(workdir, "counts", deck_counts(header, netlist, vdd))
    data = m.read_wrdata(workdir / "model_counts.dat", ["v(xcol.col)"])
    levels = settled_levels(data, [count_times(n)["end"] - T_READ for n in range(N_COUNTS)])
    errors, worst = count_errors(list(col.col(range(N_COUNTS))), levels, col.lsb())

    figs["column_error_lsb"] = worst
    for n, e in enumerate(errors):
        figs[f"error_{n:02d}_lsb"] = e
    figs |= {"cu_ff": cu * 1e15, "ctot_ff": ctot * 1e15, "ctot_down_ff": ctot_down * 1e15,
             "lsb_mv": col.lsb() * 1e3, "injection_mv": injection * 1e3,
             "trim_step_mv": step * 1e3, "offset_sigma_mv": sigma * 1e3,
             "offset_sigma_pair_mv": sigma_pair * 1e3,
             "offset_sigma_kit_mv": kit_pair_sigma(w_l, i_d / gm) * 1e3,
             "ktc_uv": col.ktc_sigma() * 1e6, "noise_uv": noise * 1e6,
             "noise_bound_uv": bound * 1e6, "t_int_ps": t_int * 1e12, "v_on_mv": v_on * 1e3,
             "gm_us": gm * 1e6, "count0_lsb": (levels[0] - vcm - injection) / col.lsb()}
    return figs


def pair_area_um2(rest):
    w = re.search(r"\bw=([\d.]+)u", rest)
    ln = re.search(r"\bl=([\d.]+)u", rest)
    if not (w and ln):
        raise BenchError(f"no w and l in '{rest}'")
    return float(w.group(1)) * float(ln.group(1))


def kit_pair_sigma(w_l, id_over_gm):
    """The pair's offset spread from the kit's figures: both devices' Vt and beta parts."""
    return math.sqrt(2 * (KIT_DVT_UM ** 2 + (KIT_BETA_UM * id_over_gm) ** 2) / w_l)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vref = float(env("SIGNOFF_VREF"))
    temp = float(env("SIGNOFF_TEMP"))
    try:
        figs = run(workdir, header, netlist, vdd, vref, temp)
        lines = [m.fmt(k, v) + (ESTIMATE if k.startswith("noise") else "") for k, v in figs.items()]
    except (BenchError, m.MeasureError, ValueError) as e:
        sys.exit(f"model: {e}")
    print("\n".join(lines))
    print("note: ngspice has no periodic noise analysis, so noise_uv and noise_bound_uv are "
          "estimates from .noise")


if __name__ == "__main__":
    main()
