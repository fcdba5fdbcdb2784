# Baseline files
import functools
import json
import math
import os
import zipfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import cho_solve

from . import kit
from .characterise import QUANTITIES, read_cell_surfaces, run_record, surface_path
from .config import ROOT, Domain
from .errors import CornerwatchError
from .surface import BOX_FIELDS, Surface, check_domain, matern

FORMAT_VERSION = 1
BASELINES = ROOT / "baselines"
DIGEST_INPUTS = ("deck", "netlist", "model", "spiceinit", "ngspice", "osdi", "measure")

# The liberty stage's record of each written cell's source, grids and pin capacitance
RECORD_FILE = "cells.json"

# A table entry rebuilt from the file may differ from the run's by this much, in ps and relative
AGREEMENT_PS = 1e-3
AGREEMENT_RELATIVE = 1e-4

META_FIELDS = ("cell", "process", "flavour", "family", "set", "budget", "inputs", "outputs", "functions",
               "index_1", "index_2", "arcs", "failures", "run", "pins", "surfaces", "grids", "capacitance")
ARC_FIELDS = ("name", "output", "related_pin", "sense", "when", "sdf_cond", "status", "reasons", "points",
              "playback", "coverage")


def log(message):
    print(f"[baseline] {message}", flush=True)


def baseline_path(cell, process, set_name, root=None):
    return Path(root or BASELINES) / set_name / process / kit.flavour_of(cell) / f"{cell}.npz"


@dataclass
class Source:
    """Where a cell's surfaces on one process were read from, and what differs from this machine."""
    kind: str                    # surfaces or baseline
    path: Path
    run: str
    commit: str
    differs: list = field(default_factory=list)

    def describe(self):
        return f"{self.kind} {self.path}"


# Reading

class BaselineError(CornerwatchError):
    pass


def fail(path, item, text):
    raise BaselineError(f"{path}: field {item}: {text}")


def load_arrays(path):
    """Every array of a baseline file, each read with pickling refused."""
    path = Path(path)
    if not path.is_file():
        raise BaselineError(f"{path}: baseline file not found")
    try:
        archive = np.load(path, allow_pickle=False)
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise BaselineError(f"{path}: not a baseline file, truncated or garbled: {error}") from None
    arrays = {}
    with archive:
        for key in archive.files:
            try:
                arrays[key] = archive[key]
            except ValueError as error:
                if "pickle" in str(error):
                    fail(path, key, "holds an object array, which would need pickle to load; refused")
                fail(path, key, f"unreadable: {error}")
            except (OSError, EOFError, zipfile.BadZipFile, zlib.error) as error:
                fail(path, key, f"unreadable, truncated or garbled: {error}")
    return arrays


def numeric(path, arrays, key, shape, dtypes=(np.float32, np.float64)):
    """A stored array of the given dtypes and shape, None in the shape standing for any length."""
    if key not in arrays:
        fail(path, key, "missing")
    values = arrays[key]
    if values.dtype.type not in dtypes:
        fail(path, key, f"dtype {values.dtype}, expected one of {', '.join(np.dtype(d).name for d in dtypes)}")
    if values.ndim != len(shape) or any(want is not None and got != want for got, want in zip(values.shape, shape)):
        fail(path, key, f"shape {values.shape}, expected {tuple('n' if want is None else want for want in shape)}")
    if values.dtype.kind == "f" and not np.all(np.isfinite(values)):
        fail(path, key, "holds a non-finite value")
    return values


def read_meta(path, arrays):
    version = numeric(path, arrays, "version", (), (np.int64, np.int32))
    if int(version) != FORMAT_VERSION:
        fail(path, "version", f"format version {int(version)}, this reader takes {FORMAT_VERSION}")
    text = arrays.get("meta")
    if text is None:
        fail(path, "meta", "missing")
    if text.dtype.kind != "U" or text.shape != ():
        fail(path, "meta", f"dtype {text.dtype} shape {text.shape}, expected one string")
    try:
        meta = json.loads(str(text))
    except json.JSONDecodeError as error:
        fail(path, "meta", f"not JSON: {error}")
    if not isinstance(meta, dict):
        fail(path, "meta", "not a mapping")
    for key in META_FIELDS:
        if key not in meta:
            fail(path, f"meta.{key}", "missing")
    for number, arc in enumerate(meta["arcs"]):
        if not isinstance(arc, dict):
            fail(path, f"meta.arcs[{number}]", "not a mapping")
        for key in ARC_FIELDS:
            if key not in arc:
                fail(path, f"meta.arcs[{number}].{key}", "missing")
    return meta


