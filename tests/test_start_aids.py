# Start ladder tests: the aids' rules, the start checks in ngspice, and the cold AOI22x1 R point
import math
import os
import re
import subprocess
from dataclasses import replace

import pytest

from cornerwatch import arcs as arcs_module
from cornerwatch import kit, kitlib, ngspice, start_aids
from cornerwatch.characterise import sessions_for
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import Thresholds
from cornerwatch.ngspice import OP_FAILURE, Session, Window, current_test, outside_test, sweep_end
from cornerwatch.replay import pin_design
from cornerwatch.spice import Simulator
from cornerwatch.store import require_cell_surfaces, start_records

AOI = "AOI22x1_ASAP7_75t_R"

# The cold point of issue 25's note: AOI22x1 R B1 on TT with A1 and A2 low and B2 high
COLD_POINT = (0.7057766323909164, -40.0, 10.58189738029861, 9.148798546036703)
ARC_ORDER = (("B2", 1), ("A2", 0), ("A1", 0))


# The reference of an aid's change

def test_two_agreeing_aids_outvote_the_plain_start_in_both_orders():
    for aided in ({"klu": 148.866, "shunt": 148.857}, {"shunt": 148.857, "klu": 148.866}):
        ref, ambiguity, basis = start_aids.reference(149.495, aided)
        print(f"start aids: plain 149.495 ps against {aided}: reference {ref:.4f} ps of {basis}, "
              f"ambiguity {ambiguity:.3f} ps")
        assert ref == pytest.approx(148.8615) and ambiguity == pytest.approx(0.6335) and basis == "klu and shunt"


def test_the_plain_start_stays_the_reference_when_the_aids_disagree_in_both_orders():
    for aided in ({"klu": 148.866, "shunt": 148.840}, {"shunt": 148.840, "klu": 148.866}):
        ref, ambiguity, basis = start_aids.reference(149.495, aided)
        print(f"start aids: aids 0.026 ps apart leave the plain start's 149.495 ps as the reference: {ref}")
        assert (ref, ambiguity, basis) == (149.495, 0.0, "plain")


def test_the_plain_start_stays_the_reference_when_it_agrees_with_the_aids():
    ref, ambiguity, basis = start_aids.reference(148.866, {"klu": 148.862, "shunt": 148.860})
    print(f"start aids: a plain start within 0.01 ps of the agreeing aids stays the reference: {ref}")
    assert (ref, basis) == (148.866, "plain")


def test_the_closest_pair_of_aids_is_taken():
    aided = {"klu": 50.000, "shunt": 50.009, "warm": 49.997, "klu+shunt": 50.0005}
    ref, _, basis = start_aids.reference(51.0, aided)
    print(f"start aids: of several agreeing pairs the closest gives the reference: {basis}, {ref}")
    assert basis == "klu and warm" and ref == pytest.approx(49.9985)


def test_aids_that_share_a_change_are_no_pair():
    for aided in ({"shunt": 105.789, "klu+shunt": 105.790, "klu": 106.068},
                  {"klu": 106.068, "klu+shunt": 105.790, "shunt": 105.789}):
        ref, _, basis = start_aids.reference(106.060, aided)
        print(f"start aids: shunt and klu+shunt agree at {aided}, but share the shunt: reference {ref} of {basis}")
        assert (ref, basis) == (106.060, "plain")


def cell_case(cell, plain, **aided):
    values = lambda ps: None if ps is None else {("Y", "fall_delay"): ps}
    return {"cell": cell, "at": ("A", "B0", (0.45, -40.0, 10.0, 1.0)), "plain": values(plain),
            "aids": {aid: values(ps) for aid, ps in aided.items()}}


@pytest.mark.parametrize("moved, kept", [(0.0498, True), (0.0502, False)])
def test_an_aid_just_past_the_limit_is_left_out_and_one_just_inside_is_kept(moved, kept):
    # 100 ps: a bound unit is 5 ps, so the limit is 0.25 ps
    effects = start_aids.effects([cell_case("X", 100.0, klu=100.0 + 5 * moved, shunt=100.0 - 5 * moved / 2)])
    print(f"start aids: klu {moved} bound units off the plain start: {effects['X']['aids']['klu']}")
    assert effects["X"]["aids"]["klu"]["worst"] == pytest.approx(moved)
    assert ("klu" in start_aids.kept_aids(effects["X"])) == kept
    assert "shunt" in start_aids.kept_aids(effects["X"])


