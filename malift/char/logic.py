"""Liberty functions and arcs"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class FunctionError(ValueError):
    pass


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, symbol = match.groups()
        if name:
            found.append(name)
        elif symbol and not symbol.isspace():
            if symbol not in "!&|^()*+'":
                raise FunctionError(f"function {text!r}: unexpected {symbol!r}")
            found.append(symbol)
    return found


class Function:
    """A Liberty function over named pins: ! and ' negate, & or * and, | or + or, ^ xor."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        if not self.tokens:
            raise FunctionError("function is empty")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise FunctionError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")

    @property
    def pins(self):
        return sorted({token for token in self.tokens if token[0].isalpha() or token[0] == "_"})

    # recursive descent, lowest precedence first
    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def either(self):
        node = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.unary()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.unary())
        return node

    def unary(self):
        token = self.take()
        if token == "!":
            node = ("not", self.unary())
        elif token == "(":
            node = self.either()
            if self.take() != ")":
                raise FunctionError(f"function {self.text!r}: missing )")
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def value(self, levels):
        return evaluate(self.tree, levels)


def evaluate(node, levels):
    kind = node[0]
    if kind == "pin":
        if node[1] not in levels:
            raise FunctionError(f"no level given for pin {node[1]}")
        return bool(levels[node[1]])
    if kind == "not":
        return not evaluate(node[1], levels)
    left, right = evaluate(node[1], levels), evaluate(node[2], levels)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


class Arc:
    """One timing arc: input pin to output pin, with the side inputs that let it through."""

    def __init__(self, pin, output, sense, sides):
        self.pin = pin
        self.output = output
        self.sense = sense
        self.sides = sides

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def arcs(inputs, output, function):
    """Every arc from an input to output, with each side state that propagates it."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        sides, senses = [], set()
        for states in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, states))
            low = function.value({**levels, pin: 0})
            high = function.value({**levels, pin: 1})
            if low != high:
                sides.append(levels)
                senses.add("positive_unate" if high else "negative_unate")
        if not sides:
            continue
        if len(senses) != 1:
            raise FunctionError(f"{pin} to {output} is not unate; the characteriser handles unate arcs only")
        found.append(Arc(pin, output, senses.pop(), sides))
    for pin in function.pins:
        if pin not in inputs:
            raise FunctionError(f"function of {output} names {pin}, which is not an input")
    return found


def when(levels):
    """A Liberty when string for a dict of pin levels, in pin order."""
    return "&".join(("" if level else "!") + pin for pin, level in sorted(levels.items()))