def check_names(path, meta):
    """The cell, its pins and its arcs must be the kit's own."""
    cell = meta["cell"]
    if not isinstance(cell, str) or Path(path).stem != cell:
        fail(path, "meta.cell", f"{cell!r} is not the cell that the file is named for")
    try:
        ports = kit.cell_ports(cell)
    except CornerwatchError as error:
        fail(path, "meta.cell", f"{cell} is not a cell of the kit: {error}")
    for key in ("inputs", "outputs"):
        for pin in meta[key]:
            if pin not in ports:
                fail(path, f"meta.{key}", f"{cell} has no pin {pin!r} in the kit netlist")
    for arc in meta["arcs"]:
        if arc["related_pin"] not in meta["inputs"] or arc["output"] not in meta["outputs"]:
            fail(path, "meta.arcs", f"arc {arc['name']} joins {arc['related_pin']!r} to {arc['output']!r}, "
                                    f"which are not the cell's pins")
    if meta["process"] not in kit.MODEL_FILES:
        fail(path, "meta.process", f"unknown process {meta['process']!r}")
    if Path(path).parent.name != kit.flavour_of(cell) or Path(path).parent.parent.name != meta["process"]:
        fail(path, "meta.process", f"file lies under {Path(path).parent}, not {meta['process']}/{kit.flavour_of(cell)}")


def rebuild_surface(path, arrays, meta, number):
    """Solve a stored surface's weights again in float64 from its targets."""
    entry = meta["surfaces"][number]
    prefix = f"surface{number}"
    pin = entry.get("pin")
    if not isinstance(pin, int) or not 0 <= pin < len(meta["pins"]):
        fail(path, f"meta.surfaces[{number}].pin", f"{pin!r} is not a pin design of the file")
    inputs = numeric(path, arrays, f"pin{pin}_inputs", (None, 4))
    indices = numeric(path, arrays, f"{prefix}_points", (None,), (np.uint16,))
    if len(indices) < 1 or indices.max() >= len(inputs):
        fail(path, f"{prefix}_points", f"indices outside the {len(inputs)} points of pin design {pin}")
    targets = numeric(path, arrays, f"{prefix}_targets", (len(indices),))
    kernel = numeric(path, arrays, f"{prefix}_kernel", (6,), (np.float64,))
    scale = numeric(path, arrays, f"{prefix}_scale", (2,), (np.float64,))
    box = numeric(path, arrays, f"{prefix}_box", (8,), (np.float64,))
    if kernel[0] <= 0 or np.any(kernel[1:5] <= 0) or kernel[5] < 0:
        fail(path, f"{prefix}_kernel", "amplitude and length scales must be positive and noise not negative")
    if scale[1] <= 0:
        fail(path, f"{prefix}_scale", "spread must be positive")
    domain = Domain(*[float(value) for value in box], ())
    try:
        check_domain(domain)
    except CornerwatchError as error:
        fail(path, f"{prefix}_box", str(error))

    scaled = inputs[indices].astype(np.float64)
    target = targets.astype(np.float64)
    amplitude, lengths, noise = float(kernel[0]), kernel[1:5].astype(np.float64), float(kernel[5])
    offset, spread = float(scale[0]), float(scale[1])
    covariance = amplitude * matern(scaled, scaled, lengths)
    covariance[np.diag_indices_from(covariance)] += noise
    try:
        factor = np.linalg.cholesky(covariance)
    except np.linalg.LinAlgError:
        fail(path, prefix, "kernel matrix of the stored points is not positive definite")
    dual = cho_solve((factor, True), (target - offset) / spread)
    surface = Surface(entry["name"], domain, amplitude, lengths, noise, offset, spread, scaled, dual,
                      math.nan, int(len(indices)), target)
    surface._factor = factor
    return surface


