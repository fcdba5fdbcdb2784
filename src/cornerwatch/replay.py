# Failed points run again
import time
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import kit, kitlib, ngspice, sampling
from .characterise import FINE_PERCENT, FINE_PS, FINE_STEP, new_design, playback_entry, record, sessions_for
from .config import ROOT
from .errors import CornerwatchError
from .measure import Thresholds
from .spice import Simulator
from .store import QUANTITIES, cell_surfaces, require_cell_surfaces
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


def progress(done, total, elapsed):
    """Progress of a large batch of sessions, with the time left in it."""
    log(f"{done} of {total} sessions of this batch, about {elapsed / done * (total - done) / 60:.1f} min left in it")


def publish(build, set_name, name, text, started):
    """Write a report of the set, print it and log where it went."""
    out = Path(build) / "reports" / set_name
    out.mkdir(parents=True, exist_ok=True)
    path = out / name
    path.write_text(text)
    print(text, flush=True)
    log(f"wrote {path} in {time.time() - started:.0f} s")


def failed_runs(cell, metadata, source):
    """The recorded failed runs as {(pin, state, at)}, each run once."""
    runs = set()
    for number, failure in enumerate(metadata.get("failures", [])):
        if not isinstance(failure.get("state"), str):
            raise CornerwatchError(f"{source.describe()}: {cell} failure {number} names no side state: {failure!r}")
        runs.add((failure["pin"], failure["state"], tuple(float(value) for value in failure["at"])))
    return runs


def run_outcomes(runs, started_entries, measured_of):
    """The outcome of each recorded failed run now: 'plain', the aid that started it, or 'failed: reason'.

    started_entries are the simulator's (session, window, aid, converged, reason) of this replay, and
    measured_of(pin, state, at) is the run's result now.
    """
    aids = {}
    for session, window, aid, converged, reason in started_entries:
        at = (float(window.vdd), float(session.temp), float(window.slew), float(window.load))
        aids[session.pin, session.state_name, at] = aid if converged else f"failed: {reason}"
    outcomes = {}
    for run in runs:
        result = measured_of(*run)
        if result is None:
            raise CornerwatchError(f"recorded failed run {run} was not run again")
        started = aids.get(run)
        if "failed" not in result:
            outcomes[run] = started or "plain"
        elif started is None:
            outcomes[run] = f"failed: {result['failed']}"
        elif started.startswith("failed: "):
            # No aid started it: the ladder's last reason
            outcomes[run] = started
        else:
            outcomes[run] = f"failed: started by {started}, then {result['failed']}"
    return outcomes


def replay_cell(cell, process, set_name, simulator, build=kit.BUILD, root=None, budget=None):
    """Run every failed point of a cell again on every side state of its pin through the start ladder of
    this code, and play it back against the cell's committed surfaces; one row a related pin, and the
    outcome of each recorded failed run."""
    surfaces, metadata, source = require_cell_surfaces(cell, process, set_name, build, root, budget)
    points = failed_points(cell, metadata, source)
    if not points:
        return [], {}
    runs = failed_runs(cell, metadata, source)
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
    rows, outcomes = [], {}
    for pin, pin_points in points.items():
        pin_arcs = [arc for arc in cell_arcs if arc.related_pin == pin]
        if not pin_arcs:
            raise CornerwatchError(f"{source.describe()}: {cell} records a failed point on pin {pin}, which has no arc")
        design = pin_design(cell, process, pin, pin_arcs, inputs, outputs, table, surfaces, pin_points)
        sessions, owners = sessions_for(design, list(range(len(pin_points))), lambda i: design.states)
        before = len(simulator.started)
        record(design, owners, simulator.run(sessions))
        names = {state_label(state): state for state in design.states}

        def measured_of(run_pin, state_name, at):
            if run_pin != pin or state_name not in names or at not in design.points:
                return None
            return design.measured[design.points.index(at)].get(names[state_name])

        pin_runs = {run for run in runs if run[0] == pin}
        found = run_outcomes(pin_runs, simulator.started[before:], measured_of)
        outcomes.update(found)

        # Play each arc back at the replayed points
        names_of = [f"failed {k}" for k in range(len(pin_points))]
        entries = [playback_entry(arc, design.surfaces, design.points, design.measured, names_of) for arc in pin_arcs]
        worst = max(entries, key=lambda entry: entry["worst"])
        still = sum(1 for measured in design.measured if any("failed" in result for result in measured.values()))
        where = "-"
        if worst["point"]:
            vdd, temp, slew, load = worst["point"]["at"]
            arc = pin_arcs[entries.index(worst)].name
            where = f"{arc} {worst['quantity']} at {vdd:.3g} V, {temp:.4g} C, {slew:.4g} ps, {load:.4g} fF"
        counts = {}
        for outcome in found.values():
            key = "failed" if outcome.startswith("failed") else outcome
            counts[key] = counts.get(key, 0) + 1
        rows.append([cell, pin, str(len(pin_points)), str(len(pin_runs)),
                     ", ".join(f"{key} {count}" for key, count in sorted(counts.items()) if key != "failed") or "-",
                     str(counts.get("failed", 0)), str(still),
                     f"{worst['worst']:.2f}" if worst["point"] else "-", where, source.run])
    return rows, outcomes


