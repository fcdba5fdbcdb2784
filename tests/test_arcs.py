# DC truth table tests
import functools
import itertools
import os
from pathlib import Path

import pytest

from cornerwatch import arcs, kit
from cornerwatch.config import CellSpec
from cornerwatch.errors import CornerwatchError
from cornerwatch.logic import NEGATIVE, POSITIVE

CASES = Path(__file__).parent / "cases"
AOI22 = "AOI22xp5_ASAP7_75t_L"
AOI22_INPUTS = ["A1", "A2", "B2", "B1"]
BUFFER = "BUFx2_ASAP7_75t_R"


def aoi22(a1, a2, b2, b1):
    return int(not ((a1 and a2) or (b1 and b2)))


@pytest.fixture
def isolated(tmp_path, monkeypatch):
    """Keep DC runs and their cache under tmp_path."""
    monkeypatch.setattr(arcs, "truth_table", functools.partial(
        arcs.truth_table, cache_folder=tmp_path / "cache", runs=tmp_path / "runs"))
    return tmp_path


# Reading a DC log

def test_read_volts():
    print("arcs: read sixteen AOI22 vectors from a DC log")
    text = (CASES / "dc_aoi22_ok.log").read_text()
    volts = arcs.read_volts(AOI22, AOI22_INPUTS, ["Y"], text)
    assert len(volts) == 16
    assert volts[0] == {"Y": 0.699999}
    assert volts[3] == {"Y": pytest.approx(3.91269e-6)}
    assert volts[15] == {"Y": pytest.approx(6.25669e-7)}


def test_read_volts_missing_vector():
    print("arcs: a DC log without vector 9 fails")
    text = (CASES / "dc_aoi22_missing_vector.log").read_text()
    with pytest.raises(CornerwatchError, match=f"{AOI22}: DC run gave no values for vector 9"):
        arcs.read_volts(AOI22, AOI22_INPUTS, ["Y"], text)


def test_read_volts_not_number():
    print("arcs: a DC log with a word for a voltage fails")
    text = (CASES / "dc_aoi22_not_number.log").read_text()
    with pytest.raises(CornerwatchError, match=f"{AOI22}: DC line not understood: cw-dc 6 unknown"):
        arcs.read_volts(AOI22, AOI22_INPUTS, ["Y"], text)


def test_read_volts_extra_value():
    print("arcs: a DC line with two values for one output fails")
    text = (CASES / "dc_aoi22_extra_value.log").read_text()
    with pytest.raises(CornerwatchError, match="vector 12 has 2 values, expected 1"):
        arcs.read_volts(AOI22, AOI22_INPUTS, ["Y"], text)


# Logic levels

