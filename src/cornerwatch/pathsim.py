# ngspice runs of the timed chain
import hashlib
import os
import re
import time
from pathlib import Path
from string import Template

from spicelib import RawRead

from . import chain, kit
from .cache import Cache, deck_key, file_digest
from .config import ROOT
from .errors import CornerwatchError
from .measure import MeasureFailure, measure_point
from .ngspice import DECKS, EDGE_START, MAX_STEP, Window, number, run_ngspice, spiceinit_text

EDGES = ("rise", "fall")

# Chain figures at tt 0.70 V 25 C over every case, in ps: the slowest path delay and the slowest
# 10 to 90 percent time of any chain net
REFERENCE_VDD = 0.70
REFERENCE_DELAY = 98.7
REFERENCE_SLOWEST_EDGE = 31.9

# SS is slower than the supply rule alone says: 142.1 ps at ss 0.63 V 100 C against 121.9 ps
PROCESS_SCALE = {"tt": 1.0, "ss": 1.2, "ff": 1.0}

# The fastest net edge of the five named corners, the XOR2xp5 SL output rising with B low at
# ff 0.77 V 0 C. It slows far less than the supply rule at low supply (7.3 ps at 0.70 V 25 C, 9.1 ps
# at 0.45 V -40 C), so it is scaled down above 0.77 V and never scaled up below
FASTEST_EDGE = 5.8
FASTEST_EDGE_VDD = 0.77

# Control lines of one case: the levels with the input held high, then the transient
CASE = """echo cw-case {index}
{alters}
alterparam hold=1
reset
op
echo cw-level {index} {levels}
alterparam hold=0
reset
tran {step}p {stop}p 0 {step}p
write {raw} {vectors}
destroy all"""


# Chain layout

def spans():
    """(name, from net, to net) of each timed piece: the first cell, the wire, then the other cells."""
    names = [chain.STAGES[0].name, "wire", *(stage.name for stage in chain.STAGES[1:])]
    return list(zip(names, chain.NETS[:-1], chain.NETS[1:]))


def stage_nets(stage):
    """(input net, output net) of a cell; the wire lies between the first cell's output and the second's input."""
    for name, start, end in spans():
        if name == stage.name:
            return start, end
    raise CornerwatchError(f"chain stage {stage.name} has no nets")


def inverts(stage, sense):
    """Whether a cell's path output moves against its path input under the held side values.

    AOI22 and MAJI invert at every sensitising side value; XOR2 inverts only with B high.
    """
    if stage.cell.startswith(("AOI22", "MAJI")):
        return True
    if stage.cell.startswith("XOR2"):
        return chain.SENSES[sense] == 1
    if stage.cell.startswith("BUF"):
        return False
    raise CornerwatchError(f"chain stage {stage.name}: no output sense known for {stage.cell}")


def levels(sense):
    """{net: (level with the path input low, level with it high)} of every net after the path input."""
    result, level = {}, 0
    for stage in chain.STAGES:
        start, end = stage_nets(stage)
        if start != chain.NETS[0]:
            result[start] = (level, 1 - level)
        level ^= inverts(stage, sense)
        result[end] = (level, 1 - level)
    return result


def combination_name(combination):
    parts = []
    for stage in chain.STAGES:
        if stage.name in combination:
            parts.extend(f"{chain.side_port(stage, pin)}={value}"
                         for pin, value in zip(stage.free, combination[stage.name]))
    return " ".join(parts)


def case_name(sense, combination):
    return f"XOR2 B {sense}, {combination_name(combination)}"


def cases():
    """(sense, combination) of every case, senses outermost."""
    return [(sense, combination) for sense in chain.SENSES for combination in chain.combinations()]


def side_values(sense, combination):
    """{side port: 0 or 1} of every swept side pin in one case."""
    values = {}
    for stage in chain.STAGES:
        if stage.cell.startswith("XOR2"):
            values[chain.side_port(stage, stage.free[0])] = chain.SENSES[sense]
        elif stage.free:
            for pin, value in zip(stage.free, combination[stage.name]):
                values[chain.side_port(stage, pin)] = value
    return values


# Window

