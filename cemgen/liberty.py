"""Liberty library of one corner from cemgen.char's JSON file, and a small Liberty reader."""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import boolean, files
from .boolean import ExprError

NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
ARC_TYPES = ("combinational", "rising_edge", "three_state_enable", "three_state_disable")
CONSTRAINT_TYPES = ("setup_falling", "hold_falling", "setup_rising", "hold_rising")
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
DELAYS = tuple(t for edge in EDGES for t in edge)
DISABLE = "three_state_disable"
POWERS = ("rise_power", "fall_power")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
N_SLEWS, N_LOADS, N_CONSTRAINT = 7, 7, 4
TIMING, CONSTRAINT, POWER, PASSIVE = "TIMING_DELAY_7x7", "CONSTRAINT_4x4", "POWER_7x7", "passive_POWER_7x1"

# keys of the entries whose tables may be absent, so that a misspelt table is refused, not dropped
ARC_KEYS = ("output", "related", "type", "sense", "loads", *DELAYS, *POWERS)
CONSTRAINT_KEYS = ("pin", "related", "type", *CONSTRAINTS)
PASSIVE_KEYS = ("pin", *POWERS)


class LibertyError(ValueError):
    def __init__(self, path, key: str, expected: str):
        self.path = str(path)
        self.key = key
        self.expected = expected
        super().__init__(f"{path}: {key}: {expected}")


def num(v: float) -> str:
    """Six significant digits, so that equal input prints equal text."""
    s = f"{v:.6g}"
    return "0" if s == "-0" else s


# JSON CHECKS


class _Check:
    def __init__(self, path):
        self.path = path

    def err(self, key: str, expected: str):
        raise LibertyError(self.path, key, expected)

    def get(self, d: dict, key: str, p: str, required: bool = True):
        if key not in d:
            if required:
                self.err(p + key, "missing, a required key")
            return None
        return d[key]

    def keys(self, d: dict, allowed, p: str):
        for k in d:
            if k not in allowed:
                self.err(p + k, f"unknown key, expected one of {', '.join(allowed)}")

    def obj(self, d: dict, key: str, p: str, required: bool = True) -> dict | None:
        v = self.get(d, key, p, required)
        if v is not None and not isinstance(v, dict):
            self.err(p + key, f"expected an object, got {v!r}")
        return v

    def items(self, d: dict, key: str, p: str, required: bool = True, empty: bool = True) -> list[dict]:
        v = self.get(d, key, p, required)
        if v is None:
            return []
        if not isinstance(v, list) or (not v and not empty) or not all(isinstance(x, dict) for x in v):
            self.err(p + key, f"expected a {'' if empty else 'non-empty '}list of objects, got {v!r}")
        return v

    def name(self, d: dict, key: str, p: str) -> str:
        v = self.get(d, key, p)
        if not isinstance(v, str) or not NAME_RE.match(v):
            self.err(p + key, f"expected a name (letters, digits, _), got {v!r}")
        return v

    def pick(self, d: dict, key: str, p: str, allowed) -> str:
        v = self.get(d, key, p)
        if v not in allowed:
            self.err(p + key, f"expected one of {', '.join(allowed)}, got {v!r}")
        return v

    def number(self, v, key: str, least: float | None = None, above: float | None = None) -> float:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            self.err(key, f"expected a finite number, got {v!r}")
        if least is not None and v < least:
            self.err(key, f"expected a number of {num(least)} or more, got {num(v)}")
        if above is not None and not v > above:
            self.err(key, f"expected a number above {num(above)}, got {num(v)}")
        return float(v)

    def field(self, d: dict, key: str, p: str, required: bool = True, **limits) -> float | None:
        v = self.get(d, key, p, required)
        return None if v is None else self.number(v, p + key, **limits)

    def row(self, v, key: str, n: int, least: float | None = None) -> list[float]:
        if not isinstance(v, list) or len(v) != n:
            got = f"{len(v)} numbers" if isinstance(v, list) else repr(v)
            self.err(key, f"expected a list of {n} numbers, got {got}")
        return [self.number(x, f"{key}[{i}]", least=least) for i, x in enumerate(v)]

    def index(self, d: dict, key: str, p: str, n: int) -> list[float]:
        """A table index: n positive numbers, each above the one before."""
        v = self.row(self.get(d, key, p), p + key, n)
        for i, x in enumerate(v):
            if not x > 0:
                self.err(f"{p}{key}[{i}]", f"expected a positive index value, got {num(x)}")
            if i and not x > v[i - 1]:
                self.err(f"{p}{key}[{i}]", f"expected an increasing index, {num(x)} follows {num(v[i - 1])}")
        return v

    def table(self, d: dict, key: str, p: str, rows: int, cols: int, least: float | None = None):
        v = self.get(d, key, p, required=False)
        if v is None:
            return None
        if not isinstance(v, list) or len(v) != rows:
            got = f"{len(v)} rows" if isinstance(v, list) else repr(v)
            self.err(p + key, f"expected a {rows}x{cols} table ({rows} rows of {cols} numbers), got {got}")
        return [self.row(r, f"{p}{key}[{i}]", cols, least) for i, r in enumerate(v)]

    def expr(self, d: dict, key: str, p: str, known: list[str], required: bool = True):
        v = self.get(d, key, p, required)
        if v is None:
            return None
        if not isinstance(v, str):
            self.err(p + key, f"expected an expression string, got {v!r}")
        try:
            e = boolean.parse(v)
        except ExprError as x:
            self.err(p + key, f"expected an expression of names with ! & | and parentheses; {x}")
        for n in boolean.names(e):
            if n not in known:
                self.err(p + key, f"expected names of {', '.join(known)}, got {n}")
        return e