def read_baseline(path, named=None):
    """A baseline file as (surfaces by name, metadata); any fault stops with the file and the field.

    named is the file's final path where it is read under a temporary name, for its checks and messages.
    """
    arrays = load_arrays(path)
    path = Path(named or path)
    meta = read_meta(path, arrays)
    check_names(path, meta)
    surfaces = {}
    for number, entry in enumerate(meta["surfaces"]):
        if not isinstance(entry, dict) or "name" not in entry:
            fail(path, f"meta.surfaces[{number}]", "not a named surface")
        surfaces[entry["name"]] = rebuild_surface(path, arrays, meta, number)
    for arc in meta["arcs"]:
        for quantity in QUANTITIES:
            if f"{arc['name']}/{quantity}" not in surfaces:
                fail(path, "meta.surfaces", f"arc {arc['name']} has no {quantity} surface")

    # Gather the stored Liberty grids and pin capacitance of each corner
    meta["stored_grids"] = {}
    for number, entry in enumerate(meta["grids"]):
        if not isinstance(entry, dict) or not {"arc", "corner", "vdd", "temp"} <= set(entry):
            fail(path, f"meta.grids[{number}]", "needs arc, corner, vdd and temp")
        index_1 = numeric(path, arrays, f"grid{number}_index_1", (None,), (np.float64,))
        index_2 = numeric(path, arrays, f"grid{number}_index_2", (None,), (np.float64,))
        if len(index_1) < 2 or len(index_2) < 2 or np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
            fail(path, f"grid{number}", "index grids must be rising vectors of at least two points")
        meta["stored_grids"][entry["arc"], entry["corner"]] = (entry, [float(x) for x in index_1],
                                                               [float(x) for x in index_2])
    meta["stored_capacitance"] = {}
    for number, entry in enumerate(meta["capacitance"]):
        if not isinstance(entry, dict) or not {"corner", "vdd", "temp", "pins"} <= set(entry) \
                or not set(entry["pins"]) <= set(meta["inputs"]):
            fail(path, f"meta.capacitance[{number}]", "needs corner, vdd, temp and input pins of the cell")
        values = numeric(path, arrays, f"capacitance{number}", (len(entry["pins"]), 2), (np.float64,))
        meta["stored_capacitance"][entry["corner"]] = (entry, {pin: (float(rise), float(fall))
                                                               for pin, (rise, fall) in zip(entry["pins"], values)})
    return surfaces, meta


@functools.lru_cache(maxsize=256)
def _cached_baseline(path, stamp):
    return read_baseline(path)


def current_digests(cell, process, build=kit.BUILD):
    """The seven cache-key digests that a run of the cell would have on this machine now."""
    return run_record("", kit.prepare(cell, build), process, "")["digests"]


def differing_inputs(stored, cell, process, build=kit.BUILD):
    now = current_digests(cell, process, build)
    return [label for label in DIGEST_INPUTS if stored.get(label) != now[label]]


# Choosing a source

def cell_surfaces(cell, process, set_name, build=None, root=None, budget=None):
    """A cell's surfaces, metadata and source on one process: build/surfaces when it holds the cell,
    the committed baseline otherwise, or None when neither does at the budget."""
    build, root = build or kit.BUILD, root or BASELINES
    path = surface_path(cell, process, build)
    if path.is_file():
        surfaces, metadata = read_cell_surfaces(cell, process, build)
        if budget is None or metadata.get("budget") == dict(budget):
            run = metadata.get("run") or {}
            differs = differing_inputs(run["digests"], cell, process, build) if "digests" in run else ["unrecorded"]
            return surfaces, metadata, Source("surfaces", path, run.get("name", "unrecorded"),
                                              run.get("commit", "unrecorded"), differs)
    path = baseline_path(cell, process, set_name, root)
    if path.is_file():
        surfaces, metadata = _cached_baseline(str(path), path.stat().st_mtime_ns)
        if budget is None or metadata["budget"] == dict(budget):
            run = metadata["run"]
            return surfaces, metadata, Source("baseline", path, run["name"], run["commit"],
                                              differing_inputs(run["digests"], cell, process, build))
    return None


def require_cell_surfaces(cell, process, set_name, build=kit.BUILD, root=None, budget=None):
    root = root or BASELINES
    found = cell_surfaces(cell, process, set_name, build, root, budget)
    if found is None:
        raise CornerwatchError(f"{cell} has no surfaces on process {process} in {surface_path(cell, process, build)} "
                               f"nor a baseline in {baseline_path(cell, process, set_name, root)}")
    return found


def source_rows(set_name, cells, processes, build=kit.BUILD, root=None, budget=None):
    """One row a cell and process: the source taken, its run and commit, and the inputs that differ."""
    rows = []
    for cell in cells:
        for process in processes:
            found = cell_surfaces(cell, process, set_name, build, root, budget)
            if found is None:
                rows.append([cell, process, "none", "-", "-", "-"])
                continue
            source = found[2]
            try:
                shown = source.path.relative_to(ROOT)
            except ValueError:
                shown = source.path
            rows.append([cell, process, f"{source.kind} `{shown}`", source.run, source.commit[:12],
                         ", ".join(source.differs) or "none"])
    return rows


SOURCE_HEADER = ["cell", "process", "source", "run", "commit", "inputs that differ from this machine"]


# Writing

def liberty_records(set_name, build=kit.BUILD):
    return read_records(Path(build) / "lib" / set_name / RECORD_FILE)


