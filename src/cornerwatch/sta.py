# OpenSTA runs of the timed chains
import importlib.metadata
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kitlib
from .chain import side_port, wire_segments
from .config import ROOT
from .errors import CornerwatchError

SCRIPTS = ROOT / "sta"
TOP = "chain"
NETLIST = "chain.v"
SPEF = "chain.spef"
SDF = "chain.sdf"
SETUP = "setup.tcl"
STA_SECONDS = 60
DIGITS = 4
ROUND_TRIP_PS = 0.1

# Wire ends: the first stage of a chain drives the ladder and the second takes its far end
DRIVER_NODE = wire_segments()[0][0]
FAR_NODE = wire_segments()[-1][1]
INTERNAL_NODE = re.compile(rf"^{re.escape(DRIVER_NODE)}_(\d+)$")

EDGE_WORDS = {"^": "rise", "v": "fall"}
SPEF_UNITS = {
    "time_unit": {"ps": "PS", "ns": "NS"},
    "pulling_resistance_unit": {"ohm": "OHM", "kohm": "KOHM"},
}
SPEF_LOAD_UNITS = {"ff": "FF", "pf": "PF"}

CHAIN_SECTIONS = ("units", "path rise", "path fall", "driver", "sdf", "end")
SDF_SECTIONS = ("units", "path rise", "path fall", "annotation", "end")


def log(message):
    print(f"[sta] {message}", flush=True)


@dataclass(frozen=True)
class StageTiming:
    instance: str
    cell: str
    input_edge: str        # rise or fall at the arc input
    output_edge: str
    input_slew: float      # ps
    wire_delay: float      # ps, net delay into the arc input
    delay: float           # ps, arc delay
    output_slew: float     # ps
    load: float            # fF on the arc output, as the path report's Cap column gives it


@dataclass(frozen=True)
class DriverArc:
    input_edge: str
    output_edge: str
    input_slew: float      # ps
    load: float            # fF at which the delay table was read (the effective capacitance)
    delay: float           # ps
    slew: float            # ps, from the table
    pi_model: dict         # C2, Rpi, C1 and Ceff of the ladder, library units


@dataclass
class ChainTiming:
    sense: str
    rise: float            # path delay for a rising path input, ps
    fall: float
    stages: dict           # path input edge -> [StageTiming, ...] in chain order
    driver: dict = field(default_factory=dict)      # arc input edge -> DriverArc (SPEF session)
    annotation: dict = field(default_factory=dict)  # delay type -> (total, annotated, not annotated)
    version: str = ""
    log: Path | None = None
    sdf: Path | None = None


# Chain netlist

def netlist_nets(chain):
    """Verilog nets from the path input to the path output; the wire is one net, named by its driver end."""
    nets = [net for net in chain.nets if net != FAR_NODE]
    if len(nets) != len(chain.stages) + 1:
        raise CornerwatchError(f"{chain.title} has {len(chain.stages)} stages but {len(nets)} netlist nets {nets}")
    return nets


def side_ports(chain):
    return [side_port(stage, pin) for stage in chain.stages for pin, _ in stage.held] + \
           [side_port(stage, pin) for stage in chain.stages for pin in stage.free]


def load_ports(chain):
    """(port, fF) of each output off the path, which the netlist brings out to be loaded."""
    return [(side_port(stage, pin), farads) for stage in chain.stages for pin, farads in stage.loads]


def write_netlist(chain, path):
    path = Path(path)
    nets = netlist_nets(chain)
    ports = side_ports(chain)
    loaded = [port for port, _ in load_ports(chain)]
    lines = [f"// Timed chain of written cells; the wire {nets[1]} has its ladder in the SPEF",
             f"module {TOP} ({', '.join([nets[0], nets[-1]] + ports + loaded)});",
             f"  input {nets[0]};",
             f"  output {nets[-1]};"]
    lines += [f"  input {port};" for port in ports]
    lines += [f"  output {port};" for port in loaded]
    lines += [f"  wire {net};" for net in nets[1:-1]]
    lines.append("")

    # Connect each stage to its path nets, side ports and loaded outputs
    for k, stage in enumerate(chain.stages):
        pins = [(stage.input, nets[k])]
        pins += [(pin, side_port(stage, pin)) for pin, _ in stage.held]
        pins += [(pin, side_port(stage, pin)) for pin in stage.free]
        pins.append((stage.output, nets[k + 1]))
        pins += [(pin, side_port(stage, pin)) for pin, _ in stage.loads]
        lines.append(f"  {stage.cell} {stage.name} ({', '.join(f'.{pin}({net})' for pin, net in pins)});")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")
    return path


def case_values(chain, sense):
    """Side port -> value that OpenSTA holds in the timed case of a sense of a chain."""
    sense = chain.sense(sense)
    held = dict(chain.sta_case) | dict(sense.case)
    values = {}
    for stage in chain.stages:
        for pin, value in stage.held:
            values[side_port(stage, pin)] = value
        if stage.free:
            values.update(zip((side_port(stage, pin) for pin in stage.free), held[stage.name], strict=True))
    return values


# Libraries

def chain_libraries(chain, folder, corner):
    """Written libraries of the chain's flavours at a corner, in the order the stages first use them.

    Each must hold the chain's cells of its flavour, because the liberty stage leaves a cell out at
    the corners of a model file where it has no surfaces.
    """
    cells = {}
    for stage in chain.stages:
        cells.setdefault(kitlib.flavour_of(stage.cell), []).append(stage.cell)
    paths = [Path(folder) / f"cornerwatch_{flavour}_{corner}.lib" for flavour in cells]
    for path, members in zip(paths, cells.values()):
        if not path.is_file():
            raise CornerwatchError(f"{path}: library not found; write it first")
        names = kitlib.cell_names(path)
        missing = [cell for cell in dict.fromkeys(members) if cell not in names]
        if missing:
            raise CornerwatchError(f"{path}: the library holds no {', '.join(missing)}; write it with "
                                   f"{'that cell' if len(missing) == 1 else 'those cells'} first")
    return paths


