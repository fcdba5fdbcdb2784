# Kit error histogram tests
import json

import pytest

from cornerwatch.errors import CornerwatchError
from cornerwatch.histogram import EDGES, counts, flavour_medians, read_entries, write_histograms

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
    assert "| R | 1 | 5.00 % |\n| SL | 1 | 10.00 % |" in text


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
