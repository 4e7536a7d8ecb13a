import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_.\[\]]*)|(?P<symbol>[01!'&*|+^()]))")
STARTS_TERM = ("name", "1", "0", "(", "!")


class FunctionError(Exception):
    pass


@dataclass(frozen=True)
class Expr:
    operator: str
    operands: tuple = ()
    name: str = ""

    @property
    def inputs(self):
        if self.operator == "name":
            return [self.name]
        return sorted({name for operand in self.operands for name in operand.inputs})

    def evaluate(self, assignment):
        if self.operator == "name":
            if self.name not in assignment:
                raise FunctionError(f"no value given for input {self.name}")
            value = assignment[self.name]
            if value not in (0, 1):
                raise FunctionError(f"input {self.name} is {value!r}, not 0 or 1")
            return int(value)
        if self.operator == "1":
            return 1
        if self.operator == "0":
            return 0
        values = [operand.evaluate(assignment) for operand in self.operands]
        if self.operator == "not":
            return 1 - values[0]
        if self.operator == "and":
            return values[0] & values[1]
        if self.operator == "or":
            return values[0] | values[1]
        return values[0] ^ values[1]


@dataclass(frozen=True)
class SideState:
    assignment: dict
    sense: str


def tokens(text):
    found = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if match is None:
            character = text[position:].lstrip()[0]
            raise FunctionError(f"unknown character {character!r} in {text!r}")
        kind = "name" if match.group("name") else match.group("symbol")
        found.append((kind, match.group(kind) if kind == "name" else kind))
        position = match.end()
    return found


# PARSER

# Liberty binds ! and ' first, then ^, then & and *, then | and +. A space is an AND at
# the level of &, although OpenSTA binds it tighter than ^.
class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else "end"

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, message):
        raise FunctionError(f"{message} in {self.text!r}")

    def parse(self):
        if not self.tokens:
            self.fail("no expression")
        expr = self.disjunction()
        if self.peek() != "end":
            self.fail(f"unexpected {self.take()[1]!r}")
        return expr

    def disjunction(self):
        expr = self.conjunction()
        while self.peek() in ("|", "+"):
            self.take()
            expr = Expr("or", (expr, self.conjunction()))
        return expr

    def conjunction(self):
        expr = self.exclusive()
        while self.peek() in ("&", "*") or self.peek() in STARTS_TERM:
            if self.peek() in ("&", "*"):
                self.take()
            expr = Expr("and", (expr, self.exclusive()))
        return expr

    def exclusive(self):
        expr = self.negation()
        while self.peek() == "^":
            self.take()
            expr = Expr("xor", (expr, self.negation()))
        return expr

    def negation(self):
        if self.peek() == "!":
            self.take()
            return Expr("not", (self.negation(),))
        expr = self.primary()
        while self.peek() == "'":
            self.take()
            expr = Expr("not", (expr,))
        return expr

    def primary(self):
        kind = self.peek()
        if kind == "end":
            self.fail("expression ends after an operator")
        kind, value = self.take()
        if kind == "name":
            return Expr("name", name=value)
        if kind in ("1", "0"):
            return Expr(kind)
        if kind == "(":
            expr = self.disjunction()
            if self.peek() != ")":
                self.fail("unbalanced parenthesis")
            self.take()
            return expr
        if kind == ")":
            self.fail("unexpected ')'")
        self.fail(f"operator {value!r} lacks an operand")


def parse(text):
    if not isinstance(text, str):
        raise FunctionError(f"function {text!r} is not a string")
    return Parser(text).parse()


# TRUTH TABLES AND SENSES

def checked_inputs(expr, inputs):
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise FunctionError(f"inputs {inputs} repeat a name")
    missing = [name for name in expr.inputs if name not in inputs]
    if missing:
        raise FunctionError(f"inputs {inputs} lack {', '.join(missing)}")
    return inputs


def truth_table(expr, inputs):
    inputs = checked_inputs(expr, inputs)
    return {values: expr.evaluate(dict(zip(inputs, values)))
            for values in itertools.product((0, 1), repeat=len(inputs))}


def side_states(expr, inputs, pin):
    inputs = checked_inputs(expr, inputs)
    if pin not in inputs:
        raise FunctionError(f"pin {pin} is not among the inputs {inputs}")
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        assignment = dict(zip(others, values))
        low = expr.evaluate({**assignment, pin: 0})
        high = expr.evaluate({**assignment, pin: 1})
        if low != high:
            states.append(SideState(assignment, "positive_unate" if high else "negative_unate"))
    return states


def arc_sense(expr, inputs, pin):
    senses = {state.sense for state in side_states(expr, inputs, pin)}
    if not senses:
        raise FunctionError(f"the output does not depend on {pin}")
    return senses.pop() if len(senses) == 1 else "non_unate"
