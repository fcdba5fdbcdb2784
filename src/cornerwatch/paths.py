# Timed chains against ngspice
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, pathsim, sta
from .chain import WIRE_FF, WIRE_OHMS, WIRE_SEGMENTS, job_chains
from .config import corner_by_name
from .errors import CornerwatchError
from .measure import Thresholds
from .report import PENDING, check_pending, pending_rows, sources_section
from .store import characterised_cells
from .tables import markdown

# Error of STA against ngspice over a whole path, in percent: the specification's bound and the goal
PATH_LIMIT = 10.0
PATH_GOAL = 5.0

KEY = "paths"
EDGES = ("rise", "fall")


def log(message):
    print(f"[paths] {message}", flush=True)


def path_error(sta_ps, spice_ps):
    """Signed error of an STA path delay against ngspice, in percent of ngspice."""
    if not spice_ps > 0:
        raise CornerwatchError(f"ngspice path delay {spice_ps} ps cannot judge an STA delay")
    return 100.0 * (sta_ps - spice_ps) / spice_ps


def within_limit(error):
    return abs(error) <= PATH_LIMIT


def worst_error(rows):
    """The row whose error is largest in size; rows hold an "error" in percent."""
    if not rows:
        raise CornerwatchError("no timed path to judge")
    return max(rows, key=lambda row: abs(row["error"]))


def pieces(chain):
    """Names of the timed pieces of a chain as ngspice splits it: the first cell, the wire, then the other cells."""
    return [name for name, _, _ in pathsim.spans(chain)]


def sta_stages(chain, timing, edge):
    """Delay of each stage of an STA path as the ngspice stages split it: the wire apart from the second cell."""
    receiver = chain.stages[1].name
    delays = {}
    for stage in timing.stages[edge]:
        if stage.instance == receiver:
            delays["wire"] = stage.wire_delay
        delays[stage.instance] = stage.delay + (0.0 if stage.instance == receiver else stage.wire_delay)
    return delays


def stage_slews(chain, study, timed, edge, spice_slews):
    """Each stage's output slew in ps: OpenSTA's own, the enabled arc's at the same input slew and load,
    ngspice's 10 to 90 percent time in the slowest combination, and OpenSTA's with the enabled arcs'
    slews assigned. The wire has no arc: its enabled and assigned slews are those at its far end."""
    nets = {name: end for name, _, end in pathsim.spans(chain)}
    enabled_stages = {stage.instance: stage for stage in study.enabled.stages[edge]}
    timed_stages = {stage.instance: stage for stage in timed.stages[edge]}
    slews = {}
    for own in study.own[edge]:
        if abs(own.propagated - timed_stages[own.instance].output_slew) > 1e-3:
            raise CornerwatchError(f"slew study of the {chain.title}, {chain.sense(study.sense).text}: "
                                   f"{own.instance} output slew {own.propagated:.4f} ps, the timed chain has "
                                   f"{timed_stages[own.instance].output_slew:.4f} ps")
        slews[own.instance] = {"sta": own.propagated, "enabled": own.enabled, "spice": spice_slews[nets[own.instance]],
                               "assigned": enabled_stages[own.instance].output_slew}
    far = chain.stages[1].name
    slews["wire"] = {"sta": timed_stages[far].input_slew, "enabled": enabled_stages[far].input_slew,
                     "spice": spice_slews[nets["wire"]], "assigned": enabled_stages[far].input_slew}
    return {name: slews[name] for name in pieces(chain)}


