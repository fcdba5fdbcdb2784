# Timed chain bookkeeping
import pytest

from cornerwatch import paths
from cornerwatch.chain import STAGES
from cornerwatch.errors import CornerwatchError
from cornerwatch.paths import PATH_LIMIT, check_paths, path_error, within_limit, worst_error


@pytest.mark.parametrize("sta, spice, inside", [(109.99, 100.0, True), (110.01, 100.0, False),
                                                (90.01, 100.0, True), (89.99, 100.0, False)])
def test_path_error_just_inside_and_past_the_bound(sta, spice, inside):
    error = path_error(sta, spice)
    print(f"paths: STA {sta} ps against ngspice {spice} ps is {error:+.2f} %, {'inside' if inside else 'past'} "
          f"{PATH_LIMIT} %")
    assert within_limit(error) == inside


def test_path_error_by_hand_and_its_sign():
    print("paths: 105 ps against 100 ps is +5 %, and 95 ps -5 %")
    assert path_error(105.0, 100.0) == pytest.approx(5.0)
    assert path_error(95.0, 100.0) == pytest.approx(-5.0)


def test_path_error_without_a_simulated_delay_fails():
    print("paths: a zero or missing ngspice delay cannot judge a path")
    for spice in (0.0, float("nan")):
        with pytest.raises(CornerwatchError, match="cannot judge"):
            path_error(100.0, spice)


def test_worst_error_in_both_orders():
    small = {"corner": "a", "error": 3.0}
    large = {"corner": "b", "error": -7.5}
    for rows in ([small, large], [large, small]):
        print(f"paths: the worst of {[row['error'] for row in rows]} is -7.5 %")
        assert worst_error(rows) is large


def test_worst_error_of_nothing_fails():
    print("paths: no timed path is not a pass")
    with pytest.raises(CornerwatchError, match="no timed path"):
        worst_error([])


# Jobs that do not write the chain

def test_job_without_the_chain_needs_its_row(tmp_path):
    job = {"set": "two", "cells": ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"], "processes": ["tt"],
           "budget": {"cap": 640}, "corners": ["tt_0p70v_25c"]}
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    print("paths: a job without the chain's cells and without its row fails")
    with pytest.raises(CornerwatchError, match="timed-path rows disagree"):
        check_paths(job, [], build=tmp_path, pending=pending)

    print("paths: with its row the chain is reported as not run")
    pending.write_text("paths:two/chain  the job writes no AOI22, XOR2 or MAJI cell yet\n")
    assert check_paths(job, [], build=tmp_path, pending=pending) == []
    report = (tmp_path / "reports" / "two" / "paths.md").read_text()
    assert "Not run" in report and "BUFx2_ASAP7_75t_R" in report and "paths:two/chain" in report


def test_row_of_a_chain_that_can_be_timed_fails(tmp_path, monkeypatch):
    job = {"set": "two", "cells": [stage.cell for stage in STAGES], "processes": ["tt"], "budget": {"cap": 640},
           "corners": ["tt_0p70v_25c"]}
    monkeypatch.setattr(paths, "characterised_cells", lambda job, cells, build: list(cells))
    pending = tmp_path / "pending"
    pending.write_text("paths:two/chain  not timed yet\n")
    print("paths: a row for a chain whose cells are all written must go")
    with pytest.raises(CornerwatchError, match="timed-path rows disagree"):
        check_paths(job, [], build=tmp_path, pending=pending)