def read_records(path):
    """The liberty stage's record of each written cell's source, grids and pin capacitance, by library."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: no record of the written libraries; run the liberty stage of the job first")
    try:
        records = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CornerwatchError(f"{path}: garbled record of the written libraries: {error}") from None
    if not isinstance(records, dict):
        raise CornerwatchError(f"{path}: garbled record of the written libraries: not a mapping")
    return records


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


def cell_records(records, cell, metadata, corners, run_name):
    """Grids of each arc and pin capacitance of the cell at the job's corners of its process."""
    grids, capacitance = [], []
    for corner in corners:
        if corner.process != metadata["process"]:
            continue
        library = f"cornerwatch_{metadata['flavour']}_{corner.name}"
        entry = records.get(library, {}).get(cell)
        if entry is None:
            continue
        if entry.get("kind") != "surfaces" or entry.get("run") != run_name:
            raise CornerwatchError(f"{library}: {cell} was written from {entry.get('kind')} of run "
                                   f"{entry.get('run')!r}, not from the surfaces of {run_name!r}; "
                                   f"run the liberty stage again")
        for arc, (index_1, index_2) in entry["grids"].items():
            grids.append(({"arc": arc, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp},
                          index_1, index_2))
        pins = list(entry["capacitance"])
        capacitance.append(({"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "pins": pins},
                            [entry["capacitance"][pin] for pin in pins]))
    return grids, capacitance


def pack(set_name, metadata, surfaces, pins, owner, inputs, indices, grids, capacitance, wide):
    """The arrays of one file; wide names the pin designs and surfaces kept in float64."""
    from .liberty import sdf_condition
    arcs = [dict(arc, sdf_cond=sdf_condition(arc["when"]) if arc["when"] else None) for arc in metadata["arcs"]]
    names = [f"{arc['name']}/{quantity}" for arc in metadata["arcs"] for quantity in QUANTITIES]
    meta = {
        "cell": metadata["cell"], "process": metadata["process"], "flavour": metadata["flavour"],
        "family": metadata["family"], "set": set_name, "budget": metadata["budget"],
        "inputs": metadata["inputs"], "outputs": metadata["outputs"], "functions": metadata["functions"],
        "index_1": metadata["index_1"], "index_2": metadata["index_2"], "arcs": arcs,
        "failures": metadata.get("failures", []), "run": metadata["run"], "pins": pins,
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
    for number, (_, index_1, index_2) in enumerate(grids):
        arrays[f"grid{number}_index_1"] = np.array(index_1, dtype=np.float64)
        arrays[f"grid{number}_index_2"] = np.array(index_2, dtype=np.float64)
    for number, (_, values) in enumerate(capacitance):
        arrays[f"capacitance{number}"] = np.array(values, dtype=np.float64).reshape(-1, 2)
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


def write_baseline(cell, process, set_name, corners, records, build=kit.BUILD, root=None, written=True):
    """Write one cell's file, read it back and widen to float64 each surface whose tables miss the agreement.

    written says whether the cell has surfaces on every process of the job, so that the liberty
    stage writes it. One that lacks a process is in no library yet: its file holds no grids or pin
    capacitance, and its tables are read back on the kit cell's grids.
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


def write_baselines(job, corners, build=kit.BUILD, root=None, run="the last characterisation"):
    """Files of every cell that the job's last characterisation fitted, on every process it fitted."""
    from .characterise import characterised_cells
    records = liberty_records(job["set"], build)
    # A cell characterised on some processes of the job only is in no library yet
    fitted = [cell for cell in job["cells"] if any(surface_path(cell, process, build).is_file()
                                                   for process in job["processes"])]
    complete = set(characterised_cells(job, fitted, build, root))
    written = []
    for process in job["processes"]:
        for cell in job["cells"]:
            path = surface_path(cell, process, build)
            if not path.is_file() or read_cell_surfaces(cell, process, build)[1].get("budget") != dict(job["budget"]):
                continue
            entry = write_baseline(cell, process, job["set"], corners, records, build, root, cell in complete)
            log(f"wrote {entry.path} ({entry.size} bytes, {sum(entry.points.values())} points over "
                f"{len(entry.points)} pins), largest table difference {entry.worst_ps:.2e} ps "
                f"({entry.worst_relative:.2e} relative)"
                + (f", float64 surfaces: {', '.join(entry.wide)}" if entry.wide else ""))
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
    from .report import markdown
    text = (f"# Baseline files of the {job['set']} set\n\nWritten by `cornerwatch baseline` from the surfaces of "
            f"{run}. Each file was read back and every table of the job's corners rebuilt on its stored grids; the "
            f"largest difference from the run's own surfaces is given in ps and relative, and a surface that "
            f"missed both {AGREEMENT_PS} ps and {AGREEMENT_RELATIVE:.2%} in float32 is kept in float64.\n\n"
            + markdown(["cell", "process", "bytes", "points a pin", "largest difference (ps)", "relative",
                        "float64 surfaces"], rows)
            + "\n" + markdown(["process", "files", "bytes"], totals))
    out = Path(build) / "reports" / job["set"]
    out.mkdir(parents=True, exist_ok=True)
    (out / "baseline.md").write_text(text)
    log(f"wrote {out / 'baseline.md'}")
