"""Command line: python3 -m ttc NETLIST --input VIN --output NODE [options]."""

from __future__ import annotations

import argparse
import json
import sys

from .core import TTCError, ac_bandwidth, analyse


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m ttc",
        description="Time- and transfer-constant analysis of a SPICE netlist (one ngspice run).")
    ap.add_argument("netlist", help="SPICE netlist file (first line is its title)")
    ap.add_argument("--input", required=True, help="top-level V or I source that drives the network")
    ap.add_argument("--output", required=True, help="output node, or a hierarchical path such as xcol.xarr.col")
    ap.add_argument("--header", help="file prepended to the netlist (kit corner .lib lines)")
    ap.add_argument("--port", action="append", default=[], metavar="NAME:N1:N2:VALUE",
                    help="extra lumped capacitor port (repeatable)")
    ap.add_argument("--no-merge", action="store_true", help="keep ports on the same node pair apart")
    ap.add_argument("--workdir", help="folder for ngspice's files (default: a fresh temporary folder)")
    ap.add_argument("--json", help="write the result to this JSON file")
    ap.add_argument("--ac", action="store_true", help="also run ngspice .ac and print each estimate's error")
    ap.add_argument("--fstart", type=float, default=1.0, help=".ac sweep start, Hz (default 1)")
    ap.add_argument("--fstop", type=float, default=1e12, help=".ac sweep stop, Hz (default 1e12)")
    ap.add_argument("--rshunt", type=float, help="add .option rshunt (ohm) for capacitor-only nodes")
    ap.add_argument("--rows", type=int, help="print only the first ROWS ports of the table")
    ap.add_argument("--lumped", action="append", default=[], metavar="PATH",
                    help="instance path of a block lumped as one --port: its own capacitors are not ports")
    args = ap.parse_args(argv)
    try:
        res = analyse(args.netlist, args.input, args.output, header=args.header, ports=args.port,
                      merge=not args.no_merge, workdir=args.workdir, rshunt=args.rshunt,
                      lumped=args.lumped)
        ac = None
        if args.ac:
            ac = ac_bandwidth(args.netlist, args.input, args.output, header=args.header,
                              ports=args.port, fstart=args.fstart, fstop=args.fstop,
                              workdir=args.workdir, rshunt=args.rshunt)
    except TTCError as exc:
        print(f"ttc: error: {exc}", file=sys.stderr)
        return 1
    print(res.report(ac, args.rows))
    if args.json:
        d = res.to_dict()
        if ac is not None:
            d["ac"] = {"f3db_hz": ac.f3db_hz, "kind": ac.kind, "h0": [ac.h0.real, ac.h0.imag]}
        with open(args.json, "w") as fh:
            json.dump(d, fh, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
