# Timed chain tests
from dataclasses import replace

import numpy as np
import pytest

from cornerwatch import chain, kitlib, pathsim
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
    print(f"chain: running {len(pathsim.cases())} cases at {CORNER}")
    result = pathsim.simulate_chain(corner, tmp_path_factory.mktemp("chain"), Thresholds.from_header(header))
    print(f"chain: {CORNER} took {result['seconds']:.1f} s")
    return result


# One corner

def test_every_case_at_one_corner(run):
    print(f"chain: {len(run['cases'])} cases, both edges, stages adding up to the path")
    assert run["corner"] == CORNER
    expected = {(sense, pathsim.combination_name(combination)) for sense, combination in pathsim.cases()}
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
    for sense in chain.SENSES:
        for edge in pathsim.EDGES:
            paths = [case[edge]["path"] for case in run["cases"] if case["sense"] == sense]
            slowest = run["slowest"][sense][edge]
            print(f"chain: XOR2 B {sense}, input {edge}: {slowest['combination']} at {slowest['path']:.2f} ps, "
                  f"spread {slowest['spread']:.2f} ps")
            assert slowest["path"] == max(paths)
            assert slowest["spread"] == pytest.approx(max(paths) - min(paths))


def test_path_sense_follows_the_xor2_side_input():
    print("chain: the path follows its input with XOR2 B low and opposes it with B high")
    assert pathsim.levels("low")["out"] == (0, 1)
    assert pathsim.levels("high")["out"] == (1, 0)
    assert pathsim.levels("low")["n3"] == (1, 0)
    assert pathsim.levels("high")["n2"] == (0, 1)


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
    window = pathsim.chain_window(corner)
    time = np.linspace(0.0, window.stop, 40001)
    knots = [0.0, window.t_rise, window.t_rise + window.ramp, window.t_fall, window.t_fall + window.ramp, window.stop]
    waves, held = {}, {}
    for position, net in enumerate(chain.NETS):
        before, after = pathsim.levels("low").get(net, (0, 1))
        shifted = np.interp(time - 10.0 * position, knots, [0, 0, 1, 1, 0, 0])
        waves[net] = corner.vdd * (before + (after - before) * shifted)
        held[net] = corner.vdd * after
    if out_wave is not None:
        waves["out"] = out_wave(time, corner.vdd)
    return corner, window, time * 1e-12, waves, held


def test_made_up_case_measures():
    print("chain: made-up waveforms 10 ps apart give 10 ps a stage and 60 ps a path")
    corner, window, time, waves, held = made_up_case()
    result = pathsim.measure_case(corner, "made up", time, waves, held, window, Thresholds(), "low")
    for edge in pathsim.EDGES:
        assert result[edge]["path"] == pytest.approx(60.0, abs=0.01)
        assert all(delay == pytest.approx(10.0, abs=0.01) for delay in result[edge]["stages"].values())


def test_glitching_output_timed_from_its_last_crossing():
    print("chain: an output that turns back through 50 % after its rise is timed from its last crossing")
    corner, window, time, waves, held = made_up_case()
    start = window.t_rise + 60.0 + window.ramp + 5.0
    glitch = (time * 1e12 > start) & (time * 1e12 < start + 5.0)
    waves["out"] = np.where(glitch, 0.0, waves["out"])
    result = pathsim.measure_case(corner, "made up", time, waves, held, window, Thresholds(), "low")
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
    sense, combination = pathsim.cases()[0]
    name = pathsim.case_name(sense, combination)
    with pytest.raises(CornerwatchError) as caught:
        pathsim.measure_case(corner, name, time, waves, held, window, Thresholds(), sense)
    print(f"chain: {caught.value}")
    assert CORNER in str(caught.value) and name in str(caught.value)
    assert message in str(caught.value)


def test_run_cut_short_fails(tmp_path, monkeypatch):
    print("chain: an ngspice run that stops before the chain switches fails with the corner and the case named")
    corner = corner_by_name(CORNER)
    short = replace(pathsim.chain_window(corner), t_fall=40.0, stop=80.0, step=1.0)
    monkeypatch.setattr(pathsim, "chain_window", lambda corner: short)
    with pytest.raises(CornerwatchError) as caught:
        pathsim.simulate_chain(corner, tmp_path, Thresholds())
    print(f"chain: {caught.value}")
    assert CORNER in str(caught.value) and pathsim.case_name(*pathsim.cases()[0]) in str(caught.value)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    print("chain: a case with no raw file fails with the corner and the case named")
    corner = corner_by_name(CORNER)
    levels = "\n".join(f"cw-level {index} " + " ".join(["0.7"] * (len(chain.NETS) - 1))
                       for index in range(len(pathsim.cases())))
    monkeypatch.setattr(pathsim, "run_deck", lambda corner, folder, deck: levels)
    with pytest.raises(CornerwatchError, match="ngspice wrote no raw file") as caught:
        pathsim.simulate_cases(corner, tmp_path, "", pathsim.chain_window(corner), Thresholds(), pathsim.cases())
    print(f"chain: {caught.value}")
    assert pathsim.case_name(*pathsim.cases()[0]) in str(caught.value)


def test_missing_held_levels_fail(tmp_path, monkeypatch):
    print("chain: a case whose held operating point is missing from the log fails")
    corner = corner_by_name(CORNER)
    monkeypatch.setattr(pathsim, "run_deck", lambda corner, folder, deck: "cw-level 0 not a number\n")
    with pytest.raises(CornerwatchError, match="no operating point with the input held high"):
        pathsim.simulate_cases(corner, tmp_path, "", pathsim.chain_window(corner), Thresholds(), pathsim.cases())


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
        assert pathsim.unflatten(pathsim.flatten(result), "entry") == result


def test_cache_hit_runs_no_ngspice(run, tmp_path, monkeypatch):
    print("chain: a cached corner comes back without ngspice")
    corner = corner_by_name(CORNER)
    key = pathsim.cache_key(corner, pathsim.netlists(), pathsim.chain_window(corner))
    entries = [pathsim.flatten({edge: case[edge] for edge in pathsim.EDGES}) for case in run["cases"]]
    Cache(tmp_path / "cache").put(key, entries)
    monkeypatch.setenv("PATH", str(tmp_path))
    cached = pathsim.simulate_chain(corner, tmp_path / "run", Thresholds(), cache=tmp_path / "cache")
    assert cached["cached"]
    assert [case["rise"] for case in cached["cases"]] == [case["rise"] for case in run["cases"]]
    assert cached["slowest"] == run["slowest"]


def test_garbled_cache_entry_fails():
    print("chain: a cache entry without its stages fails")
    with pytest.raises(CornerwatchError, match="garbled chain cache entry"):
        pathsim.unflatten({"rise": {"path": 90.0}, "fall": {"path": 91.0}}, "entry")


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
