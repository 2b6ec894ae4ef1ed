"""Cell spec reader; every error names the file, the key and what was expected."""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import boolean, model
from .boolean import Expr, ExprError, Name, Not

KIT = "ihp-sg13g2"
HALVES = ("lower", "upper")
NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

TOP_KEYS = ("name", "about", "kit", "inputs", "outputs", "function", "reference", "stage", "sizing", "layout",
            "liberty")
FUNCTION_KEYS = ("latch", "three_state")     # reserved in [function], so never output names
STAGE_KEYS = ("out", "pull_down", "pull_up", "float_when", "pass", "keeper", "order", "half", "drive", "group")
SIZING_KEYS = ("wn_ref", "wp_ref", "drive", "shrink")
PASS_KEYS = ("from", "on", "on_n")
LIBERTY_KEYS = ("max_capacitance",)
LATCH_KEYS = ("q", "data", "enable")

# RESERVED NAMES
# IEEE 1364-2005 Annex B; then bool, logic and wone, which Icarus Verilog 13 also refuses by default.
VERILOG_WORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default
    defparam design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive
    endspecify endtable endtask event for force forever fork function generate genvar highz0 highz1 if
    ifnone incdir include initial inout input instance integer join large liblist library localparam
    macromodule medium module nand negedge nmos nor noshowcancelled not notif0 notif1 or output parameter
    pmos posedge primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
    realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small
    specify specparam strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1
    triand trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor
    bool logic wone
""".split())
# The ngspice manual's dot-card words, and gnd, which ngspice 45 took as node 0 in a probe deck; then
# the parameters of sg13_lv_nmos and sg13_lv_pmos in the kit's sg13g2_moslv_mod.lib and of the device
# inside them. SPICE ignores case, so these are compared in lower case.
SPICE_WORDS = frozenset("""
    end ends endl subckt model param params include inc lib global func option options control endc
    if elseif else endif temp ic nodeset csparam gnd
    w l ng m mm_ok as ad ps pd trise z1 z2 wmin rfmode pre_layout nf mult
