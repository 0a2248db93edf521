"""The TTC tool: port discovery, the one ngspice run, and the result."""

from __future__ import annotations

import math
import os
import re
import shutil
import tempfile
import time
from dataclasses import dataclass, field

import numpy as np

from . import analysis as A
from . import spice
from .netlist import (CAP_SUBCKTS, UNSUPPORTED_CAP_SUBCKTS, FlatNetlist, NetlistError,
                      flatten, parse_number, read_netlist, strip_ac)

# Frequency of the low-frequency solution.  At 1 uHz a 1 pF device capacitance
# left inside a kit model has an admittance of 6e-18 S, below ngspice's gmin
# (1e-12 S) by more than five decades, so 2 pi f C R is negligible for every
# resistance the circuit can present (up to 1/gmin); the reactive part of the
# solution is checked and reported (lf_reactive_ratio).
F_LOW_HZ = 1e-6
# Frequency at which the side circuits measure the port capacitances: far
# below any MIM self-resonance, far above the leakage corner.
F_CAP_HZ = 1e6


class TTCError(Exception):
    """Any failure of the tool; the message names the problem in one line."""


def _spice_error(exc: "spice.SpiceError", tmp: bool, keep: bool, rename=None) -> TTCError:
    msg = exc.msg
    if rename:
        msg = rename(msg)
    if exc.log and (not tmp or keep):
        msg += f" (log {exc.log})"
    elif exc.log:
        msg += " (rerun with a work folder to keep the log)"
    return TTCError(msg)


@dataclass
class Port:
    name: str
    n1: str
    n2: str
    c: float = 0.0                 # farad
    members: list[str] = field(default_factory=list)
    r0: float = 0.0                # ohm, R_ii
    tau0: float = 0.0              # s
    near_floating: bool = False
    specs: list = field(default_factory=list, repr=False)  # (member, measure key, value, where)


@dataclass
class ExtraPort:
    name: str
    n1: str
    n2: str
    c: float

    @classmethod
    def parse(cls, spec: str) -> "ExtraPort":
        parts = spec.split(":")
        if len(parts) != 4 or not all(p.strip() for p in parts):
            raise TTCError(f"port '{spec}' is not NAME:NODE1:NODE2:VALUE")
        try:
            c = parse_number(parts[3])
        except ValueError:
            raise TTCError(f"port '{spec}': '{parts[3]}' is not a capacitance") from None
        if not c > 0:
            raise TTCError(f"port '{spec}': capacitance must be positive")
        return cls(parts[0].strip().lower(), parts[1].strip().lower(), parts[2].strip().lower(), c)


