# ngspice sessions
import os
import queue
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import kit
from .cache import Cache, deck_key
from . import ngspice
from .ngspice import CACHE, OP_FAILURE, RUNS, deck_text, run_session, seed_nodes, spiceinit_text

# A point that the cluster could not run is not rerun with a longer window, because its window was
# never the cause
CLUSTER_FAILURE = "cluster:"


class Simulator:
    """Runs sessions through the cache and a pool of workers, one run folder each."""

    def __init__(self, thresholds, workers=None, cache=CACHE, runs=RUNS, use_cache=True, report=None, scheduler=None):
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
        self.seeded = []      # (session, window, warmer temperature or None, whether the seeded start converged)

    def key(self, session, netlist):
        folder = self.runs / "w0"
        return deck_key(deck_text(session, netlist, folder), netlist, kit.model_file(session.process),
                        spiceinit_text(), kit.OSDI)

    def run(self, sessions):
        """Results per session, in order.

        A point whose operating point fails is started again from a warmer point's, and a point that
        fails otherwise is rerun once with twice the window.
        """
        results = self.run_once(sessions)
        seeds = self.seed(sessions, results)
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
                if (position, index) not in seeds:
                    groups.setdefault(session.windows[index].segments, []).append(index)
            for plain in groups.values():
                windows = tuple(session.windows[index].retried() for index in plain)
                retries.append((position, plain, replace(session, windows=windows)))
            for index in failed:
                if (position, index) in seeds:
                    retries.append((position, [index], replace(session, windows=(session.windows[index].retried(),),
                                                               seed=seeds[position, index])))
        if retries:
            second = self.run_once([retry for _, _, retry in retries])
            for (position, failed, retry), outcome in zip(retries, second):
                for index, result in zip(failed, outcome):
                    if "failed" in result:
                        window = sessions[position].windows[index]
                        self.failures.append((sessions[position], window, result["failed"]))
                    results[position][index] = result
        return results

    def seed(self, sessions, results):
        """Start each point whose operating point failed from the node voltages of the same point at a warmer
        temperature, trying those of SEED_TEMPERATURES in turn until the started point's own operating point
        converges; returns the seeds taken by (session, point).

        A supply ramp is not used instead, because it leaves a floating node where the ramp put it.
        """
        waiting = [(position, index) for position, outcome in enumerate(results) for index, result in enumerate(outcome)
                   if result.get("failed") == OP_FAILURE and not sessions[position].initial
                   and not sessions[position].seed]
        seeds = {}
        for temp in ngspice.SEED_TEMPERATURES:
            trying = [(position, index) for position, index in waiting if temp > sessions[position].temp]
            if not trying:
                continue
            warm = [replace(sessions[position], temp=temp, windows=(sessions[position].windows[index],), keep_op=True)
                    for position, index in trying]
            found = {item: seed_nodes(outcome[0]["op"]) for item, outcome in zip(trying, self.run_once(warm))
                     if "op" in outcome[0]}

            # Start each point from its warm operating point, and keep the starts that converge
            order = list(found)
            started = [replace(sessions[position], windows=(sessions[position].windows[index],), seed=found[position, index])
                       for position, index in order]
            for (position, index), outcome in zip(order, self.run_once(started)):
                if outcome[0].get("failed") == OP_FAILURE:
                    continue
                results[position][index] = outcome[0]
                seeds[position, index] = found[position, index]
                self.seeded.append((sessions[position], sessions[position].windows[index], temp, True))
            waiting = [item for item in waiting if item not in seeds]
        for position, index in waiting:
            self.seeded.append((sessions[position], sessions[position].windows[index], None, False))
        return seeds

    def run_once(self, sessions):
        """Results per session, in order, each split by its input ramps' segments, because one deck drives
        one source."""
        parts, places = [], []
        for position, session in enumerate(sessions):
            groups = {}
            for index, window in enumerate(session.windows):
                groups.setdefault(window.segments, []).append(index)
            for indices in groups.values():
                parts.append(replace(session, windows=tuple(session.windows[index] for index in indices)))
                places.append((position, indices))
        results = [[None] * len(session.windows) for session in sessions]
        for (position, indices), outcome in zip(places, self.run_decks(parts)):
            for index, result in zip(indices, outcome):
                results[position][index] = result
        return results

    def run_decks(self, sessions):
        netlists = {cell: kit.prepare(cell) for cell in {session.cell for session in sessions}}
        results, pending = [None] * len(sessions), []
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
            try:
                return index, key, run_session(sessions[index], netlists[sessions[index].cell], folder, self.thresholds)
            finally:
                folders.put(folder)

        started, marks = time.time(), progress_marks(len(pending))
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            if self.scheduler:
                from .cluster import run_sessions
                outcomes = run_sessions(self.scheduler, [sessions[index] for index, _ in pending], netlists,
                                        self.thresholds, self.runs / "w0")
            else:
                outcomes = ((outcome, True) for _, _, outcome in pool.map(work, pending))
            for done, ((index, key), (outcome, verified)) in enumerate(zip(pending, outcomes), start=1):
                results[index] = outcome
                self.simulated += len(outcome)
                if self.use_cache and verified:
                    self.cache.put(key, outcome)
                if self.report and done in marks:
                    self.report(done, len(pending), time.time() - started)
        return results


def progress_marks(total, smallest=100):
    """Session counts at which a batch of at least `smallest` sessions reports, each tenth but the last."""
    if total < smallest:
        return set()
    return {total * tenth // 10 for tenth in range(1, 10)}
