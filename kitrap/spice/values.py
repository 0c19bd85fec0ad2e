"""SPICE numbers and the plain arithmetic of .param expressions."""

import math
import re
from decimal import Decimal
from enum import Enum

SCALES = {"t": "1e12", "g": "1e9", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12",
          "f": "1e-15", "a": "1e-18"}

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?([a-z_]*)", re.IGNORECASE)
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-zA-Z_]*)"
                   r"|(?P<name>[a-zA-Z_][\w.]*)|(?P<op>\*\*|[-+*/(),]))")

FUNCTIONS = {
    "abs": (1, 1, abs),
    "sqrt": (1, 1, math.sqrt),
    "exp": (1, 1, math.exp),
    "log": (1, 1, math.log),
    "min": (2, None, min),
    "max": (2, None, max),
}


class Context(Enum):
    """Where ngspice reads a number. Only the suffix mil differs between the two: 25.4e-6 as a
    literal, but milli in numparam, which reads every suffix but meg by its first letter."""
    LITERAL = "literal"          # bare values of R, C, sources, .model cards, .ic, .tran and .meas
    EXPRESSION = "expression"    # .param, .subckt defaults, X parameters, anything in braces or quotes


LITERAL = Context.LITERAL
EXPRESSION = Context.EXPRESSION


def scale_of(letters: str, context: Context) -> Decimal:
    letters = letters.lower()
    if letters.startswith("meg"):
        return Decimal("1e6")
    if letters.startswith("mil") and context is LITERAL:
        return Decimal("25.4e-6")
    if letters and letters[0] in SCALES:
        return Decimal(SCALES[letters[0]])
    return Decimal(1)


def number(text: str, context: Context) -> float:
    """Value of one SPICE number such as 1.5ns, 650000u or 10meg, read as ngspice reads it in context;
    ValueError otherwise."""
    if not isinstance(context, Context):
        raise TypeError(f"context must be LITERAL or EXPRESSION, got {context!r}")
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    letters = match.group(1)
    mantissa = match.group(0)[:len(match.group(0)) - len(letters)]
    # decimal scaling keeps 3n equal to 3e-9, as a C reader of "3e-9" would give
    return float(Decimal(mantissa) * scale_of(letters, context))


class ExpressionError(ValueError):
    pass


class Expression:
    """A parsed expression; evaluate() looks each name up through a callable. The context is that of
    bare text, as the line it came from gives it; braces or quotes make it an expression."""

    def __init__(self, text: str, context: Context):
        if not isinstance(context, Context):
            raise TypeError(f"context must be LITERAL or EXPRESSION, got {context!r}")
        self.text = text.strip()
        self.context = context
        if self.text.startswith("{") and self.text.endswith("}"):
            self.text = self.text[1:-1].strip()
            self.context = EXPRESSION
        elif len(self.text) >= 2 and self.text[0] == self.text[-1] == "'":
            self.text = self.text[1:-1].strip()
            self.context = EXPRESSION
        self._tokens = _tokenize(self.text)
        self._position = 0
        self.tree = self._sum()
        if self._position != len(self._tokens):
            raise ExpressionError(f"unexpected {self._tokens[self._position][1]!r} in {self.text!r}")
        del self._tokens
        self.names = _names(self.tree)

    def __repr__(self):
        return f"Expression({self.text!r})"

    def evaluate(self, lookup) -> float:
        try:
            return float(_evaluate(self.tree, lookup))
        except (ZeroDivisionError, OverflowError) as error:
            raise ExpressionError(f"{self.text!r}: {error}") from None
        except ValueError as error:
            if isinstance(error, ExpressionError):
                raise
            raise ExpressionError(f"{self.text!r}: math domain error") from None

    # recursive descent: sum, product, sign, power, atom
    def _peek(self):
        if self._position < len(self._tokens):
            return self._tokens[self._position]
        return (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _sum(self):
        node = self._product()
        while self._peek() in (("op", "+"), ("op", "-")):
            operator = self._take()[1]
            node = (operator, node, self._product())
        return node

    def _product(self):
        node = self._sign()
        while self._peek() in (("op", "*"), ("op", "/")):
            operator = self._take()[1]
            node = (operator, node, self._sign())
        return node

    def _sign(self):
        if self._peek() in (("op", "-"), ("op", "+")):
            operator = self._take()[1]
            operand = self._sign()
            return ("neg", operand) if operator == "-" else operand
        return self._power()

    # ngspice groups 2**3**2 as (2**3)**2 and -2**2 as -(2**2)
    def _power(self):
        node = self._atom()
        while self._peek() == ("op", "**"):
            self._take()
            exponent = self._signed_atom()
            node = ("**", node, exponent)
        return node

    def _signed_atom(self):
        if self._peek() in (("op", "-"), ("op", "+")):
            operator = self._take()[1]
            operand = self._signed_atom()
            return ("neg", operand) if operator == "-" else operand
        return self._atom()

    def _atom(self):
        kind, text = self._take()
        if kind == "number":
            return ("num", number(text, self.context))
        if kind == "name":
            if self._peek() == ("op", "("):
                return self._call(text)
            return ("name", text)
        if (kind, text) == ("op", "("):
            node = self._sum()
            if self._take() != ("op", ")"):
                raise ExpressionError(f"missing ')' in {self.text!r}")
            return node
        found = "end of expression" if kind is None else repr(text)
        raise ExpressionError(f"unexpected {found} in {self.text!r}")

    def _call(self, name):
        if name not in FUNCTIONS:
            raise ExpressionError(f"unknown function {name!r} in {self.text!r}")
        self._take()
        arguments = [self._sum()]
        while self._peek() == ("op", ","):
            self._take()
            arguments.append(self._sum())
        if self._take() != ("op", ")"):
            raise ExpressionError(f"missing ')' after arguments of {name} in {self.text!r}")
        least, most, _ = FUNCTIONS[name]
        if len(arguments) < least or (most is not None and len(arguments) > most):
            raise ExpressionError(f"{name} takes {least if most == least else f'at least {least}'} "
                                  f"argument(s), got {len(arguments)} in {self.text!r}")
        return ("call", name, arguments)


def _tokenize(text):
    tokens = []
    position = 0
    text = text.lower()
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read {text[position:].strip()!r} in {text!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        position = match.end()
    if not tokens:
        raise ExpressionError("empty expression")
    return tokens


def _evaluate(node, lookup):
    kind = node[0]
    if kind == "num":
        return node[1]
    if kind == "name":
        return lookup(node[1])
    if kind == "neg":
        return -_evaluate(node[1], lookup)
    if kind == "call":
        function = FUNCTIONS[node[1]][2]
        return function(*[_evaluate(argument, lookup) for argument in node[2]])
    left, right = _evaluate(node[1], lookup), _evaluate(node[2], lookup)
    if kind == "+":
        return left + right
    if kind == "-":
        return left - right
    if kind == "*":
        return left * right
    if kind == "/":
        return left / right
    result = left ** right
    if isinstance(result, complex):
        raise ValueError("complex power")
    return result


def _names(node):
    kind = node[0]
    if kind == "name":
        return {node[1]}
    if kind == "num":
        return set()
    if kind == "neg":
        return _names(node[1])
    if kind == "call":
        return set().union(*[_names(argument) for argument in node[2]])
    return _names(node[1]) | _names(node[2])


def constant(text: str, context: Context) -> float:
    """Value of an expression that uses no parameters."""
    expression = Expression(text, context)
    if expression.names:
        raise ExpressionError(f"{text!r} uses parameters {sorted(expression.names)}")
    return expression.evaluate(lambda name: None)
