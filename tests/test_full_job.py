# Families characterised in turn, and the written whole set
import os
import re
import subprocess

import numpy as np
import pytest

from cornerwatch import kit, kitlib, liberty
from cornerwatch.cli import written_cells
from cornerwatch.config import ROOT, corner_by_name
from cornerwatch.errors import CornerwatchError
from cornerwatch.liberty import write_libraries
from cornerwatch.report import check_cells
from cornerwatch.store import characterised_cells
from test_liberty import passed_arc, write_fitted_cell

BUFFER = "BUFx2_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
BUDGET = {"first": 128, "round": 48, "cap": 640, "playback": 48}
JOB = {"set": "two", "cells": [BUFFER, INVERTER], "corners": ["tt_0p70v_25c"], "processes": ["tt"],
       "budget": BUDGET}


def write_cell(build, cell, sense, budget=BUDGET, process="tt"):
    write_fitted_cell(build, cell, ["A"], [passed_arc("A->Y", "A", sense)], budget, process)


@pytest.fixture
def no_capacitance_runs(monkeypatch):
    monkeypatch.setattr(liberty, "measure_capacitance",
                        lambda cells, corner, build, thresholds, workers=None, metadata_of=None:
                        {cell: {"A": (0.5, 0.5)} for cell in cells})


def written_library(build):
    cells = written_cells(JOB, None, build)
    (path,) = write_libraries(cells, [corner_by_name("tt_0p70v_25c")], JOB["set"], build=build)[0]
    return path.read_text()


def test_second_family_adds_to_the_first(tmp_path, no_capacitance_runs):
    print("full job: the buffer family is characterised first, the inverter later, with CELLS narrowing each")
    write_cell(tmp_path, BUFFER, "positive_unate")
    text = written_library(tmp_path)
    assert f"cell ({BUFFER})" in text and INVERTER not in text

    write_cell(tmp_path, INVERTER, "negative_unate")
    print("full job: the library written after the second family holds both")
    text = written_library(tmp_path)
    assert f"cell ({BUFFER})" in text and f"cell ({INVERTER})" in text


def test_job_without_surfaces_is_refused(tmp_path):
    print("full job: a job none of whose cells has surfaces writes nothing")
    with pytest.raises(CornerwatchError, match="no cell of set two has surfaces"):
        written_cells(JOB, None, tmp_path)


def test_cell_on_one_process_of_two_is_not_characterised(tmp_path):
    print("full job: a cell with tt surfaces only is not written by a tt and ss job")
    write_cell(tmp_path, BUFFER, "positive_unate")
    assert characterised_cells(dict(JOB, processes=["tt", "ss"]), JOB["cells"], tmp_path) == []
    assert characterised_cells(JOB, JOB["cells"], tmp_path) == [BUFFER]


def test_cell_on_one_process_is_written_at_its_corners(tmp_path, no_capacitance_runs):
    print("full job: a cell with tt surfaces only is written into the tt library of a tt and ss job, "
          "not the ss one (DR-55)")
    job = dict(JOB, processes=["tt", "ss"])
    write_cell(tmp_path, BUFFER, "positive_unate")
    write_cell(tmp_path, BUFFER, "positive_unate", process="ss")
    write_cell(tmp_path, INVERTER, "negative_unate")
    assert written_cells(job, None, tmp_path) == [BUFFER, INVERTER]
    corners = [corner_by_name("tt_0p70v_25c"), corner_by_name("ss_0p63v_100c")]
    tt, ss = write_libraries(written_cells(job, None, tmp_path), corners, job["set"], build=tmp_path)[0]
    assert f"cell ({BUFFER})" in tt.read_text() and f"cell ({INVERTER})" in tt.read_text()
    assert f"cell ({BUFFER})" in ss.read_text() and INVERTER not in ss.read_text()
    print("full job: the inversion stage takes the cells on tt only")
    write_cell(tmp_path, "BUFx3_ASAP7_75t_R", "positive_unate", process="ss")
    assert written_cells(dict(job, cells=[*JOB["cells"], "BUFx3_ASAP7_75t_R"]), None, tmp_path,
                         processes=["tt"]) == [BUFFER, INVERTER]
    print("full job: a flavour with no cell on a corner's model file writes no library there and is refused")
    with pytest.raises(CornerwatchError, match="no R cell has surfaces on ff, so no library of ff_0p77v_0c"):
        write_libraries([BUFFER], [corner_by_name("ff_0p77v_0c")], job["set"], build=tmp_path)


