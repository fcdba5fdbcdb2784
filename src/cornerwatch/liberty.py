# NLDM Liberty writer
import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, kitlib
from .arcs import sdf_condition
from .characterise import kit_estimates
from .config import load_domain
from .errors import CornerwatchError
from .logic import parse_function
from .measure import Thresholds
from .ngspice import Session, plan_window
from .spice import Simulator
from .store import QUANTITIES, RECORD_FILE, cell_surfaces, read_cell_surfaces, read_records, require_cell_surfaces
from .surface import bound_units

# Interpolation share of the bound, and the most points an axis may hold
INTERPOLATION_SHARE = 0.2
MAX_AXIS_POINTS = 16

# Pending rows and the set's record of tables past the share
INTERPOLATION_KEY = "interpolation"
INTERPOLATION_FILE = "interpolation.json"

# Pin capacitance run: input slew in ps
CAPACITANCE_SLEW = 20.0


def log(message):
    print(f"[liberty] {message}", flush=True)


def grid_errors(evaluate, index_1, index_2):
    """Worst interpolation error per interval of each axis, in bound units.

    evaluate(slews, loads) gives the surface at the corner's V and T. Each interval is
    judged at the midpoints of its edges and at the centres of the grid cells beside it.
    """
    index_1, index_2 = np.asarray(index_1, float), np.asarray(index_2, float)
    grid_1, grid_2 = np.meshgrid(index_1, index_2, indexing="ij")
    values = evaluate(grid_1.ravel(), grid_2.ravel()).reshape(grid_1.shape)
    mid_1 = 0.5 * (index_1[:-1] + index_1[1:])
    mid_2 = 0.5 * (index_2[:-1] + index_2[1:])

    # Judge the edge midpoints of each axis
    def errors_at(xs, ys):
        points_1, points_2 = np.meshgrid(xs, ys, indexing="ij")
        exact = evaluate(points_1.ravel(), points_2.ravel()).reshape(points_1.shape)
        return bound_units(kitlib.lookup_grid(index_1, index_2, values, points_1, points_2), exact)
    along_1 = errors_at(mid_1, index_2)
    along_2 = errors_at(index_1, mid_2)
    worst_1 = along_1.max(axis=1)
    worst_2 = along_2.max(axis=0)

    # Charge a cell-centre miss to the axis whose edges beside it miss more
    centres = errors_at(mid_1, mid_2)
    for i in range(len(mid_1)):
        for j in range(len(mid_2)):
            edge_1 = max(along_1[i, j], along_1[i, j + 1])
            edge_2 = max(along_2[i, j], along_2[i + 1, j])
            if edge_1 >= edge_2:
                worst_1[i] = max(worst_1[i], centres[i, j])
            if edge_2 >= edge_1:
                worst_2[j] = max(worst_2[j], centres[i, j])
    return worst_1, worst_2


def refine_grid(evaluators, index_1, index_2, share=INTERPOLATION_SHARE, limit=MAX_AXIS_POINTS):
    """Insert points until bilinear interpolation meets the share on every surface, or the axes are full.

    Each pass takes the interval that misses most, on an axis with room, and inserts one point
    where the interpolation misses most along it, because a bend such as the output slew's turn
    from load-bound to input-bound needs its point at the bend and not at the interval's middle.
    """
    index_1, index_2 = list(map(float, index_1)), list(map(float, index_2))
    narrow = set()
    while True:
        worst_1 = np.zeros(len(index_1) - 1)
        worst_2 = np.zeros(len(index_2) - 1)
        for evaluate in evaluators:
            errors_1, errors_2 = grid_errors(evaluate, index_1, index_2)
            worst_1, worst_2 = np.maximum(worst_1, errors_1), np.maximum(worst_2, errors_2)
        worst = float(max(worst_1.max(), worst_2.max()))

        # Pick the worst interval of an axis with room, the first on a tie
        options = [(errors[interval], axis, interval)
                   for axis, (index, errors) in enumerate(((index_1, worst_1), (index_2, worst_2)))
                   if len(index) < limit for interval in range(len(errors))
                   if errors[interval] > share and (axis, index[interval]) not in narrow]
        if not options:
            return index_1, index_2, worst
        _, axis, interval = max(options, key=lambda option: (option[0], -option[1], -option[2]))
        index = (index_1, index_2)[axis]

        # Leave an interval too narrow for a point written to four decimals
        point = round(peak_along(evaluators, index_1, index_2, axis, interval), 4)
        if not index[interval] < point < index[interval + 1]:
            narrow.add((axis, index[interval]))
            continue
        index.append(point)
        index.sort()


