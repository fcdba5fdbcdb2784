# Replay tests
import pytest

from cornerwatch import kitlib, start_aids
from cornerwatch.config import load_job
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import Thresholds
from cornerwatch.replay import (
    compare_steps, failed_points, pick_seeded, replay_cell, run_outcomes, seeded_runs, seeded_step_row,
)
from cornerwatch.spice import Simulator
from cornerwatch.store import Source

JOB = load_job("config/full.toml")
SOURCE = Source("baseline", "baselines/full/tt/R/NAND2xp5_ASAP7_75t_R.npz", "run", "0" * 40)


def test_failed_points_by_pin_once_each():
    metadata = {"failures": [{"pin": "B", "at": [0.5, -40, 5.0, 1.0]}, {"pin": "A", "at": [0.6, 0, 20.0, 2.0]},
                             {"pin": "B", "at": [0.5, -40, 5.0, 1.0]}]}
    points = failed_points("NAND2xp5_ASAP7_75t_R", metadata, SOURCE)
    print(f"replay: failures give {points}")
    assert points == {"B": [(0.5, -40.0, 5.0, 1.0)], "A": [(0.6, 0.0, 20.0, 2.0)]}
    assert failed_points("NAND2xp5_ASAP7_75t_R", {}, SOURCE) == {}


@pytest.mark.parametrize("failure", [{"pin": "B"}, {"pin": "B", "at": [0.5, -40, 5.0]},
                                     {"pin": "B", "at": [0.5, "cold", 5.0, 1.0]}, {"at": [0.5, -40, 5.0, 1.0]}, "B"])
def test_garbled_failure_fails(failure):
    print(f"replay: garbled failure {failure!r} fails with the cell's name")
    with pytest.raises(CornerwatchError, match="NAND2xp5_ASAP7_75t_R failure 0 is garbled"):
        failed_points("NAND2xp5_ASAP7_75t_R", {"failures": [failure]}, SOURCE)


def test_missing_baseline_fails(tmp_path):
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    print("replay: a cell with no surfaces nor baseline fails with its name")
    with pytest.raises(CornerwatchError, match="NAND2xp5_ASAP7_75t_R has no surfaces on process tt"):
        replay_cell("NAND2xp5_ASAP7_75t_R", "tt", "full", simulator, tmp_path / "build", tmp_path / "none",
                    JOB["budget"])


