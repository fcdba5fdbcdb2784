# Yosys mapping and equivalence proof
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import kit, kitlib
from .config import ROOT
from .errors import CornerwatchError
from .report import PENDING, pending_rows, sources_section
from .tables import markdown

SYNTH = ROOT / "synth"
DESIGN = SYNTH / "adder4_parity.v"
TOP = "adder4_parity"
KEY = "mapping"

# ABC cannot map the design without these, whatever else the library holds
REQUIRED = ("INVx1", "NAND2xp5", "BUFx2")

SUCCESS = "SAT proof finished - no model found: SUCCESS!"
FAILURE = "SAT proof finished - model found: FAIL!"

# Rows of `stat -liberty`, each line matched whole
SUMMARY_WORDS = ("wires", "wire bits", "public wires", "public wire bits", "ports", "port bits",
                 "memories", "memory bits", "processes", "cells")
STAT_IGNORED = (
    re.compile(r"\d+\. Printing statistics\."),
    re.compile(r"=== \S+ ==="),
    re.compile(r"[+|].*"),
)
STAT_SUMMARY = re.compile(r"(\d+)\s+(?:-|[\d.]+)\s+(" + "|".join(SUMMARY_WORDS) + ")")
STAT_CELL = re.compile(r"(\d+)\s+(?:-|[\d.]+)\s+(\S+)")
STAT_AREA = re.compile(r"Chip area for module '\\?(\S+)': ([\d.]+)")
STAT_SEQUENTIAL = re.compile(r"of which used for sequential elements: [\d.]+ \([\d.]+%\)")

# ABC's standard-cell mapper takes single-output gates only, and says how many cells it set aside
MULTI_OUTPUT = re.compile(r'ABC: Warning: Detected (\d+) multi-output cells \(for example, "(\S+)"\)\.')


def log(message):
    print(f"[map] {message}", flush=True)


@dataclass
class Mapping:
    library: str
    status: str                  # proved or not run
    left_out: list = field(default_factory=list)  # required cells that the library lacks
    cells: dict = field(default_factory=dict)   # cell -> count
    area: float = 0.0            # as Yosys reports it, in square microns
    set_aside: list = field(default_factory=list)  # multi-output cells of the library that ABC cannot map to

    @property
    def reason(self):
        return f"{', '.join(self.left_out)} left out of the library" if self.left_out else ""


def library_areas(path):
    """Area of each cell of a written library."""
    return {name: kitlib.read_cell(path, name).area for name in kitlib.cell_names(path)}


def multi_output_cells(path):
    """Cells of a written library with more than one output pin, by name."""
    cells = [kitlib.read_cell(path, name) for name in kitlib.cell_names(path)]
    return sorted(cell.name for cell in cells
                  if sum(1 for pin in cell.pins.values() if pin.direction == "output") > 1)


def parse_set_aside(text, multi_output, source):
    """The multi-output cells that ABC set aside, checked against the library's own: ABC names one of them and
    counts them all, and both must agree with the library."""
    found = MULTI_OUTPUT.findall(text)
    if not found:
        if multi_output:
            raise CornerwatchError(f"{source}: the library holds multi-output cells ({', '.join(multi_output)}) "
                                   f"but ABC's log does not say that it set them aside")
        return []
    counts = {(int(count), example) for count, example in found}
    if len(counts) != 1:
        raise CornerwatchError(f"{source}: ABC's log counts multi-output cells differently: {sorted(counts)}")
    ((count, example),) = counts
    if count != len(multi_output) or example not in multi_output:
        raise CornerwatchError(f"{source}: ABC set aside {count} multi-output cells (for example {example}), the "
                               f"library holds {len(multi_output)} ({', '.join(multi_output) or 'none'})")
    return list(multi_output)


def missing_required(cells, flavour):
    return [f"{base}_ASAP7_75t_{flavour}" for base in REQUIRED if f"{base}_ASAP7_75t_{flavour}" not in cells]


def parse_stat(text, source):
    """Cell counts and chip area from the output of `stat -liberty`; any other line stops."""
    counts, total, area = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or any(pattern.fullmatch(stripped) for pattern in STAT_IGNORED):
            continue
        if STAT_SEQUENTIAL.fullmatch(stripped):
            continue
        match = STAT_AREA.fullmatch(stripped)
        if match:
            area = float(match[2])
            continue
        match = STAT_SUMMARY.fullmatch(stripped)
        if match:
            if match[2] == "cells":
                total = int(match[1])
            continue
        match = STAT_CELL.fullmatch(stripped)
        if match and total is not None:
            counts[match[2]] = counts.get(match[2], 0) + int(match[1])
            continue
        raise CornerwatchError(f"{source}:{number}: Yosys line not understood: {stripped}")

    # Require the totals that the figures rest on
    if total is None or area is None:
        raise CornerwatchError(f"{source}: no {'cell count' if total is None else 'chip area'} in the statistics")
    if sum(counts.values()) != total:
        raise CornerwatchError(f"{source}: cell rows add up to {sum(counts.values())}, the total says {total}")
    return counts, area


def parse_proof(text, source):
    """Stop unless the SAT run proved the miter; a model found or no verdict both fail."""
    lines = [line.strip() for line in text.splitlines()]
    warnings = [line for line in lines if line.startswith("Warning:")]
    if FAILURE in lines:
        raise CornerwatchError(f"{source}: mapped netlist differs from the RTL (SAT found a counterexample)")
    if SUCCESS not in lines:
        raise CornerwatchError(f"{source}: SAT run gave no verdict, so the proof is undecided")
    if warnings:
        raise CornerwatchError(f"{source}: proof log has a warning: {warnings[0]}")


