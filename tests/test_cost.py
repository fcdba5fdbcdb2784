# Cost split tests: the record's checks, the charging of runs, and second timings under `time`
import json
import os
import shutil
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from cornerwatch import cost, kit
from cornerwatch.characterise import Characteriser, cost_text, record_cost
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import Thresholds
from cornerwatch.ngspice import Session, plan_window, run_ngspice, deck_text
from cornerwatch.spice import Simulator

INV = "INVx1_ASAP7_75t_R"
TINY = {"first": 16, "round": 8, "cap": 40, "playback": 8}


def split_record(total=100.0, summed=100.0):
    stages = {stage: 0.0 for stage in cost.STAGES}
    stages[cost.NGSPICE[0]] = summed * 0.7
    stages["kernel searches"] = summed * 0.3
    return {"run": "tiny run", "stages": stages, "total": total}


# The record's checks

def test_a_split_within_two_percent_of_its_total_passes_and_one_just_past_fails():
    for summed, passes in ((101.9, True), (98.1, True), (102.1, False), (97.9, False)):
        record = split_record(100.0, summed)
        print(f"cost: stages adding up to {summed} against a total of 100: {'passes' if passes else 'stops'}")
        if passes:
            assert cost.check_split(record, "tiny run")
        else:
            with pytest.raises(CornerwatchError, match="tiny run.*more than 2% apart"):
                cost.check_split(record, "tiny run")


def test_a_stage_missing_from_the_record_stops_the_report_with_the_run_name():
    record = split_record()
    del record["stages"]["weight solves"]
    with pytest.raises(CornerwatchError, match="cost of tiny run: stage weight solves missing"):
        cost.split_table([record])
    with pytest.raises(CornerwatchError, match="tiny run: no split"):
        cost.check_split({"run": "tiny run", "total": 1.0}, "tiny run")


def test_a_garbled_stage_or_total_stops_the_report():
    for field, value in (("overhead", "fast"), ("overhead", -1.0), ("overhead", True)):
        record = split_record()
        record["stages"][field] = value
        with pytest.raises(CornerwatchError, match="not a number of seconds"):
            cost.check_split(record, "tiny run")
    record = split_record()
    record["total"] = None
    with pytest.raises(CornerwatchError, match="not a number of seconds"):
        cost.check_split(record, "tiny run")


def test_a_garbled_cost_file_stops(tmp_path):
    (tmp_path / "cost.json").write_text("{not json")
    with pytest.raises(CornerwatchError, match="cost.json: not a cost record"):
        cost.read_records(tmp_path / "cost.json")
    (tmp_path / "cost.json").write_text('{"run": 1}')
    with pytest.raises(CornerwatchError, match="top level is not a list"):
        cost.read_records(tmp_path / "cost.json")


def test_a_total_just_past_the_ratio_is_past_and_one_just_inside_is_within():
    ngspice = 1000.0
    for total, within in ((1300.5, False), (1299.5, True), (1300.0, True), (500.0, True)):
        print(f"cost: {total} core-seconds against {ngspice} of ngspice: {'within' if within else 'past'} 1.3")
        assert cost.within_ratio(total, ngspice) is within
    assert not cost.within_ratio(10.0, 0.0)
    record = split_record(100.0, 100.0)
    record["stages"][cost.NGSPICE[0]] = 76.0
    record["stages"]["kernel searches"] = 24.0
    assert "1.32 (past 1.3)" in cost.split_table([record])
    record["stages"][cost.NGSPICE[0]] = 78.0
    record["stages"]["kernel searches"] = 22.0
    assert "1.28 (within 1.3)" in cost.split_table([record])


def test_runs_are_charged_by_their_own_outcome_in_both_orders():
    for outcome in ([{"ok": 1}, {"failed": "x"}, {"ok": 1}], [{"failed": "x"}, {"ok": 1}, {"ok": 1}]):
        for kind, label in (("plain", cost.NGSPICE[0]), ("aided", cost.NGSPICE[1])):
            split = cost.CostSplit()
            simulator = Simulator(Thresholds(), workers=1, cost=split)
            simulator.charged(outcome, kind, 3.0, 0.5)
            print(f"cost: a {kind} deck of 3 s with one failed point of three: {split.seconds}")
            assert split.seconds[label] == pytest.approx(2.0) and split.runs[label] == 2
            assert split.seconds[cost.NGSPICE[2]] == pytest.approx(1.0) and split.runs[cost.NGSPICE[2]] == 1
            assert split.seconds["decks and measurement"] == pytest.approx(0.5)


def test_the_cost_table_is_written_from_its_records(tmp_path):
    path = tmp_path / "reports" / "cost.md"
    split = split_record(100.0, 100.0)
    record_cost(path, "tt", [INV, "BUFx2_ASAP7_75t_R"], 12.0, 100.0, 40, 2, split={"stages": split["stages"],
                "runs": {stage: 1 for stage in cost.NGSPICE}, "total": 100.0}, run="tiny run")
    record_cost(path, "tt", [INV], 5.0, 50.0, 10, 0, scheduler="tcp://host:8786", run="cluster run")
    records = json.loads((tmp_path / "reports" / "cost.json").read_text())
    text = path.read_text()
    print(text)
    assert [record["run"] for record in records] == ["tiny run", "cluster run"]
    assert "| tiny run | tt | 70 | 0 | 0 | 0 | 30 | 0 | 0 | 0 | 0 | 100 | 1.43 (past 1.3) |" in text
    assert "cluster run" in text.split("## Split by stage")[0] and "cluster run" not in text.split("## Split by stage")[1]
    assert text == cost_text(records)