@dataclass
class TTCResult:
    ports: list[Port]              # sorted by tau0, largest first
    R: np.ndarray                  # ohm, in the order of 'ports'
    h: np.ndarray
    r_o: np.ndarray
    h0: float
    c: np.ndarray
    b1: float
    b2: float
    a1: float
    a2: float
    q: float | None
    fn_hz: float | None
    f_zvt_hz: float | None
    f_zc_hz: float | None
    f_2nd_hz: float | None
    f_pred_hz: float | None
    f_trunc2_hz: float | None      # -3 dB of the plain second-order truncation
    kind: str
    near_floating: list[str]
    b1_all: float                  # b1, b2 with every port at its real value
    b2_all: float
    f_low_hz: float
    lf_reactive_ratio: float
    notes: list[str]
    runtime_s: float
    workdir: str | None
    undefined: dict = field(default_factory=dict)  # figure -> why it is not defined
    complex_poles: bool = False    # from the eigenvalues of R C (poles -1/lambda)

    def index(self, name: str) -> int:
        """Position of a port (by its name or a member's) in ports, R, h, r_o."""
        name = name.lower()
        for k, p in enumerate(self.ports):
            if p.name == name or name in p.members:
                return k
        raise KeyError(f"no port '{name}'")

    def transfer(self, f) -> np.ndarray:
        """H(j 2 pi f), all orders, all ports at their real value."""
        return A.response(self.R, self.c, self.h, self.r_o, self.h0, np.asarray(f, float))

    def figures(self) -> dict:
        def mhz(x):
            return None if x is None else x / 1e6
        return {
            "n_ports": len(self.ports),
            "n_near_floating": len(self.near_floating),
            "h0": self.h0,
            "b1_ps": self.b1 * 1e12,
            "b2_ps2": self.b2 * 1e24,
            "a1_ps": self.a1 * 1e12,
            "a2_ps2": self.a2 * 1e24,
            "q": self.q,
            "fn_mhz": mhz(self.fn_hz),
            "f_zvt_mhz": mhz(self.f_zvt_hz),
            "f_zc_mhz": mhz(self.f_zc_hz),
            "f_2nd_mhz": mhz(self.f_2nd_hz),
            "f_trunc2_mhz": mhz(self.f_trunc2_hz),
            "f_pred_mhz": mhz(self.f_pred_hz),
            "b1_all_ps": self.b1_all * 1e12,
            "b2_all_ps2": self.b2_all * 1e24,
            "lf_reactive_ratio": self.lf_reactive_ratio,
            "runtime_s": self.runtime_s,
        }

    def to_dict(self) -> dict:
        return {
            "kind": self.kind,
            "figures": self.figures(),
            "near_floating": self.near_floating,
            "notes": self.notes,
            "f_low_hz": self.f_low_hz,
            "ports": [
                {"name": p.name, "n1": p.n1, "n2": p.n2, "c_f": p.c, "r0_ohm": p.r0,
                 "tau0_s": p.tau0, "near_floating": p.near_floating, "members": p.members}
                for p in self.ports
            ],
            "R_ohm": self.R.tolist(),
            "h": self.h.tolist(),
            "r_o": self.r_o.tolist(),
        }

    def report(self, ac: "ACResult | None" = None, max_rows: int | None = None) -> str:
        lines = []
        b1 = self.b1 if self.b1 > 0 else float("nan")
        lines.append(f"{'rank':>4}  {'port':<28} {'node1':<16} {'node2':<16} {'C_fF':>9} "
                     f"{'R0_kohm':>11} {'tau0_ps':>11} {'share_pct':>9}  flag")
        rows = self.ports if max_rows is None else self.ports[:max_rows]
        for k, p in enumerate(rows, 1):
            share = f"{100.0 * p.tau0 / b1:9.2f}" if not p.near_floating else f"{'-':>9}"
            flag = "near-floating" if p.near_floating else ""
            lines.append(f"{k:>4}  {p.name:<28} {p.n1:<16} {p.n2:<16} {p.c * 1e15:>9.3f} "
                         f"{p.r0 / 1e3:>11.4g} {p.tau0 * 1e12:>11.4g} {share}  {flag}")
        if max_rows is not None and len(self.ports) > max_rows:
            lines.append(f"      ({len(self.ports) - max_rows} more ports)")
        lines.append(f"response: {self.kind}")
        if self.near_floating:
            lines.append("note: near-floating ports (tau0 over 100 times the next): "
                         + ", ".join(self.near_floating)
                         + "; b1, b2, Q, fn and the estimates below take them at their infinite value (shorted); "
                         "the all-orders prediction keeps them at their real value")
        for n in self.notes:
            lines.append("note: " + n)
        if self.q is not None and self.q > 0.5:
            lines.append("note: Q above 0.5: first-order estimates (ZVT, zero-corrected) do not hold"
                         + ("; the network has complex poles" if self.complex_poles else
                            "; the poles are real (many comparable poles or pole-zero doublets raise b2)"))
        elif self.complex_poles:
            lines.append("note: the network has complex poles")
        figs = self.figures()
        f_ac = ac.f3db_hz if ac is not None else None
        if ac is not None:
            figs["f_ac_mhz"] = None if f_ac is None else f_ac / 1e6
            for key in ("f_pred", "f_zvt", "f_zc", "f_2nd", "f_trunc2"):
                val = figs[key + "_mhz"]
                if val is not None and f_ac:
                    figs[key.replace("f_", "err_", 1) + "_pct"] = 100.0 * (val * 1e6 - f_ac) / f_ac
            if ac.kind != self.kind:
                lines.append(f"note: .ac sees a {ac.kind} response")
        for k, v in figs.items():
            if v is None:
                key = k.replace("_mhz", "_hz")
                if key == "f_ac_hz":
                    reason = ".ac response does not fall 3 dB in its sweep"
                else:
                    reason = self.undefined.get(key, "not defined")
                lines.append(f"note: {k} not defined: {reason}")
            elif isinstance(v, int):
                lines.append(f"{k} = {v}")
            else:
                lines.append(f"{k} = {v:.6g}")
        return "\n".join(lines)