def run_yosys(name, script, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.ys").write_text(script)

    # Keep TMPDIR short and TERM set, because ABC hangs under a long TMPDIR with TERM dumb or unset
    environment = dict(os.environ, TMPDIR="/tmp")
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    try:
        run = subprocess.run(["yosys", "-q", "-l", f"{name}.log", f"{name}.ys"], cwd=folder,
                             capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise CornerwatchError("yosys not found on PATH") from None
    text = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").is_file() else run.stdout + run.stderr
    if run.returncode != 0 and FAILURE not in text:
        errors = [line.strip() for line in text.splitlines() if line.startswith("ERROR")]
        raise CornerwatchError(f"{folder / name}.log: Yosys stopped (exit {run.returncode}): "
                               f"{errors[0] if errors else 'no ERROR line'}")
    return text


def script(name, **values):
    return Template((SYNTH / f"{name}.ys").read_text()).substitute(design=DESIGN, top=TOP, **values)


def prove(liberty, mapped, folder):
    """Prove a mapped netlist equal to the RTL over the Liberty functions of its cells."""
    for path in (liberty, mapped):
        if not Path(path).is_file():
            raise CornerwatchError(f"{path}: file not found")
    text = run_yosys("prove", script("prove", liberty=Path(liberty).resolve(), mapped=Path(mapped).resolve()),
                     Path(folder))
    parse_proof(text, Path(folder) / "prove.log")


def map_library(path, flavour, job_cells, folder):
    """Map the design with one library and prove the result, or say why it was not run."""
    path = Path(path)
    areas = library_areas(path)
    name = path.stem

    # Confirm the cells ABC needs before calling it
    missing = missing_required(areas, flavour)
    if missing:
        unknown = [cell for cell in missing if cell not in job_cells]
        if unknown:
            raise CornerwatchError(f"{path}: lacks {', '.join(unknown)}, which the job does not characterise")
        return Mapping(name, "not run", left_out=missing)

    folder = Path(folder)
    text = run_yosys("map", script("map", liberty=path.resolve(), stat="stat.txt", mapped="mapped.v"), folder)
    set_aside = parse_set_aside(text, multi_output_cells(path), folder / "map.log")
    counts, area = parse_stat((folder / "stat.txt").read_text(), folder / "stat.txt")
    foreign = sorted(cell for cell in counts if cell not in areas)
    if foreign:
        raise CornerwatchError(f"{name}: mapped netlist uses {', '.join(foreign)}, not cells of {path}")
    prove(path, folder / "mapped.v", folder)
    return Mapping(name, "proved", cells=counts, area=area, set_aside=set_aside)


def check_pending(set_name, mappings, rows):
    """A library not mapped needs its row beside the left-out cell's, and every row of the set a library not mapped."""
    problems = []
    not_run = {f"{KEY}:{set_name}/{mapping.library}": mapping for mapping in mappings if mapping.status != "proved"}
    for key, mapping in not_run.items():
        if key not in rows:
            problems.append(f"{key} is not run ({mapping.reason}) but signoff/pending has no row for it")
        for cell in mapping.left_out:
            if not any(cell in other for other in rows if other != key):
                problems.append(f"{key}: signoff/pending has no row for the left-out cell {cell}")
    for key in rows:
        if key.startswith(f"{KEY}:{set_name}/") and key not in not_run:
            problems.append(f"signoff/pending row {key} names a library that was mapped or is not written")
    return problems


def library_paths(set_name, cells, corners, build=kit.BUILD):
    flavours = []
    for cell in cells:
        if kit.flavour_of(cell) not in flavours:
            flavours.append(kit.flavour_of(cell))
    return [(flavour, Path(build) / "lib" / set_name / f"cornerwatch_{flavour}_{corner.name}.lib")
            for corner in corners for flavour in flavours]


def check_mapping(job, cells, corners, build=kit.BUILD, pending=PENDING, run="the last make check"):
    mappings = []
    for flavour, path in library_paths(job["set"], cells, corners, build):
        if not path.is_file():
            raise CornerwatchError(f"{path}: library not found; write it first")
        mapping = map_library(path, flavour, job["cells"], Path(build) / "map" / job["set"] / path.stem)
        if mapping.status == "proved":
            log(f"{mapping.library}: {sum(mapping.cells.values())} cells, {mapping.area:.4f} um2, proved equal to the RTL")
        else:
            log(f"{mapping.library}: not run, {mapping.reason}")
        mappings.append(mapping)

    rows = [[mapping.library, mapping.status,
             ", ".join(f"{cell} {count}" for cell, count in sorted(mapping.cells.items())) or mapping.reason,
             str(sum(mapping.cells.values())) if mapping.cells else "-",
             f"{mapping.area:.4f}" if mapping.cells else "-", ", ".join(mapping.set_aside) or "none"]
            for mapping in mappings]
    text = (f"# Mapping of the {job['set']} set\n\n"
            f"Made by `cornerwatch map` from the libraries of {run}. Yosys maps {DESIGN.name} with "
            f"`abc -liberty` and each library alone, and a SAT miter proves the mapped netlist equal to the "
            f"RTL over the cells' Liberty functions. ABC maps to single-output cells only: the last column "
            f"names the library's multi-output cells, which ABC's log says it set aside.\n\n"
            + markdown(["library", "status", "cells", "count", "area (um2)", "set aside by ABC"], rows)
            + sources_section(job, cells, sorted({corner.process for corner in corners}), build))
    out = Path(build) / "reports" / job["set"]
    out.mkdir(parents=True, exist_ok=True)
    (out / "mapping.md").write_text(text)
    print(text, flush=True)

    problems = check_pending(job["set"], mappings, pending_rows(pending))
    for problem in problems:
        log(problem)
    if problems:
        raise CornerwatchError(f"{len(problems)} mapping rows disagree with signoff/pending")
    return mappings
