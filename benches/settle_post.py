#!/usr/bin/env python3
"""Figures of the settle bench, from the waveforms benches/settle.sp writes.

  settling_ns   compute edge at the row-driver input (rising through VDD/2) to col
                staying within 1/4 LSB of its final value (col 20 ns after the edge)
  step_lsb_mv   the LSB of the step (col step / 16.5: count 16 plus the half-LSB cap)
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure as m  # noqa: E402

T_BEFORE = 74.9e-9      # col just before compute rises (colsw opened at 70 ns)
T_FINAL = 20e-9         # after the edge: the final value
STEP_LSB = 16.5         # count 16 plus the half-LSB cap


def figures(data):
    t = data["time"]
    vdd = m.at(t, data["v(vdd)"], t[-1])
    t_edge = m.first_rise(t, data["v(xcol.comp_i)"], vdd / 2, after=T_BEFORE)
    col = data["v(xcol.col)"]
    v0 = m.at(t, col, T_BEFORE)
    vf = m.at(t, col, t_edge + T_FINAL)
    lsb = (vf - v0) / STEP_LSB
    if lsb <= 0:
        raise m.MeasureError(f"col did not rise on compute (step {vf - v0:.4g} V)")
    ts = m.settling_time(t, col, t_edge, vf, lsb / 4)
    return [m.fmt("settling_ns", ts * 1e9), m.fmt("step_lsb_mv", lsb * 1e3)]


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            sys.exit("settle_post: give the waveform file or set SIGNOFF_DIR")
        path = pathlib.Path(d) / "settle.dat"
    try:
        lines = figures(m.read_wrdata(path, ["v(xcol.col)", "v(xcol.comp_i)", "v(vdd)"]))
    except m.MeasureError as e:
        sys.exit(f"settle_post: {e}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
