# Characterisation bookkeeping tests
import numpy as np
import pytest

from cornerwatch import kitlib
from cornerwatch.characterise import (
    CANDIDATES, arc_value, batch_error, kept_states, record_cost, stops, first_estimates, needs_search, new_design, playback_entry, sessions_for,
    dip_summary, slowest_where, stale, state_key, within_coverage,
)
from cornerwatch.config import Domain
from cornerwatch.logic import find_arcs, truth_table
from cornerwatch.ngspice import plan_window
from cornerwatch.store import QUANTITIES

LADDER = (-40.0, -15.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
DOMAIN = Domain(0.40, 0.90, -40.0, 125.0, 5.0, 320.0, 0.72, 46.08, LADDER)
AOI22 = "AOI22xp5_ASAP7_75t_R"
AOI22_INPUTS = ("A1", "A2", "B1", "B2")
XOR2 = "XOR2xp5_ASAP7_75t_R"

# Query point, four close neighbours, a fifth nearest and a far one
HERE = (0.60, 25.0, 40.0, 5.0)
NEAR = [(0.61, 25.0, 42.0, 5.2), (0.59, 25.0, 38.0, 4.8), (0.60, 25.0, 44.0, 5.0), (0.62, 25.0, 40.0, 4.6)]
FIFTH = (0.70, 50.0, 80.0, 10.0)
FAR = (0.90, 125.0, 320.0, 46.08)


def pin_design(cell, function, inputs, pin):
    table = {vector: (value,) for vector, value in truth_table(function, inputs).items()}
    arcs = [arc for arc in find_arcs(cell, inputs, ("Y",), table) if arc.related_pin == pin]
    return new_design(cell, "tt", pin, arcs, inputs, ("Y",), table, DOMAIN)


def aoi22_design():
    return pin_design(AOI22, "!((A1 * A2) + (B1 * B2))", AOI22_INPUTS, "A1")


def result(rise, fall, rise_slew=10.0, fall_slew=9.0):
    return {"Y": {"rise_delay": rise, "fall_delay": fall, "rise_slew": rise_slew, "fall_slew": fall_slew}}


# Arc values

def test_arc_value_takes_the_slower_state_in_both_orders():
    design = aoi22_design()
    arc = design.arcs[0]
    first, second = arc.side_states[0], arc.side_states[1]
    print(f"arc value: slower of {state_key(first)} and {state_key(second)}, in both orders")
    assert arc_value(arc, {first: result(31.0, 20.0), second: result(30.0, 25.0)}, "cell_rise") == 31.0
    assert arc_value(arc, {first: result(30.0, 20.0), second: result(31.0, 25.0)}, "cell_rise") == 31.0
    assert arc_value(arc, {first: result(30.0, 26.0), second: result(31.0, 25.0)}, "cell_fall") == 26.0
    assert arc_value(arc, {first: result(30.0, 25.0), second: result(31.0, 26.0)}, "cell_fall") == 26.0
    slews = {first: result(30.0, 25.0, 12.0, 7.0), second: result(30.0, 25.0, 11.0, 8.0)}
    assert arc_value(arc, slews, "rise_transition") == 12.0
    assert arc_value(arc, slews, "fall_transition") == 8.0


@pytest.mark.parametrize("slower", [0, 1])
def test_majority_arc_takes_its_slower_state(slower):
    design = pin_design("MAJIxp5_ASAP7_75t_R", "!((A * B) + (A * C) + (B * C))", ("A", "B", "C"), "B")
    (arc,) = design.arcs
    assert (arc.when, len(arc.side_states)) == (None, 2)
    states = list(arc.side_states)
    print(f"arc value: MAJIxp5 B takes {state_key(states[slower])}, the slower of its two states")
    measured = {states[slower]: result(44.0, 40.0, 30.0, 21.0), states[1 - slower]: result(41.0, 43.0, 31.0, 20.0)}
    assert [arc_value(arc, measured, quantity) for quantity in QUANTITIES] == [44.0, 43.0, 31.0, 21.0]


def test_arc_value_failed_state_gives_nan():
    design = aoi22_design()
    arc = design.arcs[0]
    first, second = arc.side_states[0], arc.side_states[1]
    print("arc value: a failed side state gives NaN, first or second")
    assert np.isnan(arc_value(arc, {first: {"failed": "no crossing"}, second: result(30.0, 25.0)}, "cell_rise"))
    assert np.isnan(arc_value(arc, {first: result(30.0, 25.0), second: {"failed": "no crossing"}}, "cell_rise"))


def test_arc_value_skips_states_not_simulated():
    design = aoi22_design()
    arc = design.arcs[0]
    print("arc value: states not simulated are skipped")
    assert arc_value(arc, {arc.side_states[2]: result(27.0, 21.0)}, "cell_rise") == 27.0
    assert arc_value(arc, {arc.side_states[1]: result(27.0, 21.0), arc.side_states[2]: result(26.0, 22.0)},
                     "cell_fall") == 22.0
    assert np.isnan(arc_value(arc, {}, "cell_rise"))


# Kernel searches

@pytest.mark.parametrize("count, search", [(119, False), (120, True), (121, True)])
def test_kernel_search_after_half_again(count, search):
    print(f"kernel: {count} points after a search at 80 {'searches' if search else 'keeps the kernel'}")
    design = aoi22_design()
    key = ("A1->Y", "cell_rise")
    assert needs_search(design, key, 80)
    design.searched[key] = 80
    assert needs_search(design, key, count) == search
    assert needs_search(design, key, 81, final=True)


class Fitted:
    def __init__(self, samples):
        self.samples = samples


def test_stale_design():
    print("kernel: a design is stale while any surface holds more points than its last search")
    design = aoi22_design()
    design.surfaces = {("A1->Y", "cell_rise"): Fitted(112), ("A1->Y", "cell_fall"): Fitted(112)}
    design.searched = {("A1->Y", "cell_rise"): 112, ("A1->Y", "cell_fall"): 80}
    assert stale(design)
    design.searched[("A1->Y", "cell_fall")] = 112
    assert not stale(design)
    design.searched = {("A1->Y", "cell_rise"): 80, ("A1->Y", "cell_fall"): 112}
    assert stale(design)


# Sessions

def test_sessions_group_by_state_and_temperature():
    design = aoi22_design()
    states = design.states
    design.points = [(0.6, 25.0, 20.0, 2.0), (0.7, 25.0, 40.0, 4.0), (0.5, 25.0, 80.0, 8.0),
                     (0.6, 100.0, 20.0, 2.0), (0.8, 100.0, 40.0, 4.0), (0.9, 100.0, 10.0, 1.0)]
    design.measured = [{} for _ in design.points]

    # Ask for every state at even points and one state at odd points
    sessions, owners = sessions_for(design, list(range(6)), lambda i: states if i % 2 == 0 else [states[1]])
    expected = [(states[0], 25.0, [0, 2]), (states[0], 100.0, [4]),
                (states[1], 25.0, [0, 1, 2]), (states[1], 100.0, [3, 4, 5]),
                (states[2], 25.0, [0, 2]), (states[2], 100.0, [4])]
    print(f"sessions: {[(state_key(s.state), s.temp, len(s.windows)) for s in sessions]}")
    assert len(sessions) == 6
    assert [(state, members) for state, members in owners] == [(state, members) for state, _, members in expected]
    for session, (state, temp, members) in zip(sessions, expected):
        assert (session.cell, session.process, session.pin) == (AOI22, "tt", "A1")
        assert session.state == state and session.temp == temp
        assert session.outputs == design.outputs[state]
        assert [(w.vdd, w.slew, w.load) for w in session.windows] == \
            [(design.points[i][0], design.points[i][2], design.points[i][3]) for i in members]

    # Plan each window from the kit estimate of its point
    point = design.points[5]
    delay, slew = first_estimates(AOI22, design, point)
    assert sessions[3].windows[2] == plan_window(point[0], point[2], point[3], delay, slew)


class ConstantSurface:
    def __init__(self, value):
        self.value = value

    def evaluate(self, points):
        return np.full(len(points), self.value)


def test_sessions_use_largest_surface_estimate_in_both_orders():
    print("sessions: windows from the largest surface delay and slew, in both orders")
    for rise, fall in ((30.0, -50.0), (-50.0, 30.0)):
        design = aoi22_design()
        design.points = [(0.6, 25.0, 20.0, 2.0)]
        design.measured = [{}]
        design.surfaces = {("A1->Y", "cell_rise"): ConstantSurface(rise),
                           ("A1->Y", "cell_fall"): ConstantSurface(fall),
                           ("A1->Y", "rise_transition"): ConstantSurface(12.0),
                           ("A1->Y", "fall_transition"): ConstantSurface(17.0)}
        sessions, _ = sessions_for(design, [0], lambda i: [design.states[0]])
        assert sessions[0].windows[0] == plan_window(0.6, 20.0, 2.0, 50.0, 17.0)


def test_first_estimates_scale_kit_tables():
    print("first estimates: slowest kit delay and slew at 0.5 V, scaled by (0.7 / 0.5)^2")
    design = aoi22_design()
    delay, slew = first_estimates(AOI22, design, (0.5, 25.0, 40.0, 5.0))
    delays = [kitlib.kit_estimate(AOI22, "Y", "A1", edge, 40.0, 5.0) for edge in ("rise", "fall")]
    slews = [kitlib.kit_slew_estimate(AOI22, "Y", "A1", edge, 40.0, 5.0) for edge in ("rise", "fall")]
    assert delay == pytest.approx(max(delays) * 1.96, rel=1e-12)
    assert slew == pytest.approx(max(slews) * 1.96, rel=1e-12)


def coverage_design(points):
    """Two good points and a third whose first side state failed."""
    design = aoi22_design()
    states = design.states
    design.points = list(points)
    good = {state: result(30.0, 25.0) for state in states}
    design.measured = [dict(good), dict(good), {states[0]: {"failed": "ngspice: op failed"}}]
    return design


def test_candidates_kept_inside_covered_range():
    print("characterise: candidates beyond the temperatures where every run failed are dropped")
    design = coverage_design([(0.5, -40.0, 20.0, 1.0), (0.8, 50.0, 40.0, 2.0), (0.6, 100.0, 40.0, 2.0)])
    candidates = np.column_stack([np.full(CANDIDATES, 0.6), np.linspace(-40.0, 125.0, CANDIDATES),
                                  np.full(CANDIDATES, 30.0), np.full(CANDIDATES, 1.5)])
    kept = within_coverage(design, candidates)
    assert kept[:, 1].min() == -40.0 and kept[:, 1].max() <= 50.0
    assert len(kept) < CANDIDATES

    # Keep every candidate when too few would be left
    design.points[1] = (0.8, -39.0, 40.0, 2.0)
    assert len(within_coverage(design, candidates)) == CANDIDATES


def test_candidates_untouched_without_failures_beyond():
    print("characterise: no candidate is dropped when no failed point lies beyond the good ones")
    design = coverage_design([(0.5, -40.0, 20.0, 1.0), (0.8, 125.0, 40.0, 2.0), (0.6, 50.0, 40.0, 2.0)])
    candidates = np.column_stack([np.linspace(0.40, 0.90, CANDIDATES), np.linspace(-40.0, 125.0, CANDIDATES),
                                  np.full(CANDIDATES, 30.0), np.full(CANDIDATES, 1.5)])
    assert len(within_coverage(design, candidates)) == CANDIDATES


class Fixed:
    """A surface that returns given values at the playback points."""

    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)

    def evaluate(self, points):
        return self.values[:len(points)]