def load(path) -> dict:
    """The characterisation JSON file, checked."""
    path = Path(path)
    c = _Check(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        why = e.strerror if isinstance(e, OSError) else e
        c.err("file", f"expected a readable characterisation file, {e.__class__.__name__}: {why}")
    try:
        top = json.loads(text)
    except json.JSONDecodeError as e:
        c.err("json", f"expected valid JSON, {e}")
    if not isinstance(top, dict):
        c.err("json", f"expected an object at the top, got {type(top).__name__}")

    # LIBRARY
    c.name(top, "library", "")
    corner = c.obj(top, "corner", "")
    c.name(corner, "name", "corner.")
    process = c.get(corner, "process", "corner.")
    if not isinstance(process, str) or not process:
        c.err("corner.process", f"expected a process name such as tt, got {process!r}")
    c.field(corner, "vdd", "corner.", above=0)
    c.field(corner, "temp", "corner.")
    c.index(top, "slews", "", N_SLEWS)
    c.index(top, "loads", "", N_LOADS)
    c.index(top, "constraint_slews", "", N_CONSTRAINT)

    seen: dict[str, int] = {}
    for i, cell in enumerate(c.items(top, "cells", "", empty=False)):
        name = _cell(c, cell, f"cells[{i}].")
        if name in seen:
            c.err(f"cells[{i}].name", f"expected each cell once, {name} is also cells[{seen[name]}]")
        seen[name] = i
    return top


def _cell(c: _Check, cell: dict, p: str) -> str:
    name = c.name(cell, "name", p)
    c.field(cell, "area", p, above=0)
    c.field(cell, "drive", p, above=0)

    # PINS
    inputs = c.obj(cell, "inputs", p)
    outputs = c.obj(cell, "outputs", p)
    for what, pins in (("inputs", inputs), ("outputs", outputs)):
        if not pins:
            c.err(p + what, "expected one or more pins")
        for pin, v in pins.items():
            if not NAME_RE.match(pin):
                c.err(f"{p}{what}.{pin}", "expected a pin name (letters, digits, _)")
            if not isinstance(v, dict):
                c.err(f"{p}{what}.{pin}", f"expected an object, got {v!r}")
    for pin, v in inputs.items():
        q = f"{p}inputs.{pin}."
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            c.field(v, k, q, least=0)
        if not isinstance(v.get("clock", False), bool):
            c.err(q + "clock", f"expected true or false, got {v['clock']!r}")
    latches = c.items(cell, "latches", p, required=False)
    stored: list[str] = []
    for k, x in enumerate(latches):
        q = f"{p}latches[{k}]."
        for key in ("q", "qn"):
            stored.append(c.name(x, key, q))
            if stored[-1] in inputs or stored[-1] in outputs or stored[-1] in stored[:-1]:
                c.err(q + key, f"expected a name that no pin or other latch uses, got {stored[-1]}")
        for key in ("data", "enable"):
            if c.name(x, key, q) not in inputs:
                c.err(q + key, f"expected an input ({', '.join(inputs)}), got {x[key]}")
    for pin, v in outputs.items():
        q = f"{p}outputs.{pin}."
        if pin in inputs:
            c.err(f"{p}outputs.{pin}", f"expected a name that is not an input, {pin} is one")
        c.expr(v, "function", q, [*inputs, *stored])
        three = c.expr(v, "three_state", q, list(inputs), required=False)
        c.field(v, "capacitance", q, required=three is not None, least=0)
        c.field(v, "max_capacitance", q, required=False, above=0)

    # LEAKAGE
    for k, x in enumerate(c.items(cell, "leakage", p, empty=False)):
        c.expr(x, "when", f"{p}leakage[{k}].", [*inputs, *outputs, *stored])
        c.field(x, "value", f"{p}leakage[{k}].", least=0)

    # ARCS: delays and slews are never negative; power may be
    arcs: dict[tuple[str, str, str], int] = {}
    for k, a in enumerate(c.items(cell, "arcs", p, empty=False)):
        q = f"{p}arcs[{k}]."
        c.keys(a, ARC_KEYS, q)
        out = c.name(a, "output", q)
        if out not in outputs:
            c.err(q + "output", f"expected an output ({', '.join(outputs)}), got {out}")
        rel = c.name(a, "related", q)
        if rel not in inputs:
            c.err(q + "related", f"expected an input ({', '.join(inputs)}), got {rel}")
        kind = c.pick(a, "type", q, ARC_TYPES)
        c.pick(a, "sense", q, SENSES)
        if (out, rel, kind) in arcs:
            c.err(q + "type", f"expected one {kind} arc from {rel} to {out}, arcs[{arcs[out, rel, kind]}] is one too")
        arcs[out, rel, kind] = k
        c.index(a, "loads", q, N_LOADS)
        if all(v is None for v in [c.table(a, t, q, N_SLEWS, N_LOADS, least=0) for t in DELAYS]):
            c.err(q + DELAYS[0], f"missing; an arc needs one or more of {', '.join(DELAYS)}")
        # OpenSTA 3.1 warns about a delay without its transition (1210) and the other way round (1211)
        for delay, slew in EDGES:
            if slew in a and delay not in a:
                c.err(q + delay, f"missing; an arc that gives {slew} needs {delay} too")
            if delay in a and slew not in a and kind != DISABLE:
                c.err(q + slew, f"missing; a {kind} arc that gives {delay} needs {slew} too")
        for t in POWERS:
            c.table(a, t, q, N_SLEWS, N_LOADS)

    # MAX CAPACITANCE: every table of the pin reaches it
    for pin, v in outputs.items():
        last = [a["loads"][-1] for a in cell["arcs"] if a["output"] == pin]
        if "max_capacitance" in v and not last:
            c.err(f"{p}outputs.{pin}.max_capacitance", "expected no max_capacitance on an output without arcs")
        if "max_capacitance" in v and last and v["max_capacitance"] > min(last) * (1 + 1e-9):
            c.err(f"{p}outputs.{pin}.max_capacitance",
                  f"expected at most {num(min(last))} pF, the last load of its tables, got {num(v['max_capacitance'])}")

    # CONSTRAINTS: setup and hold may be negative
    for k, x in enumerate(c.items(cell, "constraints", p, required=False)):
        q = f"{p}constraints[{k}]."
        c.keys(x, CONSTRAINT_KEYS, q)
        for key in ("pin", "related"):
            if c.name(x, key, q) not in inputs:
                c.err(q + key, f"expected an input ({', '.join(inputs)}), got {x[key]}")
        c.pick(x, "type", q, CONSTRAINT_TYPES)
        if all(v is None for v in [c.table(x, t, q, N_CONSTRAINT, N_CONSTRAINT) for t in CONSTRAINTS]):
            c.err(q + CONSTRAINTS[0], f"missing; a constraint needs one or both of {', '.join(CONSTRAINTS)}")

    # PASSIVE POWER
    for k, x in enumerate(c.items(cell, "passive_power", p, required=False)):
        q = f"{p}passive_power[{k}]."
        c.keys(x, PASSIVE_KEYS, q)
        if c.name(x, "pin", q) not in inputs:
            c.err(q + "pin", f"expected an input ({', '.join(inputs)}), got {x['pin']}")
        if not any(t in x for t in POWERS):
            c.err(q + POWERS[0], f"missing; passive power needs one or both of {', '.join(POWERS)}")
        for t in POWERS:
            if t in x:
                c.row(x[t], q + t, N_SLEWS)
    return name


# WRITER


def _expr(text: str) -> str:
    return boolean.fmt(boolean.parse(text), "!", "&", "|")


def _index(key: str, v: list[float]) -> str:
    return f'{key} ("{", ".join(num(x) for x in v)}");'


def _table(kind: str, template: str, ind: str, index_1, index_2, values) -> list[str]:
    lines = [f"{ind}{kind} ({template}) {{", f"{ind}  {_index('index_1', index_1)}"]
    if index_2 is not None:
        lines.append(f"{ind}  {_index('index_2', index_2)}")
    rows = [f'{ind}    "{", ".join(num(x) for x in r)}"' for r in values]
    lines += [f"{ind}  values ( \\", *(r + ", \\" for r in rows[:-1]), rows[-1] + " \\", f"{ind}  );", f"{ind}}}"]
    return lines


def _templates(top: dict) -> list[str]:
    slews, loads, cs = (top[k] for k in ("slews", "loads", "constraint_slews"))
    out = []
    for group, name, variables, indices in (
            ("lu_table_template", TIMING, ("input_net_transition", "total_output_net_capacitance"), (slews, loads)),
            ("lu_table_template", CONSTRAINT, ("constrained_pin_transition", "related_pin_transition"), (cs, cs)),
            ("power_lut_template", POWER, ("input_transition_time", "total_output_net_capacitance"), (slews, loads)),
            ("power_lut_template", PASSIVE, ("input_transition_time",), (slews,))):
        out.append(f"  {group} ({name}) {{")
        out += [f"    variable_{i} : {v};" for i, v in enumerate(variables, 1)]
        out += [f"    {_index(f'index_{i}', v)}" for i, v in enumerate(indices, 1)]
        out.append("  }")
    return out


def liberty(top: dict, source: str) -> str:
    """Liberty text of a checked JSON file; source is the file's name for the first line."""
    corner = top["corner"]
    lines = [f"/* generated by cemgen.liberty from {source} */",
             f"library ({top['library']}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             f"  default_max_transition : {num(top['slews'][-1])};",    # last slew index, as the kit's
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  nom_process : 1;",
             f"  nom_temperature : {num(corner['temp'])};",
             f"  nom_voltage : {num(corner['vdd'])};",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             f"  operating_conditions ({corner['name']}) {{",
             "    process : 1;",
             f"    temperature : {num(corner['temp'])};",
             f"    voltage : {num(corner['vdd'])};",
             "  }",
             f"  default_operating_conditions : {corner['name']};",
             *_templates(top)]
    for cell in top["cells"]:
        lines += _cell_lines(top, cell)
    lines += ["}", ""]
    return "\n".join(lines)


def _cell_lines(top: dict, cell: dict) -> list[str]:
    leak = [x["value"] for x in cell["leakage"]]
    # the kit's cell_leakage_power is the mean over its leakage states
    lines = [f"  cell ({cell['name']}) {{", f"    area : {num(cell['area'])};",
             f"    cell_leakage_power : {num(sum(leak) / len(leak))};"]
    for x in cell["leakage"]:
        lines += ["    leakage_power () {", f"      value : {num(x['value'])};",
                  f'      when : "{_expr(x["when"])}";', "    }"]
    enables = {x["enable"] for x in cell.get("latches", [])}
    slews, cs = top["slews"], top["constraint_slews"]
    ind = "        "

    # INPUT PINS
    for pin, v in cell["inputs"].items():
        lines.append(f"    pin ({pin}) {{")
        if v.get("clock", False) or pin in enables:
            lines.append("      clock : true;")
        lines += ['      direction : "input";', f"      max_transition : {num(top['slews'][-1])};",
                  *(f"      {k} : {num(v[k])};" for k in ("capacitance", "rise_capacitance", "fall_capacitance"))]
        for x in cell.get("constraints", []):
            if x["pin"] != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{x["related"]}";',
                      f"        timing_type : {x['type']};"]
            for t in CONSTRAINTS:
                if t in x:
                    lines += _table(t, CONSTRAINT, ind, cs, cs, x[t])
            lines.append("      }")
        for x in cell.get("passive_power", []):
            if x["pin"] != pin:
                continue
            lines.append("      internal_power () {")
            for t in POWERS:
                if t in x:
                    lines += _table(t, PASSIVE, ind, slews, None, [x[t]])
            lines.append("      }")
        lines.append("    }")

    # OUTPUT PINS
    for pin, v in cell["outputs"].items():
        arcs = [a for a in cell["arcs"] if a["output"] == pin]
        lines += [f"    pin ({pin}) {{", '      direction : "output";',
                  f'      function : "{_expr(v["function"])}";']
        if "three_state" in v:
            lines.append(f'      three_state : "{_expr(v["three_state"])}";')
        if "capacitance" in v:
            lines.append(f"      capacitance : {num(v['capacitance'])};")
        if arcs:
            # at most the least last load, so that every table of the pin reaches it
            lines.append(f"      max_capacitance : {num(v.get('max_capacitance', min(a['loads'][-1] for a in arcs)))};")
        for a in arcs:
            lines += ["      timing () {", f'        related_pin : "{a["related"]}";',
                      f"        timing_sense : {a['sense']};", f"        timing_type : {a['type']};"]
            for delay, slew in EDGES:
                for t in (delay, slew):
                    if t in a:
                        lines += _table(t, TIMING, ind, slews, a["loads"], a[t])
                if delay in a and slew not in a:
                    # Only a disable arc gets here. It ends in high impedance, which has no slew, and OpenSTA
                    # 3.1 warns about a delay without its transition, so the transition is a scalar 0.
                    lines += [f"{ind}{slew} (scalar) {{", f'{ind}  values ("0");', f"{ind}}}"]
            lines.append("      }")
        # one group per related pin, from its first arc with power
        done = set()
        for a in arcs:
            if a["related"] in done or not any(t in a for t in POWERS):
                continue
            done.add(a["related"])
            lines += ["      internal_power () {", f'        related_pin : "{a["related"]}";']
            for t in POWERS:
                if t in a:
                    lines += _table(t, POWER, ind, slews, a["loads"], a[t])
            lines.append("      }")
        lines.append("    }")

    # LATCHES
    for x in cell.get("latches", []):
        lines += [f"    latch ({x['q']},{x['qn']}) {{", f'      enable : "{x["enable"]}";',
                  f'      data_in : "{x["data"]}";', "    }"]
    lines.append("  }")
    return lines


