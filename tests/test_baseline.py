# Baseline file tests
import json
import shutil
import tomllib
import zipfile

import numpy as np
import pytest

from cornerwatch import baseline, kit, liberty, store
from cornerwatch.baseline import AGREEMENT_PS, AGREEMENT_RELATIVE, misses, write_baseline, write_baselines
from cornerwatch.cli import mapping_cells_missing
from cornerwatch.config import ROOT, Corner, Domain, corner_by_name, load_job
from cornerwatch.errors import CornerwatchError
from cornerwatch.kitlib import lookup_grid
from cornerwatch.liberty import cell_model, write_libraries
from cornerwatch.report import sources_section
from cornerwatch.sampling import first_design
from cornerwatch.store import (
    BASELINES, FORMAT_VERSION, QUANTITIES, baseline_path, cell_surfaces, load_arrays, read_baseline, run_record,
    source_rows, surface_path,
)
from cornerwatch.surface import fit_surface, load_surfaces, save_surfaces
from test_liberty import passed_arc

BUFFER = "BUFx2_ASAP7_75t_R"
BUDGET = {"first": 8, "round": 4, "cap": 16, "playback": 4}
DOMAIN = Domain(0.40, 0.90, -40.0, 125.0, 5.0, 320.0, 0.72, 46.08, (-40.0, 25.0, 125.0))
OFFSET = {"tt": 0.0, "ss": 40.0, "ff": -15.0}
EDGE = Corner("tt_0p90v_25c", "tt", 0.90, 25.0)
CORNERS = [corner_by_name("tt_0p70v_25c"), EDGE, corner_by_name("ss_0p63v_100c"), corner_by_name("ff_0p77v_0c")]


def job(processes=("tt",)):
    return {"set": "probe", "cells": [BUFFER], "corners": [corner.name for corner in CORNERS],
            "processes": list(processes), "budget": BUDGET}


def made_up_delay(points, process, quantity):
    v, t, slew, load = np.asarray(points).T
    scale = 1.0 + 0.1 * QUANTITIES.index(quantity)
    return scale * (20.0 * (0.5 / (v - 0.15)) * (1 + 0.002 * t) + 0.1 * slew + 2.0 * load) + OFFSET[process]


