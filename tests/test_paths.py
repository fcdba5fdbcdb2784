# Timed chain bookkeeping
import pytest

from cornerwatch import paths
from cornerwatch.chain import ADDER_CHAIN, CHAIN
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
    job = {"set": "two", "cells": CHAIN.cells, "processes": ["tt"], "budget": {"cap": 640},
           "corners": ["tt_0p70v_25c"]}
    monkeypatch.setattr(paths, "characterised_cells", lambda job, cells, build, processes=None: list(cells))
    pending = tmp_path / "pending"
    pending.write_text("paths:two/chain  not timed yet\n")
    print("paths: a row for a chain whose cells are all written must go")
    with pytest.raises(CornerwatchError, match="timed-path rows disagree"):
        check_paths(job, [], build=tmp_path, pending=pending)


# Adder chain rows by corner

ADDER_JOB = {"set": "two", "cells": ADDER_CHAIN.cells, "processes": ["tt", "ss"], "budget": {"cap": 640},
             "corners": ["tt_0p70v_25c", "ss_0p63v_100c"]}
ADDER_ROW = "paths:two/adder/ss_0p63v_100c  no library of ss_0p63v_100c holds FAx1_ASAP7_75t_L\n"


def without_adder_on_ss(job, cells, build, processes=None):
    """Every cell is written on every process but FAx1 L, which has surfaces on tt only."""
    return [cell for cell in cells if not (cell == "FAx1_ASAP7_75t_L" and processes != ["tt"])]


@pytest.mark.parametrize("rows, message", [
    ("# rows\n", "paths:two/adder/ss_0p63v_100c is not timed"),
    (ADDER_ROW + "paths:two/adder/tt_0p70v_25c  no FAx1 yet\n", "row paths:two/adder/tt_0p70v_25c names a chain"),
    (ADDER_ROW + "paths:two/chain  no chain yet\n", "row paths:two/chain names a chain"),
], ids=["ss row missing", "row for a timed corner", "row for the timed chain"])
def test_adder_rows_that_disagree_fail(tmp_path, monkeypatch, capsys, rows, message):
    monkeypatch.setattr(paths, "characterised_cells", without_adder_on_ss)
    pending = tmp_path / "pending"
    pending.write_text(rows)
    print(f"paths: FAx1 L on tt only, and signoff/pending holding {rows.split()[0]}")
    with pytest.raises(CornerwatchError, match="timed-path rows disagree"):
        check_paths(ADDER_JOB, [], build=tmp_path, pending=pending)
    assert message in capsys.readouterr().out


def test_adder_rows_for_corners_without_fax1_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "characterised_cells", without_adder_on_ss)
    pending = tmp_path / "pending"
    pending.write_text(ADDER_ROW)
    untimed = paths.check_rows(ADDER_JOB, tmp_path, pending)
    print(f"paths: with the ss row the adder chain is left out at {untimed['adder']}")
    assert untimed["chain"] == {}
    assert list(untimed["adder"]) == ["ss_0p63v_100c"]
    key, reason = untimed["adder"]["ss_0p63v_100c"]
    assert key == "paths:two/adder/ss_0p63v_100c" and "FAx1_ASAP7_75t_L" in reason and "ss" in reason

    print("paths: a job that does not list FAx1 L has no adder chain and needs no adder rows")
    pending.write_text("# rows\n")
    assert paths.check_rows(dict(ADDER_JOB, cells=CHAIN.cells), tmp_path, pending) == {"chain": {}}
