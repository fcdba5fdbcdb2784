# Delay, slew and charge measurement
from dataclasses import dataclass

import numpy as np

from .errors import CornerwatchError

# Settled means within this share of the supply of the final rail
SETTLE_SHARE = 0.10

# Before the second input edge the output must sit this close to its settled
# level; a residue of 1% of the supply moved the next delay by 1.7% on AOI22xp5
RESTART_SHARE = 0.001


# A run whose transient wrote no vector stopped at the transient's own operating point, before its first
# time point, so it is a failed start and goes to the start aids (AOI22x1 R A2 at 0.5696 V, -40 C and
# reltol 1e-4, where the op before it converged)
NO_TRANSIENT = "no writable vector found"


def transient_never_started(errors):
    """Whether ngspice's error lines of a run say that a transient wrote no vector."""
    return any(NO_TRANSIENT in line for line in errors)


class MeasureFailure(Exception):
    """A point whose waveform breaks a measurement rule; it never gets a value."""


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 10.0
    slew_upper_rise: float = 90.0
    slew_lower_fall: float = 10.0
    slew_upper_fall: float = 90.0
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        return cls(
            input_rise=header.input_threshold_pct_rise, input_fall=header.input_threshold_pct_fall,
            output_rise=header.output_threshold_pct_rise, output_fall=header.output_threshold_pct_fall,
            slew_lower_rise=header.slew_lower_threshold_pct_rise, slew_upper_rise=header.slew_upper_threshold_pct_rise,
            slew_lower_fall=header.slew_lower_threshold_pct_fall, slew_upper_fall=header.slew_upper_threshold_pct_fall,
            derate=header.slew_derate_from_library,
        )