def playback_arc():
    design = aoi22_design()
    return design.arcs[0], design.states


def test_worst_playback_point_in_both_orders():
    arc, states = playback_arc()
    points = [(0.5, 25.0, 20.0, 1.0), (0.6, 50.0, 40.0, 2.0)]
    names = ["sobol 0", "corner 0"]
    measured = [{state: result(100.0, 100.0, 100.0, 100.0) for state in states} for _ in points]
    for order in ((104.0, 102.0), (102.0, 104.0)):
        surfaces = {(arc.name, q): Fixed(order if q == "cell_rise" else (100.0, 100.0)) for q in QUANTITIES}
        entry = playback_entry(arc, surfaces, points, measured, names)
        where = names[order.index(104.0)]
        print(f"characterise: worst playback point found at {where} with the fits {order}")
        assert entry["worst"] == pytest.approx(0.8) and entry["quantity"] == "cell_rise"
        assert entry["point"]["name"] == where and entry["point"]["fit_ps"] == 104.0
        assert entry["cell_fall"] == 0.0


def test_worst_quantity_in_both_orders():
    arc, states = playback_arc()
    points = [(0.5, 25.0, 20.0, 1.0)]
    measured = [{state: result(100.0, 100.0, 100.0, 100.0) for state in states}]
    for worse, better in (("rise_transition", "fall_transition"), ("fall_transition", "rise_transition")):
        fits = {worse: (106.0,), better: (103.0,)}
        surfaces = {(arc.name, q): Fixed(fits.get(q, (100.0,))) for q in QUANTITIES}
        entry = playback_entry(arc, surfaces, points, measured, ["sobol 0"])
        print(f"characterise: {worse} at 1.2 bound units beats {better} at 0.6")
        assert entry["quantity"] == worse and entry["worst"] == pytest.approx(1.2)


