# Liberty writer tests
import re
import subprocess

import numpy as np
import pytest

from cornerwatch import kitlib, liberty
from cornerwatch.arcs import sdf_condition
from cornerwatch.config import Corner, Domain, corner_by_name
from cornerwatch.errors import CornerwatchError
from cornerwatch.liberty import (
    INTERPOLATION_FILE, MAX_AXIS_POINTS, CellModel, cell_model, format_library, grid_errors, interpolation_key, parse_state,
    read_interpolation, refine_grid, write_libraries,
)
from cornerwatch.report import check_pending
from cornerwatch.sampling import first_design
from cornerwatch.store import QUANTITIES, Source
from cornerwatch.surface import fit_surface, save_surfaces

SLEWS = [5.0, 10.0, 20.0]
LOADS = [1.0, 2.0, 4.0]

# Curvature that puts the 10-20 ps slew interval at 0.2 bound units under the 2 ps floor
FLOOR_K = 0.016

# Same on a 1000 ps offset, where the 5 percent side applies:
# 25 k = 0.2 * 0.05 * (1001 + 225 k) at the edge midpoint (15 ps, 1 fF)
RELATIVE_K = 0.2 * 0.05 * 1001 / (25 - 0.2 * 0.05 * 225)


def edge_error(k, offset):
    """Bound units at the edge midpoint (15 ps, 1 fF) of k s^2 + l + offset."""
    return k * 100 / 4 / max(0.05 * (offset + k * 225 + 1), 2.0)


def slew_curve(k, offset=0.0):
    return lambda slews, loads: offset + k * np.asarray(slews) ** 2 + np.asarray(loads)


def load_curve(k):
    return lambda slews, loads: np.asarray(slews) / 10 + k * np.asarray(loads) ** 2


# Grid errors

def test_grid_errors_by_hand():
    print("grid errors of k s^2 + l and s/10 + k l^2 under the floor")
    k = 0.01

    # Take the midpoint error (b - a)^2 / 4 over the 2 ps floor
    worst_1, _ = grid_errors(slew_curve(k), SLEWS, LOADS)
    assert worst_1 == pytest.approx([k * 25 / 4 / 2, k * 100 / 4 / 2], rel=1e-9)
    _, worst_2 = grid_errors(load_curve(k), SLEWS, LOADS)
    assert worst_2 == pytest.approx([k * 1 / 4 / 2, k * 4 / 4 / 2], rel=1e-9)


def test_grid_errors_relative_side():
    print("grid errors on a 1000 ps offset, 5 percent side")
    k = 0.3
    worst_1, _ = grid_errors(slew_curve(k, 1000.0), SLEWS, LOADS)

    # Find the worst at the edge midpoint on the smallest load
    first = k * 25 / 4 / (0.05 * (1000 + k * 7.5 ** 2 + 1))
    second = k * 100 / 4 / (0.05 * (1000 + k * 15.0 ** 2 + 1))
    assert worst_1 == pytest.approx([first, second], rel=1e-9)


# Grid refinement

@pytest.mark.parametrize("k, offset", [(FLOOR_K, 0.0), (RELATIVE_K, 1000.0)])
def test_refine_just_over_and_just_under(k, offset):
    print(f"refine: k {k:.5f} on offset {offset:g}, just over and just under 0.2")
    assert 0.2 < edge_error(k * 1.001, offset) < 0.201
    index_1, _, worst = refine_grid([slew_curve(k * 1.001, offset)], SLEWS, LOADS)
    assert index_1 == [5.0, 10.0, 15.0, 20.0]
    assert worst < 0.2
    index_1, _, worst = refine_grid([slew_curve(k * 0.999, offset)], SLEWS, LOADS)
    assert index_1 == SLEWS
    assert 0.199 < worst < 0.2
    assert worst == pytest.approx(edge_error(k * 0.999, offset), rel=1e-9)


def test_refine_floor_worst_by_hand():
    print("refine: interpolation worst after the split, by hand")
    k = FLOOR_K * 1.001
    _, _, worst = refine_grid([slew_curve(k)], SLEWS, LOADS)
    assert worst == pytest.approx(k * 25 / 4 / 2, rel=1e-9)


