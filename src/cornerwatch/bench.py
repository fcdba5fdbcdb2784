# Characteriser throughput bench
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import cost, kit, kitlib, sampling
from .characterise import first_estimates, fit_designs, new_design, record
from .arcs import cell_arcs
from .config import load_domain
from .measure import Thresholds
from .ngspice import Session, deck_text, plan_window, spiceinit_text
from .spice import Simulator

CELL = "BUFx2_ASAP7_75t_R"


def core_seconds():
    return sum(cost.cpu_seconds())


def bench_design(count):
    """The first design of BUFx2 R pin A at count points, one session a temperature rung and ramp shape, with its
    owners."""
    inputs, outputs, table, _, arcs = cell_arcs(CELL)
    _, index_2 = kitlib.index_grid(CELL)
    domain = load_domain(index_2[0], index_2[-1])
    design = new_design(CELL, "tt", "A", arcs, inputs, outputs, table, domain)
    points = sampling.first_design(domain, count, sampling.design_seed(CELL, "bench") & 0xFFFFFFFF)
    design.points = [tuple(map(float, point)) for point in points]
    design.measured = [{} for _ in design.points]
    groups = {}
    for index, point in enumerate(points):
        delay, slew = first_estimates(CELL, design, point)
        window = plan_window(float(point[0]), float(point[2]), float(point[3]), delay, slew)
        groups.setdefault((float(point[1]), window.segments), []).append((index, window))
    sessions = [Session(CELL, "tt", temp, "A", (), design.outputs[()], tuple(window for _, window in members))
                for (temp, _), members in sorted(groups.items())]
    owners = [((), [index for index, _ in members]) for _, members in sorted(groups.items())]
    return design, sessions, owners


def bench_sessions(count):
    return bench_design(count)[1]


def run_bench(count=32, workers=1):
    design, sessions, owners = bench_design(count)
    points = sum(len(session.windows) for session in sessions)
    thresholds = Thresholds.from_header(kitlib.read_header(kitlib.find_cell(CELL)))
    scratch = Path(tempfile.mkdtemp(prefix="bench", dir=kit.BUILD if kit.BUILD.is_dir() else None))
    try:
        # Time the characteriser path: decks, ngspice, raw files, measurement
        simulator = Simulator(thresholds, workers=1, cache=scratch / "cache", runs=scratch / "runs", use_cache=False)
        start = core_seconds()
        results = simulator.run_once(sessions)
        own = core_seconds() - start
        failed = sum(1 for outcome in results for result in outcome if "failed" in result)

        # Time one round of fits of the pin's surfaces on those points, each with its kernel search
        record(design, owners, results)
        split = cost.CostSplit()
        start = core_seconds()
        fit_designs([design], workers, split=split)
        fits = core_seconds() - start

        # Time a bare ngspice loop over the same decks
        folder = scratch / "runs" / "w0"
        netlist = kit.prepare(CELL)
        start = core_seconds()
        for session in sessions:
            (folder / "deck.sp").write_text(deck_text(session, netlist, folder))
            (folder / ".spiceinit").write_text(spiceinit_text())
            subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                           env=dict(os.environ, OMP_NUM_THREADS="1"), check=False)
        bare = core_seconds() - start
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    surfaces = len(design.surfaces)
    print(f"[bench] {CELL}: {points} points in {len(sessions)} sessions, {failed} failed")
    print(f"[bench] characteriser   {points / own:6.2f} points per core-second ({own:.1f} core-seconds)")
    print(f"[bench] bare ngspice    {points / bare:6.2f} points per core-second ({bare:.1f} core-seconds)")
    print(f"[bench] ratio           {bare / own:6.3f} (characteriser over bare ngspice)")
    print(f"[bench] one round of fits of pin A, {surfaces} surfaces with their kernel searches: {fits:.1f} core-seconds")
    print(f"[bench] with its fits   {points / (own + fits):6.2f} points per core-second")
    print(f"[bench] fit ratio       {bare / (own + fits):6.3f} (characteriser with its fits over bare ngspice)")
    return 0
