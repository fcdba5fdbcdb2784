# Truth tables and arcs
import itertools
from dataclasses import dataclass

from .errors import CornerwatchError

MAX_SOP_INPUTS = 6
POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
AND_SIGNS = ("*", "&")
OR_SIGNS = ("+", "|")
BINARY_SIGNS = AND_SIGNS + OR_SIGNS + ("^",)
SYMBOLS = "*&+|^!'()"


# Expression parser

@dataclass(frozen=True)
class Token:
    kind: str       # name, const, op, end
    text: str
    position: int   # 1-based column in the function text


def tokenize(text):
    tokens = []
    index = 0
    while index < len(text):
        char = text[index]
        if char.isspace():
            index += 1
            continue
        start = index
        if char.isalpha() or char == "_":
            while index < len(text) and (text[index].isalnum() or text[index] == "_"):
                index += 1
            tokens.append(Token("name", text[start:index], start + 1))
        elif char.isdigit():
            while index < len(text) and text[index].isalnum():
                index += 1
            word = text[start:index]
            if word not in ("0", "1"):
                raise _garbled(text, start + 1, f"bad constant '{word}'")
            tokens.append(Token("const", word, start + 1))
        elif char in SYMBOLS:
            index += 1
            tokens.append(Token("op", char, start + 1))
        else:
            raise _garbled(text, start + 1, f"unknown character '{char}'")
    tokens.append(Token("end", "", len(text) + 1))
    return tokens


def _garbled(text, position, what):
    return CornerwatchError(f"bad function \"{text}\": {what} at position {position}")


