# Command line
import argparse
import sys
import time
from pathlib import Path

from .cache import project_commit
from .config import CONFIG, ROOT, all_cells, load_job
from .config import job_corners as config_job_corners
from .errors import CornerwatchError


RUN_DEFAULT = "the last characterisation"


def job_cells(job, chosen):
    return chosen.split(",") if chosen else list(job["cells"])


def written_cells(job, chosen, build=None, processes=None):
    """Cells that the writing stages take: every chosen cell of the job with surfaces on at least one of the
    given processes (default: the job's), so that a family characterised later adds to the libraries and
    replaces nothing. A cell is written only into the libraries of the corners of its processes."""
    from . import kit
    from .store import cells_on_any_process, characterised_cells
    cells = job_cells(job, chosen)
    scope = dict(job, processes=list(processes)) if processes is not None else job
    found = cells_on_any_process(scope, cells, build or kit.BUILD)
    missing = [cell for cell in cells if cell not in found]
    partial = [cell for cell in found if cell not in characterised_cells(scope, [cell], build or kit.BUILD)]
    if missing:
        print(f"[{job['set']}] {len(missing)} cells of the job have no surfaces on any process "
              f"({', '.join(scope['processes'])}) and are not written: {', '.join(missing)}", flush=True)
    if partial:
        print(f"[{job['set']}] {len(partial)} cells have surfaces on some processes only and are written at the "
              f"corners of those: {', '.join(partial)}", flush=True)
    if not found:
        raise CornerwatchError(f"no cell of set {job['set']} has surfaces on any process "
                               f"({', '.join(scope['processes'])}); characterise it first")
    return found


def job_corners(job, chosen):
    return config_job_corners(job, chosen.split(",") if chosen else None)


def command_characterise(options):
    from . import kit
    from .characterise import Characteriser, record_cost
    job = load_job(options.job)
    cells = job_cells(job, options.cells)
    named = options.run if options.run != RUN_DEFAULT else None
    for process in job_processes(job, options.processes):
        cells = cells + mapping_cells_missing(job, cells, process)
        commit = project_commit(ROOT)
        run_name = named or (f"{job['set']} on {process} at {commit[:12]}{'-dirty' if commit.endswith('-dirty') else ''}, "
                             f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}")
        pins = options.pins.split(",") if getattr(options, "pins", None) else None
        characteriser = Characteriser(cells, process, job["budget"], workers=options.workers,
                                      scheduler=getattr(options, "scheduler", None), run_name=run_name, pins=pins)
        characteriser.run()
        record_cost(kit.BUILD / "reports" / job["set"] / "cost.md", process, cells, characteriser.seconds,
                    characteriser.core_seconds, characteriser.simulator.simulated, characteriser.simulator.cached,
                    getattr(options, "scheduler", None), characteriser.split,
                    run_name + (f", pins {options.pins}" if pins else ""))


def job_processes(job, chosen):
    """The job's model files, or those chosen of them, in the job's order."""
    if not chosen:
        return list(job["processes"])
    names = chosen.split(",")
    unknown = [name for name in names if name not in job["processes"]]
    if unknown:
        raise CornerwatchError(f"process {', '.join(unknown)} is not one of the job's ({', '.join(job['processes'])})")
    return [process for process in job["processes"] if process in names]


def mapping_cells_missing(job, cells, process):
    """INVx1, NAND2xp5 and BUFx2 of each flavour of the cells that neither build/ nor the baseline holds on the
    process, because a library cannot be mapped without them."""
    from . import kit
    from .mapping import REQUIRED
    from .store import cell_surfaces
    missing = []
    for flavour in dict.fromkeys(kit.flavour_of(cell) for cell in cells):
        for base in REQUIRED:
            cell = f"{base}_ASAP7_75t_{flavour}"
            if cell in cells or cell in missing:
                continue
            if cell not in job["cells"]:
                raise CornerwatchError(f"set {job['set']} lacks {cell}, which every {flavour} library needs for mapping")
            if cell_surfaces(cell, process, job["set"], budget=job["budget"]) is None:
                print(f"[characterise] {process}: {cell} is in neither build/ nor the baseline, so it is "
                      f"characterised too", flush=True)
                missing.append(cell)
    return missing


