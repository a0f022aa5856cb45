"""Liberty boolean expressions: parse, evaluate, list their pins.

Liberty writes functions with ``!`` or postfix ``'`` for NOT, ``*``, ``&`` or a space
for AND, ``+`` or ``|`` for OR, ``^`` for XOR, parentheses and the constants 0/1.
The arc derivation evaluates these over every input state; the structural Liberty
check uses ``pins()`` to prove that every pin a function or ``when`` names exists
(OpenSTA segfaults on a bad function instead of reporting it).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product

from ..errors import ArcError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


@dataclass(frozen=True)
class Expr:
    op: str  # 'pin', 'const', 'not', 'and', 'or', 'xor'
    args: tuple = ()
    name: str = ""
    value: int = 0

    def eval(self, state: dict[str, int]) -> int:
        if self.op == "pin":
            try:
                return int(state[self.name])
            except KeyError:
                raise ArcError(f"function names pin '{self.name}' that has no value in state {state}") from None
        if self.op == "const":
            return self.value
        vals = [a.eval(state) for a in self.args]
        if self.op == "not":
            return 1 - vals[0]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        if self.op == "xor":
            return vals[0] ^ vals[1]
        raise ArcError(f"unknown operator {self.op}")

    def pins(self) -> set[str]:
        if self.op == "pin":
            return {self.name}
        out: set[str] = set()
        for a in self.args:
            out |= a.pins()
        return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        pos = 0
        text = text.strip().strip('"')
        while pos < len(text):
            m = _TOKEN.match(text, pos)
            if not m or m.end() == pos:
                break
            name, const, sym = m.groups()
            if name:
                self.tokens.append(("pin", name))
            elif const:
                self.tokens.append(("const", int(const)))
            elif sym and not sym.isspace():
                self.tokens.append(("sym", sym))
            pos = m.end()
        self.i = 0

    def peek(self):
        return self.tokens[self.i] if self.i < len(self.tokens) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self) -> Expr:
        if not self.tokens:
            raise ArcError(f"empty boolean function {self.text!r}")
        e = self.parse_or()
        if self.i != len(self.tokens):
            raise ArcError(f"cannot parse boolean function {self.text!r} near token {self.peek()[1]!r}")
        return e

    def parse_or(self) -> Expr:
        e = self.parse_xor()
        while self.peek() in (("sym", "+"), ("sym", "|")):
            self.take()
            e = Expr("or", (e, self.parse_xor()))
        return e

    def parse_xor(self) -> Expr:
        e = self.parse_and()
        while self.peek() == ("sym", "^"):
            self.take()
            e = Expr("xor", (e, self.parse_and()))
        return e

    def parse_and(self) -> Expr:
        e = self.parse_unary()
        while True:
            kind, val = self.peek()
            if (kind, val) in (("sym", "*"), ("sym", "&")):
                self.take()
                e = Expr("and", (e, self.parse_unary()))
            elif kind in ("pin", "const") or (kind, val) in (("sym", "!"), ("sym", "(")):
                e = Expr("and", (e, self.parse_unary()))  # juxtaposition = AND
            else:
                return e

    def parse_unary(self) -> Expr:
        kind, val = self.take()
        if (kind, val) == ("sym", "!"):
            e = Expr("not", (self.parse_unary(),))
        elif (kind, val) == ("sym", "("):
            e = self.parse_or()
            if self.take() != ("sym", ")"):
                raise ArcError(f"unbalanced parenthesis in {self.text!r}")
        elif kind == "pin":
            e = Expr("pin", name=val)
        elif kind == "const":
            e = Expr("const", value=val)
        else:
            raise ArcError(f"cannot parse boolean function {self.text!r} at {val!r}")
        while self.peek() == ("sym", "'"):
            self.take()
            e = Expr("not", (e,))
        return e


def parse_function(text: str) -> Expr:
    return _Parser(text).parse()


def states(pins: list[str]):
    """Every assignment of 0/1 to ``pins``, in binary order with the first pin most significant."""
    for bits in product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def when_string(state: dict[str, int]) -> str:
    """A Liberty ``when`` for a side-input state, e.g. {'A1': 1, 'A2': 0} -> 'A1&!A2'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def sdf_cond_string(state: dict[str, int]) -> str:
    return " && ".join(f"{p} == 1'b{v}" for p, v in state.items())
