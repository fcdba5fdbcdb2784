# Measurement tests
import math
from pathlib import Path

import numpy as np
import pytest

from cornerwatch import kitlib
from cornerwatch.errors import CornerwatchError
from cornerwatch.measure import MeasureFailure, Thresholds, input_charge, last_crossing, measure_point

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 0.7
TIME = np.linspace(0.0, 400 * PS, 40001)

# Input edges and their 50% times, in ps
RAMP = 25.0
RISE_START = 5.0
FALL_START = 200.0
IN_RISE_MID = RISE_START + RAMP / 2
IN_FALL_MID = FALL_START + RAMP / 2
T_FALL = FALL_START * PS
STOP = 400 * PS

# Output edges: start times and time constants, in ps
FIRST_START = 20.0
SECOND_START = 215.0
TAU_UP = 10.0
TAU_DOWN = 6.0


def input_wave():
    knots = np.array([0.0, RISE_START, RISE_START + RAMP, FALL_START, FALL_START + RAMP, 400.0]) * PS
    return np.interp(TIME, knots, [0.0, 0.0, VDD, VDD, 0.0, 0.0])


def approach(start, tau, begin, end):
    """Exponential approach from begin to end, starting at start ps with tau ps."""
    after = end + (begin - end) * np.exp(-(TIME - start * PS) / (tau * PS))
    return np.where(TIME < start * PS, begin, after)


def output_wave(before, first_level=None, second_level=None):
    """Output that leaves `before` after the rising input and returns after the falling one."""
    start_level = VDD * before
    first_level = VDD * (1 - before) if first_level is None else first_level
    second_level = start_level if second_level is None else second_level
    first_tau, second_tau = (TAU_DOWN, TAU_UP) if before else (TAU_UP, TAU_DOWN)
    first = approach(FIRST_START, first_tau, start_level, first_level)
    held = float(np.interp(SECOND_START * PS, TIME, first))
    second = approach(SECOND_START, second_tau, held, second_level)
    return np.where(TIME < SECOND_START * PS, first, second)


def measure(wave, before, thresholds=Thresholds(), vin=None, time=TIME, held=None):
    vin = input_wave() if vin is None else vin
    outputs = {"Y": (wave, before, 1 - before)}
    held = {"Y": VDD * (1 - before)} if held is None else held
    return measure_point(time, vin, outputs, VDD, T_FALL, STOP, thresholds, held)["Y"]


# Hand values

def test_non_inverting():
    print("measure: non-inverting output against hand delays and slews")
    result = measure(output_wave(before=0), before=0)
    assert result["rise_delay"] == pytest.approx(FIRST_START + TAU_UP * math.log(2) - IN_RISE_MID, abs=0.01)
    assert result["fall_delay"] == pytest.approx(SECOND_START + TAU_DOWN * math.log(2) - IN_FALL_MID, abs=0.01)
    assert result["rise_slew"] == pytest.approx(TAU_UP * math.log(9), abs=0.01)
    assert result["fall_slew"] == pytest.approx(TAU_DOWN * math.log(9), abs=0.01)


def test_inverting():
    print("measure: inverting output against hand delays and slews")
    result = measure(output_wave(before=1), before=1)
    assert result["fall_delay"] == pytest.approx(FIRST_START + TAU_DOWN * math.log(2) - IN_RISE_MID, abs=0.01)
    assert result["rise_delay"] == pytest.approx(SECOND_START + TAU_UP * math.log(2) - IN_FALL_MID, abs=0.01)
    assert result["rise_slew"] == pytest.approx(TAU_UP * math.log(9), abs=0.01)
    assert result["fall_slew"] == pytest.approx(TAU_DOWN * math.log(9), abs=0.01)


def test_steady_output_skipped():
    print("measure: an output that does not toggle gets no entry")
    outputs = {"Y": (np.zeros_like(TIME), 0, 0)}
    assert measure_point(TIME, input_wave(), outputs, VDD, T_FALL, STOP, Thresholds(), {}) == {}


def test_thresholds_from_header():
    print("measure: 30/70 slew thresholds from a Liberty header")
    thresholds = Thresholds.from_header(kitlib.read_header(CASES / "measure_header_30_70.lib"))
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_fall) == (30.0, 70.0)
    result = measure(output_wave(before=0), before=0, thresholds=thresholds)
    assert result["rise_slew"] == pytest.approx(TAU_UP * math.log(7 / 3), abs=0.01)
    assert result["fall_slew"] == pytest.approx(TAU_DOWN * math.log(7 / 3), abs=0.01)
    assert result["rise_delay"] == pytest.approx(FIRST_START + TAU_UP * math.log(2) - IN_RISE_MID, abs=0.01)