def command_baseline(options):
    from .baseline import write_baselines
    from .store import BASELINES
    job = load_job(options.job)
    root = options.out or BASELINES
    written = write_baselines(job, job_corners(job, options.corners), root=root, run=options.run)
    for process in job["processes"]:
        sizes = [entry.size for entry in written if entry.process == process]
        if sizes:
            print(f"[baseline] {process}: {len(sizes)} files, {sum(sizes)} bytes", flush=True)
    print(f"[baseline] {len(written)} files, {sum(entry.size for entry in written)} bytes in all; largest table "
          f"difference {max(entry.worst_ps for entry in written):.2e} ps, "
          f"{max(entry.worst_relative for entry in written):.2e} relative", flush=True)


def command_liberty(options):
    from .liberty import write_libraries
    job = load_job(options.job)
    cells = written_cells(job, options.cells)
    written, left_out = write_libraries(cells, job_corners(job, options.corners), job["set"], workers=options.workers,
                                        budget=job["budget"])
    for cell, corner, arc, reason in left_out:
        print(f"[liberty] left out {cell} {arc} at {corner}: {reason}")


def command_report(options):
    from .report import write_report
    job = load_job(options.job)
    return write_report(job, job_cells(job, options.cells), run=options.run)


def command_map(options):
    from .mapping import check_mapping
    job = load_job(options.job)
    check_mapping(job, written_cells(job, options.cells), job_corners(job, options.corners), run=options.run)


def command_inversion(options):
    from .inversion import write_inversion
    job = load_job(options.job)
    write_inversion(job, written_cells(job, options.cells, processes=["tt"]), run=options.run,
                    workers=options.workers)


def command_paths(options):
    from .paths import check_paths
    job = load_job(options.job)
    check_paths(job, job_corners(job, options.corners), run=options.run, workers=options.workers)


def command_replay(options):
    from .replay import write_replay
    job = load_job(options.job)
    for process in job_processes(job, options.processes):
        write_replay(job, process, job_cells(job, options.cells), workers=options.workers, run=options.run)


def command_start_aids(options):
    from .replay import write_start_aids
    job = load_job(options.job)
    write_start_aids(job, job_cells(job, options.cells), job_processes(job, options.processes),
                     workers=options.workers, run=options.run)


def command_seeded_step(options):
    from .replay import write_seeded_step
    job = load_job(options.job)
    for process in job_processes(job, options.processes):
        cells = written_cells(job, options.cells, processes=[process])
        write_seeded_step(job, process, cells, workers=options.workers, run=options.run)


def command_run(options):
    """make run in one command; --cells narrows only the characterisation, as CELLS= does there."""
    writing = argparse.Namespace(**dict(vars(options), cells=None))
    for name, function, stage_options in (
            ("characterise", command_characterise, options), ("liberty", command_liberty, writing),
            ("report", command_report, writing), ("map", command_map, writing),
            ("inversion", command_inversion, writing), ("paths", command_paths, writing)):
        print(f"[run] {name}", flush=True)
        status = function(stage_options)
        if status:
            return status


def command_check_netlists(options):
    from .netcheck import check_netlists
    cells = options.cells.split(",") if options.cells else all_cells()
    return check_netlists(cells)


def command_histogram(options):
    from .histogram import write_histograms
    return write_histograms(signoff=options.signoff, out=options.out, run=options.run)


def command_cost(options):
    from .characterise import cost_text
    from .cost import read_records
    path = Path(options.records)
    records = read_records(path)
    if not records:
        raise CornerwatchError(f"{path}: no cost records")
    out = Path(options.out) if options.out else path.with_suffix(".md")
    out.write_text(cost_text(records))
    print(f"[cost] wrote {out} from {len(records)} records", flush=True)


