# Dask cluster tests
import hashlib
import os
import re
import signal
import socket
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import replace
from pathlib import Path

import dask
import pytest
from distributed import Client, LocalCluster

from cornerwatch import cluster, kit
from cornerwatch.cache import MEASURE_SOURCE, deck_key, ngspice_version
from cornerwatch.config import ROOT
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import Thresholds
from cornerwatch.ngspice import RUNS, Session, deck_text, plan_window, spiceinit_text
from cornerwatch.spice import Simulator

BUFFER = "BUFx2_ASAP7_75t_R"
CHANGED_MODEL = Path("models") / "ngspice" / "7nm_TT.pm"

# Short sessions for the comparisons, long ones that are still running when a worker is stopped
POINTS = ((0.45, 20.0, 1.44), (0.7, 40.0, 2.88), (0.9, 80.0, 5.76))
TEMPERATURES = (-40.0, -15.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
LONG_WINDOWS = 40
LONG_TEMPERATURES = (-40.0, 25.0, 125.0)

# Put the scheduler's health and metrics server on a free port, since it takes 8787 even without a dashboard
QUIET = {"dashboard_address": ":0"}

# Polls of the scheduler, 0.1 s apart, before a wait fails
POLLS = 600


def buffer_window(vdd, slew, load):
    # Scale the estimates steeply with the supply, so that the slowest point settles in its first window
    scale = (0.7 / vdd) ** 3
    return plan_window(vdd, slew, load, 20.0 * scale + slew / 4, 15.0 * scale)


def buffer_sessions(points, temperatures):
    windows = tuple(buffer_window(*point) for point in points)
    return [Session(BUFFER, "tt", temp, "A", (), (("Y", 0, 1),), windows) for temp in temperatures]


def long_points():
    return [(0.45 + 0.45 * i / LONG_WINDOWS, 10.0 + 5.0 * i, 1.44 + 0.1 * i) for i in range(LONG_WINDOWS)]


SESSIONS = buffer_sessions(POINTS, TEMPERATURES)
LONG_SESSIONS = buffer_sessions(long_points(), LONG_TEMPERATURES)


def say(text):
    print(f"cluster: {text}", flush=True)


def wait_for(condition, what):
    for _ in range(POLLS):
        value = condition()
        if value:
            return value
        time.sleep(0.1)
    raise AssertionError(f"gave up waiting for {what} after {POLLS} polls")


def cache_entries(simulator):
    """Results in the simulator's cache by key."""
    return {path.stem: simulator.cache.get(path.stem) for path in simulator.cache.folder.glob("*/*.json")}


def entries_of(simulator, sessions, results):
    """Cache entries that sessions with these results leave: one a deck, and a session is one deck for each
    number of input ramp segments among its windows, as the simulator splits it."""
    entries = {}
    for session, outcome in zip(sessions, results):
        groups = {}
        for index, window in enumerate(session.windows):
            groups.setdefault(window.segments, []).append(index)
        for indices in groups.values():
            part = replace(session, windows=tuple(session.windows[index] for index in indices))
            entries[simulator.key(part, kit.prepare(session.cell))] = [outcome[index] for index in indices]
    return entries


def cluster_simulator(folder, scheduler):
    return Simulator(Thresholds(), workers=2, cache=folder / "cache", runs=folder / "runs",
                     scheduler=scheduler.scheduler_address)


@pytest.fixture(scope="module")
def scheduler(tmp_path_factory):
    say("starting a local cluster of 2 worker processes")
    with dask.config.set({"distributed.scheduler.allowed-failures": cluster.RETRIES}):
        local = LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                             dashboard_address=None, scheduler_kwargs=QUIET,
                             local_directory=tmp_path_factory.mktemp("workers"))
    try:
        yield local
    finally:
        cluster.disconnect()
        local.close()


@pytest.fixture(scope="module")
def watcher(scheduler):
    """A client of the test's own, to watch and stop workers."""
    client = Client(scheduler.scheduler_address, set_as_default=False)
    yield client
    client.close()