""".split())


class SpecError(ValueError):
    def __init__(self, path, key: str, expected: str):
        self.path = str(path)
        self.key = key
        self.expected = expected
        super().__init__(f"{path}: {key}: {expected}")


# DATA


@dataclass
class StageSpec:
    index: int
    out: str
    kind: str                          # model.STAGE_KINDS
    half: str
    pull_down: Expr | None = None      # output-low condition, plain names
    pull_up: Expr | None = None        # output-high condition, complemented names
    float_when: Expr | None = None
    passgate: dict[str, str] | None = None   # from, on, on_n
    keeper: bool = False
    order: list[str] = field(default_factory=list)
    drive: float | tuple[float, float] | None = None    # one for both networks, or (n, p)
    group: str | None = None           # device group of the area loop; default: out
    gate_drive: dict[str, float] = field(default_factory=dict)    # drive of the devices of one gate

    @property
    def key(self) -> str:
        return f"stage[{self.index}]"

    def inputs(self) -> list[str]:
        """Nets this stage reads, first seen first."""
        seen: dict[str, None] = {}
        for e in (self.pull_down, self.pull_up, self.float_when):
            if e is not None:
                seen.update(dict.fromkeys(boolean.names(e)))
        if self.passgate:
            seen.update(dict.fromkeys(self.passgate[k] for k in PASS_KEYS))
        return list(seen)


@dataclass
class Sizing:
    wn_ref: float                      # um
    wp_ref: float                      # um
    drive: float
    shrink: dict = field(default_factory=dict)


@dataclass
class Spec:
    name: str
    about: str
    kit: str
    inputs: list[str]
    outputs: list[str]
    function: dict[str, Expr]          # outputs with an expression; a latch q output has none
    reference: str
    stages: list[StageSpec]
    sizing: Sizing
    layout: dict
    path: Path
    source: str                        # folder/file, e.g. cells/NAME.toml
    latches: list[model.Latch] = field(default_factory=list)
    three_state: dict[str, Expr] = field(default_factory=dict)   # output -> when it is high impedance
    max_capacitance: float | None = None     # pF on every output; None: the largest load of the tables

    def inner(self) -> list[str]:
        """Stage outputs that are not cell outputs."""
        return list(dict.fromkeys(s.out for s in self.stages if s.out not in self.outputs))

    def qs(self) -> list[str]:
        return [x.q for x in self.latches]


# READER


class _Reader:
    def __init__(self, path):
        self.path = path

    def err(self, key: str, expected: str):
        raise SpecError(self.path, key, expected)

    def keys(self, table: dict, allowed, prefix: str):
        for k in table:
            if k not in allowed:
                self.err(f"{prefix}{k}", f"unknown key, expected one of {', '.join(allowed)}")

    def get(self, table: dict, key: str, prefix: str = "", required: bool = True):
        if key not in table:
            if required:
                self.err(prefix + key, "missing, a required key")
            return None
        return table[key]

    def string(self, table, key, prefix="", required=True) -> str | None:
        v = self.get(table, key, prefix, required)
        if v is not None and (not isinstance(v, str) or not v.strip()):
            self.err(prefix + key, f"expected a non-empty string, got {v!r}")
        return v

    def name(self, v, key: str) -> str:
        if not isinstance(v, str) or not NAME_RE.match(v):
            self.err(key, f"expected a net name (letters, digits, _), got {v!r}")
        if v.upper() in model.RAILS:
            self.err(key, f"expected a signal name, {v} is the rail {v.upper()} (SPICE ignores case)")
        if v in VERILOG_WORDS:
            self.err(key, f"expected a name that is not a Verilog keyword, got {v}")
        if v.lower() in SPICE_WORDS:
            self.err(key, f"expected a name that SPICE does not reserve, got {v} (SPICE ignores case)")
        return v

    def names(self, table, key, prefix="", required=True, empty=False) -> list[str]:
        v = self.get(table, key, prefix, required)
        if v is None:
            return []
        if not isinstance(v, list) or (not v and not empty):
            self.err(prefix + key, f"expected a {'' if empty else 'non-empty '}list of names, got {v!r}")
        out = [self.name(x, f"{prefix}{key}[{i}]") for i, x in enumerate(v)]
        for i, x in enumerate(out):
            if x in out[:i]:
                self.err(f"{prefix}{key}[{i}]", f"expected each name once, {x} is repeated")
        return out

    def number(self, table, key, prefix="", required=True) -> float | None:
        v = self.get(table, key, prefix, required)
        if v is None:
            return None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or not v > 0:
            self.err(prefix + key, f"expected a positive number, got {v!r}")
        return float(v)

    def table(self, top, key, prefix="", required=True) -> dict | None:
        v = self.get(top, key, prefix, required)
        if v is not None and not isinstance(v, dict):
            self.err(prefix + key, f"expected a table, got {v!r}")
        return v

    def expr(self, table, key, prefix="", required=True) -> Expr | None:
        text = self.string(table, key, prefix, required)
        if text is None:
            return None
        try:
            return boolean.parse(text)
        except ExprError as e:
            self.err(prefix + key, f"expected an expression of names with ! & | and parentheses; {e}")

    def finite(self, v, key: str):
        """inf and nan nowhere, tables and arrays searched."""
        if isinstance(v, float) and not math.isfinite(v):
            self.err(key, f"expected a finite number, got {v}")
        if isinstance(v, dict):
            for k, x in v.items():
                self.finite(x, f"{key}.{k}" if key else k)
        elif isinstance(v, list):
            for i, x in enumerate(v):
                self.finite(x, f"{key}[{i}]")


def _toml_key(text: str, line: int) -> str:
    """Dotted key nearest above a TOML syntax error."""
    prefix, key, stages = "", "", -1
    for ln in text.splitlines()[:line]:
        s = ln.strip()
        if s.startswith("[["):
            stages += 1
            prefix, key = f"{s.strip('[] ')}[{stages}].", ""
        elif s.startswith("["):
            prefix, key = s.strip("[] ") + ".", ""
        else:
            m = re.match(r"([A-Za-z0-9_.\"-]+)\s*=", s)
            if m:
                key = m.group(1)
    return prefix + key if key else (prefix.rstrip(".") or "toml")


def load(path) -> Spec:
    path = Path(path)
    r = _Reader(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        why = e.strerror if isinstance(e, OSError) else e
        r.err("file", f"expected a readable cell spec, {e.__class__.__name__}: {why}")
    try:
        top = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"line (\d+), column (\d+)", str(e))
        # An error at column 1 belongs to a statement left open above.
        key = _toml_key(text, int(m.group(1)) - (m.group(2) == "1")) if m else "toml"
        r.err(key, f"expected valid TOML, {e}")
    r.finite(top, "")
    r.keys(top, TOP_KEYS, "")

    # CELL
    name = r.string(top, "name")
    r.name(name, "name")
    about = r.string(top, "about")
    kit = r.string(top, "kit")
    if kit != KIT:
        r.err("kit", f'expected "{KIT}", got "{kit}"')
    inputs = r.names(top, "inputs")
    outputs = r.names(top, "outputs")
    for i, o in enumerate(outputs):
        if o in inputs:
            r.err(f"outputs[{i}]", f"expected a name that is not an input, {o} is an input")
        if o in FUNCTION_KEYS:
            r.err(f"outputs[{i}]", f"expected a name other than {' and '.join(FUNCTION_KEYS)}, keys of [function]")
    reference = r.string(top, "reference")

    # FUNCTION
    ftab = r.table(top, "function")
    for k in ftab:
        if k not in outputs and k not in FUNCTION_KEYS:
            r.err(f"function.{k}", f"expected one function per output ({', '.join(outputs)}), "
                                   f"latch or three_state, {k} is none of them")
    latches = _latches(r, ftab, inputs, outputs)
    qs = [x.q for x in latches]
    known = inputs + qs
    function: dict[str, Expr] = {}
    for o in outputs:
        if o in qs:
            if o in ftab:
                r.err(f"function.{o}", f"expected no expression, {o} is the q of function.latch[{qs.index(o)}]")
            continue
        if o not in ftab:
            r.err(f"function.{o}", f'missing; expected an expression for {o} or a function.latch with q = "{o}"')
        function[o] = r.expr(ftab, o, "function.")
        _over(r, f"function.{o}", function[o], known, "cell inputs and latch q names")
    three = _three_state(r, ftab, outputs, qs, known)

    # STAGES
    raw = r.get(top, "stage")
    if not isinstance(raw, list) or not raw or not all(isinstance(t, dict) for t in raw):
        r.err("stage", "expected one or more [[stage]] tables")
    stages = [_stage(r, i, t) for i, t in enumerate(raw)]
    outs: dict[str, int] = {}
    for s in stages:
        if s.out in inputs:
            r.err(f"{s.key}.out", f"expected a net that is not a cell input, {s.out} is an input")
        if s.out in outs:
            first = stages[outs[s.out]]
            if not {s.kind, first.kind} <= {model.TRISTATE, model.PASS}:
                r.err(f"{s.key}.out", f"expected one stage per net unless every stage on it is tri-state or pass, "
                                      f"{s.out} is also the output of stage[{first.index}]")
        outs.setdefault(s.out, s.index)
    for i, o in enumerate(outputs):
        if o not in outs:
            r.err(f"outputs[{i}]", f"expected a [[stage]] with out = \"{o}\", none drives it")
    _apart(r, [*((n, f"inputs[{i}]") for i, n in enumerate(inputs)),
               *((n, f"outputs[{i}]") for i, n in enumerate(outputs)),
               *((s.out, f"{s.key}.out") for s in stages),
               *((q, f"function.latch[{i}].q") for i, q in enumerate(qs))])
    for i, q in enumerate(qs):
        if q not in outs:
            r.err(f"function.latch[{i}].q", f"expected a cell output or a stage output, no [[stage]] drives {q}")
    for s in stages:
        _stage_nets(r, s, inputs, outs)

    # SIZING
    st = r.table(top, "sizing")
    r.keys(st, SIZING_KEYS, "sizing.")
    sizing = Sizing(
        wn_ref=r.number(st, "wn_ref", "sizing."),
        wp_ref=r.number(st, "wp_ref", "sizing."),
        drive=r.number(st, "drive", "sizing."),
        shrink=_shrink(r, st),
    )
    layout = r.table(top, "layout", required=False) or {}

    # LIBERTY
    lt = r.table(top, "liberty", required=False) or {}
    r.keys(lt, LIBERTY_KEYS, "liberty.")
    max_capacitance = r.number(lt, "max_capacitance", "liberty.", required=False)

    return Spec(name=name, about=about, kit=kit, inputs=inputs, outputs=outputs, function=function,
                reference=reference, stages=stages, sizing=sizing, layout=layout, path=path,
                source=f"{path.parent.name}/{path.name}" if path.parent.name else path.name,
                latches=latches, three_state=three, max_capacitance=max_capacitance)


def _shrink(r: _Reader, st: dict) -> dict[str, float]:
    """Kept widths of the area loop: GROUP.n or GROUP.p to the width in um of the group's widest device."""
    got = r.table(st, "shrink", "sizing.", required=False) or {}
    for key in got:
        group, dot, side = key.rpartition(".")
        if not dot or side not in ("n", "p") or not NAME_RE.match(group):
            r.err(f"sizing.shrink.{key}", "expected a device group as GROUP.n or GROUP.p (a stage's group, "
                                          f"else its out), got {key!r}")
        r.number(got, key, "sizing.shrink.")
    return {k: float(v) for k, v in got.items() if isinstance(v, (int, float)) and not isinstance(v, bool)}