def write_surfaces(build, process, run="made-up run", cell=BUFFER, extra=None):
    """Surfaces of a smooth made-up delay, one offset a process, in a surface file like a run's."""
    points = first_design(DOMAIN, 40, 11)
    surfaces = {}
    for quantity in QUANTITIES:
        name = f"A->Y/{quantity}"
        surfaces[name] = fit_surface(points, made_up_delay(points, process, quantity), DOMAIN, name)
    metadata = {"cell": cell, "process": process, "flavour": kit.flavour_of(cell), "family": "buffer", "budget": BUDGET,
                "failures": [], "starts": [], "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "A"},
                "index_1": [5.0, 20.0, 80.0, 320.0], "index_2": [0.72, 5.76, 46.08],
                "arcs": [dict(passed_arc("A->Y", "A", "positive_unate"), points=40,
                              playback={"worst": 0.1})],
                "run": run_record(run, cell, kit.prepare(cell, build), process, "0" * 40), **(extra or {})}
    path = surface_path(cell, process, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    save_surfaces(path, surfaces, metadata)
    return surfaces


@pytest.fixture
def places(tmp_path, monkeypatch):
    """A build folder and a baseline folder, the latter standing for the committed baselines/."""
    monkeypatch.setattr(store, "BASELINES", tmp_path / "baselines")
    return tmp_path / "build", tmp_path / "baselines"


@pytest.fixture
def no_capacitance_runs(monkeypatch):
    monkeypatch.setattr(liberty, "measure_capacitance", lambda cells, corner, build, thresholds, workers=None,
                        metadata_of=None: {cell: {"A": (0.61, 0.59)} for cell in cells})


def written(build, root, processes=("tt",)):
    """Characterised surfaces, their libraries at the job's corners, and the baseline written from them."""
    for process in processes:
        write_surfaces(build, process)
    corners = [corner for corner in CORNERS if corner.process in processes]
    write_libraries([BUFFER], corners, "probe", build=build, budget=BUDGET)
    return write_baselines(job(processes), corners, build, root)


def tables(model):
    (entry,) = model.timing
    return entry[1], entry[2], entry[3]


# Round trip

def test_round_trip_agrees_off_the_fitted_points(tmp_path, places, no_capacitance_runs):
    build, root = places
    (entry,) = written(build, root)
    print(f"baseline: {entry.path.name} holds {entry.size} bytes, largest table difference {entry.worst_ps:.2e} ps")
    original, _ = load_surfaces(surface_path(BUFFER, "tt", build))
    rebuilt, meta = read_baseline(entry.path)
    assert meta["run"]["name"] == "made-up run" and meta["arcs"][0]["sdf_cond"] is None

    # Move a fitted point along each axis in turn, and take random points of the box too
    fitted = first_design(DOMAIN, 40, 11)[:6]
    steps = np.array([0.013, 7.7, 3.1, 0.37])
    points = [fitted + np.eye(4)[axis] * steps[axis] for axis in range(4)]
    points.append(first_design(DOMAIN, 64, 99))
    points = np.vstack(points)
    for name, surface in original.items():
        expected, got = surface.evaluate(points), rebuilt[name].evaluate(points)
        difference = np.abs(got - expected)
        print(f"baseline: {name} off the fitted points differs by at most {difference.max():.2e} ps")
        assert np.all((difference <= AGREEMENT_PS) | (difference <= AGREEMENT_RELATIVE * np.abs(expected)))


def test_starts_and_dips_kept(tmp_path, places, no_capacitance_runs):
    print("baseline: a run's record of the start aids and an arc's dips are kept")
    build, root = places
    (entry,) = written(build, root)
    _, meta = read_baseline(entry.path)
    assert meta["starts"] == []

    # Record started runs and dips in the run's surface file, and write the baseline again
    starts = [{"pin": "A", "state": "none", "at": [0.4, -40.0, 5.0, 1.0], "aid": "klu", "converged": True, "reason": ""},
              {"pin": "A", "state": "none", "at": [0.4, -40.0, 9.0, 1.0], "aid": None, "converged": False,
               "reason": "dc: no start"}]
    dips = {"points": 2, "deepest_pct": 9.5, "at": [0.41, -40.0, 5.2, 0.75]}
    path = surface_path(BUFFER, "tt", build)
    document = json.loads(path.read_text())
    document["metadata"]["starts"] = starts
    document["metadata"]["arcs"][0]["dips"] = dips
    path.write_text(json.dumps(document))
    (entry,) = write_baselines(job(("tt",)), [corner for corner in CORNERS if corner.process == "tt"], build, root)
    _, meta = read_baseline(entry.path)
    assert meta["starts"] == starts and meta["arcs"][0]["dips"] == dips


def test_a_version_1_file_is_read_with_its_warm_starts(good_file):
    seeded = [{"pin": "A", "state": "none", "at": [0.4, -40.0, 5.0, 1.0], "from": 25.0, "converged": True}]

    def older(arrays):
        meta = json.loads(str(arrays["meta"]))
        del meta["starts"]
        meta["seeded"] = seeded
        arrays["meta"] = np.array(json.dumps(meta))
        arrays["version"] = np.array(1)
    rewrite(good_file, older)
    _, meta = read_baseline(good_file)
    print(f"baseline: a file of version 1 reads its warm starts as {meta['starts']}")
    assert [(entry["aid"], entry["converged"]) for entry in meta["starts"]] == [("warm 25", True)]


def test_agreement_limits(tmp_path):
    class Fixed:
        def __init__(self, value):
            self.value = value

        def evaluate(self, points):
            return np.full(len(points), self.value)

    metadata = {"process": "tt", "index_1": [5.0, 20.0], "index_2": [1.0, 2.0],
                "arcs": [{"name": "A->Y"}]}
    corners = [corner_by_name("tt_0p70v_25c")]

    def judge(expected, got):
        original = {f"A->Y/{q}": Fixed(expected) for q in QUANTITIES}
        rebuilt = {f"A->Y/{q}": Fixed(expected) for q in QUANTITIES}
        rebuilt["A->Y/cell_fall"] = Fixed(got)
        return misses(original, rebuilt, metadata, [], corners)[2]

    print("baseline: 0.0011 ps on 1 ps misses both parts of the agreement; 0.0009 ps does not")
    assert judge(1.0, 1.0011) == ["A->Y/cell_fall"]
    assert judge(1.0, 0.9989) == ["A->Y/cell_fall"]
    assert judge(1.0, 1.0009) == []
    print("baseline: 0.0011 ps on 100 ps is within 0.01 %, 0.011 ps is not")
    assert judge(100.0, 100.0011) == []
    assert judge(100.0, 100.011) == ["A->Y/cell_fall"]

    print("baseline: the largest difference is reported whichever surface holds it")
    for first, second in ((0.0005, 0.0008), (0.0008, 0.0005)):
        original = {f"A->Y/{q}": Fixed(10.0) for q in QUANTITIES}
        rebuilt = dict(original, **{"A->Y/cell_rise": Fixed(10.0 + first), "A->Y/cell_fall": Fixed(10.0 + second)})
        worst_ps, worst_relative, past = misses(original, rebuilt, metadata, [], corners)
        assert past == [] and worst_ps == pytest.approx(0.0008) and worst_relative == pytest.approx(0.00008)


def test_surface_past_the_agreement_is_kept_in_float64(tmp_path, places, no_capacitance_runs, monkeypatch):
    print("baseline: with no difference allowed, every surface is widened and still read back")
    monkeypatch.setattr(baseline, "AGREEMENT_PS", -1.0)
    monkeypatch.setattr(baseline, "AGREEMENT_RELATIVE", -1.0)
    build, root = places
    write_surfaces(build, "tt")
    write_libraries([BUFFER], CORNERS[:2], "probe", build=build, budget=BUDGET)
    with pytest.raises(CornerwatchError, match="still miss the agreement in float64"):
        write_baselines(job(), CORNERS[:2], build, root)
    assert not baseline_path(BUFFER, "tt", "probe", root).exists()

    monkeypatch.setattr(baseline, "AGREEMENT_PS", 0.0)
    monkeypatch.setattr(baseline, "AGREEMENT_RELATIVE", 0.0)
    (entry,) = write_baselines(job(), CORNERS[:2], build, root)
    arrays = load_arrays(entry.path)
    assert sorted(entry.wide) == sorted(f"A->Y/{q}" for q in QUANTITIES)
    assert arrays["surface0_targets"].dtype == np.float64 and arrays["pin0_inputs"].dtype == np.float64
    assert entry.worst_ps == 0.0


def test_writer_needs_the_run_liberty(tmp_path):
    print("baseline: a cell whose libraries were never written is refused")
    build = tmp_path / "build"
    write_surfaces(build, "tt")
    with pytest.raises(CornerwatchError, match="run the liberty stage of the job first"):
        write_baselines(job(), CORNERS[:2], build, tmp_path / "baselines")
    print("baseline: a garbled record of the written libraries is refused")
    (build / "lib" / "probe").mkdir(parents=True)
    (build / "lib" / "probe" / "cells.json").write_text('{"cornerwatch_R_tt_0p70v_25c": ')
    with pytest.raises(CornerwatchError, match="garbled record of the written libraries"):
        write_baselines(job(), CORNERS[:2], build, tmp_path / "baselines")


def test_cell_on_one_process_of_two_is_refused_without_its_library(tmp_path, places, no_capacitance_runs):
    """A cell with tt surfaces only is written into the tt libraries of a tt and ss job (DR-55), so a baseline
    stage that finds no library record of it is refused, as on a job of tt alone."""
    build, root = places
    write_surfaces(build, "tt")
    (build / "lib" / "probe").mkdir(parents=True)
    (build / "lib" / "probe" / store.RECORD_FILE).write_text("{}")
    for processes in (("tt", "ss"), ("tt",)):
        print(f"baseline: BUFx2 R on tt of a {' and '.join(processes)} job, in no library, is refused")
        with pytest.raises(CornerwatchError, match="no library of the job holds it; run the liberty stage first"):
            write_baselines(job(processes), CORNERS, build, root)
    print("baseline: once the tt libraries of the tt and ss job hold it, its file is written with their grids")
    write_libraries([BUFFER], [corner for corner in TT_SS if corner.process == "tt"], "probe", build=build,
                    budget=BUDGET)
    (entry,) = write_baselines(job(("tt", "ss")), TT_SS, build, root)
    assert entry.process == "tt" and entry.path == baseline_path(BUFFER, "tt", "probe", root)
    _, metadata = read_baseline(entry.path)
    assert {corner for _, corner in metadata["stored_grids"]} == {c.name for c in TT_SS if c.process == "tt"}


TT_SS = [corner for corner in CORNERS if corner.process in ("tt", "ss")]


def grid_less_tt_file_then_ss(build, root):
    """BUFx2 R characterised on tt of a tt and ss job (its file written with no grids), then on ss in a later
    session, and the libraries of both written: the tt part from its file, the ss part from its surfaces."""
    write_surfaces(build, "tt")
    # Written as the rule before DR-55 wrote it: a cell on some model files only was in no library
    write_baseline(BUFFER, "tt", "probe", TT_SS, {}, build, root, written=False)
    surface_path(BUFFER, "tt", build).unlink()
    write_surfaces(build, "ss")
    paths, _ = write_libraries([BUFFER], TT_SS, "probe", build=build, budget=BUDGET)
    return baseline_path(BUFFER, "tt", "probe", root), paths


def test_file_written_before_its_cell_gets_grids_and_capacitance(tmp_path, places, no_capacitance_runs, monkeypatch):
    build, root = places
    path, paths = grid_less_tt_file_then_ss(build, root)
    with np.load(path, allow_pickle=False) as archive:
        before = {name: archive[name] for name in archive.files if name != "meta"}
    assert not read_baseline(path)[1]["grids"]
    print("baseline: the ss run's baseline stage writes ss from its surfaces and completes the tt file")
    entries = write_baselines(job(("tt", "ss")), TT_SS, build, root)
    assert sorted((entry.process, entry.path == path) for entry in entries) == [("ss", False), ("tt", True)]
    completed = next(entry for entry in entries if entry.process == "tt")
    assert completed.worst_ps == 0.0 and completed.points == {"A": 40} and completed.completed
    report = (build / "reports" / "probe" / "baseline.md").read_text()
    assert "1 files had been written before their cell was in any library" in report
    assert f"{BUFFER} on tt." in report
    _, meta = read_baseline(path)
    tt_corners = {corner.name for corner in TT_SS if corner.process == "tt"}
    assert {corner for _, corner in meta["stored_grids"]} == tt_corners
    assert {corner: values["A"] for corner, (_, values) in meta["stored_capacitance"].items()} == \
        {corner: (0.61, 0.59) for corner in tt_corners}
    with np.load(path, allow_pickle=False) as archive:
        for name, values in before.items():
            assert archive[name].dtype == values.dtype and np.array_equal(archive[name], values), name
    print("baseline: the surfaces' arrays are kept bit for bit; the libraries written again run no ngspice "
          "and refine no grid, and the tt ones equal those written before")
    texts = [path.read_text() for path in paths]
    surface_path(BUFFER, "ss", build).unlink()
    monkeypatch.setattr(liberty, "measure_capacitance", lambda *args, **kwargs: pytest.fail("ngspice run"))
    monkeypatch.setattr(liberty, "refine_grid", lambda *args, **kwargs: pytest.fail("grid refined again"))
    again, _ = write_libraries([BUFFER], TT_SS, "probe", build=build, budget=BUDGET)
    # The ss libraries now come from the ss file's float32 surfaces, not the run's, so only tt is compared
    tt_paths = [number for number, corner in enumerate(TT_SS) if corner.process == "tt"]
    assert [again[number].read_text() for number in tt_paths] == [texts[number] for number in tt_paths]
    print("baseline: a file that holds its grids is left as it is")
    assert baseline.complete_baseline(BUFFER, "tt", "probe", TT_SS, store.liberty_records("probe", build), root) is None


@pytest.mark.parametrize("change", ["run", "path", "grid"])
def test_file_is_not_completed_from_another_source(tmp_path, places, no_capacitance_runs, change):
    build, root = places
    path, _ = grid_less_tt_file_then_ss(build, root)
    record_file = build / "lib" / "probe" / store.RECORD_FILE
    records = json.loads(record_file.read_text())
    entry = records["cornerwatch_R_tt_0p70v_25c"][BUFFER]
    if change == "run":
        entry["run"] = "another run"
    elif change == "path":
        entry["path"] = str(tmp_path / "elsewhere.npz")
    else:
        entry["grids"]["A->Y"][0] = entry["grids"]["A->Y"][0][::-1]
    record_file.write_text(json.dumps(records))
    original = path.read_bytes()
    print(f"baseline: a library record with another {change} completes nothing and stops the stage")
    message = "index grids must be rising" if change == "grid" else "not from the baseline of"
    with pytest.raises(CornerwatchError, match=message):
        write_baselines(job(("tt", "ss")), TT_SS, build, root)
    assert path.read_bytes() == original


# Bad files

@pytest.fixture
def good_file(places, no_capacitance_runs):
    (entry,) = written(*places)
    return entry.path


def rewrite(path, change):
    with np.load(path, allow_pickle=False) as archive:
        arrays = {key: archive[key] for key in archive.files}
    change(arrays)
    path.unlink()
    np.savez_compressed(path, **arrays)


def change_meta(key, value):
    def change(arrays):
        meta = json.loads(str(arrays["meta"]))
        meta[key] = value
        arrays["meta"] = np.array(json.dumps(meta))
    return change


def drop_meta(key):
    def change(arrays):
        meta = json.loads(str(arrays["meta"]))
        del meta[key]
        arrays["meta"] = np.array(json.dumps(meta))
    return change


def drop(key):
    return lambda arrays: arrays.pop(key)


def put(key, value):
    def change(arrays):
        arrays[key] = value
    return change


def nan_target(arrays):
    values = arrays["surface1_targets"].copy()
    values[3] = np.nan
    arrays["surface1_targets"] = values


BAD = {
    "wrong version": (put("version", np.array(FORMAT_VERSION + 1)), r"field version: format version 3"),
    "missing record of the aids": (drop_meta("starts"), r"field meta.starts: starts is missing"),
    "garbled record of an aid": (change_meta("starts", [{"pin": "A", "state": "none", "at": [0.4, -40.0, 5.0, 1.0],
                                                          "aid": "gmin", "converged": True, "reason": ""}]),
                                 r"field meta.starts: starts\[0\] records no known start aid"),
    "missing array": (drop("surface2_kernel"), r"field surface2_kernel: missing"),
    "misshapen array": (lambda a: a.update(pin0_inputs=a["pin0_inputs"][:, :3]), r"field pin0_inputs: shape \(\d+, 3\)"),
    "non-finite value": (nan_target, r"field surface1_targets: holds a non-finite value"),
    "object array": (put("surface0_box", np.array([{"v_min": 0.4}], dtype=object)),
                     r"field surface0_box: holds an object array"),
    "missing meta field": (drop_meta("arcs"), r"field meta.arcs: missing"),
    "pin the kit lacks": (change_meta("inputs", ["Z"]), r"field meta.inputs: BUFx2_ASAP7_75t_R has no pin 'Z'"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_field_stops_with_file_and_field(good_file, case):
    change, message = BAD[case]
    print(f"baseline: {case} stops naming the file and the field")
    rewrite(good_file, change)
    with pytest.raises(CornerwatchError, match=message) as caught:
        read_baseline(good_file)
    assert str(good_file) in str(caught.value)


def test_truncated_and_garbled_files_stop(good_file):
    data = good_file.read_bytes()
    print("baseline: a file cut in half stops")
    good_file.write_bytes(data[:len(data) // 2])
    with pytest.raises(CornerwatchError, match=f"{good_file}: not a baseline file, truncated or garbled"):
        read_baseline(good_file)
    print("baseline: a file of other bytes stops")
    good_file.write_bytes(b"\x93NUMPY garbled" * 50)
    with pytest.raises(CornerwatchError, match=f"{good_file}: not a baseline file"):
        read_baseline(good_file)


def test_member_garbled_inside_the_archive_stops(good_file):
    print("baseline: one garbled member of a whole archive stops with its field")
    with zipfile.ZipFile(good_file) as archive:
        members = {name: archive.read(name) for name in archive.namelist()}
    members["surface0_kernel.npy"] = members["surface0_kernel.npy"][:40]
    with zipfile.ZipFile(good_file, "w") as archive:
        for name, data in members.items():
            archive.writestr(name, data)
    with pytest.raises(CornerwatchError, match="field surface0_kernel"):
        read_baseline(good_file)


def test_cell_that_the_kit_lacks_stops(good_file):
    print("baseline: a file of a cell that the kit lacks stops with its name")
    other = good_file.with_name("BUFx99_ASAP7_75t_R.npz")
    shutil.copy(good_file, other)
    rewrite(other, change_meta("cell", "BUFx99_ASAP7_75t_R"))
    with pytest.raises(CornerwatchError, match=r"field meta.cell: BUFx99_ASAP7_75t_R is not a cell of the kit"):
        read_baseline(other)
    print("baseline: a file whose cell is not its name stops")
    rewrite(good_file, change_meta("cell", "INVx1_ASAP7_75t_R"))
    with pytest.raises(CornerwatchError, match="field meta.cell: 'INVx1_ASAP7_75t_R' is not the cell"):
        read_baseline(good_file)


def test_bad_baseline_writes_no_library(tmp_path, good_file):
    print("baseline: a garbled baseline stops the liberty stage and no library is written in its place")
    build = tmp_path / "fresh"
    good_file.write_bytes(b"garbled")
    with pytest.raises(CornerwatchError, match="not a baseline file"):
        write_libraries([BUFFER], CORNERS[:1], "probe", build=build, budget=BUDGET)
    assert not (build / "lib").exists()


# Choosing build/ or the baseline

def test_build_is_taken_before_the_baseline(tmp_path, places, no_capacitance_runs):
    build, root = places
    written(build, root)
    print("baseline: a cell in both build/surfaces and the baseline is taken from build/surfaces")
    surfaces_file = surface_path(BUFFER, "tt", build)
    assert cell_surfaces(BUFFER, "tt", "probe", build, root, BUDGET)[2].kind == "surfaces"
    (row,) = source_rows("probe", [BUFFER], ["tt"], build, root, BUDGET)
    assert row[2].startswith("surfaces") and row[3] == "made-up run"

    print("baseline: with build/surfaces gone, the baseline is taken and its run named")
    surfaces_file.unlink()
    found = cell_surfaces(BUFFER, "tt", "probe", build, root, BUDGET)
    assert found[2].kind == "baseline" and found[2].run == "made-up run"
    (row,) = source_rows("probe", [BUFFER], ["tt"], build, root, BUDGET)
    assert row[2].startswith("baseline") and row[3] == "made-up run" and row[5] == "none"


def test_report_names_source_and_run(tmp_path, places, no_capacitance_runs, monkeypatch):
    build, root = places
    written(build, root)
    text = sources_section(job(), [BUFFER], ["tt"], build)
    assert "| BUFx2_ASAP7_75t_R | tt | surfaces" in text
    surface_path(BUFFER, "tt", build).unlink()
    text = sources_section(job(), [BUFFER], ["tt"], build)
    print(text)
    assert "| BUFx2_ASAP7_75t_R | tt | baseline" in text and "made-up run" in text


def test_each_process_takes_its_own_source(tmp_path, places, no_capacitance_runs):
    build, root = places
    written(build, root, ("tt", "ss", "ff"))
    print("baseline: ss in build/ only, tt and ff in the baseline only, each library from its own process")
    for process in ("tt", "ff"):
        surface_path(BUFFER, process, build).unlink()
    shutil.rmtree(root / "probe" / "ss")
    fresh = write_surfaces(build, "ss", run="second ss run")
    for corner in CORNERS:
        if corner.vdd == 0.90:
            continue
        model, missed = cell_model(BUFFER, corner, build, "probe", BUDGET)
        assert not missed
        index_1, index_2, values = tables(model)
        slews, loads = np.meshgrid(index_1, index_2, indexing="ij")
        points = np.column_stack([np.full(slews.size, corner.vdd), np.full(slews.size, corner.temp),
                                  slews.ravel(), loads.ravel()])
        expected = made_up_delay(points, corner.process, "cell_rise").reshape(slews.shape)
        print(f"baseline: {corner.name} from {model.source.kind}, cell_rise within "
              f"{np.abs(values['cell_rise'] - expected).max():.3f} ps of its own process's delay")
        assert model.source.kind == ("surfaces" if corner.process == "ss" else "baseline")
        assert np.allclose(values["cell_rise"], expected, rtol=0.0, atol=4.0)
    assert fresh


def test_corner_on_the_box_edge_from_baseline_as_from_surfaces(tmp_path, places, no_capacitance_runs):
    build, root = places
    written(build, root)
    print("baseline: tt 0.90 V 25 C, on the edge of the domain box, is written from the baseline as from surfaces")
    from_surfaces, _ = cell_model(BUFFER, EDGE, build, "probe", BUDGET)
    surface_path(BUFFER, "tt", build).unlink()
    from_baseline, _ = cell_model(BUFFER, EDGE, build, "probe", BUDGET)
    assert from_baseline.source.kind == "baseline"
    first, second = tables(from_surfaces), tables(from_baseline)
    assert first[0] == second[0] and first[1] == second[1]
    for quantity in QUANTITIES:
        difference = np.abs(first[2][quantity] - second[2][quantity])
        assert np.all((difference <= AGREEMENT_PS) | (difference <= AGREEMENT_RELATIVE * np.abs(first[2][quantity])))


def test_stored_grid_and_capacitance_are_used(tmp_path, places, no_capacitance_runs, monkeypatch):
    build, root = places
    written(build, root)
    surface_path(BUFFER, "tt", build).unlink()
    print("baseline: the libraries are written from the baseline with no capacitance run")
    monkeypatch.setattr(liberty, "measure_capacitance", lambda *args, **kwargs: pytest.fail("ngspice run"))
    monkeypatch.setattr(liberty, "refine_grid", lambda *args, **kwargs: pytest.fail("grid refined again"))
    paths, _ = write_libraries([BUFFER], CORNERS[:2], "probe", build=build, budget=BUDGET)
    assert "capacitance : 0.61;" in paths[0].read_text()


def test_stored_grid_of_another_supply_is_not_used(tmp_path, places, no_capacitance_runs):
    build, root = places
    written(build, root)
    surface_path(BUFFER, "tt", build).unlink()
    print("baseline: a corner of a stored name at another supply takes no stored grid or capacitance")
    moved = Corner("tt_0p70v_25c", "tt", 0.71, 25.0)
    _, meta = read_baseline(baseline_path(BUFFER, "tt", "probe", root))
    assert liberty.stored_at(meta, ("grids", ("A->Y", "tt_0p70v_25c")), moved) is None
    assert liberty.stored_at(meta, ("grids", ("A->Y", "tt_0p70v_25c")), CORNERS[0]) is not None


# Digests

def test_digest_that_differs_is_named(tmp_path, places, no_capacitance_runs, monkeypatch):
    build, root = places
    written(build, root)
    surface_path(BUFFER, "tt", build).unlink()
    print("baseline: digests that match are not named")
    (row,) = source_rows("probe", [BUFFER], ["tt"], build, root, BUDGET)
    assert row[5] == "none"
    print("baseline: a changed model file is named, and the baseline is still read")
    real = store.current_digests
    monkeypatch.setattr(store, "current_digests",
                        lambda cell, process, build=kit.BUILD: dict(real(cell, process, build), model="0" * 64))
    (row,) = source_rows("probe", [BUFFER], ["tt"], build, root, BUDGET)
    assert row[0] == BUFFER and row[5] == "model"
    model, _ = cell_model(BUFFER, CORNERS[0], build, "probe", BUDGET)
    assert model.source.differs == ["model"]


def test_wrong_kit_stops_the_reader(good_file, monkeypatch):
    print("baseline: read against a kit named nokit, which has no netlists, the file stops with its cell")
    monkeypatch.setattr(kit, "NETLIST_DIR", good_file.parent / "nokit" / "netlist")
    with pytest.raises(CornerwatchError, match=r"field meta.cell: BUFx2_ASAP7_75t_R is not a cell of the kit: .*nokit"):
        read_baseline(good_file)


# Mapping cells of a family's run

def test_family_run_adds_missing_mapping_cells(places, monkeypatch):
    build, _ = places
    monkeypatch.setattr(kit, "BUILD", build)
    family = ["AOI22xp5_ASAP7_75t_L"]
    whole = {"set": "probe", "cells": family + ["INVx1_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"],
             "processes": ["tt"], "budget": BUDGET}
    print("baseline: a family run with no mapping cells anywhere characterises all three")
    assert mapping_cells_missing(whole, family, "tt") == ["INVx1_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L",
                                                          "BUFx2_ASAP7_75t_L"]
    print("baseline: one held in build/ is not characterised again")
    write_surfaces(build, "tt", cell="INVx1_ASAP7_75t_L")
    assert mapping_cells_missing(whole, family, "tt") == ["NAND2xp5_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]
    print("baseline: a job without a mapping cell of the flavour is refused")
    with pytest.raises(CornerwatchError, match="lacks BUFx2_ASAP7_75t_L"):
        mapping_cells_missing(dict(whole, cells=whole["cells"][:-1]), family, "tt")


# Committed whole-set files

def full_cells():
    data = tomllib.loads((ROOT / "signoff" / "cornerwatch_full.toml").read_text())
    return data["library"]["cells"]


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_committed_whole_set_files_load(process):
    from cornerwatch.report import pending_rows
    full = load_job(ROOT / "config" / "full.toml")
    cells = full_cells()
    pending = pending_rows()
    print(f"baseline: {len(cells)} cells signed off in the whole set, each with a committed file on {process}")
    for cell in cells:
        path = baseline_path(cell, process, "full", BASELINES)
        corners = {name for name in full["corners"] if corner_by_name(name).process == process}
        if not path.is_file():
            # A signed-off cell not yet characterised on this process is in no library of its corners (DR-55)
            missing = [name for name in sorted(corners)
                       if f"cornerwatch_full:liberty:{cell}/{name}/present" not in pending]
            assert not missing, f"{cell} has no file on {process} but no pending row at {missing}"
            print(f"baseline: {cell} has no file on {process} and stands in signoff/pending at its corners")
            continue
        surfaces, meta = read_baseline(path)
        assert meta["process"] == process and meta["budget"] == full["budget"]
        assert len(surfaces) == 4 * len(meta["arcs"])
        if not all(arc["status"] == "passed" for arc in meta["arcs"]):
            # A signed-off cell with a missed arc on this process is left out at each of its corners, by name,
            # and no library of those corners measured its pins
            missing = [name for name in sorted(corners)
                       if f"cornerwatch_full:liberty:{cell}/{name}/present" not in pending]
            assert not missing, f"{cell} has a missed arc on {process} but no pending row at {missing}"
            print(f"baseline: {cell} has a missed arc on {process} and stands in signoff/pending at its corners")
            corners = set()
        assert {entry["corner"] for entry in meta["capacitance"]} == corners