@pytest.fixture(scope="module")
def local_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("local")
    say(f"running {len(SESSIONS)} short and {len(LONG_SESSIONS)} long sessions on the local pool")
    simulator = Simulator(Thresholds(), workers=2, cache=folder / "cache", runs=folder / "runs")
    results = simulator.run_once(SESSIONS + LONG_SESSIONS)
    assert not [point for outcome in results for point in outcome if "failed" in point]
    return dict(zip(SESSIONS + LONG_SESSIONS, results))


def restore_workers(watcher):
    say("waiting for 2 workers")
    wait_for(lambda: len(watcher.scheduler_info()["workers"]) == 2, "2 workers")


def run_in_thread(simulator, sessions):
    box = {}

    def work():
        try:
            box["results"] = simulator.run_once(sessions)
        except BaseException as error:
            box["error"] = error

    thread = threading.Thread(target=work)
    thread.start()
    return thread, box


def stop_worker_running(watcher, key_prefix, stopped):
    """Kill the worker process that runs a task of the prefix, other than the ones already stopped."""
    def busy():
        for address, keys in watcher.processing().items():
            if address not in stopped and any(str(key).startswith(key_prefix) for key in keys):
                return address
        return None

    address = wait_for(busy, f"a worker running {key_prefix}")
    pid = watcher.run(os.getpid, workers=[address])[address]
    say(f"killing worker {address} (process {pid}) while it runs a session")
    os.kill(pid, signal.SIGKILL)
    stopped.add(address)
    return address


# Digests

def test_seven_digests(tmp_path):
    say("checking the seven digests of a session against its deck and files")
    session, netlist, folder = SESSIONS[0], kit.prepare(BUFFER), tmp_path / "runs" / "w0"
    deck = deck_text(session, netlist, folder)
    digests = cluster.session_digests(session, netlist, folder)
    assert set(digests) == set(cluster.INPUTS)
    assert digests["deck"] == hashlib.sha256(deck.encode()).hexdigest()
    assert digests["spiceinit"] == hashlib.sha256(spiceinit_text().encode()).hexdigest()
    assert digests["ngspice"] == hashlib.sha256(ngspice_version().encode()).hexdigest()
    for name, path in (("netlist", netlist), ("model", kit.model_file("tt")), ("osdi", kit.OSDI),
                       ("measure", MEASURE_SOURCE)):
        assert digests[name] == hashlib.sha256(Path(path).read_bytes()).hexdigest(), name
    simulator = Simulator(Thresholds(), cache=tmp_path / "cache", runs=tmp_path / "runs")
    assert simulator.key(session, netlist) == deck_key(deck, netlist, kit.model_file("tt"), spiceinit_text(), kit.OSDI)


def test_deck_folder_inside_the_project_is_relative(tmp_path):
    say("a run folder inside the project keys decks by its place in the project")
    assert cluster.key_folder(RUNS / "w0") == Path("build") / "runs" / "w0"
    assert cluster.key_folder(tmp_path / "w0") == tmp_path / "w0"


# Same numbers

def test_cluster_matches_local_pool(scheduler, watcher, local_results, tmp_path):
    restore_workers(watcher)
    simulator = cluster_simulator(tmp_path, scheduler)
    say(f"running {len(SESSIONS)} sessions of {BUFFER} on the cluster")
    results = simulator.run_once(SESSIONS)
    assert results == [local_results[session] for session in SESSIONS]
    assert simulator.simulated == len(SESSIONS) * len(POINTS)

    say("checking that every result is cached under its local key")
    entries = cache_entries(simulator)
    assert entries == entries_of(simulator, SESSIONS, results)

    say("running the batch again from the cache")
    again = cluster_simulator(tmp_path, scheduler)
    assert again.run_once(SESSIONS) == results
    assert (again.simulated, again.cached) == (0, len(SESSIONS) * len(POINTS))


# Changed kit

