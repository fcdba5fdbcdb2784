# ngspice runs of the timed chains
import hashlib
import os
import re
import time
from dataclasses import replace
from pathlib import Path
from string import Template

from spicelib import RawRead

from . import kit
from .cache import Cache, deck_key, file_digest
from .config import ROOT
from .errors import CornerwatchError
from .chain import combinations, output_level, side_port, side_values, wire_segments
from .measure import MeasureFailure, measure_point
from .ngspice import (DECKS, EDGE_START, MAX_STEP, SEED_TEMPERATURES, Window, number, run_ngspice, seed_nodes,
                      spiceinit_text)

EDGES = ("rise", "fall")
CHAIN_MODULE = Path(__file__).with_name("chain.py")

# Supply of each chain's reference figures, the slowest path delay and net edge at tt 0.70 V 25 C
REFERENCE_VDD = 0.70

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

# Control lines of one part of a case, to find a warmer operating point or to start from it: the
# levels with the input held high, or the transient
WARM = """echo cw-case {index}
{alters}
alterparam hold={hold}
reset
op
echo cw-op {index} {part}
print all
echo cw-op-end {index} {part}
destroy all"""
HELD = """echo cw-case {index}
{alters}
alterparam hold=1
reset
op
echo cw-level {index} {levels}
destroy all"""
TRANSIENT = """echo cw-case {index}
{alters}
alterparam hold=0
reset
tran {step}p {stop}p 0 {step}p
write {raw} {vectors}
destroy all"""

# ngspice's words where a case's operating point fails, before its cw-level line (held high) or after it
OP_FAILED = re.compile(r"DC solution failed|Transient solution failed|Transient op failed")
PARTS = ("held", "transient")


# Chain layout

def spans(chain):
    """(name, from net, to net) of each timed piece: the first cell, the wire, then the other cells."""
    names = [chain.stages[0].name, "wire", *(stage.name for stage in chain.stages[1:])]
    return list(zip(names, chain.nets[:-1], chain.nets[1:]))


def stage_nets(chain, stage):
    """(input net, output net) of a cell; the wire lies between the first cell's output and the second's input."""
    for name, start, end in spans(chain):
        if name == stage.name:
            return start, end
    raise CornerwatchError(f"{chain.title} stage {stage.name} has no nets")


def case_levels(chain, sense, combination):
    """{net: (level with the path input low, level with it high)} of every net after the path input in one case.

    Each cell's output is worked out from its function with its held and side values; a cell whose
    output does not follow its path input either way fails.
    """
    sides = side_values(chain, sense, combination)
    result, level = {}, 0
    for stage in chain.stages:
        start, end = stage_nets(chain, stage)
        if start != chain.nets[0]:
            result[start] = (level, 1 - level)
        inputs = {pin: value for pin, value in stage.held}
        inputs.update((pin, sides[side_port(stage, pin)]) for pin in stage.free)
        low = output_level(stage, {**inputs, stage.input: level})
        high = output_level(stage, {**inputs, stage.input: 1 - level})
        if low == high:
            raise CornerwatchError(f"{chain.title}, {sense.text}: {stage.name} ({stage.cell}) {stage.output} stays "
                                   f"{low} with {stage.input} low or high at {combination_name(chain, combination)}")
        level = low
        result[end] = (level, 1 - level)
    return result


def levels(chain, sense):
    """{net: (level with the path input low, level with it high)} of every net after the path input in a sense.

    Every combination of the sense must give the same levels, because OpenSTA times one path a sense.
    """
    found = [(combination, case_levels(chain, sense, combination)) for combination in combinations(chain, sense)]
    for combination, other in found[1:]:
        if other != found[0][1]:
            raise CornerwatchError(f"{chain.title}, {sense.text}: {combination_name(chain, combination)} gives other "
                                   f"net levels than {combination_name(chain, found[0][0])}")
    return found[0][1]


def combination_name(chain, combination):
    parts = []
    for stage in chain.stages:
        if stage.name in combination:
            parts.extend(f"{side_port(stage, pin)}={value}"
                         for pin, value in zip(stage.free, combination[stage.name]))
    return " ".join(parts)


def case_name(chain, sense, combination):
    return f"{sense.text}, {combination_name(chain, combination)}"


def cases(chain):
    """(sense, combination) of every case, senses outermost."""
    return [(sense, combination) for sense in chain.senses for combination in combinations(chain, sense)]


# Window