def load_each(paths) -> list[Spec | SpecError]:
    """Each spec or the error that refuses it; a name must be its file's stem and be given once."""
    got: list[Spec | SpecError] = []
    seen: dict[str, Path] = {}
    for p in paths:
        try:
            sp = load(p)
            if sp.name != sp.path.stem:
                raise SpecError(sp.path, "name", f'expected "{sp.path.stem}", the file\'s stem, got "{sp.name}"')
            if sp.name in seen:
                raise SpecError(sp.path, "name", f"expected a name that no other spec given uses, {sp.name} "
                                                 f"is also the name in {seen[sp.name]}")
            seen[sp.name] = sp.path
            got.append(sp)
        except SpecError as e:
            got.append(e)
    return got


def load_all(paths) -> list[Spec]:
    """Every spec, in order, or the first error."""
    got = load_each(paths)
    for x in got:
        if isinstance(x, SpecError):
            raise x
    return got


# FUNCTION


def _over(r: _Reader, key: str, e: Expr, known: list[str], what: str):
    for n in boolean.names(e):
        if n not in known:
            r.err(key, f"expected names of {what} ({', '.join(known)}), got {n}")


def _latches(r: _Reader, ftab: dict, inputs: list[str], outputs: list[str]) -> list[model.Latch]:
    raw = ftab.get("latch")
    if raw is None:
        return []
    if not isinstance(raw, list) or not all(isinstance(t, dict) for t in raw):
        r.err("function.latch", f"expected an array of tables {{ q, data, enable }}, got {raw!r}")
    got: list[model.Latch] = []
    for i, t in enumerate(raw):
        p = f"function.latch[{i}]."
        r.keys(t, LATCH_KEYS, p)
        q, data, enable = (r.name(r.string(t, k, p), p + k) for k in LATCH_KEYS)
        if q in inputs:
            r.err(p + "q", f"expected a cell output or a stage output, {q} is a cell input")
        for j, x in enumerate(got):
            if x.q == q:
                r.err(p + "q", f"expected each q once, {q} is also the q of function.latch[{j}]")
        for k, n in (("data", data), ("enable", enable)):
            if n not in inputs:
                r.err(p + k, f"expected a cell input ({', '.join(inputs)}), got {n}")
        got.append(model.Latch(q=q, data=data, enable=enable))
    return got


