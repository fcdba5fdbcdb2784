# Start aids of the cold operating points: each cell's ladder, and the measurement that chooses it
import math
import time
from pathlib import Path

import numpy as np

from .config import CONFIG, read_toml
from .errors import CornerwatchError
from .ngspice import AIDS, OP_FAILURE

TABLE = CONFIG / "start_aids.toml"

# An aid may move a cell's delay and slew by at most this, in bound units, where the plain start converges
# (architecture, "Stimulus and measurement": the step check's 0.1 and the start's 0.05 of the bound)
LIMIT = 0.05

# Two aids agree, and outvote the plain start, when they lie within this of each other, in ps
AGREE_PS = 0.01

QUANTITY_KEYS = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")

_tables = {}


def read_table(path=None):
    """(default aids, {cell: aids}) of the committed table; every aid must be one of AIDS."""
    path = Path(path or TABLE)
    key = (str(path), path.stat().st_mtime_ns if path.is_file() else None)
    if key in _tables:
        return _tables[key]
    data = read_toml(path)
    if not isinstance(data.get("default"), list) or not isinstance(data.get("cells", {}), dict):
        raise CornerwatchError(f"{path}: needs a list default and a table cells")

    def aids(name, value):
        if not isinstance(value, list) or not all(isinstance(aid, str) for aid in value):
            raise CornerwatchError(f"{path}: {name} is not a list of start aids: {value!r}")
        unknown = [aid for aid in value if aid not in AIDS]
        if unknown:
            raise CornerwatchError(f"{path}: {name} names unknown start aids {', '.join(unknown)}; "
                                   f"known: {', '.join(AIDS)}")
        return tuple(aid for aid in AIDS if aid in value)

    table = (aids("default", data["default"]),
             {cell: aids(cell, value) for cell, value in data.get("cells", {}).items()})
    _tables[key] = table
    return table


def cell_aids(cell, path=None):
    """The start aids of a cell's ladder, in the ladder's order: the cell's measured ones, or the default
    for a cell that has none measured."""
    default, cells = read_table(path)
    return cells.get(cell, default)


def reference(plain, aided):
    """(reference, ambiguity, basis) of one quantity at one point where the plain start converged.

    The reference is the plain start's value, or, where two aids agree with each other within AGREE_PS
    and the plain start lies further than that from their mean, that mean; the plain start's distance
    from it is then its ambiguity. Of several such pairs the closest pair is taken. Two aids that share
    a change (klu+shunt with klu or with shunt) are no pair: the shunt and klu+shunt agree because both
    carry the shunt, and at 47 of FAx1 R's cold quantities they would outvote a plain start that warm and
    klu agree with.
    """
    if not math.isfinite(plain):
        raise CornerwatchError("the reference needs the plain start's value")
    pairs = []
    names = sorted(name for name, value in aided.items() if math.isfinite(value))
    for k, first in enumerate(names):
        for second in names[k + 1:]:
            if set(first.split("+")) & set(second.split("+")):
                continue
            gap = abs(aided[first] - aided[second])
            mean = (aided[first] + aided[second]) / 2
            if gap <= AGREE_PS and abs(plain - mean) > AGREE_PS:
                pairs.append((gap, first, second, mean))
    if not pairs:
        return plain, 0.0, "plain"
    _, first, second, mean = min(pairs)
    return mean, abs(plain - mean), f"{first} and {second}"


def bound_units(value, ref):
    return abs(value - ref) / max(0.05 * abs(ref), 2.0)


def point_values(result):
    """{(output, quantity): ps} of one run's result, or None where it failed."""
    if "failed" in result:
        return None
    return {(output, quantity): float(values[quantity]) for output, values in result.items()
            if isinstance(values, dict) and output != "op" for quantity in QUANTITY_KEYS if quantity in values}


def effects(cases):
    """Per cell, each aid's worst change against the reference, and the plain start's ambiguity.

    cases: [{"cell", "at", "plain": values or None, "aids": {aid: values or None}}], values as point_values
    gives them. Only points where the plain start converged count. Returns {cell: {"points", "plain",
    "aids": {aid: {"worst", "where", "points"}}, "ambiguous", "ambiguity"}}.
    """
    found = {}
    for case in cases:
        cell = found.setdefault(case["cell"], {"points": 0, "plain": 0, "ambiguous": 0, "ambiguity": 0.0,
                                               "ambiguity_where": None,
                                               "aids": {aid: {"worst": None, "where": None, "points": 0}
                                                        for aid in case["aids"]}})
        cell["points"] += 1
        plain = case["plain"]
        if plain is None:
            continue
        cell["plain"] += 1
        for aid, values in case["aids"].items():
            if values is not None:
                cell["aids"].setdefault(aid, {"worst": None, "where": None, "points": 0})["points"] += 1
        for key, value in plain.items():
            aided = {aid: values[key] for aid, values in case["aids"].items()
                     if values is not None and key in values}
            ref, ambiguity, basis = reference(value, aided)
            if basis != "plain":
                cell["ambiguous"] += 1
                if ambiguity > cell["ambiguity"]:
                    cell["ambiguity"], cell["ambiguity_where"] = ambiguity, (case["at"], key, basis)
            for aid, other in aided.items():
                error = bound_units(other, ref)
                entry = cell["aids"][aid]
                if entry["worst"] is None or error > entry["worst"]:
                    entry["worst"], entry["where"] = error, (case["at"], key, other, ref)
    return found


def kept_aids(cell_effects, limit=LIMIT):
    """The aids of a cell whose worst change is measured and at most the limit, in the ladder's order."""
    return tuple(aid for aid in AIDS if cell_effects["aids"].get(aid, {}).get("worst") is not None
                 and cell_effects["aids"][aid]["worst"] <= limit)


def table_text(kept, run, default=("warm",)):
    """The committed table of each measured cell's aids."""
    lines = [f"# Start aids of each cell's ladder. Written by `cornerwatch start-aids` in {run}; do not edit.",
             "# A cell takes the aids whose measured change of delay and slew, where its plain start converges,",
             f"# is at most {LIMIT:g} bound units (doc/results/start_aids.md). A cell not measured takes the default,",
             "# the warm .nodeset start that the characterisation used before the ladder.",
             "", f"default = [{', '.join(repr(aid).replace(chr(39), chr(34)) for aid in default)}]", "", "[cells]"]
    for cell in sorted(kept):
        lines.append(f"{cell} = [{', '.join(chr(34) + aid + chr(34) for aid in kept[cell])}]")
    return "\n".join(lines) + "\n"