def test_cell_rows_follow_the_surfaces(tmp_path):
    write_cell(tmp_path, BUFFER, "positive_unate")
    row = {f"cell:two/{INVERTER}": "not characterised yet"}
    print("full job: a cell without surfaces needs its row")
    (problem,) = check_cells(JOB, JOB["cells"], {}, tmp_path)
    assert f"cell:two/{INVERTER} is not characterised" in problem
    assert check_cells(JOB, JOB["cells"], row, tmp_path) == []
    print("full job: another set's row does not stand for this one")
    assert len(check_cells(JOB, JOB["cells"], {f"cell:full/{INVERTER}": "not characterised yet"}, tmp_path)) == 1
    print("full job: the row of a characterised cell must go")
    write_cell(tmp_path, INVERTER, "negative_unate")
    (problem,) = check_cells(JOB, JOB["cells"], row, tmp_path)
    assert f"cell:two/{INVERTER}" in problem
    assert check_cells(JOB, JOB["cells"], {}, tmp_path) == []


def test_cell_fitted_at_another_budget_is_not_characterised(tmp_path):
    print("full job: surfaces of a CI budget do not count for a job at the full budget")
    write_cell(tmp_path, BUFFER, "positive_unate", dict(BUDGET, cap=320))
    write_cell(tmp_path, INVERTER, "negative_unate")
    assert characterised_cells(JOB, JOB["cells"], tmp_path) == [INVERTER]


# A written table entry against a plain deck

SAMPLE = ROOT / "lib" / "full" / "cornerwatch_R_tt_0p70v_25c.lib"
BIG_BUFFER = "BUFx8_ASAP7_75t_R"


def plain_delays(folder, vdd, temp, slew, load, process="tt", cell=BIG_BUFFER, related="A", held=None,
                 positive=True, output="Y", others=(), other_load=None):
    """Output rise and fall delay of a kit cell in a deck of its own, with ngspice's .meas at 50 % of the
    supply: the related pin rises then falls, the other inputs held at the given levels (1 high, 0 low).
    positive says whether the output follows the related pin (a buffer) or inverts it (AOI22). The other
    outputs carry the same load, as in characterisation, or other_load where it is given."""
    held = held or {}
    ports = kit.cell_ports(cell)
    inputs = [port for port in ports if port not in ("VSS", "VDD", output, *others)]
    assert set(inputs) == {related, *held}, f"{cell}: ports {ports}, related {related}, held {held}"
    ramp = slew / 0.8
    fall = 5.0 + ramp + 1500.0
    stop = fall + ramp + 1500.0
    half = vdd / 2
    sources = "\n".join(f"V{pin} {pin} 0 {vdd if level else 0}" for pin, level in held.items())
    # The output rises on the input's rising edge when the arc is positive, on its falling edge otherwise
    edges = {"rise": "RISE" if positive else "FALL", "fall": "FALL" if positive else "RISE"}
    measures = "\n".join(f".meas tran {edge}_delay TRIG v({related}) VAL={half} {edges[edge]}=1 "
                         f"TARG v({output}) VAL={half} {edge.upper()}=1" for edge in ("rise", "fall"))
    loads = "\n".join(f"CL{pin} {pin} 0 {load if pin == output or other_load is None else other_load}f"
                      for pin in (output, *others))
    deck = f"""* {cell} plain delay check
.include "{kit.model_file(process)}"
.include "{kit.prepare(cell)}"
.option itl1=1000
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0
V{related} {related} 0 PWL(0 0 5p 0 {5.0 + ramp}p {vdd} {fall}p {vdd} {fall + ramp}p 0)
{sources}
X1 {" ".join(ports)} {cell}
{loads}
.tran 0.25p {stop}p 0 0.25p
{measures}
.end
"""
    (folder / "plain.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.OSDI}\n")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {name: float(value) * 1e12 for name, value in re.findall(r"^(\w+_delay)\s*=\s*(\S+)", run.stdout, re.M)}
    assert set(values) == {"rise_delay", "fall_delay"}, run.stdout[-2000:]
    return values





