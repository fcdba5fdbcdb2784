# Report and pending tests
import pytest

from cornerwatch.errors import CornerwatchError
from cornerwatch.report import arc_key, check_pending, pending_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_read_with_their_reasons(tmp_path):
    print("report: pending rows are read as key and reason")
    path = write(tmp_path, "# comment\n\nplayback:ci/X/A->Y   worst 0.71 bound units\nrelease2:watch  not built\n")
    assert pending_rows(path) == {"playback:ci/X/A->Y": "worst 0.71 bound units", "release2:watch": "not built"}


def test_row_without_reason_fails(tmp_path):
    print("report: a row with no reason fails with its line")
    with pytest.raises(CornerwatchError, match=r"pending:2: row has a key but no reason"):
        pending_rows(write(tmp_path, "release2:watch  not built\nplayback:ci/X/A->Y\n"))


def test_missing_pending_list_fails(tmp_path):
    print("report: a missing pending list fails")
    with pytest.raises(CornerwatchError, match="pending list not found"):
        pending_rows(tmp_path / "nowhere")


def test_left_out_arc_needs_its_row():
    print("report: an arc left out without a row is a problem, with a row it is not")
    key = arc_key("ci", "tt", "AOI22xp5_ASAP7_75t_L", "B2->Y")
    missed = {key: "playback worst 1.10 bound units"}
    assert check_pending("ci", missed, {}) == [
        f"{key} is left out (playback worst 1.10 bound units) but signoff/pending has no row for it"]
    assert check_pending("ci", missed, {key: "worst 1.10"}) == []


def test_row_of_a_passing_arc_is_a_problem():
    print("report: a row for an arc that passes must go, in this set only")
    key = arc_key("ci", "tt", "BUFx2_ASAP7_75t_R", "A->Y")
    other = arc_key("default", "tt", "BUFx2_ASAP7_75t_R", "A->Y")
    problems = check_pending("ci", {}, {key: "worst 0.7", other: "worst 0.7", "release2:watch": "not built"})
    assert problems == [f"signoff/pending row {key} names an arc that passes or is not in this job"]


def test_arc_key_names_the_process():
    print("report: an arc's row names its set and process, so a miss on ss is not the tt arc's row")
    assert arc_key("ci_ffss", "ss", "INVx1_ASAP7_75t_R", "A->Y") == "playback:ci_ffss/ss/INVx1_ASAP7_75t_R/A->Y"
    missed = {arc_key("ci_ffss", "ss", "INVx1_ASAP7_75t_R", "A->Y"): "playback worst 0.77 bound units"}
    tt_row = {arc_key("ci_ffss", "tt", "INVx1_ASAP7_75t_R", "A->Y"): "worst 0.77"}
    assert len(check_pending("ci_ffss", missed, tt_row)) == 2
    # A row of the set ci does not stand for the set ci_ffss, nor the other way round
    assert check_pending("ci", {}, {"playback:ci_ffss/ss/X/A->Y": "worst 0.7"}) == []


# Slowest side state

