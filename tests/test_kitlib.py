# Shipped Liberty reader tests
import shutil
from pathlib import Path

import numpy as np
import pytest

from cornerwatch import kitlib
from cornerwatch.errors import CornerwatchError

CASES = Path(__file__).parent / "cases"


def line_of(path, text):
    lines = path.read_text().splitlines()
    return next(number for number, line in enumerate(lines, start=1) if text in line)


def make_kit(root, files):
    folder = root / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    for name, source in files.items():
        if source is None:
            (folder / name).write_text("")
        else:
            shutil.copy(source, folder / name)
    return folder


@pytest.fixture
def small_kit(tmp_path, monkeypatch):
    folder = make_kit(tmp_path, {"asap7sc7p5t_CASES_RVT_TT_nldm_220122.lib": CASES / "cell_small.lib"})
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    return folder


# Kit headers

def test_real_header_bufx2():
    path = kitlib.find_cell("BUFx2_ASAP7_75t_R")
    print(f"BUFx2_ASAP7_75t_R found in {path.name}")
    assert path.name.startswith("asap7sc7p5t_INVBUF_RVT_TT_nldm_")
    header = kitlib.read_header(path)
    assert header.time_unit == "1ps"
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.input_threshold_pct_rise == 50 and header.input_threshold_pct_fall == 50
    assert header.output_threshold_pct_rise == 50 and header.output_threshold_pct_fall == 50
    assert header.slew_lower_threshold_pct_rise == 10 and header.slew_lower_threshold_pct_fall == 10
    assert header.slew_upper_threshold_pct_rise == 90 and header.slew_upper_threshold_pct_fall == 90
    assert header.slew_derate_from_library == 1
    print(f"header of {header.library}: {header.time_unit}, {header.capacitive_load_unit}, thresholds 50/50/10/90, derate 1")


def test_header_text_ok():
    path = CASES / "header_ok.lib"
    header = kitlib.read_header_text(path.read_text(), path.name)
    assert header.library == "cases_header_ok"
    assert header.nom_voltage == 0.7 and header.nom_temperature == 25
    assert header.default_max_transition == 320
    assert header.pulling_resistance_unit == "1kohm"
    print("header_ok.lib reads")


def test_header_missing_key():
    path = CASES / "header_missing_key.lib"
    with pytest.raises(CornerwatchError) as caught:
        kitlib.read_header_text(path.read_text(), path.name)
    message = str(caught.value)
    assert "header_missing_key.lib" in message and "slew_derate_from_library" in message
    print(f"missing key stops: {message}")


def test_header_garbled_value():
    path = CASES / "header_garbled.lib"
    line = line_of(path, "nom_voltage :")
    with pytest.raises(CornerwatchError) as caught:
        kitlib.read_header_text(path.read_text(), path.name)
    message = str(caught.value)
    assert f"header_garbled.lib:{line}:" in message and "nom_voltage" in message
    print(f"garbled value stops: {message}")


def test_header_bad_unit():
    path = CASES / "header_bad_unit.lib"
    line = line_of(path, "time_unit :")
    with pytest.raises(CornerwatchError) as caught:
        kitlib.read_header(path)
    assert f"header_bad_unit.lib:{line}:" in str(caught.value)
    print(f"unknown unit stops: {caught.value}")


def test_header_missing_file(tmp_path):
    with pytest.raises(CornerwatchError) as caught:
        kitlib.read_header(tmp_path / "nokit.lib")
    assert "nokit.lib" in str(caught.value)
    print(f"missing file stops: {caught.value}")


# Kit files and cells

def test_library_files_choice(tmp_path, monkeypatch):
    make_kit(tmp_path, {
        "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz": None,
        "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz": None,
        "asap7sc7p5t_SIMPLE_SRAM_FF_nldm_211120.lib.gz": None,
        "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz": None,
        "asap7sc7p5t_DFFHQNV2X_RVT_FF_nldm_FAKE.lib": None,
        "asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz": None,
    })
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    names = [path.name for path in kitlib.library_files("R", "ff")]
    assert names == ["asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz", "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"]
    print(f"R ff files: {names}")

    with pytest.raises(CornerwatchError) as caught:
        kitlib.library_files("R", "tt")
    print(f"no tt files stops: {caught.value}")


def test_library_files_wrong_names():
    for flavour, process in (("nokit", "tt"), ("R", "nokit")):
        with pytest.raises(CornerwatchError) as caught:
            kitlib.library_files(flavour, process)
        assert "nokit" in str(caught.value)
        print(f"{flavour} {process} stops: {caught.value}")