def test_refine_inserts_in_the_right_axis():
    print("refine: slew curvature splits slew only, load curvature splits load only")
    index_1, index_2, _ = refine_grid([slew_curve(FLOOR_K * 1.001)], SLEWS, LOADS)
    print(f"  slew curvature: index_1 {index_1}, index_2 {index_2}")
    assert index_1 == [5.0, 10.0, 15.0, 20.0]
    assert index_2 == LOADS

    # Put 0.2 bound units on the 2-4 fF interval: k * 4 / 4 / 2
    index_1, index_2, _ = refine_grid([load_curve(0.4 * 1.001)], SLEWS, LOADS)
    print(f"  load curvature: index_1 {index_1}, index_2 {index_2}")
    assert index_1 == SLEWS
    assert index_2 == [1.0, 2.0, 3.0, 4.0]


def test_refine_takes_worst_surface_in_both_orders():
    print("refine: the worse of two surfaces decides, in both orders")
    flat = slew_curve(0.0)
    curved = slew_curve(FLOOR_K * 1.001)
    for evaluators in ([flat, curved], [curved, flat]):
        index_1, _, _ = refine_grid(evaluators, SLEWS, LOADS)
        assert index_1 == [5.0, 10.0, 15.0, 20.0]


def kink(at, k, rising):
    """k (s - at)^2 on one side of the kink, zero on the other."""
    def evaluate(slews, loads):
        gap = np.asarray(slews) - at if rising else at - np.asarray(slews)
        return k * np.maximum(gap, 0.0) ** 2
    return evaluate


def test_refine_axis_cap_takes_worst_first():
    print(f"refine: {MAX_AXIS_POINTS - 1} points take one point, in the worst interval, in both orders")

    # Miss by 4 ps on the wide interval and 1 ps at the kink, both over
    top = MAX_AXIS_POINTS - 1
    index = [float(s) for s in range(top - 1)] + [float(top)]
    index_1, _, _ = refine_grid([kink(top - 3.0, 4.0, True)], index, LOADS)
    assert len(index_1) == MAX_AXIS_POINTS
    assert index_1 == index[:-1] + [top - 1.0, float(top)]

    # Mirror the grid so the worst interval comes first
    index = [0.0] + [float(s) for s in range(2, top + 1)]
    index_1, _, _ = refine_grid([kink(3.0, 4.0, False)], index, LOADS)
    assert len(index_1) == MAX_AXIS_POINTS
    assert index_1 == [0.0, 1.0] + index[1:]


def test_refine_axis_cap():
    print(f"refine: an axis of {MAX_AXIS_POINTS} points takes no point")
    index = [float(s) for s in range(MAX_AXIS_POINTS - 1)] + [float(MAX_AXIS_POINTS)]
    index_1, _, worst = refine_grid([kink(MAX_AXIS_POINTS - 3.0, 4.0, True)], index, LOADS)
    assert index_1 == index
    assert worst > 0.2


# Table lookup

GRID_1 = [1.0, 2.0, 4.0]
GRID_2 = [0.0, 1.0, 3.0]

# f(x, y) = x y + 2 x + y^2 at the grid; corners 2, 14, 8 and 29 all differ
VALUES = [[2.0, 4.0, 14.0],
          [4.0, 7.0, 19.0],
          [8.0, 13.0, 29.0]]