def write_replay(job, process, cells, workers=None, build=kit.BUILD, root=None, run="the last replay"):
    header = kitlib.read_header(kitlib.find_cell(cells[0]))
    simulator = Simulator(Thresholds.from_header(header), workers=workers, cache=Path(build) / "cache",
                          runs=Path(build) / "runs" / "replay", report=progress)
    started = time.time()
    rows, failed, absent = [], [], []
    for cell in cells:
        if cell_surfaces(cell, process, job["set"], build, root, job["budget"]) is None:
            log(f"{cell} has no surfaces on {process}, so it has no failed runs there to run again")
            absent.append(cell)
            continue
        found, outcomes = replay_cell(cell, process, job["set"], simulator, build, root, job["budget"])
        log(f"{cell} on {process}: {sum(int(row[2]) for row in found)} failed points run again")
        rows.extend(found)
        for (pin, state, at), outcome in sorted(outcomes.items()):
            if outcome.startswith("failed"):
                vdd, temp, slew, load = at
                failed.append([cell, pin, state, f"{vdd:.4g} V, {temp:.4g} C, {slew:.4g} ps, {load:.4g} fF",
                               outcome[len("failed: "):]])
    text = (f"# Failed points of the {job['set']} set run again, {process}\n\n"
            f"Made by `cornerwatch replay` in {run}. Each point that a cell's surfaces record as failed is run "
            f"again on every side state of its pin, where a run whose plain start fails goes through its cell's "
            f"start aids in turn, and played back against those surfaces, in bound units (1.0 is 5 % or 2 ps, "
            f"whichever is larger). A recorded failed run is one side state at one point; its outcome now is the "
            f"plain start, the aid that started it, or failed with its last reason (listed below the table).\n\n"
            + markdown(["cell", "pin", "points", "recorded failed runs", "now started by", "still failed",
                        "points with a failed run", "worst", "at", "surfaces of"], rows))
    if absent:
        text += f"\nNot characterised on {process}, so not run again here: {', '.join(absent)}.\n"
    if failed:
        text += ("\n## Recorded failed runs that still fail\n\n"
                 + markdown(["cell", "pin", "side state", "at", "last reason"], failed))
    publish(build, job["set"], f"replay_{process}.md", text, started)
    return rows


# Step check of runs started by a start aid

STEP_QUANTITIES = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")


def seeded_runs(cell, metadata, source):
    """Each related pin's runs that a start aid started, as {pin: [(state, at)]}, from the metadata's
    start record (store.start_records)."""
    runs = {}
    for number, entry in enumerate(metadata.get("starts", [])):
        at = entry.get("at") if isinstance(entry, dict) else None
        if (not isinstance(entry, dict) or not isinstance(entry.get("pin"), str) or not isinstance(entry.get("state"), str)
                or not isinstance(entry.get("converged"), bool) or not isinstance(at, list) or len(at) != 4
                or not all(isinstance(value, (int, float)) for value in at)):
            raise CornerwatchError(f"{source.describe()}: {cell} started run {number} is garbled: {entry!r}")
        if entry["converged"]:
            runs.setdefault(entry["pin"], []).append((entry["state"], tuple(float(value) for value in at)))
    return runs


