# Kit error histogram tests
import json

import pytest

from cornerwatch.errors import CornerwatchError
from cornerwatch.histogram import EDGES, KINDS, counts, flavour_medians, kind_groups, read_entries, write_histograms

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def reference(tmp_path, rows, figures=None):
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt_0p70v_25c.csv").write_text(HEADER + rows)
    report = {"figures": figures if figures is not None else {"kit_median_error_tt_0p70v_25c_plain_pct": 4.0}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def test_relative_error_by_hand(tmp_path):
    print("histogram: error is |own - kit| / |kit| in percent")
    folder = reference(tmp_path, "C,A-Y,combinational,cell_rise,0 0,21.0,20.0\nC,A-Y,combinational,cell_fall,0 0,9.0,10.0\n")
    entries = read_entries(folder / "models" / "reference.tt_0p70v_25c.csv")
    assert [round(error, 9) for _, _, error in entries] == [5.0, 10.0]


def test_bins_at_their_edges():
    print("histogram: an error on a bin edge falls in the upper bin")
    assert counts([0.999, 1.0]) == [1, 1] + [0] * (len(EDGES) - 2)
    assert counts([49.99, 50.0, 80.0])[-2:] == [1, 2]


@pytest.mark.parametrize("rows, message", [
    ("C,A-Y,combinational,cell_rise,0 0,abc,20.0\n", "own_ps or kit_ps is not a number"),
    ("C,A-Y,combinational,cell_rise,0 0,21.0,0\n", "kit value is zero"),
    ("", "no table entries"),
])
def test_garbled_rows_fail(tmp_path, rows, message):
    print(f"histogram: garbled table fails with '{message}'")
    folder = reference(tmp_path, rows)
    with pytest.raises(CornerwatchError, match=message):
        read_entries(folder / "models" / "reference.tt_0p70v_25c.csv")


def test_missing_column_fails(tmp_path):
    print("histogram: a table without kit_ps fails")
    path = tmp_path / "reference.csv"
    path.write_text("cell,table,own_ps\nC,cell_rise,1.0\n")
    with pytest.raises(CornerwatchError, match="columns kit_ps missing"):
        read_entries(path)


def test_missing_report_or_figure_fails(tmp_path):
    print("histogram: a missing report or median figure fails")
    with pytest.raises(CornerwatchError, match="sign-off report not found"):
        write_histograms(signoff=tmp_path / "none", out=tmp_path / "out")
    folder = reference(tmp_path, "C,A-Y,combinational,cell_rise,0 0,21.0,20.0\n", figures={})
    with pytest.raises(CornerwatchError, match="figure kit_median_error_tt_0p70v_25c_plain_pct missing"):
        write_histograms(signoff=folder, out=tmp_path / "out")


def test_histogram_written(tmp_path):
    print("histogram: a file per compared corner, naming the run, the median and each flavour's median")
    folder = reference(tmp_path, "BUFx2_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,21.0,20.0\n"
                                 "INVx1_ASAP7_75t_SL,A-Y,combinational,cell_fall,0 0,11.0,10.0\n")
    write_histograms(signoff=folder, out=tmp_path / "out", run="test run")
    text = (tmp_path / "out" / "kit_error_tt_0p70v_25c.md").read_text()
    assert "sign-off report of test run" in text and "is 4.00 %" in text
    assert "| 5 to 7.5 % | 1 |" in text
    assert "| R | 1 | 5.00 % | 5.00 % | - | - | - |\n| SL | 1 | 10.00 % | - | 10.00 % | - | - |" in text
    assert (tmp_path / "out" / "kit_error_tt_0p70v_25c.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("first, second", [("R", "L"), ("L", "R")])
def test_flavour_medians_by_hand(first, second):
    print(f"histogram: medians of {first} and {second}, unequal, in both orders")
    entries = [(f"INVx1_ASAP7_75t_{first}", "cell_rise", error) for error in (1.0, 2.0, 9.0)]
    entries += [(f"NAND2xp5_ASAP7_75t_{second}", "cell_fall", error) for error in (4.0, 6.0)]
    medians = flavour_medians(entries)
    assert medians[first] == (3, 2.0)
    assert medians[second] == (2, 5.0)
    assert list(medians) == [flavour for flavour in ("R", "L", "SL") if flavour in (first, second)]


def test_flavour_of_garbled_cell_fails():
    print("histogram: a cell name without a flavour suffix fails")
    with pytest.raises(CornerwatchError, match="no ASAP7 flavour suffix"):
        flavour_medians([("nokit_cell", "cell_rise", 1.0)])


def test_value_on_each_bin_edge():
    print("histogram: one value on each bin edge puts one entry in every bin")
    assert counts(list(EDGES)) == [1] * len(EDGES)


def rows_of(entries):
    return "".join(f"{cell},A-Y,combinational,{table},0 0,{100 + error},100\n" for cell, table, error in entries)


@pytest.mark.parametrize("first, second", [("R", "SL"), ("SL", "R")])
def test_kind_medians_by_hand_in_both_orders(tmp_path, first, second):
    print(f"histogram: cell_rise medians of {first} (1, 4, 9 -> 4) and {second} (3, 6 -> 4.5), and fall_transition")
    entries = [(f"INVx1_ASAP7_75t_{first}", "cell_rise", error) for error in (9.0, 1.0, 4.0)]
    entries += [(f"INVx1_ASAP7_75t_{second}", "cell_rise", error) for error in (6.0, 3.0)]
    entries += [(f"INVx1_ASAP7_75t_{first}", "fall_transition", 3.0)]
    folder = reference(tmp_path, rows_of(entries), {"kit_median_error_tt_0p70v_25c_plain_pct": 3.5})
    write_histograms(signoff=folder, out=tmp_path / "out", run="test run")
    text = (tmp_path / "out" / "kit_error_tt_0p70v_25c.md").read_text()
    assert f"## {first} cell_rise\n\n3 entries, median 4.00 %." in text
    assert f"## {second} cell_rise\n\n2 entries, median 4.50 %." in text
    assert f"## {first} fall_transition\n\n1 entries, median 3.00 %." in text
    assert f"## {second} fall_transition" not in text
    # Flavour rows stand in the order R, L, SL whatever the file's order
    assert text.index("| R |") < text.index("| SL |")
    summary = (tmp_path / "out" / "kit_error_summary.md").read_text()
    both = {first: "3.50 % (4)", second: "4.50 % (2)"}
    assert f"| R | {both['R']} |" in summary and f"| SL | {both['SL']} |" in summary
    assert "| all | 3.50 % (6) |" in summary


def test_summary_has_a_column_per_corner(tmp_path):
    print("histogram: two compared corners give two summary columns")
    folder = reference(tmp_path, rows_of([("INVx1_ASAP7_75t_L", "cell_fall", 2.0)]),
                       {"kit_median_error_tt_0p70v_25c_plain_pct": 2.0, "kit_median_error_ss_0p63v_100c_plain_pct": 8.0})
    (folder / "models" / "reference.ss_0p63v_100c.csv").write_text(HEADER + rows_of([("INVx1_ASAP7_75t_L", "cell_fall", 8.0)]))
    write_histograms(signoff=folder, out=tmp_path / "out")
    summary = (tmp_path / "out" / "kit_error_summary.md").read_text()
    assert "| flavour | ss_0p63v_100c | tt_0p70v_25c |" in summary
    assert "| L | 8.00 % (1) | 2.00 % (1) |" in summary


def test_unknown_table_kind_fails():
    print("histogram: a table kind outside the four fails")
    with pytest.raises(CornerwatchError, match="table kind 'rise_power' is none of"):
        kind_groups([("INVx1_ASAP7_75t_R", "rise_power", 1.0)])


@pytest.mark.parametrize("line", ["INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,21.0\n",
                                  "INVx1_ASAP7_75t_R;A-Y;combinational;cell_rise;0 0;21.0;20.0\n"])
def test_garbled_line_fails(tmp_path, line):
    print(f"histogram: a short or wrongly split line fails: {line.strip()}")
    folder = reference(tmp_path, "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,21.0,20.0\n" + line)
    with pytest.raises(CornerwatchError, match=":3: own_ps or kit_ps is not a number"):
        write_histograms(signoff=folder, out=tmp_path / "out")


def test_kinds_are_liberty_names():
    assert KINDS == ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