def time_corner(chain, corner, libraries, folder, cache):
    """Every sense of a chain at one corner, in OpenSTA and in ngspice; returns its rows."""
    thresholds = Thresholds.from_header(sta.library_header(libraries))
    simulated = pathsim.simulate_chain(chain, corner, folder / "ngspice", thresholds, cache=cache)
    rows = []
    for sense in chain.senses:
        timed = sta.run_sta(chain, libraries, folder / "sta" / f"{sense.name}_spef", sense.name)

        # Keep the figures of a sense whose SDF OpenSTA cannot read back; the stage fails on it at the end
        try:
            read, differences = sta.sdf_session(chain, libraries, folder / "sta", sense.name, timed)
            failure = None
        except CornerwatchError as error:
            read, differences, failure = None, None, str(error)
            log(f"{chain.title} at {corner.name}, {sense.text}: SDF round trip failed: {failure}")
        study = sta.slew_study(chain, libraries, folder / "sta" / f"{sense.name}_slews", sense.name)
        for edge in EDGES:
            slowest = simulated["slowest"][sense.name][edge]
            case = next(entry for entry in simulated["cases"]
                        if entry["sense"] == sense.name and entry["combination"] == slowest["combination"])
            others = sorted(entry[edge]["path"] for entry in simulated["cases"] if entry["sense"] == sense.name)
            rows.append({
                "chain": chain.name, "corner": corner.name, "sense": sense.name, "edge": edge,
                "sta": getattr(timed, edge), "sdf": getattr(read, edge) if read else None,
                "round_trip": differences[edge] if differences else None, "sdf_failure": failure,
                "spice": slowest["path"], "combination": slowest["combination"],
                "fastest": slowest["fastest"], "spread": slowest["spread"], "paths": others,
                "error": path_error(getattr(timed, edge), slowest["path"]),
                "sta_stages": sta_stages(chain, timed, edge), "spice_stages": dict(case[edge]["stages"]),
                "enabled_path": getattr(study.enabled, edge),
                "enabled_error": path_error(getattr(study.enabled, edge), slowest["path"]),
                "assigned": list(study.assigned),
                "slews": stage_slews(chain, study, timed, edge, case[edge]["slews"]),
            })
    return rows, simulated


# Report

def stage_words(stage):
    """A stage as the report names it: cell and flavour, with the path pins of a cell that has others."""
    base, _, flavour = stage.cell.partition("_ASAP7_75t_")
    words = f"{base} {flavour}"
    if stage.held or stage.free:
        words += f" {stage.input}"
    if stage.loads:
        words += f" to {stage.output}"
    return words


def chain_description(chain):
    first, second, *middle, last = [stage_words(stage) for stage in chain.stages]
    return (f"{first} drives a {WIRE_SEGMENTS}-segment RC ladder ({WIRE_OHMS / 1000:g} kohm and {WIRE_FF:g} fF in "
            f"all) into {second}, then {', '.join(middle)} and {last} into {chain.output_load:g} fF, from a "
            f"{chain.input_slew:g} ps straight ramp. OpenSTA reads the libraries, the netlist and the wire's SPEF "
            f"with {chain.held_text}. ngspice runs the kit netlists at {chain.swept_text}, and STA is compared "
            f"with the slowest.")


def error_description():
    return (f"The error is STA against ngspice in percent of ngspice; the bound is {PATH_LIMIT:g} % and the "
            f"goal {PATH_GOAL:g} %. The SDF column is a second OpenSTA session that reads the SDF written by the "
            f"first instead of the SPEF.")


def untimed_text(chain, untimed):
    """A sentence naming the corners of this run at which a chain is not timed, with their pending rows."""
    keys = sorted({key for key, _ in untimed.values()})
    reasons = "; ".join(f"{corner}: {reason}" for corner, (_, reason) in untimed.items())
    return (f"The {chain.title} is not timed at {', '.join(untimed)} ({reasons}), and signoff/pending holds "
            f"{', '.join(keys)}.")