def crossings(time, wave, level):
    """Times where the wave passes the level, linearly interpolated, with their direction."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        return np.empty(0), np.empty(0, dtype=int)
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    at = t0 + (level - w0) * (t1 - t0) / (w1 - w0)
    return at, np.where(w1 > w0, 1, -1)


def single_crossing(time, wave, level, start, end, rising, what):
    at, direction = crossings(time, wave, level)
    keep = (at >= start) & (at <= end)
    at, direction = at[keep], direction[keep]
    if at.size == 0:
        raise MeasureFailure(f"{what} never crosses {level:.4g} V")
    if at.size > 1:
        raise MeasureFailure(f"{what} crosses {level:.4g} V {at.size} times")
    if (direction[0] > 0) != rising:
        raise MeasureFailure(f"{what} crosses {level:.4g} V the wrong way")
    return float(at[0])


def last_crossing(time, wave, level, start, end, rising, what):
    """Last crossing of the level in the edge's direction, after which the wave stays on its new
    side, and the last time it turned back across the level before that (None if it never did)."""
    at, direction = crossings(time, wave, level)
    keep = (at >= start) & (at <= end)
    at, direction = at[keep], direction[keep]
    if at.size == 0:
        raise MeasureFailure(f"{what} never crosses {level:.4g} V")
    if (direction[-1] > 0) != rising:
        raise MeasureFailure(f"{what} ends on the wrong side of {level:.4g} V")
    back = at[direction != direction[-1]]
    return float(at[-1]), (float(back[-1]) if back.size else None)


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def measure_edge(time, vin, vout, vdd, start, end, input_rising, output_rising, thresholds, name):
    """Delay and slew of one output edge caused by one input edge, in seconds, and its dip.

    Each output threshold is taken at its last crossing in the edge's direction. An output that
    crossed a threshold and turned back first (a fast input edge couples into a light load) dipped:
    the dip is how far it had moved from its starting level by then, in percent of the supply, and
    0 where it never turned back.
    """
    if input_rising:
        t_in = single_crossing(time, vin, vdd * thresholds.input_rise / 100, start, end, True, "input")
    else:
        t_in = single_crossing(time, vin, vdd * thresholds.input_fall / 100, start, end, False, "input")

    # Check the output settles at its new rail before the window ends
    final = vdd if output_rising else 0.0
    if abs(value_at(time, vout, end) - final) > round(SETTLE_SHARE * vdd, 9):
        raise MeasureFailure(f"{name} does not settle within {SETTLE_SHARE:.0%} of the rail by {end * 1e12:.1f} ps")

    if output_rising:
        mid, lower, upper = thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        mid, lower, upper = thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall
    t_mid, back_mid = last_crossing(time, vout, vdd * mid / 100, start, end, output_rising, name)
    t_lower, back_lower = last_crossing(time, vout, vdd * lower / 100, start, end, output_rising, name)
    t_upper, back_upper = last_crossing(time, vout, vdd * upper / 100, start, end, output_rising, name)
    slew = abs(t_upper - t_lower) / thresholds.derate

    # Measure the dip up to the last turn back
    backs = [back for back in (back_mid, back_lower, back_upper) if back is not None]
    dip = 0.0
    if backs:
        span = (time >= start) & (time <= max(backs))
        moved = vout[span] - value_at(time, vout, start)
        dip = 100 * float(moved.max() if output_rising else -moved.min()) / vdd
    return t_mid - t_in, slew, dip


def measure_point(time, vin, outputs, vdd, t_fall, stop, thresholds, held):
    """Measure every output of one transient: the input rises at the start and falls at t_fall.

    outputs maps a name to (wave, level before the rising input, level after it), levels 0 or 1.
    held maps a toggling output to its operating-point voltage with the input held high, which
    is where it settles after the rising input. Leakage keeps that level off the rail: 0.8 mV at
    0.4 V and 125 C on NAND2xp5 SL.
    Returns name -> {"rise_delay", "fall_delay", "rise_slew", "fall_slew"} in ps and {"rise_dip", "fall_dip"}
    in percent of the supply, for toggling outputs.
    """
    time = np.abs(np.asarray(time, dtype=float))
    if time.size < 3 or not np.all(np.isfinite(vin)):
        raise MeasureFailure("waveform is empty or not finite")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureFailure(f"transient ended at {time[-1] * 1e12:.1f} ps of {stop * 1e12:.1f} ps")
    results = {}
    for name, (wave, before, after) in outputs.items():
        wave = np.asarray(wave, dtype=float)
        if not np.all(np.isfinite(wave)):
            raise MeasureFailure(f"{name} is not finite")
        if before == after:
            continue
        rising_first = after == 1
        level = held.get(name)
        if level is None or not np.isfinite(level):
            raise MeasureFailure(f"{name} has no operating point with the input held high")
        if abs(level - (vdd if rising_first else 0.0)) > round(SETTLE_SHARE * vdd, 9):
            raise MeasureFailure(f"{name} sits at {level:.4g} V with the input held high, not at its rail")
        first = measure_edge(time, vin, wave, vdd, 0.0, t_fall, True, rising_first, thresholds, name)
        residue = abs(value_at(time, wave, t_fall) - level)
        if residue > round(RESTART_SHARE * vdd, 12):
            raise MeasureFailure(f"{name} is still {100 * residue / vdd:.2f}% of the supply from its settled level "
                                 f"when the input falls at {t_fall * 1e12:.1f} ps")
        second = measure_edge(time, vin, wave, vdd, t_fall, stop, False, not rising_first, thresholds, name)
        rise, fall = (first, second) if rising_first else (second, first)
        results[name] = {
            "rise_delay": rise[0] * 1e12, "fall_delay": fall[0] * 1e12,
            "rise_slew": rise[1] * 1e12, "fall_slew": fall[1] * 1e12,
            "rise_dip": rise[2], "fall_dip": fall[2],
        }
    return results


def input_charge(time, current, start, end):
    """Charge in coulombs delivered by the input source between two times."""
    time = np.abs(np.asarray(time, dtype=float))
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= end)
    if keep.sum() < 3:
        raise CornerwatchError("input charge window holds fewer than three time points")
    return float(np.trapezoid(current[keep], time[keep]))
