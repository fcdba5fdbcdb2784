# Timed chain against ngspice
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, pathsim, sta
from .chain import INPUT_SLEW_PS, OUTPUT_LOAD_FF, SENSES, STAGES, WIRE_FF, WIRE_OHMS, WIRE_SEGMENTS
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
SPICE_STAGES = ("u1", "wire", "u2", "u3", "u4", "u5")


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


def sta_stages(timing, edge):
    """Delay of each stage of an STA path as the ngspice stages split it: the wire apart from u2."""
    delays = {}
    for stage in timing.stages[edge]:
        if stage.instance == STAGES[1].name:
            delays["wire"] = stage.wire_delay
        delays[stage.instance] = stage.delay + (0.0 if stage.instance == STAGES[1].name else stage.wire_delay)
    return delays


def stage_slews(study, timed, edge, spice_slews):
    """Each stage's output slew in ps: OpenSTA's own, the enabled arc's at the same input slew and load,
    ngspice's 10 to 90 percent time in the slowest combination, and OpenSTA's with the enabled arcs'
    slews assigned. The wire has no arc: its enabled and assigned slews are those at its far end."""
    nets = {name: end for name, _, end in pathsim.spans()}
    enabled_stages = {stage.instance: stage for stage in study.enabled.stages[edge]}
    timed_stages = {stage.instance: stage for stage in timed.stages[edge]}
    slews = {}
    for own in study.own[edge]:
        if abs(own.propagated - timed_stages[own.instance].output_slew) > 1e-3:
            raise CornerwatchError(f"slew study of XOR2 B {study.sense}: {own.instance} output slew "
                                   f"{own.propagated:.4f} ps, the timed chain has "
                                   f"{timed_stages[own.instance].output_slew:.4f} ps")
        slews[own.instance] = {"sta": own.propagated, "enabled": own.enabled, "spice": spice_slews[nets[own.instance]],
                               "assigned": enabled_stages[own.instance].output_slew}
    far = STAGES[1].name
    slews["wire"] = {"sta": timed_stages[far].input_slew, "enabled": enabled_stages[far].input_slew,
                     "spice": spice_slews[nets["wire"]], "assigned": enabled_stages[far].input_slew}
    return {name: slews[name] for name in SPICE_STAGES}


def time_corner(corner, libraries, folder, cache):
    """Both senses of the chain at one corner, in OpenSTA and in ngspice; returns its rows."""
    thresholds = Thresholds.from_header(sta.library_header(libraries))
    simulated = pathsim.simulate_chain(corner, folder / "ngspice", thresholds, cache=cache)
    rows = []
    for sense in SENSES:
        timed, read, differences = sta.round_trip(libraries, folder / "sta", sense)
        study = sta.slew_study(libraries, folder / "sta" / f"{sense}_slews", sense)
        for edge in EDGES:
            slowest = simulated["slowest"][sense][edge]
            case = next(entry for entry in simulated["cases"]
                        if entry["sense"] == sense and entry["combination"] == slowest["combination"])
            others = sorted(entry[edge]["path"] for entry in simulated["cases"] if entry["sense"] == sense)
            rows.append({
                "corner": corner.name, "sense": sense, "edge": edge,
                "sta": getattr(timed, edge), "sdf": getattr(read, edge), "round_trip": differences[edge],
                "spice": slowest["path"], "combination": slowest["combination"],
                "fastest": slowest["fastest"], "spread": slowest["spread"], "paths": others,
                "error": path_error(getattr(timed, edge), slowest["path"]),
                "sta_stages": sta_stages(timed, edge), "spice_stages": dict(case[edge]["stages"]),
                "enabled_path": getattr(study.enabled, edge),
                "enabled_error": path_error(getattr(study.enabled, edge), slowest["path"]),
                "assigned": list(study.assigned),
                "slews": stage_slews(study, timed, edge, case[edge]["slews"]),
            })
    return rows, simulated