def chain_sections(chain, rows, cases, depth):
    """The tables of one chain, under headings of the given depth."""
    heading = "#" * depth
    names = pieces(chain)
    first, second = chain.stages[0].name, chain.stages[1].name
    column = chain.sense_heading

    def label(row):
        return chain.sense(row["sense"]).label

    lines = [f"{heading} Path delays", ""]
    table = [[row["corner"], label(row), row["edge"], f"{row['sta']:.3f}", f"{row['spice']:.3f}",
              f"{row['error']:+.2f} %", row["combination"], f"{row['spread']:.2f}",
              "failed" if row["sdf"] is None else f"{row['sdf']:.3f}",
              "-" if row["round_trip"] is None else f"{row['round_trip']:+.4f}"] for row in rows]
    lines.append(markdown(["corner", column, "input edge", "STA (ps)", "ngspice slowest (ps)", "error",
                           "slowest combination", "spread of the others (ps)", "SDF session (ps)",
                           "SDF minus SPEF (ps)"], table))
    worst = worst_error(rows)
    lines += [f"Worst error {worst['error']:+.2f} % ({worst['corner']}, {chain.sense(worst['sense']).text}, input "
              f"{worst['edge']}) against the bound of {PATH_LIMIT:g} % and the goal of {PATH_GOAL:g} %.", ""]
    failures = dict.fromkeys((row["corner"], chain.sense(row["sense"]).text, row["sdf_failure"])
                             for row in rows if row["sdf_failure"])
    if failures:
        lines += [f"The SDF session failed in {len(failures)} cases, so their SDF round trip is not met:", "",
                  *(f"- {corner}, {text}: {failure}" for corner, text, failure in failures), ""]
    lines += [f"{heading} Stage delays", "",
              f"Each stage from both, in ps: OpenSTA's arc delay ({first} with its own output net, {second} without "
              f"the wire), and ngspice's 50 % to 50 % delay between the stage's input and output nets in the slowest "
              f"combination.", ""]
    table = [[row["corner"], label(row), row["edge"],
              *[f"{row['sta_stages'].get(name, float('nan')):.2f} / {row['spice_stages'][name]:.2f}"
                for name in names]] for row in rows]
    lines.append(markdown(["corner", column, "input edge", *names], table))
    lines += [f"{heading} Slews", "",
              "Each stage's output slew, in ps: OpenSTA's own, that of the arc the case enables at the same input "
              "slew and load (report_dcalc's driver waveform slew), and the 10 to 90 % time of the stage's output "
              "net in ngspice's slowest combination. OpenSTA gives a pin the largest slew of any arc into it, also "
              "of an arc the case disables (a `when` that the held side pin makes false, or an arc from a held side "
              "pin at its zero slew); no variable or command of OpenSTA 3.1.0 tried keeps it out "
              "(`sta_cond_default_arcs_enabled` 0 or 1, `set_logic_zero` for `set_case_analysis`; DR-44). The wire "
              "column is the slew at its far end.", ""]
    table = [[row["corner"], label(row), row["edge"],
              *[f"{row['slews'][name]['sta']:.2f} / "
                + ("-" if name == "wire" else f"{row['slews'][name]['enabled']:.2f}")
                + f" / {row['slews'][name]['spice']:.2f}" for name in names]] for row in rows]
    lines.append(markdown(["corner", column, "input edge", *names], table))
    lines += [f"{heading} Path delay with the enabled arcs' slews", "",
              "A second OpenSTA timing in which, stage by stage from the path input, each output whose enabled arc "
              "gives another slew than OpenSTA's own is given that slew by `set_assigned_transition`, read from "
              "`report_dcalc` at the slews given before it; the path delay is OpenSTA's own report of that "
              "session, and the slew columns are the assigned session's (OpenSTA / ngspice). The bound stays "
              "on OpenSTA's own path delay above.", ""]
    table = [[row["corner"], label(row), row["edge"], f"{row['sta']:.3f}", f"{row['enabled_path']:.3f}",
              f"{row['spice']:.3f}", f"{row['error']:+.2f} %", f"{row['enabled_error']:+.2f} %",
              ", ".join(f"{pin} {edge} {slew:.2f}" for pin, edge, slew in row["assigned"]) or "none",
              " ".join(f"{row['slews'][name]['assigned']:.2f}/{row['slews'][name]['spice']:.2f}"
                       for name in names)] for row in rows]
    lines.append(markdown(["corner", column, "input edge", "STA (ps)", "STA, enabled slews (ps)",
                           "ngspice slowest (ps)", "error", "error, enabled slews", "slews assigned (ps)",
                           f"slews {' '.join(names)} (ps)"], table))
    lines += [f"{heading} Every combination in ngspice", "",
              f"Path delay in ps of each combination of {chain.combination_text}.", ""]
    table = [[corner, label(entry), entry["combination"], f"{entry['rise']['path']:.3f}",
              f"{entry['fall']['path']:.3f}"] for corner, simulated in cases for entry in simulated["cases"]]
    lines.append(markdown(["corner", column, "side pins", "input rise", "input fall"], table))
    seeded = [(corner, entry) for corner, simulated in cases for entry in simulated["cases"] if entry.get("seeded")]
    if seeded:
        lines.append(f"The operating point of {len(seeded)} cases failed at its corner, and each such part of a case "
                     f"(held, with the input held high, or transient, from its start with the input low) was started "
                     f"from the node voltages of the same part at a warmer temperature, as characterisation starts a "
                     f"point: " + "; ".join(
                         f"{corner}, {entry['name']} ("
                         + ", ".join(f"{part} from {temp:g} C" for part, temp in sorted(entry["seeded"].items())) + ")"
                         for corner, entry in seeded) + ".\n")
    return lines