def peak_along(evaluators, index_1, index_2, axis, interval, steps=16):
    """Where inside an interval of one axis the interpolation misses most, over the other axis's points
    and midpoints and over every surface."""
    index = (index_1, index_2)[axis]
    low, high = index[interval], index[interval + 1]
    inside = low + (high - low) * np.arange(1, steps) / steps
    other = np.asarray((index_2, index_1)[axis], dtype=float)
    across = np.concatenate([other, 0.5 * (other[:-1] + other[1:])])
    along, beside = np.meshgrid(inside, across, indexing="ij")
    points = (along, beside) if axis == 0 else (beside, along)
    grid_1, grid_2 = np.meshgrid(index_1, index_2, indexing="ij")
    misses = np.zeros(len(inside))
    for evaluate in evaluators:
        values = evaluate(grid_1.ravel(), grid_2.ravel()).reshape(grid_1.shape)
        exact = evaluate(points[0].ravel(), points[1].ravel()).reshape(along.shape)
        error = bound_units(kitlib.lookup_grid(index_1, index_2, values, *points), exact)
        misses = np.maximum(misses, error.max(axis=1))
    return float(inside[int(np.argmax(misses))])


def table_worst(evaluate, index_1, index_2):
    """Interpolation worst of one table on its grid, in bound units."""
    worst_1, worst_2 = grid_errors(evaluate, index_1, index_2)
    return float(max(worst_1.max(), worst_2.max()))


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list
    outputs: list
    functions: dict
    max_capacitance: float
    capacitance: dict            # pin -> (rise, fall) in fF
    timing: list                 # (arc entry, index_1, index_2, tables, interpolation worst of each table)
    metadata: dict = None
    source: object = None


def covered(arc, corner):
    coverage = arc["coverage"]
    return (coverage["v"][0] <= corner.vdd <= coverage["v"][1]
            and coverage["t"][0] <= corner.temp <= coverage["t"][1])


def stored_at(metadata, key, corner):
    """A baseline's stored entry for a corner of the same name, supply and temperature, else None."""
    entry = metadata.get(f"stored_{key[0]}", {}).get(key[1])
    if entry is None or entry[0]["vdd"] != corner.vdd or entry[0]["temp"] != corner.temp:
        return None
    return entry[1:]


def cell_model(cell, corner, build, set_name="", budget=None):
    """Tables of every arc of a cell at a corner, or None with the arcs that missed.

    A cell with any arc left out is left out whole, because a mapped design
    would use it with an untimed arc. A cell read from a baseline keeps the grids
    of the run's own Liberty where the baseline holds them for the corner.
    """
    surfaces, metadata, source = require_cell_surfaces(cell, corner.process, set_name, build, budget=budget)
    domain = load_domain(metadata["index_2"][0], metadata["index_2"][-1])
    if not domain.contains(corner.vdd, corner.temp):
        raise CornerwatchError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) lies outside the fitted "
                               f"domain {domain.v_min}-{domain.v_max} V, {domain.t_min}-{domain.t_max} C")
    left_out = []
    for arc in metadata["arcs"]:
        if arc["status"] != "passed":
            left_out.append((arc["name"], "; ".join(arc["reasons"])))
        elif not covered(arc, corner):
            left_out.append((arc["name"], f"fitted points do not cover {corner.name}"))
    if left_out:
        return None, left_out

    timing = []
    for arc in metadata["arcs"]:
        def evaluator(surface):
            return lambda slews, loads: surface.evaluate(np.column_stack([
                np.full(len(slews), corner.vdd), np.full(len(slews), corner.temp), slews, loads]))
        evaluators = [evaluator(surfaces[f"{arc['name']}/{quantity}"]) for quantity in QUANTITIES]
        stored = stored_at(metadata, ("grids", (arc["name"], corner.name)), corner)
        if stored:
            index_1, index_2 = stored
        else:
            index_1, index_2, _ = refine_grid(evaluators, metadata["index_1"], metadata["index_2"])
        grid_1, grid_2 = np.meshgrid(index_1, index_2, indexing="ij")
        tables = {quantity: evaluate(grid_1.ravel(), grid_2.ravel()).reshape(grid_1.shape)
                  for quantity, evaluate in zip(QUANTITIES, evaluators)}
        figures = {quantity: table_worst(evaluate, index_1, index_2) for quantity, evaluate in zip(QUANTITIES, evaluators)}
        timing.append((arc, index_1, index_2, tables, figures))
    return CellModel(cell, kit.lef_area(cell), metadata["inputs"], metadata["outputs"], metadata["functions"],
                     float(metadata["index_2"][-1]), {}, timing, metadata, source), []