@pytest.mark.parametrize("low, high", [(0.069, 0.631), (0.0, 0.7)])
def test_levels_at_rails(low, high):
    print(f"arcs: {low} V reads 0 and {high} V reads 1")
    volts = [{"Y": low}, {"Y": high}, {"Y": high}, {"Y": low}]
    table = arcs.levels("XOR2xp5_ASAP7_75t_R", ["A", "B"], ["Y"], volts)
    assert table == {(0, 0): (0,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}


def test_levels_exactly_at_limits():
    print("arcs: 0.07 V and 0.63 V are within 10% of a rail")
    volts = [{"Y": 0.07}, {"Y": 0.63}]
    assert arcs.levels(BUFFER, ["A"], ["Y"], volts) == {(0,): (0,), (1,): (1,)}


@pytest.mark.parametrize("value", [0.071, 0.629])
def test_levels_off_rail(value):
    print(f"arcs: {value} V is at neither rail")
    volts = [{"Y": 0.0}, {"Y": 0.7}, {"Y": value}, {"Y": 0.0}]
    with pytest.raises(CornerwatchError) as error:
        arcs.levels("XOR2xp5_ASAP7_75t_R", ["A", "B"], ["Y"], volts)
    message = str(error.value)
    assert f"Y sits at {value:.3f} V" in message
    assert "A=1 B=0" in message


# DC deck

def test_dc_deck(tmp_path):
    print("arcs: DC deck of AOI22xp5 holds sixteen vectors")
    netlist = kit.prepare(AOI22)
    deck = arcs.dc_deck(AOI22, AOI22_INPUTS, ["Y"], netlist, tmp_path)
    assert deck.count("\nop\n") == 16
    assert "echo cw-dc 15 $&out_Y" in deck
    assert "X1 VSS VDD A1 A2 B2 B1 Y AOI22xp5_ASAP7_75t_L" in deck
    assert f'.include "{os.path.relpath(netlist, tmp_path)}"' in deck
    assert ".temp 25\n" in deck


# Truth tables from ngspice

def test_cell_arcs_buffer(isolated):
    print("arcs: BUFx2_ASAP7_75t_R is Y = A with one positive arc")
    inputs, outputs, table, functions, found = arcs.cell_arcs(BUFFER)
    assert (inputs, outputs) == (["A"], ["Y"])
    assert table == {(0,): (0,), (1,): (1,)}
    assert functions == {"Y": "A"}
    assert [(arc.name, arc.sense, arc.when) for arc in found] == [("A->Y", POSITIVE, None)]


def test_cell_arcs_aoi22(isolated):
    print("arcs: AOI22xp5_ASAP7_75t_L has four negative arcs")
    inputs, outputs, table, functions, found = arcs.cell_arcs(AOI22)
    assert (inputs, outputs) == (AOI22_INPUTS, ["Y"])
    assert table == {vector: (aoi22(*vector),) for vector in itertools.product((0, 1), repeat=4)}
    assert functions == {"Y": "!((A1 * A2) + (B1 * B2))"}
    expected = [(f"{pin}->Y", NEGATIVE, None) for pin in AOI22_INPUTS]
    assert [(arc.name, arc.sense, arc.when) for arc in found] == expected


def test_cell_arcs_xor2(isolated):
    print("arcs: XOR2xp5_ASAP7_75t_SL is (A ^ B) with a when arc per input and sense")
    inputs, outputs, table, functions, found = arcs.cell_arcs("XOR2xp5_ASAP7_75t_SL")
    assert functions == {"Y": "(A ^ B)"}
    assert table == {(a, b): (a ^ b,) for a in (0, 1) for b in (0, 1)}
    by_pin = {pin: sorted((arc.sense, arc.when) for arc in found if arc.related_pin == pin) for pin in inputs}
    other = {"A": "B", "B": "A"}
    for pin in inputs:
        assert by_pin[pin] == [(NEGATIVE, other[pin]), (POSITIVE, f"!{other[pin]}")]


def test_cell_arcs_majority(isolated):
    print("arcs: MAJIxp5_ASAP7_75t_R has one negative arc per input over two side states")
    inputs, outputs, table, functions, found = arcs.cell_arcs("MAJIxp5_ASAP7_75t_R")
    assert sorted(inputs) == ["A", "B", "C"]
    assert [(arc.sense, arc.when, len(arc.side_states)) for arc in found] == [(NEGATIVE, None, 2)] * 3
    for arc in found:
        assert sorted(tuple(value for _, value in state) for state in arc.side_states) == [(0, 1), (1, 0)]


def check_states_on_every_first_point(cell, arc, inputs, outputs, table):
    """The first design of the arc's pin puts each of its side states on every point."""
    from cornerwatch.characterise import first_design, new_design
    from cornerwatch.config import load_domain
    from cornerwatch.kitlib import index_grid
    index_1, index_2 = index_grid(cell)
    design = new_design(cell, "tt", arc.related_pin, [arc], inputs, outputs, table,
                        load_domain(index_2[0], index_2[-1]))
    sessions, owners = first_design(design, {"first": 8})
    for state in arc.side_states:
        simulated = sorted(i for owner, members in owners if owner == state for i in members)
        assert simulated == list(range(design.first)), f"{cell}: side state {state} not on every first-design point"
    assert {session.state for session in sessions} == set(arc.side_states)


@pytest.mark.parametrize("cell", ["AOI22xp33_ASAP7_75t_R", "AOI22x1_ASAP7_75t_SL"])
def test_aoi22_a1_states_from_the_truth_table(isolated, cell):
    """The when-free A1 arc holds exactly the side states with A2 high and B1, B2 not both high,
    and the first design puts every one of them on every point."""
    inputs, outputs, table, functions, found = arcs.cell_arcs(cell)
    (arc,) = [arc for arc in found if arc.related_pin == "A1"]
    states = sorted(tuple(sorted(state)) for state in arc.side_states)
    expected = sorted(tuple(sorted((("A2", 1), ("B1", b1), ("B2", b2)))) for b1, b2 in ((0, 0), (0, 1), (1, 0)))
    print(f"arcs: {cell} A1->Y is {arc.sense} without when over {states}")
    assert (arc.sense, arc.when, states) == (NEGATIVE, None, expected)
    check_states_on_every_first_point(cell, arc, inputs, outputs, table)


def subckt_ports(cell):
    """Ports of a cell's .subckt line, read straight from the kit netlist file."""
    for line in kit.netlist_file(kit.flavour_of(cell)).read_text().splitlines():
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt" and fields[1:2] == [cell]:
            return fields[2:]
    raise AssertionError(f"{cell} not in the kit netlist")


def instance_ports(deck, cell):
    """Nodes of the deck's X1 line, in the order the subcircuit takes them."""
    (line,) = [line for line in deck.splitlines() if line.startswith("X1 ")]
    fields = line.split()
    assert fields[-1] == cell
    return fields[1:-1]


@pytest.mark.parametrize("cell", ["XOR2x2_ASAP7_75t_R", "XOR2x2_ASAP7_75t_L", "XOR2x2_ASAP7_75t_SL"])
def test_xor2x2_arcs_from_the_truth_table_in_port_order(isolated, monkeypatch, cell):
    """XOR2x2's subcircuit lists B before A. Each input gives one arc a sense, its when and side
    state on the other input, read from the DC table in the subcircuit's order; each arc's deck
    drives the named pin's node where the subcircuit has that port. XOR is symmetric in A and B,
    so the truth table alone cannot tell a swap: the deck's port order does."""
    from cornerwatch.arcs import sdf_condition
    from cornerwatch.characterise import new_design
    from cornerwatch.config import load_domain
    from cornerwatch.kitlib import index_grid
    from cornerwatch.ngspice import Session, deck_text
    ports = subckt_ports(cell)
    inputs, outputs, table, functions, found = arcs.cell_arcs(cell)
    print(f"arcs: {cell} subcircuit ports {ports}, inputs {inputs}")
    assert ports[2:4] == ["B", "A"] and inputs == ["B", "A"] and outputs == ["Y"]
    assert table == {(b, a): (a ^ b,) for b in (0, 1) for a in (0, 1)}
    expected = []
    for position, pin in enumerate(inputs):
        other = inputs[1 - position]
        for value in (0, 1):
            def y(level):
                vector = [0, 0]
                vector[position], vector[1 - position] = level, value
                return table[tuple(vector)][0]
            sense = POSITIVE if (y(0), y(1)) == (0, 1) else NEGATIVE
            expected.append((pin, sense, other if value else f"!{other}", (((other, value),),)))
    got = [(arc.related_pin, arc.sense, arc.when, arc.side_states) for arc in found]
    assert sorted(got) == sorted(expected)
    conditions = {arc.name: sdf_condition(arc.when) for arc in found}
    print(f"arcs: {cell} sdf_cond {conditions}")
    assert conditions == {"A->Y:pos": "~B", "A->Y:neg": "B", "B->Y:pos": "~A", "B->Y:neg": "A"}

    # Each arc's deck drives its own pin at the subcircuit's port of that name
    index_1, index_2 = index_grid(cell)
    for arc in found:
        design = new_design(cell, "tt", arc.related_pin, [arc], inputs, outputs, table,
                            load_domain(index_2[0], index_2[-1]))
        session = Session(cell=cell, process="tt", temp=25.0, pin=arc.related_pin, state=arc.side_states[0],
                          outputs=tuple((name, 0, 1) for name in outputs), windows=())
        deck = deck_text(session, kit.prepare(cell, build=isolated / "build"), isolated)
        assert instance_ports(deck, cell) == ports
        assert f"VIN {arc.related_pin} 0 PWL" in deck
        (other, value), = arc.side_states[0]
        assert (f"V{other} {other} 0 {{vdd}}" if value else f"V{other} {other} 0 0") in deck
        assert design.pin == arc.related_pin

    # With A and B swapped in the port order the deck no longer matches the subcircuit
    swapped = ports[:2] + ["A", "B"] + ports[4:]
    monkeypatch.setattr(kit, "cell_ports", lambda name: swapped if name == cell else ports)
    deck = deck_text(session, kit.prepare(cell, build=isolated / "build"), isolated)
    print(f"arcs: a deck with A and B swapped connects {instance_ports(deck, cell)} to ports {ports}")
    assert instance_ports(deck, cell) != ports


@pytest.mark.parametrize("cell", ["MAJx2_ASAP7_75t_R", "MAJx2_ASAP7_75t_L", "MAJx2_ASAP7_75t_SL"])
def test_majx2_a_positive_unate_over_two_side_states(isolated, cell):
    """MAJx2 does not invert: A is positive unate without when over exactly the two states where B
    and C differ, and the first design puts both on every point."""
    inputs, outputs, table, functions, found = arcs.cell_arcs(cell)
    assert table == {vector: (int(sum(vector) >= 2),) for vector in itertools.product((0, 1), repeat=3)}
    (arc,) = [arc for arc in found if arc.related_pin == "A"]
    states = sorted(tuple(sorted(state)) for state in arc.side_states)
    print(f"arcs: {cell} A->Y is {arc.sense} without when over {states}")
    assert (arc.sense, arc.when) == (POSITIVE, None)
    assert states == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert [a.sense for a in found] == [POSITIVE] * 3
    check_states_on_every_first_point(cell, arc, inputs, outputs, table)


@pytest.mark.parametrize("cell", ["AOI22xp33_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_R", "AOI22x1_ASAP7_75t_SL",
                                  "XOR2xp5_ASAP7_75t_R", "XOR2x2_ASAP7_75t_L", "MAJIxp5_ASAP7_75t_SL",
                                  "MAJx3_ASAP7_75t_R"])
def test_family_netlist_missing_from_the_kit(tmp_path, monkeypatch, cell):
    """A kit .sp file without the cell's subcircuit stops with the cell's name."""
    source = kit.netlist_file(kit.flavour_of(cell))
    folder = tmp_path / "nokit"
    folder.mkdir()
    kept, skipping = [], False
    for line in source.read_text().splitlines(keepends=True):
        fields = line.split()
        if fields[:2] == [".SUBCKT", cell] or fields[:2] == [".subckt", cell]:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and fields[:1] and fields[0].lower() == ".ends":
            skipping = False
    (folder / source.name).write_text("".join(kept))
    monkeypatch.setattr(kit, "NETLIST_DIR", folder)
    print(f"arcs: a kit netlist file without {cell} stops the cell with its name")
    with pytest.raises(CornerwatchError, match=f"unknown cell {cell}: not in {folder / source.name}"):
        kit.prepare(cell, build=tmp_path / "build")


def test_truth_table_cached(tmp_path):
    print("arcs: a second DC table comes from the cache")
    first = arcs.truth_table(BUFFER, cache_folder=tmp_path / "cache", runs=tmp_path / "runs")
    (tmp_path / "runs" / "dc" / "deck.sp").unlink()
    second = arcs.truth_table(BUFFER, cache_folder=tmp_path / "cache", runs=tmp_path / "runs")
    assert second == first
    assert not (tmp_path / "runs" / "dc" / "deck.sp").exists()


def test_config_function_disagrees(isolated, monkeypatch):
    print("arcs: a config function of !A for the buffer fails")
    spec = CellSpec(BUFFER, "BUFx2", "R", "buffer", {"Y": "!A"})
    monkeypatch.setattr(arcs, "cell_spec", lambda cell, path=None: spec)
    with pytest.raises(CornerwatchError) as error:
        arcs.cell_arcs(BUFFER)
    message = str(error.value)
    assert f"{BUFFER} output Y" in message
    assert "first difference at A=0" in message


@pytest.mark.parametrize("cell", ["FAx1_ASAP7_75t_R", "FAx1_ASAP7_75t_L", "FAx1_ASAP7_75t_SL"])
def test_fax1_arcs_from_the_truth_table(isolated, cell):
    """FAx1's CON inverts the majority of A, B and CI, and SN inverts their sum. Each input to CON is
    negative unate without when over the two states where the other inputs differ; each input to SN
    gives one arc a sense, positive where the other two differ and negative where they agree, each
    over exactly its two states, with its when and sdf_cond."""
    from cornerwatch.arcs import sdf_condition
    inputs, outputs, table, functions, found = arcs.cell_arcs(cell)
    assert sorted(inputs) == ["A", "B", "CI"] and sorted(outputs) == ["CON", "SN"]
    for vector, levels in table.items():
        named = dict(zip(inputs, vector))
        total = named["A"] + named["B"] + named["CI"]
        assert dict(zip(outputs, levels)) == {"CON": int(total < 2), "SN": int(total % 2 == 0)}, vector
    others = {"A": ("B", "CI"), "B": ("A", "CI"), "CI": ("A", "B")}
    expected = []
    for pin, (first, second) in others.items():
        differ = ((("" if v else "!") + first, ("!" if v else "") + second) for v in (1, 0))
        agree = ((("" if v else "!") + first, ("" if v else "!") + second) for v in (1, 0))
        expected.append(("CON", pin, NEGATIVE, None, [((first, 0), (second, 1)), ((first, 1), (second, 0))]))
        expected.append(("SN", pin, POSITIVE, " + ".join(f"({a} * {b})" for a, b in differ),
                         [((first, 0), (second, 1)), ((first, 1), (second, 0))]))
        expected.append(("SN", pin, NEGATIVE, " + ".join(f"({a} * {b})" for a, b in agree),
                         [((first, 0), (second, 0)), ((first, 1), (second, 1))]))
    got = [(arc.output, arc.related_pin, arc.sense, arc.when, sorted(tuple(sorted(s)) for s in arc.side_states))
           for arc in found]
    print(f"arcs: {cell} has {len(found)} arcs: " + "; ".join(f"{o} {p} {s} when {w}" for o, p, s, w, _ in got))
    assert sorted(got, key=str) == sorted(expected, key=str)
    conditions = {(arc.output, arc.related_pin, arc.sense): sdf_condition(arc.when) for arc in found if arc.when}
    print(f"arcs: {cell} sdf_cond {conditions}")
    assert conditions[("SN", "A", POSITIVE)] == "(B&~CI) | (~B&CI)"
    assert conditions[("SN", "A", NEGATIVE)] == "(B&CI) | (~B&~CI)"
    assert conditions[("SN", "CI", POSITIVE)] == "(A&~B) | (~A&B)"
    assert len(conditions) == 6