def report_text(set_name, timed, run, skipped=()):
    """The paths report of a set.

    timed is [(chain, rows, cases)] with cases [(corner, simulated)], and skipped [(chain, {corner:
    (pending key, reason)})] names the corners of this run at which a chain is not timed.
    """
    notes = {chain.name: untimed_text(chain, corners) for chain, corners in skipped if corners}
    left = [notes[chain.name] for chain, _ in skipped if chain.name in notes
            and all(chain.name != other.name for other, _, _ in timed)]
    if len(timed) == 1:
        chain, rows, cases = timed[0]
        lines = [f"# Timed chain of the {set_name} set", "",
                 f"Made by `cornerwatch paths` from the libraries of {run}. {chain_description(chain)} "
                 f"{error_description()}", ""]
        lines += chain_sections(chain, rows, cases, 2)
        notes = [notes[chain.name]] if chain.name in notes else []
        return "\n".join(lines + [line for note in notes + left for line in ("", note)])
    lines = [f"# Timed chains of the {set_name} set", "",
             f"Made by `cornerwatch paths` from the libraries of {run}. {error_description()}"]
    for chain, rows, cases in timed:
        lines += ["", f"## {chain.heading}", "", chain_description(chain)]
        if chain.name in notes:
            lines += ["", notes[chain.name]]
        lines += [""] + chain_sections(chain, rows, cases, 3)
    return "\n".join(lines + [line for note in left for line in ("", note)])


# Chains a job can time

def unwritten_stages(chain, job, build=kit.BUILD):
    """Cells of a chain that the job does not write on every process, in stage order."""
    written = characterised_cells(job, [cell for cell in job["cells"] if cell in chain.cells], build)
    return [cell for cell in chain.cells if cell not in written]


def untimed_corners(job, build=kit.BUILD):
    """{chain name: {corner: (pending key, reason)}} of the job's corners at which each chain of the job
    cannot be timed.

    A chain whose cells are written on every process of the job is timed at every corner, and one
    that misses a cell has one row for the chain. A chain with rows by corner is timed at each corner
    whose libraries hold all its cells, which the liberty stage writes at the corners of every model
    file where they have surfaces.
    """
    untimed = {}
    for chain in job_chains(job):
        found = untimed.setdefault(chain.name, {})
        if not chain.corner_rows:
            missing = unwritten_stages(chain, job, build)
            if missing:
                found.update({corner: (f"{KEY}:{job['set']}/{chain.name}", f"the job writes no {', '.join(missing)}")
                              for corner in job["corners"]})
            continue
        for name in job["corners"]:
            process = corner_by_name(name).process
            written = characterised_cells(job, chain.cells, build, processes=[process])
            missing = [cell for cell in chain.cells if cell not in written]
            if missing:
                found[name] = (f"{KEY}:{job['set']}/{chain.name}/{name}",
                               f"no library of {name} holds {', '.join(missing)}, which has no surfaces on {process}")
    return untimed


def check_rows(job, build=kit.BUILD, pending=PENDING):
    """The job's untimed corners, as untimed_corners gives them, once signoff/pending holds a row for each
    and no other row of the set's timed paths; fails otherwise."""
    untimed = untimed_corners(job, build)
    missed = {key: reason for corners in untimed.values() for key, reason in corners.values()}
    problems = check_pending(job["set"], missed, pending_rows(pending), KEY, "is not timed",
                             "a chain that this job can time")
    for problem in problems:
        log(problem)
    if problems:
        raise CornerwatchError(f"{len(problems)} timed-path rows disagree with signoff/pending")
    return untimed