def library_header(libraries):
    """Header of the first library, once every library agrees with it on units and thresholds."""
    if not libraries:
        raise CornerwatchError("no libraries given for the chain")
    headers = [(path, kitlib.read_header(path)) for path in libraries]
    first_path, first = headers[0]
    keys = ("time_unit", "capacitive_load_unit", "pulling_resistance_unit")
    for path, header in headers[1:]:
        for key in keys:
            if getattr(header, key) != getattr(first, key):
                raise CornerwatchError(f"{path}: {key} {getattr(header, key)} differs from "
                                       f"{getattr(first, key)} of {first_path}")

    # Hold the thresholds the path input ramp and the path delay are given in
    for path, header in headers:
        slews = (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall,
                 header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall)
        delays = (header.input_threshold_pct_rise, header.input_threshold_pct_fall,
                  header.output_threshold_pct_rise, header.output_threshold_pct_fall)
        if slews != (10, 10, 90, 90) or header.slew_derate_from_library != 1:
            raise CornerwatchError(f"{path}: slew thresholds {slews} and derate {header.slew_derate_from_library} "
                                   f"are not 10 to 90 percent with derate 1, as the path input ramp is given")
        if set(delays) != {50}:
            raise CornerwatchError(f"{path}: delay thresholds {delays} are not 50 percent")
    return first


def unit_parts(text, key):
    match = kitlib.UNIT.match(text)
    if not match or match[2] not in kitlib.UNIT_WORDS[key]:
        raise CornerwatchError(f"{key} value {text!r} is not a known unit")
    return float(match[1]), match[2]


def resistance_scale_ohms(header):
    value, word = unit_parts(header.pulling_resistance_unit, "pulling_resistance_unit")
    return value * kitlib.UNIT_WORDS["pulling_resistance_unit"][word]


def spef_units(header):
    """*T_UNIT, *C_UNIT and *R_UNIT values in the units of a Liberty header."""
    units = {}
    for key, spef_key in (("time_unit", "T_UNIT"), ("pulling_resistance_unit", "R_UNIT")):
        value, word = unit_parts(getattr(header, key), key)
        if word not in SPEF_UNITS[key]:
            raise CornerwatchError(f"{key} {getattr(header, key)} has no SPEF unit")
        units[spef_key] = f"{value:g} {SPEF_UNITS[key][word]}"
    value, word = header.capacitive_load_unit
    if word not in SPEF_LOAD_UNITS:
        raise CornerwatchError(f"capacitive_load_unit {header.capacitive_load_unit} has no SPEF unit")
    units["C_UNIT"] = f"{value:g} {SPEF_LOAD_UNITS[word]}"
    return units


# SPEF of the wire

def spef_node(chain, node):
    driver, receiver = chain.stages[0], chain.stages[1]
    if node == DRIVER_NODE:
        return f"{driver.name}:{driver.output}"
    if node == FAR_NODE:
        return f"{receiver.name}:{receiver.input}"
    match = INTERNAL_NODE.match(node)
    if not match:
        raise CornerwatchError(f"wire node {node} is neither an end nor {DRIVER_NODE}_<n>")
    return f"{DRIVER_NODE}:{match[1]}"


def write_spef(chain, path, header):
    path = Path(path)
    units = spef_units(header)
    ohms = resistance_scale_ohms(header)
    farads = header.load_scale_ff
    segments = wire_segments()
    total = sum(cap for _, _, _, cap in segments) / farads
    try:
        version = importlib.metadata.version("cornerwatch")
    except importlib.metadata.PackageNotFoundError:
        version = ""

    # OpenSTA requires every header line; *DATE stays empty so the file depends on its inputs only
    lines = ['*SPEF "IEEE 1481-1998"',
             f'*DESIGN "{TOP}"',
             '*DATE ""',
             '*VENDOR "OmniCornerWatch"',
             '*PROGRAM "cornerwatch"',
             f'*VERSION "{version}"',
             '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /",
             "*DELIMITER :",
             "*BUS_DELIMITER [ ]",
             f"*T_UNIT {units['T_UNIT']}",
             f"*C_UNIT {units['C_UNIT']}",
             f"*R_UNIT {units['R_UNIT']}",
             "*L_UNIT 1 HENRY",
             "",
             f"*D_NET {DRIVER_NODE} {total:.6g}",
             "",
             "*CONN",
             f"*I {spef_node(chain, DRIVER_NODE)} O",
             f"*I {spef_node(chain, FAR_NODE)} I",
             "",
             "*CAP"]
    lines += [f"{k} {spef_node(chain, far)} {cap / farads:.6g}" for k, (_, far, _, cap) in enumerate(segments, 1)]
    lines += ["", "*RES"]
    lines += [f"{k} {spef_node(chain, near)} {spef_node(chain, far)} {resistance / ohms:.6g}"
              for k, (near, far, resistance, _) in enumerate(segments, 1)]
    lines.append("*END")
    path.write_text("\n".join(lines) + "\n")
    return path


SPEF_HEADER = re.compile(r'\*(SPEF|DESIGN|DATE|VENDOR|PROGRAM|VERSION)\s+"[^"]*"')
SPEF_FLOW = re.compile(r'\*DESIGN_FLOW(\s+"[^"]*")+')
SPEF_CHARACTER = re.compile(r"\*(DIVIDER|DELIMITER)\s+(\S)")
SPEF_BUS = re.compile(r"\*BUS_DELIMITER\s+(\S)(?:\s+(\S))?")
SPEF_UNIT = re.compile(r"\*(T_UNIT|C_UNIT|R_UNIT|L_UNIT)\s+(\d+(?:\.\d*)?)\s+(\S+)")
SPEF_UNIT_WORDS = {"T_UNIT": ("NS", "PS"), "C_UNIT": ("PF", "FF"), "R_UNIT": ("OHM", "KOHM"),
                   "L_UNIT": ("HENRY", "MH", "UH")}
