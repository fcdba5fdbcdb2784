# Timed chains of written cells
from dataclasses import dataclass
from functools import cache
from itertools import product

from .config import cell_spec
from .errors import CornerwatchError
from .logic import parse_function

# Wire between the first two stages: a ladder of equal segments, each its share of R in series and
# then its share of C to ground at its far node
WIRE_SEGMENTS = 10
WIRE_OHMS = 1000.0
WIRE_FF = 5.0

# Path input ramp (10 to 90 percent) and the load on the path output
INPUT_SLEW_PS = 20.0
OUTPUT_LOAD_FF = 4.0

# Load on the FAx1 carry output, which leaves the adder chain's path
CARRY_LOAD_FF = 2.0

# Slowest path delay and slowest net edge (10 to 90 percent) over every case of a chain at
# tt 0.70 V 25 C, in ps, from which its ngspice window is scaled
CHAIN_REFERENCE = (98.7, 31.9)
ADDER_REFERENCE = (153.1, 45.0)    # measured once over its 48 cases in ngspice, in a 1250 ps window


@dataclass(frozen=True)
class Stage:
    name: str          # instance name in the netlist and the deck
    cell: str
    input: str         # related pin on the path
    output: str
    held: tuple        # ((pin, value), ...) held in every timed case
    free: tuple = ()   # side pins whose sensitising values are swept in ngspice
    loads: tuple = ()  # ((output pin, fF), ...) of outputs off the path


@dataclass(frozen=True)
class Sense:
    name: str          # word of its run folders
    text: str          # plain words for reports and messages
    label: str         # value of the report's sense column
    sides: tuple       # ((stage name, (values, ...)), ...) simulated in ngspice in this sense
    case: tuple        # ((stage name, values), ...) that OpenSTA holds in this sense


@dataclass(frozen=True)
class Chain:
    name: str                  # word of its pending rows
    title: str                 # as messages and the Tcl setup name it
    heading: str               # its section of a report that holds more than one chain
    folder: str                # its run folder under the set's, "" for the set's own
    corner_rows: bool          # a pending row for each corner it cannot be timed at, not one for the chain
    stages: tuple
    sensitising: tuple         # ((stage name, (values, ...)), ...) simulated in every sense
    sta_case: tuple            # ((stage name, values), ...) that OpenSTA holds in every sense
    senses: tuple
    sense_heading: str         # heading of the report's sense column
    reference: tuple           # (path delay, slowest net edge) at tt 0.70 V 25 C, ps
    held_text: str             # what OpenSTA holds, in the report's words
    swept_text: str            # what ngspice sweeps, in the report's words
    combination_text: str      # the side pins of a combination, in the report's words
    input_slew: float = INPUT_SLEW_PS
    output_load: float = OUTPUT_LOAD_FF

    def __post_init__(self):
        names = [stage.name for stage in self.stages]
        for sense in self.senses:
            given = dict(self.sensitising) | dict(sense.sides)
            held = dict(self.sta_case) | dict(sense.case)
            for stage in self.stages:
                if not stage.free:
                    continue
                if stage.name not in given or stage.name not in held:
                    raise CornerwatchError(f"{self.title}, sense {sense.name}: side pins of {stage.name} are not "
                                           f"given both in ngspice and in OpenSTA")
                if held[stage.name] not in given[stage.name]:
                    raise CornerwatchError(f"{self.title}, sense {sense.name}: OpenSTA holds {stage.name} at "
                                           f"{held[stage.name]}, which ngspice does not simulate")
            extra = [name for name in (*given, *held) if name not in names]
            if extra:
                raise CornerwatchError(f"{self.title}: side values given for unknown stages {extra}")

    @property
    def nets(self):
        """Net names from the path input to the path output; n1 is the wire's driver end, n2 its far end."""
        return ("in", *(f"n{k}" for k in range(1, len(self.stages) + 1)), "out")

    @property
    def cells(self):
        """Cells of the chain in stage order, without repeats."""
        return list(dict.fromkeys(stage.cell for stage in self.stages))

    def sense(self, name):
        for sense in self.senses:
            if sense.name == name:
                return sense
        raise CornerwatchError(f"sense {name!r} is not one of {', '.join(sense.name for sense in self.senses)} "
                               f"of the {self.title}")


def side_port(stage, pin):
    return f"{stage.name}_{pin}"


def sweep(chain, sense):
    """{stage name: side states simulated in ngspice} of each stage with side pins, in stage order."""
    given = dict(chain.sensitising) | dict(sense.sides)
    return {stage.name: given[stage.name] for stage in chain.stages if stage.free}


def combinations(chain, sense):
    """Every combination of the side states that a sense leaves to choose, as {stage name: values}.

    A stage that the sense holds at one state is named by the sense and is left out of the combination.
    """
    swept = {name: states for name, states in sweep(chain, sense).items() if len(states) > 1}
    return [dict(zip(swept, values)) for values in product(*swept.values())]


def side_values(chain, sense, combination):
    """{side port: 0 or 1} of every swept side pin in one case, in stage order."""
    states = sweep(chain, sense)
    values = {}
    for stage in chain.stages:
        if not stage.free:
            continue
        chosen = combination[stage.name] if stage.name in combination else states[stage.name][0]
        values.update((side_port(stage, pin), value) for pin, value in zip(stage.free, chosen, strict=True))
    return values


