# ngspice sessions
import os
import queue
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import cost as cost_module
from . import kit
from .cache import Cache, deck_key
from . import ngspice
from . import start_aids
from .ngspice import CACHE, OP_FAILURE, RUNS, deck_text, run_session, seed_nodes, spiceinit_text

# A point that the cluster could not run is not rerun with a longer window, because its window was
# never the cause
CLUSTER_FAILURE = "cluster:"


class Simulator:
    """Runs sessions through the cache and a pool of workers, one run folder each."""

    def __init__(self, thresholds, workers=None, cache=CACHE, runs=RUNS, use_cache=True, report=None, scheduler=None,
                 aids=None, cost=None):
        self.thresholds = thresholds
        self.scheduler = scheduler    # address of a Dask scheduler that runs the sessions instead of the pool
        self.report = report          # called with (done, total, seconds) at each tenth of a large batch
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.cache = Cache(cache)
        self.runs = Path(runs)
        self.use_cache = use_cache
        self.simulated = 0
        self.cached = 0
        self.failures = []
        # (session, window, aid or None, whether a start converged, last reason) of each point that the plain
        # start failed
        self.started = []
        self.aids = aids if aids is not None else start_aids.cell_aids
        self.cost = cost              # a cost.CostSplit that takes each run's CPU time, or None

    def key(self, session, netlist):
        folder = self.runs / "w0"
        return deck_key(deck_text(session, netlist, folder), netlist, kit.model_file(session.process),
                        spiceinit_text(), kit.OSDI)

    def run(self, sessions):
        """Results per session, in order.

        A point whose plain start fails goes through its cell's start ladder, and a point that fails
        otherwise is rerun once with twice the window, with the start that it ran with.
        """
        results = self.run_once(sessions)
        aided = self.ladder(sessions, results)
        retries = []
        for position, (session, outcome) in enumerate(zip(sessions, results)):
            for index, result in enumerate(outcome):
                if result.get("failed") == OP_FAILURE or result.get("failed", "").startswith(CLUSTER_FAILURE):
                    self.failures.append((session, session.windows[index], result["failed"]))
            failed = [index for index, result in enumerate(outcome) if "failed" in result
                      and result["failed"] != OP_FAILURE and not result["failed"].startswith(CLUSTER_FAILURE)]
            # Rerun the plain failures of each deck of the session together
            groups = {}
            for index in failed:
                if (position, index) not in aided:
                    groups.setdefault(session.windows[index].segments, []).append(index)
            for plain in groups.values():
                windows = tuple(session.windows[index].retried() for index in plain)
                retries.append((position, plain, replace(session, windows=windows)))
            for index in failed:
                if (position, index) in aided:
                    started = aided[position, index]
                    retries.append((position, [index], replace(started, windows=(started.windows[0].retried(),))))
        if retries:
            second = self.run_once([retry for _, _, retry in retries], kind="aided")
            for (position, failed, retry), outcome in zip(retries, second):
                for index, result in zip(failed, outcome):
                    if "failed" in result:
                        window = sessions[position].windows[index]
                        self.failures.append((sessions[position], window, result["failed"]))
                    results[position][index] = result
        return results

    def ladder(self, sessions, results):
        """Take each point whose plain start failed through its cell's start aids in the order of
        ngspice.AIDS, keeping the first whose own start does not fail; returns the one-point session
        that each started point ran with, by (session, point).

        Only points that failed on the plain start go through it, so a point that the plain start
        converges keeps the plain start's value.
        """
        waiting = [(position, index) for position, outcome in enumerate(results) for index, result in enumerate(outcome)
                   if result.get("failed") == OP_FAILURE and not sessions[position].initial
                   and not sessions[position].seed and not sessions[position].aid]
        aided, last = {}, {}
        for aid in ngspice.AIDS:
            trying = [item for item in waiting if aid in self.aids_of(sessions[item[0]].cell)]
            if not trying:
                continue
            single = {(position, index): replace(sessions[position], windows=(sessions[position].windows[index],))
                      for position, index in trying}
            started = self.aided_sessions(aid, single, last)
            order = list(started)
            for item, outcome in zip(order, self.run_once([started[item][0] for item in order], kind="aided")):
                if outcome[0].get("failed") == OP_FAILURE:
                    last[item] = f"{aid}: {OP_FAILURE}"
                    continue
                position, index = item
                results[position][index] = outcome[0]
                aided[item] = started[item][0]
                self.started.append((sessions[position], sessions[position].windows[index], started[item][1],
                                     True, ""))
            waiting = [item for item in waiting if item not in aided]
        for position, index in waiting:
            self.started.append((sessions[position], sessions[position].windows[index], None, False,
                                 last.get((position, index), "no start aid for this cell")))
        return aided

    def aided_sessions(self, aid, single, last):
        """The one-point session and the record of an aid for each point that it can start, by (session,
        point); a point that the aid cannot start (no warmer operating point, a DC continuation that fails)
        gets the reason in last. The warm start's record names the temperature that it came from."""
        if aid in ngspice.AID_OPTIONS:
            return {item: (replace(session, aid=aid), aid) for item, session in single.items()}
        if aid == "dc":
            order = list(single)
            sweeps = self.run_once([replace(single[item], sweep=True) for item in order], kind="aided")
            started = {}
            for item, outcome in zip(order, sweeps):
                if "op" in outcome[0]:
                    started[item] = (replace(single[item], aid=aid, initial=tuple(sorted(outcome[0]["op"].items()))),
                                     aid)
                else:
                    last[item] = f"dc: {outcome[0].get('failed')}"
            return started
        # The warm start: the node voltages of the same point at the first warmer temperature whose
        # operating point converges and whose seeded start does
        started = {}
        for temp in ngspice.SEED_TEMPERATURES:
            trying = [item for item in single if item not in started and temp > single[item].temp]
            if not trying:
                continue
            warm = self.run_once([replace(single[item], temp=temp, keep_op=True) for item in trying], kind="aided")
            found = {item: replace(single[item], aid=aid, seed=seed_nodes(outcome[0]["op"]))
                     for item, outcome in zip(trying, warm) if "op" in outcome[0]}
            order = list(found)
            for item, outcome in zip(order, self.run_once([found[item] for item in order], kind="aided")):
                if outcome[0].get("failed") != OP_FAILURE:
                    started[item] = (found[item], f"warm {temp:g}")
        for item in single:
            if item not in started:
                last[item] = f"warm: {OP_FAILURE} at every warmer temperature"
        return started

    def aids_of(self, cell):
        """The start aids of a cell's ladder."""
        return self.aids(cell) if callable(self.aids) else self.aids

    def run_once(self, sessions, kind="plain"):
        """Results per session, in order, each split by its input ramps' segments, because one deck drives
        one source. kind says whether the runs are plain starts or start aids and reruns, for the cost split."""
        parts, places = [], []
        for position, session in enumerate(sessions):
            groups = {}
            for index, window in enumerate(session.windows):
                groups.setdefault(window.segments, []).append(index)
            for indices in groups.values():
                parts.append(replace(session, windows=tuple(session.windows[index] for index in indices)))
                places.append((position, indices))
        results = [[None] * len(session.windows) for session in sessions]
        for (position, indices), outcome in zip(places, self.run_decks(parts, kind)):
            for index, result in zip(indices, outcome):
                results[position][index] = result
        return results

    def run_decks(self, sessions, kind="plain"):
        netlists = {cell: kit.prepare(cell) for cell in {session.cell for session in sessions}}
        results, pending = [None] * len(sessions), []
        with cost_module.timed(self.cost, "decks and measurement"):
            for index, session in enumerate(sessions):
                key = self.key(session, netlists[session.cell])
                hit = self.cache.get(key) if self.use_cache else None
                if hit is not None and len(hit) == len(session.windows):
                    results[index] = hit
                    self.cached += len(hit)
                else:
                    pending.append((index, key))

        folders = queue.Queue()
        for worker in range(self.workers):
            folders.put(self.runs / f"w{worker}")

        def work(item):
            index, key = item
            folder = folders.get()
            timing = {}
            before = time.thread_time()
            try:
                outcome = run_session(sessions[index], netlists[sessions[index].cell], folder, self.thresholds, timing)
            finally:
                folders.put(folder)
            return outcome, timing.get("ngspice"), time.thread_time() - before

        started, marks = time.time(), progress_marks(len(pending))
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            if self.scheduler:
                from .cluster import run_sessions
                outcomes = run_sessions(self.scheduler, [sessions[index] for index, _ in pending], netlists,
                                        self.thresholds, self.runs / "w0")
            else:
                outcomes = (self.charged(outcome, kind, ngspice_seconds, own) for outcome, ngspice_seconds, own
                            in pool.map(work, pending))
            for done, ((index, key), (outcome, verified)) in enumerate(zip(pending, outcomes), start=1):
                results[index] = outcome
                self.simulated += len(outcome)
                if self.use_cache and verified:
                    self.cache.put(key, outcome)
                if self.report and done in marks:
                    self.report(done, len(pending), time.time() - started)
        return results

    def charged(self, outcome, kind, ngspice_seconds, own):
        """Charge a deck's ngspice CPU to the cost split, shared equally among its points, each by its own
        outcome, and the worker thread's own time to decks and measurement; returns (outcome, verified)."""
        if self.cost:
            share = ngspice_seconds / len(outcome)
            for result in outcome:
                label = cost_module.NGSPICE_LABEL["failed" if "failed" in result else kind]
                self.cost.add(label, share, runs=1)
            self.cost.add_thread("decks and measurement", own)
        return outcome, True


def progress_marks(total, smallest=100):
    """Session counts at which a batch of at least `smallest` sessions reports, each tenth but the last."""
    if total < smallest:
        return set()
    return {total * tenth // 10 for tenth in range(1, 10)}
