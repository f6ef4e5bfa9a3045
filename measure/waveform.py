import math

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(Exception):
    pass


def column_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_table(path, needed):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {column_name(name): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(columns[needed[0]]) < 0):
        raise MeasureError(f"{path}: {needed[0]} runs backwards")
    return columns


def crossings(time, value, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(first, period, stop):
    return first + period * np.arange(int((stop - first) / period) + 1)


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise MeasureError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def level_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when * 1e6:.3f} us lies outside the run")
    return float(np.interp(when, time, value))


def code_at(time, bits, when, high):
    code = 0
    for bit in bits:
        code = 2 * code + (level_at(time, bit, when) > high / 2)
    return code


def mean_period(ticks, least_periods):
    if ticks.size < least_periods + 1:
        raise MeasureError(f"{ticks.size} ticks, {least_periods + 1} needed")
    return (ticks[-1] - ticks[0]) / (ticks.size - 1)


def short_intervals(ticks, least):
    return int(np.count_nonzero(np.diff(ticks) < least))


def packet_electrons(current, period):
    return current * period / ELECTRON


def match_percent(packet_low, packet_high):
    return 100 * abs(packet_low - packet_high) / packet_high


def mean_power(time, pairs, start, stop):
    if not start < stop:
        raise MeasureError("power window is empty")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("power window holds fewer than two points")
    total = sum(volts * amps for volts, amps in pairs)
    return np.trapezoid(total[window], time[window]) / (time[window][-1] - time[window][0])


def delivered_current(time, currents, start, stop):
    # a source that takes current back is counted as zero, so a path between two sources is never cancelled
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("current window holds fewer than two points")
    span = time[window][-1] - time[window][0]
    means = [np.trapezoid(amps[window], time[window]) / span for amps in currents]
    return sum(max(0.0, mean) for mean in means)


def increment_edges(ticks, clock_edges, latency):
    # the counter shows a tick at the latency-th rising clock edge after it
    place = np.searchsorted(clock_edges, ticks, side="right") + latency - 1
    if np.any(place >= clock_edges.size):
        raise MeasureError("a tick lands after the last clock edge")
    return clock_edges[place]


def slips(ticks, clock_edges, latency, frame_start, frame_stop, latched):
    # a frame owns the increments from its opening latch edge up to, not including, its closing one
    edges = increment_edges(ticks[ticks < frame_stop], clock_edges, latency)
    owned = np.count_nonzero((edges >= frame_start - 1e-12) & (edges < frame_stop - 1e-12))
    return abs(int(latched) - int(owned))


def format_figure(name, value):
    if isinstance(value, float) and not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
