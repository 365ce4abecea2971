"""Boolean functions of the cell descriptions: parsed once, then evaluated or written for Liberty."""

import itertools
import re

# whitespace matches no alternative, so findall steps over it wherever it stands
TOKEN = re.compile(r"([A-Za-z_][A-Za-z_0-9]*)|([01])|(\S)")


class ExpressionError(ValueError):
    pass


def tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text):
        if symbol and symbol not in "!~&|^?:()":
            raise ExpressionError(f"'{text}': '{symbol}' is not an operator of a cell function")
        found.append(name or constant or symbol)
    return found


class Parser:
    """Operators from the loosest: ? :, then |, ^, &, and ! or ~."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self, wanted=None):
        item = self.peek()
        if item is None or (wanted is not None and item != wanted):
            raise ExpressionError(f"'{self.text}': expected {wanted or 'more'} at token {self.at + 1}")
        self.at += 1
        return item

    def parse(self):
        tree = self.choice()
        if self.peek() is not None:
            raise ExpressionError(f"'{self.text}': '{self.peek()}' is left over")
        return tree

    def choice(self):
        condition = self.binary(0)
        if self.peek() == "?":
            self.take("?")
            then = self.choice()
            self.take(":")
            return ("?", condition, then, self.choice())
        return condition

    def binary(self, level):
        operators = "|^&"
        if level == len(operators):
            return self.unary()
        tree = self.binary(level + 1)
        while self.peek() == operators[level]:
            self.take()
            tree = (operators[level], tree, self.binary(level + 1))
        return tree

    def unary(self):
        item = self.peek()
        if item in ("!", "~"):
            self.take()
            return ("!", self.unary())
        if item == "(":
            self.take("(")
            tree = self.choice()
            self.take(")")
            return tree
        if item is None or not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*|[01]", item):
            raise ExpressionError(f"'{self.text}': expected a name at token {self.at + 1}")
        self.take()
        return ("const", int(item)) if item in "01" else ("name", item)


def parse(text):
    return Parser(text).parse()


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def value(tree, state):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in state:
            raise ExpressionError(f"no value for {tree[1]}")
        return int(state[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - value(tree[1], state)
    if kind == "?":
        return value(tree[2], state) if value(tree[1], state) else value(tree[3], state)
    left, right = value(tree[1], state), value(tree[2], state)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def liberty(tree):
    """Liberty's syntax, where a choice becomes (c&a) | (!c&b)."""
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "!":
        inner = liberty(tree[1])
        return f"!{inner}" if tree[1][0] in ("name", "const") else f"!({inner})"
    if kind == "?":
        condition = liberty(tree[1])
        return f"(({condition})&({liberty(tree[2])}) | (!({condition}))&({liberty(tree[3])}))"
    return f"({liberty(tree[1])}{kind}{liberty(tree[2])})"


def states(inputs, legal=""):
    """Every assignment of the inputs, in binary order, that the legal expression allows."""
    rule = parse(legal) if legal else None
    found = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, bits))
        if rule is None or value(rule, state):
            found.append(state)
    return found


def condition(state):
    """A Liberty when-expression for one state."""
    return "&".join(name if bit else f"!{name}" for name, bit in state.items())
