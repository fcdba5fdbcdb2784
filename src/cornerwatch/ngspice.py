# ngspice decks and runs
import os
import re
import subprocess
import threading
from dataclasses import dataclass, replace
from string import Template

from spicelib import RawRead

from . import kit
from .config import ROOT, cell_spec
from .errors import CornerwatchError
from .measure import MeasureFailure, input_charge, measure_point, transient_never_started

DECKS = ROOT / "decks"
RUNS = kit.BUILD / "runs"
CACHE = kit.BUILD / "cache"

# A session that runs this long is hung, not slow; the build stops rather than guess
HANG_SECONDS = 3600

# Start of the rising input edge, and the largest maximum step after a fast and a slow input ramp, in ps
EDGE_START = 5.0
MAX_STEP = 2.0
SLOW_RAMP_STEP = 4.0

# A point whose operating point fails is started from a warmer one's, not rerun with a longer window,
# because a longer window cannot change it
OP_FAILURE = "operating point failed or lies outside the rails"

# Temperatures whose operating point seeds a colder point's failed one, tried in turn
SEED_TEMPERATURES = (25.0, 75.0, 125.0)

# Start aids, tried in this order where the plain start fails (architecture, "Stimulus and measurement";
# doc/results/start_aids.md): the warm .nodeset start first, because it changes neither the circuit nor the
# solver and it is the start of every committed baseline and of the CI sample, so a run that it converges
# keeps its value; then by the recorded failed runs that each converged alone, KLU with a shunt of 1e12 ohm
# on every node, the shunt alone, KLU alone, and last the DC continuation from the held-high operating
# point, which converged only runs that every other aid converged too. A cell takes only the aids whose
# measured effect on it is within the limit (config/start_aids.toml, written by `cornerwatch start-aids`).
AIDS = ("warm", "klu+shunt", "shunt", "klu", "dc")
AID_OPTIONS = {"klu": "klu", "shunt": "rshunt=1e12", "klu+shunt": "klu rshunt=1e12"}

# A start fails when a supply or input source carries more than this, in A
SOURCE_LIMIT = 1e-3

# Points of the DC continuation's sweep of the input from the supply down to 0 V
SWEEP_STEPS = 50

# A ramp shorter than this many maximum steps is written as this many segments
RAMP_SEGMENTS = 16

# Nodeset of an output by its (before, after) levels, at hold=0 and at hold=1
NODESETS = {(0, 0): "0", (1, 1): "{vdd}", (0, 1): "{hold*vdd}", (1, 0): "{(1-hold)*vdd}"}


@dataclass(frozen=True)
class Window:
    vdd: float
    slew: float
    load: float
    t_rise: float
    t_fall: float
    stop: float
    step: float

    @property
    def ramp(self):
        return self.slew / 0.8

    @property
    def segments(self):
        """Segments of each input edge: a ramp that the step would cross in fewer than RAMP_SEGMENTS
        time points gets a corner at each segment end, where ngspice must place a time point."""
        return RAMP_SEGMENTS if self.ramp < RAMP_SEGMENTS * self.step else 1

    def stretched(self, factor=2.0):
        """The same point with each edge's settling time, and so the stop time, scaled."""
        t_fall = self.t_rise + factor * (self.t_fall - self.t_rise)
        return replace(self, t_fall=t_fall, stop=t_fall + factor * (self.stop - self.t_fall))

    def retried(self):
        """The rerun of a failed point: twice the window at half the maximum step.

        The step is halved too because ngspice can stop with "timestep too small" at a
        fast input ramp for one particular step size (AOI22xp5 L at 0.885 V, -40 C,
        5.66 ps, 20.3 fF failed at 2 ps and ran at 1.77, 1.0, 0.71 and 0.5 ps).
        """
        return replace(self.stretched(), step=self.step / 2)


