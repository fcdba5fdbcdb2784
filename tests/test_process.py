# Process choice and progress tests
import json
import shutil
from types import SimpleNamespace

import pytest

from cornerwatch import kitlib
from cornerwatch.characterise import kit_estimates, progress_line, runs_left
from cornerwatch.config import Corner, job_corners, load_job
from cornerwatch.errors import CornerwatchError
from cornerwatch.liberty import write_libraries
from cornerwatch.spice import progress_marks
from cornerwatch.store import read_cell_surfaces, surface_path
from cornerwatch.surface import save_surfaces

BUFFER = "BUFx2_ASAP7_75t_R"


def job_file(tmp_path, processes, corners=("tt_0p70v_25c",)):
    path = tmp_path / "job.toml"
    listed = ", ".join(f'"{name}"' for name in corners)
    lines = ['set = "probe"', f'cells = ["{BUFFER}"]', f"corners = [{listed}]"]
    if processes is not None:
        lines.append(f"processes = {json.dumps(processes)}")
    lines += ["[budget]", "first = 8", "round = 4", "cap = 16", "playback = 4"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_surfaces(build, process, fitted_on=None):
    path = surface_path(BUFFER, process, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"cell": BUFFER, "process": fitted_on or process, "inputs": ["A"], "outputs": ["Y"],
                "functions": {"Y": "A"}, "index_1": [5.0, 320.0], "index_2": [0.72, 46.08], "arcs": [],
                "starts": []}
    save_surfaces(path, {}, metadata)
    return path


# Processes of a job

def test_job_without_processes_is_tt(tmp_path):
    print("process: a job that names no process characterises tt")
    assert load_job(job_file(tmp_path, None))["processes"] == ["tt"]


@pytest.mark.parametrize("processes", [["tt", "tf"], ["tf"]])
def test_unknown_process_fails_with_its_name(tmp_path, processes):
    print(f"process: {processes} fails on tf")
    with pytest.raises(CornerwatchError, match="unknown process 'tf'"):
        load_job(job_file(tmp_path, processes))


@pytest.mark.parametrize("processes", [[], "ss"])
def test_processes_not_a_list_fails(tmp_path, processes):
    print(f"process: processes = {processes!r} fails")
    with pytest.raises(CornerwatchError, match="processes must be a list"):
        load_job(job_file(tmp_path, processes))


def test_corner_off_the_job_processes_is_refused(tmp_path):
    print("process: a tt job refuses ss_0p63v_100c by name and process")
    job = load_job(job_file(tmp_path, ["tt"], ("tt_0p70v_25c", "ss_0p63v_100c")))
    with pytest.raises(CornerwatchError, match="corner ss_0p63v_100c is on process ss, which set probe"):
        job_corners(job)
    assert [corner.name for corner in job_corners(job, ["tt_0p70v_25c"])] == ["tt_0p70v_25c"]


def test_corners_of_every_process_accepted(tmp_path):
    print("process: a job on tt, ss and ff takes a corner of each")
    job = load_job(job_file(tmp_path, ["tt", "ss", "ff"], ("tt_0p70v_25c", "ss_0p63v_100c", "ff_0p77v_0c")))
    assert [corner.process for corner in job_corners(job)] == ["tt", "ss", "ff"]


# Surfaces of a process

def test_surfaces_read_on_their_own_process(tmp_path):
    print("process: ss surfaces read for ss")
    write_surfaces(tmp_path, "ss")
    _, metadata = read_cell_surfaces(BUFFER, "ss", tmp_path)
    assert metadata["process"] == "ss"


def test_process_without_surfaces_fails(tmp_path):
    print("process: only tt was characterised, so ss has no surfaces")
    write_surfaces(tmp_path, "tt")
    with pytest.raises(CornerwatchError, match="has no surfaces on process ss"):
        read_cell_surfaces(BUFFER, "ss", tmp_path)


@pytest.mark.parametrize("fitted_on, read_for", [("tt", "ss"), ("ff", "tt"), (None, "tt")])
def test_surface_file_of_another_process_fails(tmp_path, fitted_on, read_for):
    print(f"process: a file fitted on {fitted_on} is refused for {read_for}")
    path = write_surfaces(tmp_path, read_for)
    document = json.loads(path.read_text())
    if fitted_on is None:
        del document["metadata"]["process"]
    else:
        document["metadata"]["process"] = fitted_on
    path.write_text(json.dumps(document))
    with pytest.raises(CornerwatchError, match=f"surfaces fitted on process {fitted_on!r}, read for process {read_for}"):
        read_cell_surfaces(BUFFER, read_for, tmp_path)


def test_library_at_a_corner_not_characterised_fails(tmp_path):
    print("process: writing ss_0p63v_100c from tt surfaces alone fails and names ss")
    write_surfaces(tmp_path, "tt")
    corner = Corner("ss_0p63v_100c", "ss", 0.63, 100.0)
    with pytest.raises(CornerwatchError, match="no R cell has surfaces on ss, so no library of ss_0p63v_100c"):
        write_libraries([BUFFER], [corner], "probe", build=tmp_path)
    assert not (tmp_path / "lib").exists()


def test_copied_file_under_another_process_fails(tmp_path):
    print("process: a tt file copied under ss is refused")
    source = write_surfaces(tmp_path, "tt")
    target = surface_path(BUFFER, "ss", tmp_path)
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    with pytest.raises(CornerwatchError, match="fitted on process 'tt', read for process ss"):
        read_cell_surfaces(BUFFER, "ss", tmp_path)


# First window estimates from the process's own kit tables

@pytest.mark.parametrize("process", ["ss", "ff"])
def test_first_estimate_from_the_process_table(process):
    path = kitlib.find_cell(BUFFER, None, process)
    nominal = kitlib.read_header(path).nom_voltage
    delay = max(kitlib.kit_estimate(BUFFER, "Y", "A", edge, 20.0, 2.88, process=process) for edge in ("rise", "fall"))
    print(f"process: {process} estimate at its nominal {nominal} V and at half of it, {delay:.2f} ps")
    assert kit_estimates(BUFFER, "A", ["Y"], nominal, 20.0, 2.88, process)[0] == pytest.approx(delay)
    assert kit_estimates(BUFFER, "A", ["Y"], nominal / 2, 20.0, 2.88, process)[0] == pytest.approx(4 * delay)


def test_slow_table_gives_the_longer_estimate():
    print("process: at 0.63 V the ss estimate exceeds the tt one, and the ff one falls below it")
    estimate = {process: kit_estimates(BUFFER, "A", ["Y"], 0.63, 320.0, 46.08, process)[0] for process in ("tt", "ss", "ff")}
    assert estimate["ss"] > estimate["tt"] > estimate["ff"]


# Progress

def test_progress_line_by_hand():
    print("progress: 100 points in 60 s leaves 300 points about 3 min")
    assert progress_line("ss", "round 2", 100, 300, 60.0) == "ss round 2: 100 points done, at most 300 left, about 3.0 min left"


def test_progress_line_before_any_point():
    print("progress: no estimate before a point is done")
    assert progress_line("ff", "round 1", 0, 50, 5.0).endswith("time left not known yet")


def test_points_left_by_hand():
    print("progress: an open design counts to its cap, and every design its playback and fine step")
    budget = {"cap": 100, "playback": 4}
    open_design = SimpleNamespace(cell="nokit_open", states=[0, 1], kept=None, points=[0] * 60, done=False, arcs=[0, 1])
    closed = SimpleNamespace(cell="nokit_closed", states=[0], kept=[0], points=[0] * 100, done=True, arcs=[0])
    # open: (100 - 60) * 2 + (4 + 16) * 2 + 2 = 122; closed: (4 + 16) * 1 + 1 = 21
    assert runs_left([open_design, closed], budget) == 143
    assert runs_left([closed, open_design], budget) == 143

    # A dropped state leaves the rounds but not the playback: (100 - 60) * 1 + (4 + 16) * 2 + 2 = 82
    print("progress: an open design with one of its two states dropped counts one state to its cap")
    open_design.kept = [1]
    assert runs_left([open_design, closed], budget) == 103


@pytest.mark.parametrize("total, marks", [(99, set()), (100, {10, 20, 30, 40, 50, 60, 70, 80, 90}),
                                          (105, {10, 21, 31, 42, 52, 63, 73, 84, 94})])
def test_progress_marks(total, marks):
    print(f"progress: a batch of {total} sessions reports at {sorted(marks)}")
    assert progress_marks(total) == marks