@dataclass
class ACResult:
    f3db_hz: float | None
    kind: str
    h0: complex
    ref_mag: float
    f: np.ndarray
    h: np.ndarray
    runtime_s: float


# ---------------------------------------------------------------------------


def _prepare(netlist: str, header: str | None):
    try:
        lines = read_netlist(netlist, header)
        flat = flatten(lines)
    except NetlistError as exc:
        raise TTCError(str(exc)) from None
    if not flat.elements:
        raise TTCError(f"netlist {netlist} holds no elements")
    return flat


def _input_source(flat: FlatNetlist, name: str):
    name = name.lower()
    el = flat.element(name)
    if el is None or el.letter not in "vi":
        raise TTCError(f"input source '{name}' is not a V or I source of the netlist")
    if el.name != el.hier or "." in el.name:
        raise TTCError(f"input source '{name}' must be a top-level source")
    return el


def _node(flat: FlatNetlist, name: str, what: str) -> str:
    m = re.match(r"^v\((.+)\)$", name.strip(), re.I)
    n = flat.resolve_node(m.group(1) if m else name.strip())
    if n is None:
        raise TTCError(f"{what} node '{name}' is not a node of the netlist")
    return n


def _deck_head(flat: FlatNetlist, title: str, skip: set[str], extra_lines=()) -> list[str]:
    out = [f"* {title}"]
    out += [c for c in flat.cards if c.split()[0] in (".lib", ".include")]
    out += flat.params
    out += flat.models
    out += [c for c in flat.cards if c.split()[0] not in (".lib", ".include")]
    for e in flat.elements:
        if e.name in skip:
            continue
        toks = e.tokens
        if e.letter in "vi":
            toks = strip_ac(toks)
        out.append(" ".join(toks))
    out += list(extra_lines)
    return out


def _in_block(name: str, blocks) -> bool:
    """True if the flat element name lies inside one of the instance paths."""
    path = name[2:] if name.startswith("c.") else name
    return any(path.startswith(b + ".") for b in blocks)


def _find_ports(flat: FlatNetlist, extra: list[ExtraPort], merge: bool, lumped=()):
    blocks = [b.lower().rstrip(".") for b in lumped]
    members = []  # (name, n1, n2, measure key or None, value or None)
    for e in flat.elements:
        if blocks and _in_block(e.name, blocks):
            continue
        if e.letter == "c":
            members.append((e.name, e.nodes[0], e.nodes[1], ("c", " ".join(e.tokens[3:])), None, e.where))
        elif e.letter == "x" and e.subckt in CAP_SUBCKTS:
            if len(e.node_idx) != 2:
                raise TTCError(f"{e.where}: '{e.name}': {e.subckt} needs two nodes")
            members.append((e.name, e.nodes[0], e.nodes[1], ("x", " ".join(e.tokens[3:])), None, e.where))
        elif e.letter == "x" and e.subckt in UNSUPPORTED_CAP_SUBCKTS:
            raise TTCError(f"{e.where}: '{e.name}': {e.subckt} has a substrate terminal and cannot be a capacitor port")
    for p in extra:
        n1 = _node(flat, p.n1, f"port {p.name}")
        n2 = _node(flat, p.n2, f"port {p.name}")
        members.append((p.name, n1, n2, None, p.c, "--port"))
    ports: list[Port] = []
    dropped = []
    index: dict = {}
    for name, n1, n2, key, val, where in members:
        n1 = "0" if n1 == "gnd" else n1
        n2 = "0" if n2 == "gnd" else n2
        if n1 == n2:
            dropped.append(name)
            continue
        pair = frozenset((n1, n2))
        if merge and pair in index:
            port = ports[index[pair]]
        else:
            port = Port(name, n1, n2)
            index[pair] = len(ports)
            ports.append(port)
        port.members.append(name)
        port.specs.append((name, key, val, where))
    for p in ports:
        if len(p.members) > 1:
            p.name = f"{p.members[0]}(+{len(p.members) - 1})"
    return ports, dropped


