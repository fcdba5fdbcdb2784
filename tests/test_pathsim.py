# Timed chain tests
from dataclasses import replace

import numpy as np
import pytest

from cornerwatch import chain, kitlib, pathsim
from cornerwatch.chain import ADDER_CHAIN, CHAIN
from cornerwatch.cache import Cache
from cornerwatch.config import ROOT, corner_by_name
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import Thresholds

CORNER = "tt_0p70v_25c"
LIBERTY = ROOT / "lib" / "ci" / "cornerwatch_L_tt_0p70v_25c.lib"
WIRE_LOAD = ("AOI22xp5_ASAP7_75t_L", "A1")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    corner = corner_by_name(CORNER)
    header = kitlib.read_header(kitlib.find_cell("BUFx2_ASAP7_75t_R"))
    print(f"chain: running {len(pathsim.cases(CHAIN))} cases at {CORNER}")
    result = pathsim.simulate_chain(CHAIN, corner, tmp_path_factory.mktemp("chain"), Thresholds.from_header(header))
    print(f"chain: {CORNER} took {result['seconds']:.1f} s")
    return result


# One corner

def test_every_case_at_one_corner(run):
    print(f"chain: {len(run['cases'])} cases, both edges, stages adding up to the path")
    assert run["corner"] == CORNER
    expected = {(sense.name, pathsim.combination_name(CHAIN, combination)) for sense, combination in pathsim.cases(CHAIN)}
    assert {(case["sense"], case["combination"]) for case in run["cases"]} == expected
    assert len(expected) == 12
    for case in run["cases"]:
        for edge in pathsim.EDGES:
            values = case[edge]
            stages = values["stages"]
            print(f"chain: {case['name']}, input {edge}: path {values['path']:.2f} ps, "
                  + " ".join(f"{name} {delay:.2f}" for name, delay in stages.items()))
            assert values["path"] > 0
            assert list(stages) == ["u1", "wire", "u2", "u3", "u4", "u5"]
            assert all(delay > 0 for delay in stages.values())
            assert sum(stages.values()) == pytest.approx(values["path"], abs=0.5)


def test_slowest_of_each_sense_and_edge(run):
    print("chain: the summary names the slowest combination of each sense and edge")
    for sense in CHAIN.senses:
        for edge in pathsim.EDGES:
            paths = [case[edge]["path"] for case in run["cases"] if case["sense"] == sense.name]
            slowest = run["slowest"][sense.name][edge]
            print(f"chain: {sense.text}, input {edge}: {slowest['combination']} at {slowest['path']:.2f} ps, "
                  f"spread {slowest['spread']:.2f} ps")
            assert slowest["path"] == max(paths)
            assert slowest["spread"] == pytest.approx(max(paths) - min(paths))


def test_path_sense_follows_the_xor2_side_input():
    print("chain: the path follows its input with XOR2 B low and opposes it with B high")
    low, high = CHAIN.sense("low"), CHAIN.sense("high")
    assert pathsim.levels(CHAIN, low)["out"] == (0, 1)
    assert pathsim.levels(CHAIN, high)["out"] == (1, 0)
    assert pathsim.levels(CHAIN, low)["n3"] == (1, 0)
    assert pathsim.levels(CHAIN, high)["n2"] == (0, 1)


# Wire against Elmore

def test_wire_delay_against_elmore(run):
    # Elmore is the first moment of the ladder's impulse response; the simulated wire delay is the
    # 50 to 50 percent time from n1 to n2 with the real A1 pin as load. Driven by a step, this
    # ladder's 50 percent delay is about 0.76 of Elmore; driven by an edge slow against its RC, the
    # two agree. The driver's edge here (about 30 ps) is ten times the ladder's RC, so they lie
    # close. The range 0.6 to 1.3 catches a factor of 2 either way
    cell = kitlib.read_cell(LIBERTY, WIRE_LOAD[0])
    assert kitlib.read_header(LIBERTY).load_scale_ff == 1.0
    pin = cell.pins[WIRE_LOAD[1]].capacitance
    segments = chain.wire_segments()
    ladder = sum(ohms * sum(farads for _, _, _, farads in segments[index:])
                 for index, (_, _, ohms, _) in enumerate(segments)) * 1e-3
    total = sum(ohms for _, _, ohms, _ in segments)
    elmore = ladder + total * pin * 1e-3
    print(f"chain: Elmore {ladder:.3f} ps of ladder and {total * pin * 1e-3:.3f} ps of the {pin} fF A1 pin, "
          f"{elmore:.3f} ps in all")
    for case in run["cases"]:
        for edge in pathsim.EDGES:
            wire = case[edge]["stages"]["wire"]
            print(f"chain: {case['name']}, input {edge}: wire {wire:.3f} ps, {wire / elmore:.3f} of Elmore")
            assert 0.6 * elmore <= wire <= 1.3 * elmore


