#!/usr/bin/env python3
# ============================================================================
# lvs_values.py  -  Resistor values in xschem's LVS netlists
# ============================================================================
"""Usage: lvs_values.py NETLIST [--output NETLIST]

xschem 3.4.7 evaluates expr(...) in a netlist but not expr_eng(...), so the
kit's rhigh and rppd reach an LVS netlist with their value as an unevaluated
expression, often split over continuation lines. Each expr_eng(...) is
replaced by its value in ohms, and its element is written on one line. The
file is rewritten in place unless --output is given. The exit status is 2 on
a file that can't be read or an expression that isn't plain arithmetic.
"""

import argparse
import ast
import operator
import sys
from pathlib import Path

MARK = "expr_eng("

OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


class ExpressionError(Exception):
    """An expression that can't be evaluated."""


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def evaluate(text):
    """Return the value of numbers joined by + - * / and parentheses."""
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError as error:
        raise ExpressionError(f"not arithmetic: {text.strip()}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ExpressionError(f"not arithmetic: {text.strip()}")

    try:
        return walk(tree)
    except ZeroDivisionError as error:
        raise ExpressionError(f"division by zero: {text.strip()}") from error


def closing(text, start):
    """Return the index of the parenthesis that closes the one at start, or None."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    return None


def replace_all(text):
    """Replace every expr_eng(...) of one element's text by its value."""
    while MARK in text:
        start = text.index(MARK)
        end = closing(text, start + len(MARK) - 1)
        if end is None:
            raise ExpressionError(f"unbalanced: {text[start:].strip()}")
        value = evaluate(text[start + len(MARK):end])
        text = f"{text[:start]}{value:.6g}{text[end + 1:]}"
    return text


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# An element with expr_eng takes its continuation lines in until the
# expression closes. The rest of the file is left as it is.

def mend(lines):
    result = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if MARK not in line:
            result.append(line)
            continue
        while (closing(line, line.index(MARK) + len(MARK) - 1) is None
               and index < len(lines) and lines[index].startswith("+")):
            line = f"{line} {lines[index][1:].lstrip()}"
            index += 1
        result.append(replace_all(line))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)

    source = Path(arguments.netlist)
    try:
        lines = source.read_text().splitlines()
        mended = mend(lines)
    except OSError as error:
        print(f"lvs_values: {error}", file=sys.stderr)
        return 2
    except ExpressionError as error:
        print(f"lvs_values: {source}: {error}", file=sys.stderr)
        return 2
    Path(arguments.output or source).write_text("\n".join(mended) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
