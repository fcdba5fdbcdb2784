# Shipped Liberty reader
import gzip
import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from .errors import CornerwatchError

DEFAULT_FLOW_HOME = "/opt/orfs/flow"
KIT_SUBFOLDER = Path("platforms", "asap7", "lib", "NLDM")
THRESHOLD_WORDS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
PROCESS_WORDS = {"tt": "TT", "ss": "SS", "ff": "FF"}
KIT_DATES = ("211120", "220122", "220123")
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

FILE_NAME = re.compile(
    r"^asap7sc7p5t_(?P<group>[A-Z0-9]+)_(?P<threshold>RVT|LVT|SLVT)_(?P<process>TT|SS|FF)"
    r"_nldm_(?P<date>\d{6})\.lib(\.gz)?$"
)
CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^\s")]+)"?[ \t]*\)', re.M)
FLAVOUR_SUFFIX = re.compile(r"_(SL|L|R)$")

TOKEN = re.compile(
    r"""
      (?P<blank>(?:[ \t\r\n\f]|\\[ \t]*\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\]|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>[^\s(){}:;,"\\]+)
    """,
    re.S | re.X,
)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
NUMBER_SEPARATOR = re.compile(r"[,\s]+")
UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?|\.\d+)\s*([A-Za-z]+)\s*$")

UNIT_WORDS = {
    "time_unit": {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6},
    "voltage_unit": {"mV": 1e-3, "V": 1.0},
    "current_unit": {"nA": 1e-9, "uA": 1e-6, "mA": 1e-3, "A": 1.0},
    "leakage_power_unit": {"fW": 1e-15, "pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0},
    "pulling_resistance_unit": {"ohm": 1.0, "kohm": 1e3, "Mohm": 1e6},
}
LOAD_WORDS = {"ff": 1.0, "pf": 1e3}
NUMBER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition",
)


@dataclass(frozen=True)
class Header:
    library: str
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_max_transition: float

    @property
    def time_scale_ps(self):
        return _unit_scale("time_unit", self.time_unit)

    @property
    def load_scale_ff(self):
        value, word = self.capacitive_load_unit
        return value * LOAD_WORDS[word]


@dataclass(frozen=True, eq=False)
class Table:
    index_1: tuple
    index_2: tuple
    values: np.ndarray
    variables: tuple = ()
    line: int = 0


@dataclass(frozen=True)
class KitPin:
    direction: str
    function: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_capacitance: float | None


@dataclass(frozen=True)
class KitTiming:
    output: str
    related_pin: str
    timing_sense: str | None
    timing_type: str
    when: str | None
    tables: dict = field(default_factory=dict)


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    pins: dict
    timing: list


# Kit files

def kit_folder():
    return Path(os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME) / KIT_SUBFOLDER


def library_files(flavour, process):
    if flavour not in THRESHOLD_WORDS:
        raise CornerwatchError(f"unknown flavour {flavour!r}; expected one of {', '.join(THRESHOLD_WORDS)}")
    if process not in PROCESS_WORDS:
        raise CornerwatchError(f"unknown process {process!r}; expected one of {', '.join(PROCESS_WORDS)}")
    folder = kit_folder()
    if not folder.is_dir():
        raise CornerwatchError(f"{folder}: kit Liberty folder not found")

    # Group the files of this flavour and process
    candidates = {}
    for path in folder.iterdir():
        match = FILE_NAME.match(path.name)
        if not match:
            continue
        if match["threshold"] != THRESHOLD_WORDS[flavour] or match["process"] != PROCESS_WORDS[process]:
            continue
        candidates.setdefault(match["group"], []).append((match["date"], path))

    # Take the oldest kit date, as SIMPLE_RVT_FF also ships a 250407 rerun (its 211120 name links to it)
    chosen = []
    for group in sorted(candidates):
        dated = sorted(candidates[group], key=lambda item: (item[0] not in KIT_DATES, item[0]))
        chosen.append(dated[0][1])

    if not chosen:
        raise CornerwatchError(
            f"{folder}: no Liberty files for flavour {flavour} ({THRESHOLD_WORDS[flavour]}) "
            f"process {process}"
        )
    return chosen


def flavour_of(cell):
    match = FLAVOUR_SUFFIX.search(cell)
    if not match:
        raise CornerwatchError(f"cell {cell}: name has no flavour suffix (_R, _L or _SL)")
    return match[1]