SPEF_NET = re.compile(r"\*D_NET\s+(\S+)\s+(\S+)")
SPEF_SECTION = re.compile(r"\*(CONN|CAP|RES)")
SPEF_PIN = re.compile(r"\*I\s+(\S+)\s+([IOB])(?:\s+\*[CLD]\s.*)?")
SPEF_PORT = re.compile(r"\*P\s+(\S+)\s+([IOB])(?:\s+\*[CLD]\s.*)?")
SPEF_CAP = re.compile(r"(\d+)\s+(\S+)\s+(\S+)")
SPEF_RES = re.compile(r"(\d+)\s+(\S+)\s+(\S+)\s+(\S+)")
SPEF_REQUIRED = ("T_UNIT", "C_UNIT", "R_UNIT")


def check_spef(path, header=None):
    """Read a SPEF as it goes to OpenSTA; returns its units and {net: {total, pins, caps, res}}.

    Coupling capacitances and name maps are not read, so a file holding them fails."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: SPEF not found")
    units, nets = {}, {}
    delimiter = ":"
    net = section = None

    def fail(number, message):
        raise CornerwatchError(f"{path}:{number}: {message}")

    def number_of(text, number, what):
        try:
            return float(text)
        except ValueError:
            fail(number, f"{what} {text!r} is not a number")

    def place(node, number):
        if node in net["pins"]:
            return node
        match = re.fullmatch(rf"{re.escape(net['name'])}{re.escape(delimiter)}(\d+)", node)
        if not match:
            fail(number, f"node {node} of net {net['name']} is neither a *CONN pin nor an internal node "
                         f"{net['name']}{delimiter}<n>")
        return node

    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("//"):
            continue

        # Header lines, before the first net
        if net is None and not nets:
            if SPEF_HEADER.fullmatch(stripped) or SPEF_FLOW.fullmatch(stripped) or SPEF_BUS.fullmatch(stripped):
                continue
            match = SPEF_CHARACTER.fullmatch(stripped)
            if match:
                if match[1] == "DELIMITER":
                    delimiter = match[2]
                continue
            match = SPEF_UNIT.fullmatch(stripped)
            if match:
                if match[3].upper() not in SPEF_UNIT_WORDS[match[1]]:
                    fail(number, f"*{match[1]} word {match[3]} is not one of {SPEF_UNIT_WORDS[match[1]]}")
                units[match[1]] = f"{float(match[2]):g} {match[3].upper()}"
                continue

        # Open a net
        match = SPEF_NET.fullmatch(stripped)
        if match:
            if net is not None:
                fail(number, f"*D_NET {match[1]} opens before net {net['name']} has its *END")
            missing = [key for key in SPEF_REQUIRED if key not in units]
            if missing:
                fail(number, f"header has no {', '.join('*' + key for key in missing)}")
            if match[1] in nets:
                fail(number, f"net {match[1]} is given twice")
            net = {"name": match[1], "total": number_of(match[2], number, "total capacitance"),
                   "pins": [], "caps": {}, "res": []}
            nets[match[1]] = net
            section = None
            continue
        if net is None:
            fail(number, f"line not understood: {stripped}")

        # Sections and entries of the open net
        match = SPEF_SECTION.fullmatch(stripped)
        if match:
            section = match[1]
            continue
        if stripped == "*END":
            if not net["caps"] and not net["res"]:
                fail(number, f"net {net['name']} has neither *CAP nor *RES entries")
            net = section = None
            continue
        match = SPEF_PIN.fullmatch(stripped) or SPEF_PORT.fullmatch(stripped)
        if match and section == "CONN":
            net["pins"].append(match[1])
            continue
        match = SPEF_RES.fullmatch(stripped)
        if match and section == "RES":
            net["res"].append((place(match[2], number), place(match[3], number),
                               number_of(match[4], number, "resistance")))
            continue
        match = SPEF_CAP.fullmatch(stripped)
        if match and section == "CAP":
            net["caps"][place(match[2], number)] = number_of(match[3], number, "capacitance")
            continue
        fail(number, f"line not understood{f' in *{section}' if section else ''}: {stripped}")

    if net is not None:
        raise CornerwatchError(f"{path}: net {net['name']} has no *END")
    if not nets:
        raise CornerwatchError(f"{path}: no *D_NET")

    # Hold the units to the library's
    if header is not None and any(units[key] != value for key, value in spef_units(header).items()):
        raise CornerwatchError(f"{path}: units {units} differ from the library's {spef_units(header)}")
    return {"units": units, "nets": nets}


# Run folder

def tcl_word(text):
    text = str(text)
    if any(character in text for character in "{}\\\n"):
        raise CornerwatchError(f"{text!r} cannot be written as a Tcl word")
    return f"{{{text}}}"


def write_setup(chain, folder, libraries, header, sense, sdf, spef=None):
    values = case_values(chain, sense)
    lines = [f"# Timed case of the {chain.title}, sense {sense}",
             "set libraries {",
             *(f"  {tcl_word(Path(library).resolve())}" for library in libraries),
             "}",
             f"set netlist {NETLIST}",
             f"set top {TOP}",
             f"set sdf {tcl_word(sdf)}"]
    if spef is not None:
        lines.append(f"set spef {tcl_word(spef)}")
    nets = netlist_nets(chain)
    driver = chain.stages[0]
    lines += [f"set input_port {nets[0]}",
              f"set output_port {nets[-1]}",
              f"set input_transition {chain.input_slew / header.time_scale_ps:.6g}",
              f"set output_load {chain.output_load / header.load_scale_ff:.6g}"]
    if load_ports(chain):
        lines += ["set side_loads {",
                  *(f"  {port} {farads / header.load_scale_ff:.6g}" for port, farads in load_ports(chain)),
                  "}"]
    lines += ["set case_values {",
              *(f"  {port} {value}" for port, value in values.items()),
              "}",
              f"set driver_arc {{{driver.name}/{driver.input} {driver.name}/{driver.output}}}",
              f"set digits {DIGITS}"]
    (folder / SETUP).write_text("\n".join(lines) + "\n")


def case_name(chain, header, sense):
    return f"{chain.title} at {header.nom_voltage:g} V {header.nom_temperature:g} C, {chain.sense(sense).text}"


def run_session(script, folder, name, timeout=STA_SECONDS):
    """Run one OpenSTA script in a run folder; returns the log's path and its text (stdout and stderr merged)."""
    log_path = folder / f"{name}.log"
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CornerwatchError("sta (OpenSTA) not found on PATH") from None
    except subprocess.TimeoutExpired as error:
        output = error.stdout.decode() if isinstance(error.stdout, bytes) else error.stdout or ""
        log_path.write_text(output)
        raise CornerwatchError(f"{log_path}: OpenSTA did not finish in {timeout} s") from None
    log_path.write_text(run.stdout)
    if run.returncode != 0:
        placed = [line for line in run.stdout.splitlines() if line.startswith(("Error", "Warning"))]
        raise CornerwatchError(f"{log_path}: OpenSTA stopped (exit {run.returncode}): "
                               f"{placed[0] if placed else 'no Error line'}")
    return log_path, run.stdout