def plain_decks_on_states(folder, corner, slew, load, cell, related, states, **options):
    """plain_delays on each side state of an arc at one corner, each deck in a folder of its own."""
    found = []
    for k, held in enumerate(states):
        place = folder / f"state{k}"
        place.mkdir()
        found.append(plain_delays(place, corner.vdd, corner.temp, slew, load, corner.process, cell, related, held,
                                  **options))
        print(f"full job: plain deck with {held}: rise {found[-1]['rise_delay']:.3f} ps, "
              f"fall {found[-1]['fall_delay']:.3f} ps")
    return found


def within_bound(table, simulated):
    return abs(table - simulated) <= max(0.05 * abs(simulated), 2.0)


def test_written_bufx8_entry_against_a_plain_deck(tmp_path):
    corner = corner_by_name("tt_0p70v_25c")
    cell = kitlib.read_cell(SAMPLE, BIG_BUFFER)
    (timing,) = [entry for entry in cell.timing if entry.related_pin == "A"]
    rise, fall = timing.tables["cell_rise"], timing.tables["cell_fall"]

    # Take the entry where the edges differ most, so that a swapped edge would show
    apart = np.abs(rise.values - fall.values) / np.maximum(0.05 * np.minimum(rise.values, fall.values), 2.0)
    i, j = np.unravel_index(np.argmax(apart), apart.shape)
    slew, load = rise.index_1[i], rise.index_2[j]
    print(f"full job: {BIG_BUFFER} at {corner.name}, {slew:g} ps and {load:g} fF: table rise "
          f"{rise.values[i, j]:.3f} ps, fall {fall.values[i, j]:.3f} ps")
    hand = plain_delays(tmp_path, corner.vdd, corner.temp, slew, load)
    print(f"full job: plain deck rise {hand['rise_delay']:.3f} ps, fall {hand['fall_delay']:.3f} ps")

    # Each edge within the bound, and a swapped edge or a factor of 2 outside it
    assert within_bound(rise.values[i, j], hand["rise_delay"])
    assert within_bound(fall.values[i, j], hand["fall_delay"])
    assert not within_bound(rise.values[i, j], hand["fall_delay"])
    assert not within_bound(fall.values[i, j], hand["rise_delay"])
    assert not within_bound(2 * rise.values[i, j], hand["rise_delay"])
    assert not within_bound(2 * fall.values[i, j], hand["fall_delay"])


# The same entry from the baseline, from the run's surfaces and from a plain deck

SS_SAMPLE = ROOT / "lib" / "full" / "cornerwatch_R_ss_0p63v_100c.lib"