# READER


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]               # empty for a one-index table
    values: list[list[float]]


@dataclass
class Arc:
    output: str
    related: str
    type: str
    sense: str
    tables: dict[str, Table] = field(default_factory=dict)     # of DELAYS


@dataclass
class Constraint:
    pin: str
    related: str
    type: str
    tables: dict[str, Table] = field(default_factory=dict)     # of CONSTRAINTS


@dataclass
class Power:
    pin: str
    related: str                       # "" for passive power
    tables: dict[str, Table] = field(default_factory=dict)     # of POWERS


@dataclass
class Pin:
    name: str
    direction: str
    attrs: dict[str, str] = field(default_factory=dict)         # simple attributes as written


@dataclass
class Cell:
    name: str
    area: float
    leakage: float
    pins: dict[str, Pin] = field(default_factory=dict)
    arcs: list[Arc] = field(default_factory=list)
    constraints: list[Constraint] = field(default_factory=list)
    power: list[Power] = field(default_factory=list)
    latches: list[tuple[str, str, str, str]] = field(default_factory=list)   # q, qn, data_in, enable


@dataclass
class _Group:
    kind: str
    args: list[str]
    line: int
    attrs: dict[str, tuple[str, int]] = field(default_factory=dict)         # name -> value, line
    complex: dict[str, tuple[list[str], int]] = field(default_factory=dict)  # name -> args, line
    groups: list["_Group"] = field(default_factory=list)

    def label(self) -> str:
        return f"{self.kind} ({', '.join(self.args)})"