def chain_window(corner):
    """Window and maximum step of the chain at a corner.

    The path delay and slowest edge at tt 0.70 V 25 C are scaled by (0.70 / V)^2, as a first
    design scales kit delays, and by the process factor. The rising input gets its ramp, 2 path
    delays and 2 slowest edges, and the falling input its ramp, 1.5 path delays and 2 slowest
    edges; a single cell's 4 delays would double the run, because the chain's last stage settles
    within about 1.6 of its slowest edges after the path delay. The maximum step is a fortieth
    of the fastest edge, at most 2 ps, as characterisation ties it.
    """
    if corner.process not in PROCESS_SCALE:
        raise CornerwatchError(f"corner {corner.name}: unknown process {corner.process}")
    scale = (REFERENCE_VDD / corner.vdd) ** 2 * PROCESS_SCALE[corner.process]
    delay, slowest = REFERENCE_DELAY * scale, REFERENCE_SLOWEST_EDGE * scale
    fastest = FASTEST_EDGE * min(1.0, (FASTEST_EDGE_VDD / corner.vdd) ** 2)
    ramp = chain.INPUT_SLEW_PS / 0.8
    first = ramp + 2 * delay + 2 * slowest
    second = ramp + 1.5 * delay + 2 * slowest
    return Window(vdd=corner.vdd, slew=chain.INPUT_SLEW_PS, load=chain.OUTPUT_LOAD_FF, t_rise=EDGE_START,
                  t_fall=EDGE_START + first, stop=EDGE_START + first + second, step=min(fastest / 40, MAX_STEP))


# Deck

def netlists():
    """Prepared netlist of each cell of the chain, in stage order and without repeats."""
    paths = {}
    for stage in chain.STAGES:
        if stage.cell not in paths:
            paths[stage.cell] = kit.prepare(stage.cell)
    return paths


def instance_line(stage):
    start, end = stage_nets(stage)
    nets = {"VSS": "VSS", "VDD": "VDD", stage.input: start, stage.output: end}
    for pin, _ in stage.held:
        nets[pin] = chain.side_port(stage, pin)
    for pin in stage.free:
        nets[pin] = chain.side_port(stage, pin)
    ports = kit.cell_ports(stage.cell)
    missing = [pin for pin in ports if pin not in nets]
    extra = [pin for pin in nets if pin not in ports]
    if missing or extra:
        raise CornerwatchError(f"chain stage {stage.name}: {stage.cell} ports {' '.join(ports)} do not match "
                               f"the chain (unconnected {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'})")
    return f"X{stage.name} {' '.join(nets[pin] for pin in ports)} {stage.cell}"


def side_lines():
    lines = []
    for stage in chain.STAGES:
        for pin, value in stage.held:
            lines.append(f"V{chain.side_port(stage, pin)} {chain.side_port(stage, pin)} 0 {'{vdd}' if value else '0'}")
        for pin in stage.free:
            port = chain.side_port(stage, pin)
            lines.append(f"V{port} {port} 0 {{{port}*vdd}}")
    return lines


def wire_lines():
    lines = []
    for index, (start, end, ohms, farads) in enumerate(chain.wire_segments(), start=1):
        lines.append(f"RW{index} {start} {end} {number(ohms)}")
        lines.append(f"CW{index} {end} 0 {number(farads)}f")
    return lines


def vectors():
    return " ".join(f"v({net})" for net in chain.NETS)


def raw_name(index):
    return f"case{index}.raw"


def deck_text(corner, paths, folder, window):
    """The chain deck of one corner, which runs every case in one session."""
    all_cases = cases()
    blocks = []
    for index, (sense, combination) in enumerate(all_cases):
        alters = "\n".join(f"alterparam {port}={value}" for port, value in side_values(sense, combination).items())
        blocks.append(CASE.format(
            index=index, alters=alters, levels=" ".join(f"$&v({net})" for net in chain.NETS[1:]),
            step=number(window.step), stop=number(window.stop), raw=raw_name(index), vectors=vectors()))
    first = side_values(*all_cases[0])
    return Template((DECKS / "chain.sp").read_text()).substitute(
        corner=corner.name, process=corner.process, temp=number(corner.temp), vdd=number(corner.vdd),
        count=len(all_cases), ramp=number(window.ramp), t_rise=number(window.t_rise), t_fall=number(window.t_fall),
        side_params=" ".join(f"{port}={value}" for port, value in first.items()),
        model=kit.model_file(corner.process),
        includes="\n".join(f'.include "{os.path.relpath(path, folder)}"' for path in paths.values()),
        options="itl1=1000", sides="\n".join(side_lines()),
        instances="\n".join(instance_line(stage) for stage in chain.STAGES),
        wire="\n".join(wire_lines()), load=number(chain.OUTPUT_LOAD_FF), vectors=vectors(),
        cases="\n".join(blocks))


