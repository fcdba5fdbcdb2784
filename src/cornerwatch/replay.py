# Failed points run again
import time
from pathlib import Path

from . import arcs as arcs_module
from . import kit, kitlib
from .characterise import FINE_PERCENT, FINE_PS, FINE_STEP, new_design, playback_entry, record, sessions_for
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


def pin_design(cell, process, pin, pin_arcs, inputs, outputs, table, surfaces, points):
    """A pin's design at the given points, with the cell's stored surfaces for the window estimates."""
    design = new_design(cell, process, pin, pin_arcs, inputs, outputs, table, None)
    design.surfaces = {(arc.name, quantity): surfaces[f"{arc.name}/{quantity}"]
                       for arc in pin_arcs for quantity in QUANTITIES}
    design.points = list(points)
    design.measured = [{} for _ in design.points]
    return design


def publish(build, set_name, name, text, started):
    """Write a report of the set, print it and log where it went."""
    out = Path(build) / "reports" / set_name
    out.mkdir(parents=True, exist_ok=True)
    path = out / name
    path.write_text(text)
    print(text, flush=True)
    log(f"wrote {path} in {time.time() - started:.0f} s")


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
        design = pin_design(cell, process, pin, pin_arcs, inputs, outputs, table, surfaces, pin_points)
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
    publish(build, job["set"], f"replay_{process}.md", text, started)
    return rows


# Step check of runs started from a warmer point

STEP_QUANTITIES = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")


def seeded_runs(cell, metadata, source):
    """Each related pin's runs that started from a warmer operating point and converged, as {pin: [(state, at)]}."""
    runs = {}
    for number, entry in enumerate(metadata.get("seeded", [])):
        at = entry.get("at") if isinstance(entry, dict) else None
        if (not isinstance(entry, dict) or not isinstance(entry.get("pin"), str) or not isinstance(entry.get("state"), str)
                or not isinstance(entry.get("converged"), bool) or not isinstance(at, list) or len(at) != 4
                or not all(isinstance(value, (int, float)) for value in at)):
            raise CornerwatchError(f"{source.describe()}: {cell} seeded run {number} is garbled: {entry!r}")
        if entry["converged"]:
            runs.setdefault(entry["pin"], []).append((entry["state"], tuple(float(value) for value in at)))
    return runs


def pick_seeded(runs):
    """The run that a pin's step check takes: the lowest supply, then the coldest, the smallest slew and load,
    then the first side state by name."""
    if not runs:
        raise CornerwatchError("no run started from a warmer point to check")
    return min(runs, key=lambda run: (*run[1], run[0]))


def compare_steps(coarse, fine):
    """Rows (output, quantity, coarse ps, fine ps, limit ps, passed) of every output quantity of one run at the
    characterisation step and at the fine step, with the fine-step check's limit."""
    for name, result in (("characterisation step", coarse), ("fine step", fine)):
        if "failed" in result:
            raise CornerwatchError(f"the run at the {name} failed: {result['failed']}")
    rows = []
    for output in sorted(name for name in fine if name != "op"):
        for quantity in STEP_QUANTITIES:
            if quantity not in fine[output] or quantity not in coarse.get(output, {}):
                raise CornerwatchError(f"output {output} has no {quantity} at both steps")
            first, second = float(coarse[output][quantity]), float(fine[output][quantity])
            limit = max(FINE_PERCENT / 100 * abs(second), FINE_PS)
            rows.append((output, quantity, first, second, limit, bool(abs(first - second) <= limit)))
    return rows


