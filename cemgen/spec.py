"""Cell spec reader; every error names the file, the key and what was expected."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import boolean, model
from .boolean import Expr, ExprError

KIT = "ihp-sg13g2"
HALVES = ("lower", "upper")
NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

TOP_KEYS = ("name", "about", "kit", "inputs", "outputs", "function", "reference", "stage", "sizing", "layout")
STAGE_KEYS = ("out", "pull_down", "pull_up", "float_when", "pass", "latch", "order", "half", "drive")
SIZING_KEYS = ("wn_ref", "wp_ref", "drive", "shrink")
PASS_KEYS = ("from", "on", "on_n")
LATCH_KEYS = ("q", "data", "enable")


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
    pull_down: Expr | None = None
    pull_up: Expr | None = None
    float_when: Expr | None = None
    passgate: dict[str, str] | None = None   # from, on, on_n
    latch: dict[str, str] | None = None      # q, data, enable
    order: list[str] = field(default_factory=list)
    drive: float | None = None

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
        if self.latch:
            seen.update(dict.fromkeys(self.latch[k] for k in ("data", "enable")))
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
    function: dict[str, Expr]
    reference: str
    stages: list[StageSpec]
    sizing: Sizing
    layout: dict
    path: Path
    source: str                        # folder/file, e.g. cells/NAME.toml

    def inner(self) -> list[str]:
        """Stage outputs that are not cell outputs."""
        return [s.out for s in self.stages if s.out not in self.outputs]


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
        if v in model.RAILS:
            self.err(key, f"expected a signal name, {v} is a rail")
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
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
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
    reference = r.string(top, "reference")

    # FUNCTION
    ftab = r.table(top, "function")
    function: dict[str, Expr] = {}
    for k in ftab:
        if k not in outputs:
            r.err(f"function.{k}", f"expected one function per output ({', '.join(outputs)}), {k} is not an output")
    for o in outputs:
        e = r.expr(ftab, o, "function.")
        for n in boolean.names(e):
            if n not in inputs:
                r.err(f"function.{o}", f"expected names of cell inputs ({', '.join(inputs)}), got {n}")
        function[o] = e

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
            r.err(f"{s.key}.out", f"expected one stage per net, {s.out} is also the output of stage[{outs[s.out]}]")
        outs[s.out] = s.index
    for i, o in enumerate(outputs):
        if o not in outs:
            r.err(f"outputs[{i}]", f"expected a [[stage]] with out = \"{o}\", none drives it")
    for s in stages:
        _stage_nets(r, s, inputs, outs)

    # SIZING
    st = r.table(top, "sizing")
    r.keys(st, SIZING_KEYS, "sizing.")
    sizing = Sizing(
        wn_ref=r.number(st, "wn_ref", "sizing."),
        wp_ref=r.number(st, "wp_ref", "sizing."),
        drive=r.number(st, "drive", "sizing."),
        shrink=r.table(st, "shrink", "sizing.", required=False) or {},
    )
    layout = r.table(top, "layout", required=False) or {}

    return Spec(name=name, about=about, kit=kit, inputs=inputs, outputs=outputs, function=function,
                reference=reference, stages=stages, sizing=sizing, layout=layout, path=path,
                source=f"{path.parent.name}/{path.name}" if path.parent.name else path.name)


def _stage(r: _Reader, i: int, t: dict) -> StageSpec:
    p = f"stage[{i}]."
    r.keys(t, STAGE_KEYS, p)
    out = r.name(r.string(t, "out", p), p + "out")
    half = r.string(t, "half", p)
    if half not in HALVES:
        r.err(p + "half", f'expected "lower" or "upper", got "{half}"')
    s = StageSpec(index=i, out=out, kind="", half=half)
    s.pull_down = r.expr(t, "pull_down", p, required=False)
    s.pull_up = r.expr(t, "pull_up", p, required=False)
    s.float_when = r.expr(t, "float_when", p, required=False)
    s.passgate = _sub(r, t, "pass", PASS_KEYS, p)
    s.latch = _sub(r, t, "latch", LATCH_KEYS, p)
    s.order = r.names(t, "order", p, required=False, empty=True)
    s.drive = r.number(t, "drive", p, required=False)

    # KIND
    have = [k for k in ("pull_down", "pull_up", "float_when", "pass", "latch") if k in t]
    if have == ["pull_down"]:
        s.kind = model.COMPLEMENTARY
    elif have in (["pull_down", "pull_up"], ["pull_down", "pull_up", "float_when"]):
        s.kind = model.TRISTATE
    elif have == ["pass"]:
        s.kind = model.PASS
    elif have == ["latch"]:
        s.kind = model.STORAGE
    elif not have:
        r.err(p + "pull_down", "missing; a stage needs pull_down, pass or latch")
    else:
        r.err(p + have[-1], "expected pull_down alone, pull_down with pull_up (and float_when), "
                            f"pass alone or latch alone, got {', '.join(have)}")
    return s


def _sub(r: _Reader, t: dict, key: str, allowed, p: str) -> dict[str, str] | None:
    v = r.table(t, key, p, required=False)
    if v is None:
        return None
    r.keys(v, allowed, f"{p}{key}.")
    return {k: r.name(r.string(v, k, f"{p}{key}."), f"{p}{key}.{k}") for k in allowed}


def _stage_nets(r: _Reader, s: StageSpec, inputs: list[str], outs: dict[str, int]):
    """Each net a stage reads is a cell input or another stage's output."""
    keys = [("pull_down", s.pull_down), ("pull_up", s.pull_up), ("float_when", s.float_when)]
    for key, e in keys:
        for n in boolean.names(e) if e is not None else []:
            _known(r, f"{s.key}.{key}", n, s.out, inputs, outs)
    for key, sub in (("pass", s.passgate), ("latch", s.latch)):
        for k, n in (sub or {}).items():
            if k != "q":
                _known(r, f"{s.key}.{key}.{k}", n, s.out, inputs, outs)
    mine = s.inputs()
    for i, n in enumerate(s.order):
        if n not in mine:
            r.err(f"{s.key}.order[{i}]", f"expected an input of this stage ({', '.join(mine)}), got {n}")


def _known(r: _Reader, key: str, n: str, own: str, inputs: list[str], outs: dict[str, int]):
    if n == own:
        r.err(key, f"expected a cell input or another stage's output, {n} is this stage's own output")
    if n not in inputs and n not in outs:
        r.err(key, f"expected a cell input or another stage's output, {n} is neither")