def slowest_metadata(counts, states=("A21B20B10", "A21B21B10", "A21B20B11")):
    """An AOI22 A1 arc whose cell_rise has the given count per state (0: slowest nowhere)."""
    def entry(count, v):
        return {"count": count, "v": [v, v, v], "t": [25.0, 25.0, 25.0], "slew": [20.0, 20.0, 20.0],
                "load": [1.0, 1.0, 1.0]}
    summary = {quantity: {} for quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    summary["cell_rise"] = {state: entry(count, 0.4 + 0.1 * k)
                            for k, (state, count) in enumerate(zip(states, counts)) if count}
    return {"arcs": [{"name": "A1->Y", "side_states": list(states), "slowest": summary}]}


def rows_of(monkeypatch, metadata):
    from cornerwatch import report
    monkeypatch.setattr(report, "cell_metadata", lambda job, cell, process, build: metadata)
    return report.slowest_rows({"set": "full"}, ["AOI22xp5_ASAP7_75t_R"], "tt", None)


def test_slowest_states_ranked_in_both_orders(monkeypatch):
    for counts, first in (((5, 40, 0), "A21B21B10"), ((40, 5, 0), "A21B20B10")):
        row = rows_of(monkeypatch, slowest_metadata(counts))[0]
        print(f"report: counts {counts} put {first} first: {row[3][:60]}")
        assert row[:3] == ["AOI22xp5_ASAP7_75t_R", "A1->Y", "cell_rise"]
        assert row[3].startswith(f"{first} at 40 points")
        assert row[3].endswith("A21B20B11 nowhere")


def test_slowest_state_where_by_hand(monkeypatch):
    row = rows_of(monkeypatch, slowest_metadata((3, 0, 0)))[0]
    print(f"report: one state slowest at 3 points at 0.4 V: {row[3]}")
    assert row[3] == ("A21B20B10 at 3 points: 0.4 to 0.4 V, 25 to 25 C, 20 to 20 ps, 1 to 1 fF "
                      "(median 0.4 V, 25 C, 20 ps, 1 fF); A21B21B10 A21B20B11 nowhere")


def test_slowest_state_not_recorded_is_said(monkeypatch):
    metadata = slowest_metadata((1, 1, 1))
    del metadata["arcs"][0]["slowest"]
    rows = rows_of(monkeypatch, metadata)
    print(f"report: surfaces without the record give {rows}")
    assert rows == [["AOI22xp5_ASAP7_75t_R", "A1->Y", "-", "not recorded by the run that made these surfaces"]]


def test_slowest_state_foreign_to_the_arc_fails(monkeypatch):
    metadata = slowest_metadata((1, 1, 1))
    metadata["arcs"][0]["slowest"]["cell_rise"]["B11"] = metadata["arcs"][0]["slowest"]["cell_rise"]["A21B20B10"]
    print("report: a slowest state that is not one of the arc's fails")
    with pytest.raises(CornerwatchError, match="slowest side state B11 is not one of the arc's"):
        rows_of(monkeypatch, metadata)


# Operating points and dips

def start_metadata():
    run = {"state": "B10", "at": [0.45, -40.0, 10.0, 1.0], "reason": ""}
    return {"arcs": [{"name": "A1->Y", "related_pin": "A1"}, {"name": "B1->Y", "related_pin": "B1"},
                     {"name": "B2->Y", "related_pin": "B2"}],
            "failures": [{"pin": "A1", "reason": "operating point failed"}, {"pin": "B1", "reason": "x"}],
            "starts": [dict(run, pin="A1", aid="klu", converged=True), dict(run, pin="A1", aid=None, converged=False),
                       dict(run, pin="B2", aid="warm 25", converged=True), dict(run, pin="B2", aid="klu", converged=True),
                       dict(run, pin="B2", aid="klu", converged=True)]}


def test_start_rows_per_pin(monkeypatch):
    from cornerwatch import report
    monkeypatch.setattr(report, "cell_metadata", lambda job, cell, process, build: start_metadata())
    rows = report.start_rows({"set": "full"}, ["AOI22x1_ASAP7_75t_R"], "tt", None)
    print(f"report: starts {rows}")
    assert rows == [["AOI22x1_ASAP7_75t_R", "A1", "1", "1", "klu 1", "1"],
                    ["AOI22x1_ASAP7_75t_R", "B1", "1", "0", "-", "0"],
                    ["AOI22x1_ASAP7_75t_R", "B2", "0", "3", "klu 2, warm 25 1", "0"]]


def test_dip_rows(monkeypatch):
    from cornerwatch import report
    metadata = {"arcs": [{"name": "B->Y:pos", "dips": {"points": 12, "deepest_pct": 14.09,
                                                      "at": [0.405, -40.0, 5.2, 0.75]}},
                         {"name": "B->Y:neg", "dips": {"points": 0, "deepest_pct": 0.0, "at": None}},
                         {"name": "A->Y:pos"}]}
    monkeypatch.setattr(report, "cell_metadata", lambda job, cell, process, build: metadata)
    rows = report.dip_rows({"set": "full"}, ["XOR2x1_ASAP7_75t_R"], "tt", None)
    print(f"report: dips {rows}")
    assert rows == [["XOR2x1_ASAP7_75t_R", "B->Y:pos", "12", "14.1", "0.405 V, -40 C, 5.2 ps, 0.75 fF"]]
    metadata["arcs"][0]["dips"] = {"points": 3}
    with pytest.raises(KeyError):
        report.dip_rows({"set": "full"}, ["XOR2x1_ASAP7_75t_R"], "tt", None)
