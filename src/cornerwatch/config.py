# Configuration files
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CornerwatchError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "config"
FLAVOURS = ("R", "L", "SL")
PROCESSES = ("tt", "ss", "ff")


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: file not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CornerwatchError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Domain:
    v_min: float
    v_max: float
    t_min: float
    t_max: float
    slew_min: float
    slew_max: float
    load_min: float
    load_max: float
    ladder: tuple = ()

    def corners(self):
        """The 16 corners of the (V, T, slew, load) box."""
        rows = []
        for v in (self.v_min, self.v_max):
            for t in (self.t_min, self.t_max):
                for s in (self.slew_min, self.slew_max):
                    for c in (self.load_min, self.load_max):
                        rows.append((v, t, s, c))
        return rows

    def contains(self, vdd, temp):
        return self.v_min <= vdd <= self.v_max and self.t_min <= temp <= self.t_max


def load_domain(load_min, load_max, path=None):
    data = read_toml(path or CONFIG / "domain.toml")
    try:
        return Domain(
            v_min=float(data["supply"]["min"]), v_max=float(data["supply"]["max"]),
            t_min=float(data["temperature"]["min"]), t_max=float(data["temperature"]["max"]),
            slew_min=float(data["slew"]["min"]), slew_max=float(data["slew"]["max"]),
            load_min=float(load_min), load_max=float(load_max),
            ladder=tuple(float(t) for t in data["temperature"]["ladder"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise CornerwatchError(f"{path or CONFIG / 'domain.toml'}: bad or missing entry {error}") from None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=None):
    path = path or CONFIG / "corners.toml"
    corners = {}
    for entry in read_toml(path).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerwatchError(f"{path}: bad corner entry {entry}: {error}") from None
        if corner.process not in PROCESSES:
            raise CornerwatchError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        corners[corner.name] = corner
    return corners


def corner_by_name(name, path=None):
    corners = load_corners(path)
    if name not in corners:
        raise CornerwatchError(f"unknown corner {name}; {path or CONFIG / 'corners.toml'} lists {', '.join(corners)}")
    return corners[name]


@dataclass(frozen=True)
class CellSpec:
    name: str          # full kit name, BUFx2_ASAP7_75t_R
    base: str          # BUFx2
    flavour: str       # R
    family: str        # buffer
    functions: dict = field(default_factory=dict)   # output pin -> expression


def cell_spec(name, path=None):
    path = path or CONFIG / "cells.toml"
    data = read_toml(path)
    base, _, flavour = name.partition("_ASAP7_75t_")
    if not flavour or flavour not in data.get("flavours", FLAVOURS):
        raise CornerwatchError(f"unknown cell {name}: no ASAP7 flavour suffix (_ASAP7_75t_R, _L or _SL)")
    for family, entry in data.get("family", {}).items():
        if base in entry.get("cells", []):
            functions = entry.get("cell", {}).get(base) or entry.get("function")
            if not functions:
                raise CornerwatchError(f"{path}: family {family} gives no function for {base}")
            return CellSpec(name, base, flavour, family, dict(functions))
    raise CornerwatchError(f"unknown cell {name}: {path} lists no family with {base}")


def all_cells(path=None):
    data = read_toml(path or CONFIG / "cells.toml")
    return [f"{base}_ASAP7_75t_{flavour}"
            for flavour in data.get("flavours", FLAVOURS)
            for entry in data.get("family", {}).values()
            for base in entry.get("cells", [])]


def load_job(path):
    data = read_toml(path)
    for key in ("set", "cells", "corners", "budget"):
        if key not in data:
            raise CornerwatchError(f"{path}: missing key {key}")
    processes = data.setdefault("processes", ["tt"])
    if not isinstance(processes, list) or not processes:
        raise CornerwatchError(f"{path}: processes must be a list of one or more of {', '.join(PROCESSES)}")
    for process in processes:
        if process not in PROCESSES:
            raise CornerwatchError(f"{path}: unknown process {process!r}; the kit has {', '.join(PROCESSES)}")
    return data


def job_corners(job, names=None, path=None):
    """The named corners of a job (all of its own by default); a corner on a process that the
    job does not characterise is refused."""
    corners = []
    for name in names or job["corners"]:
        corner = corner_by_name(name, path)
        if corner.process not in job["processes"]:
            raise CornerwatchError(f"corner {corner.name} is on process {corner.process}, which set {job['set']} "
                                   f"does not characterise (processes {', '.join(job['processes'])})")
        corners.append(corner)
    return corners
