# Truth tables from DC runs
import itertools
import os
import re
import subprocess
from pathlib import Path
from string import Template

from . import kit, logic
from .cache import Cache, deck_key
from .config import cell_spec
from .errors import CornerwatchError
from .ngspice import CACHE, DECKS, RUNS, spiceinit_text

# Truth tables are taken at the kit's nominal corner
DC_PROCESS = "tt"
DC_VDD = 0.7
DC_TEMP = 25.0

SUPPLY_PORTS = ("VDD", "VSS")

# Rail bands of a DC level, rounded so that 10% of 0.7 V is exactly 0.07 V
LOW_LIMIT = round(0.1 * DC_VDD, 9)
HIGH_LIMIT = round(0.9 * DC_VDD, 9)


def cell_pins(cell):
    """Inputs in kit port order and outputs in the order of config/cells.toml."""
    spec = cell_spec(cell)
    ports = kit.cell_ports(cell)
    outputs = list(spec.functions)
    missing = [name for name in outputs if name not in ports]
    if missing:
        raise CornerwatchError(f"{cell}: config/cells.toml names output {', '.join(missing)}, which the kit netlist lacks")
    inputs = [port for port in ports if port not in SUPPLY_PORTS and port not in outputs]
    return inputs, outputs


def dc_deck(cell, inputs, outputs, netlist, folder):
    vectors = []
    for index, vector in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for pin, value in zip(inputs, vector):
            vectors.append(f"alterparam in_{pin}={value}")
        vectors.append("reset")
        vectors.append("op")
        for name in outputs:
            vectors.append(f"let out_{name} = v({name})")
        vectors.append(f"echo cw-dc {index} " + " ".join(f"$&out_{name}" for name in outputs))

    # Inputs are parameters so that alterparam can flip them
    sources = [f".param in_{pin}=0\nV{pin} {pin} 0 {{in_{pin}*vdd}}" for pin in inputs]
    return Template((DECKS / "dc.sp").read_text()).substitute(
        cell=cell, process=DC_PROCESS, temp=f"{DC_TEMP:g}", vdd=f"{DC_VDD:g}",
        model=kit.model_file(DC_PROCESS), netlist=os.path.relpath(netlist, folder),
        inputs="\n".join(sources), ports=" ".join(kit.cell_ports(cell)),
        loads="\n".join(f"CL{name} {name} 0 1f" for name in outputs),
        vectors="\n".join(vectors))


def read_volts(cell, inputs, outputs, text):
    """Output voltages by vector from the echo lines of a DC run."""
    volts = {}
    for match in re.finditer(r"^cw-dc (\d+) (.*)$", text, re.M):
        values = match.group(2).split()
        if len(values) != len(outputs):
            raise CornerwatchError(f"{cell}: DC line for vector {match.group(1)} has {len(values)} values, expected {len(outputs)}")
        try:
            volts[int(match.group(1))] = {name: float(value) for name, value in zip(outputs, values)}
        except ValueError:
            raise CornerwatchError(f"{cell}: DC line not understood: {match.group(0)}") from None
    missing = [index for index in range(2 ** len(inputs)) if index not in volts]
    if missing:
        raise CornerwatchError(f"{cell}: DC run gave no values for vector {missing[0]}")
    return [volts[index] for index in range(2 ** len(inputs))]


def levels(cell, inputs, outputs, volts):
    """Logic levels by input vector; a level not within 10% of a rail is an error."""
    table = {}
    for vector, values in zip(itertools.product((0, 1), repeat=len(inputs)), volts):
        row = []
        for name in outputs:
            if values[name] <= LOW_LIMIT:
                row.append(0)
            elif values[name] >= HIGH_LIMIT:
                row.append(1)
            else:
                state = logic.describe_vector(inputs, vector)
                raise CornerwatchError(f"{cell}: {name} sits at {values[name]:.3f} V, not at a rail, for {state}")
        table[vector] = tuple(row)
    return logic.check_table(inputs, table, width=len(outputs), owner=f"{cell} DC run")


def truth_table(cell, cache_folder=CACHE, runs=RUNS):
    inputs, outputs = cell_pins(cell)
    netlist = kit.prepare(cell)
    folder = Path(runs) / "dc"
    folder.mkdir(parents=True, exist_ok=True)
    deck = dc_deck(cell, inputs, outputs, netlist, folder)
    spiceinit = spiceinit_text()

    # Reuse a cached DC run when nothing that feeds it has changed
    cache = Cache(cache_folder)
    key = deck_key(deck, netlist, kit.model_file(DC_PROCESS), spiceinit, kit.OSDI)
    volts = cache.get(key)
    if volts is None:
        (folder / "deck.sp").write_text(deck)
        (folder / ".spiceinit").write_text(spiceinit)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
        if run.returncode != 0:
            raise CornerwatchError(f"{cell}: DC run failed (exit {run.returncode}); see {folder / 'deck.sp'}")
        volts = read_volts(cell, inputs, outputs, run.stdout)
        cache.put(key, volts)
    return inputs, outputs, levels(cell, inputs, outputs, volts)


def cell_arcs(cell):
    """Truth table, checked functions and timing arcs of a kit cell.

    The function written for an output is the one in config/cells.toml, once the DC
    truth table has matched it on every vector.
    """
    inputs, outputs, table = truth_table(cell)
    spec = cell_spec(cell)
    functions = {}
    for position, name in enumerate(outputs):
        single = {vector: values[position] for vector, values in table.items()}
        logic.check_function(cell, name, spec.functions[name], inputs, single)
        functions[name] = spec.functions[name]
    return inputs, outputs, table, functions, logic.find_arcs(cell, inputs, outputs, table)


def sdf_condition(when):
    """The SDF form of a Liberty when string, as the kit writes it beside each when: ~ for !, & for *
    and | for +.

    Without it OpenSTA writes both senses of an XOR2 input as IOPATH entries with no COND, and
    read_sdf gives the last one to both. The & is written with no blank beside it, because OpenSTA
    3.1.0's read_sdf matches no arc to a COND with a blank between & and ~, such as FAx1's
    (B & ~CI) | (~B & CI) (DR-57).
    """
    if not re.fullmatch(r"[\w\s!*+()]+", when):
        raise CornerwatchError(f"when {when!r} holds a character that has no SDF form here")
    return re.sub(r"\s*\*\s*", "&", when.replace("!", "~")).replace("+", "|")