PUNCT = frozenset("{}();:,")
_TOKEN = re.compile(r"""(?P<comment>/\*.*?\*/)|(?P<string>"(?:[^"\\\n]|\\.)*")|(?P<open>/\*|")
    |(?P<more>\\[ \t]*\r?\n)|(?P<punct>[{}();:,])|(?P<word>[^\s{}();:,"\\]+)|(?P<space>\s+)|(?P<other>.)""",
                    re.S | re.X)


def _tokens(path, text: str) -> list[tuple[str, int]]:
    """Names, values, strings (quotes kept) and punctuation, each with its line."""
    out, line = [], 1
    for m in _TOKEN.finditer(text):
        t, kind = m.group(), m.lastgroup
        if kind == "open":
            what = "string" if t == '"' else "comment"
            raise LibertyError(path, f"line {line}", f"expected a closed {what}")
        if kind == "other":
            raise LibertyError(path, f"line {line}", f"expected a name, value or punctuation, found {t!r}")
        if kind in ("string", "punct", "word"):
            out.append((t, line))
        line += t.count("\n")
    return out


class _Parser:
    def __init__(self, path, text: str):
        self.path = path
        self.toks = _tokens(path, text)
        self.i = 0

    def fail(self, expected: str):
        t, line = self.toks[self.i] if self.i < len(self.toks) else ("the end", self.toks[-1][1] if self.toks else 1)
        raise LibertyError(self.path, f"line {line}", f"expected {expected}, found {t!r}")

    def take(self) -> tuple[str, int]:
        if self.i >= len(self.toks):
            self.fail("more text")
        self.i += 1
        return self.toks[self.i - 1]

    def peek(self) -> str:
        return self.toks[self.i][0] if self.i < len(self.toks) else ""

    def word(self) -> str:
        t, _ = self.take()
        if t in PUNCT:
            self.i -= 1
            self.fail("a name or value")
        return t[1:-1] if t.startswith('"') else t

    def args(self) -> list[str]:
        out = []
        while self.peek() != ")":
            out.append(self.word())
            if self.peek() == ",":
                self.i += 1
            elif self.peek() != ")":
                self.fail("',' or ')'")
        self.i += 1
        return out

    def stray(self, braces: str):
        if self.peek() and self.peek() in braces:
            t, line = self.toks[self.i]
            what = "opens" if t == "{" else "closes"
            raise LibertyError(self.path, f"line {line}", f"unbalanced brace, '{t}' {what} no group")

    def body(self, g: _Group):
        """Statements up to the group's closing brace."""
        while True:
            if self.i >= len(self.toks):
                raise LibertyError(self.path, f"line {g.line}",
                                   f"unbalanced brace, {g.label()} opened here is never closed")
            if self.peek() == "}":
                self.i += 1
                return
            self.stray("{")
            name = self.word()
            _, line = self.toks[self.i - 1]
            if self.peek() == ":":
                self.i += 1
                value = self.word()
                if self.peek() == ";":
                    self.i += 1
                g.attrs.setdefault(name, (value, line))
            elif self.peek() == "(":
                self.i += 1
                args = self.args()
                if self.peek() == "{":
                    self.i += 1
                    sub = _Group(name, args, line)
                    self.body(sub)
                    g.groups.append(sub)
                elif self.peek() == ";":
                    self.i += 1
                    g.complex.setdefault(name, (args, line))
                else:
                    self.fail("'{' or ';'")
            else:
                self.fail("':' or '('")

    def top(self) -> _Group:
        root = _Group("file", [], 1)
        while self.i < len(self.toks):
            self.stray("{}")
            name = self.word()
            _, line = self.toks[self.i - 1]
            if self.peek() != "(":
                self.fail("'('")
            self.i += 1
            g = _Group(name, self.args(), line)
            if self.peek() != "{":
                self.fail("'{'")
            self.i += 1
            self.body(g)
            root.groups.append(g)
        return root