def chain_window(chain, corner):
    """Window and maximum step of a chain at a corner.

    The chain's path delay and slowest edge at tt 0.70 V 25 C are scaled by (0.70 / V)^2, as a first
    design scales kit delays, and by the process factor. The rising input gets its ramp, 2 path
    delays and 2 slowest edges, and the falling input its ramp, 1.5 path delays and 2 slowest
    edges; a single cell's 4 delays would double the run, because the chain's last stage settles
    within about 1.6 of its slowest edges after the path delay. The maximum step is a fortieth
    of the fastest edge, at most 2 ps, as characterisation ties it.
    """
    if corner.process not in PROCESS_SCALE:
        raise CornerwatchError(f"corner {corner.name}: unknown process {corner.process}")
    scale = (REFERENCE_VDD / corner.vdd) ** 2 * PROCESS_SCALE[corner.process]
    delay, slowest = chain.reference[0] * scale, chain.reference[1] * scale
    fastest = FASTEST_EDGE * min(1.0, (FASTEST_EDGE_VDD / corner.vdd) ** 2)
    ramp = chain.input_slew / 0.8
    first = ramp + 2 * delay + 2 * slowest
    second = ramp + 1.5 * delay + 2 * slowest
    return Window(vdd=corner.vdd, slew=chain.input_slew, load=chain.output_load, t_rise=EDGE_START,
                  t_fall=EDGE_START + first, stop=EDGE_START + first + second, step=min(fastest / 40, MAX_STEP))


# Deck

def netlists(chain):
    """Prepared netlist of each cell of the chain, in stage order and without repeats."""
    return {cell: kit.prepare(cell) for cell in chain.cells}


def instance_line(chain, stage):
    start, end = stage_nets(chain, stage)
    nets = {"VSS": "VSS", "VDD": "VDD", stage.input: start, stage.output: end}
    for pin, _ in stage.held:
        nets[pin] = side_port(stage, pin)
    for pin in stage.free:
        nets[pin] = side_port(stage, pin)
    for pin, _ in stage.loads:
        nets[pin] = side_port(stage, pin)
    ports = kit.cell_ports(stage.cell)
    missing = [pin for pin in ports if pin not in nets]
    extra = [pin for pin in nets if pin not in ports]
    if missing or extra:
        raise CornerwatchError(f"{chain.title} stage {stage.name}: {stage.cell} ports {' '.join(ports)} do not "
                               f"match the chain (unconnected {' '.join(missing) or 'none'}, unknown "
                               f"{' '.join(extra) or 'none'})")
    return f"X{stage.name} {' '.join(nets[pin] for pin in ports)} {stage.cell}"


def side_lines(chain):
    lines = []
    for stage in chain.stages:
        for pin, value in stage.held:
            lines.append(f"V{side_port(stage, pin)} {side_port(stage, pin)} 0 {'{vdd}' if value else '0'}")
        for pin in stage.free:
            port = side_port(stage, pin)
            lines.append(f"V{port} {port} 0 {{{port}*vdd}}")
    return lines


def load_lines(chain):
    lines = [f"CLOAD {chain.nets[-1]} 0 {number(chain.output_load)}f"]
    others = [(side_port(stage, pin), farads) for stage in chain.stages for pin, farads in stage.loads]
    if others:
        lines.append("\n* Loads on outputs off the path")
        lines += [f"C{port} {port} 0 {number(farads)}f" for port, farads in others]
    return lines


def wire_lines():
    lines = []
    for index, (start, end, ohms, farads) in enumerate(wire_segments(), start=1):
        lines.append(f"RW{index} {start} {end} {number(ohms)}")
        lines.append(f"CW{index} {end} 0 {number(farads)}f")
    return lines


def vectors(chain):
    return " ".join(f"v({net})" for net in chain.nets)


def raw_name(index):
    return f"case{index}.raw"


def case_block(chain, template, index, window, **values):
    """Control lines of one case from a template, with its side values altered."""
    sense, combination = cases(chain)[index]
    alters = "\n".join(f"alterparam {port}={value}" for port, value in side_values(chain, sense, combination).items())
    return template.format(index=index, alters=alters, levels=" ".join(f"$&v({net})" for net in chain.nets[1:]),
                           step=number(window.step), stop=number(window.stop), raw=raw_name(index),
                           vectors=vectors(chain), **values)


