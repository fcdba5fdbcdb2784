# Playback report and pending rows
from pathlib import Path

from . import kit
from .characterise import FIT_SHARE, PRUNE_SHARE, STOP_ROUNDS, STOP_SHARE
from .config import ROOT
from .errors import CornerwatchError
from .liberty import INTERPOLATION_FILE, INTERPOLATION_KEY, INTERPOLATION_SHARE, interpolation_key, read_interpolation
from .store import QUANTITIES, SOURCE_HEADER, characterised_cells, require_cell_surfaces, source_rows
from .tables import markdown

PENDING = ROOT / "signoff" / "pending"
KEY = "playback"
CELL_KEY = "cell"


def log(message):
    print(f"[report] {message}", flush=True)


def pending_rows(path=PENDING):
    """Pending rows as key -> reason; a row is a key, white space, then its reason."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: pending list not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise CornerwatchError(f"{path}:{number}: row has a key but no reason: {line.strip()}")
        rows[fields[0]] = fields[1].strip()
    return rows


def arc_key(set_name, process, cell, arc):
    return f"{KEY}:{set_name}/{process}/{cell}/{arc}"


def describe_point(point):
    if not point:
        return "-"
    vdd, temp, slew, load = point["at"]
    return f"{point['name']} ({vdd:.3g} V, {temp:.4g} C, {slew:.4g} ps, {load:.4g} fF)"


def cell_metadata(job, cell, process, build):
    return require_cell_surfaces(cell, process, job["set"], build, budget=job.get("budget"))[1]


def sources_section(job, cells, processes, build):
    """Markdown table of the source and run of each cell on each process."""
    return ("\n## Sources\n\nEach cell's surfaces come from `build/surfaces/` where it holds them, and from the "
            "committed baseline otherwise. An input that differs is one of the seven cache-key inputs of the run "
            "that made the surfaces, against this machine's.\n\n"
            + markdown(SOURCE_HEADER, source_rows(job["set"], cells, processes, build, budget=job.get("budget"))))


def table_rows(job, cells, process, build):
    rows, missed = [], {}
    set_name = job["set"]
    for cell in cells:
        metadata = cell_metadata(job, cell, process, build)
        for arc in metadata["arcs"]:
            playback = arc["playback"]
            fine = arc["fine_step"]
            cases = {key: value for key, value in playback.items() if key.startswith("DR-")}
            rows.append([
                cell, arc["name"], arc["sense"].replace("_unate", ""), str(arc["points"]),
                f"{playback['worst']:.2f}", playback["quantity"] or "-", describe_point(playback["point"]),
                *[f"{playback[q]:.2f}" if playback[q] is not None else "-" for q in QUANTITIES],
                ", ".join(f"{name} {case_text(case)}" for name, case in cases.items()) or "-",
                str(playback["failed"]),
                "pass" if fine.get("passed") else "fail",
                arc["status"],
            ])
            if arc["status"] != "passed":
                missed[arc_key(set_name, process, cell, arc["name"])] = "; ".join(arc["reasons"])
    return rows, missed


def stop_rows(job, cells, process, build):
    """One row a related pin: points at the stop, its last batch errors and its side states, and per family
    the side-state runs that the dropped states did not take in the rounds."""
    rows, families = [], {}
    for cell in cells:
        metadata = cell_metadata(job, cell, process, build)
        pins = {}
        for arc in metadata["arcs"]:
            pins.setdefault(arc["related_pin"], arc)
        for pin, arc in pins.items():
            errors = ", ".join("-" if error is None else f"{error:.2f}" for error in arc["batch_errors"]) or "-"
            rows.append([cell, pin, str(arc["points"]), str(arc["rounds"]), errors,
                         " ".join(arc["states_kept"]), " ".join(arc["states_dropped"]) or "none"])
            family = families.setdefault(metadata["family"], [0, 0, 0, 0])
            states = len(arc["states_kept"]) + len(arc["states_dropped"])
            family[0] += 1
            family[1] += states
            family[2] += len(arc["states_dropped"])
            family[3] += len(arc["states_dropped"]) * (arc["points"] - arc["first_points"])
    saved = [[family, *map(str, figures)] for family, figures in families.items()]
    return rows, saved


def where_text(entry):
    """One state's count and where it is the slowest: range and median of each axis."""
    units = (("v", "V", ".3g"), ("t", "C", ".4g"), ("slew", "ps", ".4g"), ("load", "fF", ".4g"))
    ranges = ", ".join(f"{entry[axis][0]:{form}} to {entry[axis][2]:{form}} {unit}" for axis, unit, form in units)
    medians = ", ".join(f"{entry[axis][1]:{form}} {unit}" for axis, unit, form in units)
    return f"{entry['count']} points: {ranges} (median {medians})"