def test_worst_change_is_found_in_both_orders_and_unmeasured_aids_are_not_kept():
    near, far = cell_case("X", 100.0, klu=100.1, warm=None), cell_case("X", 100.0, klu=100.2, warm=None)
    for cases in ([near, far], [far, near]):
        effects = start_aids.effects(cases)
        print(f"start aids: worst of klu over {[c['aids']['klu'] for c in cases]}: {effects['X']['aids']['klu']}")
        assert effects["X"]["aids"]["klu"]["worst"] == pytest.approx(0.04)
        assert effects["X"]["aids"]["warm"]["worst"] is None
        assert start_aids.kept_aids(effects["X"]) == ("klu",)


def test_a_point_that_the_plain_start_fails_does_not_count():
    effects = start_aids.effects([cell_case("X", None, klu=300.0)])
    print(f"start aids: a point with no plain value measures nothing: {effects['X']}")
    assert effects["X"]["plain"] == 0 and effects["X"]["aids"]["klu"]["worst"] is None


def test_the_reference_needs_a_plain_value():
    with pytest.raises(CornerwatchError, match="needs the plain start's value"):
        start_aids.reference(math.nan, {"klu": 1.0})


# The table of each cell's aids

def test_the_table_gives_each_measured_cell_its_aids_in_the_ladder_order(tmp_path):
    path = tmp_path / "aids.toml"
    path.write_text('default = ["warm"]\n[cells]\nFAx1_ASAP7_75t_R = ["shunt", "klu"]\n')
    print(f"start aids: table {path.read_text()!r}")
    assert start_aids.cell_aids("FAx1_ASAP7_75t_R", path) == tuple(a for a in ngspice.AIDS if a in ("klu", "shunt"))
    assert start_aids.cell_aids("INVx1_ASAP7_75t_R", path) == ("warm",)


@pytest.mark.parametrize("text, message", [('default = ["warm"]\n[cells]\nX = ["gmin"]\n', "unknown start aids gmin"),
                                           ('[cells]\n', "needs a list default"),
                                           ('default = "warm"\n', "needs a list default"),
                                           ('default = ["warm"\n', "aids.toml")])
def test_a_garbled_table_fails_with_its_name(tmp_path, text, message):
    path = tmp_path / "aids.toml"
    path.write_text(text)
    print(f"start aids: table {text!r} fails")
    with pytest.raises(CornerwatchError, match=message):
        start_aids.cell_aids("X", path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CornerwatchError, match="file not found"):
        start_aids.cell_aids("X", tmp_path / "none.toml")


def test_the_committed_table_names_only_known_aids():
    default, cells = start_aids.read_table()
    print(f"start aids: committed default {default}, {len(cells)} cells measured")
    assert default == ("warm",)


# The record of the aid of each run

def entry(**changes):
    return dict({"pin": "A", "state": "B0", "at": [0.45, -40.0, 10.0, 1.0], "aid": "klu", "converged": True,
                 "reason": ""}, **changes)


def test_start_records_of_both_versions():
    old = {"seeded": [{"pin": "A", "state": "B0", "at": [0.45, -40.0, 10.0, 1.0], "from": 75.0, "converged": True},
                      {"pin": "A", "state": "B1", "at": [0.45, -40.0, 10.0, 1.0], "from": None, "converged": False}]}
    records = start_records(old, 1)
    print(f"start aids: version 1 warm starts read as {records}")
    assert [(r["aid"], r["converged"]) for r in records] == [("warm 75", True), (None, False)]
    assert start_records({"starts": [entry(), entry(aid=None, converged=False)]}, 2)[0]["aid"] == "klu"


@pytest.mark.parametrize("metadata, message", [
    ({}, "starts is missing"),
    ({"starts": [entry(aid="gmin")]}, "no known start aid"),
    ({"starts": [entry(aid=None)]}, "no known start aid"),
    ({"starts": [entry(aid="warm 30")]}, "no known start aid"),
    ({"starts": [entry(converged="yes")]}, "is garbled"),
    ({"starts": [entry(at=[0.45, -40.0])]}, "is garbled"),
    ({"starts": "klu"}, "not a list")])