def plan_window(vdd, slew, load, delay_estimate, slew_estimate, stretch=1.0, step=None):
    """Window of one point: the rising edge gets its ramp, 4 delays and 3 output slews,
    and the falling edge its ramp, 2 delays and 2 output slews.

    The output must settle to 0.1 % before the input falls, but only to 10 % by the
    end of the run. The maximum step is a fortieth of the expected output slew, at most
    2 ps, or a fortieth of the input ramp where that is longer, at most 4 ps. A fast input
    into a slow output needs the 2 ps: at 4 ps AOI22xp5 L read a delay 0.4 ps short. The
    input ramp needs no fine step of its own, because its crossings lie on a straight
    line and ngspice breaks at its corners; a ramp that the step would cross in fewer than
    RAMP_SEGMENTS time points is written in that many segments (Window.segments).
    """
    ramp = slew / 0.8
    delay_estimate = max(abs(delay_estimate), 1.0)
    slew_estimate = max(slew_estimate, 1.0)
    first = (ramp + 4 * delay_estimate + 3 * slew_estimate) * stretch
    second = (ramp + 2 * delay_estimate + 2 * slew_estimate) * stretch
    if step is None:
        step = min(slew_estimate / 40, max(MAX_STEP, min(SLOW_RAMP_STEP, ramp / 40)))
    return Window(vdd=vdd, slew=slew, load=load, t_rise=EDGE_START,
                  t_fall=EDGE_START + first, stop=EDGE_START + first + second, step=step)


@dataclass(frozen=True)
class Session:
    cell: str
    process: str
    temp: float
    pin: str
    state: tuple          # side inputs as ((pin, 0 or 1), ...)
    outputs: tuple        # ((output, level before, level after the rising input), ...)
    windows: tuple
    save_current: bool = False
    options: str = ""     # more .option settings, such as a tighter reltol
    keep_op: bool = False  # return every node voltage of the operating point with the input low
    initial: tuple = ()   # ((node, volts), ...) that the transient's operating point holds, one window only
    seed: tuple = ()      # ((node, volts), ...) that start the operating points' search, one window only
    aid: str = ""         # the start aid of AIDS that this session runs with, or "" for the plain start
    sweep: bool = False   # run only the DC continuation from the held-high operating point, and return its end

    @property
    def state_name(self):
        return "".join(f"{pin}{value}" for pin, value in self.state) or "none"


def number(value):
    return f"{value:.10g}"


def outside_test(levels, vdd):
    """ngspice test that is true when any output lies more than 10 % of the supply off its rail.

    The deck sets the result to 1 before each op, so an op that fails, and leaves no
    vector to test, also counts as outside and the transient is not run.
    """
    tests = []
    for name, level in levels:
        low, high = (-0.1, 0.1) if not level else (0.9, 1.1)
        tests.append(f"(v({name}) lt {number(low * vdd)}) or (v({name}) gt {number(high * vdd)})")
    return " or ".join(tests)


def current_test(sources):
    """ngspice test that is true when any of the named voltage sources carries more than SOURCE_LIMIT."""
    return " or ".join(f"(abs(i({name})) gt {number(SOURCE_LIMIT)})" for name in sources)


