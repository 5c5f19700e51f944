"""Cells, their logic, and the arcs and side states that sensitise them."""

import itertools
import re
from dataclasses import dataclass

# output pin and Liberty function of each cell we characterise
FUNCTIONS = {
    "sg13g2_inv_2": ("Y", "!A"),
    "sg13g2_nand3_1": ("Y", "!(A&B&C)"),
    "sg13g2_a21oi_1": ("Y", "!((A1&A2)|B1)"),
    "sg13g2_xor2_1": ("X", "(A&!B)|(!A&B)"),
    "sg13g2_mux2_1": ("X", "(A0&!S)|(A1&S)"),
    "sg13g2_buf_8": ("X", "A"),
}

CELLS = tuple(FUNCTIONS)
SUPPLIES = ("VDD", "VSS")


class ArcError(ValueError):
    """A cell or function that we cannot build arcs for."""


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    pin: str
    side: tuple  # ((pin, level), ...) of the other inputs
    sense: str

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side) or "1"

    @property
    def name(self):
        return f"{self.cell}/{self.related}->{self.pin}/{self.when}"


def evaluate(function, levels):
    """Value of a Liberty function (! ' & * | + ^ and parentheses) for a dict of 0/1 levels."""
    tokens = re.findall(r"\w+|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise ArcError(f"cannot read function {function!r}")
        position += 1
        return token

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = either()
            take(")")
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise ArcError(f"function {function!r} names {token}, which has no level")
            value = int(bool(levels[token]))
        else:
            raise ArcError(f"function {function!r} holds {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def differ():
        value = factor()
        while peek() == "^":
            take()
            value ^= factor()
        return value

    def both():
        value = differ()
        while peek() in ("&", "*"):
            take()
            value &= differ()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if peek() is not None:
        raise ArcError(f"cannot read function {function!r}")
    return result


def inputs_of(ports, output):
    return [port for port in ports if port != output and port not in SUPPLIES]


def cell_arcs(cell, ports):
    """Every arc of a cell in every side state that makes its output follow the input."""
    if cell not in FUNCTIONS:
        raise ArcError(f"no function is known for {cell}")
    output, function = FUNCTIONS[cell]
    if output not in ports:
        raise ArcError(f"{cell} has no output {output} among its ports {ports}")
    inputs = inputs_of(ports, output)
    arcs = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = evaluate(function, side | {related: 0})
            high = evaluate(function, side | {related: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                arcs.append(Arc(cell, related, output, tuple(side.items()), sense))
    return arcs


def input_states(ports, output):
    """Every input vector of a cell, as (when, levels)."""
    inputs = inputs_of(ports, output)
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        yield "&".join(pin if level else f"!{pin}" for pin, level in state.items()), state