def test_a_garbled_or_missing_record_of_the_aid_fails(metadata, message):
    print(f"start aids: record {metadata} fails")
    with pytest.raises(CornerwatchError, match=message):
        start_records(metadata, 2)


# The start checks of a deck, run in ngspice

def run_test(folder, lines, test):
    deck = "* start check\n" + "\n".join(lines) + f"\n.control\nop\nlet bad = {test}\nprint bad\nquit\n.endc\n.end\n"
    (folder / "check.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"^bad = (\S+)", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    return float(found.group(1)) != 0


@pytest.mark.parametrize("off, bad", [(0.11, True), (0.09, False)])
def test_an_output_11_percent_off_its_rail_is_a_failed_start_and_9_percent_is_not(tmp_path, off, bad):
    for level, volts in ((0, off * 0.7), (1, (1 - off) * 0.7)):
        test = outside_test([("Y", level)], 0.7)
        found = run_test(tmp_path, ["VY Y 0 " + repr(volts), "RY Y 0 1k"], test)
        print(f"start aids: Y at {volts:.3f} V with its rail at {level * 0.7} V: failed start {found}")
        assert found == bad


@pytest.mark.parametrize("milliamps, bad", [(1.1, True), (0.9, False)])
def test_a_source_past_1_ma_is_a_failed_start(tmp_path, milliamps, bad):
    for source in ("VDD", "VIN"):
        lines = ["VDD VDD 0 0.7", "VIN A 0 0.7", "VB B 0 0", f"R1 {'VDD' if source == 'VDD' else 'A'} 0 "
                 f"{0.7 / (milliamps * 1e-3)!r}"]
        found = run_test(tmp_path, lines, current_test(["VDD", "VIN", "VB"]))
        print(f"start aids: {milliamps} mA in {source}: failed start {found}")
        assert found == bad


def window_of(vdd=0.7):
    return Window(vdd=vdd, slew=10.0, load=1.0, t_rise=5.0, t_fall=100.0, stop=200.0, step=1.0)


def test_a_dc_continuation_that_stops_short_or_ends_off_the_rail_gives_no_start(tmp_path, monkeypatch):
    import numpy as np

    class Raw:
        def __init__(self, traces):
            self.traces = traces

        def get_trace_names(self):
            return list(self.traces)

        def get_trace(self, name):
            return type("Trace", (), {"get_wave": lambda _, values=self.traces[name]: np.array(values)})()

    session = Session(AOI, "tt", -40.0, "B1", (("B2", 1),), (("Y", 1, 0),), (window_of(),))
    good = {"v(v-sweep)": [0.7, 0.0], "v(y)": [0.0, 0.69], "v(x1.n1)": [0.1, 0.2], "v(n.x1.nm0#di)": [0.0, 0.1],
            "v(b1)": [0.7, 0.0], "i(vdd)": [0.0, 1e-9], "i(vin)": [0.0, 1e-12], "i(vb2)": [0.0, 1e-12]}
    cases = [(good, None), (dict(good, **{"v(v-sweep)": [0.7, 0.35]}), "stopped at 0.35 V"),
             (dict(good, **{"v(y)": [0.0, 0.62]}), "ends with Y at 0.62"),
             (dict(good, **{"i(vdd)": [0.0, 1.1e-3]}), "in vdd"),
             ({key: value for key, value in good.items() if key != "i(vb2)"}, "None A in vb2")]
    for traces, message in cases:
        monkeypatch.setattr(ngspice, "RawRead", lambda path, verbose=False, traces=traces: Raw(traces))
        (tmp_path / "p0.raw").write_text("")
        result = sweep_end(tmp_path, 0, session, window_of())
        print(f"start aids: DC continuation end {traces}: {result}")
        if message is None:
            assert result == {"op": {"y": 0.69, "x1.n1": 0.2}}
        else:
            assert result["failed"].startswith(OP_FAILURE) and message in result["failed"]


def test_an_unreadable_dc_continuation_gives_no_start(tmp_path):
    session = Session(AOI, "tt", -40.0, "B1", (("B2", 1),), (("Y", 1, 0),), (window_of(),))
    (tmp_path / "p0.raw").write_text("garbled")
    result = sweep_end(tmp_path, 0, session, window_of())
    print(f"start aids: a garbled raw file of the continuation: {result}")
    assert "op" not in result and ("unreadable" in result["failed"] or "stopped at no point" in result["failed"])


def test_an_unknown_aid_is_refused():
    session = Session(AOI, "tt", -40.0, "B1", (("B2", 1),), (("Y", 1, 0),), (window_of(),), aid="gmin")
    with pytest.raises(CornerwatchError, match="unknown start aid 'gmin'"):
        ngspice.deck_text(session, kit.prepare(AOI), kit.BUILD / "runs" / "w0")


# The ladder

class FakeSimulator(Simulator):
    """A simulator whose decks converge only with the aids given, each with its own delay."""

    def __init__(self, converging, aids):
        super().__init__(Thresholds(), workers=1, use_cache=False, aids=aids)
        self.converging = converging
        self.decks = []

    def run_decks(self, sessions, kind="plain"):
        results = []
        for session in sessions:
            self.decks.append(session.aid or ("sweep" if session.sweep else "plain"))
            if session.keep_op:
                results.append([{"Y": {"fall_delay": 1.0}, "op": {"x1.n1": 0.3}}] * len(session.windows))
            elif session.sweep:
                results.append([{"failed": OP_FAILURE + ": the DC continuation stopped at 0.3 V"}] * len(session.windows))
            elif session.aid in self.converging:
                results.append([{"Y": {"fall_delay": self.converging[session.aid]}}] * len(session.windows))
            else:
                results.append([{"failed": OP_FAILURE}] * len(session.windows))
        return results


def fake_session():
    return Session(AOI, "tt", -40.0, "B1", ARC_ORDER, (("Y", 1, 0),), (window_of(),))


def test_a_run_that_every_aid_fails_stays_failed_and_is_never_valued():
    simulator = FakeSimulator({}, ngspice.AIDS)
    (outcome,) = simulator.run([fake_session()])
    print(f"start aids: every aid failed: {outcome}, decks {simulator.decks}, record {simulator.started[0][2:]}")
    assert outcome == [{"failed": OP_FAILURE}]
    assert simulator.started[0][2:4] == (None, False) and simulator.started[0][4].startswith("dc:")
    assert len(simulator.failures) == 1


def test_the_ladder_takes_the_first_aid_that_starts_and_records_it():
    simulator = FakeSimulator({"shunt": 40.0, "klu": 41.0}, ngspice.AIDS)
    (outcome,) = simulator.run([fake_session()])
    print(f"start aids: shunt and klu start: {outcome}, decks {simulator.decks}")
    assert ngspice.AIDS.index("shunt") < ngspice.AIDS.index("klu")
    assert outcome[0]["Y"]["fall_delay"] == 40.0 and simulator.started[0][2:4] == ("shunt", True)
    assert "klu" not in simulator.decks and simulator.decks.count("klu+shunt") == 1


def test_a_cell_takes_only_its_own_aids():
    simulator = FakeSimulator({"klu": 40.0, "shunt": 41.0}, ("shunt",))
    (outcome,) = simulator.run([fake_session()])
    print(f"start aids: a cell whose ladder is shunt alone: {outcome}, decks {simulator.decks}")
    assert outcome[0]["Y"]["fall_delay"] == 41.0 and "klu" not in simulator.decks


def test_a_point_that_the_plain_start_converges_never_reaches_the_ladder():
    simulator = FakeSimulator({"": 30.0, "klu": 40.0}, ngspice.AIDS)
    (outcome,) = simulator.run([fake_session()])
    print(f"start aids: plain start converges: {outcome}, decks {simulator.decks}")
    assert outcome[0]["Y"]["fall_delay"] == 30.0 and simulator.decks == ["plain"] and simulator.started == []


# The cold AOI22x1 R point in both source orders, in ngspice

def cold_session(order):
    surfaces, _, _ = require_cell_surfaces(AOI, "tt", "full")
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(AOI)
    pin_arcs = [arc for arc in cell_arcs if arc.related_pin == "B1"]
    design = pin_design(AOI, "tt", "B1", pin_arcs, inputs, outputs, table, surfaces, [COLD_POINT])
    (state,) = [state for state in design.states if dict(state) == dict(ARC_ORDER)]
    session = sessions_for(design, [0], lambda i: [state])[0][0]
    return replace(session, state=order)


def aoi_simulator(tmp_path, aids=None):
    header = kitlib.read_header(kitlib.find_cell(AOI))
    return Simulator(Thresholds.from_header(header), workers=2, use_cache=False, runs=tmp_path / "runs", aids=aids)


def test_the_cold_point_through_the_ladder_agrees_in_both_source_orders(tmp_path):
    simulator = aoi_simulator(tmp_path)
    orders = (ARC_ORDER, tuple(reversed(ARC_ORDER)))
    results = simulator.run([cold_session(order) for order in orders])
    for order, (result,) in zip(orders, results):
        print(f"start aids: sources {[pin for pin, _ in order]}: {result}")
    first, second = (result[0] for result in results)
    assert "failed" not in first and "failed" not in second
    for quantity in start_aids.QUANTITY_KEYS:
        assert abs(first["Y"][quantity] - second["Y"][quantity]) <= 0.01
    print(f"start aids: started by {[entry[2] for entry in simulator.started]}")


@pytest.mark.xfail(strict=True, reason="listed miss: with this deck writer the plain start fails in both source "
                                       "orders at the cold AOI22x1 R point (signoff/pending release1:start:source-order)")
def test_the_plain_start_depends_on_the_source_order(tmp_path):
    simulator = aoi_simulator(tmp_path, aids=())
    orders = (ARC_ORDER, tuple(reversed(ARC_ORDER)))
    results = simulator.run_once([cold_session(order) for order in orders])
    failed = ["failed" in result[0] for result in results]
    print(f"start aids: plain start failed in orders B2 A2 A1 and A1 A2 B2: {failed}")
    assert sorted(failed) == [False, True]


# Second simulation: a point started by each kept aid against a plain .meas deck from its node voltages

SECOND_SLEW = 100.0


def plain_meas_from(folder, session, nodes):
    """Rise and fall delay of Y in a deck of its own with ngspice's .meas, every node held at the given
    voltages for the operating point, at the session's step and stop, with a straight input ramp."""
    window = session.windows[0]
    ramp, half = window.slew / 0.8, window.vdd / 2
    sources = "\n".join(f"V{pin} {pin} 0 {window.vdd if level else 0}" for pin, level in session.state)
    ic = " ".join(f"v({node})={volts!r}" for node, volts in sorted(nodes.items()))
    deck = f"""* {session.cell} plain delay check from held node voltages
.include "{kit.model_file(session.process)}"
.include "{kit.prepare(session.cell)}"
.option itl1=1000
.temp {session.temp}
VDD VDD 0 {window.vdd}
VSS VSS 0 0
V{session.pin} {session.pin} 0 PWL(0 0 {window.t_rise}p 0 {window.t_rise + ramp}p {window.vdd} {window.t_fall}p {window.vdd} {window.t_fall + ramp}p 0)
{sources}
X1 {" ".join(kit.cell_ports(session.cell))} {session.cell}
CLY Y 0 {window.load}f
.ic {ic}
.tran {window.step}p {window.stop}p 0 {window.step}p
.meas tran fall_delay TRIG v({session.pin}) VAL={half} RISE=1 TARG v(Y) VAL={half} FALL=1
.meas tran rise_delay TRIG v({session.pin}) VAL={half} FALL=1 TARG v(Y) VAL={half} RISE=1
.end
"""
    (folder / "plain.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.OSDI}\n")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {name: float(value) * 1e12 for name, value in re.findall(r"^(\w+_delay)\s*=\s*(\S+)", run.stdout, re.M)}
    assert set(values) == {"rise_delay", "fall_delay"}, run.stdout[-2000:]
    return values


@pytest.mark.parametrize("aid", [aid for aid in start_aids.cell_aids(AOI) if aid != "dc"])
def test_a_point_started_by_each_kept_aid_against_a_plain_meas_deck(tmp_path, aid):
    simulator = aoi_simulator(tmp_path, aids=(aid,))
    session = cold_session(ARC_ORDER)
    session = replace(session, windows=(replace(session.windows[0], slew=SECOND_SLEW),), keep_op=True)
    assert session.windows[0].segments == 1
    (result,) = simulator.run([session])[0]
    assert "failed" not in result and simulator.started[0][2:4][1], result
    hand = plain_meas_from(tmp_path, session, result["op"])
    print(f"start aids: {aid} start gives rise {result['Y']['rise_delay']:.4f} and fall "
          f"{result['Y']['fall_delay']:.4f} ps; the plain .meas deck from its node voltages {hand}")
    for quantity in ("rise_delay", "fall_delay"):
        assert abs(result["Y"][quantity] - hand[quantity]) <= 0.01


def test_a_point_started_by_the_dc_continuation_against_a_plain_meas_deck(tmp_path):
    # NAND2xp5 R's recorded failed run on TT, which the DC continuation starts (doc/results/start_aids.md)
    cell = "NAND2xp5_ASAP7_75t_R"
    surfaces, _, _ = require_cell_surfaces(cell, "tt", "full")
    inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
    pin_arcs = [arc for arc in cell_arcs if arc.related_pin == "B"]
    point = (0.5936388551257551, 25.0, SECOND_SLEW, 0.540351220211196)
    design = pin_design(cell, "tt", "B", pin_arcs, inputs, outputs, table, surfaces, [point])
    (state,) = [state for state in design.states if dict(state) == {"A": 1}]
    session = sessions_for(design, [0], lambda i: [state])[0][0]
    header = kitlib.read_header(kitlib.find_cell(cell))
    simulator = Simulator(Thresholds.from_header(header), workers=1, use_cache=False, runs=tmp_path / "runs", aids=())
    assert "dc" in start_aids.cell_aids(cell)
    last = {}
    started = simulator.aided_sessions("dc", {0: session}, last)
    assert 0 in started, last
    aided, record = started[0]
    aided = replace(aided, keep_op=True)
    assert "print all" not in ngspice.deck_text(aided, kit.prepare(cell), tmp_path)
    (result,) = simulator.run_once([aided])[0]
    assert record == "dc" and "failed" not in result, result
    assert result["op"] == dict(aided.initial)
    hand = plain_meas_from(tmp_path, aided, dict(aided.initial))
    print(f"start aids: dc start gives rise {result['Y']['rise_delay']:.4f} and fall {result['Y']['fall_delay']:.4f} ps; "
          f"the plain .meas deck from its {len(aided.initial)} held node voltages {hand}")
    for quantity in ("rise_delay", "fall_delay"):
        assert abs(result["Y"][quantity] - hand[quantity]) <= 0.01


def test_a_transient_that_wrote_no_vector_is_a_failed_start(tmp_path, monkeypatch):
    from types import SimpleNamespace
    session = Session(AOI, "tt", -40.0, "A2", (("B2", 0), ("B1", 0), ("A1", 1)), (("Y", 1, 0),), (window_of(),))
    for stderr, expected in (("Error during 'write': no writable vector found.\n", OP_FAILURE),
                             ("Error: something else\n", "ngspice: Error: something else")):
        monkeypatch.setattr(ngspice, "run_ngspice", lambda *args, stderr=stderr: SimpleNamespace(
            stdout="", stderr=stderr, returncode=0))
        (result,) = ngspice.run_session(session, kit.prepare(AOI), tmp_path, Thresholds())
        print(f"start aids: no raw file and {stderr.strip()!r}: {result}")
        assert result == {"failed": expected}


def test_the_transient_start_that_failed_in_the_map_goes_through_the_ladder(tmp_path):
    # AOI22x1 R A2 with B2 and B1 low and A1 high at 0.5696 V, -40 C and reltol 1e-4: the op before the
    # transient converges and the transient's own operating point fails
    window = ngspice.plan_window(0.5696, 20.0, 5.76, 120.0, 120.0, step=1.0)
    session = Session(AOI, "tt", -40.0, "A2", (("B2", 0), ("B1", 0), ("A1", 1)), (("Y", 1, 0),), (window,),
                      options="reltol=0.0001")
    simulator = aoi_simulator(tmp_path)
    plain = simulator.run_once([session])[0][0]
    (result,) = simulator.run([session])[0]
    print(f"start aids: plain start {plain}; through the ladder {result}, started by {simulator.started}")
    assert plain == {"failed": OP_FAILURE}
    assert "failed" not in result and simulator.started[0][3]
