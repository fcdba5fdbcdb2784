# ngspice session tests
import os
import re
import subprocess
from dataclasses import replace

import pytest

from cornerwatch import kit
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import Thresholds
from cornerwatch.ngspice import (
    DECKS, OP_FAILURE, Session, deck_text, input_corners, plan_window, read_levels, read_operating_points,
    seed_nodes, spiceinit_text,
)
from cornerwatch.spice import Simulator

BUFFER = "BUFx2_ASAP7_75t_R"
VDD = 0.7
SLEW = 20.0
LOAD = 1.44


def buffer_session(*windows, outputs=(("Y", 0, 1),), cell=BUFFER, pin="A", state=()):
    return Session(cell, "tt", 25.0, pin, state, outputs, windows)


def agrees(first, second, share=0.005):
    return abs(first - second) <= share * abs(second)


# Windows

@pytest.mark.parametrize("slew, slew_estimate, step", [
    (20.0, 40.0, 40.0 / 40),
    (40.0, 30.0, 30.0 / 40),
    (5.0, 60.0, 60.0 / 40),
])
def test_step_from_output_slew(slew, slew_estimate, step):
    print(f"spice: step for ramp {slew / 0.8} ps and slew estimate {slew_estimate} ps is {step} ps")
    assert plan_window(VDD, slew, LOAD, 10.0, slew_estimate).step == pytest.approx(step)


@pytest.mark.parametrize("slew_estimate, step", [
    (79.9, 79.9 / 40),
    (80.0, 2.0),
    (80.1, 2.0),
    (400.0, 2.0),
])
def test_step_cap(slew_estimate, step):
    print(f"spice: step for slew estimate {slew_estimate:.1f} ps is {step} ps")
    assert plan_window(VDD, 20.0, LOAD, 10.0, slew_estimate).step == pytest.approx(step, abs=1e-12)


@pytest.mark.parametrize("slew, slew_estimate, step", [
    (63.9, 400.0, 2.0),
    (64.1, 400.0, 64.1 / 0.8 / 40),
    (100.0, 400.0, 100.0 / 0.8 / 40),
    (127.9, 400.0, 127.9 / 0.8 / 40),
    (128.1, 400.0, 4.0),
    (320.0, 400.0, 4.0),
    (320.0, 120.0, 3.0),
])
def test_step_cap_after_a_slow_ramp(slew, slew_estimate, step):
    print(f"spice: step for a {slew / 0.8:.1f} ps ramp into a {slew_estimate} ps output slew is {step:.3f} ps")
    assert plan_window(VDD, slew, LOAD, 10.0, slew_estimate).step == pytest.approx(step, abs=1e-12)


def test_window_edges():
    print("spice: t_fall follows ramp + 4 delays + 3 slews, stop ramp + 2 delays + 2 slews after it")
    window = plan_window(VDD, SLEW, LOAD, 15.0, 12.0)
    first = SLEW / 0.8 + 4 * 15.0 + 3 * 12.0
    second = SLEW / 0.8 + 2 * 15.0 + 2 * 12.0
    assert window.t_rise == 5.0
    assert window.t_fall == pytest.approx(5.0 + first)
    assert window.stop == pytest.approx(5.0 + first + second)
    assert window.ramp == pytest.approx(25.0)


def test_window_stretch():
    print("spice: a stretch of 2 doubles each edge")
    window = plan_window(VDD, SLEW, LOAD, 15.0, 12.0, stretch=2.0)
    assert window.t_fall == pytest.approx(5.0 + 2 * 121.0)
    assert window.stop == pytest.approx(5.0 + 2 * 121.0 + 2 * 79.0)


def test_negative_delay_estimate():
    print("spice: a negative delay estimate counts by its size")
    assert plan_window(VDD, SLEW, LOAD, -15.0, 12.0) == plan_window(VDD, SLEW, LOAD, 15.0, 12.0)


@pytest.mark.parametrize("delay, slew_estimate, edge", [
    (0.99, 12.0, 25.0 + 4.0 + 36.0),
    (1.01, 12.0, 25.0 + 4.04 + 36.0),
    (15.0, 0.99, 25.0 + 60.0 + 3.0),
    (15.0, 1.01, 25.0 + 60.0 + 3.03),
])
def test_estimate_floor(delay, slew_estimate, edge):
    print(f"spice: estimates {delay} and {slew_estimate} ps give an edge of {edge:.2f} ps")
    assert plan_window(VDD, SLEW, LOAD, delay, slew_estimate).t_fall == pytest.approx(5.0 + edge)


# Deck text