def test_bufx8_entry_from_the_baseline(tmp_path):
    from cornerwatch.liberty import cell_model
    corner = corner_by_name("ss_0p63v_100c")
    full = {"set": "full", "budget": BUDGET}
    model, missed = cell_model(BIG_BUFFER, corner, tmp_path, full["set"], full["budget"])
    assert not missed and model.source.kind == "baseline"
    (arc, index_1, index_2, tables, _) = model.timing[0]
    sample = kitlib.read_cell(SS_SAMPLE, BIG_BUFFER)
    (timing,) = [entry for entry in sample.timing if entry.related_pin == "A"]
    assert list(timing.tables["cell_rise"].index_1) == index_1 and list(timing.tables["cell_rise"].index_2) == index_2

    # Take the entry where the edges differ most, so that a swapped edge would show
    rise, fall = tables["cell_rise"], tables["cell_fall"]
    apart = np.abs(rise - fall) / np.maximum(0.05 * np.minimum(rise, fall), 2.0)
    i, j = np.unravel_index(np.argmax(apart), apart.shape)
    slew, load = index_1[i], index_2[j]
    written = {edge: timing.tables[f"cell_{edge}"].values[i, j] for edge in ("rise", "fall")}
    print(f"full job: {BIG_BUFFER} at {corner.name}, {slew:g} ps and {load:g} fF: from the baseline rise "
          f"{rise[i, j]:.4f} ps, fall {fall[i, j]:.4f} ps; from the run's surfaces {written['rise']:.4f} and "
          f"{written['fall']:.4f} ps")
    for edge, value in (("rise", rise[i, j]), ("fall", fall[i, j])):
        assert abs(value - written[edge]) <= max(1e-3, 1e-4 * abs(written[edge])) + 5e-6 * abs(written[edge])

    hand = plain_delays(tmp_path, corner.vdd, corner.temp, slew, load, corner.process)
    print(f"full job: plain deck on 7nm_SS rise {hand['rise_delay']:.3f} ps, fall {hand['fall_delay']:.3f} ps")
    assert within_bound(rise[i, j], hand["rise_delay"])
    assert within_bound(fall[i, j], hand["fall_delay"])
    assert not within_bound(rise[i, j], hand["fall_delay"])
    assert not within_bound(fall[i, j], hand["rise_delay"])
    assert not within_bound(2 * rise[i, j], hand["rise_delay"])
    assert not within_bound(2 * fall[i, j], hand["fall_delay"])


# AOI22x1 SL at ss_0p63v_100c: the table entry against a plain deck on each side state of A1