# Failures

def made_up_case(out_wave=None):
    """Waveforms of every net on a fine grid, each net a copy of the input ramp 10 ps after the last."""
    corner = corner_by_name(CORNER)
    window = pathsim.chain_window(CHAIN, corner)
    time = np.linspace(0.0, window.stop, 40001)
    knots = [0.0, window.t_rise, window.t_rise + window.ramp, window.t_fall, window.t_fall + window.ramp, window.stop]
    waves, held = {}, {}
    for position, net in enumerate(CHAIN.nets):
        before, after = pathsim.levels(CHAIN, CHAIN.sense("low")).get(net, (0, 1))
        shifted = np.interp(time - 10.0 * position, knots, [0, 0, 1, 1, 0, 0])
        waves[net] = corner.vdd * (before + (after - before) * shifted)
        held[net] = corner.vdd * after
    if out_wave is not None:
        waves["out"] = out_wave(time, corner.vdd)
    return corner, window, time * 1e-12, waves, held


def test_made_up_case_measures():
    print("chain: made-up waveforms 10 ps apart give 10 ps a stage and 60 ps a path")
    corner, window, time, waves, held = made_up_case()
    result = pathsim.measure_case(CHAIN, corner, "made up", time, waves, held, window, Thresholds(),
                                  pathsim.levels(CHAIN, CHAIN.sense("low")))
    for edge in pathsim.EDGES:
        assert result[edge]["path"] == pytest.approx(60.0, abs=0.01)
        assert all(delay == pytest.approx(10.0, abs=0.01) for delay in result[edge]["stages"].values())