def measure_capacitance(cells, corner, build, thresholds, workers=None, metadata_of=None):
    """Input pin capacitance at the corner: charge over swing, rise and fall, in fF."""
    sessions, owners = [], []
    for cell in cells:
        metadata = metadata_of[cell] if metadata_of else read_cell_surfaces(cell, corner.process, build)[1]
        inputs, outputs = metadata["inputs"], metadata["outputs"]
        load = float(metadata["index_2"][0])
        for pin in inputs:
            arc = next((arc for arc in metadata["arcs"] if arc["related_pin"] == pin), None)
            if arc is None:
                raise CornerwatchError(f"{cell}: input {pin} has no arc to take a side state from")
            state = parse_state(arc["side_states"][0], [name for name in inputs if name != pin])
            delay, slew = kit_estimates(cell, pin, [arc["output"]], corner.vdd, CAPACITANCE_SLEW, load, corner.process)
            window = plan_window(corner.vdd, CAPACITANCE_SLEW, load, delay, slew)
            levels = output_levels(metadata, pin, dict(state))
            sessions.append(Session(cell, corner.process, corner.temp, pin, state, levels, (window,), save_current=True))
            owners.append((cell, pin))
    results = Simulator(thresholds, workers=workers).run(sessions)
    capacitance = {}
    for (cell, pin), outcome in zip(owners, results):
        result = outcome[0]
        if "failed" in result:
            raise CornerwatchError(f"{cell} pin {pin}: capacitance run failed at {corner.name}: {result['failed']}")
        capacitance.setdefault(cell, {})[pin] = (result["charge"]["rise"] / corner.vdd * 1e15,
                                                 result["charge"]["fall"] / corner.vdd * 1e15)
    return capacitance


def parse_state(name, side_pins):
    """Turn a stored side state such as 'A21B10B21' back into pin values."""
    if name == "none":
        return ()
    state, rest = [], name
    for pin in side_pins:
        if not rest.startswith(pin) or len(rest) < len(pin) + 1 or rest[len(pin)] not in "01":
            raise CornerwatchError(f"side state {name} does not fit pins {side_pins}")
        state.append((pin, int(rest[len(pin)])))
        rest = rest[len(pin) + 1:]
    if rest:
        raise CornerwatchError(f"side state {name} does not fit pins {side_pins}")
    return tuple(state)