def test_buffer_deck(tmp_path):
    print("spice: BUFx2 deck holds temperature, nodeset, points and op guard")
    netlist = kit.prepare(BUFFER)
    folder = tmp_path / "w0"
    first = plan_window(VDD, SLEW, LOAD, 20.0, 12.0)
    second = plan_window(0.9, 40.0, 5.76, 15.0, 10.0)
    deck = deck_text(buffer_session(first, second), netlist, folder)
    assert ".temp 25\n" in deck
    assert "298.15" not in deck
    assert ".nodeset v(Y)={hold*vdd}\n" in deck
    assert "PWL(0 {hold*vdd} {t_rise} {hold*vdd} {t_rise+slew/0.8} {vdd} {t_fall} {vdd} {t_fall+slew/0.8} {hold*vdd})" in deck
    assert deck.count("alterparam hold=1\nreset\nlet outside = 1\nop\n") == 2
    assert ("let outside = (v(Y) lt 0.63) or (v(Y) gt 0.77) or (abs(i(VDD)) gt 0.001) or (abs(i(VIN)) gt 0.001)"
            "\necho cw-level 0 $&v(Y)\nif outside\n"
            "  echo cw-bad-op 0\nelse\n  alterparam hold=0\n  reset\n  let outside = 1\n  op\n") in deck
    assert f'.include "{os.path.relpath(netlist, folder)}"' in deck
    assert not os.path.isabs(os.path.relpath(netlist, folder))
    assert f'.include "{kit.model_file("tt")}"' in deck
    assert "X1 VSS VDD A Y BUFx2_ASAP7_75t_R" in deck
    for name in ("vdd", "slew", "load", "t_rise", "t_fall"):
        assert deck.count(f"alterparam {name}=") == 2
    assert "alterparam vdd=0.7\nalterparam slew=20p\nalterparam load=1.44f\n" in deck
    assert "alterparam vdd=0.9\nalterparam slew=40p\nalterparam load=5.76f\n" in deck
    assert f"alterparam t_fall={first.t_fall:g}p" in deck
    assert f"tran {second.step:g}p {second.stop:g}p 0 {second.step:g}p" in deck
    assert ("  let outside = (v(Y) lt -0.07) or (v(Y) gt 0.07) or (abs(i(VDD)) gt 0.001) or (abs(i(VIN)) gt 0.001)"
            "\n  if outside\n    echo cw-bad-op 0") in deck
    assert "echo cw-bad-op 1" in deck
    assert "write p1.raw v(A) v(Y)\n" in deck


def test_inverter_deck(tmp_path):
    print("spice: an inverting output starts at vdd with the op guard at the top rail")
    session = buffer_session(plan_window(VDD, SLEW, LOAD, 10.0, 10.0), cell="INVx1_ASAP7_75t_R",
                             outputs=(("Y", 1, 0),))
    deck = deck_text(session, kit.prepare("INVx1_ASAP7_75t_R"), tmp_path)
    assert ".nodeset v(Y)={(1-hold)*vdd}\n" in deck
    assert "let outside = (v(Y) lt -0.07) or (v(Y) gt 0.07) or (abs(i(VDD)) gt 0.001)" in deck
    assert "  let outside = (v(Y) lt 0.63) or (v(Y) gt 0.77) or (abs(i(VDD)) gt 0.001)" in deck


def test_side_pins_and_current(tmp_path):
    print("spice: side pins sit at their rails and the input current is written")
    session = replace(buffer_session(plan_window(VDD, SLEW, LOAD, 10.0, 10.0), cell="AOI22xp5_ASAP7_75t_L",
                                     pin="A1", state=(("A2", 1), ("B2", 0), ("B1", 0)),
                                     outputs=(("Y", 1, 0),)), save_current=True)
    deck = deck_text(session, kit.prepare(session.cell), tmp_path)
    assert "VA2 A2 0 {vdd}\nVB2 B2 0 0\nVB1 B1 0 0\n" in deck
    assert "write p0.raw v(A1) v(Y) i(VIN)" in deck
    assert "from A1, side state A21B20B10" in deck


def test_deck_unknown_port(tmp_path):
    print("spice: a session on a port the cell lacks fails")
    session = buffer_session(plan_window(VDD, SLEW, LOAD, 10.0, 10.0), pin="nokit")
    with pytest.raises(CornerwatchError, match=f"{BUFFER} has no port nokit"):
        deck_text(session, kit.prepare(BUFFER), tmp_path)


# Simulation

@pytest.fixture(scope="module")
def buffer_run(tmp_path_factory):
    """One BUFx2 point at 0.7 V, 25 C, 20 ps, 1.44 fF, simulated twice."""
    folder = tmp_path_factory.mktemp("buffer")
    session = buffer_session(plan_window(VDD, SLEW, LOAD, 20.0, 12.0))
    simulator = Simulator(Thresholds(), workers=1, cache=folder / "cache", runs=folder / "runs")
    first = simulator.run([session])
    counts = (simulator.simulated, simulator.cached)
    second = simulator.run([session])
    return session, simulator, first, counts, second


def test_simulated_delays(buffer_run):
    print("spice: BUFx2 delays lie between 10 and 40 ps")
    _, simulator, first, counts, _ = buffer_run
    result = first[0][0]["Y"]
    assert 10.0 < result["rise_delay"] < 40.0
    assert 10.0 < result["fall_delay"] < 40.0
    assert result["rise_slew"] > 0 and result["fall_slew"] > 0
    assert counts == (1, 0)
    assert simulator.failures == []


