#!/usr/bin/env python3
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

CORNERS = ("slow", "fast")
STAGE = pathlib.Path("ihp-sg13g2") / "roamac_sar" / "base"


class FlowError(Exception):
    pass


# ---- FIGURES OF figures.tcl

def parse_figures(text):
    slack = {"setup": {}, "hold": {}}
    unconstrained, unrouted = [], []
    antenna = None
    setup_items = None
    ended = False
    lines = iter(text.splitlines())
    for line in lines:
        if not line.startswith("roamac_flow "):
            continue
        words = line.split()[1:]
        kind = words[0] if words else ""
        if kind in slack and len(words) == 3 and words[1] in CORNERS:
            if words[1] in slack[kind]:
                raise FlowError(f"{kind} slack at {words[1]} printed twice")
            slack[kind][words[1]] = number(words[2], line)
        elif kind == "unconstrained" and len(words) == 4:
            unconstrained.append(" ".join(words[1:]))
        elif kind == "unrouted" and len(words) == 2:
            unrouted.append(words[1])
        elif kind == "antenna" and len(words) == 2 and words[1].isdigit():
            antenna = int(words[1])
        elif words == ["check_setup", "begin"]:
            block = []
            for inner in lines:
                if inner == "roamac_flow check_setup end":
                    break
                block.append(inner)
            else:
                raise FlowError("check_setup report has no end")
            setup_items = check_setup_items(block)
        elif words == ["end"]:
            ended = True
        else:
            raise FlowError(f"unreadable figure line: {line!r}")
    if not ended:
        raise FlowError("figures.tcl did not reach its end")
    for kind, corners in slack.items():
        missing = [c for c in CORNERS if c not in corners]
        if missing:
            raise FlowError(f"no {kind} slack at {', '.join(missing)}")
    if antenna is None:
        raise FlowError("no antenna count")
    if setup_items is None:
        raise FlowError("no check_setup report")
    return {"setup": min(slack["setup"].values()), "hold": min(slack["hold"].values()),
            "antenna": antenna, "unrouted": unrouted, "unconstrained": unconstrained,
            "check_setup": setup_items}


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"not a number in {line!r}") from None
    # A corner with no constrained path reports an infinite slack.
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f"slack out of range (no constrained path?) in {line!r}")
    return value


def check_setup_items(block):
    items = 0
    for line in block:
        if not line.strip():
            continue
        if line.startswith("Warning:"):
            found = re.search(r"There (?:is|are) (\d+) ", line)
            if not found:
                raise FlowError(f"check_setup warning with no count: {line!r}")
            items += int(found.group(1))
        elif not line.startswith(" "):
            raise FlowError(f"unreadable check_setup line: {line!r}")
    return items


# ---- DETAILED ROUTING DRC

def route_drc(report, log):
    entries = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unreadable DRC report line: {line!r}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed-route log gives no final violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the route log counts {counts[-1]} violations, its report {entries}")
    return entries


# ---- OPENS, FROM THE EXTRACTION

def open_nets(spef):
    names = {}
    nets = []
    section = None
    for line in spef.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*") and not words[0][1:].isdigit():
            section = words[0]
            if section == "*D_NET":
                if len(words) != 3:
                    raise FlowError(f"unreadable SPEF line: {line!r}")
                nets.append({"name": words[1], "pins": [], "edges": []})
            elif section in ("*I", "*P") and nets and len(words) >= 2:
                nets[-1]["pins"].append(words[1])
                section = "*CONN"
            continue
        if section == "*NAME_MAP" and len(words) == 2:
            names[words[0]] = words[1]
        elif section == "*RES":
            if len(words) != 4:
                raise FlowError(f"unreadable SPEF resistor: {line!r}")
            nets[-1]["edges"].append((words[1], words[2]))
    if not nets:
        raise FlowError("the extraction holds no nets")
    opened = []
    for net in nets:
        if len(net["pins"]) < 2:
            continue
        root = {}

        def find(node):
            while root.get(node, node) != node:
                node = root[node]
            return node

        for a, b in net["edges"]:
            root[find(a)] = find(b)
        if len({find(pin) for pin in net["pins"]}) > 1:
            opened.append(names.get(net["name"], net["name"]))
    return opened


# ---- THE FLOW

def run(command, log, env, minutes):
    # Its own session, so that a time-out ends the tools that make started as well.
    with open(log, "w") as fh:
        process = subprocess.Popen(command, stdout=fh, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {minutes} min; see {log}") from None
    if code != 0:
        raise FlowError(f"{command[0]} failed (exit {code}); see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    root = pathlib.Path.cwd()
    work = root / "build" / "flow"
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2", "finish"], work / "make.log", env, 25)

    results = work / "results" / STAGE
    out = work / "figures"
    out.mkdir()
    env.update(ROAMAC_RESULTS=str(results), ROAMAC_OUT=str(out),
               ROAMAC_SDC=str(root / "flow" / "roamac_sar.sdc"))
    log = out / "figures.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(root / "flow" / "figures.tcl")],
        log, env, 10)

    figures = parse_figures(read(log))
    drc = route_drc(read(work / "reports" / STAGE / "5_route_drc.rpt"),
                    read(work / "logs" / STAGE / "5_2_route.log"))
    opened = open_nets(read(out / "nominal.spef"))
    parts = {"route DRC": drc, "antenna": figures["antenna"],
             "unrouted": len(figures["unrouted"]), "open": len(opened),
             "unconstrained ports": len(figures["unconstrained"]),
             "check_setup": figures["check_setup"]}
    sys.stderr.write("flow: " + ", ".join(f"{k} {v}" for k, v in parts.items()) + "\n")
    for item in figures["unconstrained"] + figures["unrouted"] + opened:
        sys.stderr.write(f"  {item}\n")
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"violations = {sum(parts.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