@pytest.mark.parametrize("x, y, expected, where", [
    # Weights 0.5, 0.5 on 7, 13, 19, 29
    (3.0, 2.0, 17.0, "last interval of both axes"),
    # Weights 0.75, 0.75: 7/16 + 3*13/16 + 3*19/16 + 9*29/16
    (3.5, 2.5, 22.75, "last interval, off centre"),
    # Along x at y = 1: 7 + 3*3 = 16; at y = 3: 19 + 3*5 = 34; along y: 16 + 1.5*18 = 43
    (5.0, 4.0, 43.0, "above both axes"),
    # At y = 0: 2 - 2 = 0; at y = 1: 4 - 3 = 1; along y: 0 - 1 = -1
    (0.0, -1.0, -1.0, "below both axes"),
    # At y = 1: 4 - 1.5 = 2.5; at y = 3: 14 - 2.5 = 11.5; along y: 2.5 + 2*9 = 20.5
    (0.5, 5.0, 20.5, "below x, above y"),
    # At y = 1: 7 + 1.25*6 = 14.5; at y = 3: 19 + 1.25*10 = 31.5; along y: 14.5 + 0.75*17 = 27.25
    (4.5, 2.5, 27.25, "above x, last interval of y"),
    (4.0, 3.0, 29.0, "last corner"),
])
def test_lookup_grid_by_hand(x, y, expected, where):
    print(f"lookup at ({x}, {y}), {where}: {expected}")
    assert kitlib.lookup_grid(GRID_1, GRID_2, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_lookup_grid_arrays():
    print("lookup of several points at once")
    result = kitlib.lookup_grid(GRID_1, GRID_2, VALUES, np.array([3.0, 5.0, 0.0]), np.array([2.0, 4.0, -1.0]))
    assert np.allclose(result, [17.0, 43.0, -1.0], rtol=0, atol=1e-12)


# Side states

def test_parse_state():
    print("side state A21B20B11")
    assert parse_state("A21B20B11", ["A2", "B2", "B1"]) == (("A2", 1), ("B2", 0), ("B1", 1))
    assert parse_state("none", []) == ()


@pytest.mark.parametrize("name", ["A21B2xB11", "A21B20", "A21B20B110", "B20A21B11", "A2B20B11"])
def test_parse_state_garbled(name):
    with pytest.raises(CornerwatchError, match=f"side state {name} does not fit") as caught:
        parse_state(name, ["A2", "B2", "B1"])
    print(f"garbled side state stops: {caught.value}")


# Library text

def constant_tables(index_1, index_2, base):
    shape = (len(index_1), len(index_2))
    return {quantity: np.full(shape, base + step) for step, quantity in enumerate(QUANTITIES)}


def figures(worst):
    return {quantity: worst for quantity in QUANTITIES}


def arc_entry(name, related_pin, sense, when=None):
    return {"name": name, "output": "Y", "related_pin": related_pin, "sense": sense, "when": when}


def small_models():
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    refined = slews[:2] + [15.0] + slews[2:]
    buffer = CellModel("BUFx2_ASAP7_75t_R", 0.08748, ["A"], ["Y"], {"Y": "A"}, 46.08, {"A": (0.52, 0.49)},
                       [(arc_entry("A->Y", "A", "positive_unate"), slews, loads,
                         constant_tables(slews, loads, 12.0), figures(0.1))])
    xor = CellModel("XOR2xp5_ASAP7_75t_R", 0.1458, ["A", "B"], ["Y"], {"Y": "(A ^ B)"}, 46.08,
                    {"A": (0.61, 0.58), "B": (0.63, 0.60)},
                    [(arc_entry("A->Y:pos", "A", "positive_unate", "!B"), refined, loads,
                      constant_tables(refined, loads, 15.0), figures(0.15)),
                     (arc_entry("A->Y:neg", "A", "negative_unate", "B"), slews, loads,
                      constant_tables(slews, loads, 16.0), figures(0.12)),
                     (arc_entry("B->Y:pos", "B", "positive_unate", "!A"), slews, loads,
                      constant_tables(slews, loads, 17.0), figures(0.1)),
                     (arc_entry("B->Y:neg", "B", "negative_unate", "A"), slews, loads,
                      constant_tables(slews, loads, 18.0), figures(0.1))])
    return [buffer, xor]


def test_library_text():
    print("library text: one template per grid shape, each arc written")
    header = kitlib.read_header(kitlib.find_cell("BUFx2_ASAP7_75t_R"))
    text = format_library("cornerwatch_R_tt_0p70v_25c", corner_by_name("tt_0p70v_25c"), header, small_models())
    assert text.count("lu_table_template (") == 2
    assert "lu_table_template (delay_template_7x7)" in text
    assert "lu_table_template (delay_template_8x7)" in text
    assert text.count("timing ()") == 5
    assert 'when : "!B";\n        sdf_cond : "~B";' in text
    assert text.count("sdf_cond") == text.count("when :")
    assert "nom_voltage : 0.7;" in text and "nom_temperature : 25;" in text
    assert text.count("{") == text.count("}")


def test_opensta_reads_library(tmp_path):
    header = kitlib.read_header(kitlib.find_cell("BUFx2_ASAP7_75t_R"))
    path = tmp_path / "cornerwatch_R_tt_0p70v_25c.lib"
    path.write_text(format_library("cornerwatch_R_tt_0p70v_25c", corner_by_name("tt_0p70v_25c"), header,
                                   small_models()))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path.name}\n"
                      "puts \"cells [llength [get_lib_cells cornerwatch_R_tt_0p70v_25c/*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-exit", script.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    output = run.stdout + run.stderr
    print(f"OpenSTA: {output.strip().splitlines()[-1] if output.strip() else '(no output)'}")
    assert run.returncode == 0, output
    assert not re.search(r"Warning|Error", output), output
    assert "cells 2" in output