def test_unknown_cell():
    with pytest.raises(CornerwatchError) as caught:
        kitlib.find_cell("NOSUCHGATEx1_ASAP7_75t_R")
    message = str(caught.value)
    assert "NOSUCHGATEx1_ASAP7_75t_R" in message and str(kitlib.kit_folder()) in message
    print(f"unknown cell stops: {message}")


def test_missing_kit_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(CornerwatchError) as caught:
        kitlib.find_cell("BUFx2_ASAP7_75t_R")
    assert "nokit" in str(caught.value)
    print(f"missing kit folder stops: {caught.value}")


def test_real_aoi22xp5_cell():
    name = "AOI22xp5_ASAP7_75t_L"
    path = kitlib.find_cell(name)
    cell = kitlib.read_cell(path, name)
    assert cell.area == pytest.approx(0.08748)
    inputs = sorted(pin for pin, data in cell.pins.items() if data.direction == "input")
    assert inputs == ["A1", "A2", "B1", "B2"]
    assert all(cell.pins[pin].capacitance > 0 for pin in inputs)
    assert cell.pins["Y"].function is not None
    shapes = {table.values.shape for arc in cell.timing for table in arc.tables.values()}
    assert shapes == {(7, 7)}
    print(f"{name}: area {cell.area}, inputs {inputs}, {len(cell.timing)} timing groups")


def test_real_kit_estimate_on_grid():
    name = "AOI22xp5_ASAP7_75t_L"
    path = kitlib.find_cell(name)
    arcs = [arc for arc in kitlib.read_cell(path, name).timing if arc.output == "Y" and arc.related_pin == "A1"]
    assert len(arcs) > 1
    table = arcs[0].tables["cell_rise"]
    slew, load = table.index_1[2], table.index_2[3]

    # Take the slowest side state straight from the tables
    expected = max(arc.tables["cell_rise"].values[2, 3] for arc in arcs)
    assert kitlib.kit_estimate(name, "Y", "A1", "rise", slew, load) == pytest.approx(expected)
    print(f"{name} Y/A1 rise at {slew} ps, {load} fF: {expected} ps")


def test_real_index_grid():
    index_1, index_2 = kitlib.index_grid("BUFx2_ASAP7_75t_R")
    assert index_1 == (5, 10, 20, 40, 80, 160, 320)
    assert len(index_2) == 7 and all(b > a for a, b in zip(index_2, index_2[1:]))
    print(f"BUFx2_ASAP7_75t_R grid: {index_1} x {index_2}")


def test_small_cell_reads():
    cell = kitlib.read_cell(CASES / "cell_small.lib", "LARGERFIRSTx1_ASAP7_75t_R")
    assert cell.area == 0.08748
    assert cell.pins["A1"].fall_capacitance == 0.48
    assert cell.pins["Y"].max_capacitance == 4
    assert len(cell.timing) == 2
    first = cell.timing[0]
    assert first.when == "(A2 * B1 * !B2)" and first.timing_sense == "positive_unate"
    assert first.tables["cell_rise"].index_1 == (10, 20)
    assert first.tables["cell_rise"].values.tolist() == [[12, 14, 18], [15, 17, 21]]
    print("cell_small.lib reads, template index and continued values included")


def test_table_count_mismatch():
    path = CASES / "table_mismatch.lib"
    line = line_of(path, '"13, 16")')
    with pytest.raises(CornerwatchError) as caught:
        kitlib.read_cell(path, "SHORTTABLEx1_ASAP7_75t_R")
    assert f"table_mismatch.lib:{line}:" in str(caught.value)
    print(f"short table stops: {caught.value}")


def test_unbalanced_braces():
    path = CASES / "braces_unbalanced.lib"
    with pytest.raises(CornerwatchError) as caught:
        kitlib.read_cell(path, "OPENPINx1_ASAP7_75t_R")
    assert "braces_unbalanced.lib:" in str(caught.value) and "not closed" in str(caught.value)
    print(f"open group stops: {caught.value}")


def test_index_grid_mismatch(small_kit):
    assert kitlib.index_grid("LARGERFIRSTx1_ASAP7_75t_R") == ((10, 20), (1, 2, 4))
    with pytest.raises(CornerwatchError) as caught:
        kitlib.index_grid("GRIDMIXx1_ASAP7_75t_R")
    assert "GRIDMIXx1_ASAP7_75t_R" in str(caught.value)
    print(f"mixed grid stops: {caught.value}")


# Slowest side state