def slowest_rows(job, cells, process, build):
    """One row an arc of more than one side state and quantity: each state, slowest first, with the points
    of the first design and playback where it is the slowest; a state slowest nowhere is named as such."""
    rows = []
    for cell in cells:
        metadata = cell_metadata(job, cell, process, build)
        for arc in metadata["arcs"]:
            if len(arc["side_states"]) < 2:
                continue
            summary = arc.get("slowest")
            if not summary:
                rows.append([cell, arc["name"], "-", "not recorded by the run that made these surfaces"])
                continue
            for quantity in QUANTITIES:
                entries = summary.get(quantity, {})
                unknown = sorted(set(entries) - set(arc["side_states"]))
                if unknown:
                    raise CornerwatchError(f"{cell} {arc['name']} {quantity}: slowest side state "
                                           f"{', '.join(unknown)} is not one of the arc's")
                ranked = sorted(entries, key=lambda state: -entries[state]["count"])
                parts = [f"{state} at {where_text(entries[state])}" for state in ranked]
                nowhere = [state for state in arc["side_states"] if state not in entries]
                if nowhere:
                    parts.append(f"{' '.join(nowhere)} nowhere")
                rows.append([cell, arc["name"], quantity, "; ".join(parts)])
    return rows


def start_rows(job, cells, process, build):
    """One row a related pin with failed points or runs that the plain start failed: the failed runs, the runs
    that a start aid started, by aid, and the runs that no aid started."""
    rows = []
    for cell in cells:
        metadata = cell_metadata(job, cell, process, build)
        failures, starts = metadata.get("failures", []), metadata["starts"]
        for pin in dict.fromkeys(arc["related_pin"] for arc in metadata["arcs"]):
            failed = sum(1 for failure in failures if failure["pin"] == pin)
            aided = [entry for entry in starts if entry["pin"] == pin]
            if failed or aided:
                by_aid = {}
                for entry in aided:
                    if entry["converged"]:
                        by_aid[entry["aid"]] = by_aid.get(entry["aid"], 0) + 1
                rows.append([cell, pin, str(failed), str(sum(by_aid.values())),
                             ", ".join(f"{aid} {count}" for aid, count in sorted(by_aid.items())) or "-",
                             str(sum(1 for entry in aided if not entry["converged"]))])
    return rows


def dip_rows(job, cells, process, build):
    """One row an arc whose output dipped across a threshold before its edge at some point."""
    rows = []
    for cell in cells:
        for arc in cell_metadata(job, cell, process, build)["arcs"]:
            dips = arc.get("dips")
            if dips and dips["points"]:
                vdd, temp, slew, load = dips["at"]
                rows.append([cell, arc["name"], str(dips["points"]), f"{dips['deepest_pct']:.1f}",
                             f"{vdd:.3g} V, {temp:.4g} C, {slew:.4g} ps, {load:.4g} fF"])
    return rows


def case_text(case):
    if case is None:
        return "-"
    if any(value is None for value in case.values()):
        return "failed"
    return f"{max(case.values()):.2f}"


def check_pending(set_name, missed, rows, key_word=KEY, left="is left out",
                  stale="an arc that passes or is not in this job"):
    """Every part left out needs its row, and every row of the set under key_word a part that is left out."""
    problems = []
    for key, reason in missed.items():
        if key not in rows:
            problems.append(f"{key} {left} ({reason}) but signoff/pending has no row for it")
    for key in rows:
        if key.startswith(f"{key_word}:{set_name}/") and key not in missed:
            problems.append(f"signoff/pending row {key} names {stale}")
    return problems


def check_cells(job, cells, rows, build=kit.BUILD):
    """A job cell without surfaces on every process needs its row, and a cell row of the set a cell without them."""
    found = characterised_cells(job, cells, build)
    missing = {f"{CELL_KEY}:{job['set']}/{cell}": f"no surfaces nor baseline of budget {job['budget']} on each of "
               f"{', '.join(job['processes'])}" for cell in cells if cell not in found}
    return check_pending(job["set"], missing, rows, CELL_KEY, "is not characterised",
                         "a cell with surfaces or not in this job")


def starts_section(job, cells, process, build):
    """Failed points and warm starts per pin, and dips per arc."""
    starts = start_rows(job, cells, process, build)
    text = ("\n## Operating points and dips\n\nA run (one point on one side state) whose plain start fails (no "
            "operating point, an output more than 10 % of the supply off its rail, or a source past 1 mA) goes "
            "through its cell's start aids in a fixed order; one that no aid starts stays failed. A run of a file "
            "of format version 1 records only the warm start, as aid warm with the temperature that it came from. "
            "Failed runs are those of the fitted points, playback and the fine-step check. Pins with neither are "
            "not listed.\n\n"
            + markdown(["cell", "pin", "failed runs", "runs started by an aid", "aids", "runs that no aid started"],
                       starts))
    dips = dip_rows(job, cells, process, build)
    text += ("\nAn output dipped where it crossed a threshold and turned back before its edge; its delay and slew "
             "are taken at the last crossings. The deepest dip is in percent of the supply, from the output's "
             "starting level. Arcs with no dip, and arcs of runs that recorded none, are not listed.\n\n"
             + (markdown(["cell", "arc", "points", "deepest dip (%)", "at"], dips) if dips else "No arc dipped.\n"))
    return text