def changed_kit(folder):
    """A kit under folder/nokit that links to the real one, with every phig of 7nm_TT.pm raised by 50 mV,
    so that a number it gives would differ from the real kit's."""
    root = folder / "nokit"
    copy = root / "asap7"
    copy.mkdir(parents=True)
    for entry in kit.KIT.iterdir():
        if entry.name != CHANGED_MODEL.parts[0]:
            (copy / entry.name).symlink_to(entry)
    models = copy / CHANGED_MODEL.parts[0]
    models.mkdir()
    for entry in (kit.KIT / CHANGED_MODEL.parts[0]).iterdir():
        if entry.name != CHANGED_MODEL.parts[1]:
            (models / entry.name).symlink_to(entry)
    cards = models / CHANGED_MODEL.parts[1]
    cards.mkdir()
    for entry in (kit.KIT / CHANGED_MODEL.parent).iterdir():
        if entry.name != CHANGED_MODEL.name:
            (cards / entry.name).symlink_to(entry)
    text, count = re.subn(r"phig(\s*)=(\s*)([\d.]+)", lambda match: f"phig{match.group(1)}={match.group(2)}"
                          f"{float(match.group(3)) + 0.05:.4g}", (kit.KIT / CHANGED_MODEL).read_text())
    assert count > 0, "no phig in the model file"
    (cards / CHANGED_MODEL.name).write_text(text)
    return root