def find_cell(cell, flavour=None, process="tt"):
    flavour = flavour or flavour_of(cell)
    files = library_files(flavour, process)
    for path in files:
        if cell in _cell_index(path):
            return path
    raise CornerwatchError(
        f"cell {cell} is in none of the {THRESHOLD_WORDS[flavour]} {PROCESS_WORDS[process]} "
        f"Liberty files in {kit_folder()}"
    )


# Keep a few decompressed files only, because an AO or OA file is over 20 MB of text
@lru_cache(maxsize=6)
def _file_text(path):
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt", encoding="utf-8") as handle:
                return handle.read()
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CornerwatchError(f"{path}: file not found") from None
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise CornerwatchError(f"{path}: cannot read ({error})") from None


@lru_cache(maxsize=None)
def _cell_index(path):
    text = _file_text(path)
    starts = []
    line = 1
    offset = 0
    for match in CELL_START.finditer(text):
        line += text.count("\n", offset, match.start())
        offset = match.start()
        starts.append((match[1], match.start(), line))

    # Bound each cell by the start of the next one
    index = {}
    for k, (name, start, cell_line) in enumerate(starts):
        end = starts[k + 1][1] if k + 1 < len(starts) else len(text)
        if name in index:
            raise CornerwatchError(f"{path}:{cell_line}: cell {name} is defined twice")
        index[name] = (start, end, cell_line, k + 1 == len(starts))
    return index


# Liberty tokens and groups

@dataclass
class _Group:
    kind: str
    args: tuple
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


class _StopAtCell(Exception):
    pass


class _Parser:
    def __init__(self, text, name, start=0, end=None, line=1):
        self.text = text
        self.name = name
        self.position = start
        self.end = len(text) if end is None else end
        self.line = line
        self.lookahead = None

    def fail(self, line, message):
        raise CornerwatchError(f"{self.name}:{line}: {message}")

    def _scan(self):
        while self.position < self.end:
            match = TOKEN.match(self.text, self.position, self.end)
            if not match:
                head = self.text[self.position:self.position + 2]
                if head.startswith("/*"):
                    self.fail(self.line, "comment is not closed")
                if head.startswith('"'):
                    self.fail(self.line, "string is not closed")
                self.fail(self.line, f"unexpected character {head[:1]!r}")
            kind = match.lastgroup
            token_text = match.group()
            token_line = self.line
            self.line += token_text.count("\n")
            self.position = match.end()
            if kind in ("blank", "comment"):
                continue
            if kind == "string":
                token_text = CONTINUATION.sub("", token_text[1:-1])
            return (kind, token_text, token_line, self.line)
        return None

    def peek(self):
        if self.lookahead is None:
            self.lookahead = self._scan()
        return self.lookahead

    def take(self):
        token = self.peek()
        self.lookahead = None
        return token

    def expect(self, value, context):
        token = self.take()
        if token is None:
            self.fail(self.line, f"file ends where {value!r} is expected {context}")
        if token[0] != "punct" or token[1] != value:
            self.fail(token[2], f"expected {value!r} {context}, found {token[1]!r}")
        return token

    def statement(self, stop_at_cell=False):
        token = self.take()
        if token[0] != "word":
            self.fail(token[2], f"expected an attribute or group name, found {token[1]!r}")
        name, line = token[1], token[2]
        marker = self.take()
        if marker is None:
            self.fail(line, f"file ends after {name!r}")

        # End a simple attribute at its semicolon or line end, as INVBUF cells write area without one
        if marker[1] == ":" and marker[0] == "punct":
            parts = []
            last_line = marker[3]
            while True:
                following = self.peek()
                if following is None or parts and following[2] != last_line:
                    break
                if following[0] == "punct":
                    if following[1] == ";":
                        self.take()
                        break
                    if following[1] == "}" and parts:
                        break
                    self.fail(following[2], f"unexpected {following[1]!r} in the value of {name}")
                taken = self.take()
                parts.append(taken[1])
                last_line = taken[3]
            if not parts:
                self.fail(line, f"attribute {name} has no value")
            return ("attribute", name, " ".join(parts), line)

        if marker[0] != "punct" or marker[1] != "(":
            self.fail(marker[2], f"expected ':' or '(' after {name!r}, found {marker[1]!r}")
        args = self.arguments(name, line)

        # Tell a group from a complex attribute
        following = self.peek()
        if following is not None and following[0] == "punct" and following[1] == "{":
            if stop_at_cell and name == "cell":
                raise _StopAtCell()
            self.take()
            group = _Group(name, args, line)
            self.body(group)
            return ("group", group)
        if following is not None and following[0] == "punct" and following[1] == ";":
            self.take()
        return ("attribute", name, args, line)

    def arguments(self, name, line):
        args = []
        expect_value = True
        while True:
            token = self.take()
            if token is None:
                self.fail(line, f"file ends inside the arguments of {name}")
            kind, value, token_line, _ = token
            if kind == "punct" and value == ")":
                return tuple(args)
            if kind == "punct" and value == ",":
                if expect_value:
                    self.fail(token_line, f"empty argument in {name}")
                expect_value = True
                continue
            if kind == "punct":
                self.fail(token_line, f"unexpected {value!r} in the arguments of {name}")
            args.append(value)
            expect_value = False

    def body(self, group, stop_at_cell=False):
        while True:
            token = self.peek()
            if token is None:
                self.fail(self.line, f"{group.kind} group opened at line {group.line} is not closed")
            if token[0] == "punct" and token[1] == "}":
                self.take()
                return
            self.add(group, self.statement(stop_at_cell))

    @staticmethod
    def add(group, item):
        if item[0] == "group":
            group.groups.append(item[1])
        else:
            group.attributes[item[1]] = (item[2], item[3])