# Settling

@pytest.mark.parametrize("share", [0.099, 0.101])
def test_settle_limit_last_edge(share):
    print(f"measure: last edge settling {share:.1%} short of the rail")
    wave = output_wave(before=0, second_level=VDD * share)
    if share < 0.10:
        assert measure(wave, before=0)["fall_delay"] > 0
    else:
        with pytest.raises(MeasureFailure, match="Y does not settle within 10% of the rail"):
            measure(wave, before=0)


@pytest.mark.parametrize("share", [0.00099, 0.00101])
def test_restart_limit_first_edge(share):
    print(f"measure: output {share:.3%} short of its rail when the input falls")
    wave = output_wave(before=0, first_level=VDD * (1 - share))
    if share < 0.001:
        assert measure(wave, before=0)["rise_delay"] > 0
    else:
        with pytest.raises(MeasureFailure, match="still 0.10% of the supply from its settled level"):
            measure(wave, before=0)


@pytest.mark.parametrize("before", [0, 1])
@pytest.mark.parametrize("share", [0.00099, 0.00101])
def test_restart_limit_from_leaky_level(before, share):
    print(f"measure: output {share:.3%} from a held level 0.3% off the rail, first edge {'falling' if before else 'rising'}")
    settled = VDD * (0.997 if not before else 0.003)
    toward = -1 if not before else 1
    wave = output_wave(before=before, first_level=settled + toward * share * VDD)
    if share < 0.001:
        assert measure(wave, before=before, held={"Y": settled})["rise_delay"] > 0
    else:
        with pytest.raises(MeasureFailure, match="still 0.10% of the supply from its settled level"):
            measure(wave, before=before, held={"Y": settled})

    # Against the rail itself the leaky level is 0.3% off and fails
    with pytest.raises(MeasureFailure, match="from its settled level"):
        measure(output_wave(before=before, first_level=settled), before=before, held={"Y": VDD * (1 - before)})


@pytest.mark.parametrize("level, ok", [(0.099 * VDD, True), (0.101 * VDD, False), (None, False),
                                       (float("nan"), False)])
def test_held_level_must_sit_near_its_rail(level, ok):
    print(f"measure: held level {level} for a rising first edge")
    wave = output_wave(before=1, first_level=level if level is not None and np.isfinite(level) else 0.0)
    held = {} if level is None else {"Y": level}
    if ok:
        assert measure(wave, before=1, held=held)["fall_delay"] > 0
    else:
        with pytest.raises(MeasureFailure, match="held high"):
            measure(wave, before=1, held=held)


def test_transient_cut_short():
    print("measure: a transient that ends before its stop time fails")
    keep = TIME <= 0.9 * TIME[-1]
    with pytest.raises(MeasureFailure, match="transient ended at"):
        measure_point(TIME[keep], input_wave()[keep], {"Y": (output_wave(before=0)[keep], 0, 1)},
                      VDD, T_FALL, TIME[-1], Thresholds(), {"Y": VDD})


def test_never_switches():
    print("measure: an output stuck at its old rail fails")
    with pytest.raises(MeasureFailure, match="Y does not settle"):
        measure(np.zeros_like(TIME), before=0)


# Broken waveforms

def test_glitch_through_mid_level():
    print("measure: a rising output that turns back through 50% is timed from its last crossing")
    glitch = 0.4 * np.exp(-(((TIME - 40 * PS) / (2 * PS)) ** 2))
    wave = output_wave(before=0) - glitch
    result = measure(wave, before=0)
    last = float(np.max(TIME[(TIME < 60 * PS) & (wave < VDD / 2)])) / PS
    assert result["rise_delay"] == pytest.approx(last - IN_RISE_MID, abs=0.01)
    assert result["rise_delay"] > FIRST_START + TAU_UP * math.log(2) - IN_RISE_MID + 10
    assert result["rise_dip"] > 50


# Dips before the edge

def early_dip(depth, centre=10.0, width=2.0):
    """A falling output that dips by depth volts at centre ps, before its own edge at 20 ps."""
    return output_wave(before=1) - depth * np.exp(-(((TIME - centre * PS) / (width * PS)) ** 2))


