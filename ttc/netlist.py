"""SPICE netlist reading and flattening for the TTC tool.

The netlist's own .subckt definitions (those in its text and in the files it
.includes, except kit model files) are flattened recursively, so that every
capacitor of the circuit is seen as one element with flat node names.  Kit
devices (sg13_lv_nmos, cap_cmim, ...) are defined in .lib files that are not in
the text; their instances stay leaf instances.

Flat names follow ngspice's own convention for expanded subcircuits: node n
inside instance x2 inside x1 is ``x1.x2.n``; element c1 there is
``c.x1.x2.c1`` (the type letter first, so ngspice still reads the type); a leaf
instance xm1 there is ``x1.x2.xm1``.  Names are lower case, as ngspice reads
them.  Subcircuit parameters become top-level .param lines with unique names
(``wn__x1_x2``), so ngspice evaluates every expression itself.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field

# Two-terminal kit capacitor subcircuits that count as capacitor ports.
CAP_SUBCKTS = ("cap_cmim", "cparasitic")
# Kit capacitors that cannot be a two-terminal port (substrate terminal).
UNSUPPORTED_CAP_SUBCKTS = ("cap_rfcmim",)

GROUND = ("0", "gnd")

# Dot cards dropped from the netlist: the tool runs its own analyses.
DROPPED_CARDS = (
    ".tran", ".ac", ".dc", ".op", ".noise", ".tf", ".sens", ".pz", ".disto",
    ".four", ".fourier", ".meas", ".measure", ".print", ".plot", ".save",
    ".probe", ".width", ".sp", ".pss", ".title",
)
# Dot cards passed through unchanged at top level.
PASSED_CARDS = (
    ".option", ".options", ".opt", ".temp", ".global", ".func", ".csparam",
    ".ic", ".nodeset", ".model", ".param",
)


class NetlistError(Exception):
    """A netlist that cannot be read or flattened; the message names the line."""


# ---------------------------------------------------------------------------
# SPICE numbers

_SCALE = (
    ("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
    ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15),
    ("a", 1e-18),
)
_NUM_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def parse_number(text: str) -> float:
    """A SPICE number: 4.7f, 10fF, 1.2meg, 3e-15, 20k.  Raises ValueError."""
    m = _NUM_RE.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(m.group(1))
    suffix = m.group(2).lower()
    for key, scale in _SCALE:
        if suffix.startswith(key):
            return value * scale
    return value  # no scale factor, or unit letters only (e.g. 'F', 'V')


def is_number(text: str) -> bool:
    return bool(_NUM_RE.match(text.strip()))


# ---------------------------------------------------------------------------
# Reading: logical lines


@dataclass
class Line:
    text: str
    where: str  # "file:line" of the first physical line

    def error(self, msg: str) -> NetlistError:
        return NetlistError(f"{self.where}: {msg}: '{_short(self.text)}'")


def _short(text: str, n: int = 80) -> str:
    return text if len(text) <= n else text[: n - 3] + "..."


def _strip_inline_comment(s: str) -> str:
    depth = 0
    quote = None
    for i, ch in enumerate(s):
        if quote:
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
        elif ch in "{(":
            depth += 1
        elif ch in "})":
            depth -= 1
        elif depth == 0 and ch == ";":
            return s[:i]
        elif (depth == 0 and ch == "$" and (i == 0 or s[i - 1].isspace())
              and (i + 1 == len(s) or s[i + 1].isspace())):
            return s[:i]  # '$ ' comment; '$NAME' is an environment variable
        elif depth == 0 and s.startswith("//", i) and (i == 0 or s[i - 1].isspace()):
            return s[:i]
    return s


def _logical_lines(path: str, has_title: bool) -> list[Line]:
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            raw = fh.read().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"netlist file not found: {path}") from None
    except IsADirectoryError:
        raise NetlistError(f"netlist path is a folder, not a file: {path}") from None
    except OSError as exc:
        raise NetlistError(f"cannot read {path}: {exc.strerror}") from None
    out: list[Line] = []
    start = 1 if has_title else 0
    for k in range(start, len(raw)):
        s = raw[k].rstrip("\r")
        st = s.strip()
        if not st or st.startswith("*"):
            continue
        st = _strip_inline_comment(st).strip()
        if not st:
            continue
        if st.startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{k + 1}: continuation line with nothing to continue")
            out[-1].text += " " + st[1:].strip()
            continue
        out.append(Line(st, f"{os.path.basename(path)}:{k + 1}"))
    return out


def tokenize(text: str) -> list[str]:
    """Split at white space outside (), {} and quotes; join 'a = b' into 'a=b'."""
    toks: list[str] = []
    cur = []
    depth = 0
    quote = None
    for ch in text:
        if quote:
            cur.append(ch)
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
            cur.append(ch)
        elif ch in "({[":
            depth += 1
            cur.append(ch)
        elif ch in ")}]":
            depth -= 1
            cur.append(ch)
        elif ch.isspace() and depth <= 0:
            if cur:
                toks.append("".join(cur))
                cur = []
        else:
            cur.append(ch)
    if cur:
        toks.append("".join(cur))
    # join assignments written with spaces around '='
    out: list[str] = []
    for t in toks:
        if out and (t.startswith("=") or out[-1].endswith("=")):
            out[-1] += t
        else:
            out.append(t)
    return out


def _lower_outside_quotes(text: str) -> str:
    # ngspice reads names case-insensitively; strings in double quotes keep case
    parts = re.split(r'("[^"]*")', text)
    return "".join(p if p.startswith('"') else p.lower() for p in parts)


def _is_kit_model_file(path: str) -> bool:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return False
    real = os.path.realpath(path)
    root = os.path.realpath(pdk)
    return real.startswith(root + os.sep) and f"{os.sep}libs.tech{os.sep}" in real


def _resolve_path(arg: str, base_dir: str) -> str:
    p = arg.strip().strip('"').strip("'")
    p = os.path.expanduser(os.path.expandvars(p))
    if not os.path.isabs(p):
        p = os.path.join(base_dir, p)
    return os.path.normpath(p)


def read_netlist(path: str, header: str | None = None) -> list[Line]:
    """Logical lines of header + netlist, own .include files inlined.

    The netlist's first line is its title (SPICE reads it so); the header and
    included files have none.  .lib references and kit model .include files
    stay references with absolute paths.  .control blocks, analyses and .end
    are dropped.
    """
    lines: list[Line] = []
    seen: list[str] = []

    def load(p: str, has_title: bool, depth: int) -> None:
        if depth > 20:
            raise NetlistError(f"{p}: .include nested more than 20 deep")
        base = os.path.dirname(os.path.abspath(p))
        in_control = False
        for ln in _logical_lines(p, has_title):
            low = ln.text.lower()
            word = low.split()[0]
            if in_control:
                if word == ".endc":
                    in_control = False
                continue
            if word == ".control":
                in_control = True
                continue
            if word == ".end":
                break
            if word in (".include", ".inc"):
                parts = ln.text.split(None, 1)
                if len(parts) < 2:
                    raise ln.error(".include without a file")
                inc = _resolve_path(parts[1], base)
                if not os.path.isfile(inc):
                    raise ln.error(f"included file not found: {inc}")
                if _is_kit_model_file(inc):
                    lines.append(Line(f".include {inc}", ln.where))
                else:
                    if inc in seen:
                        continue
                    seen.append(inc)
                    load(inc, False, depth + 1)
                continue
            if word == ".lib":
                parts = ln.text.split()
                if len(parts) == 3:
                    lib = _resolve_path(parts[1], base)
                    if not os.path.isfile(lib):
                        raise ln.error(f"library file not found: {lib}")
                    lines.append(Line(f".lib {lib} {parts[2].lower()}", ln.where))
                    continue
                raise ln.error("library section definitions (.lib name ... .endl) are not supported in a netlist; use .lib FILE SECTION")
            lines.append(Line(_lower_outside_quotes(ln.text), ln.where))

    if header is not None:
        if not os.path.isfile(header):
            raise NetlistError(f"header file not found: {header}")
        load(header, False, 0)
    if not os.path.isfile(path):
        raise NetlistError(f"netlist file not found: {path}")
    load(path, True, 0)
    return lines


# ---------------------------------------------------------------------------
# Element lines


@dataclass
class Element:
    tokens: list[str]
    node_idx: list[int]
    refs: dict[int, str]  # token index -> 'model' | 'subckt' | 'vsrc' | 'ind'
    line: Line
    expr_nodes: bool = False  # v()/i() inside expressions name nodes/sources

    @property
    def name(self) -> str:
        return self.tokens[0]

    @property
    def letter(self) -> str:
        return self.tokens[0][0]

    @property
    def nodes(self) -> list[str]:
        return [self.tokens[i] for i in self.node_idx]

    def ref(self, kind: str) -> str | None:
        for i, k in self.refs.items():
            if k == kind:
                return self.tokens[i]
        return None

    def params(self) -> dict[str, str]:
        out = {}
        for t in self.tokens[1:]:
            if "=" in t and not t.startswith(("{", "'")):
                k, v = t.split("=", 1)
                out[k] = v
        return out


def _bare_word(t: str) -> bool:
    return bool(re.match(r"^[a-z_][\w.\-+]*$", t)) and "=" not in t


def parse_element(line: Line) -> Element:
    toks = tokenize(line.text)
    name = toks[0]
    c = name[0]

    def need(n: int, what: str) -> None:
        if len(toks) < n:
            raise line.error(f"element '{name}' needs {what}")

    def first_param(start: int) -> int:
        for i in range(start, len(toks)):
            if "=" in toks[i] or toks[i] == "params:":
                return i
        return len(toks)

    refs: dict[int, str] = {}
    expr_nodes = False
    if c in "rcl":
        need(4, "two nodes and a value")
        nodes = [1, 2]
        if len(toks) > 3 and _bare_word(toks[3]) and not is_number(toks[3]):
            refs[3] = "model"
        if c in "rc" and len(toks) == 3:
            raise line.error(f"element '{name}' has no value")
    elif c in "vi":
        need(3, "two nodes")
        nodes = [1, 2]
    elif c in "eg":
        need(4, "nodes and a gain or expression")
        t3 = toks[3]
        if t3.startswith(("value", "vol", "cur")) or "=" in t3 or t3.startswith("{"):
            nodes = [1, 2]
            expr_nodes = True
        elif t3.startswith(("poly", "table", "laplace", "freq")):
            raise line.error(f"controlled source form '{t3}' is not supported by the flattener")
        else:
            need(6, "four nodes and a gain")
            nodes = [1, 2, 3, 4]
    elif c in "fh":
        need(5, "two nodes, a controlling source and a gain")
        if toks[3].startswith("poly"):
            raise line.error("poly controlled sources are not supported by the flattener")
        nodes = [1, 2]
        refs[3] = "vsrc"
    elif c == "b":
        need(4, "two nodes and an expression")
        nodes = [1, 2]
        expr_nodes = True
    elif c == "d":
        need(4, "two nodes and a model")
        nodes = [1, 2]
        refs[3] = "model"
    elif c in "jz":
        need(5, "three nodes and a model")
        nodes = [1, 2, 3]
        refs[4] = "model"
    elif c == "m":
        need(6, "four nodes and a model")
        nodes = [1, 2, 3, 4]
        refs[5] = "model"
    elif c == "q":
        need(5, "three nodes and a model")
        if len(toks) > 5 and _bare_word(toks[5]) and not is_number(toks[5]):
            nodes = [1, 2, 3, 4]
            refs[5] = "model"
        else:
            nodes = [1, 2, 3]
            refs[4] = "model"
    elif c == "s":
        need(6, "four nodes and a model")
        nodes = [1, 2, 3, 4]
        refs[5] = "model"
    elif c == "w":
        need(5, "two nodes, a controlling source and a model")
        nodes = [1, 2]
        refs[3] = "vsrc"
        refs[4] = "model"
    elif c == "k":
        need(4, "two inductors and a coupling")
        nodes = []
        refs[1] = "ind"
        refs[2] = "ind"
    elif c in "to":
        need(5, "four nodes")
        nodes = [1, 2, 3, 4]
    elif c == "u":
        need(5, "three nodes and a model")
        nodes = [1, 2, 3]
        refs[4] = "model"
    elif c in "xn":
        end = first_param(1)
        if end < 3:
            raise line.error(f"instance '{name}' needs nodes and a {'subcircuit' if c == 'x' else 'model'} name")
        nodes = list(range(1, end - 1))
        refs[end - 1] = "subckt" if c == "x" else "model"
        for t in toks[end:]:
            if t != "params:" and "=" not in t:
                raise line.error(f"instance '{name}': '{t}' after the parameters")
    elif c == "a":
        if len(toks) < 3:
            raise line.error(f"instance '{name}' needs connections and a model")
        end = first_param(1)
        nodes = []
        for i in range(1, end - 1):
            t = toks[i]
            if t.startswith("%") or t in ("[", "]") or t == "null":
                continue
            nodes.append(i)  # brackets and '~' are handled when renaming
        refs[end - 1] = "model"
    else:
        raise line.error(f"unknown element type '{c}'")
    for i in nodes:
        t = toks[i]
        if c != "a" and ("=" in t or t.startswith(("{", "'", "("))):
            raise line.error(f"element '{name}': '{t}' where a node is expected")
    return Element(toks, nodes, refs, line, expr_nodes)


# ---------------------------------------------------------------------------
# Expression renaming

_IDENT = re.compile(r"[a-z_][a-z0-9_]*")
_NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*")


def rename_expr(expr: str, params: dict[str, str], node_fn=None, src_fn=None) -> str:
    """Rename parameter identifiers (and, for behavioural sources, the nodes in
    v(a,b) and the sources in i(v1)) in an expression."""
    if not params and node_fn is None:
        return expr
    out = []
    i = 0
    n = len(expr)
    while i < n:
        ch = expr[i]
        if ch.isdigit() or (ch == "." and i + 1 < n and expr[i + 1].isdigit()):
            m = _NUMBER.match(expr, i)
            out.append(m.group(0))
            i = m.end()
            continue
        m = _IDENT.match(expr, i)
        if m and (i == 0 or not (expr[i - 1].isalnum() or expr[i - 1] in "_.")):
            word = m.group(0)
            j = m.end()
            k = j
            while k < n and expr[k] == " ":
                k += 1
            if word in ("v", "i") and k < n and expr[k] == "(" and node_fn is not None:
                close = expr.find(")", k)
                if close < 0:
                    raise ValueError(f"unbalanced parenthesis in {expr!r}")
                args = [a.strip() for a in expr[k + 1 : close].split(",")]
                if word == "v":
                    args = [node_fn(a) for a in args]
                else:
                    args = [src_fn(a) for a in args]
                out.append(f"{word}({','.join(args)})")
                i = close + 1
                continue
            if k < n and expr[k] == "(":
                out.append(word)  # a function name
            else:
                out.append(params.get(word, word))
            i = j
            continue
        out.append(ch)
        i += 1
    return "".join(out)


def _rename_value(tok: str, params: dict[str, str], node_fn, src_fn) -> str:
    """Rename inside one token of an element line (not a node, not a reference)."""
    if "=" in tok and not tok.startswith(("{", "'", '"')):
        k, v = tok.split("=", 1)
        return k + "=" + rename_expr(v, params, node_fn, src_fn)
    if tok.startswith(("{", "'")) or node_fn is not None:
        return rename_expr(tok, params, node_fn, src_fn)
    if "{" in tok or "'" in tok:
        # e.g. pulse(0 {vh} 1n ...): rename only inside braces and quotes
        return re.sub(r"(\{[^}]*\}|'[^']*')", lambda m: rename_expr(m.group(0), params), tok)
    return tok


# ---------------------------------------------------------------------------
# Hierarchy


@dataclass
class Subckt:
    name: str
    ports: list[str]
    params: list[tuple[str, str]]
    body: list  # Element | Line (.param/.model) | Subckt
    line: Line
    defs: dict[str, "Subckt"] = field(default_factory=dict)


def _parse_param_list(toks: list[str], line: Line) -> list[tuple[str, str]]:
    out = []
    for t in toks:
        if t == "params:":
            continue
        if "=" not in t:
            raise line.error(f"'{t}' is not a name=value parameter")
        k, v = t.split("=", 1)
        if not k or not v:
            raise line.error(f"parameter '{t}' without a name or value")
        out.append((k, v))
    return out


def _parse_param_card(line: Line) -> list[tuple[str, str]]:
    rest = line.text.split(None, 1)
    if len(rest) < 2:
        raise line.error(".param without a name=value")
    return _parse_param_list(tokenize(rest[1]), line)


def build_tree(lines: list[Line]):
    """Split lines into top-level items and subcircuit definitions."""
    top: list = []
    top_defs: dict[str, Subckt] = {}
    stack: list[Subckt] = []
    for ln in lines:
        word = ln.text.split()[0]
        body = stack[-1].body if stack else top
        if word == ".subckt":
            toks = tokenize(ln.text)
            if len(toks) < 2:
                raise ln.error(".subckt without a name")
            name = toks[1]
            k = 2
            while k < len(toks) and "=" not in toks[k] and toks[k] != "params:":
                k += 1
            sub = Subckt(name, toks[2:k], _parse_param_list(toks[k:], ln), [], ln)
            defs = stack[-1].defs if stack else top_defs
            defs[name] = sub
            stack.append(sub)
            continue
        if word == ".ends":
            if not stack:
                raise ln.error(".ends without .subckt")
            stack.pop()
            continue
        if word.startswith("."):
            if word in DROPPED_CARDS:
                continue
            if word in (".if", ".elseif", ".else", ".endif"):
                raise ln.error("conditional netlist cards (.if) are not supported by the flattener")
            if stack:
                if word in (".param", ".model"):
                    body.append(ln)
                    continue
                raise ln.error(f"card '{word}' inside a subcircuit is not supported by the flattener")
            if word in PASSED_CARDS or word in (".lib", ".include"):
                top.append(ln)
                continue
            raise ln.error(f"unknown or unsupported card '{word}'")
        body.append(parse_element(ln))
    if stack:
        raise stack[-1].line.error(f"subcircuit '{stack[-1].name}' has no .ends")
    return top, top_defs


# ---------------------------------------------------------------------------
# Flattening


@dataclass
class FlatElement:
    tokens: list[str]
    node_idx: list[int]
    letter: str
    where: str
    hier: str  # hierarchical name: xcol.xarr.c1
    subckt: str | None = None  # leaf subcircuit name for x instances

    @property
    def name(self) -> str:
        return self.tokens[0]

    @property
    def nodes(self) -> list[str]:
        return [self.tokens[i] for i in self.node_idx]

    def text(self) -> str:
        return " ".join(self.tokens)


@dataclass
class FlatNetlist:
    cards: list[str]            # .lib/.include/.option/... passed through
    params: list[str]           # top-level and generated .param lines
    models: list[str]           # .model lines (top level and renamed local)
    elements: list[FlatElement]
    nodes: set[str]
    hier_nodes: dict[str, str]  # hierarchical node path -> flat node
    globals: set[str]

    def element(self, name: str) -> FlatElement | None:
        name = name.lower()
        for e in self.elements:
            if e.name == name or e.hier == name:
                return e
        return None

    def resolve_node(self, name: str) -> str | None:
        n = name.lower()
        if n in GROUND:
            return "0"
        if n in self.nodes:
            return n
        return self.hier_nodes.get(n)


def _sanitize(path: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", path)


def flatten(lines: list[Line]) -> FlatNetlist:
    top, top_defs = build_tree(lines)
    cards: list[str] = []
    params: list[str] = []
    models: list[str] = []
    elements: list[FlatElement] = []
    hier_nodes: dict[str, str] = {}
    globals_: set[str] = set()
    used_param_names: set[str] = set()

    for ln in top:
        if not isinstance(ln, Line):
            continue
        word = ln.text.split()[0]
        if word == ".global":
            globals_.update(ln.text.split()[1:])
        if word == ".param":
            for k, _ in _parse_param_card(ln):
                used_param_names.add(k)
            params.append(ln.text)
        elif word == ".model":
            models.append(ln.text)
        else:
            cards.append(ln.text)

    def new_param(name: str, path: str) -> str:
        base = f"{name}__{_sanitize(path)}"
        cand = base
        k = 1
        while cand in used_param_names:
            k += 1
            cand = f"{base}_{k}"
        used_param_names.add(cand)
        return cand

    def find_def(name: str, chain: list[dict[str, Subckt]]) -> Subckt | None:
        for defs in reversed(chain):
            if name in defs:
                return defs[name]
        return None

    def expand(body, path, nodemap, pmap, chain, depth):
        if depth > 50:
            raise NetlistError(f"subcircuit nesting deeper than 50 at '{path}' (recursive definition?)")
        # local models and params first
        mmap: dict[str, str] = {}
        local_srcs = set()
        local_inds = set()
        for item in body:
            if isinstance(item, Element):
                if item.letter == "v":
                    local_srcs.add(item.name)
                if item.letter == "l":
                    local_inds.add(item.name)
        for item in body:
            if isinstance(item, Line) and path:
                word = item.text.split()[0]
                if word == ".param":
                    for k, v in _parse_param_card(item):
                        nm = new_param(k, path)
                        params.append(f".param {nm} = {{{_unbrace(rename_expr(v, pmap))}}}")
                        pmap[k] = nm
                elif word == ".model":
                    toks = tokenize(item.text)
                    if len(toks) < 3:
                        raise item.error(".model needs a name and a type")
                    nm = f"{toks[1]}__{_sanitize(path)}"
                    mmap[toks[1]] = nm
                    models.append(" ".join([".model", nm] + [_rename_value(t, pmap, None, None) for t in toks[2:]]))

        def node(n: str) -> str:
            if n in GROUND:
                return n
            if n in nodemap:
                return nodemap[n]
            if n in globals_ or not path:
                return n
            flat = f"{path}.{n}"
            hier_nodes[f"{path}.{n}"] = flat
            return flat

        def src(s: str) -> str:
            if path and s in local_srcs:
                return f"v.{path}.{s}"
            return s

        def ind(s: str) -> str:
            if path and s in local_inds:
                return f"l.{path}.{s}"
            return s

        for item in body:
            if not isinstance(item, Element):
                continue
            el = item
            hier = f"{path}.{el.name}" if path else el.name
            if el.letter == "x":
                subname = el.ref("subckt")
                sub = find_def(subname, chain)
                if sub is not None:
                    actual = [node(el.tokens[i]) for i in el.node_idx]
                    if len(actual) != len(sub.ports):
                        raise el.line.error(
                            f"instance '{el.name}' has {len(actual)} nodes, subcircuit '{sub.name}' has {len(sub.ports)} ports")
                    child_nodes = dict(zip(sub.ports, actual))
                    for p, a in child_nodes.items():
                        hier_nodes[f"{hier}.{p}"] = a
                    inst = el.params()
                    declared = [k for k, _ in sub.params]
                    local_param_names = set()
                    for it in sub.body:
                        if isinstance(it, Line) and it.text.split()[0] == ".param":
                            local_param_names.update(k for k, _ in _parse_param_card(it))
                    for k in inst:
                        if k not in declared:
                            if k == "m":
                                raise el.line.error(
                                    f"m= on an instance of the netlist's own subcircuit '{sub.name}' is not supported; use separate instances")
                            raise el.line.error(f"parameter '{k}' is not declared by subcircuit '{sub.name}'")
                    cmap: dict[str, str] = {}
                    for k, default in sub.params:
                        nm = new_param(k, hier)
                        if k in inst:
                            val = rename_expr(inst[k], pmap, None, None)
                        else:
                            val = rename_expr(default, cmap)
                        params.append(f".param {nm} = {{{_unbrace(val)}}}")
                        cmap[k] = nm
                    expand(sub.body, hier, child_nodes, cmap, chain + [sub.defs], depth + 1)
                    continue
                if subname in UNSUPPORTED_CAP_SUBCKTS:
                    pass  # reported by the port finder, which needs it as a leaf
            # a leaf element: rename nodes, references and expressions
            toks = list(el.tokens)
            if path:
                toks[0] = hier if el.letter == "x" else f"{el.letter}.{hier}"
            node_fn = node if el.expr_nodes else None
            src_fn = src if el.expr_nodes else None
            for i in range(1, len(toks)):
                if i in el.node_idx:
                    if el.letter == "a":
                        toks[i] = re.sub(r"[a-z_][\w.]*", lambda m: m.group(0) if m.group(0) == "null" else node(m.group(0)), toks[i])
                    else:
                        toks[i] = node(toks[i])
                elif i in el.refs:
                    kind = el.refs[i]
                    if kind == "model":
                        toks[i] = mmap.get(toks[i], toks[i])
                    elif kind == "vsrc":
                        toks[i] = src(toks[i])
                    elif kind == "ind":
                        toks[i] = ind(toks[i])
                else:
                    try:
                        toks[i] = _rename_value(toks[i], pmap, node_fn, src_fn)
                    except ValueError as exc:
                        raise el.line.error(str(exc)) from None
            elements.append(FlatElement(toks, list(el.node_idx), el.letter, el.line.where, hier,
                                        el.ref("subckt") if el.letter == "x" else None))

    expand(top, "", {}, {}, [top_defs], 0)

    nodes: set[str] = set()
    for e in elements:
        if e.letter == "a":
            for i in e.node_idx:
                nodes.update(n for n in re.findall(r"[a-z0-9_][\w.]*", e.tokens[i]) if n != "null")
        else:
            nodes.update(e.nodes)
    nodes.discard("gnd")
    nodes.add("0")
    names = [e.name for e in elements]
    if len(set(names)) != len(names):
        seen = set()
        for e in elements:
            if e.name in seen:
                raise NetlistError(f"{e.where}: element name '{e.name}' is used twice")
            seen.add(e.name)
    return FlatNetlist(cards, params, models, elements, nodes, hier_nodes, globals_)


def _unbrace(v: str) -> str:
    v = v.strip()
    if (v.startswith("{") and v.endswith("}")) or (v.startswith("'") and v.endswith("'")):
        return v[1:-1]
    return v


def strip_ac(tokens: list[str]) -> list[str]:
    """Remove an 'ac MAG [PHASE]' specification from a V or I source line."""
    out = tokens[:3]
    i = 3
    while i < len(tokens):
        t = tokens[i]
        if t == "ac":
            i += 1
            for _ in range(2):
                if i < len(tokens) and (is_number(tokens[i]) or tokens[i].startswith(("{", "'"))):
                    i += 1
            continue
        if t.startswith("ac="):
            i += 1
            continue
        out.append(t)
        i += 1
    return out