def test_playback_without_a_simulated_point_has_no_figure():
    arc, states = playback_arc()
    points = [(0.5, 25.0, 20.0, 1.0)]
    measured = [{states[0]: {"failed": "ngspice: op failed"}}]
    surfaces = {(arc.name, q): Fixed((100.0,)) for q in QUANTITIES}
    print("characterise: an arc whose playback points all failed has no figure and a failed case")
    entry = playback_entry(arc, surfaces, points, measured, ["DR-4"], cases=["DR-4"])
    assert all(entry[q] is None for q in QUANTITIES) and entry["failed"] == 1
    assert entry["DR-4"] == {q: None for q in QUANTITIES}


# Stop test

@pytest.mark.parametrize("errors, stop", [((0.39, 0.39), True), ((0.39, 0.41), False), ((0.41, 0.39), False),
                                          ((0.39,), False), ((0.2, None), False), ((0.9, 0.1, 0.2), True)])
def test_stop_on_two_batch_errors_under_the_share(errors, stop):
    print(f"stop test: batch errors {errors} {'stop' if stop else 'go on'} below the cap")
    assert stops(list(errors), 200, 320) == stop


@pytest.mark.parametrize("errors", [(), (5.0, 3.0), (None,)])
def test_stop_at_the_cap_whatever_the_errors(errors):
    print(f"stop test: a pin at its cap stops with batch errors {errors}")
    assert stops(list(errors), 320, 320)
    assert stops(list(errors), 321, 320)
    assert not stops(list(errors), 319, 320)