def report_text(set_name, rows, cases, run):
    lines = [f"# Timed chain of the {set_name} set", "",
             f"Made by `cornerwatch paths` from the libraries of {run}. BUFx2 R drives a {WIRE_SEGMENTS}-segment "
             f"RC ladder ({WIRE_OHMS / 1000:g} kohm and {WIRE_FF:g} fF in all) into AOI22xp5 L A1, then XOR2xp5 SL A, "
             f"MAJIxp5 R A and BUFx2 SL into {OUTPUT_LOAD_FF:g} fF, from a {INPUT_SLEW_PS:g} ps straight ramp. "
             f"OpenSTA reads the libraries, the netlist and the wire's SPEF with A2 high, B1 and B2 low and MAJIxp5 "
             f"B low and C high, and XOR2xp5 B low or high (the sense). ngspice runs the kit netlists at every "
             f"sensitising combination of the AOI22 and MAJI side pins, and STA is compared with the slowest. "
             f"The error is STA against ngspice in percent of ngspice; the bound is {PATH_LIMIT:g} % and the "
             f"goal {PATH_GOAL:g} %. The SDF column is a second OpenSTA session that reads the SDF written by the "
             f"first instead of the SPEF.", "",
             "## Path delays", ""]
    table = [[row["corner"], row["sense"], row["edge"], f"{row['sta']:.3f}", f"{row['spice']:.3f}",
              f"{row['error']:+.2f} %", row["combination"], f"{row['spread']:.2f}", f"{row['sdf']:.3f}",
              f"{row['round_trip']:+.4f}"] for row in rows]
    lines.append(markdown(["corner", "XOR2 B", "input edge", "STA (ps)", "ngspice slowest (ps)", "error",
                           "slowest combination", "spread of the others (ps)", "SDF session (ps)",
                           "SDF minus SPEF (ps)"], table))
    worst = worst_error(rows)
    lines += [f"Worst error {worst['error']:+.2f} % ({worst['corner']}, XOR2 B {worst['sense']}, input "
              f"{worst['edge']}) against the bound of {PATH_LIMIT:g} % and the goal of {PATH_GOAL:g} %.", "",
              "## Stage delays", "",
              "Each stage from both, in ps: OpenSTA's arc delay (u1 with its own output net, u2 without the wire), "
              "and ngspice's 50 % to 50 % delay between the stage's input and output nets in the slowest combination.",
              ""]
    table = [[row["corner"], row["sense"], row["edge"],
              *[f"{row['sta_stages'].get(name, float('nan')):.2f} / {row['spice_stages'][name]:.2f}"
                for name in SPICE_STAGES]] for row in rows]
    lines.append(markdown(["corner", "XOR2 B", "input edge", *SPICE_STAGES], table))
    lines += ["## Slews", "",
              "Each stage's output slew, in ps: OpenSTA's own, that of the arc the case enables at the same input "
              "slew and load (report_dcalc's driver waveform slew), and the 10 to 90 % time of the stage's output "
              "net in ngspice's slowest combination. OpenSTA gives a pin the largest slew of any arc into it, also "
              "of an arc the case disables (a `when` that the held side pin makes false, or an arc from a held side "
              "pin at its zero slew); no variable or command of OpenSTA 3.1.0 tried keeps it out "
              "(`sta_cond_default_arcs_enabled` 0 or 1, `set_logic_zero` for `set_case_analysis`; DR-44). The wire "
              "column is the slew at its far end.", ""]
    table = [[row["corner"], row["sense"], row["edge"],
              *[f"{row['slews'][name]['sta']:.2f} / "
                + ("-" if name == "wire" else f"{row['slews'][name]['enabled']:.2f}")
                + f" / {row['slews'][name]['spice']:.2f}" for name in SPICE_STAGES]] for row in rows]
    lines.append(markdown(["corner", "XOR2 B", "input edge", *SPICE_STAGES], table))
    lines += ["## Path delay with the enabled arcs' slews", "",
              "A second OpenSTA timing in which, stage by stage from the path input, each output whose enabled arc "
              "gives another slew than OpenSTA's own is given that slew by `set_assigned_transition`, read from "
              "`report_dcalc` at the slews given before it; the path delay is OpenSTA's own report of that "
              "session, and the slew columns are the assigned session's (OpenSTA / ngspice). The bound stays "
              "on OpenSTA's own path delay above.", ""]
    table = [[row["corner"], row["sense"], row["edge"], f"{row['sta']:.3f}", f"{row['enabled_path']:.3f}",
              f"{row['spice']:.3f}", f"{row['error']:+.2f} %", f"{row['enabled_error']:+.2f} %",
              ", ".join(f"{pin} {edge} {slew:.2f}" for pin, edge, slew in row["assigned"]) or "none",
              " ".join(f"{row['slews'][name]['assigned']:.2f}/{row['slews'][name]['spice']:.2f}"
                       for name in SPICE_STAGES)] for row in rows]
    lines.append(markdown(["corner", "XOR2 B", "input edge", "STA (ps)", "STA, enabled slews (ps)",
                           "ngspice slowest (ps)", "error", "error, enabled slews", "slews assigned (ps)",
                           "slews u1 wire u2 u3 u4 u5 (ps)"], table))
    lines += ["## Every combination in ngspice", "",
              "Path delay in ps of each combination of the AOI22 (B1, B2) and MAJI (B, C) side pins.", ""]
    table = [[corner, entry["sense"], entry["combination"], f"{entry['rise']['path']:.3f}",
              f"{entry['fall']['path']:.3f}"] for corner, simulated in cases for entry in simulated["cases"]]
    lines.append(markdown(["corner", "XOR2 B", "side pins", "input rise", "input fall"], table))
    return "\n".join(lines)


