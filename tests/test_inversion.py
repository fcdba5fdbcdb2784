# Temperature-inversion map tests
import json
import os
import re
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from cornerwatch import kit
from cornerwatch.errors import CornerwatchError
from cornerwatch.inversion import (
    AGREE_MV, CHECK_RELTOL, CHECK_STEP_PS, COLD, HOT, LINE_SLEW, RELTOL, STEP_CHECK_MV, STEP_PS, V_HIGH, V_LOW,
    NUDGES, ArcEdge, Bisection, Root, Runner, arc_edges, build_map, refine_lines, check_pending, flavour_largest, judge, line_spline,
    line_brackets, linear_derate, roots_of, sign_changes, sign_table, supply_grid, surface_roots,
)

GRID = np.array(supply_grid())


def grid_roots(g):
    """Roots of g from its samples on the line grid, as the map finds its brackets."""
    values = g(GRID)
    return [a if a == b else brentq(g, a, b) for a, b in sign_changes(GRID, values)]


# Roots of a line

def test_grid_spans_the_range():
    print(f"inversion: the line grid runs {V_LOW} to {V_HIGH} V")
    assert GRID[0] == V_LOW and GRID[-1] == V_HIGH and len(GRID) == 13


@pytest.mark.parametrize("root", [V_LOW + 0.001, V_HIGH - 0.001])
def test_root_just_inside_the_range(root):
    print(f"inversion: a root at {root:.3f} V is found")
    assert grid_roots(lambda v: v - root) == [pytest.approx(root, abs=1e-9)]


@pytest.mark.parametrize("root", [V_LOW - 0.001, V_HIGH + 0.001])
def test_root_just_outside_the_range(root):
    print(f"inversion: a root at {root:.3f} V is outside and gives none")
    assert grid_roots(lambda v: v - root) == []


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_no_sign_change_of_either_sign(sign):
    print(f"inversion: g of one sign ({sign:+g}) has no root")
    assert grid_roots(lambda v: sign * (1.0 + v)) == []
    assert roots_of(lambda v: sign * (1.0 + np.asarray(v)), 0.4, 0.9) == []


def test_two_sign_changes():
    print("inversion: g with roots at 0.42 and 0.71 V reports both")
    g = lambda v: (np.asarray(v) - 0.42) * (np.asarray(v) - 0.71)
    assert grid_roots(g) == [pytest.approx(0.42, abs=1e-9), pytest.approx(0.71, abs=1e-9)]
    assert roots_of(g, 0.4, 0.9) == [pytest.approx(0.42, abs=1e-6), pytest.approx(0.71, abs=1e-6)]


def test_sample_exactly_at_zero():
    print("inversion: a sample exactly at zero is its own root")
    assert sign_changes([0.4, 0.45, 0.5], [-1.0, 0.0, 1.0]) == [(0.45, 0.45)]


# Reading a line with failed supplies

def majx2_c_line(volts):
    """g of MAJx2 R C->Y rise as the map read it (ps), with the supplies below 0.60 V failed."""
    measured = {0.60: 4.6, 0.65: 6.0, 0.75: 6.5, 0.80: 6.4, 0.85: 6.2, 0.90: 6.0}
    return [v for v in volts if v in measured], [measured[v] for v in volts if v in measured]


def test_no_inversion_needs_every_supply():
    print("inversion: a line of one sign whose supplies below 0.60 V failed shows no inversion, it is a miss")
    volts, g = majx2_c_line([round(v, 2) for v in GRID])
    brackets, error = line_brackets(volts, g, list(GRID))
    assert brackets == []
    assert error.startswith("no sign change on the 6 supplies with both delays, but 0.30, 0.35, ")
    assert "0.55, 0.70 V have not" in error


def test_no_inversion_on_a_whole_line():
    print("inversion: a line of one sign on all 13 supplies has no inversion and no miss")
    assert line_brackets(list(GRID), list(1.0 + GRID), list(GRID)) == ([], None)