# Cell models

def write_cell_surfaces(build, cell):
    path = build / "surfaces" / "tt" / "R" / f"{cell}.json"
    path.parent.mkdir(parents=True)
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    metadata = {"cell": cell, "process": "tt", "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "A"},
                "index_1": [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], "index_2": loads, "arcs": [], "starts": []}
    save_surfaces(path, {}, metadata)


@pytest.mark.parametrize("vdd, temp", [(0.95, 25.0), (0.9001, 25.0), (0.3999, 25.0), (0.7, 125.01), (0.7, -40.01)])
def test_cell_model_refuses_corner_outside_domain(tmp_path, vdd, temp):
    write_cell_surfaces(tmp_path, "BUFx2_ASAP7_75t_R")
    corner = Corner("tt_hot_corner", "tt", vdd, temp)
    with pytest.raises(CornerwatchError, match="corner tt_hot_corner .* outside") as caught:
        cell_model("BUFx2_ASAP7_75t_R", corner, tmp_path)
    print(f"corner outside the domain stops: {caught.value}")


@pytest.mark.parametrize("vdd, temp", [(0.9, 125.0), (0.4, -40.0)])
def test_cell_model_accepts_domain_edge(tmp_path, vdd, temp):
    print(f"corner on the domain edge {vdd} V, {temp} C")
    write_cell_surfaces(tmp_path, "BUFx2_ASAP7_75t_R")
    model, left_out = cell_model("BUFx2_ASAP7_75t_R", Corner("edge", "tt", vdd, temp), tmp_path)
    assert model.name == "BUFx2_ASAP7_75t_R"
    assert model.max_capacitance == 46.08
    assert model.timing == [] and left_out == []


# Cells left out whole

def passed_arc(name, related_pin, sense, when=None):
    return dict(arc_entry(name, related_pin, sense, when), status="passed", reasons=[],
                coverage={"v": [0.4, 0.9], "t": [-40.0, 125.0]})


def write_fitted_cell(build, cell, inputs, arcs, budget=None, process="tt"):
    """Surfaces of a smooth made-up delay for every arc, so that tables can be written."""
    domain = Domain(0.40, 0.90, -40.0, 125.0, 5.0, 320.0, 0.72, 46.08, (-40.0, 25.0, 125.0))
    points = first_design(domain, 24, 5)
    v, t, slew, load = points.T
    values = 20.0 * (0.5 / (v - 0.15)) * (1 + 0.001 * t) + 0.1 * slew + 2.0 * load
    surfaces = {}
    for arc in arcs:
        for quantity in QUANTITIES:
            name = f"{arc['name']}/{quantity}"
            surfaces[name] = fit_surface(points, values, domain, name)
    metadata = {"cell": cell, "process": process, "inputs": inputs, "outputs": ["Y"], "functions": {"Y": "A"},
                "index_1": [5.0, 20.0, 80.0, 320.0], "index_2": [0.72, 5.76, 46.08], "arcs": arcs,
                "budget": budget or {}, "starts": []}
    path = build / "surfaces" / process / "R" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    save_surfaces(path, surfaces, metadata)