def run_sta(chain, libraries, folder, sense, spef=None, timeout=STA_SECONDS):
    """Time a chain with the wire's SPEF and write its SDF; returns a ChainTiming."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = library_header(libraries)
    write_netlist(chain, folder / NETLIST)
    spef = write_spef(chain, folder / SPEF, header) if spef is None else Path(spef)
    check_spef(spef, header)
    sdf = folder / SDF
    sdf.unlink(missing_ok=True)
    write_setup(chain, folder, libraries, header, sense, sdf.resolve(), spef.resolve())

    log_path, text = run_session(SCRIPTS / "chain.tcl", folder, "chain", timeout)
    report = check_log(text, log_path, CHAIN_SECTIONS, header)
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise CornerwatchError(f"{sdf}: OpenSTA wrote no SDF")
    timing = chain_timing(chain, report, log_path, sense, header)
    timing.sdf = sdf
    log(f"{case_name(chain, header, sense)}: path {timing.rise:.4f} ps rising, {timing.fall:.4f} ps falling, "
        f"with the SPEF")
    return timing


def read_back(chain, libraries, folder, sense, sdf, timeout=STA_SECONDS):
    """Time a chain from its SDF alone, with no SPEF; returns a ChainTiming."""
    folder = Path(folder)
    sdf = Path(sdf)
    if not sdf.is_file():
        raise CornerwatchError(f"{sdf}: SDF not found")
    folder.mkdir(parents=True, exist_ok=True)
    header = library_header(libraries)
    write_netlist(chain, folder / NETLIST)
    write_setup(chain, folder, libraries, header, sense, sdf.resolve())

    log_path, text = run_session(SCRIPTS / "sdf.tcl", folder, "sdf", timeout)
    report = check_log(text, log_path, SDF_SECTIONS, header)
    missing = {kind: counts[2] for kind, counts in report["annotation"].items() if counts[2]}
    if missing:
        raise CornerwatchError(f"{log_path}: the SDF leaves arcs not annotated: {missing}")
    timing = chain_timing(chain, report, log_path, sense, header)
    timing.sdf = sdf
    log(f"{case_name(chain, header, sense)}: path {timing.rise:.4f} ps rising, {timing.fall:.4f} ps falling, "
        f"from the SDF")
    return timing


def compare_round_trip(timed, read, tolerance=ROUND_TRIP_PS):
    """Path delay differences (SDF session less SPEF session) by input edge; fails beyond the tolerance."""
    differences = {edge: getattr(read, edge) - getattr(timed, edge) for edge in ("rise", "fall")}
    misses = [f"{edge} {getattr(timed, edge):.4f} ps with the SPEF, {getattr(read, edge):.4f} ps from the SDF"
              for edge, difference in differences.items() if not abs(difference) <= tolerance]
    if misses:
        raise CornerwatchError(f"SDF round trip of sense {timed.sense} misses by more than {tolerance} ps: "
                               + "; ".join(misses))
    return differences


def sdf_session(chain, libraries, folder, sense, timed):
    """The SDF session of a sense read back from the SPEF session's SDF, and their agreement; returns
    (read, differences)."""
    read = read_back(chain, libraries, Path(folder) / f"{sense}_sdf", sense, timed.sdf)
    differences = compare_round_trip(timed, read)
    log(f"{case_name(chain, library_header(libraries), sense)}: SDF round trip within "
        f"{max(abs(value) for value in differences.values()):.4f} ps")
    return read, differences


def round_trip(chain, libraries, folder, sense):
    """Both sessions of a sense and their agreement; returns (timed, read, differences)."""
    timed = run_sta(chain, libraries, Path(folder) / f"{sense}_spef", sense)
    read, differences = sdf_session(chain, libraries, folder, sense, timed)
    return timed, read, differences


# Slew study

@dataclass(frozen=True)
class StageSlew:
    instance: str
    input_edge: str
    output_edge: str
    input_slew: float      # ps, at the arc input, as the session propagates it
    load: float            # fF at which OpenSTA read the arc's tables
    propagated: float      # ps, the slew the path report gives the stage output
    enabled: float         # ps, the slew of the arc the case enables at the same input slew and load


@dataclass
class SlewStudy:
    sense: str
    own: dict              # path input edge -> [StageSlew, ...]: OpenSTA's own session
    assigned: list         # (pin, edge, ps) given by set_assigned_transition, in stage order
    enabled: ChainTiming   # the chain with every assigned slew
    sessions: int = 0


def enabled_arc(stage_report, stage, timing, source):
    """The arc of a stage that the timed path takes, from report_dcalc; returns (load fF, slew ps) in
    library units.

    The case enables one arc from the path pin to the output for each output edge; the path takes
    it, so it is the reported arc whose input and output edges are the path's at that stage. Its
    slew is the driver waveform slew, the one OpenSTA puts on the pin (at a lumped load it is the
    table's).
    """
    found = [arc for arc in stage_report["arcs"]
             if (arc["from"], arc["to"], arc["input_edge"], arc["output_edge"])
             == (stage.input, stage.output, timing.input_edge, timing.output_edge)]
    if len(found) != 1:
        raise CornerwatchError(f"{source}: {len(found)} arcs of {stage.name} from {stage.input} {timing.input_edge} "
                               f"to {stage.output} {timing.output_edge} in the delay calculation, one expected")
    tables = [table for table in found[0]["tables"] if "driver_slew" in table]
    if len(tables) != 1 or "load" not in tables[0]:
        raise CornerwatchError(f"{source}: the {stage.name} arc from {stage.input} {timing.input_edge} has "
                               f"{len(tables)} slew tables with a driver waveform slew, one expected")
    return tables[0]["load"], tables[0]["driver_slew"]


def slew_sections(count):
    return ("units", "path rise", "path fall", *(["dcalc"] * count), "end")


def slew_session(chain, libraries, folder, sense, header, spef, assigned, stages, timeout=STA_SECONDS):
    """One OpenSTA session of a chain with slews assigned at stage outputs, reporting the delay
    calculation of the given stages; returns (ChainTiming, {stage name: its dcalc report})."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_netlist(chain, folder / NETLIST)
    write_setup(chain, folder, libraries, header, sense, (folder / SDF).resolve(), Path(spef).resolve())
    lines = ["# Slews given to stage outputs and stages whose delay calculation is reported", "set assigned {",
             *(f"  {pin} {edge} {slew / header.time_scale_ps:.{DIGITS}f}" for pin, edge, slew in assigned), "}",
             "set dcalc_stages {", *(f"  {stage.name}/{stage.input} {stage.name}/{stage.output}" for stage in stages),
             "}"]
    (folder / "slews_setup.tcl").write_text("\n".join(lines) + "\n")
    log_path, text = run_session(SCRIPTS / "slews.tcl", folder, "slews", timeout)
    report = check_log(text, log_path, slew_sections(len(stages)), header)
    reported = {}
    for stage, entry in zip(stages, report["dcalc"], strict=True):
        if (entry["from"], entry["to"]) != (f"{stage.name}/{stage.input}", f"{stage.name}/{stage.output}"):
            raise CornerwatchError(f"{log_path}: delay calculation of {entry['from']} to {entry['to']} where "
                                   f"{stage.name} is due")
        reported[stage.name] = entry
    return chain_timing(chain, report, log_path, sense, header), reported


def slew_study(chain, libraries, folder, sense, timeout=STA_SECONDS):
    """The slews of a chain as OpenSTA propagates them and as the enabled arcs give them.

    The first session gives each stage's own slew and, from report_dcalc at the same input slew
    and load, the slew of the arc the case enables. Then stage by stage, where the enabled arc's
    slew differs from the propagated one, it is assigned to the stage output by
    set_assigned_transition, and the next stage's arc is read again at the slew so assigned. The
    last session times the path with every such slew.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = library_header(libraries)
    spef = write_spef(chain, folder / SPEF, header)
    check_spef(spef, header)
    # Two printed slews are the same when they agree to the report's last digit
    same = 0.5 * 10 ** -DIGITS * header.time_scale_ps

    stages = chain.stages
    timing, reported = slew_session(chain, libraries, folder / "own", sense, header, spef, [], stages, timeout)
    sessions = 1
    own = {edge: [] for edge in ("rise", "fall")}
    for index, stage in enumerate(stages):
        for edge in own:
            into = timing.stages[edge][index]
            load, slew = enabled_arc(reported[stage.name], stage, into, timing.log)
            own[edge].append(StageSlew(instance=stage.name, input_edge=into.input_edge, output_edge=into.output_edge,
                                       input_slew=into.input_slew, load=load * header.load_scale_ff,
                                       propagated=into.output_slew, enabled=slew * header.time_scale_ps))

    # Give each stage its enabled arc's slew, read at the slews given before it
    assigned = []
    current = timing
    for index, stage in enumerate(stages):
        if stage.name not in reported:
            current, reported = slew_session(chain, libraries, folder / f"{sessions}_{stage.name}", sense, header,
                                             spef, assigned, stages[index:], timeout)
            sessions += 1
        given = len(assigned)
        for edge in own:
            into = current.stages[edge][index]
            _, slew = enabled_arc(reported[stage.name], stage, into, current.log)
            slew *= header.time_scale_ps
            if abs(slew - into.output_slew) > same:
                assigned.append((f"{stage.name}/{stage.output}", into.output_edge, slew))
        if len(assigned) > given:
            # The later stages are read again at the slew now given
            reported = {}
    enabled = timing
    if assigned:
        enabled, _ = slew_session(chain, libraries, folder / f"{sessions}_enabled", sense, header, spef, assigned,
                                  [], timeout)
        sessions += 1
    log(f"{case_name(chain, header, sense)}: path {enabled.rise:.4f} ps rising, {enabled.fall:.4f} ps falling with the "
        f"enabled arcs' slews at {len(assigned)} stage outputs ({timing.rise:.4f}, {timing.fall:.4f} ps on its own)")
    return SlewStudy(sense=sense, own=own, assigned=assigned, enabled=enabled, sessions=sessions)


# Log check

BANNER = (
    re.compile(r"OpenSTA (\S+) .*Copyright \(c\) \d{4}, Parallax Software, Inc\."),
    re.compile(r"License GPLv3: GNU GPL version 3 <http://gnu\.org/licenses/gpl\.html>"),
    re.compile(r"This is free software, and you are free to change and redistribute it"),
    re.compile(r"under certain conditions; type `show_copying' for details\."),
    re.compile(r"This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'\."),
)
SECTION = re.compile(r"== (units|path rise|path fall|driver|dcalc|annotation|sdf|end)(?: (.+))?")
TROUBLE = re.compile(r"\s*(Warning|Error)\b.*", re.I)
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"

UNIT_LINE = re.compile(r"(time|capacitance|resistance|voltage|current|power|distance) (\d+(?:\.\d*)?)([A-Za-z]+)")

PATH_LINES = (
    re.compile(r"Startpoint: (\S+) \((.+)\)"),
    re.compile(r"Endpoint: (\S+) \((.+)\)"),
    re.compile(r"Path Group: unconstrained"),
    re.compile(r"Path Type: max"),
    re.compile(r"Cap\s+Slew\s+Delay\s+Time\s+Description"),
    re.compile(r"-+"),
    re.compile(r"\(Path is unconstrained\)"),
)
PATH_EXTERNAL = re.compile(rf"({NUMBER})\s+({NUMBER}) ([v^]) input external delay")
PATH_ROW = re.compile(rf"((?:{NUMBER}\s+){{2,3}}{NUMBER}) ([v^]) (\S+) \(([^)]+)\)")
PATH_ARRIVAL = re.compile(rf"({NUMBER})\s+data arrival time")

DCALC_LINES = (
    re.compile(r"Library: (\S+)"),
    re.compile(r"Cell: (\S+)"),
    re.compile(r"Arc sense: \S+"),
    re.compile(r"Arc type: \S+"),
    re.compile(rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}"),
    re.compile(rf"\|(\s+{NUMBER})+"),
    re.compile(r"v\s+-+"),
    re.compile(rf"{NUMBER} \|(\s+{NUMBER})+"),
    re.compile(rf"Table value = {NUMBER}"),
    re.compile(rf"PVT scale factor = {NUMBER}"),
    re.compile(r"\.+"),
)
DCALC_ARC = re.compile(r"(\S+) ([v^]) -> (\S+) ([v^])")
DCALC_PI = re.compile(rf"Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})")
DCALC_SLEW = re.compile(rf"-+ input_net_transition = ({NUMBER})")
DCALC_LOAD = re.compile(rf"\|\s+total_output_net_capacitance = ({NUMBER})")
DCALC_RESULT = re.compile(rf"(Delay|Slew|Driver waveform slew) = ({NUMBER})")
DCALC_KEYS = {"Delay": "delay", "Slew": "output_slew", "Driver waveform slew": "driver_slew"}

ANNOTATION_LINES = (
    re.compile(r"Not"),
    re.compile(r"Delay type\s+Total\s+Annotated\s+Annotated"),
    re.compile(r"-+"),
)
ANNOTATION_ROW = re.compile(r"([a-z][a-z ]*[a-z])\s+(\d+)\s+(\d+)\s+(\d+)")
ANNOTATION_TOTAL = re.compile(r"(\d+)\s+(\d+)\s+(\d+)")


def check_log(text, source, sections, header=None):
    """Place every line of an OpenSTA log; returns what its report sections hold.

    A Warning or Error line, a line no pattern places, a section missing, repeated or out of
    order, and a path or arc the section lacks all fail."""
    report = {"version": "", "units": {}, "paths": {}, "driver": [], "dcalc": [], "annotation": {}, "sdf": None}
    seen = []
    path = arc = None

    def fail(number, message):
        raise CornerwatchError(f"{source}:{number}: {message}")

    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if TROUBLE.fullmatch(stripped):
            fail(number, f"OpenSTA says: {stripped}")
        if not stripped:
            continue

        # Open a section
        match = SECTION.fullmatch(stripped)
        if match:
            if match[1] not in sections:
                fail(number, f"section {match[1]!r} does not belong in this log")
            expected = sections[len(seen)] if len(seen) < len(sections) else None
            if match[1] != expected:
                fail(number, f"section {match[1]!r} where {expected!r} is due")
            seen.append(match[1])
            arc = None
            if match[1] == "dcalc":
                pins = (match[2] or "").split()
                if len(pins) != 2:
                    fail(number, f"delay calculation section names {len(pins)} pins, not a stage's input and output")
                report["dcalc"].append({"from": pins[0], "to": pins[1], "arcs": []})
            if match[1].startswith("path"):
                path = {"edge": match[1].split()[1], "rows": [], "arrival": None, "start": None, "end": None}
                report["paths"][path["edge"]] = path
            if match[1] == "sdf":
                report["sdf"] = match[2]
            continue
        section = seen[-1] if seen else None

        if section is None:
            banner = next(filter(None, (pattern.fullmatch(stripped) for pattern in BANNER)), None)
            if banner is None:
                fail(number, f"line not placed before the first report: {stripped}")
            if banner.groups():
                report["version"] = banner[1]
            continue

        if section == "units":
            match = UNIT_LINE.fullmatch(stripped)
            if not match:
                fail(number, f"line not placed in the units: {stripped}")
            report["units"][match[1]] = (float(match[2]), match[3])
            continue

        if section in ("path rise", "path fall"):
            place_path_line(path, stripped, lambda message: fail(number, message))
            continue

        if section == "driver":
            arc = place_dcalc_line(report["driver"], arc, stripped, lambda message: fail(number, message))
            continue

        if section == "dcalc":
            arc = place_dcalc_line(report["dcalc"][-1]["arcs"], arc, stripped, lambda message: fail(number, message))
            continue

        if section == "annotation":
            match = ANNOTATION_ROW.fullmatch(stripped)
            if match:
                report["annotation"][match[1]] = tuple(int(value) for value in match.groups()[1:])
                continue
            match = ANNOTATION_TOTAL.fullmatch(stripped)
            if match:
                report["annotation"]["total"] = tuple(int(value) for value in match.groups())
                continue
            if any(pattern.fullmatch(stripped) for pattern in ANNOTATION_LINES):
                continue
            fail(number, f"line not placed in the annotation report: {stripped}")

        fail(number, f"line not placed after section {section!r}: {stripped}")

    # Require every section and what it must hold
    missing = [name for name in sections if name not in seen]
    if missing:
        raise CornerwatchError(f"{source}: no {', '.join(repr(name) for name in missing)} report section")
    for edge in ("rise", "fall"):
        path = report["paths"][edge]
        if path["arrival"] is None or not path["rows"]:
            raise CornerwatchError(f"{source}: the {edge} path report has no path")
    if "driver" in sections and not report["driver"]:
        raise CornerwatchError(f"{source}: the driver report has no arc")
    for stage in report["dcalc"]:
        if not stage["arcs"]:
            raise CornerwatchError(f"{source}: the delay calculation of {stage['from']} to {stage['to']} has no arc")
    if "annotation" in sections and "total" not in report["annotation"]:
        raise CornerwatchError(f"{source}: the annotation report has no total")
    if header is not None:
        check_units(report["units"], header, source)
    return report


def place_path_line(path, stripped, fail):
    if stripped == "No paths found.":
        fail(f"OpenSTA found no {path['edge']} path")
    match = PATH_ARRIVAL.fullmatch(stripped)
    if match:
        if path["arrival"] is not None:
            fail(f"second {path['edge']} path in the report")
        path["arrival"] = float(match[1])
        return
    match = PATH_EXTERNAL.fullmatch(stripped)
    if match:
        if float(match[1]) != 0 or float(match[2]) != 0:
            fail(f"path input has an external delay: {stripped}")
        return
    match = PATH_ROW.fullmatch(stripped)
    if match:
        numbers = [float(value) for value in match[1].split()]
        cap = numbers[0] if len(numbers) == 4 else None
        slew, delay, time = numbers[-3:]
        path["rows"].append({"cap": cap, "slew": slew, "delay": delay, "time": time,
                             "edge": EDGE_WORDS[match[2]], "pin": match[3], "cell": match[4]})
        return
    for pattern in PATH_LINES:
        match = pattern.fullmatch(stripped)
        if match:
            if stripped.startswith("Startpoint"):
                path["start"] = match[1]
            if stripped.startswith("Endpoint"):
                path["end"] = match[1]
            return
    fail(f"line not placed in the {path['edge']} path report: {stripped}")


def place_dcalc_line(arcs, arc, stripped, fail):
    match = DCALC_ARC.fullmatch(stripped)
    if match:
        arc = {"from": match[1], "input_edge": EDGE_WORDS[match[2]], "to": match[3],
               "output_edge": EDGE_WORDS[match[4]], "tables": [], "pi_model": {}}
        arcs.append(arc)
        return arc
    match = DCALC_PI.fullmatch(stripped)
    if match and arc is not None:
        arc["pi_model"] = dict(zip(("C2", "Rpi", "C1", "Ceff"), (float(value) for value in match.groups())))
        return arc
    match = DCALC_SLEW.fullmatch(stripped)
    if match and arc is not None:
        arc["tables"].append({"input_slew": float(match[1])})
        return arc
    match = DCALC_LOAD.fullmatch(stripped)
    if match and arc is not None and arc["tables"]:
        arc["tables"][-1]["load"] = float(match[1])
        return arc
    match = DCALC_RESULT.fullmatch(stripped)
    if match and arc is not None and arc["tables"]:
        arc["tables"][-1][DCALC_KEYS[match[1]]] = float(match[2])
        return arc
    if any(pattern.fullmatch(stripped) for pattern in DCALC_LINES):
        return arc
    fail(f"line not placed in the delay calculation report: {stripped}")


def check_units(units, header, source):
    """OpenSTA's units must be the library's, as the setup gives values in library units."""
    expected = {"time": header.time_scale_ps, "capacitance": header.load_scale_ff,
                "resistance": resistance_scale_ohms(header)}
    scales = {"time": {"fs": 1e-3, "ps": 1.0, "ns": 1e3},
              "capacitance": {"ff": 1.0, "pf": 1e3},
              "resistance": {"ohm": 1.0, "kohm": 1e3, "mohm": 1e6}}
    for name, value in expected.items():
        if name not in units:
            raise CornerwatchError(f"{source}: the units report has no {name}")
        scale, word = units[name]
        if word.lower() not in scales[name] or abs(scale * scales[name][word.lower()] - value) > 1e-9 * value:
            raise CornerwatchError(f"{source}: OpenSTA's {name} unit {scale:g}{word} is not the library's")


# Timing from the reports

def chain_timing(chain, report, source, sense, header):
    time_scale = header.time_scale_ps
    load_scale = header.load_scale_ff
    nets = netlist_nets(chain)
    stages, delays = {}, {}
    for edge in ("rise", "fall"):
        path = report["paths"][edge]
        if (path["start"], path["end"]) != (nets[0], nets[-1]):
            raise CornerwatchError(f"{source}: the {edge} path runs from {path['start']} to {path['end']}")
        rows = {row["pin"]: row for row in path["rows"]}
        if rows.get(nets[0], {}).get("edge") != edge:
            raise CornerwatchError(f"{source}: the {edge} path report does not start with a {edge} at {nets[0]}")

        # Take each stage's input and output rows
        stages[edge] = []
        for stage in chain.stages:
            pins = (f"{stage.name}/{stage.input}", f"{stage.name}/{stage.output}")
            missing = [pin for pin in pins if pin not in rows]
            if missing:
                raise CornerwatchError(f"{source}: the {edge} path report has no row for {', '.join(missing)}")
            into, out = rows[pins[0]], rows[pins[1]]
            if out["cap"] is None:
                raise CornerwatchError(f"{source}: the {edge} path report has no Cap on {pins[1]}")
            if into["cell"] != stage.cell or out["cell"] != stage.cell:
                raise CornerwatchError(f"{source}: {stage.name} is {out['cell']}, the {chain.title} has {stage.cell}")
            stages[edge].append(StageTiming(
                instance=stage.name, cell=stage.cell, input_edge=into["edge"], output_edge=out["edge"],
                input_slew=into["slew"] * time_scale, wire_delay=into["delay"] * time_scale,
                delay=out["delay"] * time_scale, output_slew=out["slew"] * time_scale,
                load=out["cap"] * load_scale))
        delays[edge] = path["arrival"] * time_scale

    # Read the wire driver's arcs
    driver = {}
    for arc in report["driver"]:
        tables = {key: table for table in arc["tables"] for key in ("delay", "output_slew") if key in table}
        if set(tables) != {"delay", "output_slew"} or "load" not in tables["delay"]:
            raise CornerwatchError(f"{source}: driver arc {arc['from']} {arc['input_edge']} lacks its delay or slew")
        if arc["input_edge"] in driver:
            raise CornerwatchError(f"{source}: driver arc {arc['from']} {arc['input_edge']} is reported twice")
        driver[arc["input_edge"]] = DriverArc(
            input_edge=arc["input_edge"], output_edge=arc["output_edge"],
            input_slew=tables["delay"]["input_slew"] * time_scale, load=tables["delay"]["load"] * load_scale,
            delay=tables["delay"]["delay"] * time_scale, slew=tables["output_slew"]["output_slew"] * time_scale,
            pi_model=arc["pi_model"])
    return ChainTiming(sense=sense, rise=delays["rise"], fall=delays["fall"], stages=stages, driver=driver,
                       annotation=report["annotation"], version=report["version"], log=Path(source))


# SDF entries

SDF_TOKEN = re.compile(r'\s*(?:(\()|(\))|("(?:[^"\\]|\\.)*")|([^\s()"]+))')


def parse_sdf(text, source):
    """SDF as nested lists of words."""
    stack = [[]]
    position = 0
    text = re.sub(r"//[^\n]*", "", text)
    while position < len(text):
        match = SDF_TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise CornerwatchError(f"{source}: SDF not understood near {text[position:position + 40]!r}")
            break
        position = match.end()
        if match[1]:
            stack.append([])
        elif match[2]:
            if len(stack) < 2:
                raise CornerwatchError(f"{source}: SDF has an unmatched ')'")
            group = stack.pop()
            stack[-1].append(group)
        elif match[3] or match[4]:
            stack[-1].append(match[3] or match[4])
    if len(stack) != 1 or len(stack[0]) != 1 or not stack[0][0] or stack[0][0][0] != "DELAYFILE":
        raise CornerwatchError(f"{source}: not one closed DELAYFILE")
    return stack[0][0]


def sdf_text(group):
    return " ".join(f"({sdf_text(item)})" if isinstance(item, list) else item for item in group)


def sdf_value(group, field, source):
    """One rvalue of an IOPATH, (min:typ:max) or a single number, as a float."""
    if len(group) != 1 or isinstance(group[0], list):
        raise CornerwatchError(f"{source}: delay value ({sdf_text(group)}) is not a number or a triple")
    parts = group[0].split(":")
    if len(parts) == 1:
        parts = parts * 3
    if len(parts) != 3:
        raise CornerwatchError(f"{source}: delay value {group[0]} is not a triple")
    text = parts[("min", "typ", "max").index(field)]
    if not text:
        raise CornerwatchError(f"{source}: delay value {group[0]} has no {field}")
    return float(text)


def timescale_ps(delayfile, source):
    for item in delayfile:
        if isinstance(item, list) and item and item[0] == "TIMESCALE":
            match = re.fullmatch(r"(1|10|100|1\.0|10\.0|100\.0)\s*(fs|ps|ns|us)", "".join(item[1:]))
            if not match:
                raise CornerwatchError(f"{source}: TIMESCALE {' '.join(item[1:])} not understood")
            return float(match[1]) * kitlib.UNIT_WORDS["time_unit"][match[2]]
    return 1e3  # an SDF without TIMESCALE is in ns


def sdf_iopath(path, instance, input_pin, output_pin, cond=None, field="max"):
    """Rise and fall delay in ps of one IOPATH entry of an instance, unconditioned or under COND cond.

    No entry, or more than one that matches, fails: two unconditioned entries of one arc are
    the trace of a `when` without its `sdf_cond`."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: SDF not found")
    if field not in ("min", "typ", "max"):
        raise CornerwatchError(f"field {field!r} is not min, typ or max")
    delayfile = parse_sdf(path.read_text(), path)
    scale = timescale_ps(delayfile, path)

    # Gather the instance's IOPATH entries with their conditions
    entries = []
    for cell in delayfile:
        if not isinstance(cell, list) or not cell or cell[0] != "CELL":
            continue
        names = [item for item in cell if isinstance(item, list) and item and item[0] == "INSTANCE"]
        if not names or names[0][1:] != [instance]:
            continue
        for delay in (item for item in cell if isinstance(item, list) and item and item[0] == "DELAY"):
            for absolute in (item for item in delay if isinstance(item, list) and item and item[0] == "ABSOLUTE"):
                for item in absolute[1:]:
                    if item[0] == "IOPATH":
                        entries.append((None, item))
                    elif item[0] in ("COND", "CONDELSE"):
                        expression = "else" if item[0] == "CONDELSE" else \
                            "".join(sdf_text([part]) for part in item[1:-1]).replace(" ", "")
                        if isinstance(item[-1], list) and item[-1][0] == "IOPATH":
                            entries.append((expression, item[-1]))
    wanted = None if cond is None else cond.replace(" ", "")
    matches = [entry for condition, entry in entries
               if condition == wanted and entry[1:3] == [input_pin, output_pin]]
    what = f"{instance} IOPATH {input_pin} {output_pin}" + (f" under COND {cond}" if cond else "")
    if len(matches) != 1:
        raise CornerwatchError(f"{path}: {len(matches)} entries for {what}, one expected")

    # Take the rise and fall rvalues (one value stands for both)
    values = [item for item in matches[0][3:] if isinstance(item, list)]
    if not values:
        raise CornerwatchError(f"{path}: {what} has no delay values")
    rise = sdf_value(values[0], field, path)
    fall = sdf_value(values[1], field, path) if len(values) > 1 else rise
    return rise * scale, fall * scale