def batch_design(fits, measured_rise):
    design = pin_design("INVx1_ASAP7_75t_R", "!A", ("A",), "A")
    (arc,) = design.arcs
    (state,) = arc.side_states
    design.points = [(0.5, 25.0, 20.0, 1.0), (0.6, 50.0, 40.0, 2.0)]
    design.measured = [{state: result(rise, 100.0, 100.0, 100.0)} for rise in measured_rise]
    design.surfaces = {(arc.name, q): Fixed(fits if q == "cell_rise" else (100.0, 100.0)) for q in QUANTITIES}
    return design


def test_batch_error_is_the_worst_point_in_both_orders():
    for fits in ((104.0, 100.0), (100.0, 104.0)):
        print(f"stop test: batch error with cell_rise fits {fits} against 100 ps is 0.8")
        assert batch_error(batch_design(fits, (100.0, 100.0)), [0, 1]) == pytest.approx(0.8)
    print("stop test: the error of one point is against its own measurement (2 ps floor below 40 ps)")
    assert batch_error(batch_design((21.0, 100.0), (20.0, 100.0)), [0]) == pytest.approx(0.5)


def test_batch_error_without_a_measured_point_is_none():
    design = batch_design((100.0, 100.0), (100.0, 100.0))
    (state,) = design.states
    design.measured[1] = {state: {"failed": "no crossing"}}
    print("stop test: a batch whose only point failed has no error and cannot stop a pin")
    assert batch_error(design, [1]) is None
    assert batch_error(design, [0, 1]) == 0.0


# Side-state pruning

def majority_design(values_by_point):
    """MAJIxp5 R pin B with its two states; values_by_point holds (first state, second state) in ps, the
    same for every quantity."""
    design = pin_design("MAJIxp5_ASAP7_75t_R", "!((A * B) + (A * C) + (B * C))", ("A", "B", "C"), "B")
    first, second = design.states
    design.points = [(0.5, 25.0, 20.0, 1.0)] * len(values_by_point)
    design.measured = [{first: result(a, a, a, a), second: result(b, b, b, b)}
                       for a, b in values_by_point]
    return design, first, second


