# Baseline files
import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .arcs import sdf_condition
from .errors import CornerwatchError
from .store import (
    FORMAT_VERSION, QUANTITIES, baseline_path, characterised_cells, liberty_records, read_baseline, read_cell_surfaces,
    surface_path,
)
from .surface import BOX_FIELDS
from .tables import markdown

# A table entry rebuilt from the file may differ from the run's by this much, in ps and relative
AGREEMENT_PS = 1e-3
AGREEMENT_RELATIVE = 1e-4


def log(message):
    print(f"[baseline] {message}", flush=True)


def pin_designs(metadata, surfaces):
    """Each related pin's fitted points, and each surface's indices into them."""
    pins = []
    for arc in metadata["arcs"]:
        if arc["related_pin"] not in pins:
            pins.append(arc["related_pin"])
    owner = {}
    for arc in metadata["arcs"]:
        for quantity in QUANTITIES:
            owner[f"{arc['name']}/{quantity}"] = pins.index(arc["related_pin"])
    inputs, indices = [], {}
    for number, pin in enumerate(pins):
        names = [name for name in surfaces if owner.get(name) == number]
        stacked = np.vstack([surfaces[name].inputs for name in names])
        unique, inverse = np.unique(stacked, axis=0, return_inverse=True)
        inverse = inverse.ravel()
        inputs.append(unique)
        start = 0
        for name in names:
            count = surfaces[name].samples
            indices[name] = inverse[start:start + count].astype(np.uint16)
            start += count
    return pins, owner, inputs, indices