def analyse(netlist: str, input: str, output: str, header: str | None = None,
            ports: list | None = None, merge: bool = True, workdir: str | None = None,
            keep: bool = False, rshunt: float | None = None, timeout_s: float = 600.0,
            floating_ratio: float = 100.0, lumped: list | None = None) -> TTCResult:
    """TTC analysis of a netlist: one ngspice run, then the algebra.

    netlist   SPICE netlist file (first line is its title)
    input     name of a top-level V or I source (its AC magnitude is set here)
    output    output node: top-level name or hierarchical path (xcol.xarr.col)
    header    file prepended to the netlist (kit corner .lib lines, ...)
    ports     extra lumped ports: ExtraPort or 'NAME:N1:N2:VALUE' strings
    merge     merge ports on the same node pair (exact: capacitances add)
    workdir   folder for ngspice's files; default a fresh temporary folder,
              removed afterwards unless keep=True
    rshunt    add .option rshunt (ohm) for circuits with capacitor-only nodes
    lumped    instance paths (xcol.xcmp) of blocks whose device capacitance enters
              as one lumped port: their own capacitors stay in the circuit (open
              at the low frequency) and are not ports
    """
    t0 = time.monotonic()
    extra = [p if isinstance(p, ExtraPort) else ExtraPort.parse(p) for p in (ports or [])]
    flat = _prepare(netlist, header)
    # An inductor is a short in the low-frequency solution, which would drop
    # its time constants without a word, so it is refused.
    for e in flat.elements:
        if e.letter == "l":
            raise TTCError(f"{e.where}: inductor {e.hier} is not supported: the tool's ports are "
                           "capacitors, and the low-frequency solution would short it")
    src = _input_source(flat, input)
    out_node = _node(flat, output, "output")
    if out_node == "0":
        raise TTCError("output node is ground")
    for b in lumped or ():
        if not any(_in_block(e.name, [b.lower().rstrip(".")]) for e in flat.elements):
            raise TTCError(f"lumped block '{b}' is not an instance path of the netlist")
    plist, dropped = _find_ports(flat, extra, merge, lumped or ())
    if not plist:
        raise TTCError("the netlist has no capacitor ports")
    for name in ("ittc_p0", "cttc_z0", "vttc_m0", "ttc_m0"):
        if flat.element(name) is not None or name in flat.nodes:
            raise TTCError(f"the netlist uses the name '{name}', which the tool reserves")

    # side circuits: one per distinct capacitor specification
    meas_keys: list = []
    side = []
    side_names: dict[int, list] = {}
    for p in plist:
        for name, key, val, where in p.specs:
            if key is None:
                continue
            if key in meas_keys:
                side_names[meas_keys.index(key)].append(f"{name} ({where})")
                continue
            k = len(meas_keys)
            meas_keys.append(key)
            side_names[k] = [f"{name} ({where})"]
            kind, rest = key
            side.append(f"vttc_m{k} ttc_m{k} 0 dc 0 ac 1")
            if kind == "c":
                rest_t = [t for t in rest.split() if not t.startswith("ic=")]
                side.append(f"cttc_m{k} ttc_m{k} 0 {' '.join(rest_t)}")
            else:
                side.append(f"xttc_m{k} ttc_m{k} 0 {rest}")
    def capacitors(k):
        names = side_names[k]
        return ("capacitor " if len(names) == 1 else "capacitors ") + ", ".join(names)

    skip = {name for p in plist for name, key, val, where in p.specs if key is not None}
    # each port: a current source into n1 (out of n2), and a 0 F capacitor in
    # place of the removed ones, which adds no admittance but keeps the node
    # in ngspice's matrix, so a node left without a DC path is reported as a
    # singular matrix instead of being solved silently
    port_src = []
    for j, p in enumerate(plist):
        port_src.append(f"ittc_p{j} {p.n2} {p.n1} dc 0 ac 0")
        port_src.append(f"cttc_z{j} {p.n1} {p.n2} 0")
    extra_cards = [f".option rshunt={rshunt:g}"] if rshunt else []
    deck = _deck_head(flat, "ttc low-frequency port run", skip, extra_cards + port_src + side)

    nodes = []
    for p in plist:
        for n in (p.n1, p.n2):
            if n != "0" and n not in nodes:
                nodes.append(n)
    if out_node not in nodes:
        nodes.append(out_node)
    vecs = [f"v({n})" for n in nodes]
    vchunks = spice.chunks(vecs)
    ctl = [".control", "set noaskquit", "set appendwrite", "op"]
    if meas_keys:
        ctl.append(f"ac lin 1 {F_CAP_HZ:g} {F_CAP_HZ:g}")
        mchunks = spice.chunks([f"i(vttc_m{k})" for k in range(len(meas_keys))])
        for ch in mchunks:
            ctl.append("wrdata ttc_cap.txt " + " ".join(ch))
    else:
        mchunks = []

    def solve(lines_):
        ctl.extend(lines_)
        ctl.append(f"ac lin 1 {F_LOW_HZ:g} {F_LOW_HZ:g}")
        for ch in vchunks:
            ctl.append("wrdata ttc_lf.txt " + " ".join(ch))

    for j in range(len(plist)):
        solve([f"alter @ittc_p{j}[acmag]=1"])
        ctl.append(f"alter @ittc_p{j}[acmag]=0")
    solve([f"alter @{src.name}[acmag]=1"])
    ctl += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    deck_text = "\n".join(deck + ctl) + "\n"

    tmp = workdir is None
    wd = tempfile.mkdtemp(prefix="ttc_") if tmp else os.path.abspath(workdir)
    os.makedirs(wd, exist_ok=True)
    for fn in ("ttc_lf.txt", "ttc_cap.txt"):
        if os.path.exists(os.path.join(wd, fn)):
            os.remove(os.path.join(wd, fn))
    try:
        try:
            spice.run(deck_text, wd, "ttc_lf", timeout_s)
            rows = spice.read_rows(os.path.join(wd, "ttc_lf.txt"),
                                   [len(ch) for ch in vchunks] * (len(plist) + 1))
            caps = []
            if meas_keys:
                crow = spice.read_rows(os.path.join(wd, "ttc_cap.txt"), [len(ch) for ch in mchunks])
                caps = list(np.concatenate(crow))
        except spice.SpiceError as exc:
            # the side circuit that measures a value is named by its capacitors
            def rename(msg):
                m = re.search(r"\b[cx]ttc_m(\d+)\b", msg)
                if m is None:
                    return msg
                k = int(m.group(1))
                head = msg.split(" | ")[0].rstrip(": ")
                return f"{head}: {capacitors(k)}, value {meas_keys[k][1]}"
            raise _spice_error(exc, tmp, keep, rename) from None
    finally:
        if tmp and not keep:
            shutil.rmtree(wd, ignore_errors=True)

    # capacitances of the ports
    w_cap = 2 * math.pi * F_CAP_HZ
    cval = {}
    for k, key in enumerate(meas_keys):
        c = -caps[k].imag / w_cap
        if not (c > 0 and math.isfinite(c)):
            raise TTCError(f"{capacitors(k)} measures {c:.3g} F: not a positive capacitance")
        cval[key] = c
    for p in plist:
        total = 0.0
        for name, key, val, where in p.specs:
            total += cval[key] if key is not None else val
        p.c = total

    # node voltages per solution
    sols = []
    nch = len(vchunks)
    for j in range(len(plist) + 1):
        v = np.concatenate(rows[j * nch:(j + 1) * nch])
        sols.append(dict(zip(nodes, v)))

    def pv(sol, p):
        return (sol[p.n1] if p.n1 != "0" else 0) - (sol[p.n2] if p.n2 != "0" else 0)

    n = len(plist)
    Rc = np.array([[pv(sols[j], plist[i]) for j in range(n)] for i in range(n)], complex)
    hc = np.array([pv(sols[n], p) for p in plist], complex)
    roc = np.array([sols[j][out_node] for j in range(n)], complex)
    H0c = complex(sols[n][out_node])
    allc = np.concatenate([Rc.ravel(), hc, roc, [H0c]])
    scale = max(np.max(np.abs(allc.real)), 1e-300)
    reactive = float(np.max(np.abs(allc.imag)) / scale)
    R = Rc.real
    h = hc.real
    ro = roc.real
    H0 = H0c.real
    C = np.array([p.c for p in plist])
    notes = []
    if dropped:
        notes.append("capacitors with both ends on one node left out: " + ", ".join(dropped))
    if reactive > 1e-3:
        notes.append(f"the low-frequency solution has a reactive part of {reactive:.2g} of its largest value")
    if not np.all(np.isfinite(R)) or not np.any(R):
        raise TTCError("the port resistance matrix R is singular (all zero or not finite)")
    d = np.diag(R)
    if np.any(d < 0):
        neg = [plist[i].name for i in np.nonzero(d < 0)[0]]
        notes.append("negative port resistance (an active port) at " + ", ".join(neg))

    tau0 = A.zero_value(R, C)
    for i, p in enumerate(plist):
        p.r0 = float(d[i])
        p.tau0 = float(tau0[i])
    coef_all = A.coefficients(R, C, h, ro, H0)
    fl = A.near_floating(tau0, floating_ratio)
    for i in fl:
        plist[i].near_floating = True
    try:
        R2, h2, ro2, H02 = A.short_ports(R, h, ro, H0, fl)
    except np.linalg.LinAlgError:
        raise TTCError("the port resistance matrix R is singular on the near-floating ports "
                       + ", ".join(plist[i].name for i in fl)) from None
    keep_idx = [i for i in range(n) if i not in fl]
    C2 = C[keep_idx]
    coef = A.coefficients(R2, C2, h2, ro2, H02)
    tau2 = A.zero_value(R2, C2)
    Hi = A.transfer_constants_1(R2, h2, ro2, H02)
    if coef["b1"] <= 0:
        raise TTCError("b1 is not positive: every port has zero (or negative) resistance; R is singular")
    f_pred, kind, ref, grid, mag = A.minus3db_model(R, C, h, ro, H0)
    est = A.estimates(coef, H02, tau2, Hi, band_pass=(kind == "band-pass"))
    why = dict(est["why"])
    if f_pred is None:
        why["f_pred_hz"] = f"the all-orders response does not fall 3 dB below {grid[-1]:.3g} Hz"
    if kind == "band-pass":
        notes.append("band-pass: the -3 dB is the upper frequency where |H| falls to its peak over sqrt 2")
        f_tr = None
        why["f_trunc2_hz"] = "band-pass"
    else:
        f_tr = A.second_order_truncation_3db(coef, H02)
        if f_tr is None:
            why["f_trunc2_hz"] = "the second-order truncation does not fall 3 dB"

    cplx = A.complex_poles(np.linalg.eigvals(R * C[None, :]))

    order = sorted(range(n), key=lambda i: -plist[i].tau0)
    perm = np.array(order)
    return TTCResult(
        ports=[plist[i] for i in order], R=R[np.ix_(perm, perm)], h=h[perm], r_o=ro[perm], h0=H0,
        c=C[perm], b1=coef["b1"], b2=coef["b2"], a1=coef["a1"], a2=coef["a2"], q=est["q"],
        fn_hz=est["fn_hz"], f_zvt_hz=est["f_zvt_hz"], f_zc_hz=est["f_zc_hz"],
        f_2nd_hz=est["f_2nd_hz"], f_pred_hz=f_pred, f_trunc2_hz=f_tr, kind=kind,
        near_floating=[plist[i].name for i in fl], b1_all=coef_all["b1"], b2_all=coef_all["b2"],
        f_low_hz=F_LOW_HZ, lf_reactive_ratio=reactive, notes=notes,
        runtime_s=time.monotonic() - t0, workdir=None if tmp else wd, undefined=why,
        complex_poles=cplx,
    )