def output_levels(metadata, pin, side):
    levels = []
    for output in metadata["outputs"]:
        function = parse_function(metadata["functions"][output])
        low = dict(side, **{pin: 0})
        high = dict(side, **{pin: 1})
        levels.append((output, int(function.evaluate({k: bool(v) for k, v in low.items()})),
                       int(function.evaluate({k: bool(v) for k, v in high.items()}))))
    return tuple(levels)


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def format_library(name, corner, header, models):
    lines = [
        "/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        f"  time_unit : \"{header.time_unit}\";",
        f"  voltage_unit : \"{header.voltage_unit}\";",
        f"  current_unit : \"{header.current_unit}\";",
        f"  leakage_power_unit : \"{header.leakage_power_unit}\";",
        f"  pulling_resistance_unit : \"{header.pulling_resistance_unit}\";",
        f"  capacitive_load_unit ({header.capacitive_load_unit[0]:g}, {header.capacitive_load_unit[1]});",
    ]
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                "default_max_transition"):
        lines.append(f"  {key} : {getattr(header, key):g};")
    lines += [
        f"  nom_process : {header.nom_process:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : {header.nom_process:g};",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
    ]

    # Declare one template per grid shape
    shapes = {}
    for model in models:
        for _, index_1, index_2, _, _ in model.timing:
            shapes.setdefault((len(index_1), len(index_2)), (index_1, index_2))
    for (rows, columns), (index_1, index_2) in sorted(shapes.items()):
        lines += [
            f"  lu_table_template (delay_template_{rows}x{columns}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{numbers(index_1)}\");",
            f"    index_2 (\"{numbers(index_2)}\");",
            "  }",
        ]
    for model in models:
        lines += format_cell(model)
    lines.append("}")
    return "\n".join(lines) + "\n"


def format_cell(model):
    lines = [
        f"  cell ({model.name}) {{",
        f"    area : {model.area:g};",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
    ]
    for pin in model.inputs:
        rise, fall = model.capacitance[pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      capacitance : {max(rise, fall):.6g};",
            f"      rise_capacitance : {rise:.6g};",
            f"      fall_capacitance : {fall:.6g};",
            "    }",
        ]
    for output in model.outputs:
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f"      function : \"{model.functions[output]}\";",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      max_capacitance : {model.max_capacitance:g};",
        ]
        for arc, index_1, index_2, tables, _ in model.timing:
            if arc["output"] != output:
                continue
            lines += [
                "      timing () {",
                f"        related_pin : \"{arc['related_pin']}\";",
                f"        timing_sense : {arc['sense']};",
                "        timing_type : combinational;",
            ]
            if arc["when"]:
                lines.append(f"        when : \"{arc['when']}\";")
                lines.append(f"        sdf_cond : \"{sdf_condition(arc['when'])}\";")
            template = f"delay_template_{len(index_1)}x{len(index_2)}"
            for quantity in QUANTITIES:
                rows = [f"\"{numbers(row)}\"" for row in tables[quantity]]
                lines += [
                    f"        {quantity} ({template}) {{",
                    f"          index_1 (\"{numbers(index_1)}\");",
                    f"          index_2 (\"{numbers(index_2)}\");",
                    "          values ( \\",
                    *[f"            {row}{', ' if k < len(rows) - 1 else ''}\\" for k, row in enumerate(rows)],
                    "          );",
                    "        }",
                ]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def interpolation_misses(library, models, share=INTERPOLATION_SHARE):
    """Tables of a library whose interpolation worst is past the share, with their figures."""
    misses = []
    for model in models:
        for arc, index_1, index_2, _, figures in model.timing:
            for quantity, figure in figures.items():
                if figure > share:
                    misses.append({"library": library, "cell": model.name, "arc": arc["name"], "table": quantity,
                                   "figure": figure, "grid": [len(index_1), len(index_2)]})
    return misses


def interpolation_key(set_name, miss):
    return f"{INTERPOLATION_KEY}:{set_name}/{miss['library']}/{miss['cell']}/{miss['arc']}/{miss['table']}"


def record_interpolation(path, library, worst, misses):
    """Keep each library's interpolation worst and its tables past the share in one file a set."""
    path = Path(path)
    figures = read_interpolation(path) if path.is_file() else {}
    figures[library] = {"worst": worst, "past": misses}
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def read_interpolation(path):
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: no interpolation figures; write the set's libraries first")
    try:
        figures = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CornerwatchError(f"{path}: garbled interpolation figures: {error}") from None
    if not isinstance(figures, dict):
        raise CornerwatchError(f"{path}: garbled interpolation figures: not a mapping of libraries")
    for library, entry in figures.items():
        if (not isinstance(entry, dict) or not isinstance(entry.get("worst"), (int, float))
                or not isinstance(entry.get("past"), list)
                or not all(isinstance(miss, dict) and {"library", "cell", "arc", "table", "figure", "grid"} <= set(miss)
                           for miss in entry["past"])):
            raise CornerwatchError(f"{path}: garbled interpolation figures of {library}")
    return figures


