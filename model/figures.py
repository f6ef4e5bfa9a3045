import numpy as np

from measure import waveform as wf
from measure.waveform import MeasureError

ELECTRON = wf.ELECTRON


def first_crossing(time, value, level, edge, after, what):
    found = wf.crossings(time, value, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {what} after {after * 1e9:.1f} ns")
    return found[0]


def ramp_charge(time, node, tick, trip, current, half):
    # from the end of the first reset pulse, so that the ramp starts as a steady packet does
    ends = wf.crossings(time, tick, half, "fall")
    if ends.size == 0:
        raise MeasureError("no reset pulse ended")
    cross = first_crossing(time, node, trip, "fall", ends[0], "crossing of the trip point")
    rises = wf.crossings(time, tick, half, "rise")
    if np.any((rises > ends[0]) & (rises < cross)):
        raise MeasureError("a reset pulse came before the trip point")
    return current * (cross - ends[0])


def comparator_timing(time, node, tick, trip, after, half):
    cross = first_crossing(time, node, trip, "fall", after, "crossing of the trip point")
    rises = wf.crossings(time, tick, half, "rise")
    falls = wf.crossings(time, tick, half, "fall")
    later = rises[rises > cross]
    if later.size == 0:
        raise MeasureError("no reset pulse after the trip point")
    rise = later[0]
    end = falls[falls > rise]
    if end.size == 0:
        raise MeasureError("the reset pulse does not end")
    refire = later[1] - rise if later.size > 1 else None
    return rise - cross, end[0] - rise, refire


def steady_period(ticks, skipped, periods):
    if ticks.size < skipped + periods + 1:
        raise MeasureError(f"{ticks.size} ticks, {skipped + periods + 1} needed")
    return wf.mean_period(ticks[skipped:skipped + periods + 1], periods)


def worst_error_percent(model, transistors):
    if sorted(model) != sorted(transistors) or not model:
        raise MeasureError("the model and the transistors cover different codes")
    worst = 0.0
    for code, period in transistors.items():
        if not period > 0 or not model[code] > 0:
            raise MeasureError(f"a period at code {code} is not positive")
        worst = max(worst, 100 * abs(model[code] - period) / period)
    return worst


def interpolate(levels, values, at):
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("a table needs two or more rising levels")
    return float(np.interp(at, levels, values))


def capacitance(levels, charges, at, step=1e-3):
    return (interpolate(levels, charges, at - step) - interpolate(levels, charges, at + step)) / (2 * step)


def straight_line(currents, counts):
    currents = np.asarray(currents, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if currents.size < 3 or currents.size != counts.size:
        raise MeasureError("a straight line needs three or more points")
    slope, offset = np.polyfit(currents, counts, 1)
    return slope, offset, counts - (slope * currents + offset)


def law_current(count, charge, dead_time, window, pin_level, shunt):
    if count <= 0 or not window > count * dead_time:
        raise MeasureError(f"{count} counts in {window * 1e3:.3g} ms leave no time to integrate")
    return count * charge / (window - count * dead_time) - pin_level / shunt