def test_one_failed_supply_of_a_whole_line_is_a_miss():
    print("inversion: a line of one sign with only 0.70 V failed is a miss naming 0.70 V")
    volts = [v for v in GRID if abs(v - 0.70) > 1e-9]
    brackets, error = line_brackets(volts, [1.0] * len(volts), list(GRID))
    assert brackets == [] and error.endswith("but 0.70 V have not, so no inversion is not shown")


def test_sign_change_across_a_failed_supply():
    print("inversion: a sign change across a failed 0.55 V is bracketed by its neighbours")
    volts = [v for v in GRID if abs(v - 0.55) > 1e-9]
    g = [v - 0.54 for v in volts]
    assert line_brackets(volts, g, list(GRID)) == ([(pytest.approx(0.50), pytest.approx(0.60))], None)


@pytest.mark.parametrize("count, error", [(3, "only 3 supplies have both delays"), (4, None)])
def test_line_needs_four_supplies_either_side(count, error):
    print(f"inversion: a line of {count} supplies with a sign change gives {error or 'its bracket'}")
    volts = list(GRID[-count:])
    got = line_brackets(volts, [-1.0] + [1.0] * (count - 1), volts)
    assert got[1] == error and (got[0] == [] if error else len(got[0]) == 1)


def test_line_spline_off_grid_and_in_the_last_interval():
    print("inversion: the ln-delay spline is exact for an exponential delay off the grid and in the last interval")
    volts = [0.30, 0.40, 0.55, 0.70, 0.90]
    delay = lambda v: 400.0 * np.exp(-6.0 * np.asarray(v))
    line = line_spline(volts, delay(volts))
    for v in (0.337, 0.612, 0.85, 0.899):
        assert line(v) == pytest.approx(delay(v), rel=1e-9)


def test_line_spline_needs_four_supplies():
    print("inversion: a line with three good supplies fails")
    with pytest.raises(CornerwatchError, match="needs 4 supplies"):
        line_spline([0.3, 0.4, 0.5, 0.6], [10.0, np.nan, 8.0, 7.0])


# Bisection

def run_bisection(g, low, high, limit=12):
    search = Bisection(low, g(low), high, g(high), limit=limit)
    while (trial := search.trial()) is not None:
        search.update(trial, g(trial))
    return search


@pytest.mark.parametrize("root", [0.5333, 0.4007])
def test_bisection_closes_on_the_root(root):
    print(f"inversion: bisection from [0.40, 0.55] closes within 2 mV of {root}")
    search = run_bisection(lambda v: 0.09 * (v - root), 0.40, 0.55)
    assert search.high - search.low < 0.002
    assert abs(search.root - root) < 0.001
    assert search.trials == 7


def test_bisection_that_does_not_close_fails():
    print("inversion: a bracket of 0.6 V with 3 trials allowed fails and gives no root")
    with pytest.raises(CornerwatchError, match="did not close within 3 trials"):
        run_bisection(lambda v: v - 0.61, 0.30, 0.90, limit=3)


def test_bisection_needs_a_sign_change():
    print("inversion: a bracket without a sign change, or with a missing g, fails")
    with pytest.raises(CornerwatchError, match="needs a sign change"):
        Bisection(0.4, 1.0, 0.5, 2.0)
    with pytest.raises(CornerwatchError, match="needs a sign change"):
        Bisection(0.4, np.nan, 0.5, 2.0)


def test_failed_trial_moves_off_the_middle():
    print("inversion: a trial with no g is followed by one a tenth off the middle, then the search goes on")
    search = Bisection(0.4, -1.0, 0.5, 1.0)
    assert search.trial() == pytest.approx(0.45)
    search.update(0.45, np.nan)
    assert search.trial() == pytest.approx(0.46)
    search.update(0.46, 0.5)
    assert (search.low, search.high) == (0.4, 0.46)
    assert search.trial() == pytest.approx(0.43)


def test_bisection_whose_trials_all_fail():
    print("inversion: five failed trials in one bracket fail the search")
    search = Bisection(0.4, -1.0, 0.5, 1.0)
    tried = []
    with pytest.raises(CornerwatchError, match="all failed"):
        while True:
            trial = search.trial()
            tried.append(round(trial, 4))
            search.update(trial, np.nan)
    assert tried == [0.45, 0.46, 0.44, 0.47, 0.43]


# Limits and picks