def command_bench(options):
    from .bench import run_bench
    return run_bench(options.points, options.workers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cornerwatch")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, function, text in (
            ("characterise", command_characterise, "simulate and fit every arc of a job's cells"),
            ("liberty", command_liberty, "write NLDM libraries at the job's corners"),
            ("report", command_report, "playback report and the pending rows that it needs"),
            ("map", command_map, "map the small design with each written library and prove it equal to the RTL"),
            ("inversion", command_inversion, "temperature-inversion map of the job's cells on tt, with bisection"),
            ("paths", command_paths, "time the chains of written cells in OpenSTA against ngspice, with their SPEF and SDF"),
            ("run", command_run, "characterise, liberty, report, map, inversion and paths in turn, as make run does"),
            ("baseline", command_baseline, "write the baseline file of every cell that the job's last characterisation "
                                           "fitted, and read each back"),
            ("replay", command_replay, "run the points that the cells' surfaces record as failed again, and play "
                                       "them back against those surfaces"),
            ("seeded-step", command_seeded_step, "run one point a pin that a start aid started at the "
                                                 "characterisation step and the fine step, and compare"),
            ("start-aids", command_start_aids, "measure each start aid on the recorded failed runs and at cold points, "
                                               "and write each measured cell's ladder")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("job", nargs="?", default=str(CONFIG / "default.toml"))
        sub.add_argument("--cells", help="comma-separated cells, default the job's")
        sub.add_argument("--corners", help="comma-separated corners, default the job's")
        sub.add_argument("--workers", type=int, help="ngspice processes at once, default one a core")
        sub.add_argument("--run", default=RUN_DEFAULT, help="name of the run, written into reports and, "
                         "by characterise, into each surface file")
        if name == "baseline":
            sub.add_argument("--out", help="folder of the baseline files, default baselines/ of the project")
        if name in ("characterise", "run", "replay", "seeded-step", "start-aids"):
            sub.add_argument("--processes", help="comma-separated model files of the job (tt, ss, ff) to "
                             "characterise or replay, default all")
        if name == "characterise":
            sub.add_argument("--pins", help="comma-separated related pins to characterise, for a cost or accuracy "
                             "study; the surfaces of such a run are not written")
        if name in ("characterise", "run"):
            sub.add_argument("--scheduler", metavar="ADDRESS", help="Dask scheduler that runs the ngspice sessions, "
                             "such as tcp://host:8786, default the local pool")
        sub.set_defaults(function=function)

    sub = commands.add_parser("check-netlists", help="prepare kit netlists and run the flavour guard")
    sub.add_argument("--cells", help="comma-separated cells, default every cell of config/cells.toml")
    sub.set_defaults(function=command_check_netlists)

    sub = commands.add_parser("histogram", help="kit error histograms from the last sign-off run")
    sub.add_argument("--signoff", default="build/signoff/cornerwatch", help="folder of the sign-off run to read")
    sub.add_argument("--out", default="build/reports/ci", help="folder for the histogram files")
    sub.add_argument("--run", default="the last make check", help="name of the run, written into each file")
    sub.set_defaults(function=command_histogram)

    sub = commands.add_parser("cost", help="write a set's cost table, with each run's split by stage, from its records")
    sub.add_argument("records", help="cost.json of a set, such as build/reports/full/cost.json")
    sub.add_argument("--out", help="the table to write, default cost.md beside the records")
    sub.set_defaults(function=command_cost)

    sub = commands.add_parser("bench", help="points per core-second against a bare ngspice loop")
    sub.add_argument("--points", type=int, default=32)
    sub.add_argument("--workers", type=int, default=1)
    sub.set_defaults(function=command_bench)

    options = parser.parse_args(argv)
    started = time.time()
    try:
        status = options.function(options)
    except CornerwatchError as error:
        print(f"cornerwatch {options.command}: error: {error}", file=sys.stderr)
        return 1
    print(f"[{options.command}] wall time {time.time() - started:.1f} s", flush=True)
    return int(status or 0)


if __name__ == "__main__":
    sys.exit(main())
