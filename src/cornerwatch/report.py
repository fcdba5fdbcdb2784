# Playback report and pending rows
from pathlib import Path

from . import kit
from .characterise import FIT_SHARE, QUANTITIES, read_cell_surfaces
from .config import ROOT
from .errors import CornerwatchError
from .liberty import INTERPOLATION_FILE, INTERPOLATION_KEY, INTERPOLATION_SHARE, interpolation_key, read_interpolation

PENDING = ROOT / "signoff" / "pending"
KEY = "playback"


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


def table_rows(set_name, cells, process, build):
    rows, missed = [], {}
    for cell in cells:
        _, metadata = read_cell_surfaces(cell, process, build)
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


def case_text(case):
    if case is None:
        return "-"
    if any(value is None for value in case.values()):
        return "failed"
    return f"{max(case.values()):.2f}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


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


def write_report(job, cells, build=kit.BUILD, pending=PENDING, run="the last characterisation"):
    header = ["cell", "arc", "sense", "points", "worst", "quantity", "at", *QUANTITIES, "fixed cases",
              "failed playback points", "fine step", "status"]
    out = Path(build) / "reports" / job["set"]
    out.mkdir(parents=True, exist_ok=True)
    all_missed = {}
    for process in job.get("processes", ["tt"]):
        rows, missed = table_rows(job["set"], cells, process, build)
        all_missed.update(missed)
        text = (f"# Playback of the {job['set']} set, {process}\n\n"
                f"Made by `cornerwatch report` from the surfaces of {run}. Each figure is the worst error "
                f"over points that no fit saw, in bound units (1.0 is 5 % or 2 ps, whichever is larger); "
                f"an arc past {FIT_SHARE} is not written.\n\n" + markdown(header, rows))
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
