# Timed chain of written cells
from dataclasses import dataclass
from itertools import product

# Wire between the first two stages: a ladder of equal segments, each its share of R in series and
# then its share of C to ground at its far node
WIRE_SEGMENTS = 10
WIRE_OHMS = 1000.0
WIRE_FF = 5.0

# Path input ramp (10 to 90 percent) and the load on the path output
INPUT_SLEW_PS = 20.0
OUTPUT_LOAD_FF = 4.0


@dataclass(frozen=True)
class Stage:
    name: str          # instance name in the netlist and the deck
    cell: str
    input: str         # related pin on the path
    output: str
    held: tuple        # ((pin, value), ...) held in every timed case
    free: tuple = ()   # side pins whose sensitising values are swept in ngspice


STAGES = (
    Stage("u1", "BUFx2_ASAP7_75t_R", "A", "Y", ()),
    Stage("u2", "AOI22xp5_ASAP7_75t_L", "A1", "Y", (("A2", 1),), ("B1", "B2")),
    Stage("u3", "XOR2xp5_ASAP7_75t_SL", "A", "Y", (), ("B",)),
    Stage("u4", "MAJIxp5_ASAP7_75t_R", "A", "Y", (), ("B", "C")),
    Stage("u5", "BUFx2_ASAP7_75t_SL", "A", "Y", ()),
)

# Sensitising values of the free side pins: AOI22 A1 with A2 high needs B1 and B2 not both high,
# and MAJI A needs B and C to differ
SENSITISING = {
    "u2": ((0, 0), (0, 1), (1, 0)),
    "u4": ((0, 1), (1, 0)),
}

# The XOR2 side input picks the sense and is held, not swept, so each sense is timed on its own
SENSES = {"low": 0, "high": 1}

# Side inputs that OpenSTA holds by set_case_analysis in each sense (AOI22 B1 and B2 low, MAJI B low
# and C high); their arcs carry no when, so the value only fixes the logic
STA_CASE = {"u2": (0, 0), "u4": (0, 1)}

# The net names of the chain, in order from the path input to the path output
NETS = ("in", "n1", "n2", "n3", "n4", "n5", "out")    # n1 is the wire's driver end, n2 its far end


def side_port(stage, pin):
    return f"{stage.name}_{pin}"


def combinations():
    """Every combination of the swept side values, as {instance: values}."""
    names = list(SENSITISING)
    return [dict(zip(names, values)) for values in product(*(SENSITISING[name] for name in names))]


def wire_segments():
    """(from node, to node, ohms, far-node fF) of each ladder segment, driver end first."""
    nodes = ["n1"] + [f"n1_{k}" for k in range(1, WIRE_SEGMENTS)] + ["n2"]
    return [(nodes[k], nodes[k + 1], WIRE_OHMS / WIRE_SEGMENTS, WIRE_FF / WIRE_SEGMENTS)
            for k in range(WIRE_SEGMENTS)]