def record_cells(path, library, models):
    """Keep the source, grids and pin capacitance of each written cell, one file a set."""
    path = Path(path)
    records = read_records(path) if path.is_file() else {}
    records[library] = {model.name: {
        "kind": model.source.kind, "run": model.source.run, "path": str(model.source.path),
        "grids": {arc["name"]: [list(index_1), list(index_2)] for arc, index_1, index_2, _, _ in model.timing},
        "capacitance": {pin: list(values) for pin, values in model.capacitance.items()},
    } for model in models}
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(records, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def write_libraries(cells, corners, set_name, build=kit.BUILD, workers=None, budget=None):
    """One library per flavour and corner; returns the written paths and the arcs left out.

    Pin capacitance comes from a baseline where it holds the corner, and from ngspice otherwise.
    """
    written, left_out = [], []
    by_flavour = {}
    for cell in cells:
        by_flavour.setdefault(kit.flavour_of(cell), []).append(cell)
    for corner in corners:
        for flavour, cells_of_flavour in by_flavour.items():
            # A cell characterised on some model files only is written at the corners of those
            members = [cell for cell in cells_of_flavour
                       if cell_surfaces(cell, corner.process, set_name, build, budget=budget) is not None]
            absent = [cell for cell in cells_of_flavour if cell not in members]
            if absent:
                log(f"not written at {corner.name}: {', '.join(absent)}, with no surfaces on {corner.process}")
            if not members:
                raise CornerwatchError(f"no {flavour} cell has surfaces on {corner.process}, so no library of "
                                       f"{corner.name} can be written")
            header = kitlib.read_header(kitlib.find_cell(members[0]))
            thresholds = Thresholds.from_header(header)
            models = []
            for cell in members:
                model, missed = cell_model(cell, corner, build, set_name, budget)
                left_out += [(cell, corner.name, name, reason) for name, reason in missed]
                if model is None:
                    log(f"left out {cell} whole at {corner.name}: {len(missed)} of its arcs missed")
                elif not model.timing:
                    left_out.append((cell, corner.name, "*", "no arc found"))
                else:
                    models.append(model)

            # Take pin capacitance from the baselines, and measure that of the other cells written
            capacitance = {}
            for model in models:
                stored = stored_at(model.metadata, ("capacitance", corner.name), corner)
                if stored:
                    capacitance[model.name] = stored[0]
            measured = [model for model in models if model.name not in capacitance]
            if measured:
                capacitance.update(measure_capacitance([model.name for model in measured], corner, build, thresholds,
                                                       workers, {model.name: model.metadata for model in measured}))
            log(f"{flavour} {corner.name}: pin capacitance of {len(models) - len(measured)} cells from baselines, "
                f"{len(measured)} measured in ngspice")
            for model in models:
                model.capacitance = capacitance[model.name]
            name = f"cornerwatch_{flavour}_{corner.name}"
            path = Path(build) / "lib" / set_name / f"{name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_suffix(f".{os.getpid()}.tmp")
            temporary.write_text(format_library(name, corner, header, models))
            temporary.replace(path)
            written.append(path)
            worst = max((figure for model in models for entry in model.timing for figure in entry[4].values()),
                        default=0.0)
            log(f"wrote {path.relative_to(Path(build).parent)}: {len(models)} cells, "
                f"interpolation worst {worst:.2f} bound units")

            # Name every table whose interpolation is past its share of the bound
            misses = interpolation_misses(name, models)
            for miss in misses:
                log(f"interpolation past its share of {INTERPOLATION_SHARE} in {name}: {miss['cell']} {miss['arc']} "
                    f"{miss['table']} {miss['figure']:.3f} bound units on a {miss['grid'][0]} x {miss['grid'][1]} grid")
            record_interpolation(path.parent / INTERPOLATION_FILE, name, worst, misses)
            record_cells(path.parent / RECORD_FILE, name, models)
    return written, left_out