def deck_text(session, netlist, folder):
    template = Template((DECKS / "transient.sp").read_text())
    point_template = Template((DECKS / ("sweep.sp" if session.sweep else "point.sp")).read_text())
    if session.aid and session.aid not in AIDS:
        raise CornerwatchError(f"{session.cell} {session.pin}: unknown start aid {session.aid!r}")
    ports = kit.cell_ports(session.cell)
    side = dict(session.state)

    # Drive the related pin with two ramps, or hold it high (hold=1) for the settled levels
    inputs = [f"VIN {session.pin} 0 PWL({input_corners(session.windows)})"]
    missing = [pin for pin in [session.pin, *side] if pin not in ports]
    if missing:
        raise CornerwatchError(f"{session.cell} has no port {', '.join(missing)}")

    # Hold side pins at a rail
    for pin, value in session.state:
        inputs.append(f"V{pin} {pin} 0 {{vdd}}" if value else f"V{pin} {pin} 0 0")

    # Load every output and start it at its logic level, or at the held level
    loads = [f"CL{name} {name} 0 {{load}}" for name, _, _ in session.outputs]
    nodesets = [f".nodeset v({name})={NODESETS[before, after]}" for name, before, after in session.outputs]

    # Start from a warmer point's node voltages where this point's own search fails
    if session.seed:
        if len(session.windows) != 1:
            raise CornerwatchError(f"{session.cell} {session.pin}: node voltages to start from belong to one point, "
                                   f"not {len(session.windows)}")
        nodesets = [f".nodeset v({node})={number(volts)}" for node, volts in session.seed]

    # Hold every node at a converged operating point of another run, where this run's own op fails
    initial = ""
    if session.initial:
        if len(session.windows) != 1:
            raise CornerwatchError(f"{session.cell} {session.pin}: node voltages to hold belong to one point, "
                                   f"not {len(session.windows)}")
        initial = "\n.ic " + " ".join(f"v({node})={number(volts)}" for node, volts in session.initial)

    # A start is bad when an output lies off its rail or a supply or input source carries more than the limit
    sources = ["VDD", "VIN", *(f"V{pin}" for pin, _ in session.state)]
    vectors = [f"v({session.pin})"] + [f"v({name})" for name, _, _ in session.outputs]
    if session.save_current:
        vectors.append("i(VIN)")
    points = []
    for index, window in enumerate(session.windows):
        points.append(point_template.substitute(
            index=index, vdd=number(window.vdd), slew=number(window.slew), load=number(window.load),
            t_rise=number(window.t_rise), t_fall=number(window.t_fall), stop=number(window.stop),
            step=number(window.step), raw=f"p{index}.raw", vectors=" ".join(vectors),
            low_op=f"echo cw-op-held {index}" if session.initial else "op",
            keep_op=f"    set numdgt=10\n    echo cw-op {index}\n    print all\n    echo cw-op-end {index}\n"
            if session.keep_op and not session.initial else "",
            outside="0" if session.initial else
            outside_test([(name, before) for name, before, _ in session.outputs], window.vdd)
            + " or " + current_test(sources),
            held_outside=outside_test([(name, after) for name, _, after in session.outputs], window.vdd)
            + " or " + current_test(sources),
            sweep_step=number(-window.vdd / SWEEP_STEPS),
            levels=" ".join(f"$&v({name})" for name, _, _ in session.outputs)).rstrip())

    return template.substitute(
        cell=session.cell, pin=session.pin, state=session.state_name, process=session.process,
        temp=number(session.temp), model=kit.model_file(session.process),
        options=" ".join(["itl1=1000", *session.options.split(), *AID_OPTIONS.get(session.aid, "").split()]),
        netlist=os.path.relpath(netlist, folder), ports=" ".join(ports),
        inputs="\n".join(inputs), loads="\n".join(loads), nodesets="\n".join(nodesets), initial=initial,
        points="\n".join(points))


def reference_decks(cell, netlist, process):
    """Decks of the cell at fixed points, so that a digest of them changes with the deck writer's step rule,
    stimulus or start while the templates stay the same: a straight ramp, a segmented one and a seeded start."""
    outputs = list(cell_spec(cell).functions)
    inputs = [port for port in kit.cell_ports(cell) if port not in ("VDD", "VSS") and port not in outputs]
    levels = tuple((name, 0, 1) for name in outputs)
    straight = plan_window(0.7, 20.0, 1.0, 20.0, 20.0)
    segmented = plan_window(0.4, 5.0, 1.0, 100.0, 100.0)
    sessions = [Session(cell, process, 25.0, inputs[0], tuple((pin, 0) for pin in inputs[1:]), levels, (window,))
                for window in (straight, segmented)]
    sessions.append(replace(sessions[0], seed=tuple((name, 0.0) for name in outputs)))
    folder = RUNS / "w0"
    return [deck_text(session, netlist, folder) for session in sessions]


def input_corners(windows):
    """PWL corners of the related pin: a rising and a falling edge of one or RAMP_SEGMENTS segments."""
    counts = {window.segments for window in windows} or {1}
    if len(counts) != 1:
        raise CornerwatchError(f"windows of one session have ramps of {sorted(counts)} segments; split the session")
    count = counts.pop()
    if count == 1:
        return "0 {hold*vdd} {t_rise} {hold*vdd} {t_rise+slew/0.8} {vdd} {t_fall} {vdd} {t_fall+slew/0.8} {hold*vdd}"
    corners = ["0 {hold*vdd}"]
    for start, low, high in (("t_rise", "hold*vdd", "vdd"), ("t_fall", "vdd", "hold*vdd")):
        for k in range(count + 1):
            corners.append(f"{{{start}+{k}*slew/{0.8 * count:g}}} {{{low}+({high}-{low})*{k}/{count}}}")
    return " ".join(corners)


