# Failed points run again
import time
from pathlib import Path

from . import arcs as arcs_module
from . import kit, kitlib
from .characterise import new_design, playback_entry, record, sessions_for
from .errors import CornerwatchError
from .measure import Thresholds
from .spice import Simulator
from .store import QUANTITIES, require_cell_surfaces
from .tables import markdown


def log(message):
    print(f"[replay] {message}", flush=True)


def failed_points(cell, metadata, source):
    """Each related pin's failed points, in the order first recorded, from a cell's surfaces or baseline."""
    points = {}
    for number, failure in enumerate(metadata.get("failures", [])):
        at = failure.get("at") if isinstance(failure, dict) else None
        if (not isinstance(failure, dict) or not isinstance(failure.get("pin"), str) or not isinstance(at, list)
                or len(at) != 4 or not all(isinstance(value, (int, float)) for value in at)):
            raise CornerwatchError(f"{source.describe()}: {cell} failure {number} is garbled: {failure!r}")
        pin_points = points.setdefault(failure["pin"], [])
        if tuple(at) not in pin_points:
            pin_points.append(tuple(float(value) for value in at))
    return points


def replay_cell(cell, process, set_name, simulator, build=kit.BUILD, root=None, budget=None):
    """Run every failed point of a cell again on every side state of its pin, with the start of this code,
    and play it back against the cell's committed surfaces; one row a related pin."""
    surfaces, metadata, source = require_cell_surfaces(cell, process, set_name, build, root, budget)
    points = failed_points(cell, metadata, source)
    if not points:
        return []
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
    rows = []
    for pin, pin_points in points.items():
        pin_arcs = [arc for arc in cell_arcs if arc.related_pin == pin]
        if not pin_arcs:
            raise CornerwatchError(f"{source.describe()}: {cell} records a failed point on pin {pin}, which has no arc")
        design = new_design(cell, process, pin, pin_arcs, inputs, outputs, table, None)
        design.surfaces = {(arc.name, quantity): surfaces[f"{arc.name}/{quantity}"]
                           for arc in pin_arcs for quantity in QUANTITIES}
        design.points = list(pin_points)
        design.measured = [{} for _ in pin_points]
        sessions, owners = sessions_for(design, list(range(len(pin_points))), lambda i: design.states)
        seeded_before = len(simulator.seeded)
        record(design, owners, simulator.run(sessions))
        warm = sum(1 for *_, converged in simulator.seeded[seeded_before:] if converged)

        # Play each arc back at the replayed points
        names = [f"failed {k}" for k in range(len(pin_points))]
        entries = [playback_entry(arc, design.surfaces, design.points, design.measured, names) for arc in pin_arcs]
        worst = max(entries, key=lambda entry: entry["worst"])
        still = sum(1 for measured in design.measured if any("failed" in result for result in measured.values()))
        where = "-"
        if worst["point"]:
            vdd, temp, slew, load = worst["point"]["at"]
            arc = pin_arcs[entries.index(worst)].name
            where = f"{arc} {worst['quantity']} at {vdd:.3g} V, {temp:.4g} C, {slew:.4g} ps, {load:.4g} fF"
        rows.append([cell, pin, str(len(pin_points)), str(warm), str(still),
                     f"{worst['worst']:.2f}" if worst["point"] else "-", where, source.run])
    return rows


def write_replay(job, process, cells, workers=None, build=kit.BUILD, root=None, run="the last replay"):
    header = kitlib.read_header(kitlib.find_cell(cells[0]))
    simulator = Simulator(Thresholds.from_header(header), workers=workers, cache=Path(build) / "cache",
                          runs=Path(build) / "runs" / "replay")
    started = time.time()
    rows = []
    for cell in cells:
        found = replay_cell(cell, process, job["set"], simulator, build, root, job["budget"])
        log(f"{cell} on {process}: {sum(int(row[2]) for row in found)} failed points run again")
        rows.extend(found)
    text = (f"# Failed points of the {job['set']} set run again, {process}\n\n"
            f"Made by `cornerwatch replay` in {run}. Each point that a cell's surfaces record as failed is run "
            f"again on every side state of its pin, where a run whose operating point fails starts from a warmer run's, "
            f"and played back against those surfaces, in bound units (1.0 is 5 % or 2 ps, whichever is larger).\n\n"
            + markdown(["cell", "pin", "points", "runs started from a warmer point", "points still failed", "worst",
                        "at", "surfaces of"], rows))
    out = Path(build) / "reports" / job["set"]
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"replay_{process}.md"
    path.write_text(text)
    print(text, flush=True)
    log(f"wrote {path} in {time.time() - started:.0f} s")
    return rows