def test_pruning_keeps_a_state_slowest_at_one_point():
    design, first, second = majority_design([(100.0, 50.0), (100.0, 50.0), (40.0, 60.0)])
    print("pruning: a state slowest at one of three points is kept")
    assert kept_states(design, range(3)) == [first, second]


@pytest.mark.parametrize("gap, kept", [(0.59, True), (0.61, False)])
def test_pruning_margin(gap, kept):
    # 100 ps slowest: one bound unit is 5 ps
    design, first, second = majority_design([(100.0, 100.0 - 5.0 * gap)])
    print(f"pruning: a state {gap} bound units under the slowest is {'kept' if kept else 'dropped'}")
    assert kept_states(design, range(1)) == ([first, second] if kept else [first])


def test_pruning_picks_the_slowest_in_both_orders():
    for values, slowest in (((100.0, 80.0), 0), ((80.0, 100.0), 1)):
        design, first, second = majority_design([values])
        print(f"pruning: values {values} keep only state {slowest}")
        assert kept_states(design, range(1)) == [(first, second)[slowest]]


def test_pruning_keeps_a_state_slowest_in_one_quantity():
    design, first, second = majority_design([(100.0, 80.0)])
    design.measured[0][second]["Y"]["fall_slew"] = 101.0
    print("pruning: a state slowest only in fall_transition is kept")
    assert kept_states(design, range(1)) == [first, second]


def test_pruning_keeps_a_state_with_a_failed_point():
    design, first, second = majority_design([(100.0, 50.0), (100.0, 50.0)])
    design.measured[1][second] = {"failed": "no crossing"}
    print("pruning: a state far under the slowest but failed at one point is kept")
    assert kept_states(design, range(2)) == [first, second]


# Where each side state is the slowest

def test_slowest_where_in_both_orders():
    # Point 0 at 0.5 V: first state slower; point 1 at 0.8 V: second state slower; then swapped
    for values, states in ((((100.0, 50.0), (40.0, 60.0)), (0, 1)), (((50.0, 100.0), (60.0, 40.0)), (1, 0))):
        design, first, second = majority_design(list(values))
        design.points = [(0.5, -40.0, 10.0, 1.0), (0.8, 125.0, 200.0, 8.0)]
        summary = slowest_where(design.arcs[0], design.points, design.measured)
        at_low = state_key((first, second)[states[0]])
        at_high = state_key((first, second)[states[1]])
        print(f"slowest state: values {values} give {at_low} at 0.5 V and {at_high} at 0.8 V")
        assert summary["cell_rise"][at_low] == {"count": 1, "v": [0.5, 0.5, 0.5], "t": [-40.0, -40.0, -40.0],
                                                "slew": [10.0, 10.0, 10.0], "load": [1.0, 1.0, 1.0]}
        assert summary["cell_rise"][at_high]["v"] == [0.8, 0.8, 0.8]


def test_slowest_where_gives_range_and_median():
    design, first, second = majority_design([(100.0, 50.0), (90.0, 50.0), (80.0, 50.0)])
    design.points = [(0.4, 0.0, 5.0, 1.0), (0.6, 25.0, 20.0, 2.0), (0.9, 125.0, 320.0, 4.0)]
    entry = slowest_where(design.arcs[0], design.points, design.measured)["fall_transition"]
    print(f"slowest state: one state slowest at three points gives {entry}")
    assert list(entry) == [state_key(first)]
    assert entry[state_key(first)]["t"] == [0.0, 25.0, 125.0]
    assert entry[state_key(first)]["slew"] == [5.0, 20.0, 320.0]


def test_slowest_where_skips_failed_and_missing_states():
    design, first, second = majority_design([(100.0, 50.0), (40.0, 60.0), (40.0, 60.0)])
    design.measured[1][first] = {"failed": "no crossing"}
    del design.measured[2][first]
    summary = slowest_where(design.arcs[0], design.points, design.measured)
    print(f"slowest state: a failed and a missing state leave one point: {summary['cell_fall']}")
    assert summary["cell_fall"] == {state_key(first): summary["cell_fall"][state_key(first)]}
    assert summary["cell_fall"][state_key(first)]["count"] == 1


def test_slowest_where_garbled_result_fails():
    design, first, second = majority_design([(100.0, 50.0)])
    del design.measured[0][second]["Y"]["rise_delay"]
    print("slowest state: a result without its delay fails")
    with pytest.raises(KeyError):
        slowest_where(design.arcs[0], design.points, design.measured)


