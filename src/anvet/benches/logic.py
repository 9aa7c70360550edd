import itertools
import re

from .base import BenchError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class Function:
    """A Liberty boolean function, read with the usual precedence: ! and ' first, then AND
    (*, & or a space), then ^, then OR (+ or |)."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise BenchError(f"function {text!r} does not parse after {self._shown()}")
        self.pins = tuple(sorted(self._pins(self.tree)))

    def _tokens(self, text):
        tokens = []
        for name, constant, other in TOKEN.findall(text.strip()):
            if name:
                tokens.append(("pin", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            elif other and not other.isspace():
                tokens.append(("operator", other))
        if not tokens:
            raise BenchError(f"function {text!r} is empty")
        return tokens

    def _shown(self):
        return " ".join(str(value) for _, value in self.tokens[:self.position]) or "its start"

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self, operator):
        if self._peek() == ("operator", operator):
            self.position += 1
            return True
        return False

    def _or(self):
        node = self._xor()
        while self._take("+") or self._take("|"):
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._take("^"):
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            if self._take("*") or self._take("&"):
                node = ("and", node, self._not())
            elif self._peek()[0] in ("pin", "constant") or self._peek() in (("operator", "("), ("operator", "!")):
                node = ("and", node, self._not())
            else:
                return node

    def _not(self):
        if self._take("!"):
            return ("not", self._not())
        node = self._atom()
        while self._take("'"):
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._peek()
        if kind in ("pin", "constant"):
            self.position += 1
            return (kind, value)
        if self._take("("):
            node = self._or()
            if not self._take(")"):
                raise BenchError(f"function {self.text!r} lacks a closing parenthesis after {self._shown()}")
            return node
        raise BenchError(f"function {self.text!r} does not parse after {self._shown()}")

    def _pins(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self._pins(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            return levels[node[1]]
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self.value(levels, node[1])
        first, second = self.value(levels, node[1]), self.value(levels, node[2])
        if kind == "and":
            return first & second
        if kind == "or":
            return first | second
        return first ^ second

    def table(self):
        """The value at every assignment of the function's pins, keyed by their levels in pin order."""
        return {levels: self.value(dict(zip(self.pins, levels)))
                for levels in itertools.product((0, 1), repeat=len(self.pins))}


def literal(cell, attribute, text):
    """The one pin of a function and the level at which the function is true."""
    function = Function(text)
    if len(function.pins) != 1:
        raise BenchError(f"{cell}: {attribute} {text!r} is not a single pin")
    pin = function.pins[0]
    if function.value({pin: 1}) == function.value({pin: 0}):
        raise BenchError(f"{cell}: {attribute} {text!r} does not depend on {pin}")
    return pin, function.value({pin: 1})


def selection(cell, text):
    """The pins of a next_state function that passes one data pin or selects between two.

    Returns (data, None, None) for a function equal to one pin, and (data, scan data, scan enable)
    for a function that passes data while the enable is low and scan data while it is high.
    """
    function = Function(text)
    table = function.table()
    pins = function.pins

    def passes(chosen):
        return all(value == levels[pins.index(chosen)] for levels, value in table.items())

    if len(pins) == 1 and passes(pins[0]):
        return pins[0], None, None
    found = []
    for enable, low, high in itertools.permutations(pins, 3) if len(pins) == 3 else ():
        selected = all(value == (levels[pins.index(high)] if levels[pins.index(enable)] else levels[pins.index(low)])
                       for levels, value in table.items())
        if selected:
            found.append((low, high, enable))
    if len(found) == 1:
        return found[0]
    raise BenchError(f"{cell}: next_state {text!r} is neither one data pin nor a selection between two")


def group_attributes(structure, kind, needed):
    """The attributes of a cell's state group of the given kind, each needed one present."""
    state = structure.state
    if state is None or state.kind != kind:
        raise BenchError(f"{structure.name} has no {kind} group")
    attributes = dict(state.attributes)
    for name in needed:
        if name not in attributes:
            raise BenchError(f"{structure.name}: its {kind} group has no {name}")
    return attributes


def state_outputs(structure):
    """The outputs of the state and of its inverse."""
    state = structure.state
    true_name, inverted_name = state.args[0], state.args[1] if len(state.args) > 1 else None
    true_outputs = tuple(p.name for p in structure.outputs if p.function == true_name)
    inverted_outputs = tuple(p.name for p in structure.outputs if inverted_name and p.function == inverted_name)
    if not true_outputs and not inverted_outputs:
        raise BenchError(f"{structure.name} has no output driven by its {state.kind} group")
    return true_outputs, inverted_outputs


def asynchronous_pins(structure):
    """Clear and preset with their active levels."""
    attributes = dict(structure.state.attributes)
    found = []
    for name in ("clear", "preset"):
        found += literal(structure.name, name, attributes[name]) if name in attributes else (None, None)
    return found