def deck_text(chain, corner, paths, folder, window, blocks=None, nodesets=()):
    """The chain deck of one corner, which runs every case in one session, or the given control blocks
    from the given node voltages."""
    all_cases = cases(chain)
    if blocks is None:
        blocks = [case_block(chain, CASE, index, window) for index in range(len(all_cases))]
    first = side_values(chain, *all_cases[0])
    options = "itl1=1000" + "".join(f"\n.nodeset v({node})={number(volts)}" for node, volts in nodesets)
    return Template((DECKS / "chain.sp").read_text()).substitute(
        corner=corner.name, process=corner.process, temp=number(corner.temp), vdd=number(corner.vdd),
        count=len(blocks), ramp=number(window.ramp), t_rise=number(window.t_rise), t_fall=number(window.t_fall),
        side_params=" ".join(f"{port}={value}" for port, value in first.items()),
        model=kit.model_file(corner.process),
        includes="\n".join(f'.include "{os.path.relpath(path, folder)}"' for path in paths.values()),
        options=options, sides="\n".join(side_lines(chain)),
        instances="\n".join(instance_line(chain, stage) for stage in chain.stages),
        wire="\n".join(wire_lines()), loads="\n".join(load_lines(chain)), vectors=vectors(chain),
        cases="\n".join(blocks))


# Measurement

def measure_case(chain, corner, name, time_points, waves, held, window, thresholds, expected):
    """Path and stage delays of one case for both input edges, in ps.

    waves maps each chain net to its waveform, held maps each net after the path input to its
    operating-point voltage with the input held high, and expected gives each such net's levels as
    levels() does. A net that does not cross 50 percent of the supply once, in the right direction,
    on each edge raises CornerwatchError naming the case.
    """
    outputs = {net: (waves[net], before, after) for net, (before, after) in expected.items()}
    try:
        measured = measure_point(time_points, waves[chain.nets[0]], outputs, window.vdd, window.t_fall * 1e-12,
                                 window.stop * 1e-12, thresholds, held)
    except MeasureFailure as failure:
        raise CornerwatchError(f"{chain.title} at {corner.name}, case {name}: {failure}") from None
    result = {}
    for edge in EDGES:
        # Pick each net's own edge, which follows the input edge or opposes it
        arrival, slews = {chain.nets[0]: 0.0}, {}
        for net, (_, after) in expected.items():
            rising = (after == 1) == (edge == "rise")
            arrival[net] = measured[net]["rise_delay" if rising else "fall_delay"]
            slews[net] = measured[net]["rise_slew" if rising else "fall_slew"]
        result[edge] = {
            "path": arrival[chain.nets[-1]] - arrival[chain.nets[0]],
            "stages": {piece: arrival[end] - arrival[start] for piece, start, end in spans(chain)},
            "slews": slews,
        }
    return result


def read_levels(chain, text):
    """Net voltages with the path input held high, by case index, from the cw-level lines."""
    nets = chain.nets[1:]
    found = {}
    for match in re.finditer(r"^cw-level (\d+) (.*)$", text, re.M):
        try:
            values = [float(value) for value in match.group(2).split()]
        except ValueError:
            continue
        if len(values) == len(nets):
            found[int(match.group(1))] = dict(zip(nets, values))
    return found


def read_raw(chain, path):
    raw = RawRead(str(path), verbose=False)
    time_points = raw.get_trace("time").get_wave()
    return time_points, {net: raw.get_trace(f"v({net})").get_wave() for net in chain.nets}


# Session

def run_deck(corner, folder, deck):
    """Run one corner's deck in ngspice and return its log."""
    run = run_ngspice(folder, "chain.sp", deck, "case*.raw")
    return run.stdout + run.stderr


def ngspice_errors(log):
    return [line.strip() for line in log.splitlines()
            if re.match(r"\s*error", line, re.I) or re.search(r"too small|aborted", line, re.I)]


def cache_key(chain, corner, paths, window):
    """deck_key over the deck and the first netlist, with the other netlists, this module and the chain
    module added.

    The deck is written here as if run from the project root, because its include paths are
    relative to the run folder and the key must not depend on that folder.
    """
    deck = deck_text(chain, corner, paths, ROOT, window)
    files = list(paths.values())
    digest = hashlib.sha256(deck_key(deck, files[0], kit.model_file(corner.process), spiceinit_text(),
                                     kit.OSDI).encode())
    for path in [*files[1:], Path(__file__), CHAIN_MODULE]:
        digest.update(f"\0{file_digest(path)}".encode())
    return digest.hexdigest()