def check_paths(job, corners, build=kit.BUILD, run="the last make check", workers=None, pending=PENDING):
    """Time each chain of the job at each corner where it can be, write the report, and fail where a
    path misses its bound.

    A chain that cannot be timed at a corner needs its row in signoff/pending (see untimed_corners).
    """
    build = Path(build)
    folder = build / "paths" / job["set"]
    out = build / "reports" / job["set"]
    chains = job_chains(job)
    untimed = check_rows(job, build, pending)
    if all(len(untimed[chain.name]) == len(job["corners"]) for chain in chains):
        missed = dict(dict.fromkeys(entry for chain in chains for entry in untimed[chain.name].values()))
        out.mkdir(parents=True, exist_ok=True)
        (out / "paths.md").write_text(f"# Timed chain of the {job['set']} set\n\n"
                                      + "".join(f"Not run for {run}: {reason}, and signoff/pending holds {key}.\n"
                                                for key, reason in missed))
        for key, reason in missed:
            log(f"not run: {reason}; signoff/pending holds {key}")
        return []

    # Take each chain's libraries at the corners where it is timed
    tasks = []
    for chain in chains:
        for corner in corners:
            if corner.name in untimed[chain.name]:
                log(f"{chain.title} not timed at {corner.name}: {untimed[chain.name][corner.name][1]}")
                continue
            libraries = sta.chain_libraries(chain, build / "lib" / job["set"], corner.name)
            tasks.append((chain, corner, libraries, folder / chain.folder / corner.name))

    # Run the corners side by side, one ngspice session each
    with ThreadPoolExecutor(max_workers=workers or max(len(tasks), 1)) as pool:
        results = list(pool.map(lambda task: time_corner(*task, build / "cache"), tasks))
    timed = []
    for chain in chains:
        found = [(corner, result) for (owner, corner, _, _), result in zip(tasks, results) if owner is chain]
        if found:
            timed.append((chain, [row for _, (rows, _) in found for row in rows],
                          [(corner.name, simulated) for corner, (_, simulated) in found]))
    rows = [row for _, chain_rows, _ in timed for row in chain_rows]
    if not rows:
        raise CornerwatchError("no timed path to judge")

    out.mkdir(parents=True, exist_ok=True)
    path = out / "paths.md"
    chosen = {corner.name for corner in corners}
    skipped = [(chain, {corner: entry for corner, entry in untimed[chain.name].items() if corner in chosen})
               for chain in chains]
    cells = list(dict.fromkeys(cell for chain, _, _ in timed for cell in chain.cells))
    processes = sorted({corner_by_name(row["corner"]).process for row in rows})
    path.write_text(report_text(job["set"], timed, run, skipped) + sources_section(job, cells, processes, build)
                    + "\n")
    print(path.read_text(), flush=True)
    log(f"wrote {path}")

    misses = [(chain, row) for chain, chain_rows, _ in timed for row in chain_rows if not within_limit(row["error"])]
    for chain, row in misses:
        log(f"{chain.title} at {row['corner']}, {chain.sense(row['sense']).text}, input {row['edge']}: STA "
            f"{row['sta']:.3f} ps against ngspice {row['spice']:.3f} ps, {row['error']:+.2f} %, past {PATH_LIMIT:g} %")
    failed = [(chain, row) for chain, chain_rows, _ in timed for row in chain_rows
              if row["sdf_failure"] and row["edge"] == EDGES[0]]
    for chain, row in failed:
        log(f"{chain.title} at {row['corner']}, {chain.sense(row['sense']).text}: SDF round trip failed")
    if misses or failed:
        raise CornerwatchError(" and ".join(
            ([f"{len(misses)} timed paths miss the bound of {PATH_LIMIT:g} %"] if misses else [])
            + ([f"{len(failed)} SDF round trips failed"] if failed else [])))
    worst = worst_error(rows)
    log(f"{len(rows)} timed paths within {PATH_LIMIT:g} %, worst {worst['error']:+.2f} %")
    return rows
