# Mapping and equivalence tests
import re
import shutil
from pathlib import Path

import pytest

from cornerwatch import kitlib
from cornerwatch.config import ROOT
from cornerwatch.errors import CornerwatchError
from cornerwatch.mapping import (
    Mapping, check_pending, library_areas, map_library, missing_required, multi_output_cells, parse_proof,
    parse_set_aside, parse_stat, prove,
)

CASES = Path(__file__).parent / "cases"
LIBRARY = ROOT / "lib" / "ci" / "cornerwatch_R_tt_0p70v_25c.lib"
JOB_CELLS = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R"]


def without_cell(tmp_path, cell, source=LIBRARY):
    """A copy of a written library with one cell group cut out."""
    text = source.read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else text.rindex("\n}")
    path = tmp_path / source.name
    path.write_text(text[:start] + text[end + 1:])
    return path


def stat_text():
    return (CASES / "mapping_stat_R.txt").read_text()


# Statistics

def test_stat_read_by_hand():
    print("stat: cell counts and chip area of a mapped design")
    counts, area = parse_stat(stat_text(), "stat")
    assert counts == {"INVx1_ASAP7_75t_R": 21, "MAJIxp5_ASAP7_75t_R": 3, "NAND2xp5_ASAP7_75t_R": 43}
    assert area == pytest.approx(3.732480)


@pytest.mark.parametrize("line", ["       21    0.919   INVx1 ASAP7 extra", "   Chip area: unknown",
                                  "Warning: something the check does not know"])
def test_stat_unparsed_line_fails(line):
    text = stat_text().replace("\n   Chip area", f"\n{line}\n   Chip area")
    with pytest.raises(CornerwatchError, match="Yosys line not understood") as caught:
        parse_stat(text, "stat")
    print(f"stat: an unparsed line fails: {caught.value}")


def test_stat_rows_must_add_up():
    text = re.sub(r"(\s+)21(\s+[\d.]+\s+INVx1)", r"\g<1>20\2", stat_text())
    with pytest.raises(CornerwatchError, match="add up to 66, the total says 67") as caught:
        parse_stat(text, "stat")
    print(f"stat: rows that do not add up fail: {caught.value}")


@pytest.mark.parametrize("cut", ["Chip area", "cells\n"])
def test_stat_without_totals_fails(cut):
    lines = [line for line in stat_text().splitlines(keepends=True) if cut not in line]
    with pytest.raises(CornerwatchError) as caught:
        parse_stat("".join(lines), "stat")
    print(f"stat: no {cut.strip()} line fails: {caught.value}")


def test_stat_empty_fails():
    with pytest.raises(CornerwatchError, match="no cell count"):
        parse_stat("", "stat")


# Proof verdicts

def test_proof_verdicts():
    print("proof: success passes; a model, no verdict or a warning fail")
    parse_proof("Solving problem\nSAT proof finished - no model found: SUCCESS!\n", "log")
    with pytest.raises(CornerwatchError, match="counterexample"):
        parse_proof("SAT proof finished - model found: FAIL!\n", "log")
    with pytest.raises(CornerwatchError, match="undecided"):
        parse_proof("Solving problem with 776 variables\nInterrupted SAT solver: TIMEOUT!\n", "log")
    with pytest.raises(CornerwatchError, match="undecided"):
        parse_proof("", "log")
    with pytest.raises(CornerwatchError, match="warning"):
        parse_proof("Warning: Failed to import cell\nSAT proof finished - no model found: SUCCESS!\n", "log")


def test_mapped_netlist_proved(tmp_path):
    print("proof: the committed mapped netlist is equal to the RTL")
    prove(LIBRARY, CASES / "adder4_parity_mapped_R.v", tmp_path)


def test_swapped_gate_fails_proof(tmp_path):
    print("proof: one INVx1 swapped for a BUFx2 (same pins) fails")
    mapped = (CASES / "adder4_parity_mapped_R.v").read_text()
    swapped = (CASES / "adder4_parity_swapped_R.v").read_text()
    assert mapped.count("INVx1_ASAP7_75t_R") == swapped.count("INVx1_ASAP7_75t_R") + 1
    with pytest.raises(CornerwatchError, match="differs from the RTL"):
        prove(LIBRARY, CASES / "adder4_parity_swapped_R.v", tmp_path)


def test_library_lacking_a_mapped_cell_fails(tmp_path):
    print("proof: a library without MAJIxp5, which the netlist names, fails")
    library = without_cell(tmp_path, "MAJIxp5_ASAP7_75t_R")
    assert "MAJIxp5_ASAP7_75t_R" not in kitlib.cell_names(library)
    with pytest.raises(CornerwatchError, match="Yosys stopped"):
        prove(library, CASES / "adder4_parity_mapped_R.v", tmp_path / "run")


def test_missing_files_fail(tmp_path):
    print("proof and mapping: a missing library or netlist fails")
    with pytest.raises(CornerwatchError, match="file not found"):
        prove(tmp_path / "none.lib", CASES / "adder4_parity_mapped_R.v", tmp_path)
    with pytest.raises(CornerwatchError, match="file not found"):
        prove(LIBRARY, tmp_path / "none.v", tmp_path)
    with pytest.raises(CornerwatchError, match="file not found"):
        map_library(tmp_path / "none.lib", "R", JOB_CELLS, tmp_path)


# Required cells

def test_required_cells_by_flavour():
    print("required: INVx1, NAND2xp5 and BUFx2 of the library's own flavour")
    full = {"INVx1_ASAP7_75t_L": 1, "NAND2xp5_ASAP7_75t_L": 1, "BUFx2_ASAP7_75t_L": 1}
    assert missing_required(full, "L") == []
    assert missing_required(full, "SL") == ["INVx1_ASAP7_75t_SL", "NAND2xp5_ASAP7_75t_SL", "BUFx2_ASAP7_75t_SL"]
    assert missing_required({"INVx1_ASAP7_75t_L": 1, "BUFx2_ASAP7_75t_L": 1}, "L") == ["NAND2xp5_ASAP7_75t_L"]