def flatten(result):
    """A case result as the cache holds it: one table of numbers an edge, and the warmer temperature that
    started each part of a case whose operating point failed."""
    flat = {}
    for edge in EDGES:
        flat[edge] = {"path": result[edge]["path"],
                      **{f"stage {piece}": value for piece, value in result[edge]["stages"].items()},
                      **{f"slew {net}": value for net, value in result[edge]["slews"].items()}}
    if "seeded" in result:
        flat["seeded"] = dict(result["seeded"])
    return flat


def unflatten(chain, flat, path):
    """A case result from its cached form, which holds its keys in sorted order."""
    pieces, nets = [piece for piece, _, _ in spans(chain)], chain.nets[1:]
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
    if "seeded" in flat:
        seeded = flat["seeded"]
        if not isinstance(seeded, dict) or not set(seeded) <= set(PARTS) or \
                not all(isinstance(temp, (int, float)) for temp in seeded.values()):
            raise CornerwatchError(f"{path}: garbled chain cache entry (warm starts {seeded!r})")
        result["seeded"] = dict(seeded)
    return result


def simulate_chain(chain, corner, folder, thresholds, cache=None):
    """Run every case of a chain at one corner in one ngspice session.

    Returns {"corner", "seconds", "cached", "cases", "slowest"}: cases is a list, one entry a case, of
    {"sense", "combination", "name", "sides", "rise", "fall"}, where sense is the sense's name and
    each edge (of the path input) holds "path" (ps), "stages" {first cell, wire, other cells: ps}
    and "slews" {net: ps}; slowest is summarise(chain, cases). Any failed case raises
    CornerwatchError naming the corner and the case.
    """
    folder = Path(folder)
    started = time.time()
    window = chain_window(chain, corner)
    paths = netlists(chain)
    deck = deck_text(chain, corner, paths, folder, window)
    all_cases = cases(chain)

    # Take every case from the cache, or run the corner
    store = Cache(cache) if cache is not None else None
    key = cache_key(chain, corner, paths, window) if store is not None else None
    hit = store.get(key) if store is not None else None
    if hit is not None and len(hit) == len(all_cases):
        measured = [unflatten(chain, entry, store.path(key)) for entry in hit]
    else:
        measured = simulate_cases(chain, corner, folder, deck, paths, window, thresholds, all_cases)
        if store is not None:
            store.put(key, [flatten(result) for result in measured])

    # Name each case beside its numbers
    entries = []
    for (sense, combination), result in zip(all_cases, measured):
        entries.append({"sense": sense.name, "combination": combination_name(chain, combination),
                        "name": case_name(chain, sense, combination),
                        "sides": side_values(chain, sense, combination), **result})
    return {"corner": corner.name, "seconds": time.time() - started, "cached": hit is not None,
            "cases": entries, "slowest": summarise(chain, entries)}


def failed_parts(log, held_levels, folder, count):
    """{case index: parts} whose operating point ngspice reports failed: held where the case has no
    held levels, transient where it has no raw file."""
    blocks = dict(re.findall(r"^cw-case (\d+)$(.*?)(?=^cw-case \d+$|\Z)", log, re.M | re.S))
    failed = {}
    for index in range(count):
        before, _, after = blocks.get(str(index), "").partition(f"cw-level {index}")
        parts = set()
        if index not in held_levels and OP_FAILED.search(before):
            parts.add("held")
        if not (folder / raw_name(index)).is_file() and OP_FAILED.search(after):
            parts.add("transient")
        if parts:
            failed[index] = parts
    return failed


def read_operating_points(log):
    """Node voltages of each warm operating point by (case index, part), from its cw-op block, without
    branch currents and the devices' own internal nodes (named with a '#')."""
    points = {}
    for match in re.finditer(r"^cw-op (\d+) (\w+)$(.*?)^cw-op-end \1 \2$", log, re.M | re.S):
        nodes = {}
        for line in match.group(3).splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=" and "#" not in parts[0]:
                try:
                    nodes[parts[0]] = float(parts[2])
                except ValueError:
                    continue
        if nodes:
            points[int(match.group(1)), match.group(2)] = nodes
    return points