# Measurement

def measure_case(corner, name, time_points, waves, held, window, thresholds, sense):
    """Path and stage delays of one case for both input edges, in ps.

    waves maps each chain net to its waveform and held maps each net after the path input to its
    operating-point voltage with the input held high. A net that does not cross 50 percent of the
    supply once, in the right direction, on each edge raises CornerwatchError naming the case.
    """
    outputs = {net: (waves[net], before, after) for net, (before, after) in levels(sense).items()}
    try:
        measured = measure_point(time_points, waves[chain.NETS[0]], outputs, window.vdd, window.t_fall * 1e-12,
                                 window.stop * 1e-12, thresholds, held)
    except MeasureFailure as failure:
        raise CornerwatchError(f"chain at {corner.name}, case {name}: {failure}") from None
    result = {}
    for edge in EDGES:
        # Pick each net's own edge, which follows the input edge or opposes it
        arrival, slews = {chain.NETS[0]: 0.0}, {}
        for net, (_, after) in levels(sense).items():
            rising = (after == 1) == (edge == "rise")
            arrival[net] = measured[net]["rise_delay" if rising else "fall_delay"]
            slews[net] = measured[net]["rise_slew" if rising else "fall_slew"]
        result[edge] = {
            "path": arrival[chain.NETS[-1]] - arrival[chain.NETS[0]],
            "stages": {piece: arrival[end] - arrival[start] for piece, start, end in spans()},
            "slews": slews,
        }
    return result


def read_levels(text):
    """Net voltages with the path input held high, by case index, from the cw-level lines."""
    nets = chain.NETS[1:]
    found = {}
    for match in re.finditer(r"^cw-level (\d+) (.*)$", text, re.M):
        try:
            values = [float(value) for value in match.group(2).split()]
        except ValueError:
            continue
        if len(values) == len(nets):
            found[int(match.group(1))] = dict(zip(nets, values))
    return found


def read_raw(path):
    raw = RawRead(str(path), verbose=False)
    time_points = raw.get_trace("time").get_wave()
    return time_points, {net: raw.get_trace(f"v({net})").get_wave() for net in chain.NETS}


# Session

def run_deck(corner, folder, deck):
    """Run one corner's deck in ngspice and return its log."""
    run = run_ngspice(folder, "chain.sp", deck, "case*.raw")
    return run.stdout + run.stderr


def ngspice_errors(log):
    return [line.strip() for line in log.splitlines()
            if re.match(r"\s*error", line, re.I) or re.search(r"too small|aborted", line, re.I)]


def cache_key(corner, paths, window):
    """deck_key over the deck and the first netlist, with the other netlists and this module added.

    The deck is written here as if run from the project root, because its include paths are
    relative to the run folder and the key must not depend on that folder.
    """
    deck = deck_text(corner, paths, ROOT, window)
    files = list(paths.values())
    digest = hashlib.sha256(deck_key(deck, files[0], kit.model_file(corner.process), spiceinit_text(),
                                     kit.OSDI).encode())
    for path in [*files[1:], Path(__file__)]:
        digest.update(f"\0{file_digest(path)}".encode())
    return digest.hexdigest()


def flatten(result):
    """A case result as the cache holds it: one table of numbers an edge."""
    flat = {}
    for edge in EDGES:
        flat[edge] = {"path": result[edge]["path"],
                      **{f"stage {piece}": value for piece, value in result[edge]["stages"].items()},
                      **{f"slew {net}": value for net, value in result[edge]["slews"].items()}}
    return flat