def ac_bandwidth(netlist: str, input: str, output: str, header: str | None = None,
                 ports: list | None = None, fstart: float = 1.0, fstop: float = 1e12,
                 points_per_decade: int = 50, workdir: str | None = None, keep: bool = False,
                 rshunt: float | None = None, timeout_s: float = 600.0) -> ACResult:
    """-3 dB of the same netlist by ngspice .ac (capacitors in place), by the
    same definition as the TTC prediction; extra lumped ports are added as
    capacitors.  The low-frequency gain is an .ac point at 1 uHz."""
    t0 = time.monotonic()
    extra = [p if isinstance(p, ExtraPort) else ExtraPort.parse(p) for p in (ports or [])]
    flat = _prepare(netlist, header)
    src = _input_source(flat, input)
    out_node = _node(flat, output, "output")
    if out_node == "0":
        raise TTCError("output node is ground")
    add = []
    for k, p in enumerate(extra):
        add.append(f"cttc_x{k} {_node(flat, p.n1, 'port ' + p.name)} {_node(flat, p.n2, 'port ' + p.name)} {p.c:.9g}")
    if rshunt:
        add.append(f".option rshunt={rshunt:g}")
    deck = _deck_head(flat, "ttc .ac reference run", set(), add)
    if not (0 < fstart < fstop):
        raise TTCError("ac sweep needs 0 < fstart < fstop")
    ctl = [".control", "set noaskquit", "op", f"alter @{src.name}[acmag]=1",
           f"ac lin 1 {F_LOW_HZ:g} {F_LOW_HZ:g}", f"wrdata ttc_ac0.txt v({out_node})",
           f"ac dec {int(points_per_decade)} {fstart:g} {fstop:g}", f"wrdata ttc_ac.txt v({out_node})",
           f"echo {spice.DONE_MARK}", ".endc", ".end"]
    tmp = workdir is None
    wd = tempfile.mkdtemp(prefix="ttc_ac_") if tmp else os.path.abspath(workdir)
    os.makedirs(wd, exist_ok=True)
    for fn in ("ttc_ac0.txt", "ttc_ac.txt"):
        if os.path.exists(os.path.join(wd, fn)):
            os.remove(os.path.join(wd, fn))
    try:
        try:
            spice.run("\n".join(deck + ctl) + "\n", wd, "ttc_ac", timeout_s)
            _, v0 = spice.read_sweep(os.path.join(wd, "ttc_ac0.txt"))
            f, v = spice.read_sweep(os.path.join(wd, "ttc_ac.txt"))
        except spice.SpiceError as exc:
            raise _spice_error(exc, tmp, keep) from None
    finally:
        if tmp and not keep:
            shutil.rmtree(wd, ignore_errors=True)
    h0 = complex(v0[0, 0])
    hv = v[:, 0]
    f3, kind, ref = A.minus3db_from_samples(f, np.abs(hv), abs(h0))
    return ACResult(f3, kind, h0, ref, f, hv, time.monotonic() - t0)