def test_second_run_cached(buffer_run):
    print("spice: the second run comes from the cache")
    _, simulator, first, _, second = buffer_run
    assert second == first
    assert (simulator.simulated, simulator.cached) == (1, 1)


def plain_deck(folder, window, measures):
    """Run the BUFx2 point of a window in a plain deck with ngspice's own .meas lines."""
    ramp = window.ramp
    deck = f"""* BUFx2 plain check
.include "{kit.model_file('tt')}"
.include "{kit.prepare(BUFFER)}"
.temp 25
VDD VDD 0 {VDD}
VSS VSS 0 0
VA A 0 PWL(0 0 {window.t_rise}p 0 {window.t_rise + ramp}p {VDD} {window.t_fall}p {VDD} {window.t_fall + ramp}p 0)
X1 VSS VDD A Y {BUFFER}
CL Y 0 {LOAD}f
.tran {window.step}p {window.stop}p 0 {window.step}p
{measures}
.end
"""
    (folder / "plain.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.OSDI}\n")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M)}


def test_delays_against_plain_deck(buffer_run, tmp_path):
    print("spice: delays agree with a plain .meas deck within 0.5%")
    session, _, first, _, _ = buffer_run
    half = VDD / 2
    values = plain_deck(tmp_path, session.windows[0], "\n".join([
        f".meas tran rise_delay TRIG v(A) VAL={half} RISE=1 TARG v(Y) VAL={half} RISE=1",
        f".meas tran fall_delay TRIG v(A) VAL={half} FALL=1 TARG v(Y) VAL={half} FALL=1"]))
    hand = {name: values[name] * 1e12 for name in ("rise_delay", "fall_delay") if name in values}
    assert set(hand) == {"rise_delay", "fall_delay"}, values
    print(f"spice: hand rise {hand['rise_delay']:.3f} ps, fall {hand['fall_delay']:.3f} ps")

    # Compare both edges, and check that a swap or a factor of 2 would not pass
    result = first[0][0]["Y"]
    assert agrees(result["rise_delay"], hand["rise_delay"])
    assert agrees(result["fall_delay"], hand["fall_delay"])
    assert not agrees(result["fall_delay"], hand["rise_delay"])
    assert not agrees(result["rise_delay"], hand["fall_delay"])
    assert not agrees(2 * result["rise_delay"], hand["rise_delay"])
    assert not agrees(2 * result["fall_delay"], hand["fall_delay"])


def test_short_window_rerun(tmp_path):
    print("spice: a window far too short fails, then passes at twice its length")
    window = plan_window(VDD, SLEW, LOAD, 1.0, 2.0)
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    first = simulator.run_once([buffer_session(window)])
    assert "does not settle" in first[0][0]["failed"]

    # Rerun through run, which stretches the window once
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    result = simulator.run([buffer_session(window)])[0][0]
    assert 10.0 < result["Y"]["rise_delay"] < 40.0
    assert simulator.failures == []
    stretched = plan_window(VDD, SLEW, LOAD, 1.0, 2.0, stretch=2.0)
    deck = (tmp_path / "runs" / "w0" / "deck.sp").read_text()
    assert f"alterparam t_fall={stretched.t_fall:g}p" in deck
    assert f"tran {stretched.step / 2:g}p {stretched.stop:g}p" in deck


def test_rerun_still_failing(tmp_path):
    print("spice: a 92 fF point that fails twice is listed once with its window")
    window = plan_window(VDD, SLEW, 92.0, 1.0, 2.0)
    session = buffer_session(window)
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    result = simulator.run([session])[0][0]
    stretched = plan_window(VDD, SLEW, 92.0, 1.0, 2.0, stretch=2.0)
    assert "failed" in result
    assert len(simulator.failures) == 1
    failed_session, failed_window, reason = simulator.failures[0]
    assert (failed_session, failed_window) == (session, window)
    assert reason == result["failed"]
    assert f"by {stretched.t_fall:.1f} ps" in reason
    assert simulator.simulated == 2


def test_charge_against_plain_deck(tmp_path):
    print("spice: input charge over swing agrees with a plain .meas INTEG deck within 1%")
    window = plan_window(VDD, SLEW, LOAD, 20.0, 12.0)
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    charge = simulator.run([replace(buffer_session(window), save_current=True)])[0][0]["charge"]

    # Integrate the source current in ngspice over the same two edges
    values = plain_deck(tmp_path, window, "\n".join([
        f".meas tran rise_charge INTEG i(VA) FROM=0 TO={window.t_fall}p",
        f".meas tran fall_charge INTEG i(VA) FROM={window.t_fall}p TO={window.stop}p"]))
    assert {"rise_charge", "fall_charge"} <= set(values), values

    # Compare capacitance in fF; the written value is charge over swing
    own = {edge: charge[edge] / VDD * 1e15 for edge in ("rise", "fall")}
    plain = {edge: abs(values[f"{edge}_charge"]) / VDD * 1e15 for edge in ("rise", "fall")}
    print(f"spice: capacitance rise {own['rise']:.4f} fF against {plain['rise']:.4f} fF, "
          f"fall {own['fall']:.4f} fF against {plain['fall']:.4f} fF")
    for edge in ("rise", "fall"):
        assert agrees(own[edge], plain[edge], share=0.01)
        assert not agrees(2 * own[edge], plain[edge], share=0.01)
    assert 0.3 < own["rise"] < 1.0