def seed_nodes(nodes):
    """Node voltages of a converged operating point that can start another one's search.

    Nodes inside the kit's PM_ subcircuits (named with a '%') are left out: with them the
    seeded search of AOI22xp5 R at 0.51 V and -40 C failed, and without them it converged.
    """
    return tuple(sorted((node, volts) for node, volts in nodes.items() if "%" not in node))


def spiceinit_text():
    return Template((DECKS / "spiceinit").read_text()).substitute(osdi=kit.OSDI)


def read_levels(text, session):
    """Output voltages with the input held high, by point index, from the cw-level lines."""
    names = [name for name, _, _ in session.outputs]
    levels = {}
    for match in re.finditer(r"^cw-level (\d+) (.*)$", text, re.M):
        values = match.group(2).split()
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            continue
        if len(numbers) == len(names):
            levels[int(match.group(1))] = dict(zip(names, numbers))
    return levels


def read_operating_points(text, session):
    """Node voltages of each point's operating point with the input low, from its cw-op block.

    Supplies, driven inputs, branch currents and the devices' own internal nodes (named with a
    '#') are left out, because a .ic line can hold none of them.
    """
    driven = {"vdd", "vss", session.pin.lower(), *(pin.lower() for pin, _ in session.state)}
    points = {}
    for match in re.finditer(r"^cw-op (\d+)$(.*?)^cw-op-end \1$", text, re.M | re.S):
        nodes = {}
        for line in match.group(2).splitlines():
            parts = line.split()
            if len(parts) != 3 or parts[1] != "=" or "#" in parts[0] or parts[0] in driven:
                continue
            try:
                nodes[parts[0]] = float(parts[2])
            except ValueError:
                nodes = None
                break
        if nodes:
            points[int(match.group(1))] = nodes
    return points


def read_point(folder, index, session, window, thresholds, held):
    path = folder / f"p{index}.raw"
    try:
        raw = RawRead(str(path), verbose=False)
        time = raw.get_trace("time").get_wave()
        vin = raw.get_trace(f"v({session.pin.lower()})").get_wave()
        waves = {name: raw.get_trace(f"v({name.lower()})").get_wave() for name, _, _ in session.outputs}
        current = raw.get_trace("i(vin)").get_wave() if session.save_current else None
    except Exception as error:
        return {"failed": f"raw file unreadable: {error}"}
    finally:
        path.unlink(missing_ok=True)

    vdd = window.vdd
    outputs = {name: (waves[name], before, after) for name, before, after in session.outputs}
    try:
        result = measure_point(time, vin, outputs, vdd, window.t_fall * 1e-12, window.stop * 1e-12, thresholds, held)
    except MeasureFailure as failure:
        return {"failed": str(failure)}
    if current is not None:
        rise = input_charge(time, current, 0.0, window.t_fall * 1e-12)
        fall = input_charge(time, current, window.t_fall * 1e-12, window.stop * 1e-12)
        result["charge"] = {"rise": abs(rise), "fall": abs(fall)}
    return result


@dataclass(frozen=True)
class NgspiceRun:
    returncode: int
    stdout: str
    stderr: str
    cpu_seconds: float     # user and system CPU time of the ngspice process, from its own resource usage