# Line refinement where a run fails

def cold_delay(v):
    return 100.0 * np.exp(-5.0 * (v - 0.5))


def hot_delay(v):
    # g = hot - cold crosses zero at 0.55 V, 20 ps a volt
    return cold_delay(v) + 20.0 * (v - 0.55)


class FailingRunner:
    """Stands in for the ngspice runner: exact delays, except where fails(call number, V) says the run failed."""

    def __init__(self, fails):
        self.fails, self.calls = fails, []

    def run(self, requests):
        values = {}
        for item, v in requests:
            self.calls.append(v)
            if self.fails(len(self.calls), v):
                values[item.name, round(v, 6)] = (np.nan, np.nan, np.nan)
            else:
                values[item.name, round(v, 6)] = (hot_delay(v) - cold_delay(v), hot_delay(v), cold_delay(v))
        return values


def line_item():
    item = ArcEdge("AOI22x1_ASAP7_75t_R", SimpleNamespace(name="A1->Y"), "rise", None, 5.76)
    for v in (0.40, 0.45, 0.50, 0.60, 0.70, 0.80):
        item.samples[v, HOT], item.samples[v, COLD] = hot_delay(v), cold_delay(v)
    volts, g = item.g_samples()
    item.roots = [Root(a, b, first=(a, b)) for a, b in sign_changes(volts, g)]
    assert [(root.low, root.high) for root in item.roots] == [(0.50, 0.60)]
    return item


def test_refinement_run_that_fails_moves_off_the_root():
    item = line_item()
    runner = FailingRunner(lambda call, v: call == 1)
    refine_lines([item], runner)
    (root,) = item.roots
    print(f"inversion: a failed refinement at {runner.calls[0]:.4f} V is tried again at {runner.calls[1]:.4f} V; "
          f"root {root.line:.5f} V, {root.refine_mv:.3f} mV")
    assert runner.calls[1] == pytest.approx(runner.calls[0] + NUDGES[1] * 0.10, abs=1e-3)
    assert root.passed and root.line == pytest.approx(0.55, abs=1e-3)


def test_refinement_below_the_root_after_two_failed_runs():
    # The third trial lies a tenth of the bracket under the predicted root, past 5 mV, and becomes the bracket's low end
    item = line_item()
    runner = FailingRunner(lambda call, v: call <= 2)
    refine_lines([item], runner)
    (root,) = item.roots
    print(f"inversion: trials at {', '.join(f'{v:.4f}' for v in runner.calls)} V give root {root.line:.5f} V")
    assert runner.calls[2] == pytest.approx(runner.calls[0] + NUDGES[2] * 0.10, abs=1e-3)
    assert root.passed and root.low >= runner.calls[2] and root.line == pytest.approx(0.55, abs=1e-3)


def test_refinement_whose_runs_all_fail_is_a_miss():
    item = line_item()
    runner = FailingRunner(lambda call, v: True)
    refine_lines([item], runner)
    (root,) = item.roots
    print(f"inversion: {len(runner.calls)} failed refinement runs give {root.reasons}")
    assert len(runner.calls) == len(NUDGES)
    assert not root.passed and "line refinement runs near" in root.reasons[0]


@pytest.mark.parametrize("agree, step, reasons", [
    (AGREE_MV - 0.1, STEP_CHECK_MV - 0.1, 0),
    (AGREE_MV + 0.1, STEP_CHECK_MV - 0.1, 1),
    (AGREE_MV - 0.1, STEP_CHECK_MV + 0.1, 1),
    (AGREE_MV + 0.1, STEP_CHECK_MV + 0.1, 2),
])
def test_limits_just_either_side(agree, step, reasons):
    print(f"inversion: {agree:.1f} mV apart and a {step:.1f} mV step check give {reasons} reasons")
    root = Root(0.5, 0.55, line=0.5, bisection=0.5 + agree / 1000, slope=80.0, step_mv=step)
    assert len(judge(root)) == reasons
    assert root.passed == (reasons == 0)


