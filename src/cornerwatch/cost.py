# Cost split of a characterisation
import json
import resource
import time
from contextlib import contextmanager, nullcontext
from pathlib import Path

from .errors import CornerwatchError

# Stages in the order of the report. A run is counted by its own outcome: a point that the plain start
# measured, one that a start aid or a rerun measured (with the aid's warm operating points and
# continuations that gave a start), and every run that failed, the aid attempts that failed among them.
NGSPICE = ("ngspice, plain start", "ngspice, start aids and reruns", "ngspice, failed runs")
STAGES = NGSPICE + ("decks and measurement", "kernel searches", "weight solves", "batch choice and stop test",
                    "playback and step check", "overhead")
NGSPICE_LABEL = {"plain": NGSPICE[0], "aided": NGSPICE[1], "failed": NGSPICE[2]}

# The split must add up to the run's own CPU total within this share
TOTAL_SHARE = 0.02

# A characterisation's total may be at most this many times its ngspice time (architecture, "Performance")
NGSPICE_RATIO = 1.3


def cpu_seconds():
    """CPU time of this process and of its ended children, separately."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


class CostSplit:
    """Core-seconds of a characterisation by stage.

    ngspice runs are timed from each process's own resource usage and the fits inside their workers.
    Work of the characterising process is timed stage by stage, and what it spends outside those
    stages is its overhead, with what the fit workers spend outside their fits. The children's total
    that getrusage gives is kept apart, so that a child that no stage timed shows as a split that does
    not add up.
    """

    def __init__(self):
        self.seconds = {stage: 0.0 for stage in STAGES}
        self.runs = {stage: 0 for stage in NGSPICE}
        self.own = 0.0          # CPU of this process inside its timed stages
        self.started = None
        self.total = None
        self.children = None

    def start(self):
        self.started = cpu_seconds()

    def add(self, stage, seconds, runs=0):
        if stage not in self.seconds:
            raise CornerwatchError(f"cost split: unknown stage {stage!r}")
        self.seconds[stage] += seconds
        if runs:
            self.runs[stage] += runs

    @contextmanager
    def stage(self, stage):
        """Time a stage of this process, with every thread it runs (BLAS too), while no worker runs."""
        before = time.process_time()
        try:
            yield
        finally:
            spent = time.process_time() - before
            self.add(stage, spent)
            self.own += spent

    def add_thread(self, stage, seconds):
        """Time spent in a worker thread of this process."""
        self.add(stage, seconds)
        self.own += seconds

    def finish(self):
        """Close the split: the process's CPU outside its timed stages is its overhead."""
        own, children = cpu_seconds()
        own -= self.started[0]
        self.children = children - self.started[1]
        self.seconds["overhead"] += max(own - self.own, 0.0)
        self.total = own + self.children
        return self.record()

    def record(self):
        return {"stages": dict(self.seconds), "runs": dict(self.runs), "total": self.total}


def timed(split, stage):
    """The split's timer of a stage, or nothing where the run keeps no split."""
    return split.stage(stage) if split else nullcontext()


def ngspice_seconds(split):
    return sum(split[stage] for stage in NGSPICE)


def check_split(record, name):
    """The stages of a recorded run; stops with the run's name when a stage is missing, garbled, or the
    stages do not add up to the total within TOTAL_SHARE."""
    stages = record.get("stages") if isinstance(record, dict) else None
    if not isinstance(stages, dict):
        raise CornerwatchError(f"cost of {name}: no split by stage")
    missing = [stage for stage in STAGES if stage not in stages]
    if missing:
        raise CornerwatchError(f"cost of {name}: stage {', '.join(missing)} missing from the record")
    values = [stages[stage] for stage in STAGES] + [record.get("total")]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0 for value in values):
        raise CornerwatchError(f"cost of {name}: a stage or the total is not a number of seconds")
    total = record["total"]
    summed = sum(stages[stage] for stage in STAGES)
    if total <= 0 or abs(summed - total) > TOTAL_SHARE * total:
        raise CornerwatchError(f"cost of {name}: the stages add up to {summed:.1f} core-seconds against a total "
                               f"of {total:.1f}, more than {TOTAL_SHARE:.0%} apart")
    return stages


def within_ratio(total, ngspice):
    """True when a total of core-seconds is at most NGSPICE_RATIO times the ngspice time."""
    if ngspice <= 0:
        return False
    return total <= NGSPICE_RATIO * ngspice


def read_records(path):
    path = Path(path)
    if not path.is_file():
        return []
    try:
        records = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CornerwatchError(f"{path}: not a cost record: {error}") from None
    if not isinstance(records, list):
        raise CornerwatchError(f"{path}: not a cost record: top level is not a list")
    return records


def append_record(path, record):
    path = Path(path)
    records = read_records(path)
    records.append(record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(records, indent=1) + "\n")
    return records


def split_table(records):
    """Markdown table of the split of each run that has one, in core-seconds, with its ratio to ngspice time."""
    rows = []
    for record in records:
        if "stages" not in record:
            continue
        name = record.get("run", "?")
        stages = check_split(record, name)
        ngspice = ngspice_seconds(stages)
        total = record["total"]
        ratio = total / ngspice if ngspice > 0 else float("inf")
        verdict = "within" if within_ratio(total, ngspice) else "past"
        rows.append(f"| {name} | {record.get('process', '?')} | " + " | ".join(f"{stages[stage]:.0f}" for stage in STAGES)
                    + f" | {total:.0f} | {ratio:.2f} ({verdict} {NGSPICE_RATIO}) |")
    if not rows:
        return ""
    header = "| run | process | " + " | ".join(STAGES) + " | total | total / ngspice |"
    return "\n".join([header, "|---" * (len(STAGES) + 4) + "|", *rows]) + "\n"


def run_counts(records):
    """Markdown table of the ngspice runs of each stage and their mean core-seconds."""
    rows = []
    for record in records:
        if "stages" not in record:
            continue
        cells = []
        for stage in NGSPICE:
            runs = record.get("runs", {}).get(stage, 0)
            seconds = record["stages"][stage]
            cells.append(f"{runs} ({seconds / runs:.2f} s)" if runs else "0")
        rows.append(f"| {record.get('run', '?')} | {record.get('process', '?')} | " + " | ".join(cells)
                    + f" | {record.get('cached', 0)} |")
    if not rows:
        return ""
    header = "| run | process | " + " | ".join(f"{stage} (mean)" for stage in NGSPICE) + " | from cache |"
    return "\n".join([header, "|---" * (len(NGSPICE) + 3) + "|", *rows]) + "\n"