def _float(path, text: str, line: int, what: str) -> float:
    try:
        v = float(text)
    except ValueError:
        v = math.nan
    if not math.isfinite(v):
        raise LibertyError(path, f"line {line}", f"expected a number for {what}, got {text!r}")
    return v


def _numbers(path, args: list[str], line: int, what: str) -> list[float]:
    return [_float(path, x, line, what) for a in args for x in re.split(r"[\s,]+", a.strip()) if x]


def _read_table(path, g: _Group, templates: dict[str, tuple[list[float], list[float]]], what: str) -> Table:
    i1, i2 = templates.get(g.args[0] if g.args else "", ([], []))
    if "index_1" in g.complex:
        i1 = _numbers(path, *g.complex["index_1"], f"{what} index_1")
    if "index_2" in g.complex:
        i2 = _numbers(path, *g.complex["index_2"], f"{what} index_2")
    if "values" not in g.complex:
        raise LibertyError(path, f"line {g.line}", f"expected values in {what}")
    args, line = g.complex["values"]
    rows = [_numbers(path, [a], line, f"{what} values") for a in args]
    shape = (len(i1), len(i2)) if i2 else (1, len(i1)) if i1 else None
    if shape and (len(rows) != shape[0] or any(len(r) != shape[1] for r in rows)):
        raise LibertyError(path, f"line {line}", f"expected {shape[0]} rows of {shape[1]} numbers in {what}, "
                                                 f"got rows of {', '.join(str(len(r)) for r in rows)}")
    return Table(i1, i2, rows)