def test_cell_with_one_arc_left_out_is_absent(tmp_path, monkeypatch):
    print("liberty: a cell with one missed arc is left out whole, its passing arcs too")
    missed = dict(passed_arc("A->Y:neg", "A", "negative_unate", "B"), status="missed",
                  reasons=["playback worst 0.71 bound units"])
    write_fitted_cell(tmp_path, "BUFx2_ASAP7_75t_R", ["A"], [passed_arc("A->Y", "A", "positive_unate")])
    write_fitted_cell(tmp_path, "XOR2xp5_ASAP7_75t_R", ["A", "B"],
                      [passed_arc("A->Y:pos", "A", "positive_unate", "!B"), missed,
                       passed_arc("B->Y:pos", "B", "positive_unate", "!A"),
                       passed_arc("B->Y:neg", "B", "negative_unate", "A")])

    # Stand in for the ngspice capacitance runs
    measured = []

    def capacitance(cells, corner, build, thresholds, workers=None, metadata_of=None):
        measured.append(list(cells))
        return {cell: {"A": (0.5, 0.5), "B": (0.6, 0.6)} for cell in cells}
    monkeypatch.setattr(liberty, "measure_capacitance", capacitance)

    written, left_out = write_libraries(["BUFx2_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"],
                                        [corner_by_name("tt_0p70v_25c")], "unit", build=tmp_path)
    text = written[0].read_text()
    assert "cell (BUFx2_ASAP7_75t_R)" in text
    assert "XOR2xp5" not in text
    assert measured == [["BUFx2_ASAP7_75t_R"]]
    assert left_out == [("XOR2xp5_ASAP7_75t_R", "tt_0p70v_25c", "A->Y:neg", "playback worst 0.71 bound units")]


def test_cell_left_out_when_an_arc_misses_the_corner(tmp_path):
    print("liberty: an arc whose points do not cover the corner leaves its cell out")
    narrow = dict(passed_arc("A->Y", "A", "positive_unate"), coverage={"v": [0.4, 0.9], "t": [-40.0, 100.0]})
    write_fitted_cell(tmp_path, "BUFx2_ASAP7_75t_R", ["A"], [narrow])
    model, left_out = cell_model("BUFx2_ASAP7_75t_R", Corner("hot", "tt", 0.7, 125.0), tmp_path)
    assert model is None
    assert left_out == [("A->Y", "fitted points do not cover hot")]
    model, left_out = cell_model("BUFx2_ASAP7_75t_R", Corner("warm", "tt", 0.7, 100.0), tmp_path)
    assert model.name == "BUFx2_ASAP7_75t_R" and left_out == []


# Tables past the interpolation share

class Made:
    """A surface made up of a function of slew and load at any corner."""

    def __init__(self, function):
        self.function = function

    def evaluate(self, points):
        points = np.asarray(points, dtype=float)
        return self.function(points[:, 2], points[:, 3])


def step(slews, loads):
    # A 40 ps step at 12.34 ps: no grid interpolates across it within the share
    return np.where(np.asarray(slews) < 12.34, 20.0, 60.0) + np.asarray(loads)


def write_made_up(tmp_path, monkeypatch, function):
    arcs = [passed_arc("A->Y", "A", "positive_unate")]
    metadata = {"cell": "BUFx2_ASAP7_75t_R", "process": "tt", "inputs": ["A"], "outputs": ["Y"],
                "functions": {"Y": "A"}, "index_1": SLEWS, "index_2": LOADS, "arcs": arcs}
    surfaces = {f"A->Y/{quantity}": Made(function) for quantity in QUANTITIES}
    source = Source("surfaces", tmp_path / "made-up.json", "made-up run", "none")
    monkeypatch.setattr(liberty, "require_cell_surfaces",
                        lambda cell, process, set_name, build, budget=None: (surfaces, metadata, source))
    monkeypatch.setattr(liberty, "cell_surfaces",
                        lambda cell, process, set_name, build, root=None, budget=None: (surfaces, metadata, source))
    monkeypatch.setattr(liberty, "load_domain", lambda low, high: Domain(0.4, 0.9, -40.0, 125.0, 5.0, 20.0, 1.0, 4.0))
    monkeypatch.setattr(liberty, "measure_capacitance",
                        lambda cells, corner, build, thresholds, workers=None, metadata_of=None:
                        {cell: {"A": (0.5, 0.5)} for cell in cells})
    write_libraries(["BUFx2_ASAP7_75t_R"], [corner_by_name("tt_0p70v_25c")], "unit", build=tmp_path)
    return read_interpolation(tmp_path / "lib" / "unit" / INTERPOLATION_FILE)


