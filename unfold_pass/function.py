# Cell function and Verilog model

import dataclasses
import re

from .errors import UnfoldError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
NOT = ("!", "~")


class FunctionError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Node:
    """An expression: a pin, a constant, or an operator over its operands."""

    kind: str
    value: str = ""
    operands: tuple = ()

    def evaluate(self, inputs):
        if self.kind == "pin":
            return inputs[self.value]
        if self.kind == "constant":
            return int(self.value)
        values = [operand.evaluate(inputs) for operand in self.operands]
        if self.kind == "not":
            return 1 - values[0]
        if self.kind == "and":
            return values[0] & values[1]
        if self.kind == "or":
            return values[0] | values[1]
        if self.kind == "xor":
            return values[0] ^ values[1]
        return values[1] if values[0] else values[2]

    def pins(self):
        if self.kind == "pin":
            return {self.value}
        return set().union(*(operand.pins() for operand in self.operands))

    def verilog(self):
        if self.kind == "pin":
            return self.value
        if self.kind == "constant":
            return f"1'b{self.value}"
        parts = [operand.verilog() for operand in self.operands]
        if self.kind == "not":
            return f"~{parts[0]}"
        if self.kind == "select":
            return f"({parts[0]} ? {parts[1]} : {parts[2]})"
        operator = {"and": "&", "or": "|", "xor": "^"}[self.kind]
        return f"({parts[0]} {operator} {parts[1]})"


class Parser:
    """Expressions of pins with ! or ~, &, ^, | and ? :, binding in that order as in Verilog."""

    def __init__(self, text, where):
        self.where = where
        self.tokens = []
        for match in TOKEN.finditer(text.rstrip()):
            name, constant, symbol = match.groups()
            self.tokens.append(("pin", name) if name else ("constant", constant) if constant else ("symbol", symbol))
        self.position = 0

    def fail(self, message):
        raise FunctionError(f"{self.where}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "")

    def take(self, symbol=None):
        token = self.peek()
        if symbol is not None and token != ("symbol", symbol):
            found = "the end" if token[0] == "end" else repr(token[1])
            self.fail(f"expected {symbol!r} but found {found}")
        self.position += 1
        return token

    def parse(self):
        node = self.select()
        if self.peek()[0] != "end":
            self.fail(f"unexpected {self.peek()[1]!r}")
        return node

    def select(self):
        condition = self.binary(0)
        if self.peek() != ("symbol", "?"):
            return condition
        self.take("?")
        high = self.select()
        self.take(":")
        low = self.select()
        return Node("select", operands=(condition, high, low))

    def binary(self, level):
        operators = (("|", "or"), ("^", "xor"), ("&", "and"))
        if level == len(operators):
            return self.unary()
        symbol, kind = operators[level]
        node = self.binary(level + 1)
        while self.peek() == ("symbol", symbol):
            self.take(symbol)
            node = Node(kind, operands=(node, self.binary(level + 1)))
        return node

    def unary(self):
        token = self.peek()
        if token[0] == "symbol" and token[1] in NOT:
            self.take()
            return Node("not", operands=(self.unary(),))
        if token == ("symbol", "("):
            self.take("(")
            node = self.select()
            self.take(")")
            return node
        if token[0] in ("pin", "constant"):
            self.take()
            return Node(token[0], token[1])
        found = "the end" if token[0] == "end" else repr(token[1])
        self.fail(f"expected a pin, a constant or '(' but found {found}")


def parse(text, inputs, outputs, where="function"):
    """Each output's expression from text of the form 'X = expression; Y = expression'.

    Every output must be assigned once, and the expressions must use every input and nothing else.
    """
    if not isinstance(text, str) or not text.strip():
        raise FunctionError(f"{where}: the function is empty")
    assigned = {}
    for part in text.split(";"):
        output, equals, expression = part.partition("=")
        output = output.strip()
        if not equals:
            raise FunctionError(f"{where}: {part.strip()!r} is not of the form 'OUTPUT = expression'")
        if output not in outputs:
            raise FunctionError(f"{where}: {output!r} is not an output pin ({', '.join(outputs)})")
        if output in assigned:
            raise FunctionError(f"{where}: output {output} is assigned twice")
        assigned[output] = Parser(expression, where).parse()

    # Match the pins
    missing = [output for output in outputs if output not in assigned]
    if missing:
        raise FunctionError(f"{where}: no expression for output {', '.join(missing)}")
    used = set().union(*(node.pins() for node in assigned.values()))
    unknown = sorted(used - set(inputs))
    if unknown:
        raise FunctionError(f"{where}: {', '.join(unknown)} is not an input pin ({', '.join(inputs)})")
    unused = [pin for pin in inputs if pin not in used]
    if unused:
        raise FunctionError(f"{where}: input {', '.join(unused)} takes no part in the function")
    return {output: assigned[output] for output in outputs}


def model(name, ports, directions, function, source):
    """Verilog model of a cell: its ports in the schematic's order and one assign for each output."""
    lines = [f"// {name} model, written by unfold-pass build from {source}", f"module {name} ({', '.join(ports)});"]
    for port in ports:
        lines.append(f"  {directions[port]} {port};")
    for output, node in (function or {}).items():
        lines.append(f"  assign {output} = {bare(node)};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Verilog's binding of the operators, loosest first
BINDING = {"select": 0, "or": 1, "xor": 2, "and": 3, "not": 4, "pin": 5, "constant": 5}


def flat(node):
    """Verilog text with parentheses only where binding needs them, as specify conditions must be for Yosys."""
    if node.kind in ("pin", "constant"):
        return node.verilog()
    if node.kind == "not":
        return "~" + wrapped(node.operands[0], BINDING["not"])
    if node.kind == "select":
        condition, high, low = (wrapped(operand, 1) for operand in node.operands)
        return f"{condition} ? {high} : {low}"
    operator = {"and": "&", "or": "|", "xor": "^"}[node.kind]
    return f" {operator} ".join(wrapped(operand, BINDING[node.kind]) for operand in node.operands)


def wrapped(node, binding):
    text = flat(node)
    return text if BINDING[node.kind] >= binding else f"({text})"


def bare(node):
    """Verilog text of an expression without its outer parentheses."""
    text = node.verilog()
    if text.startswith("(") and text.endswith(")") and balanced(text[1:-1]):
        text = text[1:-1]
    return text


def balanced(text):
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0