@pytest.mark.parametrize("name", ["LARGERFIRSTx1_ASAP7_75t_R", "LARGERSECONDx1_ASAP7_75t_R"])
def test_kit_estimate_takes_largest(small_kit, name):
    # On the grid the slower group gives rise 17 and fall 16, the faster 16 and 15
    assert kitlib.kit_estimate(name, "Y", "A1", "rise", 20, 2) == 17
    assert kitlib.kit_estimate(name, "Y", "A1", "fall", 20, 2) == 16

    # Between grid points (15, 3) is the centre of the cell [10, 20] x [2, 4]
    assert kitlib.kit_estimate(name, "Y", "A1", "rise", 15, 3) == pytest.approx((14 + 18 + 17 + 21) / 4)
    assert kitlib.kit_estimate(name, "Y", "A1", "fall", 15, 3) == pytest.approx((13 + 16 + 16 + 19) / 4)
    assert kitlib.kit_slew_estimate(name, "Y", "A1", "rise", 15, 3) == pytest.approx((11 + 17 + 13 + 19) / 4)
    assert kitlib.kit_slew_estimate(name, "Y", "A1", "fall", 15, 3) == pytest.approx((9 + 14 + 11 + 16) / 4)
    print(f"{name}: slowest side state taken for both edges")


def test_kit_estimate_bad_arc(small_kit):
    with pytest.raises(CornerwatchError):
        kitlib.kit_estimate("LARGERFIRSTx1_ASAP7_75t_R", "Y", "B1", "rise", 20, 2)
    with pytest.raises(CornerwatchError):
        kitlib.kit_estimate("LARGERFIRSTx1_ASAP7_75t_R", "Y", "A1", "up", 20, 2)
    print("missing arc and bad edge stop")


# Bilinear interpolation

INDEX_1 = (1.0, 2.0, 4.0)
INDEX_2 = (1.0, 3.0, 4.0)


def plane_free_table():
    # f(x, y) = x*y + 2x + y^2 gives 4 14 22 / 7 19 28 / 13 29 40
    values = np.array([[x * y + 2 * x + y * y for y in INDEX_2] for x in INDEX_1])
    return kitlib.Table(INDEX_1, INDEX_2, values)


def test_bilinear_off_grid():
    # x 1.25 is a quarter into [1, 2], y 2.5 three quarters into [1, 3]
    expected = 0.75 * 0.25 * 4 + 0.25 * 0.25 * 7 + 0.75 * 0.75 * 14 + 0.25 * 0.75 * 19
    assert expected == 12.625
    assert kitlib.bilinear(plane_free_table(), 1.25, 2.5) == pytest.approx(12.625)
    print("off grid in both axes: 12.625")


def test_bilinear_last_interval():
    # x 3.5 is three quarters into [2, 4], y 3.25 a quarter into [3, 4]
    expected = 0.25 * 0.75 * 19 + 0.75 * 0.75 * 29 + 0.25 * 0.25 * 28 + 0.75 * 0.25 * 40
    assert expected == 29.125
    assert kitlib.bilinear(plane_free_table(), 3.5, 3.25) == pytest.approx(29.125)
    print("last interval of both axes: 29.125")


def test_bilinear_one_grid_line():
    # x 2 is on the grid, y 3.75 three quarters from 19 to 28
    assert kitlib.bilinear(plane_free_table(), 2.0, 3.75) == pytest.approx(19 + 0.75 * (28 - 19))
    # y 3 is on the grid, x 3 halfway from 19 to 29
    assert kitlib.bilinear(plane_free_table(), 3.0, 3.0) == pytest.approx(24.0)
    assert kitlib.bilinear(plane_free_table(), 4.0, 4.0) == pytest.approx(40.0)
    print("on one grid line: 25.75 and 24")


def test_bilinear_extrapolation():
    # Beyond the end: y=3 row gives 29 + 10/2 = 34, y=4 row 40 + 12/2 = 46, then 46 + (46 - 34)
    assert kitlib.bilinear(plane_free_table(), 5.0, 5.0) == pytest.approx(58.0)

    # Below the start: x=1 column gives 4 - 10/2 = -1, x=2 column 7 - 12/2 = 1, then -1 - 0.5 * 2
    assert kitlib.bilinear(plane_free_table(), 0.5, 0.0) == pytest.approx(-2.0)
    print("extrapolation: 58 beyond, -2 below")


def test_lookup_grid_vector():
    table = plane_free_table()
    x = np.array([1.25, 3.5, 5.0])
    y = np.array([2.5, 3.25, 5.0])
    result = kitlib.lookup_grid(table.index_1, table.index_2, table.values, x, y)
    assert result.shape == (3,)
    assert result == pytest.approx([12.625, 29.125, 58.0])
    print(f"vector lookup: {result.tolist()}")