def seeded_step_cases(cell, process, set_name, build=kit.BUILD, root=None, budget=None):
    """One case a related pin that started a run from a warmer operating point: (cell, pin, run described,
    session at the characterisation step, session at the fine step, surfaces' run)."""
    surfaces, metadata, source = require_cell_surfaces(cell, process, set_name, build, root, budget)
    runs = seeded_runs(cell, metadata, source)
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
    cases = []
    for pin in sorted(runs):
        state_name, point = pick_seeded(runs[pin])
        pin_arcs = [arc for arc in cell_arcs if arc.related_pin == pin]
        design = pin_design(cell, process, pin, pin_arcs, inputs, outputs, table, surfaces, [point])
        states = [state for state in design.states if "".join(f"{name}{value}" for name, value in state) == state_name]
        if len(states) != 1:
            raise CornerwatchError(f"{source.describe()}: {cell} pin {pin} has no side state {state_name}")
        coarse, fine = (sessions_for(design, [0], lambda i: states, step=step)[0][0] for step in (None, FINE_STEP))
        vdd, temp, slew, load = point
        cases.append((cell, pin, f"{state_name} at {vdd:.4g} V, {temp:.4g} C, {slew:.4g} ps, {load:.4g} fF",
                      coarse, fine, source.run))
    return cases


def seeded_step_row(case, results, seeded):
    """The report row of one case from its two results and the simulator's seeded runs."""
    cell, pin, where, coarse, fine, run = case
    steps = f"{coarse.windows[0].step:.3g} / {fine.windows[0].step:.3g}"
    cold = [name for name, session in (("characterisation step", coarse), ("fine step", fine))
            if not any(entry[0] == session and entry[3] for entry in seeded)]
    if cold:
        return [cell, pin, where, steps, "-", "-", "not a check: " + ", ".join(f"the {name} run started cold"
                                                                             for name in cold), run]
    try:
        compared = compare_steps(*results)
    except CornerwatchError as error:
        return [cell, pin, where, steps, "-", "-", f"failed: {error}", run]
    worst = max(compared, key=lambda row: abs(row[2] - row[3]) / row[4])
    passed = all(row[5] for row in compared)
    return [cell, pin, where, steps, f"{worst[0]} {worst[1]} {worst[2]:.3f} / {worst[3]:.3f}",
            f"{abs(worst[2] - worst[3]):.3f} / {worst[4]:.3f}", "passed" if passed else "failed", run]


def write_seeded_step(job, process, cells, workers=None, build=kit.BUILD, root=None, run="the last step check"):
    header = kitlib.read_header(kitlib.find_cell(cells[0]))
    simulator = Simulator(Thresholds.from_header(header), workers=workers, use_cache=False,
                          runs=Path(build) / "runs" / "seeded_step")
    started = time.time()
    cases = []
    for cell in cells:
        found = seeded_step_cases(cell, process, job["set"], build, root, job["budget"])
        log(f"{cell} on {process}: {len(found)} pins with a point started from a warmer one")
        cases.extend(found)

    # Run every case at both steps at once; each run must start from a warmer point again
    results = simulator.run([session for case in cases for session in case[3:5]])
    rows = [seeded_step_row(case, [results[2 * k][0], results[2 * k + 1][0]], simulator.seeded)
            for k, case in enumerate(cases)]
    text = (f"# Step check of points started from a warmer one, {job['set']} set, {process}\n\n"
            f"Made by `cornerwatch seeded-step` in {run}. For each related pin whose surfaces record a run that "
            f"started from a warmer operating point, the run of lowest supply (then coldest, smallest slew and load) "
            f"is simulated again at the characterisation step and at {FINE_STEP:g} ps, each with no cache and each "
            f"started from a warmer point again, and every output delay and slew is compared with the fine-step "
            f"check's limit ({FINE_PERCENT:g} % or {FINE_PS:g} ps, whichever is larger). A run that converges cold "
            f"is not a check of the seeded start and is said so.\n\n"
            + markdown(["cell", "pin", "run", "step (ps)", "quantity nearest its limit (step / fine, ps)",
                        "difference / limit (ps)", "status", "surfaces of"], rows))
    publish(build, job["set"], f"seeded_step_{process}.md", text, started)
    failed = [row for row in rows if row[6] != "passed"]
    if failed:
        raise CornerwatchError(f"{len(failed)} pins fail the step check of their seeded point: "
                               + ", ".join(f"{row[0]} {row[1]}" for row in failed))
    return rows
