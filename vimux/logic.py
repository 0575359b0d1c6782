import itertools
import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")

# precedence climbing: | and + lowest, then ^, then & * and juxtaposition, then ! and postfix '
BINARY = {"|": 1, "+": 1, "^": 2, "&": 3, "*": 3}


def _tokens(text):
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", constant == "1"))
        elif symbol.strip():
            if symbol not in "!'()" and symbol not in BINARY:
                raise LogicError(f"{text!r}: unexpected {symbol!r}")
            out.append(("op", symbol))
        position = match.end()
    if not out:
        raise LogicError(f"{text!r}: empty function")
    return out


class Expression:
    """a boolean function in Liberty's syntax (also the topologies' & | !)"""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._at = 0
        self.tree = self._binary(0)
        if self._at != len(self._tokens):
            raise LogicError(f"{text!r}: unexpected {self._tokens[self._at][1]!r}")
        self.names = sorted(self._names(self.tree))

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._at += 1
        return token

    def _binary(self, level):
        left = self._unary()
        while True:
            kind, value = self._peek()
            if kind == "op" and value in BINARY and BINARY[value] > level:
                self._take()
                right = self._binary(BINARY[value])
                left = (value, left, right)
            elif kind in ("name", "const") or (kind == "op" and value in "!(") and 3 > level:
                # juxtaposition is an AND in Liberty
                right = self._binary(3)
                left = ("&", left, right)
            else:
                return left

    def _unary(self):
        kind, value = self._take()
        if kind == "op" and value == "!":
            node = ("!", self._unary())
        elif kind == "op" and value == "(":
            node = self._binary(0)
            if self._take() != ("op", ")"):
                raise LogicError(f"{self.text!r}: unbalanced parentheses")
        elif kind == "name":
            node = ("name", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise LogicError(f"{self.text!r}: unexpected {value!r}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("!", node)
        return node

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            try:
                return bool(values[node[1]])
            except KeyError:
                raise LogicError(f"{self.text!r}: no value for {node[1]}")
        if kind == "const":
            return node[1]
        if kind == "!":
            return not self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        if kind in "&*":
            return left and right
        if kind in "|+":
            return left or right
        return left != right


def states(pins):
    """every assignment of the pins, the first pin slowest"""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def truth_table(function, pins, three_state=None):
    """output per input state: 0, 1 or 'z'"""
    function = Expression(function) if isinstance(function, str) else function
    if three_state is not None and isinstance(three_state, str):
        three_state = Expression(three_state)
    for expression in (function, three_state):
        if expression is not None and not set(expression.names) <= set(pins):
            raise LogicError(f"{expression.text!r} names {sorted(set(expression.names) - set(pins))}, "
                             f"not among the pins {list(pins)}")
    table = []
    for state in states(pins):
        if three_state is not None and three_state(state):
            table.append("z")
        else:
            table.append(int(function(state)))
    return tuple(table)


def condition(state):
    """a Liberty 'when' for one side state, in pin order"""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())
