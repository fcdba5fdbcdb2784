# Flavour guard
import re

from .errors import CornerwatchError

# Spelled apart from the binding table in kit.py on purpose, so that a
# wrong entry there cannot agree with itself here.
THRESHOLD_WORD = {"R": "rvt", "L": "lvt", "SL": "slvt"}


def flavour_word(cell):
    match = re.search(r"_ASAP7_75t_([A-Z]+)$", cell)
    if not match or match.group(1) not in THRESHOLD_WORD:
        raise CornerwatchError(f"flavour guard: {cell} has no known flavour suffix")
    return THRESHOLD_WORD[match.group(1)]


def cards_in(netlist_text):
    cards = set()
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1].upper() in "MN" and re.match(r"[np]mos_", fields[5], re.I):
            cards.add(fields[5])
    return sorted(cards)


def card_word(card):
    return card.rsplit("_", 1)[-1].lower()


def check_cards(cell, netlist_text, arcs=()):
    """Stop when a device card's threshold word is not the cell's flavour word."""
    expected = flavour_word(cell)
    cards = cards_in(netlist_text)
    if not cards:
        raise CornerwatchError(f"flavour guard: {cell} netlist has no device cards")

    # Compare the whole word after the last underscore, since slvt ends in lvt
    wrong = [card for card in cards if card_word(card) != expected]
    if wrong:
        arc_text = ", ".join(arcs) if arcs else "none found"
        raise CornerwatchError(
            f"flavour guard: {cell} is bound to {', '.join(cards)}, "
            f"but its flavour needs nmos_{expected} and pmos_{expected}; "
            f"arcs affected: {arc_text}")
    return cards