class Parser:
    """Recursive descent over the token list, one method per precedence level."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def starts_operand(self, token):
        return token.kind in ("name", "const") or token.text in ("(", "!")

    def parse(self):
        if self.peek().kind == "end":
            raise CornerwatchError(f"bad function \"{self.text}\": empty expression")
        tree = self.parse_or()
        token = self.peek()
        if token.kind != "end":
            if token.text == ")":
                raise _garbled(self.text, token.position, "unmatched ')'")
            raise _garbled(self.text, token.position, f"unexpected '{token.text}'")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek().kind == "op" and self.peek().text in OR_SIGNS:
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek().text == "^":
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while True:
            token = self.peek()
            if token.kind == "op" and token.text in AND_SIGNS:
                self.take()
            elif not self.starts_operand(token):
                return tree
            tree = ("and", tree, self.parse_not())

    def parse_not(self):
        if self.peek().text == "!":
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_operand()
        while self.peek().text == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_operand(self):
        token = self.take()
        if token.kind == "name":
            return ("pin", token.text)
        if token.kind == "const":
            return ("const", token.text == "1")
        if token.text == "(":
            tree = self.parse_or()
            if self.peek().text != ")":
                raise _garbled(self.text, token.position, "unclosed '('")
            self.take()
            return tree

        # Blame the operator or parenthesis left without an operand
        previous = self.tokens[self.index - 2] if self.index >= 2 else None
        if previous is not None and previous.text in BINARY_SIGNS + ("!",):
            raise _garbled(self.text, previous.position, f"operator '{previous.text}' has no right operand")
        if previous is not None and previous.text == "(":
            what = "unclosed '('" if token.kind == "end" else "empty parentheses"
            raise _garbled(self.text, previous.position, what)
        if token.text in BINARY_SIGNS + ("'",):
            raise _garbled(self.text, token.position, f"operator '{token.text}' has no left operand")
        raise _garbled(self.text, token.position, f"unexpected '{token.text}'")


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not _evaluate(tree[1], values)
    left = _evaluate(tree[1], values)
    right = _evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def _pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_pins(branch) for branch in tree[1:]))


@dataclass(frozen=True)
class Expression:
    text: str
    tree: tuple
    inputs: tuple   # pin names, sorted

    def evaluate(self, values):
        missing = [pin for pin in self.inputs if pin not in values]
        if missing:
            raise CornerwatchError(f"function \"{self.text}\": no value for pin {', '.join(missing)}")
        return _evaluate(self.tree, {pin: bool(values[pin]) for pin in self.inputs})

    def __str__(self):
        return self.text


def parse_function(text):
    """Parse a Liberty function string into an Expression."""
    if isinstance(text, Expression):
        return text

    # Bind NOT (! and ') tighter than AND (*, & or a space), AND than XOR, XOR than OR (+, |)
    tree = Parser(str(text)).parse()
    return Expression(str(text), tree, tuple(sorted(_pins(tree))))


# Truth tables

def vectors(inputs):
    return list(itertools.product((0, 1), repeat=len(inputs)))


def describe_vector(inputs, vector):
    if not inputs:
        return "(no inputs)"
    return " ".join(f"{pin}={value}" for pin, value in zip(inputs, vector))


def _bit(value):
    """Return 0 or 1 for an integer-like 0/1 value, else None; floats and strings are refused."""
    if hasattr(value, "__index__") and value in (0, 1):
        return int(value)
    return None


def _check_pins(inputs, what):
    inputs = tuple(inputs)
    repeated = sorted({pin for pin in inputs if inputs.count(pin) > 1})
    if repeated:
        raise CornerwatchError(f"{what}: pin {', '.join(repeated)} listed twice")
    return inputs


def check_table(inputs, table, width=None, owner="truth table"):
    """Return the table keyed by 0/1 tuples in input order, or stop at the first bad row.

    With width None each value is one 0/1 bit; otherwise each value is a tuple
    of `width` bits.
    """
    inputs = _check_pins(inputs, owner)
    clean = {}
    for key, value in table.items():
        vector = tuple(_bit(bit) for bit in key) if isinstance(key, (tuple, list)) else None
        if vector is None or len(vector) != len(inputs) or None in vector:
            raise CornerwatchError(f"{owner}: row key {key!r} is not a 0/1 vector over {' '.join(inputs)}")
        if width is None:
            bits = _bit(value)
            bad = bits is None
        else:
            bits = tuple(_bit(bit) for bit in value) if isinstance(value, (tuple, list)) else None
            bad = bits is None or len(bits) != width or None in bits
        if bad:
            raise CornerwatchError(
                f"{owner}: row {describe_vector(inputs, vector)} has value {value!r}, "
                f"expected {'0 or 1' if width is None else f'a tuple of {width} values 0 or 1'}")
        clean[vector] = bits

    # Require every input vector
    for vector in vectors(inputs):
        if vector not in clean:
            raise CornerwatchError(f"{owner}: no row for input vector {describe_vector(inputs, vector)}")
    return clean


def truth_table(expression, inputs):
    """Map each 0/1 input tuple, in the order of `inputs`, to the 0/1 value of the expression."""
    expression = parse_function(expression)
    inputs = _check_pins(inputs, f"function \"{expression.text}\"")
    unknown = [pin for pin in expression.inputs if pin not in inputs]
    if unknown:
        raise CornerwatchError(
            f"function \"{expression.text}\" uses pin {', '.join(unknown)}, "
            f"not among the inputs {' '.join(inputs) or '(none)'}")
    return {vector: int(expression.evaluate(dict(zip(inputs, vector)))) for vector in vectors(inputs)}


# Quine-McCluskey minimisation

def _prime_implicants(minterms):
    """Return the prime implicants as (value, mask) pairs; set mask bits are free."""
    current = {(term, 0) for term in minterms}
    primes = set()
    while current:
        merged = set()
        used = set()
        ordered = sorted(current)
        for index, (value, mask) in enumerate(ordered):
            for other_value, other_mask in ordered[index + 1:]:
                if other_mask != mask:
                    continue
                difference = value ^ other_value
                if difference & (difference - 1) == 0:
                    merged.add((value & ~difference, mask | difference))
                    used.add((value, mask))
                    used.add((other_value, other_mask))
        primes |= current - used
        current = merged
    return primes


def _covered(implicant, count):
    value, mask = implicant
    free = [bit for bit in range(count) if mask >> bit & 1]
    terms = set()
    for choice in itertools.product((0, 1), repeat=len(free)):
        term = value
        for bit, on in zip(free, choice):
            term |= on << bit
        terms.add(term)
    return frozenset(terms)


def _literals(implicant, count):
    """Return ((input index, 0 for plain or 1 for negated), ...) in input order."""
    value, mask = implicant
    literals = []
    for index in range(count):
        bit = count - 1 - index
        if not mask >> bit & 1:
            literals.append((index, 0 if value >> bit & 1 else 1))
    return tuple(literals)


def _minimum_cover(minterms, primes, count):
    """Pick the cheapest set of primes covering all minterms.

    Cost is the number of products, then the number of literals; equal costs
    go to the cover whose sorted literal keys come first, so the result does
    not depend on search or dict order.
    """
    keys = [_literals(prime, count) for prime in primes]
    covers = [_covered(prime, count) & minterms for prime in primes]
    choices = {term: [index for index, cover in enumerate(covers) if term in cover] for term in minterms}
    best = {"cost": None}

    def lower_bound(uncovered):
        taken = set()
        bound = 0
        for term in sorted(uncovered, key=lambda term: (len(choices[term]), term)):
            if taken.isdisjoint(choices[term]):
                taken.update(choices[term])
                bound += 1
        return bound

    def search(uncovered, chosen, literals):
        if not uncovered:
            cost = (len(chosen), literals, tuple(sorted(keys[index] for index in chosen)))
            if best["cost"] is None or cost < best["cost"]:
                best["cost"] = cost
            return
        if best["cost"] is not None:
            if (len(chosen) + lower_bound(uncovered), literals) > best["cost"][:2]:
                return

        # Branch on the minterm with the fewest primes
        term = min(uncovered, key=lambda term: (len(choices[term]), term))
        for index in sorted(choices[term], key=lambda index: (len(keys[index]), keys[index])):
            search(uncovered - covers[index], chosen + (index,), literals + len(keys[index]))

    search(frozenset(minterms), (), 0)
    return list(best["cost"][2])


def sum_of_products(inputs, truth):
    """Return the minimal sum of products of a truth table as a Liberty function string."""
    inputs = tuple(inputs)
    if len(inputs) > MAX_SOP_INPUTS:
        raise CornerwatchError(
            f"sum of products over {len(inputs)} inputs ({' '.join(inputs)}); at most {MAX_SOP_INPUTS} are supported")
    truth = check_table(inputs, truth, owner=f"truth table over {' '.join(inputs) or '(no inputs)'}")
    count = len(inputs)

    # Settle constant outputs
    minterms = {_index(vector) for vector, value in truth.items() if value}
    if not minterms:
        return "0"
    if len(minterms) == 1 << count:
        return "1"

    primes = sorted(_prime_implicants(minterms))
    cover = _minimum_cover(frozenset(minterms), primes, count)
    return " + ".join(_format_product(inputs, literals) for literals in cover)


def _index(vector):
    index = 0
    for bit in vector:
        index = index << 1 | bit
    return index


def _format_product(inputs, literals):
    words = [("!" if negated else "") + inputs[index] for index, negated in literals]
    if len(words) == 1:
        return words[0]
    return "(" + " * ".join(words) + ")"


# Function checks

def equivalent(expression_text, inputs, truth):
    """True when the expression gives the same value as the table on every input vector."""
    truth = check_table(inputs, truth, owner=f"truth table over {' '.join(inputs) or '(no inputs)'}")
    return truth_table(expression_text, inputs) == truth


def check_function(cell, output, expected_text, inputs, truth):
    """Stop unless the measured table matches the expected function; return the measured SOP."""
    inputs = tuple(inputs)
    truth = check_table(inputs, truth, owner=f"{cell} output {output}")
    expected = truth_table(expected_text, inputs)
    measured = sum_of_products(inputs, truth)
    for vector in vectors(inputs):
        if expected[vector] != truth[vector]:
            raise CornerwatchError(
                f"{cell} output {output}: expected function \"{expected_text}\", "
                f"measured \"{measured}\"; first difference at {describe_vector(inputs, vector)} "
                f"(expected {expected[vector]}, measured {truth[vector]})")
    return measured


# Timing arcs

@dataclass(frozen=True)
class Arc:
    cell: str
    output: str
    related_pin: str
    sense: str          # positive_unate or negative_unate
    side_states: tuple  # ((pin, value), ...) per side state, pins in input order
    when: str | None    # None when this sense covers every sensitising side state
    inputs: tuple       # all input pins of the cell, in order

    @property
    def name(self):
        base = f"{self.related_pin}->{self.output}"
        if self.when is None:
            return base
        return base + (":pos" if self.sense == POSITIVE else ":neg")

    @property
    def side_pins(self):
        return tuple(pin for pin in self.inputs if pin != self.related_pin)

    def side_vector(self, state, related_value=0):
        """Return the full input vector, in input order, for one side state."""
        values = dict(state)
        values[self.related_pin] = related_value
        return {pin: values[pin] for pin in self.inputs}


def side_state_pins(arc):
    """Return the input pins held steady on an arc, in input order."""
    return arc.side_pins


def find_arcs(cell, inputs, outputs, table):
    """List the timing arcs of a cell from its measured truth table.

    `table` maps each 0/1 input tuple, in the order of `inputs`, to a tuple of
    0/1 output values in the order of `outputs`.
    """
    inputs = _check_pins(inputs, cell)
    outputs = _check_pins(outputs, cell)
    table = check_table(inputs, table, width=len(outputs), owner=cell)
    arcs = []
    for column, output in enumerate(outputs):
        for position, pin in enumerate(inputs):
            side_pins = inputs[:position] + inputs[position + 1:]

            # Sort the sensitising side states by sense
            states = {POSITIVE: [], NEGATIVE: []}
            for side in vectors(side_pins):
                low = side[:position] + (0,) + side[position:]
                high = side[:position] + (1,) + side[position:]
                if table[low][column] == table[high][column]:
                    continue
                sense = POSITIVE if table[high][column] else NEGATIVE
                states[sense].append(side)

            # Build one arc per sense, with a when only if both senses occur
            both = bool(states[POSITIVE]) and bool(states[NEGATIVE])
            for sense in (POSITIVE, NEGATIVE):
                if not states[sense]:
                    continue
                when = None
                if both:
                    chosen = set(states[sense])
                    when = sum_of_products(side_pins, {side: int(side in chosen) for side in vectors(side_pins)})
                side_states = tuple(tuple(zip(side_pins, side)) for side in states[sense])
                arcs.append(Arc(cell, output, pin, sense, side_states, when, inputs))
    return arcs