@cache
def cell_function(cell, output):
    return parse_function(cell_spec(cell).functions[output])


def output_level(stage, levels):
    """Level of a stage's path output for {pin: 0 or 1} of its inputs, by the function in config/cells.toml."""
    return int(cell_function(stage.cell, stage.output).evaluate(levels))


def wire_segments():
    """(from node, to node, ohms, far-node fF) of each ladder segment, driver end first."""
    nodes = ["n1"] + [f"n1_{k}" for k in range(1, WIRE_SEGMENTS)] + ["n2"]
    return [(nodes[k], nodes[k + 1], WIRE_OHMS / WIRE_SEGMENTS, WIRE_FF / WIRE_SEGMENTS)
            for k in range(WIRE_SEGMENTS)]


# Five-stage chain of the CI sample cells
BASE_STAGES = (
    Stage("u1", "BUFx2_ASAP7_75t_R", "A", "Y", ()),
    Stage("u2", "AOI22xp5_ASAP7_75t_L", "A1", "Y", (("A2", 1),), ("B1", "B2")),
    Stage("u3", "XOR2xp5_ASAP7_75t_SL", "A", "Y", (), ("B",)),
    Stage("u4", "MAJIxp5_ASAP7_75t_R", "A", "Y", (), ("B", "C")),
)

# Sensitising values of the AOI22 and MAJI side pins: AOI22 A1 with A2 high needs B1 and B2 not both
# high, and MAJI A needs B and C to differ. OpenSTA holds B1 and B2 low and MAJI B low and C high;
# their arcs carry no when, so the value only fixes the logic
SENSITISING = (("u2", ((0, 0), (0, 1), (1, 0))), ("u4", ((0, 1), (1, 0))))
STA_CASE = (("u2", (0, 0)), ("u4", (0, 1)))

# The XOR2 side input picks the sense and is held, not swept, so each sense is timed on its own
XOR2_SENSES = {"low": 0, "high": 1}

CHAIN = Chain(
    name="chain",
    title="chain",
    heading="Five-stage chain",
    folder="",
    corner_rows=False,
    stages=(*BASE_STAGES, Stage("u5", "BUFx2_ASAP7_75t_SL", "A", "Y", ())),
    sensitising=SENSITISING,
    sta_case=STA_CASE,
    senses=tuple(Sense(word, f"XOR2 B {word}", word, (("u3", ((value,),)),), (("u3", (value,)),))
                 for word, value in XOR2_SENSES.items()),
    sense_heading="XOR2 B",
    reference=CHAIN_REFERENCE,
    held_text="A2 high, B1 and B2 low and MAJIxp5 B low and C high, and XOR2xp5 B low or high (the sense)",
    swept_text="every sensitising combination of the AOI22 and MAJI side pins",
    combination_text="the AOI22 (B1, B2) and MAJI (B, C) side pins",
)

# FAx1 A to SN follows A where B and CI differ and inverts it where they agree. ngspice simulates both
# (B, CI) states of each, and OpenSTA holds the first, with B low
FAX1_STATES = {"differ": ((0, 1), (1, 0)), "agree": ((0, 0), (1, 1))}

ADDER_CHAIN = Chain(
    name="adder",
    title="adder chain",
    heading="Adder chain",
    folder="adder",
    corner_rows=True,
    stages=(*BASE_STAGES,
            Stage("u5", "FAx1_ASAP7_75t_L", "A", "SN", (), ("B", "CI"), (("CON", CARRY_LOAD_FF),)),
            Stage("u6", "BUFx2_ASAP7_75t_SL", "A", "Y", ())),
    sensitising=SENSITISING,
    sta_case=STA_CASE,
    senses=tuple(Sense(f"{word}_{relation}", f"XOR2 B {word}, FAx1 B and CI {relation}",
                       f"XOR2 B {word}, FAx1 B and CI {relation}",
                       (("u3", ((value,),)), ("u5", states)), (("u3", (value,)), ("u5", states[0])))
                 for word, value in XOR2_SENSES.items() for relation, states in FAX1_STATES.items()),
    sense_heading="sense",
    reference=ADDER_REFERENCE,
    held_text=(f"A2 high, B1 and B2 low, MAJIxp5 B low and C high and {CARRY_LOAD_FF:g} fF on FAx1 CON, and "
               "in each sense XOR2xp5 B low or high and FAx1 B low with CI high (B and CI differ) or low (they agree)"),
    swept_text=("every sensitising combination of the AOI22 and MAJI side pins and at both FAx1 side states of the "
                "sense, (B, CI) of (0, 1) and (1, 0) where they differ and (0, 0) and (1, 1) where they agree"),
    combination_text="the AOI22 (B1, B2), MAJI (B, C) and FAx1 (B, CI) side pins",
)


def job_chains(job):
    """The chains a job times: the five-stage chain, and the adder chain where the job lists all of its cells."""
    chains = [CHAIN]
    if all(cell in job["cells"] for cell in ADDER_CHAIN.cells):
        chains.append(ADDER_CHAIN)
    return chains
