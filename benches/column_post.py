#!/usr/bin/env python3
"""Figures of the column bench, from the waveforms benches/column.sp writes.

Run by signoff after each run of the deck (post), in the project's root, with
$SIGNOFF_DIR the run folder; or by hand: column_post.py FILE.

  code_error_lsb            worst |code - count| over the 17 frames; a frame with no
                            valid code (valid low, or over high) counts as 31
  codes_returned            frames with valid high and over low
  first_code_us             rst_n release to the first rise of valid
  energy_pj                 worst frame energy (c0 to the next c0) drawn from the VDD,
                            VREF and VCM sources
  col_minus_vcm_count0_lsb  col - vcm at the end of compute (c4) in the count 0 frame,
                            in LSB from the count 0 and count 16 frames (+0.5 expected)
  weights_written           rows holding the weight pattern after the overwrite
                            (sampled just before rst_n is released)
  cal_fail, trim_code       calibration flag and trim code after calibration
  code_NN                   the code of the frame with count NN
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from gen_stimuli import N_FRAMES, N_ROWS, T0, T_FRAME, T_REL, WEIGHTS, count, word  # noqa: E402
import measure as m  # noqa: E402

T_READ = 2.5e-9       # after the c0 edge that registers a code (valid is high c0)
T_COMPUTE_END = 24.9e-9   # end of c4, before the MSB trial at c5


def figures(data):
    t = data["time"]
    vdd = m.at(t, data["v(vdd)"], t[-1])
    out = []
    codes = []
    for n in range(N_FRAMES):
        ts = T0 + (n + 1) * T_FRAME + T_READ
        ok = m.at(t, data["v(valid)"], ts) > 0.5 and m.at(t, data["v(over)"], ts) < 0.5
        c = m.word([m.at(t, data[f"v(code{k})"], ts) for k in range(5)], 0.5)
        codes.append(c if ok else None)
    counts = [count(word(n)) for n in range(N_FRAMES)]
    energies = [m.integral(t, data["p_tot"], T0 + n * T_FRAME, T0 + (n + 1) * T_FRAME)
                for n in range(N_FRAMES)]
    col = data["v(xcol.col)"]
    vcm = data["v(vcm)"]
    d0 = m.at(t, col, T0 + T_COMPUTE_END) - m.at(t, vcm, T0 + T_COMPUTE_END)
    tl = T0 + 16 * T_FRAME + T_COMPUTE_END
    d16 = m.at(t, col, tl) - m.at(t, vcm, tl)
    lsb = (d16 - d0) / (counts[16] - counts[0])
    if lsb <= 0:
        raise m.MeasureError(f"column does not rise with the count (LSB {lsb:.4g} V)")
    t_first = m.first_rise(t, data["v(valid)"], 0.5, after=T_REL)
    ts = T0 + N_FRAMES * T_FRAME + T_READ
    rows_ok = sum(
        1 for i in range(N_ROWS)
        if (m.at(t, data[f"v(xcol.xarr.xc{i}_q)"], T_REL - 1e-9) > vdd / 2) == bool((WEIGHTS >> i) & 1))
    out.append(m.fmt("code_error_lsb", float(m.worst_code_error(codes, counts))))
    out.append(m.fmt("codes_returned", float(sum(c is not None for c in codes))))
    out.append(m.fmt("first_code_us", (t_first - T_REL) * 1e6))
    out.append(m.fmt("energy_pj", max(energies) * 1e12))
    out.append(m.fmt("col_minus_vcm_count0_lsb", d0 / lsb))
    out.append(m.fmt("lsb_mv", lsb * 1e3))
    out.append(m.fmt("weights_written", float(rows_ok)))
    out.append(m.fmt("cal_fail", float(m.at(t, data["v(cal_fail)"], ts) > 0.5)))
    out.append(m.fmt("trim_code", float(m.word([m.at(t, data[f"v(trim{k})"], ts) for k in range(6)], vdd / 2))))
    for n, c in enumerate(codes):
        out.append(m.fmt(f"code_{counts[n]:02d}", float(-1 if c is None else c)))
    return out


REQUIRED = (["v(xcol.col)", "v(vcm)", "v(valid)", "v(over)", "v(cal_fail)", "v(vdd)", "p_tot"]
            + [f"v(code{k})" for k in range(5)] + [f"v(trim{k})" for k in range(6)]
            + [f"v(xcol.xarr.xc{i}_q)" for i in range(N_ROWS)])


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            sys.exit("column_post: give the waveform file or set SIGNOFF_DIR")
        path = pathlib.Path(d) / "column.dat"
    try:
        lines = figures(m.read_wrdata(path, REQUIRED))
    except m.MeasureError as e:
        sys.exit(f"column_post: {e}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