def test_nand2_failed_point_runs_again(tmp_path):
    print("replay: NAND2xp5 R B's failed point on TT starts from a warmer point and meets its surfaces")
    header = kitlib.read_header(kitlib.find_cell("NAND2xp5_ASAP7_75t_R"))
    simulator = Simulator(Thresholds.from_header(header), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    rows, outcomes = replay_cell("NAND2xp5_ASAP7_75t_R", "tt", "full", simulator, tmp_path / "build", None,
                                 JOB["budget"])
    print(f"replay: {rows}, {outcomes}")
    aids = start_aids.cell_aids("NAND2xp5_ASAP7_75t_R")
    assert [row[:4] + row[5:7] for row in rows] == [["NAND2xp5_ASAP7_75t_R", "B", "1", "1", "0", "0"]]
    (outcome,) = outcomes.values()
    assert outcome.split()[0] in aids and rows[0][4] == f"{outcome} 1"
    assert float(rows[0][7]) < 0.6


def test_run_outcomes_name_the_start_of_each_recorded_run():
    from types import SimpleNamespace
    window = SimpleNamespace(vdd=0.45, slew=10.0, load=1.0)
    session = SimpleNamespace(pin="B", state_name="A1", temp=-40.0)
    cold, late = SimpleNamespace(vdd=0.4, slew=10.0, load=1.0), SimpleNamespace(vdd=0.42, slew=10.0, load=1.0)
    runs = {("B", "A1", (0.45, -40.0, 10.0, 1.0)), ("B", "A0", (0.45, -40.0, 10.0, 1.0)),
            ("B", "A1", (0.5, -40.0, 10.0, 1.0)), ("B", "A1", (0.4, -40.0, 10.0, 1.0)),
            ("B", "A1", (0.42, -40.0, 10.0, 1.0))}
    measured = {("B", "A1", (0.45, -40.0, 10.0, 1.0)): {"Y": {}}, ("B", "A0", (0.45, -40.0, 10.0, 1.0)): {"Y": {}},
                ("B", "A1", (0.5, -40.0, 10.0, 1.0)): {"failed": "no start"},
                ("B", "A1", (0.4, -40.0, 10.0, 1.0)): {"failed": "operating point failed"},
                ("B", "A1", (0.42, -40.0, 10.0, 1.0)): {"failed": "transient ended early"}}
    started = [(session, window, "klu", True, ""), (session, cold, None, False, "dc: the continuation stopped"),
               (session, late, "shunt", True, "")]
    outcomes = run_outcomes(runs, started, lambda *run: measured[run])
    print(f"replay: outcomes {outcomes}")
    assert outcomes == {("B", "A1", (0.45, -40.0, 10.0, 1.0)): "klu", ("B", "A0", (0.45, -40.0, 10.0, 1.0)): "plain",
                        ("B", "A1", (0.5, -40.0, 10.0, 1.0)): "failed: no start",
                        ("B", "A1", (0.4, -40.0, 10.0, 1.0)): "failed: dc: the continuation stopped",
                        ("B", "A1", (0.42, -40.0, 10.0, 1.0)): "failed: started by shunt, then transient ended early"}
    with pytest.raises(CornerwatchError, match="was not run again"):
        run_outcomes(runs, [], lambda *run: None)


# Step check of a point started from a warmer one

def seeded_entry(pin, state, at, converged=True):
    return {"pin": pin, "state": state, "at": at, "aid": "klu" if converged else None, "converged": converged}


def test_seeded_runs_by_pin_converged_only():
    metadata = {"starts": [seeded_entry("B", "A1", [0.5, -40, 5.0, 1.0]),
                           seeded_entry("A", "B1", [0.4, -40, 5.0, 1.0], converged=False),
                           seeded_entry("A", "B1", [0.6, -40, 20.0, 2.0])]}
    runs = seeded_runs("NAND2xp5_ASAP7_75t_R", metadata, SOURCE)
    print(f"replay: seeded runs {runs}")
    assert runs == {"B": [("A1", (0.5, -40.0, 5.0, 1.0))], "A": [("B1", (0.6, -40.0, 20.0, 2.0))]}
    assert seeded_runs("NAND2xp5_ASAP7_75t_R", {}, SOURCE) == {}


@pytest.mark.parametrize("entry", [{"pin": "B", "state": "A1", "at": [0.5, -40, 5.0, 1.0]},
                                   seeded_entry("B", "A1", [0.5, -40, 5.0]),
                                   seeded_entry("B", None, [0.5, -40, 5.0, 1.0]), "B"])
def test_garbled_seeded_run_fails(entry):
    print(f"replay: garbled seeded run {entry!r} fails with the cell's name")
    with pytest.raises(CornerwatchError, match="NAND2xp5_ASAP7_75t_R started run 0 is garbled"):
        seeded_runs("NAND2xp5_ASAP7_75t_R", {"starts": [entry]}, SOURCE)


def test_pick_seeded_lowest_supply_then_coldest_in_both_orders():
    low = ("B1", (0.42, -40.0, 20.0, 1.0))
    high = ("B1", (0.45, -40.0, 5.0, 1.0))
    warmer = ("B0", (0.42, -10.0, 5.0, 1.0))
    for runs in ([low, high, warmer], [warmer, high, low]):
        print(f"replay: of {runs} the step check takes {low}")
        assert pick_seeded(runs) == low
    with pytest.raises(CornerwatchError, match="no run started by a start aid"):
        pick_seeded([])


@pytest.mark.parametrize("coarse, fine, passed", [(100.49, 100.0, True), (100.51, 100.0, False),
                                                  (99.51, 100.0, True), (99.49, 100.0, False),
                                                  (10.19, 10.0, True), (10.21, 10.0, False)])
def test_compare_steps_just_inside_and_past_the_limit(coarse, fine, passed):
    quantities = {"rise_delay": 30.0, "fall_delay": 40.0, "rise_slew": 20.0, "fall_slew": 25.0}
    first = {"Y": dict(quantities, rise_delay=coarse)}
    second = {"Y": dict(quantities, rise_delay=fine)}
    rows = compare_steps(first, second)
    print(f"replay: rise delay {coarse} ps at the step against {fine} ps at the fine step: {rows[0]}")
    assert rows[0][:2] == ("Y", "rise_delay") and rows[0][5] == passed
    assert all(row[5] for row in rows[1:])


def test_compare_steps_with_a_failed_or_missing_run_fails():
    good = {"Y": {"rise_delay": 30.0, "fall_delay": 40.0, "rise_slew": 20.0, "fall_slew": 25.0}}
    print("replay: a failed run at either step, or a quantity missing at one, is not compared")
    with pytest.raises(CornerwatchError, match="at the fine step failed"):
        compare_steps(good, {"failed": "no operating point"})
    with pytest.raises(CornerwatchError, match="at the characterisation step failed"):
        compare_steps({"failed": "no operating point"}, good)
    with pytest.raises(CornerwatchError, match="output Y has no fall_slew at both steps"):
        compare_steps({"Y": {key: value for key, value in good["Y"].items() if key != "fall_slew"}}, good)


def test_seeded_step_row_needs_both_runs_started_warm():
    from types import SimpleNamespace
    coarse = SimpleNamespace(windows=[SimpleNamespace(step=4.0)])
    fine = SimpleNamespace(windows=[SimpleNamespace(step=0.1)])
    case = ("FAx1_ASAP7_75t_R", "A", "B1CI0 at 0.42 V", coarse, fine, "run")
    quantities = {"rise_delay": 300.0, "fall_delay": 400.0, "rise_slew": 90.0, "fall_slew": 80.0}
    results = [{"SN": dict(quantities)}, {"SN": dict(quantities, fall_delay=400.3)}]
    both = [(coarse, None, "warm 25", True, ""), (fine, None, "warm 25", True, "")]
    print("replay: both runs started from a warmer point and within the limit pass")
    row = seeded_step_row(case, results, both)
    assert row[6] == "passed" and row[3] == "4 / 0.1" and row[4] == "SN fall_delay 400.000 / 400.300"
    print("replay: a run that converged cold is not a check of the seeded start, at either step")
    for seeded, name in (([both[1], (coarse, None, None, False, "dc: no start")], "characterisation step"),
                         ([both[0]], "fine step")):
        assert seeded_step_row(case, results, seeded)[6] == f"not a check: the {name} run started plain"
    print("replay: a difference past the limit, or a failed run, fails")
    assert seeded_step_row(case, [results[0], {"SN": dict(quantities, fall_delay=402.1)}], both)[6] == "failed"
    assert seeded_step_row(case, [results[0], {"failed": "no operating point"}], both)[6].startswith("failed: ")