def pick_seeded(runs):
    """The run that a pin's step check takes: the lowest supply, then the coldest, the smallest slew and load,
    then the first side state by name."""
    if not runs:
        raise CornerwatchError("no run started by a start aid to check")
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
    """One case a related pin that a start aid started a run of: (cell, pin, run described,
    session at the characterisation step, session at the fine step, surfaces' run)."""
    surfaces, metadata, source = require_cell_surfaces(cell, process, set_name, build, root, budget)
    runs = seeded_runs(cell, metadata, source)
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
    cases = []
    for pin in sorted(runs):
        state_name, point = pick_seeded(runs[pin])
        pin_arcs = [arc for arc in cell_arcs if arc.related_pin == pin]
        design = pin_design(cell, process, pin, pin_arcs, inputs, outputs, table, surfaces, [point])
        states = [state for state in design.states if state_label(state) == state_name]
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
        return [cell, pin, where, steps, "-", "-", "not a check: " + ", ".join(f"the {name} run started plain"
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
        log(f"{cell} on {process}: {len(found)} pins with a point started by a start aid")
        cases.extend(found)

    # Run every case at both steps at once; each run must be started by an aid again
    results = simulator.run([session for case in cases for session in case[3:5]])
    rows = [seeded_step_row(case, [results[2 * k][0], results[2 * k + 1][0]], simulator.started)
            for k, case in enumerate(cases)]
    text = (f"# Step check of points started by a start aid, {job['set']} set, {process}\n\n"
            f"Made by `cornerwatch seeded-step` in {run}. For each related pin whose surfaces record a run that "
            f"a start aid started, the run of lowest supply (then coldest, smallest slew and load) "
            f"is simulated again at the characterisation step and at {FINE_STEP:g} ps, each with no cache and each "
            f"through the cell's start ladder again, and every output delay and slew is compared with the fine-step "
            f"check's limit ({FINE_PERCENT:g} % or {FINE_PS:g} ps, whichever is larger). A run that converges on "
            f"the plain start is not a check of the aided start and is said so.\n\n"
            + markdown(["cell", "pin", "run", "step (ps)", "quantity nearest its limit (step / fine, ps)",
                        "difference / limit (ps)", "status", "surfaces of"], rows))
    publish(build, job["set"], f"seeded_step_{process}.md", text, started)
    failed = [row for row in rows if row[6] != "passed"]
    if failed:
        raise CornerwatchError(f"{len(failed)} pins fail the step check of their seeded point: "
                               + ", ".join(f"{row[0]} {row[1]}" for row in failed))
    return rows


# Measurement of the start aids

# Recorded failed runs tried a cell and model file, the first in the file's order
FAILED_CAP = 100

# Cold points a cell where each aid's effect is measured, and FAx1 R's, whose runs fail most
COLD_POINTS = 24
COLD_POINTS_OF = {"FAx1_ASAP7_75t_R": 48}
COLD_SUPPLY = (0.40, 0.50)
COLD_TEMP = -40.0


def state_label(state):
    """A side state's name as a session and the recorded runs give it."""
    return "".join(f"{pin}{value}" for pin, value in state) or "none"


def one_run_sessions(cell, process, runs, surfaces):
    """A one-point session of each (pin, state name, at) run, with windows from the cell's surfaces."""
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
    sessions = []
    for pin, state_name, at in runs:
        pin_arcs = [arc for arc in cell_arcs if arc.related_pin == pin]
        design = pin_design(cell, process, pin, pin_arcs, inputs, outputs, table, surfaces, [at])
        states = [state for state in design.states if state_label(state) == state_name]
        if len(states) != 1:
            raise CornerwatchError(f"{cell} pin {pin} has no side state {state_name}")
        sessions.append(sessions_for(design, [0], lambda i: states)[0][0])
    return sessions


def cold_runs(cell, metadata, count):
    """count runs (pin, state name, at) of a cell at -40 C and 0.40 to 0.50 V, each chosen from a seed of the
    cell's name alone: pin and side state, supply, and slew and load spread logarithmically over the kit's
    index ranges."""
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
    choices = []
    for arc in cell_arcs:
        design = new_design(cell, metadata["process"], arc.related_pin, [arc], inputs, outputs, table, None)
        for state in design.states:
            name = state_label(state)
            if (arc.related_pin, name) not in choices:
                choices.append((arc.related_pin, name))
    rng = np.random.default_rng(sampling.design_seed(cell, "start aids") & 0xFFFFFFFF)
    index_1, index_2 = metadata["index_1"], metadata["index_2"]
    runs = []
    for _ in range(count):
        pin, state = choices[int(rng.integers(len(choices)))]
        vdd = float(rng.uniform(*COLD_SUPPLY))
        slew = float(index_1[0] * (index_1[-1] / index_1[0]) ** rng.uniform())
        load = float(index_2[0] * (index_2[-1] / index_2[0]) ** rng.uniform())
        runs.append((pin, state, (vdd, COLD_TEMP, slew, load)))
    return runs


def aid_outcomes(simulator, sessions):
    """Each session's result with the plain start and with each aid of AIDS alone, as
    {"plain": [result], aid: [result or None where the aid gives no start]}."""
    outcomes = {"plain": [outcome[0] for outcome in simulator.run_once(sessions)]}
    for aid in ngspice.AIDS:
        single = dict(enumerate(sessions))
        last = {}
        started = simulator.aided_sessions(aid, single, last)
        order = sorted(started)
        results = [None] * len(sessions)
        for k, outcome in zip(order, simulator.run_once([started[k][0] for k in order])):
            results[k] = outcome[0]
        outcomes[aid] = results
        log(f"  {aid}: {sum(1 for r in results if r is not None and 'failed' not in r)} of {len(sessions)} ran")
    return outcomes


def write_start_aids(job, cells, processes, workers=None, build=kit.BUILD, root=None, run="the last measurement",
                     out=None, table=None):
    """Measure each start aid: the recorded failed runs that it converges, and its change of delay and slew
    at cold points where the plain start converges; write doc/results/start_aids.md and the table of each
    measured cell's aids."""
    from . import start_aids
    header = kitlib.read_header(kitlib.find_cell(cells[0]))
    simulator = Simulator(Thresholds.from_header(header), workers=workers, cache=Path(build) / "cache",
                          runs=Path(build) / "runs" / "start_aids", aids=(), report=progress)
    started = time.time()

    # The recorded failed runs of each cell and model file, each aid alone
    converged_rows, failing = [], {}
    for cell in cells:
        for process in processes:
            found = cell_surfaces(cell, process, job["set"], build, root, job["budget"])
            if found is None:
                continue
            surfaces, metadata, source = found
            runs = sorted(failed_runs(cell, metadata, source), key=lambda run: (run[2], run[0], run[1]))
            if not runs:
                continue
            failing[cell, process] = failing.get((cell, process), 0) + len(runs)
            tried = runs[:FAILED_CAP]
            log(f"{cell} on {process}: {len(tried)} of {len(runs)} recorded failed runs, each aid alone")
            outcomes = aid_outcomes(simulator, one_run_sessions(cell, process, tried, surfaces))
            counts = {name: sum(1 for result in results if result is not None and "failed" not in result)
                      for name, results in outcomes.items()}
            converged_rows.append([cell, process, str(len(runs)), str(len(tried)),
                                   *(str(counts[name]) for name in ("plain", *ngspice.AIDS))])

    # Each aid's change at cold points where the plain start converges, on each cell given: on the model file
    # where it records most failed runs, or on the first of the processes given where it records none
    cases, where = [], {}
    for cell in cells:
        recorded = [p for c, p in failing if c == cell]
        process = max(recorded, key=lambda p: failing[cell, p]) if recorded else processes[0]
        found = cell_surfaces(cell, process, job["set"], build, root, job["budget"])
        if found is None:
            raise CornerwatchError(f"{cell} has no surfaces on {process} to measure the start aids on")
        surfaces, metadata, source = found
        runs = cold_runs(cell, metadata, COLD_POINTS_OF.get(cell, COLD_POINTS))
        where[cell] = process
        log(f"{cell} on {process}: {len(runs)} cold points, plain and each aid")
        outcomes = aid_outcomes(simulator, one_run_sessions(cell, process, runs, surfaces))
        for k, (pin, state, at) in enumerate(runs):
            cases.append({"cell": cell, "at": (pin, state, at),
                          "plain": start_aids.point_values(outcomes["plain"][k]),
                          "aids": {aid: None if outcomes[aid][k] is None else start_aids.point_values(outcomes[aid][k])
                                   for aid in ngspice.AIDS}})
    measured = start_aids.effects(cases)
    effect_rows, kept = [], {}
    for cell, entry in measured.items():
        kept[cell] = start_aids.kept_aids(entry)
        cells_of = []
        for aid in ngspice.AIDS:
            figure = entry["aids"][aid]
            cells_of.append("-" if figure["worst"] is None else f"{figure['worst']:.3f} ({figure['points']})")
        ambiguity = "-"
        if entry["ambiguity_where"]:
            (pin, state, at), key, basis = entry["ambiguity_where"]
            ambiguity = (f"{entry['ambiguous']}, worst {entry['ambiguity']:.3f} ps ({key[0]} {key[1]}, {pin} {state} "
                         f"at {at[0]:.4g} V, {at[3]:.4g} fF, {at[2]:.4g} ps; reference of {basis})")
        effect_rows.append([cell, where[cell], str(entry["points"]), str(entry["plain"]), *cells_of, ambiguity,
                            ", ".join(kept[cell]) or "none"])
    worst_rows = []
    for cell, entry in measured.items():
        for aid in ngspice.AIDS:
            figure = entry["aids"][aid]
            if figure["where"]:
                (pin, state, at), key, value, ref = figure["where"]
                worst_rows.append([cell, aid, f"{figure['worst']:.3f}", f"{key[0]} {key[1]}", f"{value:.3f}",
                                   f"{ref:.3f}", f"{pin} {state} at {at[0]:.4g} V, {at[1]:.4g} C, {at[2]:.4g} ps, "
                                                 f"{at[3]:.4g} fF"])
    names = ["plain", *ngspice.AIDS]
    text = (f"# Start aids of the cold operating points, {job['set']} set\n\n"
            f"Made by `cornerwatch start-aids` in {run}. The aids are the warm `.nodeset` start (the node "
            f"voltages of the same run at 25, 75 or 125 C), `.option klu`, `.option rshunt=1e12`, both, and the DC "
            f"continuation (the input swept from the supply to 0 V in a `dc` run from the held-high operating point, "
            f"then `.ic` of every node at its end, in {ngspice.SWEEP_STEPS} steps). A start fails when its operating "
            f"point does not converge, an output lies more than 10 % of the supply off the rail of its input state, "
            f"or a supply or input source carries more than {ngspice.SOURCE_LIMIT * 1e3:g} mA.\n\n"
            f"## Recorded failed runs that each start converges\n\n"
            f"The runs that the cells' surfaces record as failed (one side state at one point), at most {FAILED_CAP} "
            f"a cell and model file, the first by supply, run again with each start alone; the count of runs that give a value.\n\n"
            + markdown(["cell", "process", "recorded failed runs", "tried", *names], converged_rows)
            + f"\n## Change of delay and slew where the plain start converges\n\n"
              f"At cold points of each cell ({COLD_POINTS} a cell, "
              f"{', '.join(f'{c} {n}' for c, n in COLD_POINTS_OF.items())}; -40 C, {COLD_SUPPLY[0]:.2f} to "
              f"{COLD_SUPPLY[1]:.2f} V, pin, side state, slew and load from a seed of the cell's name), on the model "
              f"file where it records most failed runs, or on {processes[0]} where it records none. Each aid's worst change of every output's delay and slew "
              f"against the reference, in bound units (1.0 is 5 % or 2 ps, whichever is larger), over the points "
              f"where the plain start and the aid converge (their count in brackets). The reference is the plain "
              f"start's value, or, where two aids agree within {start_aids.AGREE_PS:g} ps and the plain start lies "
              f"further from their mean, that mean, and the plain start's distance from it is its ambiguity. An aid "
              f"whose worst change is past {start_aids.LIMIT:g} is left out of the cell's ladder.\n\n"
            + markdown(["cell", "process", "cold points", "plain converged", *ngspice.AIDS,
                        "quantities with an aid-pair reference", "aids kept"], effect_rows)
            + "\n### Where each aid's worst change lies\n\n"
            + markdown(["cell", "aid", "worst", "quantity", "aid (ps)", "reference (ps)", "run"], worst_rows))
    out = Path(out or ROOT / "doc" / "results")
    out.mkdir(parents=True, exist_ok=True)
    (out / "start_aids.md").write_text(text)
    print(text, flush=True)
    table = Path(table or start_aids.TABLE)
    table.write_text(start_aids.table_text(kept, run))
    log(f"wrote {out / 'start_aids.md'} and {table} in {time.time() - started:.0f} s")
    return converged_rows, effect_rows, kept