# Cost table

def test_cost_rows_by_hand(tmp_path):
    path = tmp_path / "reports" / "full" / "cost.md"
    print("cost: 5400 core-seconds is 1.50 core-hours, one row a run under one header")
    record_cost(path, "tt", ["BUFx2_ASAP7_75t_R"], 612.4, 5400.0, 2048, 16)
    record_cost(path, "ss", ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"], 100.0, 360.0, 10, 0, "tcp://10.0.0.2:8786")
    lines = path.read_text().splitlines()
    assert sum(line.startswith("| run | process |") for line in lines) == 1
    assert lines[-2] == "| tt | tt | buffer 1 | 2048 | 16 | 612 | 1.50 | local pool |"
    assert lines[-1] == "| ss | ss | buffer 1, mapping 1 | 10 | 0 | 100 | 0.10 | tcp://10.0.0.2:8786 |"


# Dips before an edge

def with_dips(design, dips_by_point):
    """Give each point's first state the (rise, fall) dips in percent of the supply; the second state none."""
    first, second = design.states
    for measured, (rise, fall) in zip(design.measured, dips_by_point):
        measured[first]["Y"].update(rise_dip=rise, fall_dip=fall)
        measured[second]["Y"].update(rise_dip=0.0, fall_dip=0.0)
    return design


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_dip_count_and_deepest_in_both_orders(order):
    design, _, _ = majority_design([(100.0, 50.0), (100.0, 50.0), (100.0, 50.0)])
    points = [(0.4, -40.0, 5.0, 0.5), (0.45, -40.0, 6.0, 0.8), (0.7, 25.0, 20.0, 1.0)]
    dips = [(0.0, 3.0), (7.5, 1.0)]
    picked = [order[0], order[1], 2]
    design.points = [points[k] for k in picked]
    with_dips(design, [dips[order[0]], dips[order[1]], (0.0, 0.0)])
    summary = dip_summary(design.arcs[0], design.points, design.measured)
    print(f"dips: points in order {order} give {summary}")
    assert summary == {"points": 2, "deepest_pct": 7.5, "at": [0.45, -40.0, 6.0, 0.8]}


def test_dips_skip_failed_states_and_count_none():
    design, first, _ = majority_design([(100.0, 50.0), (100.0, 50.0)])
    with_dips(design, [(0.0, 0.0), (0.0, 0.0)])
    assert dip_summary(design.arcs[0], design.points, design.measured) == {"points": 0, "deepest_pct": 0.0, "at": None}
    design.measured[1][first] = {"failed": "no crossing"}
    print("dips: a failed state adds no dip")
    assert dip_summary(design.arcs[0], design.points, design.measured)["points"] == 0


def test_dips_of_a_garbled_result_fail():
    design, _, _ = majority_design([(100.0, 50.0)])
    print("dips: a result without its dips fails")
    with pytest.raises(KeyError):
        dip_summary(design.arcs[0], design.points, design.measured)


# A pin's points do not depend on its job

TINY = {"first": 8, "round": 8, "cap": 32, "playback": 2}


def tiny_run(cells, tmp_path):
    from cornerwatch.characterise import Characteriser
    from cornerwatch.spice import Simulator
    characteriser = Characteriser(cells, "tt", TINY, workers=2, build=tmp_path / "build")
    characteriser.simulator = Simulator(characteriser.thresholds, workers=2, cache=tmp_path / "cache",
                                        runs=tmp_path / "runs")
    designs = characteriser.run()
    return {(design.cell, design.pin): design for design in designs}


def test_pin_points_alone_and_beside_other_cells(tmp_path):
    print("characterise: INVx1 R A at a tiny budget alone and beside BUFx2 R")
    alone = tiny_run(["INVx1_ASAP7_75t_R"], tmp_path)
    beside = tiny_run(["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"], tmp_path)
    first, second = alone["INVx1_ASAP7_75t_R", "A"], beside["INVx1_ASAP7_75t_R", "A"]
    print(f"characterise: {len(first.points)} points alone, {len(second.points)} beside, batch errors "
          f"{first.batch_errors} and {second.batch_errors}")
    assert len(first.points) > TINY["first"] + 16
    assert first.points == second.points
    assert first.batch_errors == second.batch_errors