def run_ngspice(folder, name, deck, raw_pattern):
    """Write a deck and its .spiceinit into a run folder, run ngspice on one thread, keep its log.

    The process is reaped with os.wait4, which gives its own CPU time, because the children's total of
    getrusage mixes the runs of every worker thread.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(raw_pattern):
        stale.unlink()
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit_text())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    hung = threading.Event()
    with open(folder / "ngspice.stdout", "w+", errors="replace") as out, \
            open(folder / "ngspice.stderr", "w+", errors="replace") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=err,
                                       stdin=subprocess.DEVNULL, env=environment)
        except FileNotFoundError:
            raise CornerwatchError("ngspice not found on PATH") from None
        timer = threading.Timer(HANG_SECONDS, lambda: (hung.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        if hung.is_set():
            raise CornerwatchError(f"{folder / name}: ngspice hung past {HANG_SECONDS} s")
        out.seek(0)
        err.seek(0)
        run = NgspiceRun(process.returncode, out.read(), err.read(), usage.ru_utime + usage.ru_stime)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    return run


def sweep_end(folder, index, session, window):
    """The node voltages at the end of a DC continuation's sweep of the input down to 0 V, or the reason
    that the continuation gives no start: the sweep stopped short, an output lies more than 10 % of the
    supply off the rail of the input-low state, or a supply or input source carries more than SOURCE_LIMIT.

    Supplies, driven inputs and the devices' own internal nodes (named with a '#') are left out, because
    a .ic line can hold none of them.
    """
    path = folder / f"p{index}.raw"
    try:
        raw = RawRead(str(path), verbose=False)
        waves = {name.lower(): raw.get_trace(name).get_wave() for name in raw.get_trace_names()}
    except Exception as error:
        return {"failed": f"raw file of the DC continuation unreadable: {error}"}
    finally:
        path.unlink(missing_ok=True)
    sweep = waves.get("v(v-sweep)")
    if sweep is None or not len(sweep) or abs(sweep[-1]) > 1e-9:
        reached = "no point" if sweep is None or not len(sweep) else f"{sweep[-1]:.4g} V"
        return {"failed": f"{OP_FAILURE}: the DC continuation stopped at {reached}"}
    end = {name: float(wave[-1]) for name, wave in waves.items()}
    vdd = window.vdd
    for name, before, _ in session.outputs:
        level = end.get(f"v({name.lower()})")
        rail = vdd if before else 0.0
        if level is None or abs(level - rail) > 0.1 * vdd:
            return {"failed": f"{OP_FAILURE}: the DC continuation ends with {name} at {level} V"}
    for source in ["vdd", "vin", *(f"v{pin.lower()}" for pin, _ in session.state)]:
        current = end.get(f"i({source})")
        if current is None or abs(current) > SOURCE_LIMIT:
            return {"failed": f"{OP_FAILURE}: the DC continuation ends with {current} A in {source}"}
    driven = {"vdd", "vss", session.pin.lower(), *(pin.lower() for pin, _ in session.state)}
    nodes = {name[2:-1]: volts for name, volts in end.items()
             if name.startswith("v(") and name != "v(v-sweep)" and "#" not in name and name[2:-1] not in driven}
    return {"op": nodes}


def run_session(session, netlist, folder, thresholds, timing=None):
    """Results of each point of the session; timing, where given, gets the ngspice run's CPU seconds."""
    run = run_ngspice(folder, "deck.sp", deck_text(session, netlist, folder), "p*.raw")
    if timing is not None:
        timing["ngspice"] = run.cpu_seconds
    if session.sweep:
        bad = {int(match) for match in re.findall(r"^cw-bad-op (\d+)", run.stdout, re.M)}
        return [{"failed": OP_FAILURE} if index in bad else sweep_end(folder, index, session, window)
                for index, window in enumerate(session.windows)]

    bad = {int(match) for match in re.findall(r"^cw-bad-op (\d+)", run.stdout, re.M)}
    levels = read_levels(run.stdout, session)
    operating_points = read_operating_points(run.stdout, session) if session.keep_op else {}
    errors = [line.strip() for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*error", line, re.I) or re.search(r"too small|aborted", line, re.I)]
    results = []
    for index, window in enumerate(session.windows):
        if index in bad:
            results.append({"failed": OP_FAILURE})
        elif not (folder / f"p{index}.raw").is_file():
            if transient_never_started(errors):
                results.append({"failed": OP_FAILURE})
                continue
            reason = errors[-1] if errors else f"ngspice wrote no result (exit {run.returncode})"
            results.append({"failed": f"ngspice: {reason}"})
        else:
            result = read_point(folder, index, session, window, thresholds, levels.get(index, {}))
            if "failed" in result and errors:
                result["failed"] += f" (ngspice: {errors[-1]})"
            elif "failed" not in result and session.keep_op and session.initial:
                # A held run's operating point is the one it holds; the last op printed would be the held-high one
                result["op"] = dict(session.initial)
            elif "failed" not in result and session.keep_op:
                if index not in operating_points:
                    result = {"failed": "operating point's node voltages missing or unreadable in the log"}
                else:
                    result["op"] = operating_points[index]
            results.append(result)
    return results