def test_step_check_not_run_fails():
    print("inversion: a root without its step check is not in the map")
    root = Root(0.5, 0.55, line=0.5, bisection=0.501, slope=80.0)
    assert judge(root) == ["step check not run"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_agreement_error_in_both_orders(order):
    print("inversion: the largest agreement error of each flavour, whatever the order")
    rows = [("R", 1.5), ("R", 7.25), ("SL", 0.4), ("R", None), ("SL", 3.0)][::order]
    assert flavour_largest(rows) == {"R": 7.25, "SL": 3.0}


def test_pending_rows_of_misses():
    print("inversion: a miss needs its row, and a row of this set needs a miss")
    key = "inversion:ci/INVx1_ASAP7_75t_SL/A->Y/fall"
    assert check_pending("ci", {key: "step check moves the root 6.0 mV"}, {}) != []
    assert check_pending("ci", {key: "x"}, {key: "x"}) == []
    assert check_pending("ci", {}, {key: "x", "inversion:default/X/A->Y/rise": "y"}) == [
        f"signoff/pending row {key} names an arc edge that is in the map or not in this job"]


def fake_item(cell, g):
    return SimpleNamespace(cell=cell, arc=SimpleNamespace(name="A->Y"), edge="fall", error=None,
                           g_function=lambda: g)


def test_sign_table_marks_flavours_that_disagree():
    print("inversion: at 0.45 V R is inverted and SL is not, so that supply is marked")
    items = [fake_item("INVx1_ASAP7_75t_R", lambda v: v - 0.53), fake_item("INVx1_ASAP7_75t_SL", lambda v: v - 0.43)]
    lines = sign_table(items, [0.45, 0.70])
    assert lines[2] == "| INVx1 | A->Y | fall | R - SL + (flavours disagree) | R + SL + |"


def test_linear_derate_by_hand():
    print("inversion: d = 10 + 100 (0.7 - V) + 0.1 (T - 25) derated to 0.45 V, -40 C gives 12.25 ps")
    delay = lambda v, t: 10.0 + 100.0 * (0.7 - v) + 0.1 * (t - 25.0)
    # k_V = -10 per V, k_T = 0.01 per C: 10 * (1 + 2.5) * (1 - 0.65)
    assert linear_derate(delay, [(0.45, -40.0)])[0] == pytest.approx(12.25)


# Surface files

def test_missing_surface_file_fails(tmp_path):
    print("inversion: the 4-D root of a cell without a surface file fails")
    with pytest.raises(CornerwatchError, match="no surfaces on process tt"):
        surface_roots("INVx1_ASAP7_75t_R", "A->Y", "cell_fall", 5.76, "tt", tmp_path)


def test_garbled_surface_file_fails(tmp_path):
    print("inversion: a garbled surface file fails")
    path = tmp_path / "surfaces" / "tt" / "R" / "INVx1_ASAP7_75t_R.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"version": 3, "surfaces": [], "metadata": {}})[:-3])
    with pytest.raises(CornerwatchError, match="not a surface file"):
        surface_roots("INVx1_ASAP7_75t_R", "A->Y", "cell_fall", 5.76, "tt", tmp_path)


# Against a second simulation (review case R3-3)

CELL = "INVx1_ASAP7_75t_R"


def plain_fall_delay(folder, vdd, temp, load):
    """INVx1 R output fall delay at one supply and temperature from a plain .meas deck."""
    folder.mkdir(parents=True, exist_ok=True)
    ports = kit.cell_ports(CELL)
    nodes = {"VSS": "VSS", "VDD": "VDD", "A": "A", "Y": "Y"}
    ramp = LINE_SLEW / 0.8
    half = vdd / 2
    deck = f"""* INVx1 R plain check
.include "{kit.model_file('tt')}"
.include "{kit.prepare(CELL)}"
.temp {temp}
.option noinit itl1=1000 reltol={RELTOL:g}
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 5p 0 {5 + ramp}p {vdd})
X1 {' '.join(nodes[port] for port in ports)} {CELL}
CL Y 0 {load}f
.tran {STEP_PS}p 3000p 0 {STEP_PS}p
.meas tran fall_delay TRIG v(A) VAL={half} RISE=1 TARG v(Y) VAL={half} FALL=1
.end
"""
    (folder / "plain.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.OSDI}\n")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M))
    assert "fall_delay" in values, run.stdout + run.stderr
    return float(values["fall_delay"]) * 1e12


