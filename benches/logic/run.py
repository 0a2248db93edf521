#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "roamac_sar.sv"
COSIM = ROOT / "rtl" / "roamac_sar_cosim.v"
MODEL = BENCH / "column_model.sv"

COLUMNS = (1, 4)
RESET_SEED = 20261
TIMEOUT_S = 300

SAR_SUMMARY = re.compile(
    r"summary: ncol=(\d+) checks=(\d+) failures=(\d+) "
    r"cal_done_ns=(-?[\d.]+) first_valid_ns=(-?[\d.]+)")
RESET_SUMMARY = re.compile(
    r"reset summary: ncol=(\d+) seed=(-?\d+) resets=(\d+) checks=(\d+) "
    r"unknowns=(\d+) failures=(\d+)")


class BenchError(Exception):
    pass


def summary_line(text, prefix, pattern):
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines start with '{prefix}', expected one")
    match = pattern.fullmatch(lines[0].strip())
    if not match:
        raise BenchError(f"garbled summary: {lines[0]!r}")
    return match


def parse_sar(text):
    m = summary_line(text, "summary:", SAR_SUMMARY)
    return {"ncol": int(m[1]), "checks": int(m[2]), "failures": int(m[3]),
            "cal_done_ns": float(m[4]), "first_valid_ns": float(m[5])}


def parse_reset(text):
    m = summary_line(text, "reset summary:", RESET_SUMMARY)
    return {"ncol": int(m[1]), "seed": int(m[2]), "resets": int(m[3]), "checks": int(m[4]),
            "unknowns": int(m[5]), "failures": int(m[6])}


def lint_clean(returncode, text):
    """Verilator's -Wall lint passes only with exit 0 and no warning or error at all."""
    return returncode == 0 and not re.search(r"^%(Warning|Error)", text, re.M)


def run(cmd, cwd, log):
    try:
        r = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as e:
        raise BenchError(f"tool missing: {e.filename}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"timed out after {TIMEOUT_S} s: {' '.join(map(str, cmd))}")
    log.write_text(" ".join(map(str, cmd)) + "\n" + r.stdout)
    return r.returncode, r.stdout


def simulate(workdir, top, ncol, plusargs=()):
    name = f"{top}_{ncol}"
    image = workdir / f"{name}.vvp"
    sources = [MODEL, BENCH / f"{top}.sv", RTL]
    rc, out = run(["iverilog", "-g2012", f"-P{top}.NCOL={ncol}", "-o", image, *sources],
                  workdir, workdir / f"{name}.compile.log")
    # any message from the compiler fails, so that a construct it skips cannot pass
    if rc != 0 or out.strip():
        raise BenchError(f"iverilog failed on {top} at NCOL={ncol}: see {name}.compile.log")
    rc, out = run(["vvp", "-n", image, *plusargs], workdir, workdir / f"{name}.log")
    if rc != 0:
        raise BenchError(f"vvp exited {rc} on {top} at NCOL={ncol}: see {name}.log")
    return out


def bench(workdir):
    checks = failures = unknowns = 0
    notes = []

    calibration = {}
    for ncol in COLUMNS:
        result = parse_sar(simulate(workdir, "tb_sar", ncol))
        if result["ncol"] != ncol:
            raise BenchError(f"tb_sar at NCOL={ncol} reports {result['ncol']} columns")
        checks += result["checks"]
        failures += result["failures"]
        calibration[ncol] = (result["cal_done_ns"], result["first_valid_ns"])
        notes.append(f"tb_sar NCOL={ncol}: {result['checks']} checks, {result['failures']} "
                     f"failures, cal_done {result['cal_done_ns']} ns, first valid code "
                     f"{result['first_valid_ns']} ns after release")

    # the search is bit-parallel: as long for every column count
    checks += 1
    if len(set(calibration.values())) != 1:
        failures += 1
        notes.append(f"FAIL calibration time differs with the column count: {calibration}")

    for ncol in COLUMNS:
        result = parse_reset(simulate(workdir, "tb_reset", ncol, [f"+seed={RESET_SEED}"]))
        if result["ncol"] != ncol or result["seed"] != RESET_SEED:
            raise BenchError(f"tb_reset at NCOL={ncol} reports {result}")
        checks += result["checks"]
        failures += result["failures"]
        unknowns += result["unknowns"]
        notes.append(f"tb_reset NCOL={ncol} seed {RESET_SEED}: {result['resets']} resets, "
                     f"{result['checks']} output checks, {result['unknowns']} unknown, "
                     f"{result['failures']} failures")

    lints = [("sar_1", [RTL]), ("sar_4", ["-GNCOL=4", RTL]),
             ("sar_4_trim_5", ["-GNCOL=4", "-GTRIM_BITS=5", RTL]),
             ("cosim", ["--top-module", "roamac_sar_cosim", RTL, COSIM])]
    for name, args in lints:
        rc, out = run(["verilator", "--lint-only", "-Wall", *args], workdir,
                      workdir / f"lint_{name}.log")
        if not lint_clean(rc, out):
            raise BenchError(f"verilator -Wall lint not clean ({name}): see lint_{name}.log")
        notes.append(f"verilator --lint-only -Wall {name}: clean")

    return checks, failures, unknowns, notes


def main():
    if len(sys.argv) != 1:
        sys.exit("usage: run.py")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        checks, failures, unknowns, notes = bench(workdir)
    except BenchError as e:
        sys.stderr.write(f"logic: {e} (in {workdir})\n")
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    notes.append(f"CPU {usage.ru_utime + usage.ru_stime:.2f} s (user plus system, tools)")
    (workdir / "logic.log").write_text("\n".join(notes) + "\n")

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