def unwritten_stages(job, build=kit.BUILD):
    """Cells of the chain that the job does not write, in stage order."""
    written = characterised_cells(job, [cell for cell in job["cells"] if cell in {stage.cell for stage in STAGES}], build)
    return [stage.cell for stage in STAGES if stage.cell not in written]


def check_paths(job, corners, build=kit.BUILD, run="the last make check", workers=None, pending=PENDING):
    """Time the chain at each corner, write the report, and fail where a path misses its bound.

    A job that does not write every cell of the chain cannot time it, and then needs its row in
    signoff/pending.
    """
    build = Path(build)
    folder = build / "paths" / job["set"]
    out = build / "reports" / job["set"]
    key = f"{KEY}:{job['set']}/chain"
    missing = unwritten_stages(job, build)
    missed = {key: f"the job writes no {', '.join(missing)}"} if missing else {}
    problems = check_pending(job["set"], missed, pending_rows(pending), KEY, "is not timed",
                             "a chain that this job can time")
    for problem in problems:
        log(problem)
    if problems:
        raise CornerwatchError(f"{len(problems)} timed-path rows disagree with signoff/pending")
    if missing:
        out.mkdir(parents=True, exist_ok=True)
        (out / "paths.md").write_text(f"# Timed chain of the {job['set']} set\n\nNot run for {run}: "
                                      f"{missed[key]}, and signoff/pending holds {key}.\n")
        log(f"not run: {missed[key]}; signoff/pending holds {key}")
        return []
    libraries = {corner.name: sta.chain_libraries(build / "lib" / job["set"], corner.name) for corner in corners}

    # Run the corners side by side, one ngspice session each
    with ThreadPoolExecutor(max_workers=workers or len(corners)) as pool:
        results = list(pool.map(lambda corner: time_corner(corner, libraries[corner.name], folder / corner.name,
                                                           build / "cache"), corners))
    rows = [row for corner_rows, _ in results for row in corner_rows]
    cases = [(corner.name, simulated) for corner, (_, simulated) in zip(corners, results)]

    out.mkdir(parents=True, exist_ok=True)
    path = out / "paths.md"
    chain = [stage.cell for stage in STAGES]
    path.write_text(report_text(job["set"], rows, cases, run)
                    + sources_section(job, list(dict.fromkeys(chain)), sorted({corner.process for corner in corners}),
                                      build) + "\n")
    print(path.read_text(), flush=True)
    log(f"wrote {path}")

    misses = [row for row in rows if not within_limit(row["error"])]
    for row in misses:
        log(f"{row['corner']} XOR2 B {row['sense']} input {row['edge']}: STA {row['sta']:.3f} ps against ngspice "
            f"{row['spice']:.3f} ps, {row['error']:+.2f} %, past {PATH_LIMIT:g} %")
    if misses:
        raise CornerwatchError(f"{len(misses)} timed paths miss the bound of {PATH_LIMIT:g} %")
    worst = worst_error(rows)
    log(f"{len(rows)} timed paths within {PATH_LIMIT:g} %, worst {worst['error']:+.2f} %")
    return rows