# A characterisation's split

def test_a_small_characterisation_records_a_split_that_adds_up(tmp_path, monkeypatch):
    from threadpoolctl import threadpool_info
    from cornerwatch import characterise

    # Note the BLAS threads of the characterising process while it places a batch (DR-62)
    threads = []
    spread_function = characterise.spread_function

    def noted(design):
        threads.extend(pool["num_threads"] for pool in threadpool_info() if pool["user_api"] == "blas")
        return spread_function(design)
    monkeypatch.setattr(characterise, "spread_function", noted)

    characteriser = Characteriser([INV], "tt", TINY, workers=2, build=tmp_path / "build", use_cache=False)
    characteriser.simulator.cache = type(characteriser.simulator.cache)(tmp_path / "cache")
    characteriser.run()
    print(f"cost: BLAS threads while placing each batch: {threads}")
    assert threads and set(threads) == {1}
    record = characteriser.split
    print(f"cost: {INV} at a tiny budget: {json.dumps(record)}")
    stages = cost.check_split(record, "tiny run")
    assert sum(record["runs"].values()) == characteriser.simulator.simulated
    assert stages[cost.NGSPICE[0]] > 0 and stages["kernel searches"] > 0
    assert record["total"] == pytest.approx(characteriser.core_seconds, rel=1e-3)


# Second timings

def test_the_ngspice_time_of_a_deck_matches_the_same_run_under_time(tmp_path, monkeypatch):
    # Run ngspice through a wrapper that times it with bash's `time`, so that both timings see one run
    real = shutil.which("ngspice")
    wrapper = tmp_path / "bin" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f"""#!/bin/bash
TIMEFORMAT='%U %S'
exec 3>&2
{{ time {real} "$@" 2>&3; }} 2> ngspice.time
""")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{wrapper.parent}:{os.environ['PATH']}")

    netlist = kit.prepare(INV)
    windows = tuple(plan_window(vdd, slew, 10.0, 40.0, 40.0, step=0.25) for vdd in (0.45, 0.6, 0.75, 0.9)
                    for slew in (40.0, 80.0, 160.0, 320.0))
    session = Session(INV, "tt", 25.0, "A", (), (("Y", 1, 0),), windows)
    folder = tmp_path / "run"
    run = run_ngspice(folder, "deck.sp", deck_text(session, netlist, folder), "p*.raw")
    user, system = (folder / "ngspice.time").read_text().split()
    alone = float(user) + float(system)
    print(f"cost: ngspice deck of 16 points: {run.cpu_seconds:.3f} core-seconds from its own usage, "
          f"{alone:.3f} under time in the same run")
    assert alone > 0.5 and run.cpu_seconds == pytest.approx(alone, rel=0.10)


def test_a_fit_stage_timed_by_the_split_matches_the_same_fit_under_time(tmp_path):
    # A smooth delay over the box at 240 points, one arc with its four quantities
    generator = np.random.default_rng(7)
    unit = generator.random((240, 4))
    points = np.column_stack([0.4 + 0.5 * unit[:, 0], -40 + 165 * unit[:, 1], 5.0 * 64 ** unit[:, 2],
                              0.7 * 80 ** unit[:, 3]])
    np.save(tmp_path / "points.npy", points)
    script = textwrap.dedent(f"""
        import numpy as np
        from types import SimpleNamespace
        from cornerwatch import cost
        from cornerwatch.characterise import PinDesign, fit_designs
        from cornerwatch.config import load_domain
        points = np.load("{tmp_path / 'points.npy'}")
        arc = SimpleNamespace(name="A->Y", output="Y", side_states=[()])
        design = PinDesign("{INV}", "tt", "A", [arc], [()], {{}}, load_domain(5.0, 320.0))
        design.points = [tuple(p) for p in points]
        design.measured = [{{(): {{"Y": {{"rise_delay": 10 * (1 + p[2] / 50 + p[3] / 10) / (p[0] - 0.2) * (1 - p[1] / 500),
                                      "fall_delay": 8 * (1 + p[2] / 60 + p[3] / 12) / (p[0] - 0.18),
                                      "rise_slew": 12 * (1 + p[3] / 8) / (p[0] - 0.2),
                                      "fall_slew": 9 * (1 + p[3] / 9) / (p[0] - 0.19)}}}}}} for p in points]
        split = cost.CostSplit()
        print(sum(cost.cpu_seconds()))
        fit_designs([design], 1, split=split)
        print(sum(split.seconds.values()))
    """)
    run = subprocess.run(["bash", "-c", f"TIMEFORMAT='%U %S'; time {sys.executable} -c \"$0\"", script],
                         capture_output=True, text=True, check=True)
    before, split_seconds = (float(value) for value in run.stdout.split()[-2:])
    user, system = run.stderr.strip().splitlines()[-1].split()
    alone = float(user) + float(system) - before
    print(f"cost: one fit stage of four surfaces at 240 points: {split_seconds:.2f} core-seconds by the split, "
          f"{alone:.2f} under time after the {before:.2f} of the imports")
    assert split_seconds == pytest.approx(alone, rel=0.10)


def test_a_pin_that_no_cell_of_the_run_has_stops(tmp_path):
    print("cost: a cost study of pin B on INVx1 R, which has only pin A, stops with the pin")
    characteriser = Characteriser([INV], "tt", TINY, workers=1, build=tmp_path / "build", use_cache=False, pins=["B"])
    with pytest.raises(CornerwatchError, match="no cell of the run has related pin B"):
        characteriser.run()
