# ngspice sessions
import os
import queue
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import kit
from .cache import Cache, deck_key
from .ngspice import CACHE, OP_FAILURE, RUNS, deck_text, run_session, spiceinit_text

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

    def key(self, session, netlist):
        folder = self.runs / "w0"
        return deck_key(deck_text(session, netlist, folder), netlist, kit.model_file(session.process),
                        spiceinit_text(), kit.OSDI)

    def run(self, sessions):
        """Results per session, in order; failed points are rerun once with twice the window."""
        results = self.run_once(sessions)
        retries = []
        for position, (session, outcome) in enumerate(zip(sessions, results)):
            for index, result in enumerate(outcome):
                if result.get("failed") == OP_FAILURE:
                    self.failures.append((session, session.windows[index], OP_FAILURE))
            for index, result in enumerate(outcome):
                if result.get("failed", "").startswith(CLUSTER_FAILURE):
                    self.failures.append((session, session.windows[index], result["failed"]))
            failed = [index for index, result in enumerate(outcome) if "failed" in result
                      and result["failed"] != OP_FAILURE and not result["failed"].startswith(CLUSTER_FAILURE)]
            if failed:
                windows = tuple(session.windows[index].retried() for index in failed)
                retries.append((position, failed, replace(session, windows=windows)))
        if retries:
            second = self.run_once([retry for _, _, retry in retries])
            for (position, failed, retry), outcome in zip(retries, second):
                for index, result in zip(failed, outcome):
                    if "failed" in result:
                        window = sessions[position].windows[index]
                        self.failures.append((sessions[position], window, result["failed"]))
                    results[position][index] = result
        return results

    def run_once(self, sessions):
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