def _three_state(r: _Reader, ftab: dict, outputs: list[str], qs: list[str], known: list[str]) -> dict[str, Expr]:
    raw = r.table(ftab, "three_state", "function.", required=False)
    if raw is None:
        return {}
    p = "function.three_state."
    got: dict[str, Expr] = {}
    for k in raw:
        if k not in outputs:
            r.err(p + k, f"expected an output ({', '.join(outputs)}), {k} is not one")
        if k in qs:
            r.err(p + k, f"expected an output with an expression, {k} is a latch q")
    for o in outputs:
        if o in raw:
            got[o] = r.expr(raw, o, p)
            _over(r, p + o, got[o], known, "cell inputs and latch q names")
    return got


# STAGES


def _stage(r: _Reader, i: int, t: dict) -> StageSpec:
    p = f"stage[{i}]."
    if "latch" in t:
        r.err(p + "latch", "expected no latch in a [[stage]]; latches belong in [function] as "
                           "function.latch = [{ q, data, enable }]")
    r.keys(t, STAGE_KEYS, p)
    out = r.name(r.string(t, "out", p), p + "out")
    half = r.string(t, "half", p)
    if half not in (*HALVES, "both"):
        r.err(p + "half", f'expected "lower", "upper" or "both", got "{half}"')
    s = StageSpec(index=i, out=out, kind="", half=half)
    s.pull_down = r.expr(t, "pull_down", p, required=False)
    s.pull_up = r.expr(t, "pull_up", p, required=False)
    s.float_when = r.expr(t, "float_when", p, required=False)
    s.passgate = _sub(r, t, "pass", PASS_KEYS, p)
    s.order = r.names(t, "order", p, required=False, empty=True)
    if isinstance(t.get("drive"), dict):
        # a stage's nFETs and pFETs at drives of their own, and devices of one gate at a drive of their
        # own (a tapered stack): drive = { n = 1, p = 2, RE_N = 1.5 }
        d = t["drive"]
        s.drive = (r.number(d, "n", p + "drive."), r.number(d, "p", p + "drive."))
        for k in d:
            if k not in ("n", "p"):
                s.gate_drive[r.name(k, f"{p}drive.{k}")] = r.number(d, k, p + "drive.")
    else:
        s.drive = r.number(t, "drive", p, required=False)
    if "group" in t:
        s.group = r.name(r.string(t, "group", p), p + "group")
    keeper = t.get("keeper", False)
    if not isinstance(keeper, bool):
        r.err(p + "keeper", f"expected true or false, got {keeper!r}")
    s.keeper = keeper
    if keeper and s.group is not None:
        r.err(p + "group", "expected no group on a keeper: a keeper stays at the least contacted width and "
                           "the area loop does not size it")

    # KIND
    if "pass" in t:
        if "pull_down" in t or "pull_up" in t:
            r.err(p + "pass", "expected pass or pull_down, not both")
        s.kind = model.PASS
    elif "pull_down" not in t:
        r.err(p + "pull_down", "missing; a stage needs pull_down (alone or with pull_up) or pass")
    elif "pull_up" in t:
        s.kind = model.TRISTATE
    elif "float_when" in t:
        r.err(p + "float_when", "expected float_when only beside pull_up or pass; a stage of pull_down alone "
                                "always drives its output")
    else:
        s.kind = model.COMPLEMENTARY

    for g in s.gate_drive:
        if g not in s.inputs():
            r.err(f"{p}drive.{g}", f"expected n, p or a gate of this stage ({', '.join(s.inputs())}), got {g}")

    # LITERALS
    if s.pull_down is not None and boolean.has_not(s.pull_down):
        r.err(p + "pull_down", "expected plain names joined by & and |; an nFET conducts when its gate is 1, "
                               f"so '!' is not allowed, got {boolean.fmt(s.pull_down)}")
    if s.pull_up is not None and not complemented(s.pull_up):
        r.err(p + "pull_up", "expected complemented names (!A) joined by & and |; a pFET conducts when its "
                             f"gate is 0, got {boolean.fmt(s.pull_up)}")
    return s