# Header

def read_header(path):
    path = Path(path)
    return _header_from_group(_library_group(path), str(path))


def read_header_text(text, name):
    return _header_from_group(_parse_library_head(text, str(name)), str(name))


@lru_cache(maxsize=None)
def _library_group(path):
    return _parse_library_head(_file_text(path), str(path))


def _parse_library_head(text, name):
    parser = _Parser(text, name)
    token = parser.take()
    if token is None:
        parser.fail(parser.line, "file is empty")
    if token[0] != "word" or token[1] != "library":
        parser.fail(token[2], f"expected 'library', found {token[1]!r}")
    parser.expect("(", "after library")
    args = parser.arguments("library", token[2])
    if len(args) != 1:
        parser.fail(token[2], "library group needs exactly one name")
    parser.expect("{", "after library (...)")
    group = _Group("library", args, token[2])

    # Stop at the first cell group
    try:
        parser.body(group, stop_at_cell=True)
    except _StopAtCell:
        return group

    trailing = parser.peek()
    if trailing is not None:
        parser.fail(trailing[2], f"unexpected {trailing[1]!r} after the library group closes")
    return group


def _header_from_group(group, name):
    attributes = group.attributes

    def lookup(key):
        if key not in attributes:
            raise CornerwatchError(f"{name}: header has no {key}")
        return attributes[key]

    values = {"library": group.args[0]}
    for key in UNIT_WORDS:
        text, line = lookup(key)
        if not isinstance(text, str):
            raise CornerwatchError(f"{name}:{line}: {key} must be a simple attribute")
        _unit_scale(key, text, f"{name}:{line}")
        values[key] = text.strip()

    # Read the load unit as a complex attribute
    args, line = lookup("capacitive_load_unit")
    if isinstance(args, str) or len(args) != 2:
        raise CornerwatchError(f"{name}:{line}: capacitive_load_unit must look like (1,ff)")
    scale = _number(args[0], "capacitive_load_unit", f"{name}:{line}")
    word = args[1].strip().lower()
    if word not in LOAD_WORDS:
        raise CornerwatchError(f"{name}:{line}: capacitive_load_unit word {args[1]!r} is not ff or pf")
    values["capacitive_load_unit"] = (scale, word)

    for key in NUMBER_KEYS:
        text, line = lookup(key)
        if not isinstance(text, str):
            raise CornerwatchError(f"{name}:{line}: {key} must be a simple attribute")
        values[key] = _number(text, key, f"{name}:{line}")
    return Header(**values)


def _unit_scale(key, text, where="header"):
    match = UNIT.match(text)
    if not match or match[2] not in UNIT_WORDS[key]:
        raise CornerwatchError(f"{where}: {key} value {text!r} is not a known unit")
    return float(match[1]) * UNIT_WORDS[key][match[2]]