def test_leaky_settled_level(tmp_path):
    print("spice: NAND2xp5 SL at 0.4 V, 125 C settles off its rail by leakage and is still measured")
    window = plan_window(0.4, 320.0, 0.36, 300.0, 400.0)
    session = Session("NAND2xp5_ASAP7_75t_SL", "tt", 125.0, "A", (("B", 1),), (("Y", 1, 0),), (window,))
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    result = simulator.run_once([session])[0][0]
    log = (tmp_path / "runs" / "w0" / "ngspice.log").read_text()
    (level,) = re.findall(r"^cw-level 0 (\S+)$", log, re.M)
    print(f"spice: held level {float(level) * 1e3:.3f} mV, result {result}")
    assert 0.001 * 0.4 < float(level) < 0.01 * 0.4
    assert "failed" not in result
    assert result["Y"]["fall_delay"] > 0 and result["Y"]["rise_delay"] > 0


def test_failed_operating_point_is_not_rerun(tmp_path):
    print("spice: at 398 C BSIM-CMG gives no operating point; the point fails once, with no transient and no rerun")
    window = plan_window(0.6, SLEW, LOAD, 20.0, 12.0)
    session = replace(buffer_session(window), temp=398.0)
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    result = simulator.run([session])[0][0]
    log = (tmp_path / "runs" / "w0" / "ngspice.log").read_text()
    assert result == {"failed": OP_FAILURE}
    assert simulator.simulated == 1
    assert simulator.failures == [(session, window, OP_FAILURE)]
    assert "cw-bad-op 0" in log
    assert not list((tmp_path / "runs" / "w0").glob("p*.raw"))


def cold_majority_op(folder, options):
    """Operating point of MAJIxp5 R with every input low at 0.45 V and -40 C; the output level or None."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = kit.prepare("MAJIxp5_ASAP7_75t_R")
    (folder / "deck.sp").write_text(f"""* MAJIxp5 R op, inputs low