def test_dip_across_upper_level():
    print("measure: a dip across 90% before the fall gives the slew from the last crossings")
    result = measure(early_dip(0.15), before=1)
    assert result["fall_slew"] == pytest.approx(TAU_DOWN * math.log(9), abs=0.01)
    assert result["fall_delay"] == pytest.approx(FIRST_START + TAU_DOWN * math.log(2) - IN_RISE_MID, abs=0.01)
    assert result["fall_dip"] == pytest.approx(100 * 0.15 / VDD, abs=0.05)
    assert result["rise_dip"] == 0.0


def test_dip_across_mid_level():
    print("measure: a dip across 50% before the fall gives the delay from the last crossing")
    result = measure(early_dip(0.4), before=1)
    assert result["fall_delay"] == pytest.approx(FIRST_START + TAU_DOWN * math.log(2) - IN_RISE_MID, abs=0.01)
    assert result["fall_slew"] == pytest.approx(TAU_DOWN * math.log(9), abs=0.01)
    assert result["fall_dip"] == pytest.approx(100 * 0.4 / VDD, abs=0.05)


def test_dip_short_of_a_level():
    print("measure: a dip that crosses no level is no dip")
    result = measure(early_dip(0.06), before=1)
    assert result["fall_dip"] == 0.0
    assert result["fall_slew"] == pytest.approx(TAU_DOWN * math.log(9), abs=0.01)


def test_dip_never_settles():
    print("measure: an output that dips and never falls stays failed")
    wave = VDD - 0.4 * np.exp(-(((TIME - 10 * PS) / (2 * PS)) ** 2))
    with pytest.raises(MeasureFailure, match="Y does not settle"):
        measure(wave, before=1)


def test_ends_on_wrong_side():
    print("measure: a wave whose last crossing goes the wrong way fails")
    time = np.linspace(0.0, 100 * PS, 1001)
    wave = np.interp(time, np.array([0, 20, 40, 60, 100]) * PS, [VDD, 0.0, 0.0, 0.05, 0.05])
    with pytest.raises(MeasureFailure, match="Y ends on the wrong side of 0.035 V"):
        last_crossing(time, wave, 0.035, 0.0, 100 * PS, False, "Y")
    at, back = last_crossing(time, wave, VDD / 2, 0.0, 100 * PS, False, "Y")
    assert (at / PS, back) == (pytest.approx(10.0), None)


def test_garbled_dip_wave():
    print("measure: a dipping wave with a NaN fails")
    wave = early_dip(0.15)
    wave[500] = np.nan
    with pytest.raises(MeasureFailure, match="Y is not finite"):
        measure(wave, before=1)


def test_nan_output():
    print("measure: a NaN in the output fails")
    wave = output_wave(before=0)
    wave[1000] = np.nan
    with pytest.raises(MeasureFailure, match="Y is not finite"):
        measure(wave, before=0)


def test_nan_input():
    print("measure: a NaN in the input fails")
    vin = input_wave()
    vin[1000] = np.nan
    with pytest.raises(MeasureFailure, match="not finite"):
        measure(output_wave(before=0), before=0, vin=vin)


def test_two_time_points():
    print("measure: a transient of two points fails")
    time = TIME[[0, -1]]
    with pytest.raises(MeasureFailure, match="empty"):
        measure(np.array([0.0, VDD]), before=0, vin=np.array([0.0, 0.0]), time=time)


# Input charge

def test_charge_constant_current():
    print("measure: constant current over a window is I*t")
    time = np.linspace(0.0, 100 * PS, 101)
    current = np.full_like(time, 2e-6)
    assert input_charge(time, current, time[10], time[60]) == pytest.approx(2e-6 * 50 * PS, rel=1e-9)
    assert input_charge(time, -current, time[10], time[60]) == pytest.approx(-2e-6 * 50 * PS, rel=1e-9)


def test_charge_ramp_current():
    print("measure: ramp current over a window is a trapezoid")
    time = np.linspace(0.0, 100 * PS, 101)
    current = 1e4 * time
    expected = 1e4 * (time[60] ** 2 - time[20] ** 2) / 2
    assert input_charge(time, current, time[20], time[60]) == pytest.approx(expected, rel=1e-9)


def test_charge_three_points():
    print("measure: a charge window of three points passes, of two fails")
    time = np.linspace(0.0, 100 * PS, 101)
    current = np.full_like(time, 2e-6)
    assert input_charge(time, current, time[10], time[12]) == pytest.approx(2e-6 * 2 * PS, rel=1e-9)
    with pytest.raises(CornerwatchError, match="fewer than three time points"):
        input_charge(time, current, time[10], time[11])