@contextmanager
def nokit_worker(scheduler, watcher, folder):
    """A worker whose PDK_ROOT is the changed kit, joined to the scheduler, by address."""
    root = changed_kit(folder)
    dask_command = Path(sys.executable).with_name("dask")
    environment = dict(os.environ, PDK_ROOT=str(root), PYTHONPATH=str(ROOT / "src"))
    say(f"starting worker nokit with PDK_ROOT={root}")
    worker = subprocess.Popen(
        [str(dask_command), "worker", scheduler.scheduler_address, "--nthreads", "1", "--nworkers", "1",
         "--name", "nokit", "--local-directory", str(folder / "nokit-worker"), "--no-dashboard"],
        env=environment, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        def joined():
            found = [address for address, info in watcher.scheduler_info()["workers"].items()
                     if info.get("name") == "nokit"]
            return found[0] if found else None

        address = wait_for(joined, "worker nokit to join")
        say(f"worker nokit joined at {address}")
        yield address
    finally:
        say("stopping worker nokit")
        worker.terminate()
        try:
            worker.wait(timeout=60)
        except subprocess.TimeoutExpired:
            worker.kill()
            worker.wait()


def test_changed_model_is_refused(scheduler, watcher, local_results, tmp_path, capsys):
    restore_workers(watcher)
    first, second = SESSIONS[:2], SESSIONS[2:]
    simulator = cluster_simulator(tmp_path, scheduler)
    say(f"running a first batch of {len(first)} sessions on the 2 workers")
    assert simulator.run_once(first) == [local_results[session] for session in first]

    with nokit_worker(scheduler, watcher, tmp_path) as address:
        say(f"running {len(second)} more sessions on 3 workers")
        results = simulator.run_once(second)
    printed = capsys.readouterr().out
    print(printed)

    refusals = [line for line in printed.splitlines() if f"worker {address} refused" in line]
    say(f"{len(refusals)} sessions refused by name and sent to the other workers")
    assert refusals, "worker nokit ran no session of the batch"
    assert all("model" in line for line in refusals)
    assert results == [local_results[session] for session in second]

    # A cached number of the changed kit would differ from the local run's
    say("checking that the cache holds only the local run's numbers")
    entries = cache_entries(simulator)
    assert entries == entries_of(simulator, SESSIONS, [local_results[session] for session in SESSIONS])


class Answer:
    def __init__(self, reply):
        self.reply = reply

    def result(self):
        return self.reply


class Workers:
    """A client whose workers answer a session in turn, by address."""

    def __init__(self, replies):
        self.replies = dict(replies)
        self.sent = []

    def scheduler_info(self):
        return {"workers": {address: {} for address in self.replies}}

    def submit(self, function, *arguments, workers=None, **options):
        address = [worker for worker in self.replies if worker in workers][0]
        self.sent.append(address)
        return Answer(self.replies[address])


def test_refused_session_goes_to_a_worker_not_refused(capsys):
    session = SESSIONS[0]
    good = {name: "0" * 64 for name in cluster.INPUTS}
    bad = dict(good, model="1" * 64)
    numbers = [{"Y": {"rise_delay": 10.0}} for _ in session.windows]
    replies = {"tcp://nokit:1": (bad, numbers, "tcp://nokit:1"), "tcp://good:2": (good, numbers, "tcp://good:2")}

    say("a refused session is sent on to the worker not yet refused, and its answer is used")
    client = Workers(replies)
    assert cluster.outcome(client, Answer(replies["tcp://nokit:1"]), session, "runs", None, good) == (numbers, True)
    assert client.sent == ["tcp://good:2"]
    assert "worker tcp://nokit:1 refused, inputs that differ from the client's: model" in capsys.readouterr().out

    say("with no other worker left, the session's points fail and may not be cached")
    client = Workers({"tcp://nokit:1": replies["tcp://nokit:1"]})
    results, verified = cluster.outcome(client, Answer(replies["tcp://nokit:1"]), session, "runs", None, good)
    assert not verified and client.sent == []
    assert all("worker tcp://nokit:1 refused, inputs that differ from the client's: model" in point["failed"] for point in results)


def test_refusing_worker_leaves_the_local_numbers(scheduler, watcher, local_results, tmp_path):
    restore_workers(watcher)
    simulator = cluster_simulator(tmp_path, scheduler)
    with nokit_worker(scheduler, watcher, tmp_path):
        say(f"running {len(SESSIONS)} sessions with their reruns on 3 workers")
        results = simulator.run(SESSIONS)
    assert results == [local_results[session] for session in SESSIONS]


# Lost workers

def test_session_lost_on_every_try_is_failed_and_not_cached(scheduler, watcher, tmp_path):
    restore_workers(watcher)
    # Keep the straight ramps, so that the session is one deck and so one task
    session = replace(LONG_SESSIONS[0], windows=tuple(window for window in LONG_SESSIONS[0].windows
                                                      if window.segments == 1))
    simulator = cluster_simulator(tmp_path, scheduler)
    say(f"running one session of {len(session.windows)} points and stopping its worker on each try")
    thread, box = run_in_thread(simulator, [session])
    stopped = set()
    for _ in range(cluster.RETRIES + 1):
        stop_worker_running(watcher, "run_on_worker", stopped)
    thread.join()
    assert "error" not in box, box.get("error")
    (outcome,) = box["results"]
    assert all("lost its worker on 3 tries" in point.get("failed", "") for point in outcome), outcome
    assert cache_entries(simulator) == {}


def test_stopped_worker_leaves_no_failure_in_cache(scheduler, watcher, local_results, tmp_path):
    restore_workers(watcher)
    simulator = cluster_simulator(tmp_path, scheduler)
    say(f"running {len(LONG_SESSIONS)} sessions of {LONG_WINDOWS} points and stopping one worker")
    thread, box = run_in_thread(simulator, LONG_SESSIONS)
    stop_worker_running(watcher, "run_on_worker", set())
    thread.join()
    assert "error" not in box, box.get("error")

    say("checking that the cache holds only the local run's numbers")
    entries = cache_entries(simulator)
    for key, results in entries.items():
        assert not [point for point in results if "failed" in point]
    local = entries_of(simulator, LONG_SESSIONS, [local_results[session] for session in LONG_SESSIONS])
    assert all(entries[key] == local[key] for key in entries)

    say("checking that every point is the local run's value or failed")
    measured = failed = 0
    for session, outcome in zip(LONG_SESSIONS, box["results"]):
        for point, reference in zip(outcome, local_results[session]):
            if "failed" in point:
                failed += 1
            else:
                assert point == reference
                measured += 1
    say(f"{measured} points as the local run, {failed} failed")


# Scheduler

def test_no_scheduler_after_three_attempts(monkeypatch):
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        port = probe.getsockname()[1]
    address = f"tcp://127.0.0.1:{port}"
    attempts = []

    def counted(*args, **options):
        attempts.append(args)
        return Client(*args, **options)

    monkeypatch.setattr(cluster, "Client", counted)
    say(f"connecting to {address}, where nothing listens")
    with pytest.raises(CornerwatchError, match=f"{address} after 3 connection attempts"):
        cluster.connect(address)
    assert len(attempts) == 3


def test_scheduler_with_other_retries_is_refused():
    say("connecting to a scheduler that reruns a lost worker's task 3 times")
    with LocalCluster(n_workers=0, processes=True, host="127.0.0.1", dashboard_address=None,
                      scheduler_kwargs=QUIET) as other:
        with pytest.raises(CornerwatchError, match="reruns a lost worker's task 3 times, not 2"):
            cluster.connect(other.scheduler_address)
        assert other.scheduler_address not in cluster.clients
