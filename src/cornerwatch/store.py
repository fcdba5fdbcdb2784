# Surface and baseline files
import functools
import json
import math
import zipfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import cho_solve

from . import kit
from .cache import run_digests
from .config import ROOT, Domain
from .errors import CornerwatchError
from .ngspice import AIDS, DECKS, OP_FAILURE, SEED_TEMPERATURES, reference_decks, spiceinit_text
from .surface import Surface, check_domain, load_surfaces, matern, save_surfaces

# Liberty tables of an arc, one surface each
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Version 2 records the start aid of every run that the plain start failed; version 1 is still read
FORMAT_VERSION = 2
READ_VERSIONS = (1, 2)
BASELINES = ROOT / "baselines"
DIGEST_INPUTS = ("deck", "netlist", "model", "spiceinit", "ngspice", "osdi", "measure")

# The liberty stage's record of each written cell's source, grids and pin capacitance
RECORD_FILE = "cells.json"

META_FIELDS = ("cell", "process", "flavour", "family", "set", "budget", "inputs", "outputs", "functions",
               "index_1", "index_2", "arcs", "failures", "run", "pins", "surfaces", "grids", "capacitance")
ARC_FIELDS = ("name", "output", "related_pin", "sense", "when", "sdf_cond", "status", "reasons", "points",
              "playback", "coverage")


# Run record

def run_record(name, cell, netlist, process, commit):
    """Name, project commit and the seven cache-key digests of the run that fits a cell."""
    templates = [(DECKS / name).read_text() for name in ("transient.sp", "point.sp")]
    digests = run_digests(netlist, kit.model_file(process), spiceinit_text(), kit.OSDI,
                          templates + reference_decks(cell, netlist, process))
    return {"name": name, "commit": commit, "digests": digests}


# Surface files

def surface_path(cell, process, build=kit.BUILD):
    return Path(build) / "surfaces" / process / kit.flavour_of(cell) / f"{cell}.json"


def read_cell_surfaces(cell, process, build=kit.BUILD):
    """A cell's surfaces on one process; a process not characterised, or a file fitted on
    another process, is refused."""
    path = surface_path(cell, process, build)
    if not path.is_file():
        raise CornerwatchError(f"{path}: {cell} has no surfaces on process {process}; "
                               f"characterise a job whose processes hold {process}")
    surfaces, metadata = load_surfaces(path)
    if metadata.get("process") != process:
        raise CornerwatchError(f"{path}: surfaces fitted on process {metadata.get('process')!r}, "
                               f"read for process {process}")
    try:
        metadata["starts"] = start_records(metadata, 1 if "seeded" in metadata and "starts" not in metadata else 2)
    except CornerwatchError as error:
        raise CornerwatchError(f"{path}: {error}") from None
    metadata.pop("seeded", None)
    return surfaces, metadata


def write_cell_surfaces(cell, process, surfaces, metadata, build=kit.BUILD):
    path = surface_path(cell, process, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    save_surfaces(path, surfaces, metadata)
    return path


# Baseline files

def baseline_path(cell, process, set_name, root=None):
    return Path(root or BASELINES) / set_name / process / kit.flavour_of(cell) / f"{cell}.npz"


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


def start_records(metadata, version=FORMAT_VERSION):
    """Each run that the plain start failed, as {pin, state, at, aid, converged, reason}, from a file's
    metadata, or the reason that the record is garbled or missing, as a CornerwatchError.

    A file of version 1 records only the runs of the warm start, as "seeded" with the temperature that
    each came from, and they are read as aid "warm T"; a later file must record "starts".
    """
    if version < 2:
        entries = []
        for number, entry in enumerate(metadata.get("seeded", [])):
            if not isinstance(entry, dict) or not isinstance(entry.get("converged"), bool):
                raise CornerwatchError(f"seeded[{number}] is garbled: {entry!r}")
            warm = entry.get("from")
            if entry["converged"] and not isinstance(warm, (int, float)):
                raise CornerwatchError(f"seeded[{number}] converged from no warmer temperature: {entry!r}")
            entries.append({**{key: entry.get(key) for key in ("pin", "state", "at")},
                            "aid": f"warm {warm:g}" if entry["converged"] else None,
                            "converged": entry["converged"], "reason": "" if entry["converged"] else OP_FAILURE})
    else:
        if "starts" not in metadata:
            raise CornerwatchError("starts is missing: no record of the start aid of each run that the plain "
                                   "start failed")
        entries = metadata["starts"]
        if not isinstance(entries, list):
            raise CornerwatchError(f"starts is not a list: {entries!r}")
    for number, entry in enumerate(entries):
        at = entry.get("at") if isinstance(entry, dict) else None
        if (not isinstance(entry, dict) or not isinstance(entry.get("pin"), str) or not isinstance(entry.get("state"), str)
                or not isinstance(entry.get("converged"), bool) or not isinstance(at, list) or len(at) != 4
                or not all(isinstance(value, (int, float)) for value in at)):
            raise CornerwatchError(f"starts[{number}] is garbled: {entry!r}")
        aid = entry.get("aid")
        if entry["converged"] != (aid is not None) or (aid is not None and not known_aid(aid)):
            raise CornerwatchError(f"starts[{number}] records no known start aid for a run that "
                                   f"{'converged' if entry['converged'] else 'failed'}: {entry!r}")
    return [dict(entry) for entry in entries]


def known_aid(aid):
    """Whether a record names a start aid of the ladder: one of AIDS, the warm one with its temperature."""
    if not isinstance(aid, str):
        return False
    name, _, temp = aid.partition(" ")
    if name == "warm":
        try:
            return float(temp) in SEED_TEMPERATURES
        except ValueError:
            return False
    return name in AIDS and not temp


def read_meta(path, arrays):
    version = numeric(path, arrays, "version", (), (np.int64, np.int32))
    if int(version) not in READ_VERSIONS:
        fail(path, "version", f"format version {int(version)}, this reader takes "
                              f"{', '.join(str(v) for v in READ_VERSIONS)}")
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
    try:
        meta["starts"] = start_records(meta, int(version))
    except CornerwatchError as error:
        fail(path, "meta.starts", str(error))
    meta.pop("seeded", None)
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


# Choosing a source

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


def current_digests(cell, process, build=kit.BUILD):
    """The seven cache-key digests that a run of the cell would have on this machine now."""
    return run_record("", cell, kit.prepare(cell, build), process, "")["digests"]


def differing_inputs(stored, cell, process, build=kit.BUILD):
    now = current_digests(cell, process, build)
    return [label for label in DIGEST_INPUTS if stored.get(label) != now[label]]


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


def characterised_cells(job, cells, build=kit.BUILD, root=None, processes=None):
    """The cells with surfaces on every given process (default: every process of the job), each fitted at the
    job's budget, in the given order.

    A cell's surfaces on a process come from build/surfaces, or from the committed baseline where
    build/ lacks them. Every job writes its surfaces to the same place, so the budget tells a CI
    sample's surfaces from a full job's.
    """
    processes = job["processes"] if processes is None else processes
    return [cell for cell in cells
            if all(cell_surfaces(cell, process, job["set"], build, root, job["budget"]) is not None
                   for process in processes)]


def cells_on_any_process(job, cells, build=kit.BUILD, root=None):
    """The cells with surfaces on at least one process of the job, in the given order: each is written into
    the libraries of the corners of those processes only."""
    return [cell for cell in cells
            if any(cell_surfaces(cell, process, job["set"], build, root, job["budget"]) is not None
                   for process in job["processes"])]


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


# Records of the liberty stage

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
