"""Boolean functions in Liberty notation: ! & ^ | and parentheses."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|([!~&|^()]))")


class ExpressionError(Exception):
    pass


def tokenize(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read {text[position:]!r} in {text!r}")
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        else:
            tokens.append(("op", "!" if symbol == "~" else symbol))
        position = match.end()
    return tokens


class Parser:
    # precedence, loosest first: | then ^ then &, and ! binds tightest
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        tree = self.binary(0)
        if self.position != len(self.tokens):
            raise ExpressionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return tree

    LEVELS = ("|", "^", "&")

    def binary(self, level):
        if level == len(self.LEVELS):
            return self.unary()
        tree = self.binary(level + 1)
        while self.peek() == ("op", self.LEVELS[level]):
            self.take()
            tree = (self.LEVELS[level], tree, self.binary(level + 1))
        return tree

    def unary(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "!"):
            return ("!", self.unary())
        if (kind, value) == ("op", "("):
            tree = self.binary(0)
            if self.take() != ("op", ")"):
                raise ExpressionError(f"missing ')' in {self.text!r}")
            return tree
        raise ExpressionError(f"expected a name, '!' or '(' in {self.text!r}")


def parse(text):
    return Parser(text).parse()


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise ExpressionError(f"no value for {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "&":
        return left and right
    if kind == "|":
        return left or right
    return left != right


def states(pins):
    """Every assignment of the pins, in binary order with the first pin most significant."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def when(state):
    """Liberty condition of a state, such as !B&CI."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def sdf_cond(state):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state.items())
