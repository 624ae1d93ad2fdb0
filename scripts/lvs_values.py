#!/usr/bin/env python3
# ============================================================================
# lvs_values.py  -  Resistor values in xschem's LVS netlists
# ============================================================================
"""Usage: lvs_values.py NETLIST [NETLIST ...]

The kit's rhigh and rppd symbols give their LVS value as expr_eng(...),
which this xschem leaves as text. Each such expression is replaced by its
value in ohms, and the file is rewritten in place. Continuation lines are
joined first, because xschem breaks lines inside the expression. The exit
status is 2 on an expression that is not plain arithmetic.
"""

import ast
import operator
import sys
from pathlib import Path

MARKER = "expr_eng("

OPERATORS = {
    ast.Add:  operator.add,
    ast.Sub:  operator.sub,
    ast.Mult: operator.mul,
    ast.Div:  operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


class ExpressionError(Exception):
    """An expression that is not numbers and the four operations."""


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def evaluate(text):
    """Value of an arithmetic expression of numbers and + - * /."""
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


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def join_lines(text):
    """Netlist text with every '+' continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def substitute(line):
    """Line with each expr_eng(...) replaced by its value."""
    while MARKER in line:
        start = line.index(MARKER)
        depth = 0
        for end in range(start + len(MARKER) - 1, len(line)):
            if line[end] == "(":
                depth += 1
            elif line[end] == ")":
                depth -= 1
                if depth == 0:
                    break
        else:
            raise ExpressionError(f"unbalanced parentheses: {line}")
        value = evaluate(line[start + len(MARKER):end])
        line = f"{line[:start]}{value:.6g}{line[end + 1:]}"
    return line


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    for name in argv:
        path = Path(name)
        try:
            text = path.read_text()
            if MARKER not in text:
                continue
            lines = [substitute(line) for line in join_lines(text)]
        except (OSError, ExpressionError) as error:
            print(f"lvs_values: {name}: {error}", file=sys.stderr)
            return 2
        path.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