def write_report(job, cells, build=kit.BUILD, pending=PENDING, run="the last characterisation"):
    header = ["cell", "arc", "sense", "points", "worst", "quantity", "at", *QUANTITIES, "fixed cases",
              "failed playback points", "fine step", "status"]
    out = Path(build) / "reports" / job["set"]
    out.mkdir(parents=True, exist_ok=True)
    rows = pending_rows(pending)
    problems = check_cells(job, cells, rows, build)
    for problem in problems:
        log(problem)
    if problems:
        raise CornerwatchError(f"{len(problems)} cell rows disagree with signoff/pending")
    chosen = cells

    all_missed = {}
    for process in job.get("processes", ["tt"]):
        # Each model file's report holds the cells with surfaces on it, also those not yet on the others
        cells = characterised_cells(job, chosen, build, processes=[process])
        rows, missed = table_rows(job, cells, process, build)
        all_missed.update(missed)
        stops, saved = stop_rows(job, cells, process, build)
        text = (f"# Playback of the {job['set']} set, {process}\n\n"
                f"Made by `cornerwatch report` from the surfaces of {run}. Each figure is the worst error "
                f"over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); "
                f"an arc past {FIT_SHARE} is not written.\n\n" + markdown(header, rows)
                + f"\n## Stops and side states\n\nA related pin stops at its cap or once the batches of "
                f"{STOP_ROUNDS} rounds in a row each miss the surfaces fitted before them by less than "
                f"{STOP_SHARE} bound units. The errors are those of its last {STOP_ROUNDS} batches. A side state "
                f"is dropped from the rounds after the first design where it was never the slowest and always "
                f"more than {PRUNE_SHARE} bound units under it; playback and the fine-step check run every state.\n\n"
                + markdown(["cell", "pin", "points", "rounds", "batch errors", "states kept", "states dropped"], stops)
                + "\n" + markdown(["family", "pins", "side states", "dropped", "round runs saved"], saved)
                + "\n## Slowest side state\n\nFor each arc of more than one side state and each quantity, the "
                "states by the number of points where each is the slowest, over the first design and playback "
                "(where every state is simulated), with the range and median of supply, temperature, input slew "
                "and load over those points.\n\n"
                + markdown(["cell", "arc", "quantity", "slowest side state and where"],
                           slowest_rows(job, cells, process, build))
                + starts_section(job, cells, process, build)
                + sources_section(job, cells, [process], build))
        path = out / f"playback_{process}.md"
        path.write_text(text)
        print(text, flush=True)
        log(f"wrote {path.relative_to(Path(build).parent)}")

    rows = pending_rows(pending)
    problems = check_pending(job["set"], all_missed, rows)
    for problem in problems:
        log(problem)
    if problems:
        raise CornerwatchError(f"{len(problems)} playback rows disagree with signoff/pending")
    log(f"{len(all_missed)} arcs left out, each with its pending row")

    # Interpolation of every library written for the set
    figures = read_interpolation(Path(build) / "lib" / job["set"] / INTERPOLATION_FILE)
    past = {interpolation_key(job["set"], miss): f"{miss['figure']:.3f} bound units on a "
            f"{miss['grid'][0]} x {miss['grid'][1]} grid" for entry in figures.values() for miss in entry["past"]}
    lines = [f"# Interpolation of the {job['set']} libraries", "",
             f"Made by `cornerwatch report` from the figures that the liberty stage recorded for {run}. Each "
             f"figure is the worst miss of bilinear interpolation against the surface at the midpoints of the "
             f"grid's intervals and the centres of its cells, in bound units; the share is {INTERPOLATION_SHARE}.",
             "", "| library | worst | tables past the share |", "|---|---|---|"]
    for library, entry in sorted(figures.items()):
        named = ", ".join(f"{miss['cell']} {miss['arc']} {miss['table']} {miss['figure']:.3f}" for miss in entry["past"])
        lines.append(f"| {library} | {entry['worst']:.3f} | {named or 'none'} |")
    path = out / "interpolation.md"
    path.write_text("\n".join(lines) + "\n")
    print(path.read_text(), flush=True)
    problems = check_pending(job["set"], past, rows, INTERPOLATION_KEY, "is past its interpolation share",
                             "a table that meets its share or is not in this set")
    for problem in problems:
        log(problem)
    if problems:
        raise CornerwatchError(f"{len(problems)} interpolation rows disagree with signoff/pending")
    log(f"{len(past)} tables past their interpolation share, each with its pending row")
    return 0