def test_library_without_buffer_is_not_run(tmp_path):
    print("required: a library without BUFx2 is not mapped, and gives the not-run row")
    library = without_cell(tmp_path, "BUFx2_ASAP7_75t_R")
    mapping = map_library(library, "R", JOB_CELLS, tmp_path / "run")
    assert (mapping.status, mapping.left_out) == ("not run", ["BUFx2_ASAP7_75t_R"])
    assert not (tmp_path / "run").exists()
    key = f"mapping:ci/{library.stem}"
    rows = {key: "not run: BUFx2_ASAP7_75t_R left out", "playback:ci/BUFx2_ASAP7_75t_R/A->Y": "worst 0.7"}
    assert check_pending("ci", [mapping], rows) == []


def test_required_cell_outside_the_job_fails(tmp_path):
    print("required: a library that lacks a required cell the job never had fails")
    library = without_cell(tmp_path, "BUFx2_ASAP7_75t_R")
    with pytest.raises(CornerwatchError, match="lacks BUFx2_ASAP7_75t_R, which the job does not characterise"):
        map_library(library, "R", [cell for cell in JOB_CELLS if not cell.startswith("BUFx2")], tmp_path)


def test_pending_rows_of_libraries_not_run():
    print("pending: the not-run row and the left-out cell's row are both needed; a stale row fails")
    mapping = Mapping("cornerwatch_L_tt_0p45v_m40c", "not run", left_out=["INVx1_ASAP7_75t_L"])
    key = "mapping:ci/cornerwatch_L_tt_0p45v_m40c"
    cell_row = "playback:ci/INVx1_ASAP7_75t_L/A->Y"
    assert check_pending("ci", [mapping], {key: "not run", cell_row: "worst 0.64"}) == []
    assert check_pending("ci", [mapping], {cell_row: "worst 0.64"}) == [
        f"{key} is not run (INVx1_ASAP7_75t_L left out of the library) but signoff/pending has no row for it"]
    assert check_pending("ci", [mapping], {key: "not run"}) == [
        f"{key}: signoff/pending has no row for the left-out cell INVx1_ASAP7_75t_L"]
    proved = Mapping("cornerwatch_L_tt_0p45v_m40c", "proved", cells={"INVx1_ASAP7_75t_L": 3}, area=1.0)
    assert check_pending("ci", [proved], {key: "not run", "mapping:default/x": "other set"}) == [
        f"signoff/pending row {key} names a library that was mapped or is not written"]


# Whole mapping

def test_mapped_area_by_hand(tmp_path):
    print("mapping: Yosys's chip area against the cell areas of the library, summed by hand")
    mapping = map_library(LIBRARY, "R", JOB_CELLS, tmp_path)
    assert mapping.status == "proved"
    areas = library_areas(LIBRARY)
    assert set(mapping.cells) <= set(areas)
    by_hand = sum(count * areas[cell] for cell, count in mapping.cells.items())
    print(f"mapping: {sum(mapping.cells.values())} cells, Yosys {mapping.area:.6f} um2, by hand {by_hand:.6f} um2")
    assert mapping.area == pytest.approx(by_hand, abs=1e-5)


def test_foreign_cell_in_mapping_fails(tmp_path, monkeypatch):
    print("mapping: a mapped cell that the library does not hold fails")
    from cornerwatch import mapping as module
    monkeypatch.setattr(module, "parse_stat", lambda text, source: ({"$_NAND_": 3, "INVx1_ASAP7_75t_R": 2}, 1.0))
    with pytest.raises(CornerwatchError, match=r"uses \$_NAND_, not cells of"):
        map_library(LIBRARY, "R", JOB_CELLS, tmp_path)


# Multi-output cells that ABC sets aside

WARNING = 'ABC: Warning: Detected 1 multi-output cells (for example, "FAx1_ASAP7_75t_R").'


def test_set_aside_read_from_the_log():
    print("mapping: ABC's warning names FAx1 R, the library's one multi-output cell")
    assert parse_set_aside(f"ABC: + strash\n{WARNING}\n", ["FAx1_ASAP7_75t_R"], "map.log") == ["FAx1_ASAP7_75t_R"]
    print("mapping: a library without multi-output cells and a log without the warning set nothing aside")
    assert parse_set_aside("ABC: + strash\n", [], "map.log") == []


@pytest.mark.parametrize("text, cells, message", [
    ("ABC: + strash\n", ["FAx1_ASAP7_75t_R"], "does not say that it set them aside"),
    (WARNING, [], "the library holds 0"),
    (WARNING, ["FAx1_ASAP7_75t_L", "FAx1_ASAP7_75t_R"], "the library holds 2"),
    (WARNING.replace("FAx1_ASAP7_75t_R", "FAx1_ASAP7_75t_L"), ["FAx1_ASAP7_75t_R"], "for example FAx1_ASAP7_75t_L"),
    (f"{WARNING}\n{WARNING.replace('1 multi', '2 multi')}", ["FAx1_ASAP7_75t_R"], "counts multi-output cells differently"),
])
def test_set_aside_that_disagrees_fails(text, cells, message):
    print(f"mapping: ABC's log against the library's multi-output cells {cells} fails: {message}")
    with pytest.raises(CornerwatchError, match=message):
        parse_set_aside(text, cells, "map.log")


def test_multi_output_cells_of_a_library():
    print("mapping: the CI library holds no multi-output cell")
    assert multi_output_cells(LIBRARY) == []