def read(path) -> dict[str, Cell]:
    """Cells of a Liberty file with their arcs, constraints and power tables."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        why = e.strerror if isinstance(e, OSError) else e
        raise LibertyError(path, "file", f"expected a readable Liberty file, {e.__class__.__name__}: {why}")
    root = _Parser(path, text).top()
    libs = [g for g in root.groups if g.kind == "library"]
    if len(libs) != 1:
        raise LibertyError(path, "library", f"expected one library group, got {len(libs)}")
    lib = libs[0]
    templates: dict[str, tuple[list[float], list[float]]] = {}
    for g in lib.groups:
        if g.kind.endswith("_template") and g.args:
            i1 = _numbers(path, *g.complex["index_1"], f"{g.label()} index_1") if "index_1" in g.complex else []
            i2 = _numbers(path, *g.complex["index_2"], f"{g.label()} index_2") if "index_2" in g.complex else []
            templates[g.args[0]] = (i1, i2)
    cells: dict[str, Cell] = {}
    for g in lib.groups:
        if g.kind == "cell" and g.args:
            cells[g.args[0]] = _read_cell(path, g, templates)
    return cells


def _read_cell(path, g: _Group, templates) -> Cell:
    name = g.args[0]

    def value(grp: _Group, key: str) -> float:
        v, line = grp.attrs.get(key, ("0", grp.line))
        return _float(path, v, line, f"cell {name} {key}")

    cell = Cell(name, value(g, "area"), value(g, "cell_leakage_power"))
    for pg in g.groups:
        if pg.kind == "latch" and len(pg.args) == 2:
            cell.latches.append((*pg.args, pg.attrs.get("data_in", ("", 0))[0], pg.attrs.get("enable", ("", 0))[0]))
        if pg.kind != "pin" or not pg.args:
            continue
        pin = pg.args[0]
        attrs = {k: v for k, (v, _) in pg.attrs.items()}
        for k in ("capacitance", "max_capacitance", "max_transition"):
            if k in attrs:
                value(pg, k)
        cell.pins[pin] = Pin(pin, attrs.get("direction", ""), attrs)
        for tg in pg.groups:
            if tg.kind not in ("timing", "internal_power"):
                continue
            what = f"cell {name} pin {pin} {tg.kind}"
            tables = {s.kind: _read_table(path, s, templates, f"{what} {s.kind}") for s in tg.groups}
            related = tg.attrs.get("related_pin", ("", 0))[0].split()
            if tg.kind == "internal_power":
                cell.power += [Power(pin, r, tables) for r in related or [""]]
            elif tg.kind == "timing" and any(t in tables for t in CONSTRAINTS):
                kind = tg.attrs.get("timing_type", ("", 0))[0]
                cell.constraints += [Constraint(pin, r, kind, tables) for r in related]
            elif tg.kind == "timing":
                kind = tg.attrs.get("timing_type", ("combinational", 0))[0]
                sense = tg.attrs.get("timing_sense", ("", 0))[0]
                cell.arcs += [Arc(pin, r, kind, sense, tables) for r in related]
    return cell


# COMMAND


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.liberty", description=__doc__)
    ap.add_argument("json", help="characterisation file of one corner, from cemgen.char")
    ap.add_argument("-o", "--output", required=True, help="Liberty file to write")
    a = ap.parse_args(argv)
    try:
        files.write(a.output, liberty(load(a.json), Path(a.json).name))
    except ValueError as e:          # LibertyError and refused paths
        print(f"cemgen.liberty: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