def test_glitching_output_timed_from_its_last_crossing():
    print("chain: an output that turns back through 50 % after its rise is timed from its last crossing")
    corner, window, time, waves, held = made_up_case()
    start = window.t_rise + 60.0 + window.ramp + 5.0
    glitch = (time * 1e12 > start) & (time * 1e12 < start + 5.0)
    waves["out"] = np.where(glitch, 0.0, waves["out"])
    result = pathsim.measure_case(CHAIN, corner, "made up", time, waves, held, window, Thresholds(),
                                  pathsim.levels(CHAIN, CHAIN.sense("low")))
    print(f"chain: path {result['rise']['path']:.2f} ps rising, {result['fall']['path']:.2f} ps falling")
    assert result["rise"]["path"] == pytest.approx(60.0 + window.ramp / 2 + 10.0, abs=0.05)
    assert result["fall"]["path"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("what, out_wave, message", [
    ("held high", lambda time, vdd: np.full_like(time, vdd), "never crosses"),
    ("glitching and never falling", lambda time, vdd: np.where((time > 60) & (time < 70), 0.0, vdd) * (time > 40),
     "does not settle"),
])
def test_output_that_fails_to_cross_once(what, out_wave, message):
    print(f"chain: an output {what} fails with the corner and the case named")
    corner, window, time, waves, held = made_up_case(out_wave)
    sense, combination = pathsim.cases(CHAIN)[0]
    name = pathsim.case_name(CHAIN, sense, combination)
    with pytest.raises(CornerwatchError) as caught:
        pathsim.measure_case(CHAIN, corner, name, time, waves, held, window, Thresholds(), pathsim.levels(CHAIN, sense))
    print(f"chain: {caught.value}")
    assert CORNER in str(caught.value) and name in str(caught.value)
    assert message in str(caught.value)


def test_run_cut_short_fails(tmp_path, monkeypatch):
    print("chain: an ngspice run that stops before the chain switches fails with the corner and the case named")
    corner = corner_by_name(CORNER)
    short = replace(pathsim.chain_window(CHAIN, corner), t_fall=40.0, stop=80.0, step=1.0)
    monkeypatch.setattr(pathsim, "chain_window", lambda chain, corner: short)
    with pytest.raises(CornerwatchError) as caught:
        pathsim.simulate_chain(CHAIN, corner, tmp_path, Thresholds())
    print(f"chain: {caught.value}")
    assert CORNER in str(caught.value) and pathsim.case_name(CHAIN, *pathsim.cases(CHAIN)[0]) in str(caught.value)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    print("chain: a case with no raw file fails with the corner and the case named")
    corner = corner_by_name(CORNER)
    levels = "\n".join(f"cw-level {index} " + " ".join(["0.7"] * (len(CHAIN.nets) - 1))
                       for index in range(len(pathsim.cases(CHAIN))))
    monkeypatch.setattr(pathsim, "run_deck", lambda corner, folder, deck: levels)
    with pytest.raises(CornerwatchError, match="ngspice wrote no raw file") as caught:
        pathsim.simulate_cases(CHAIN, corner, tmp_path, "", {}, pathsim.chain_window(CHAIN, corner), Thresholds(),
                               pathsim.cases(CHAIN))
    print(f"chain: {caught.value}")
    assert pathsim.case_name(CHAIN, *pathsim.cases(CHAIN)[0]) in str(caught.value)


def test_missing_held_levels_fail(tmp_path, monkeypatch):
    print("chain: a case whose held operating point is missing from the log fails")
    corner = corner_by_name(CORNER)
    monkeypatch.setattr(pathsim, "run_deck", lambda corner, folder, deck: "cw-level 0 not a number\n")
    with pytest.raises(CornerwatchError, match="no operating point with the input held high"):
        pathsim.simulate_cases(CHAIN, corner, tmp_path, "", {}, pathsim.chain_window(CHAIN, corner), Thresholds(),
                               pathsim.cases(CHAIN))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("chain: ngspice missing from PATH fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CornerwatchError, match="ngspice not found"):
        pathsim.run_deck(corner_by_name(CORNER), tmp_path / "run", "* empty\n.end\n")


# Cache

def test_cache_entry_round_trip(run):
    print("chain: every case survives the cache's flat form")
    for case in run["cases"]:
        result = {edge: case[edge] for edge in pathsim.EDGES}
        assert pathsim.unflatten(CHAIN, pathsim.flatten(result), "entry") == result


def test_cache_hit_runs_no_ngspice(run, tmp_path, monkeypatch):
    print("chain: a cached corner comes back without ngspice")
    corner = corner_by_name(CORNER)
    key = pathsim.cache_key(CHAIN, corner, pathsim.netlists(CHAIN), pathsim.chain_window(CHAIN, corner))
    entries = [pathsim.flatten({edge: case[edge] for edge in pathsim.EDGES}) for case in run["cases"]]
    Cache(tmp_path / "cache").put(key, entries)
    monkeypatch.setenv("PATH", str(tmp_path))
    cached = pathsim.simulate_chain(CHAIN, corner, tmp_path / "run", Thresholds(), cache=tmp_path / "cache")
    assert cached["cached"]
    assert [case["rise"] for case in cached["cases"]] == [case["rise"] for case in run["cases"]]
    assert cached["slowest"] == run["slowest"]


def test_garbled_cache_entry_fails():
    print("chain: a cache entry without its stages fails")
    with pytest.raises(CornerwatchError, match="garbled chain cache entry"):
        pathsim.unflatten(CHAIN, {"rise": {"path": 90.0}, "fall": {"path": 91.0}}, "entry")


# Slowest combination

@pytest.mark.parametrize("delays, slowest", [
    ({"first": 90.0, "second": 92.5}, "second"),
    ({"first": 92.5, "second": 90.0}, "first"),
    ({"first": 88.0, "second": 95.0, "third": 91.0}, "second"),
    ({"first": 91.0, "second": 88.0, "third": 95.0}, "third"),
])
def test_slowest_combination(delays, slowest):
    print(f"chain: slowest of {delays} is {slowest}")
    picked = pathsim.slowest_combination(delays)
    assert picked["combination"] == slowest
    assert picked["path"] == max(delays.values())
    assert picked["fastest"] == min(delays.values())
    assert picked["spread"] == pytest.approx(max(delays.values()) - min(delays.values()))


def test_slowest_of_nothing_fails():
    print("chain: picking from no combinations fails")
    with pytest.raises(CornerwatchError):
        pathsim.slowest_combination({})


# Adder chain

ADDER_LEVELS = {
    # n5 is FAx1 A, n6 its SN; n1 to n5 follow the five-stage chain of the same XOR2 sense
    "low_differ": {"n1": (0, 1), "n2": (0, 1), "n3": (1, 0), "n4": (1, 0), "n5": (0, 1), "n6": (0, 1), "out": (0, 1)},
    "low_agree": {"n1": (0, 1), "n2": (0, 1), "n3": (1, 0), "n4": (1, 0), "n5": (0, 1), "n6": (1, 0), "out": (1, 0)},
    "high_differ": {"n1": (0, 1), "n2": (0, 1), "n3": (1, 0), "n4": (0, 1), "n5": (1, 0), "n6": (1, 0), "out": (1, 0)},
    "high_agree": {"n1": (0, 1), "n2": (0, 1), "n3": (1, 0), "n4": (0, 1), "n5": (1, 0), "n6": (0, 1), "out": (0, 1)},
}


def test_adder_net_levels_by_hand():
    print("adder: FAx1 SN follows A where B and CI differ and inverts it where they agree")
    assert [sense.name for sense in ADDER_CHAIN.senses] == list(ADDER_LEVELS)
    for sense in ADDER_CHAIN.senses:
        found = pathsim.levels(ADDER_CHAIN, sense)
        print(f"adder: {sense.text}: " + " ".join(f"{net} {low}{high}" for net, (low, high) in found.items()))
        assert found == ADDER_LEVELS[sense.name]

    print("adder: the five-stage chain's nets agree with the adder's up to MAJI Y")
    for word in ("low", "high"):
        five = pathsim.levels(CHAIN, CHAIN.sense(word))
        assert all(five[net] == ADDER_LEVELS[f"{word}_differ"][net] for net in ("n1", "n2", "n3", "n4", "n5"))


def test_adder_case_list():
    print("adder: 4 senses of 12 cases, each FAx1 side state of a sense beside every AOI22 and MAJI combination")
    all_cases = pathsim.cases(ADDER_CHAIN)
    assert len(all_cases) == 48
    states = {"differ": {(0, 1), (1, 0)}, "agree": {(0, 0), (1, 1)}}
    for sense in ADDER_CHAIN.senses:
        combinations = [combination for owner, combination in all_cases if owner is sense]
        assert len(combinations) == 12
        assert {combination["u5"] for combination in combinations} == states[sense.name.split("_")[1]]
        assert {(combination["u2"], combination["u4"]) for combination in combinations} == \
            {(aoi, maj) for aoi in ((0, 0), (0, 1), (1, 0)) for maj in ((0, 1), (1, 0))}
        for combination in combinations:
            sides = chain.side_values(ADDER_CHAIN, sense, combination)
            assert sides["u3_B"] == (0 if sense.name.startswith("low") else 1)
            assert (sides["u5_B"], sides["u5_CI"]) == combination["u5"]
    name = pathsim.case_name(ADDER_CHAIN, *all_cases[1])
    print(f"adder: second case {name}")
    assert name == "XOR2 B low, FAx1 B and CI differ, u2_B1=0 u2_B2=0 u4_B=0 u4_C=1 u5_B=1 u5_CI=0"


def test_adder_deck_loads_the_carry_output():
    corner = corner_by_name(CORNER)
    window = pathsim.chain_window(ADDER_CHAIN, corner)
    deck = pathsim.deck_text(ADDER_CHAIN, corner, pathsim.netlists(ADDER_CHAIN), ROOT, window)
    print(f"adder: deck of {len(deck.splitlines())} lines, window {window.stop:.1f} ps")
    assert "Xu5 VSS VDD n5 u5_B u5_CI u5_CON n6 FAx1_ASAP7_75t_L" in deck
    assert "Xu6 VSS VDD n6 out BUFx2_ASAP7_75t_SL" in deck
    assert "\nCLOAD out 0 4f\n" in deck and f"\nCu5_CON u5_CON 0 {chain.CARRY_LOAD_FF:g}f\n" in deck
    assert deck.count("echo cw-case") == 48
    assert window.stop > pathsim.chain_window(CHAIN, corner).stop

    print("adder: the five-stage deck has no load off the path")
    five = pathsim.deck_text(CHAIN, corner, pathsim.netlists(CHAIN), ROOT, pathsim.chain_window(CHAIN, corner))
    assert "off the path" not in five and "CON" not in five


def made_up_entries(sense, slower):
    """Adder cases of one sense at 100 ps rising and 99 ps falling, 3 ps slower in the one case with AOI22 B2
    alone high, MAJI C alone high and FAx1 (B, CI) at slower."""
    entries = []
    for combination in chain.combinations(ADDER_CHAIN, sense):
        delay = 103.0 if (combination["u2"], combination["u4"], combination["u5"]) == ((0, 1), (0, 1), slower) else 100.0
        entries.append({"sense": sense.name, "combination": pathsim.combination_name(ADDER_CHAIN, combination),
                        "rise": {"path": delay}, "fall": {"path": delay - 1.0}})
    return entries


@pytest.mark.parametrize("relation", ["differ", "agree"])
def test_slowest_of_the_fax1_states_in_both_orders(relation):
    sense = ADDER_CHAIN.sense(f"high_{relation}")
    for slower in [combination["u5"] for combination in chain.combinations(ADDER_CHAIN, sense)][:2]:
        others = [entry for other in ADDER_CHAIN.senses if other is not sense for entry in made_up_entries(other, (9, 9))]
        for entries in (made_up_entries(sense, slower), made_up_entries(sense, slower)[::-1]):
            picked = pathsim.summarise(ADDER_CHAIN, others + entries)[sense.name]
            print(f"adder: {sense.text}, FAx1 (B, CI) = {slower} slower, cases from "
                  f"{entries[0]['combination']}: {picked['rise']['combination']}")
            assert picked["rise"]["combination"] == f"u2_B1=0 u2_B2=1 u4_B=0 u4_C=1 u5_B={slower[0]} u5_CI={slower[1]}"
            assert picked["rise"]["path"] == 103.0 and picked["fall"]["path"] == 102.0
            assert picked["rise"]["spread"] == pytest.approx(3.0)


def test_chain_that_leaves_a_stage_unsensitised_fails():
    print("chain: AOI22 B1 and B2 both high hold Y low, so the chain has no path")
    stuck = replace(CHAIN, sensitising=(("u2", ((1, 1),)), ("u4", ((0, 1), (1, 0)))),
                    sta_case=(("u2", (1, 1)), ("u4", (0, 1))))
    with pytest.raises(CornerwatchError, match="u2 .*stays 0 with A1 low or high") as caught:
        pathsim.levels(stuck, stuck.sense("low"))
    print(f"chain: {caught.value}")


def test_chain_whose_sta_case_is_not_simulated_fails():
    print("chain: OpenSTA holding a side state that ngspice does not simulate is refused")
    with pytest.raises(CornerwatchError, match="OpenSTA holds u4 at \\(1, 1\\)"):
        replace(CHAIN, sta_case=(("u2", (0, 0)), ("u4", (1, 1))))


# Warm starts

COLD = "tt_0p45v_m40c"


def test_failed_parts_are_placed_by_the_held_levels_line(tmp_path):
    print("chain: an operating point failure before a case's cw-level line is its held part, one after it its "
          "transient")
    log = ("cw-case 0\nDC solution failed -\ncw-level 0\nTransient solution failed -\n"
           "cw-case 1\ncw-level 1 0.7 0.7 0 0 0.7 0.7\nTransient op failed, timestep too small\n"
           "cw-case 2\nDC solution failed -\ncw-level 2\n"
           "cw-case 3\ncw-level 3\n")
    (tmp_path / pathsim.raw_name(2)).write_bytes(b"")
    held = {1: {}}
    failed = pathsim.failed_parts(log, held, tmp_path, 4)
    print(f"chain: {failed}")
    assert failed == {0: {"held", "transient"}, 1: {"transient"}, 2: {"held"}}


def test_warm_start_tries_warmer_temperatures_in_turn(tmp_path, monkeypatch):
    """A held part whose operating point is found at 75 C but not 25 C is started from the 75 C one."""
    corner = corner_by_name(COLD)
    decks = []

    def run_deck(corner, folder, deck):
        decks.append((corner.temp, folder.name, deck))
        if folder.name.startswith("warm_"):
            return "" if corner.temp == 25.0 else "cw-op 13 held\nxu5.n_m0_g = 0.31\nin = 0.45\ncw-op-end 13 held\n"
        return "cw-level 13 " + " ".join(["0.45"] * (len(ADDER_CHAIN.nets) - 1)) + "\n"

    monkeypatch.setattr(pathsim, "run_deck", run_deck)
    window = pathsim.chain_window(ADDER_CHAIN, corner)
    held, raws, seeds = pathsim.start_warm(ADDER_CHAIN, corner, tmp_path, {}, window, {13: {"held"}})
    print(f"chain: decks at {[(temp, name) for temp, name, _ in decks]}, seeds {seeds}")
    assert seeds == {(13, "held"): 75.0} and list(held) == [13] and raws == {}
    assert [(temp, name) for temp, name, _ in decks] == [(25.0, "warm_25"), (75.0, "warm_75"), (-40.0, "seeded_13_held")]
    seeded = decks[-1][2]
    assert ".nodeset v(xu5.n_m0_g)=0.31" in seeded and "v(in)=" not in seeded
    assert ".temp -40" in seeded and "tran " not in seeded.split(".control")[1]


def test_warm_start_that_never_converges_leaves_the_case_failed(tmp_path, monkeypatch):
    corner = corner_by_name(COLD)
    monkeypatch.setattr(pathsim, "run_deck", lambda corner, folder, deck: "")
    window = pathsim.chain_window(ADDER_CHAIN, corner)
    print("chain: a part with no warmer operating point at any temperature stays failed")
    assert pathsim.start_warm(ADDER_CHAIN, corner, tmp_path, {}, window, {37: {"transient"}}) == ({}, {}, {})


def test_warm_start_of_the_adder_at_the_cold_corner(tmp_path):
    """At tt 0.45 V -40 C the held operating point of FAx1 with A, B and CI high fails (gmin, source stepping
    and the transient op all fail); started from its own at 25 C it converges."""
    corner = corner_by_name(COLD)
    sense, combination = pathsim.cases(ADDER_CHAIN)[13]
    print(f"chain: {pathsim.case_name(ADDER_CHAIN, sense, combination)} at {COLD}, held part started warm")
    assert combination["u5"] == (1, 1) and pathsim.levels(ADDER_CHAIN, sense)["n5"] == (0, 1)
    window = pathsim.chain_window(ADDER_CHAIN, corner)
    held, _, seeds = pathsim.start_warm(ADDER_CHAIN, corner, tmp_path, pathsim.netlists(ADDER_CHAIN), window,
                                        {13: {"held"}})
    print(f"chain: levels {held.get(13)}, seeds {seeds}")
    assert seeds == {(13, "held"): 25.0}
    assert [round(held[13][net] / corner.vdd) for net in ("n4", "n5", "n6", "out")] == [0, 1, 0, 0]


def test_warm_starts_survive_the_cache():
    result = {edge: {"path": 90.0, "stages": {piece: 15.0 for piece, _, _ in pathsim.spans(ADDER_CHAIN)},
                     "slews": {net: 10.0 for net in ADDER_CHAIN.nets[1:]}} for edge in pathsim.EDGES}
    result["seeded"] = {"transient": 25.0}
    print("chain: a case started warm keeps its temperature in the cache, and a garbled one fails")
    assert pathsim.unflatten(ADDER_CHAIN, pathsim.flatten(result), "entry") == result
    with pytest.raises(CornerwatchError, match="garbled chain cache entry \\(warm starts"):
        pathsim.unflatten(ADDER_CHAIN, dict(pathsim.flatten(result), seeded={"start": 25.0}), "entry")