def complemented(e: Expr) -> bool:
    """Every name under a '!' of its own, and no other '!'."""
    if isinstance(e, Not):
        return isinstance(e.arg, Name)
    if isinstance(e, Name):
        return False
    return all(complemented(a) for a in e.args)


def _sub(r: _Reader, t: dict, key: str, allowed, p: str) -> dict[str, str] | None:
    v = r.table(t, key, p, required=False)
    if v is None:
        return None
    r.keys(v, allowed, f"{p}{key}.")
    return {k: r.name(r.string(v, k, f"{p}{key}."), f"{p}{key}.{k}") for k in allowed}


def _stage_nets(r: _Reader, s: StageSpec, inputs: list[str], outs: dict[str, int]):
    """Each net a stage reads is a cell input or another stage's output; float_when reads cell inputs."""
    for key, e in (("pull_down", s.pull_down), ("pull_up", s.pull_up)):
        for n in boolean.names(e) if e is not None else []:
            _known(r, f"{s.key}.{key}", n, s.out, inputs, outs)
    for k, n in (s.passgate or {}).items():
        _known(r, f"{s.key}.pass.{k}", n, s.out, inputs, outs)
    if s.float_when is not None:
        _over(r, f"{s.key}.float_when", s.float_when, inputs, "cell inputs")
    mine = s.inputs()
    for i, n in enumerate(s.order):
        if n not in mine:
            r.err(f"{s.key}.order[{i}]", f"expected an input of this stage ({', '.join(mine)}), got {n}")


def _known(r: _Reader, key: str, n: str, own: str, inputs: list[str], outs: dict[str, int]):
    if n == own:
        r.err(key, f"expected a cell input or another stage's output, {n} is this stage's own output")
    if n not in inputs and n not in outs:
        r.err(key, f"expected a cell input or another stage's output, {n} is neither")


def _apart(r: _Reader, named: list[tuple[str, str]]):
    """Names that differ only in case are one net in SPICE."""
    seen: dict[str, str] = {}
    for n, key in named:
        first = seen.setdefault(n.lower(), n)
        if first != n:
            r.err(key, f"expected names that differ in more than case, {n} and {first} are one net in SPICE")