AOI22 = "AOI22x1_ASAP7_75t_SL"
# A1 toggles Y where A2 is high and B1, B2 are not both high
A1_STATES = ({"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0})


def a1_entry_and_plain_decks(tmp_path, cell, corner_name, i, j):
    """The baseline's A1->Y delays at table entry (i, j) of a corner, and a plain deck on each side state of A1."""
    from cornerwatch.liberty import cell_model
    corner = corner_by_name(corner_name)
    model, missed = cell_model(cell, corner, tmp_path, "full", BUDGET)
    assert not missed and model.source.kind == "baseline"
    (arc, index_1, index_2, tables, _) = [entry for entry in model.timing if entry[0]["related_pin"] == "A1"][0]
    slew, load = index_1[i], index_2[j]
    table = {edge: tables[f"cell_{edge}"][i, j] for edge in ("rise", "fall")}
    print(f"full job: {cell} A1->Y at {corner.name}, {slew:g} ps and {load:g} fF: table rise {table['rise']:.3f} ps, "
          f"fall {table['fall']:.3f} ps")
    states = plain_decks_on_states(tmp_path, corner, slew, load, cell, "A1", A1_STATES, positive=False)
    return table, states


def check_holds_the_slowest(table, states):
    for edge in ("rise", "fall"):
        values = [delays[f"{edge}_delay"] for delays in states]
        slowest = max(values)
        # The table holds the slowest state, and lies above no state by less than the bound
        assert within_bound(table[edge], slowest), edge
        assert all(table[edge] >= value - max(0.05 * value, 2.0) for value in values), edge
        other = "fall" if edge == "rise" else "rise"
        assert not within_bound(table[edge], max(delays[f"{other}_delay"] for delays in states)), edge
        assert not within_bound(2 * table[edge], slowest), edge
    # On the rising output the state with both B pull-ups on is fast, past the bound: the table is not that state
    rises = [delays["rise_delay"] for delays in states]
    assert not within_bound(table["rise"], rises[0])
    assert rises[0] == min(rises)


def test_aoi22x1_sl_entry_holds_the_slowest_side_state(tmp_path):
    # The middle entry of the stored 7 x 7 grid
    check_holds_the_slowest(*a1_entry_and_plain_decks(tmp_path, AOI22, "ss_0p63v_100c", 3, 3))


def test_aoi22x1_r_cold_entry_against_plain_decks(tmp_path):
    """The second simulation of AOI22x1 R at tt_0p45v_m40c beside the sign-off's decks, which start Y at the
    rail there (DR-47): the repaired baseline's A1 entry against a plain deck on each side state of A1."""
    check_holds_the_slowest(*a1_entry_and_plain_decks(tmp_path, "AOI22x1_ASAP7_75t_R", "tt_0p45v_m40c", 3, 3))


# XOR2x1 L at ff_0p77v_0c: both senses of A against a plain deck with B held low and with B high

XOR2 = "XOR2x1_ASAP7_75t_L"


def test_xor2x1_l_senses_of_a_against_plain_decks(tmp_path):
    """A->Y:pos (when !B) follows A with B low and A->Y:neg (when B) inverts it with B high; each table
    entry lies within the bound of its own deck, and not of the other sense's, nor at twice itself."""
    from cornerwatch.liberty import cell_model
    corner = corner_by_name("ff_0p77v_0c")
    model, missed = cell_model(XOR2, corner, tmp_path, "full", BUDGET)
    assert not missed and model.source.kind == "baseline"
    arcs = {arc["name"]: (arc, index_1, index_2, tables) for arc, index_1, index_2, tables, _ in model.timing}
    assert {"A->Y:pos", "A->Y:neg"} <= set(arcs)
    assert (arcs["A->Y:pos"][0]["when"], arcs["A->Y:neg"][0]["when"]) == ("!B", "B")
    # The middle slew and load that both senses' grids hold (each arc has its own refined grid)
    slews = sorted(set(arcs["A->Y:pos"][1]) & set(arcs["A->Y:neg"][1]))
    loads = sorted(set(arcs["A->Y:pos"][2]) & set(arcs["A->Y:neg"][2]))
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    table, plain = {}, {}
    for name, level, positive in (("A->Y:pos", 0, True), ("A->Y:neg", 1, False)):
        arc, index_1, index_2, tables = arcs[name]
        i, j = list(index_1).index(slew), list(index_2).index(load)
        table[name] = {edge: tables[f"cell_{edge}"][i, j] for edge in ("rise", "fall")}
        folder = tmp_path / name.replace("->", "_").replace(":", "_")
        folder.mkdir()
        plain[name] = plain_delays(folder, corner.vdd, corner.temp, slew, load, corner.process, XOR2, "A", {"B": level},
                                   positive=positive)
        print(f"full job: {XOR2} {name} at {corner.name}, {slew:g} ps and {load:g} fF: table rise "
              f"{table[name]['rise']:.3f} ps, fall {table[name]['fall']:.3f} ps; plain deck with B={level}: rise "
              f"{plain[name]['rise_delay']:.3f} ps, fall {plain[name]['fall_delay']:.3f} ps")
    for name, other in (("A->Y:pos", "A->Y:neg"), ("A->Y:neg", "A->Y:pos")):
        for edge in ("rise", "fall"):
            assert within_bound(table[name][edge], plain[name][f"{edge}_delay"]), (name, edge)
            assert not within_bound(2 * table[name][edge], plain[name][f"{edge}_delay"]), (name, edge)
        # The other sense's deck misses on at least one edge
        assert not all(within_bound(table[name][edge], plain[other][f"{edge}_delay"]) for edge in ("rise", "fall"))


# FAx1 SL at tt_0p70v_25c: one sense of A->SN against a plain deck on each of its two side states

FULL_ADDER = "FAx1_ASAP7_75t_SL"
# SN follows A where B and CI differ
DIFFER = ({"B": 0, "CI": 1}, {"B": 1, "CI": 0})


def test_fax1_sl_sense_of_a_holds_the_slower_side_state(tmp_path):
    """A->SN:pos (when B and CI differ) holds the slower of its two side states: at one entry of tt_0p70v_25c
    each edge lies within the bound of the slower state's plain deck, not at twice itself, and not at the
    other edge."""
    from cornerwatch.liberty import cell_model
    corner = corner_by_name("tt_0p70v_25c")
    model, missed = cell_model(FULL_ADDER, corner, tmp_path, "full", BUDGET)
    assert not missed and model.source.kind == "baseline"
    (arc, index_1, index_2, tables) = [(arc, index_1, index_2, tables) for arc, index_1, index_2, tables, _
                                       in model.timing if arc["name"] == "A->SN:pos"][0]
    assert arc["when"] == "(B * !CI) + (!B * CI)" and arc["sense"] == "positive_unate"

    # Take the entry where the edges differ most, so that a swapped edge would show
    rise, fall = tables["cell_rise"], tables["cell_fall"]
    apart = np.abs(rise - fall) / np.maximum(0.05 * np.minimum(rise, fall), 2.0)
    i, j = np.unravel_index(np.argmax(apart), apart.shape)
    slew, load = index_1[i], index_2[j]
    table = {edge: tables[f"cell_{edge}"][i, j] for edge in ("rise", "fall")}
    print(f"full job: {FULL_ADDER} A->SN:pos at {corner.name}, {slew:g} ps and {load:g} fF: table rise "
          f"{table['rise']:.3f} ps, fall {table['fall']:.3f} ps")
    states = plain_decks_on_states(tmp_path, corner, slew, load, FULL_ADDER, "A", DIFFER, output="SN",
                                   others=("CON",))
    for edge in ("rise", "fall"):
        values = [delays[f"{edge}_delay"] for delays in states]
        slower = max(values)
        assert within_bound(table[edge], slower), edge
        assert not within_bound(2 * table[edge], slower), edge
        # The two states lie within the bound of each other here, so the table is also held nearer the slower
        assert abs(table[edge] - slower) < abs(table[edge] - min(values)), edge
        other = "fall" if edge == "rise" else "rise"
        assert not within_bound(table[edge], max(delays[f"{other}_delay"] for delays in states)), edge
        print(f"full job: {edge}: slower state {DIFFER[values.index(slower)]} {slower:.3f} ps, faster "
              f"{min(values):.3f} ps, table {table[edge]:.3f} ps")


# FAx1 L A->SN:pos with CON loaded otherwise than SN, as in the adder chain

CARRY_LOAD_FF = 2.0


@pytest.mark.xfail(strict=True, reason=(
    "FAx1's sum stage is driven by its own CON, so an SN delay depends on the load on CON; the SN tables are "
    "characterised with CON at the same load as SN, and NLDM has no index for the other output's load. With "
    "CON at 2 fF and SN at 0.72 fF at tt_0p70v_25c and 20 ps the plain deck is 30 % slower than the table"))
def test_fax1_l_sn_entry_with_con_at_the_chain_load(tmp_path):
    """The smallest-load entry of FAx1 L A->SN:pos at tt_0p70v_25c and 20 ps against a plain deck with B low,
    CI high, SN at that load and CON at the adder chain's 2 fF."""
    from cornerwatch.liberty import cell_model
    corner = corner_by_name("tt_0p70v_25c")
    cell = "FAx1_ASAP7_75t_L"
    model, missed = cell_model(cell, corner, tmp_path, "full", BUDGET)
    assert not missed
    (index_1, index_2, tables) = [(index_1, index_2, tables) for arc, index_1, index_2, tables, _ in model.timing
                                  if arc["name"] == "A->SN:pos"][0]
    i = int(np.argmin(np.abs(np.array(index_1) - 20.0)))
    slew, load = index_1[i], index_2[0]
    table = {edge: tables[f"cell_{edge}"][i, 0] for edge in ("rise", "fall")}
    equal = plain_delays(tmp_path, corner.vdd, corner.temp, slew, load, corner.process, cell, "A", {"B": 0, "CI": 1},
                         output="SN", others=("CON",))
    (tmp_path / "carry").mkdir()
    heavy = plain_delays(tmp_path / "carry", corner.vdd, corner.temp, slew, load, corner.process, cell, "A",
                         {"B": 0, "CI": 1}, output="SN", others=("CON",), other_load=CARRY_LOAD_FF)
    for edge in ("rise", "fall"):
        print(f"full job: {cell} A->SN:pos {edge} at {slew:g} ps and {load:g} fF: table {table[edge]:.3f} ps, "
              f"plain deck with CON at {load:g} fF {equal[f'{edge}_delay']:.3f} ps, with CON at {CARRY_LOAD_FF:g} fF "
              f"{heavy[f'{edge}_delay']:.3f} ps")
        assert within_bound(table[edge], heavy[f"{edge}_delay"]), edge