def unflatten(flat, path):
    """A case result from its cached form, which holds its keys in sorted order."""
    pieces, nets = [piece for piece, _, _ in spans()], chain.NETS[1:]
    result = {}
    for edge in EDGES:
        values = flat.get(edge)
        if not isinstance(values, dict) or "path" not in values:
            raise CornerwatchError(f"{path}: garbled chain cache entry (no {edge} path delay)")
        expected = {"path", *(f"stage {piece}" for piece in pieces), *(f"slew {net}" for net in nets)}
        if set(values) != expected:
            raise CornerwatchError(f"{path}: garbled chain cache entry (stages or slews of the {edge} edge)")
        result[edge] = {
            "path": values["path"],
            "stages": {piece: values[f"stage {piece}"] for piece in pieces},
            "slews": {net: values[f"slew {net}"] for net in nets},
        }
    return result


def simulate_chain(corner, folder, thresholds, cache=None):
    """Run every case of the chain at one corner in one ngspice session.

    Returns {"corner", "seconds", "cached", "cases", "slowest"}: cases is a list, one entry a case, of
    {"sense", "combination", "name", "sides", "rise", "fall"}, where each edge (of the path input) holds
    "path" (ps), "stages" {u1, wire, u2, u3, u4, u5: ps} and "slews" {net: ps}; slowest is
    summarise(cases). Any failed case raises CornerwatchError naming the corner and the case.
    """
    folder = Path(folder)
    started = time.time()
    window = chain_window(corner)
    paths = netlists()
    deck = deck_text(corner, paths, folder, window)
    all_cases = cases()

    # Take every case from the cache, or run the corner
    store = Cache(cache) if cache is not None else None
    key = cache_key(corner, paths, window) if store is not None else None
    hit = store.get(key) if store is not None else None
    if hit is not None and len(hit) == len(all_cases):
        measured = [unflatten(entry, store.path(key)) for entry in hit]
    else:
        measured = simulate_cases(corner, folder, deck, window, thresholds, all_cases)
        if store is not None:
            store.put(key, [flatten(result) for result in measured])

    # Name each case beside its numbers
    entries = []
    for (sense, combination), result in zip(all_cases, measured):
        entries.append({"sense": sense, "combination": combination_name(combination),
                        "name": case_name(sense, combination), "sides": side_values(sense, combination), **result})
    return {"corner": corner.name, "seconds": time.time() - started, "cached": hit is not None,
            "cases": entries, "slowest": summarise(entries)}


def simulate_cases(corner, folder, deck, window, thresholds, all_cases):
    log = run_deck(corner, folder, deck)
    errors = ngspice_errors(log)
    held_levels = read_levels(log)
    results = []
    for index, (sense, combination) in enumerate(all_cases):
        name = case_name(sense, combination)
        path = folder / raw_name(index)

        # Check the held levels and the raw file, then measure
        if index not in held_levels:
            raise CornerwatchError(f"chain at {corner.name}, case {name}: no operating point with the input held high"
                                   + (f" (ngspice: {errors[-1]})" if errors else ""))
        if not path.is_file():
            reason = errors[-1] if errors else "ngspice wrote no raw file"
            raise CornerwatchError(f"chain at {corner.name}, case {name}: {reason} ({folder / 'ngspice.log'})")
        try:
            time_points, waves = read_raw(path)
        except Exception as error:
            raise CornerwatchError(f"chain at {corner.name}, case {name}: raw file {path} unreadable: {error}") from None
        try:
            results.append(measure_case(corner, name, time_points, waves, held_levels[index], window, thresholds,
                                        sense))
        except CornerwatchError as error:
            raise CornerwatchError(f"{error}" + (f" (last ngspice error of the session: {errors[-1]})" if errors
                                                 else "")) from None
        path.unlink()
    return results


# Slowest combination

def slowest_combination(delays):
    """The slowest of {combination: path delay} and how far the others spread below it.

    Returns {"combination", "path", "fastest", "spread"}, where spread is the slowest less the
    fastest path delay, in ps.
    """
    if not delays:
        raise CornerwatchError("no combinations to pick the slowest from")
    name = max(delays, key=lambda combination: delays[combination])
    fastest = min(delays.values())
    return {"combination": name, "path": delays[name], "fastest": fastest, "spread": delays[name] - fastest}


def summarise(entries):
    """{sense: {edge: slowest_combination}} over the cases of one corner."""
    summary = {}
    for sense in chain.SENSES:
        for edge in EDGES:
            delays = {entry["combination"]: entry[edge]["path"] for entry in entries if entry["sense"] == sense}
            summary.setdefault(sense, {})[edge] = slowest_combination(delays)
    return summary