def test_table_past_the_share_is_printed_and_needs_its_row(tmp_path, monkeypatch, capsys):
    print("liberty: a step in slew that no grid can follow is printed by table and needs a pending row")
    recorded = write_made_up(tmp_path, monkeypatch, step)
    output = capsys.readouterr().out
    past = recorded["cornerwatch_R_tt_0p70v_25c"]["past"]
    assert [miss["table"] for miss in past] == list(QUANTITIES)
    assert all(miss["grid"][0] <= MAX_AXIS_POINTS and miss["grid"][1] == 3 and miss["figure"] > 0.2 for miss in past)
    for miss in past:
        assert (f"interpolation past its share of 0.2 in cornerwatch_R_tt_0p70v_25c: BUFx2_ASAP7_75t_R A->Y "
                f"{miss['table']} {miss['figure']:.3f} bound units on a {miss['grid'][0]} x 3 grid") in output
    keys = {interpolation_key("unit", miss): "past" for miss in past}
    assert "interpolation:unit/cornerwatch_R_tt_0p70v_25c/BUFx2_ASAP7_75t_R/A->Y/cell_rise" in keys
    assert len(check_pending("unit", keys, {}, "interpolation")) == 4
    assert check_pending("unit", keys, dict(keys), "interpolation") == []


def test_table_just_inside_the_share_gives_no_row(tmp_path, monkeypatch, capsys):
    print("liberty: a table just inside the share on the kit grid is neither printed nor listed")
    recorded = write_made_up(tmp_path, monkeypatch, slew_curve(FLOOR_K * 0.999))
    entry = recorded["cornerwatch_R_tt_0p70v_25c"]
    assert entry["past"] == [] and 0.199 < entry["worst"] < 0.2
    assert "past its share" not in capsys.readouterr().out
    row = {"interpolation:unit/cornerwatch_R_tt_0p70v_25c/BUFx2_ASAP7_75t_R/A->Y/cell_rise": "past"}
    assert len(check_pending("unit", {}, row, "interpolation")) == 1


def test_missing_or_garbled_interpolation_figures_fail(tmp_path):
    print("liberty: the report cannot read interpolation figures that are missing or garbled")
    with pytest.raises(CornerwatchError, match="no interpolation figures"):
        read_interpolation(tmp_path / INTERPOLATION_FILE)
    (tmp_path / INTERPOLATION_FILE).write_text('{"cornerwatch_R_tt_0p70v_25c": {"worst": 0.1}}')
    with pytest.raises(CornerwatchError, match="garbled interpolation figures of cornerwatch_R_tt_0p70v_25c"):
        read_interpolation(tmp_path / INTERPOLATION_FILE)
    (tmp_path / INTERPOLATION_FILE).write_text('{"cornerwatch_R_tt_0p70v_25c": ')
    with pytest.raises(CornerwatchError, match="garbled interpolation figures"):
        read_interpolation(tmp_path / INTERPOLATION_FILE)


def test_inserted_point_goes_to_the_bend():
    print("refine: a bend at 13 ps inside the 10-20 ps interval takes its point at the bend, not at 15 ps")
    bend = lambda slews, loads: 30.0 * np.maximum(np.asarray(slews) - 13.0, 0.0) + np.asarray(loads)
    index_1, _, worst = refine_grid([bend], SLEWS, LOADS)
    print(f"  index_1 {index_1}, worst {worst:.3f}")
    assert 12.5 <= index_1[2] <= 13.5
    assert index_1[:2] == SLEWS[:2] and index_1[-1] == SLEWS[-1]


# SDF conditions

@pytest.mark.parametrize("when, condition", [("!B", "~B"), ("A", "A"), ("(A1 * !B2) + B1", "(A1&~B2) | B1"),
                                             ("!A * !B + A * B", "~A&~B | A&B"), ("(B*!CI)", "(B&~CI)")])
def test_sdf_condition_beside_when(when, condition):
    print(f"liberty: when {when} has sdf_cond {condition}")
    assert sdf_condition(when) == condition


def test_sdf_condition_of_a_garbled_when_fails():
    print("liberty: a when with a character that SDF cannot take fails")
    with pytest.raises(CornerwatchError, match="no SDF form"):
        sdf_condition("A ^ B")
