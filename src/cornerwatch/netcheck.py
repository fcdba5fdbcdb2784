# Netlist and flavour check
from . import guard, kit, logic
from .arcs import SUPPLY_PORTS
from .config import cell_spec
from .errors import CornerwatchError


def expected_arcs(cell):
    """Arc names from the family's function, without a simulation."""
    spec = cell_spec(cell)
    outputs = list(spec.functions)
    inputs = [port for port in kit.cell_ports(cell) if port not in SUPPLY_PORTS and port not in outputs]
    expressions = [logic.parse_function(spec.functions[name]) for name in outputs]
    table = {}
    for vector in logic.vectors(inputs):
        values = {pin: bool(bit) for pin, bit in zip(inputs, vector)}
        table[vector] = tuple(int(expression.evaluate(values)) for expression in expressions)
    return [arc.name for arc in logic.find_arcs(cell, inputs, outputs, table)]


def check_netlists(cells):
    """Prepare each cell's netlist and hold its device cards to its flavour."""
    failures = []
    for cell in cells:
        try:
            text = kit.prepared_text(cell)
            cards = guard.check_cards(cell, text, expected_arcs(cell))
            print(f"[check-netlists] {cell}: {', '.join(cards)}", flush=True)
        except CornerwatchError as error:
            print(f"[check-netlists] {cell}: {error}", flush=True)
            failures.append(cell)
    print(f"[check-netlists] {len(cells) - len(failures)} of {len(cells)} cells pass the flavour guard", flush=True)
    if failures:
        raise CornerwatchError(f"flavour guard stopped {len(failures)} cells: {', '.join(failures)}")
    return 0