def test_line_against_a_plain_deck(tmp_path):
    print("inversion: g of INVx1 R fall 5 mV from its root, line against a plain .meas deck at both temperatures")
    items = build_map([CELL], "tt", workers=2, build=tmp_path / "build")
    fall = next(item for item in items if item.edge == "fall")
    assert len(fall.roots) == 1 and fall.roots[0].passed, fall.roots
    v = fall.roots[0].bisection + 0.005
    g_line = fall.g_function()(v)
    hot = plain_fall_delay(tmp_path / "hot", v, HOT, fall.load)
    cold = plain_fall_delay(tmp_path / "cold", v, COLD, fall.load)
    print(f"inversion: at {v:.4f} V the line gives g = {g_line:.4f} ps, the plain decks {hot:.3f} - {cold:.3f} "
          f"= {hot - cold:.4f} ps")
    assert abs(g_line - (hot - cold)) <= 0.02
    # A swapped temperature or a factor of 2 would not pass
    assert abs(g_line - (cold - hot)) > 0.02
    assert abs(2 * g_line - (hot - cold)) > 0.02


# Operating point of the step check (MAJIxp5 R, review of the inversion map)

MAJORITY = "MAJIxp5_ASAP7_75t_R"


@pytest.fixture(scope="module")
def majority(tmp_path_factory):
    runner = Runner("tt", workers=2, build=tmp_path_factory.mktemp("majority"))
    items = {(item.design.pin, item.edge): item for item in arc_edges([MAJORITY])}
    return runner, items


def step_check_runs(runner, item, v):
    """g at one supply from the standard run, the finer run, and the finer run held at the standard op."""
    key = (item.name, round(v, 6))
    standard = runner.run([(item, v)], keep_op=True)[key][0]
    fine = runner.run([(item, v)], step=CHECK_STEP_PS, reltol=CHECK_RELTOL)[key][0]
    held = runner.run([(item, v)], step=CHECK_STEP_PS, reltol=CHECK_RELTOL, held=True)[key][0]
    return standard, fine, held


def test_step_check_held_at_the_standard_operating_point(majority):
    print("inversion: MAJIxp5 R B rise at 0.5635 V has no direct -40 C op at reltol 1e-5; started from a warmer "
          "op it runs, and held at the standard op it gives the same g")
    runner, items = majority
    standard, fine, held = step_check_runs(runner, items["B", "rise"], 0.5635)
    print(f"inversion: g standard {standard:.4f} ps, finer {fine:.5f} ps, finer held {held:.5f} ps")
    assert np.isfinite(standard) and np.isfinite(fine) and np.isfinite(held)
    assert 0 < abs(held - standard) < 0.05
    assert abs(held - fine) < 0.001
    cold = [(window.vdd, aid) for session, window, aid, converged, _ in
            (entry for simulator in runner.simulators.values() for entry in simulator.started)
            if converged and session.temp == -40.0]
    assert (0.5635, "warm 25") in cold


def test_held_and_direct_operating_points_agree(majority):
    print("inversion: where the finer op converges (MAJIxp5 R A rise at 0.55 V), holding it at the standard op "
          "gives the same g")
    runner, items = majority
    standard, fine, held = step_check_runs(runner, items["A", "rise"], 0.55)
    print(f"inversion: g standard {standard:.4f} ps, finer {fine:.5f} ps, finer held {held:.5f} ps")
    assert abs(held - fine) < 0.001
    assert abs(fine - standard) > 0.001


def test_step_check_that_fails_both_ways_stays_a_miss(majority):
    print("inversion: at 0.50 V the -40 C op of MAJIxp5 R B fails at the standard reltol too, so nothing is held "
          "and the root stays out of the map")
    runner, items = majority
    standard, fine, held = step_check_runs(runner, items["B", "rise"], 0.50)
    assert np.isnan(standard) and np.isnan(fine) and np.isnan(held)
    root = Root(0.45, 0.55, line=0.5, bisection=0.5, slope=60.0)
    assert judge(root) == ["step check not run"] and not root.passed
