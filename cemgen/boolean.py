"""Boolean expressions over names with !, & and |."""
from __future__ import annotations

from dataclasses import dataclass

# AST


@dataclass(frozen=True)
class Name:
    name: str


@dataclass(frozen=True)
class Not:
    arg: "Expr"


@dataclass(frozen=True)
class And:
    args: tuple["Expr", ...]


@dataclass(frozen=True)
class Or:
    args: tuple["Expr", ...]


Expr = Name | Not | And | Or


class ExprError(ValueError):
    """Garbled expression text; pos counts characters from 1."""

    def __init__(self, text: str, pos: int, expected: str, found: str):
        self.text = text
        self.pos = pos
        self.expected = expected
        super().__init__(f'"{text}": expected {expected} at position {pos}, found {found}')


# PARSER


def _tokens(text: str) -> list[tuple[str, str, int]]:
    out = []
    i = 0
    while i < len(text):
        c = text[i]
        if c.isspace():
            i += 1
        elif c in "!&|()":
            out.append((c, c, i))
            i += 1
        elif c.isalpha() or c == "_":
            j = i + 1
            while j < len(text) and (text[j].isalnum() or text[j] == "_"):
                j += 1
            out.append(("name", text[i:j], i))
            i = j
        else:
            raise ExprError(text, i + 1, "a name, '!', '&', '|', '(' or ')'", f"'{c}'")
    out.append(("end", "", len(text)))
    return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self) -> str:
        return self.toks[self.i][0]

    def fail(self, expected: str):
        kind, val, pos = self.toks[self.i]
        found = "the end" if kind == "end" else f"'{val}'"
        raise ExprError(self.text, pos + 1, expected, found)

    def any(self) -> Expr:
        args = [self.all()]
        while self.peek() == "|":
            self.i += 1
            args.append(self.all())
        return _join(Or, args)

    def all(self) -> Expr:
        args = [self.unary()]
        while self.peek() == "&":
            self.i += 1
            args.append(self.unary())
        return _join(And, args)

    def unary(self) -> Expr:
        kind, val, _ = self.toks[self.i]
        if kind == "!":
            self.i += 1
            return Not(self.unary())
        if kind == "name":
            self.i += 1
            return Name(val)
        if kind == "(":
            self.i += 1
            e = self.any()
            if self.peek() != ")":
                self.fail("'&', '|' or ')'")
            self.i += 1
            return e
        self.fail("a name, '!' or '('")


def _join(cls, args: list[Expr]) -> Expr:
    if len(args) == 1:
        return args[0]
    flat: list[Expr] = []
    for a in args:
        flat.extend(a.args if isinstance(a, cls) else [a])
    return cls(tuple(flat))


def parse(text: str) -> Expr:
    p = _Parser(text)
    e = p.any()
    if p.peek() != "end":
        p.fail("'&', '|' or the end")
    return e


# PRINT


def fmt(e: Expr, neg: str = "!", conj: str = "&", disj: str = " | ", wrap_not: bool = False) -> str:
    """Canonical text, with the least parentheses; wrap_not puts a negated negation in parentheses."""
    if isinstance(e, Name):
        return e.name
    if isinstance(e, Not):
        inner = fmt(e.arg, neg, conj, disj, wrap_not)
        if isinstance(e.arg, (And, Or)) or (wrap_not and isinstance(e.arg, Not)):
            inner = f"({inner})"
        return neg + inner
    if isinstance(e, And):
        parts = []
        for a in e.args:
            s = fmt(a, neg, conj, disj, wrap_not)
            parts.append(f"({s})" if isinstance(a, Or) else s)
        return conj.join(parts)
    return disj.join(fmt(a, neg, conj, disj, wrap_not) for a in e.args)


def verilog(e: Expr) -> str:
    # ~~A is not a Verilog primary, so Icarus refuses it; ~(~A) compiles.
    return fmt(e, "~", " & ", " | ", wrap_not=True)


# EVALUATE


def evaluate(e: Expr, values: dict[str, int]) -> int:
    if isinstance(e, Name):
        return 1 if values[e.name] else 0
    if isinstance(e, Not):
        return 1 - evaluate(e.arg, values)
    if isinstance(e, And):
        return int(all(evaluate(a, values) for a in e.args))
    return int(any(evaluate(a, values) for a in e.args))


def names(e: Expr) -> list[str]:
    """Names in first-seen order."""
    out: dict[str, None] = {}

    def walk(x: Expr):
        if isinstance(x, Name):
            out.setdefault(x.name, None)
        elif isinstance(x, Not):
            walk(x.arg)
        else:
            for a in x.args:
                walk(a)

    walk(e)
    return list(out)


def has_not(e: Expr) -> bool:
    if isinstance(e, Name):
        return False
    if isinstance(e, Not):
        return True
    return any(has_not(a) for a in e.args)