.include "{kit.model_file('tt')}"
.include "{netlist}"
.temp -40
{options}
VDD VDD 0 0.45
VSS VSS 0 0
VA A 0 0
VB B 0 0
VC C 0 0
X1 {' '.join(kit.cell_ports('MAJIxp5_ASAP7_75t_R'))} MAJIxp5_ASAP7_75t_R
.control
op
echo cw-level $&v(Y)
quit
.endc
.end
""")
    (folder / ".spiceinit").write_text(spiceinit_text())
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    match = re.search(r"^cw-level (\S+)$", run.stdout, re.M)
    return float(match.group(1)) if match else None


def test_deck_options_find_the_cold_operating_point(tmp_path):
    print("spice: MAJIxp5 R at 0.45 V, -40 C, inputs low, finds its operating point only with the deck's itl1")
    deck = deck_text(buffer_session(plan_window(VDD, SLEW, LOAD, 20.0, 12.0)), kit.prepare(BUFFER), tmp_path)
    (options,) = re.findall(r"^\.option .*$", deck, re.M)
    assert options == ".option noinit itl1=1000"
    assert cold_majority_op(tmp_path / "plain", ".option noinit") is None
    assert cold_majority_op(tmp_path / "deck", options) == pytest.approx(0.45, abs=0.001)


def test_session_options_join_the_deck_options(tmp_path):
    print("spice: a session's own options follow itl1 on the deck's .option line")
    session = replace(buffer_session(plan_window(VDD, SLEW, LOAD, 20.0, 12.0)), options="reltol=1e-05")
    (options,) = re.findall(r"^\.option .*$", deck_text(session, kit.prepare(BUFFER), tmp_path), re.M)
    assert options == ".option noinit itl1=1000 reltol=1e-05"


def test_garbled_level_line_fails_the_point():
    print("spice: a cw-level line that does not parse leaves the point without a held level")
    session = buffer_session(plan_window(VDD, SLEW, LOAD, 20.0, 12.0))
    assert read_levels("cw-level 0 0.69\ncw-level 1 0.6x9\ncw-level 2 0.1 0.2\n", session) == {0: {"Y": 0.69}}


def test_retry_doubles_window_and_halves_step():
    print("spice: a rerun has twice the window and half the maximum step")
    window = plan_window(VDD, SLEW, LOAD, 20.0, 12.0)
    retry = window.retried()
    assert retry.t_rise == window.t_rise
    assert retry.t_fall - retry.t_rise == pytest.approx(2 * (window.t_fall - window.t_rise))
    assert retry.stop - retry.t_fall == pytest.approx(2 * (window.stop - window.t_fall))
    assert retry.step == pytest.approx(window.step / 2)


# Windows at the ends of the process range

def test_slowest_ss_point_in_its_first_window(tmp_path):
    print("spice: BUFx2 R on 7nm_SS at 0.40 V, -40 C, 320 ps, 92.16 fF settles in the window of the SS kit estimate")
    from cornerwatch.characterise import kit_estimates
    delay, slew = kit_estimates(BUFFER, "A", ["Y"], 0.40, 320.0, 92.16, "ss")
    window = plan_window(0.40, 320.0, 92.16, delay, slew)
    session = Session(BUFFER, "ss", -40.0, "A", (), (("Y", 0, 1),), (window,))
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs", use_cache=False)
    result = simulator.run_once([session])[0][0]
    print(f"spice: window {window.stop:.0f} ps at a {window.step:g} ps step: {result}")
    assert "failed" not in result
    # The figures of review case R3-2: a 1.83 ns rise with a 2.87 ns slew
    assert result["Y"]["rise_delay"] == pytest.approx(1830.0, rel=0.01)
    assert result["Y"]["rise_slew"] == pytest.approx(2870.0, rel=0.01)


def test_fastest_ff_point_against_a_finer_step(tmp_path):
    print("spice: BUFx2 R on 7nm_FF at 0.90 V, -40 C, 5 ps, 1.44 fF agrees with a run at a fifth of its step")
    from cornerwatch.characterise import kit_estimates
    delay, slew = kit_estimates(BUFFER, "A", ["Y"], 0.90, 5.0, 1.44, "ff")
    window = plan_window(0.90, 5.0, 1.44, delay, slew)
    fine = replace(window, step=window.step / 5)
    sessions = [Session(BUFFER, "ff", -40.0, "A", (), (("Y", 0, 1),), (planned,)) for planned in (window, fine)]
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs", use_cache=False)
    coarse, finer = (outcome[0] for outcome in simulator.run_once(sessions))
    print(f"spice: step {window.step:.3f} ps: {coarse}; step {fine.step:.3f} ps: {finer}")
    assert "failed" not in coarse and "failed" not in finer
    for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew"):
        assert abs(coarse["Y"][name] - finer["Y"][name]) <= max(0.005 * finer["Y"][name], 0.2)
    assert 5.0 < coarse["Y"]["rise_delay"] < 20.0


# Operating points kept and held

def test_kept_and_held_operating_point_decks(tmp_path):
    print("spice: a kept op is printed after the low op; a held op replaces it by .ic lines")
    window = plan_window(VDD, SLEW, LOAD, 20.0, 12.0)
    kept = deck_text(replace(buffer_session(window), keep_op=True), kit.prepare(BUFFER), tmp_path)
    assert "  op\n  let outside = (v(Y) lt -0.07)" in kept
    assert "  else\n    set numdgt=10\n    echo cw-op 0\n    print all\n    echo cw-op-end 0\n    tran" in kept
    held = deck_text(replace(buffer_session(window), initial=(("x1.n1", 0.35), ("y", 1e-9))), kit.prepare(BUFFER),
                     tmp_path)
    assert ".nodeset v(Y)={hold*vdd}\n.ic v(x1.n1)=0.35 v(y)=1e-09\n" in held
    assert "  let outside = 1\n  echo cw-op-held 0\n  let outside = 0\n" in held
    assert held.count("\nop\n") == 1
    plain = deck_text(buffer_session(window), kit.prepare(BUFFER), tmp_path)
    assert ".ic" not in plain and "print all" not in plain


def test_held_operating_point_needs_one_window(tmp_path):
    print("spice: node voltages to hold belong to one point; a session of two fails")
    window = plan_window(VDD, SLEW, LOAD, 20.0, 12.0)
    session = replace(buffer_session(window, window), initial=(("y", 0.0),))
    with pytest.raises(CornerwatchError, match="belong to one point, not 2"):
        deck_text(session, kit.prepare(BUFFER), tmp_path)


def test_operating_point_lines():
    print("spice: op lines keep circuit nodes; driven nodes, branches and device nodes are left out, and a "
          "garbled value drops the point")
    session = buffer_session(plan_window(VDD, SLEW, LOAD, 20.0, 12.0), pin="A1", state=(("B1", 0),))
    text = ("cw-op 0\na1 = 0.000000e+00\nb1 = 0\nvdd = 7.0e-01\nvin#branch = 1e-12\nn.x1.nm0#di = 0.1\n"
            "x1.n_5 = 3.5e-01\ny = 1.0e-09\ncw-op-end 0\n"
            "cw-op 1\nx1.n_5 = 3.5e-0x1\ny = 1.0e-09\ncw-op-end 1\n")
    assert read_operating_points(text, session) == {0: {"x1.n_5": 0.35, "y": 1e-9}}


def test_kept_operating_point_missing_fails_the_point(tmp_path, monkeypatch):
    print("spice: a kept op whose lines cannot be read fails its point")
    import cornerwatch.ngspice as ngspice
    monkeypatch.setattr(ngspice, "read_operating_points", lambda text, session: {})
    session = replace(buffer_session(plan_window(VDD, SLEW, LOAD, 20.0, 12.0)), keep_op=True)
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs", use_cache=False)
    result = simulator.run([session])[0][0]
    assert result["failed"].startswith("operating point's node voltages missing")


# Short input ramps

def test_ramp_segments_at_the_limit():
    print("spice: a ramp just inside 16 steps gets 16 segments, one just past it a straight ramp")
    window = plan_window(VDD, SLEW, LOAD, 20.0, 40.0)
    assert window.step == 1.0
    inside = replace(window, slew=0.8 * 16 * window.step * 0.999)
    past = replace(window, slew=0.8 * 16 * window.step * 1.001)
    assert (inside.segments, past.segments) == (16, 1)
    corners = input_corners([inside])
    assert corners.count("{t_rise+") == 17 and corners.count("{t_fall+") == 17
    assert "{t_rise+16*slew/12.8} {hold*vdd+(vdd-hold*vdd)*16/16}" in corners
    assert "{t_fall+16*slew/12.8} {vdd+(hold*vdd-vdd)*16/16}" in corners
    assert input_corners([past]) == ("0 {hold*vdd} {t_rise} {hold*vdd} {t_rise+slew/0.8} {vdd} {t_fall} {vdd} "
                                     "{t_fall+slew/0.8} {hold*vdd}")


def test_mixed_ramps_need_two_decks(tmp_path):
    print("spice: one deck holds no ramps of two kinds, and the simulator splits such a session")
    straight = plan_window(VDD, SLEW, LOAD, 20.0, 12.0)
    short = plan_window(0.45, 5.0, LOAD, 60.0, 60.0)
    assert (straight.segments, short.segments) == (1, 16)
    with pytest.raises(CornerwatchError, match="split the session"):
        deck_text(buffer_session(straight, short), kit.prepare(BUFFER), tmp_path)
    simulator = Simulator(Thresholds(), workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs")
    mixed = simulator.run([buffer_session(short, straight, short)])[0]
    alone = simulator.run([buffer_session(straight), buffer_session(short)])
    assert mixed[1] == alone[0][0] and mixed[0] == alone[1][0] and mixed[2] == alone[1][0]


def test_segmented_ramp_against_a_finer_step(tmp_path):
    print("spice: AOI22xp33 R A1 at 0.445 V, 0 C, 5.05 ps on SS: the segmented ramp at 2 ps against 0.1 ps")
    from cornerwatch.arcs import cell_arcs
    from cornerwatch.characterise import arc_value, new_design
    cell = "AOI22xp33_ASAP7_75t_R"
    inputs, outputs, table, _, arcs = cell_arcs(cell)
    arc = [arc for arc in arcs if arc.related_pin == "A1"][0]
    design = new_design(cell, "ss", "A1", [arc], inputs, outputs, table, None)
    simulator = Simulator(Thresholds(), workers=3, cache=tmp_path / "cache", runs=tmp_path / "runs")
    base = replace(plan_window(0.445, 5.05, 0.481, 55.0, 80.0), step=2.0)
    values = {}
    for step in (2.0, 0.1):
        window = replace(base, step=step)
        results = simulator.run([Session(cell, "ss", 0.0, "A1", state, design.outputs[state], (window,))
                                 for state in design.states])
        values[step] = arc_value(arc, {state: outcome[0] for state, outcome in zip(design.states, results)},
                                 "cell_rise")
    print(f"spice: cell_rise {values[2.0]:.3f} ps at 2 ps, {values[0.1]:.3f} ps at 0.1 ps")
    assert abs(values[2.0] - values[0.1]) <= max(0.005 * values[0.1], 0.2)


# Operating points started from a warmer one

COLD_CELL = "AOI22xp5_ASAP7_75t_R"
COLD_STATE = (("A2", 1), ("B2", 0), ("B1", 0))


def cold_session(*volts, temp=-40.0):
    windows = tuple(plan_window(v, 20.0, 1.0, 60.0, 60.0) for v in volts)
    return Session(COLD_CELL, "tt", temp, "A1", COLD_STATE, (("Y", 1, 0),), windows, options="reltol=1e-4")


def test_seeded_deck(tmp_path):
    print("spice: a seeded point starts every node from the given voltages; two points cannot share them")
    session = replace(cold_session(0.51), seed=(("x1.n_m0_g", 0.51), ("y", 0.5099)))
    deck = deck_text(session, kit.prepare(COLD_CELL), tmp_path)
    assert ".nodeset v(x1.n_m0_g)=0.51\n.nodeset v(y)=0.5099\n" in deck
    assert ".nodeset v(Y)" not in deck
    with pytest.raises(CornerwatchError, match="belong to one point, not 2"):
        deck_text(replace(cold_session(0.51, 0.53), seed=session.seed), kit.prepare(COLD_CELL), tmp_path)


def test_seed_leaves_out_parasitic_nodes():
    print("spice: nodes inside the PM_ subcircuits start no search")
    nodes = {"y": 0.5, "x1.noxref_9": 0.48, "x1.x_pm_aoi22xp5_asap7_75t_r%a1.1": 0.0}
    assert seed_nodes(nodes) == (("x1.noxref_9", 0.48), ("y", 0.5))


def test_cold_point_seeded_from_a_warmer_one(tmp_path):
    print("spice: AOI22xp5 R A1 at 0.51 V and -40 C finds no operating point at reltol 1e-4; seeded from 25 C it runs")
    simulator = Simulator(Thresholds(), workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs",
                          aids=("warm",))
    direct = simulator.run_once([cold_session(0.51)])[0][0]
    assert direct == {"failed": OP_FAILURE}
    result = simulator.run([cold_session(0.51)])[0][0]
    print(f"spice: seeded result {result}")
    assert "failed" not in result and 25.0 < result["Y"]["fall_delay"] < 40.0
    assert [(window.vdd, aid, converged) for _, window, aid, converged, _ in simulator.started] == [(0.51, "warm 25", True)]
    assert simulator.failures == []


def test_seeded_and_direct_starts_agree(tmp_path):
    print("spice: at 0.54 V both starts converge and give the same delays within 0.01 ps")
    simulator = Simulator(Thresholds(), workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs",
                          aids=("warm",))
    direct = simulator.run([cold_session(0.54)])[0][0]
    assert simulator.started == []
    warm = simulator.run([replace(cold_session(0.54, temp=25.0), keep_op=True)])[0][0]
    seeded = simulator.run([replace(cold_session(0.54), seed=seed_nodes(warm["op"]))])[0][0]
    for quantity in ("rise_delay", "fall_delay"):
        print(f"spice: {quantity} direct {direct['Y'][quantity]:.4f} ps, seeded {seeded['Y'][quantity]:.4f} ps")
        assert abs(direct["Y"][quantity] - seeded["Y"][quantity]) <= 0.01


def test_next_warmer_start_where_the_first_fails(tmp_path):
    print("spice: AOI22x1 R A1 at 0.4 V and -40 C fails started from 25 C and runs started from 75 C")
    cell = "AOI22x1_ASAP7_75t_R"
    window = plan_window(0.40000078480743473, 100.34609115405729, 0.7211457690386582, 100.0, 100.0)
    session = Session(cell, "tt", -40.0, "A1", (("B2", 0), ("B1", 0), ("A2", 1)), (("Y", 1, 0),), (window,))
    simulator = Simulator(Thresholds(), workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs",
                          aids=("warm",))
    warm = simulator.run_once([replace(session, temp=25.0, keep_op=True)])[0][0]
    assert simulator.run_once([replace(session, seed=seed_nodes(warm["op"]))])[0][0] == {"failed": OP_FAILURE}
    result = simulator.run([session])[0][0]
    print(f"spice: seeded result {result}")
    assert "failed" not in result
    assert [(aid, converged) for _, _, aid, converged, _ in simulator.started] == [("warm 75", True)]


def test_point_failing_both_ways_stays_failed(tmp_path, monkeypatch):
    print("spice: a point whose warmer operating point fails too stays a failed point")
    import cornerwatch.ngspice as ngspice
    monkeypatch.setattr(ngspice, "SEED_TEMPERATURES", (398.0,))
    simulator = Simulator(Thresholds(), workers=2, cache=tmp_path / "cache", runs=tmp_path / "runs",
                          aids=("warm",))
    result = simulator.run([cold_session(0.51)])[0][0]
    assert result == {"failed": OP_FAILURE}
    assert [(aid, converged) for _, _, aid, converged, _ in simulator.started] == [(None, False)]
    assert [reason for _, _, reason in simulator.failures] == [OP_FAILURE]


# Deck digest

def test_deck_digest_follows_the_writer(monkeypatch):
    print("spice: a changed step rule changes the run's deck digest, an unchanged one does not")
    import cornerwatch.ngspice as ngspice
    from cornerwatch.store import run_record
    netlist = kit.prepare(BUFFER)
    first = run_record("a", BUFFER, netlist, "tt", "")["digests"]
    again = run_record("b", BUFFER, netlist, "tt", "")["digests"]
    assert first == again
    monkeypatch.setattr(ngspice, "MAX_STEP", 1.0)
    stepped = run_record("a", BUFFER, netlist, "tt", "")["digests"]
    monkeypatch.setattr(ngspice, "MAX_STEP", 2.0)
    monkeypatch.setattr(ngspice, "RAMP_SEGMENTS", 8)
    segmented = run_record("a", BUFFER, netlist, "tt", "")["digests"]
    assert stepped["deck"] != first["deck"] and segmented["deck"] != first["deck"]
    assert {key for key in first if stepped[key] != first[key]} == {"deck"}


# An output that dips before its edge

def test_dipping_xor2_against_a_plain_deck(tmp_path):
    print("spice: XOR2x1 R at 0.405 V, -40 C, A low, B falling in 6.5 ps into 0.75 fF: the last crossings "
          "against a plain deck with FALL=LAST")
    from cornerwatch import kitlib
    cell, vdd = "XOR2x1_ASAP7_75t_R", 0.405
    thresholds = Thresholds.from_header(kitlib.read_header(kitlib.find_cell(cell)))
    window = plan_window(vdd, 6.5 * 0.8, 0.75, 150.0, 60.0)
    session = Session(cell, "tt", -40.0, "B", (("A", 0),), (("Y", 0, 1),), (window,))
    simulator = Simulator(thresholds, workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs")
    result = simulator.run([session])[0][0]["Y"]

    # Time the same point with ngspice's own .meas at its last crossings
    folder = tmp_path / "plain"
    folder.mkdir()
    ramp, half = window.ramp, vdd / 2
    upper, lower = vdd * thresholds.slew_upper_fall / 100, vdd * thresholds.slew_lower_fall / 100
    deck = f"""* XOR2x1 R plain check