def start_warm(chain, corner, folder, paths, window, failed):
    """Run each failed part of a case again from the node voltages of the same part at a warmer
    temperature, trying those of SEED_TEMPERATURES in turn, as characterisation starts a point.

    Returns ({index: held levels}, {index: raw file}, {(index, part): temperature}) of the parts
    that converged so started.
    """
    driven = {"vdd", "vss", chain.nets[0], *(side_port(stage, pin).lower() for stage in chain.stages
                                               for pin in (*dict(stage.held), *stage.free))}
    held, raws, seeds = {}, {}, {}
    waiting = [(index, part) for index, parts in sorted(failed.items()) for part in PARTS if part in parts]
    for temp in SEED_TEMPERATURES:
        if temp <= corner.temp or not waiting:
            continue

        # Find each part's operating point at the warmer temperature
        warm = replace(corner, temp=temp)
        run_folder = folder / f"warm_{number(temp)}"
        blocks = [case_block(chain, WARM, index, window, hold=int(part == "held"), part=part)
                  for index, part in waiting]
        found = read_operating_points(run_deck(warm, run_folder, deck_text(chain, warm, paths, run_folder, window,
                                                                           blocks)))

        # Start each part from its own warm operating point, alone, because a nodeset holds for the deck
        for index, part in list(waiting):
            if (index, part) not in found:
                continue
            nodes = {node: volts for node, volts in found[index, part].items() if node not in driven}
            run_folder = folder / f"seeded_{index}_{part}"
            block = case_block(chain, HELD if part == "held" else TRANSIENT, index, window)
            log = run_deck(corner, run_folder, deck_text(chain, corner, paths, run_folder, window, [block],
                                                         seed_nodes(nodes)))
            if part == "held" and index in read_levels(chain, log):
                held[index] = read_levels(chain, log)[index]
            elif part == "transient" and (run_folder / raw_name(index)).is_file():
                raws[index] = run_folder / raw_name(index)
            else:
                continue
            seeds[index, part] = temp
            waiting.remove((index, part))
    return held, raws, seeds


def simulate_cases(chain, corner, folder, deck, paths, window, thresholds, all_cases):
    log = run_deck(corner, folder, deck)
    errors = ngspice_errors(log)
    held_levels = read_levels(chain, log)
    raws = {index: folder / raw_name(index) for index in range(len(all_cases))}

    # Start a case whose operating point failed from a warmer one's
    failed = failed_parts(log, held_levels, folder, len(all_cases))
    seeds = {}
    if failed:
        found, started, seeds = start_warm(chain, corner, folder, paths, window, failed)
        held_levels.update(found)
        raws.update(started)
        for (index, part), temp in seeds.items():
            print(f"[paths] {chain.title} at {corner.name}, case {case_name(chain, *all_cases[index])}: {part} "
                  f"operating point started from {number(temp)} C", flush=True)

    expected = {sense.name: levels(chain, sense) for sense in chain.senses}
    results = []
    for index, (sense, combination) in enumerate(all_cases):
        name = case_name(chain, sense, combination)
        path = raws[index]

        # Check the held levels and the raw file, then measure
        if index not in held_levels:
            raise CornerwatchError(f"{chain.title} at {corner.name}, case {name}: no operating point with the input "
                                   f"held high" + (f" (ngspice: {errors[-1]})" if errors else ""))
        if not path.is_file():
            reason = errors[-1] if errors else "ngspice wrote no raw file"
            raise CornerwatchError(f"{chain.title} at {corner.name}, case {name}: {reason} "
                                   f"({folder / 'ngspice.log'})")
        try:
            time_points, waves = read_raw(chain, path)
        except Exception as error:
            raise CornerwatchError(f"{chain.title} at {corner.name}, case {name}: raw file {path} unreadable: "
                                   f"{error}") from None
        try:
            result = measure_case(chain, corner, name, time_points, waves, held_levels[index], window, thresholds,
                                  expected[sense.name])
        except CornerwatchError as error:
            raise CornerwatchError(f"{error}" + (f" (last ngspice error of the session: {errors[-1]})" if errors
                                                 else "")) from None
        started = {part: temp for (case, part), temp in seeds.items() if case == index}
        if started:
            result["seeded"] = started
        results.append(result)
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


def summarise(chain, entries):
    """{sense name: {edge: slowest_combination}} over the cases of one corner."""
    summary = {}
    for sense in chain.senses:
        for edge in EDGES:
            delays = {entry["combination"]: entry[edge]["path"] for entry in entries if entry["sense"] == sense.name}
            summary.setdefault(sense.name, {})[edge] = slowest_combination(delays)
    return summary