def cell_records(records, cell, metadata, corners, run_name, baseline=None):
    """Grids of each arc and pin capacitance of the cell at the job's corners of its process, from the
    libraries that wrote it from the run's surfaces, or from the baseline file given."""
    grids, capacitance = [], []
    kind = "surfaces" if baseline is None else "baseline"
    for corner in corners:
        if corner.process != metadata["process"]:
            continue
        library = f"cornerwatch_{metadata['flavour']}_{corner.name}"
        entry = records.get(library, {}).get(cell)
        if entry is None:
            continue
        same_file = baseline is None or Path(entry.get("path", "")).resolve() == Path(baseline).resolve()
        if entry.get("kind") != kind or entry.get("run") != run_name or not same_file:
            raise CornerwatchError(f"{library}: {cell} was written from {entry.get('kind')} of run "
                                   f"{entry.get('run')!r}, not from the {kind} of {run_name!r}"
                                   f"{'' if baseline is None else f' in {baseline}'}; run the liberty stage again")
        for arc, (index_1, index_2) in entry["grids"].items():
            grids.append(({"arc": arc, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp},
                          index_1, index_2))
        pins = list(entry["capacitance"])
        capacitance.append(({"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "pins": pins},
                            [entry["capacitance"][pin] for pin in pins]))
    return grids, capacitance


def record_arrays(grids, capacitance):
    """The grid and pin capacitance arrays of a file, from its libraries' records."""
    arrays = {}
    for number, (_, index_1, index_2) in enumerate(grids):
        arrays[f"grid{number}_index_1"] = np.array(index_1, dtype=np.float64)
        arrays[f"grid{number}_index_2"] = np.array(index_2, dtype=np.float64)
    for number, (_, values) in enumerate(capacitance):
        arrays[f"capacitance{number}"] = np.array(values, dtype=np.float64).reshape(-1, 2)
    return arrays


def pack(set_name, metadata, surfaces, pins, owner, inputs, indices, grids, capacitance, wide):
    """The arrays of one file; wide names the pin designs and surfaces kept in float64."""
    arcs = [dict(arc, sdf_cond=sdf_condition(arc["when"]) if arc["when"] else None) for arc in metadata["arcs"]]
    names = [f"{arc['name']}/{quantity}" for arc in metadata["arcs"] for quantity in QUANTITIES]
    meta = {
        "cell": metadata["cell"], "process": metadata["process"], "flavour": metadata["flavour"],
        "family": metadata["family"], "set": set_name, "budget": metadata["budget"],
        "inputs": metadata["inputs"], "outputs": metadata["outputs"], "functions": metadata["functions"],
        "index_1": metadata["index_1"], "index_2": metadata["index_2"], "arcs": arcs,
        "failures": metadata.get("failures", []), "run": metadata["run"], "pins": pins,
        "starts": metadata["starts"],
        "surfaces": [{"name": name, "pin": owner[name]} for name in names],
        "grids": [entry for entry, _, _ in grids],
        "capacitance": [entry for entry, _ in capacitance],
    }
    arrays = {"version": np.array(FORMAT_VERSION, dtype=np.int64), "meta": np.array(json.dumps(meta, sort_keys=True))}
    for number, values in enumerate(inputs):
        arrays[f"pin{number}_inputs"] = values.astype(np.float64 if ("pin", number) in wide else np.float32)
    for number, name in enumerate(names):
        surface = surfaces[name]
        arrays[f"surface{number}_points"] = indices[name]
        arrays[f"surface{number}_targets"] = surface.targets.astype(np.float64 if ("surface", name) in wide else np.float32)
        arrays[f"surface{number}_kernel"] = np.array([surface.amplitude, *surface.length_scales, surface.noise])
        arrays[f"surface{number}_scale"] = np.array([surface.offset, surface.spread])
        arrays[f"surface{number}_box"] = np.array([getattr(surface.domain, key) for key in BOX_FIELDS], dtype=np.float64)
    arrays.update(record_arrays(grids, capacitance))
    return arrays


def table_points(metadata, grids, corners, arc_name):
    """(V, T, slew, load) rows of every table of an arc at the job's corners of the file's process."""
    rows = []
    stored = {entry["corner"]: (index_1, index_2) for entry, index_1, index_2 in grids if entry["arc"] == arc_name}
    for corner in corners:
        if corner.process != metadata["process"]:
            continue
        index_1, index_2 = stored.get(corner.name, (metadata["index_1"], metadata["index_2"]))
        slews, loads = np.meshgrid(index_1, index_2, indexing="ij")
        rows.append(np.column_stack([np.full(slews.size, corner.vdd), np.full(slews.size, corner.temp),
                                     slews.ravel(), loads.ravel()]))
    return np.vstack(rows) if rows else np.empty((0, 4))


def misses(original, rebuilt, metadata, grids, corners):
    """Largest difference of each surface's tables, in ps and relative, and the surfaces past the agreement."""
    worst_ps, worst_relative, past = 0.0, 0.0, []
    for arc in metadata["arcs"]:
        points = table_points(metadata, grids, corners, arc["name"])
        if not len(points):
            continue
        for quantity in QUANTITIES:
            name = f"{arc['name']}/{quantity}"
            expected = original[name].evaluate(points)
            got = rebuilt[name].evaluate(points)
            difference = np.abs(got - expected)
            relative = difference / np.maximum(np.abs(expected), 1e-300)
            worst_ps = max(worst_ps, float(difference.max()))
            worst_relative = max(worst_relative, float(relative.max()))
            if np.any((difference > AGREEMENT_PS) & (relative > AGREEMENT_RELATIVE)):
                past.append(name)
    return worst_ps, worst_relative, past


@dataclass
class Written:
    cell: str
    process: str
    path: Path
    size: int
    worst_ps: float
    worst_relative: float
    wide: list
    points: dict
    completed: bool = False   # grids and pin capacitance added to a file written before its cell was in a library


def write_baseline(cell, process, set_name, corners, records, build=kit.BUILD, root=None, written=True):
    """Write one cell's file, read it back and widen to float64 each surface whose tables miss the agreement.

    written says whether the liberty stage has written the cell, as it does at the corners of every
    model file where the cell has surfaces (DR-55). A file written with written=False, as the rule
    before DR-55 wrote a cell on some model files only, holds no grids or pin capacitance, and its
    tables are read back on the kit cell's grids; complete_baseline gives it those later.
    """
    surfaces, metadata = read_cell_surfaces(cell, process, build)
    source = surface_path(cell, process, build)
    if "run" not in metadata:
        raise CornerwatchError(f"{source}: the surfaces record no run; characterise the cell again")
    for name, surface in surfaces.items():
        if surface.targets is None:
            raise CornerwatchError(f"{source}: surface {name} holds no fitted targets; characterise the cell again")
    grids, capacitance = cell_records(records, cell, metadata, corners, metadata["run"]["name"])
    written_arcs = {entry["arc"] for entry, _, _ in grids}
    if written and all(arc["status"] == "passed" for arc in metadata["arcs"]) and not written_arcs:
        raise CornerwatchError(f"{cell} on {process}: no library of the job holds it; run the liberty stage first")
    pins, owner, inputs, indices = pin_designs(metadata, surfaces)

    path = baseline_path(cell, process, set_name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.{os.getpid()}.npz")
    wide = set()
    for _ in range(3):
        np.savez_compressed(temporary, **pack(set_name, metadata, surfaces, pins, owner, inputs, indices,
                                              grids, capacitance, wide))
        rebuilt, _ = read_baseline(temporary, named=path)
        worst_ps, worst_relative, past = misses(surfaces, rebuilt, metadata, grids, corners)
        if not past:
            break
        log(f"{cell} on {process}: {', '.join(past)} miss {AGREEMENT_PS} ps and {AGREEMENT_RELATIVE:.2%} "
            f"in float32 and are kept in float64")
        for name in past:
            if ("surface", name) in wide:
                wide.add(("pin", owner[name]))
            wide.add(("surface", name))
    else:
        temporary.unlink()
        raise CornerwatchError(f"{cell} on {process}: {', '.join(past)} still miss the agreement in float64")
    temporary.replace(path)
    points = {pin: len(inputs[number]) for number, pin in enumerate(pins)}
    return Written(cell, process, path, path.stat().st_size, worst_ps, worst_relative,
                   sorted(name for kind, name in wide if kind == "surface"), points)


def complete_baseline(cell, process, set_name, corners, records, root=None):
    """Give a file that was written before its cell was in any library, and so holds no grids or pin
    capacitance, those of the libraries that have since written the cell from that file.

    The arrays of the surfaces are kept as stored; the file is read back and every table of the
    corners rebuilt on the new grids against the file as it was. Returns None where the file is
    missing, already holds grids or capacitance, or no library wrote the cell from it.
    """
    path = baseline_path(cell, process, set_name, root)
    if not path.is_file():
        return None
    surfaces, metadata = read_baseline(path)
    if metadata["grids"] or metadata["capacitance"]:
        return None
    grids, capacitance = cell_records(records, cell, metadata, corners, metadata["run"]["name"], baseline=path)
    if not grids:
        return None
    with np.load(path, allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}
    meta = json.loads(str(arrays["meta"]))
    meta["grids"] = [entry for entry, _, _ in grids]
    meta["capacitance"] = [entry for entry, _ in capacitance]
    arrays["meta"] = np.array(json.dumps(meta, sort_keys=True))
    arrays.update(record_arrays(grids, capacitance))
    temporary = path.with_name(f".{path.stem}.{os.getpid()}.npz")
    np.savez_compressed(temporary, **arrays)
    try:
        rebuilt, _ = read_baseline(temporary, named=path)
        worst_ps, worst_relative, past = misses(surfaces, rebuilt, metadata, grids, corners)
    except CornerwatchError:
        temporary.unlink()
        raise
    if past:
        temporary.unlink()
        raise CornerwatchError(f"{path}: {', '.join(past)} changed when its grids and pin capacitance were added")
    temporary.replace(path)
    points = {pin: int(arrays[f"pin{number}_inputs"].shape[0]) for number, pin in enumerate(metadata["pins"])}
    return Written(cell, process, path, path.stat().st_size, worst_ps, worst_relative, [], points, completed=True)


def write_baselines(job, corners, build=kit.BUILD, root=None, run="the last characterisation"):
    """Files of every cell that the job's last characterisation fitted, on every process it fitted."""
    records = liberty_records(job["set"], build)
    written = []
    for process in job["processes"]:
        for cell in job["cells"]:
            path = surface_path(cell, process, build)
            if not path.is_file() or read_cell_surfaces(cell, process, build)[1].get("budget") != dict(job["budget"]):
                continue
            entry = write_baseline(cell, process, job["set"], corners, records, build, root)
            log(f"wrote {entry.path} ({entry.size} bytes, {sum(entry.points.values())} points over "
                f"{len(entry.points)} pins), largest table difference {entry.worst_ps:.2e} ps "
                f"({entry.worst_relative:.2e} relative)"
                + (f", float64 surfaces: {', '.join(entry.wide)}" if entry.wide else ""))
            written.append(entry)
    # A file written before its cell was in any library gets the grids and capacitance of the libraries
    # that have written the cell from it since
    for process in job["processes"]:
        for cell in job["cells"]:
            if any(entry.cell == cell and entry.process == process for entry in written):
                continue
            entry = complete_baseline(cell, process, job["set"], corners, records, root)
            if entry is not None:
                log(f"gave {entry.path} the grids and pin capacitance of the libraries written from it "
                    f"({entry.size} bytes), largest table difference {entry.worst_ps:.2e} ps")
                written.append(entry)
    if not written:
        raise CornerwatchError(f"no cell of set {job['set']} has surfaces in {Path(build) / 'surfaces'} "
                               f"at the job's budget; characterise it first")
    write_size_report(job, written, build, run)
    return written


def write_size_report(job, written, build, run):
    """Bytes, points and read-back figure of every file written, and the totals per model file."""
    rows = [[entry.cell, entry.process, str(entry.size), " ".join(f"{pin} {count}" for pin, count in entry.points.items()),
             f"{entry.worst_ps:.2e}", f"{entry.worst_relative:.2e}", ", ".join(entry.wide) or "none"]
            for entry in written]
    totals = [[process, str(sum(1 for entry in written if entry.process == process)),
               str(sum(entry.size for entry in written if entry.process == process))]
              for process in job["processes"] if any(entry.process == process for entry in written)]
    completed = [entry for entry in written if entry.completed]
    text = (f"# Baseline files of the {job['set']} set\n\nWritten by `cornerwatch baseline` from the surfaces of "
            f"{run}. Each file was read back and every table of the job's corners rebuilt on its stored grids; the "
            f"largest difference from the run's own surfaces is given in ps and relative, and a surface that "
            f"missed both {AGREEMENT_PS} ps and {AGREEMENT_RELATIVE:.2%} in float32 is kept in float64."
            + (f" {len(completed)} files had been written before their cell was in any library and were given the "
               f"grids and pin capacitance of the libraries written from them since, their surfaces kept as stored; "
               f"their difference is that of the file before and after: "
               f"{', '.join(f'{entry.cell} on {entry.process}' for entry in completed)}." if completed else "")
            + "\n\n"
            + markdown(["cell", "process", "bytes", "points a pin", "largest difference (ps)", "relative",
                        "float64 surfaces"], rows)
            + "\n" + markdown(["process", "files", "bytes"], totals))
    out = Path(build) / "reports" / job["set"]
    out.mkdir(parents=True, exist_ok=True)
    (out / "baseline.md").write_text(text)
    log(f"wrote {out / 'baseline.md'}")