.include "{kit.model_file('tt')}"
.include "{kit.prepare(cell)}"
.option itl1=1000
.temp -40
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 0
VB B 0 PWL(0 0 {window.t_rise}p 0 {window.t_rise + ramp}p {vdd} {window.t_fall}p {vdd} {window.t_fall + ramp}p 0)
X1 {" ".join(kit.cell_ports(cell))} {cell}
CL Y 0 0.75f
.tran 0.05p {window.stop}p 0 0.05p
.meas tran fall_delay TRIG v(B) VAL={half} FALL=1 TARG v(Y) VAL={half} FALL=LAST
.meas tran first_upper WHEN v(Y)={upper} FALL=1
.meas tran last_upper WHEN v(Y)={upper} FALL=LAST
.meas tran last_lower WHEN v(Y)={lower} FALL=LAST
.meas tran deepest MIN v(Y) FROM={window.t_fall}p TO={window.t_fall + 60}p
.end
"""
    (folder / "plain.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.OSDI}\n")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M)}
    assert {"fall_delay", "first_upper", "last_upper", "last_lower", "deepest"} <= set(values), run.stdout[-2000:]
    delay = values["fall_delay"] * 1e12
    slew = (values["last_lower"] - values["last_upper"]) * 1e12 / thresholds.derate
    dip = 100 * (vdd - values["deepest"]) / vdd
    print(f"spice: project delay {result['fall_delay']:.2f} ps, slew {result['fall_slew']:.2f} ps, dip "
          f"{result['fall_dip']:.1f} %; plain deck {delay:.2f} ps, {slew:.2f} ps, {dip:.1f} %, first 90 % crossing "
          f"{values['first_upper'] * 1e12 - window.t_fall:.1f} ps after the input edge starts")

    # The output crossed 90 % well before its edge, and the two measurements agree
    assert values["last_upper"] - values["first_upper"] > 50e-12
    assert agrees(result["fall_delay"], delay) and agrees(result["fall_slew"], slew)
    assert not agrees(result["fall_slew"], (values["last_lower"] - values["first_upper"]) * 1e12)
    assert not agrees(2 * result["fall_delay"], delay)
    assert result["fall_dip"] == pytest.approx(dip, abs=0.5) and result["rise_dip"] == 0.0


# FAx1 R: A rising with B high and CI low finds no operating point at -40 C near 0.40 to 0.45 V

FULL_ADDER = "FAx1_ASAP7_75t_R"


def full_adder_session(vdd):
    window = plan_window(vdd, 20.0, 1.0, 80.0, 80.0)
    return Session(FULL_ADDER, "tt", -40.0, "A", (("B", 1), ("CI", 0)), (("CON", 1, 0), ("SN", 0, 1)), (window,))


def test_fax1_point_seeded_from_a_warmer_one(tmp_path):
    print("spice: FAx1 R A at 0.42 V and -40 C with B high and CI low finds no operating point; seeded from 25 C it runs")
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs",
                          aids=("warm",))
    # A point enters the seeded list only when its own operating point failed
    result = simulator.run([full_adder_session(0.42)])[0][0]
    print(f"spice: seeded result {result}")
    assert "failed" not in result
    # CON falls and SN rises as A rises; the sum output is the slower of the two here
    assert 50.0 < result["CON"]["fall_delay"] < result["SN"]["rise_delay"] < 400.0
    assert [(window.vdd, aid, converged) for _, window, aid, converged, _ in simulator.started] == [(0.42, "warm 25", True)]
    assert simulator.failures == []


def test_fax1_point_failing_both_ways_stays_failed(tmp_path):
    print("spice: FAx1 R A at 0.40 V and -40 C with B high and CI low fails cold and from 25, 75 and 125 C: "
          "it stays a failed point")
    simulator = Simulator(Thresholds(), workers=1, cache=tmp_path / "cache", runs=tmp_path / "runs",
                          aids=("warm",))
    result = simulator.run([full_adder_session(0.40)])[0][0]
    assert result == {"failed": OP_FAILURE}
    assert [(aid, converged) for _, _, aid, converged, _ in simulator.started] == [(None, False)]
    assert [reason for _, _, reason in simulator.failures] == [OP_FAILURE]