def _number(text, key, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise CornerwatchError(f"{where}: {key} value {text!r} is not a number")
    return value


@lru_cache(maxsize=None)
def _templates(path):
    templates = {}
    for group in _library_group(path).groups:
        if group.kind != "lu_table_template" or not group.args:
            continue
        attributes = group.attributes
        templates[group.args[0]] = {
            key: attributes[key][0] for key in ("variable_1", "variable_2", "index_1", "index_2")
            if key in attributes
        }
    return templates


# Cells

def read_cell(path, cell):
    return _read_cell(Path(path), cell)


def cell_names(path):
    """Names of the cells of a Liberty file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: file not found")
    return list(_cell_index(path))


@lru_cache(maxsize=None)
def _read_cell(path, cell):
    index = _cell_index(path)
    if cell not in index:
        raise CornerwatchError(f"{path}: no cell {cell}")
    start, end, line, last = index[cell]
    name = str(path)
    text = _file_text(path)

    # Parse the cell and check what follows it
    parser = _Parser(text, name, start, end, line)
    item = parser.statement()
    if item[0] != "group" or item[1].kind != "cell":
        parser.fail(line, f"cell {cell} is not a group")
    group = item[1]
    while parser.peek() is not None:
        token = parser.peek()
        if token[0] == "punct" and token[1] == "}":
            if not last:
                parser.fail(token[2], f"unbalanced braces: '}}' after cell {cell} closes the library early")
            parser.take()
            trailing = parser.peek()
            if trailing is not None:
                parser.fail(trailing[2], f"unexpected {trailing[1]!r} after the library group closes")
            break
        parser.statement()
    else:
        if last:
            parser.fail(parser.line, f"library group is not closed after cell {cell}")

    return _cell_from_group(group, path, name)


def _cell_from_group(group, path, name):
    cell = group.args[0] if group.args else ""
    if "area" not in group.attributes:
        raise CornerwatchError(f"{name}:{group.line}: cell {cell} has no area")
    area_text, area_line = group.attributes["area"]
    area = _number(area_text, "area", f"{name}:{area_line}")

    pins = {}
    timing = []
    for pin_group in group.groups:
        if pin_group.kind != "pin":
            continue
        attributes = pin_group.attributes
        if "direction" not in attributes:
            raise CornerwatchError(f"{name}:{pin_group.line}: pin {pin_group.args} has no direction")
        pin = KitPin(
            direction=attributes["direction"][0],
            function=attributes["function"][0] if "function" in attributes else None,
            capacitance=_optional_number(attributes, "capacitance", name),
            rise_capacitance=_optional_number(attributes, "rise_capacitance", name),
            fall_capacitance=_optional_number(attributes, "fall_capacitance", name),
            max_capacitance=_optional_number(attributes, "max_capacitance", name),
        )
        for pin_name in pin_group.args:
            pins[pin_name] = pin

        # Collect the delay and transition tables of each arc
        for timing_group in pin_group.groups:
            if timing_group.kind != "timing":
                continue
            timing_attributes = timing_group.attributes
            if "related_pin" not in timing_attributes:
                raise CornerwatchError(f"{name}:{timing_group.line}: timing group has no related_pin")
            tables = {
                table_group.kind: _table(table_group, path, name)
                for table_group in timing_group.groups if table_group.kind in TABLE_NAMES
            }
            for pin_name in pin_group.args:
                timing.append(KitTiming(
                    output=pin_name,
                    related_pin=timing_attributes["related_pin"][0],
                    timing_sense=timing_attributes.get("timing_sense", (None,))[0],
                    timing_type=timing_attributes.get("timing_type", ("combinational",))[0],
                    when=timing_attributes.get("when", (None,))[0],
                    tables=tables,
                ))
    return KitCell(name=cell, area=area, pins=pins, timing=timing)


def _optional_number(attributes, key, name):
    if key not in attributes:
        return None
    text, line = attributes[key]
    return _number(text, key, f"{name}:{line}")


def _table(group, path, name):
    template = {}
    if group.args:
        template = _templates(path).get(group.args[0], {})
    variables = tuple(template[key] for key in ("variable_1", "variable_2") if key in template)

    def axis(key):
        if key in group.attributes:
            args, line = group.attributes[key]
        elif key in template:
            args, line = template[key], group.line
        else:
            raise CornerwatchError(f"{name}:{group.line}: {group.kind} table has no {key}")
        return tuple(_numbers(args, key, f"{name}:{line}"))

    index_1 = axis("index_1")
    index_2 = axis("index_2")
    if "values" not in group.attributes:
        raise CornerwatchError(f"{name}:{group.line}: {group.kind} table has no values")
    args, line = group.attributes["values"]
    numbers = _numbers(args, "values", f"{name}:{line}")
    if len(numbers) != len(index_1) * len(index_2):
        raise CornerwatchError(
            f"{name}:{line}: {group.kind} has {len(numbers)} values for a "
            f"{len(index_1)} x {len(index_2)} index"
        )
    values = np.array(numbers, dtype=float).reshape(len(index_1), len(index_2))
    values.setflags(write=False)
    return Table(index_1, index_2, values, variables, group.line)


def _numbers(args, key, where):
    if isinstance(args, str):
        args = (args,)
    numbers = []
    for arg in args:
        for word in NUMBER_SEPARATOR.split(arg.strip()):
            if word:
                numbers.append(_number(word, key, where))
    return numbers


# Interpolation

def lookup_grid(index_1, index_2, values, x, y):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    grid = np.asarray(values, dtype=float)
    if grid.shape != (len(axis_1), len(axis_2)):
        raise CornerwatchError(f"table values have shape {grid.shape}, index is {len(axis_1)} x {len(axis_2)}")

    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    low_1, high_1, weight_1 = _bracket(axis_1, x)
    low_2, high_2, weight_2 = _bracket(axis_2, y)

    # Weight the four corners of the interval, as OpenSTA does
    result = (
        (1 - weight_1) * (1 - weight_2) * grid[low_1, low_2]
        + weight_1 * (1 - weight_2) * grid[high_1, low_2]
        + (1 - weight_1) * weight_2 * grid[low_1, high_2]
        + weight_1 * weight_2 * grid[high_1, high_2]
    )
    return float(result) if np.ndim(result) == 0 else result


def bilinear(table, x, y):
    return lookup_grid(table.index_1, table.index_2, table.values, x, y)


def _axis(index, key):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise CornerwatchError(f"{key} must be a non-empty list of numbers")
    if np.any(np.diff(axis) <= 0):
        raise CornerwatchError(f"{key} {tuple(axis)} is not strictly increasing")
    return axis


def _bracket(axis, value):
    # Clamp to the end intervals, so points outside extrapolate along their slope
    if axis.size == 1:
        zero = np.zeros(np.shape(value), dtype=int)
        return zero, zero, np.zeros(np.shape(value))
    low = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2)
    weight = (value - axis[low]) / (axis[low + 1] - axis[low])
    return low, low + 1, weight


# Kit estimates

def kit_estimate(cell, output, related_pin, edge, slew_ps, load_ff, flavour=None, process="tt"):
    return _kit_lookup("cell", cell, output, related_pin, edge, slew_ps, load_ff, flavour, process)


def kit_slew_estimate(cell, output, related_pin, edge, slew_ps, load_ff, flavour=None, process="tt"):
    return _kit_lookup("transition", cell, output, related_pin, edge, slew_ps, load_ff, flavour, process)


def _kit_lookup(kind, cell, output, related_pin, edge, slew_ps, load_ff, flavour, process):
    if edge not in ("rise", "fall"):
        raise CornerwatchError(f"edge {edge!r} must be rise or fall")
    key = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
    path = find_cell(cell, flavour, process)
    header = read_header(path)
    kit_cell = read_cell(path, cell)

    # Convert to library units and take the slowest side state
    slew = slew_ps / header.time_scale_ps
    load = load_ff / header.load_scale_ff
    results = []
    for arc in kit_cell.timing:
        if arc.output != output or arc.related_pin != related_pin or key not in arc.tables:
            continue
        table = arc.tables[key]
        if table.variables == (SLEW_VARIABLE, LOAD_VARIABLE):
            results.append(bilinear(table, slew, load))
        elif table.variables == (LOAD_VARIABLE, SLEW_VARIABLE):
            results.append(bilinear(table, load, slew))
        else:
            raise CornerwatchError(f"{path}:{table.line}: {key} template variables {table.variables} are not slew and load")
    if not results:
        raise CornerwatchError(f"{path}: cell {cell} has no {key} table from {related_pin} to {output}")
    return max(results) * header.time_scale_ps


def index_grid(cell, flavour=None):
    path = find_cell(cell, flavour, "tt")
    grid = None
    for arc in read_cell(path, cell).timing:
        for key, table in arc.tables.items():
            if grid is None:
                grid = (table.index_1, table.index_2)
            elif (table.index_1, table.index_2) != grid:
                raise CornerwatchError(
                    f"{path}:{table.line}: {key} grid of cell {cell} differs from its other tables"
                )
    if grid is None:
        raise CornerwatchError(f"{path}: cell {cell} has no timing tables")
    return grid
