# Kit netlists and device cards
import functools
import os
import re
from pathlib import Path

from .config import FLAVOURS, ROOT
from .errors import CornerwatchError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
NETLIST_DIR = KIT / "netlist"
MODEL_DIR = KIT / "models" / "ngspice"
OSDI = KIT / "models" / "osdi" / "bsimcmg.osdi"
BUILD = ROOT / "build"

# Flavour to device cards; netlists and delay cells both bind from here
FLAVOUR_CARDS = {
    "R": {"nmos": "nmos_rvt", "pmos": "pmos_rvt"},
    "L": {"nmos": "nmos_lvt", "pmos": "pmos_lvt"},
    "SL": {"nmos": "nmos_slvt", "pmos": "pmos_slvt"},
}

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Straps under this value stall the operating point at some supplies
MIN_RESISTANCE = 0.05

SUFFIX = re.compile(r"_ASAP7_75t_(R|L|SL)$")


def flavour_of(cell):
    match = SUFFIX.search(cell)
    if not match:
        raise CornerwatchError(f"unknown cell {cell}: no ASAP7 flavour suffix (_ASAP7_75t_R, _L or _SL)")
    return match.group(1)


def model_file(process):
    if process not in MODEL_FILES:
        raise CornerwatchError(f"unknown process {process}; the kit has {', '.join(MODEL_FILES)}")
    path = MODEL_DIR / MODEL_FILES[process]
    if not path.is_file():
        raise CornerwatchError(f"{path}: kit model file not found")
    return path


def netlist_file(flavour):
    if flavour not in FLAVOURS:
        raise CornerwatchError(f"unknown flavour {flavour}")
    path = NETLIST_DIR / f"asap7sc7p5t_28_{flavour}.sp"
    if not path.is_file():
        raise CornerwatchError(f"{path}: kit netlist not found")
    return path


@functools.lru_cache(maxsize=4)
def read_subcircuits(path):
    """Subcircuits of a kit .sp file by name, with continuation lines joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw)

    subcircuits, current = {}, None
    for line in lines:
        head = line.split(None, 2)
        if head and head[0].lower() == ".subckt":
            current = head[1]
            subcircuits[current] = [line]
        elif current is not None:
            subcircuits[current].append(line)
            if head and head[0].lower() == ".ends":
                current = None
    return subcircuits


def cell_ports(cell):
    body = read_subcircuits(netlist_file(flavour_of(cell))).get(cell)
    if body is None:
        raise CornerwatchError(f"unknown cell {cell}: not in {netlist_file(flavour_of(cell))}")
    return body[0].split()[2:]


def edit_line(line, cards):
    fields = line.split()
    if not fields or fields[0].startswith("*"):
        return line
    kind = fields[0][0].upper()

    # Prefix devices with N so that ngspice binds the OSDI model
    if kind == "M":
        fields[0] = "N" + fields[0]
        fields = [field for field in fields if not field.upper().startswith("W=")]
        polarity = fields[5][:4].lower()
        if polarity not in cards:
            raise CornerwatchError(f"device {fields[0]} has card {fields[5]}, neither nmos nor pmos")
        fields[5] = cards[polarity]
        return " ".join(fields)

    # Raise tiny strap resistors
    if kind == "R":
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise CornerwatchError(f"resistor line not understood: {line}") from None
        if value < MIN_RESISTANCE:
            fields[3] = f"{MIN_RESISTANCE:g}"
        return " ".join(fields)
    return line


def prepared_text(cell):
    flavour = flavour_of(cell)
    path = netlist_file(flavour)
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise CornerwatchError(f"unknown cell {cell}: not in {path}")
    cards = FLAVOUR_CARDS[flavour]

    # Collect the cell and the parasitic subcircuits that it calls
    body = subcircuits[cell]
    called = []
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            name = fields[-1]
            if name not in subcircuits:
                raise CornerwatchError(f"{path}: {cell} calls {name}, which the file lacks")
            if name not in called:
                called.append(name)

    out = [f"* {cell} prepared from {path.name}: N prefix, no W, straps at least {MIN_RESISTANCE:g} ohm"]
    for name in called + [cell]:
        out.extend(edit_line(line, cards) for line in subcircuits[name])
    return "\n".join(out) + "\n"


def prepare(cell, build=BUILD):
    """Write the prepared netlist of a kit cell and return its path."""
    text = prepared_text(cell)
    path = Path(build) / "netlists" / flavour_of(cell) / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Write through a temporary file, because other processes may read the netlist meanwhile
    if not path.is_file() or path.read_text() != text:
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path


LEF_DIR = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lef"


@functools.lru_cache(maxsize=4)
def lef_sizes(flavour):
    path = LEF_DIR / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"
    if not path.is_file():
        raise CornerwatchError(f"{path}: kit LEF not found")
    sizes, macro = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if fields[:1] == ["MACRO"]:
            macro = fields[1]
        elif fields[:1] == ["SIZE"] and macro:
            try:
                sizes[macro] = (float(fields[1]), float(fields[3]))
            except (IndexError, ValueError):
                raise CornerwatchError(f"{path}:{number}: SIZE line not understood") from None
    return sizes


def lef_area(cell):
    sizes = lef_sizes(flavour_of(cell))
    if cell not in sizes:
        raise CornerwatchError(f"unknown cell {cell}: not in the {flavour_of(cell)} LEF")
    width, height = sizes[cell]
    return round(width * height, 6)
