import argparse
import os
import sys

from measure import waveform as wf
from measure.waveform import MeasureError

# rising clock edges from a tick to the counter's increment, and from frame stop to the latch, in rtl/tally_controller.sv
TICK_LATENCY = 3
STOP_LATENCY = 3
CLOCK_PERIOD = 50e-9
# the one-shot's shortest blanking
LEAST_BLANKING = 110e-9
# the bench clock's first rising edge, benches/supplies.inc
CLOCK_FIRST_RISE = 25.1e-9


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number")


def table(folder, name, needed):
    return wf.read_table(os.path.join(folder, name), ["time"] + needed)


def latch_edge(clock_edges, stop_time):
    return wf.increment_edges(wf.np.array([stop_time]), clock_edges, STOP_LATENCY)[0]


def channel(folder, vdd):
    data = table(folder, "channel.txt", ["en", "stop", "rst", "ready", "count", "trim", "power", "idet"])
    time = data["time"]
    half = vdd / 2
    enable = wf.crossings(time, data["en"], half, "rise")
    if enable.size != 1:
        raise MeasureError(f"{enable.size} enable edges, one expected")
    ready_edges = wf.crossings(time, data["ready"], half, "rise")
    yield "ready", int(data["ready"][-1] > half)
    ready = wf.first_after(ready_edges, enable[0], "ready")
    yield "cal_us", (ready - enable[0]) * 1e6
    yield "trim", int(round(data["trim"][-1]))

    clock_edges = wf.clock_edges(CLOCK_FIRST_RISE, CLOCK_PERIOD, time[-1])
    stops = wf.crossings(time, data["stop"], half, "rise")
    stops = stops[stops > ready]
    if stops.size < 2:
        raise MeasureError(f"{stops.size} frame stops after ready, two needed")
    start = latch_edge(clock_edges, stops[0])
    stop = latch_edge(clock_edges, stops[1])
    latched = int(round(wf.level_at(time, data["count"], stop + CLOCK_PERIOD / 2)))
    yield "frame_count", latched

    ticks = wf.crossings(time, data["rst"], half, "rise")
    yield "slips", wf.slips(ticks, clock_edges, TICK_LATENCY, start, stop, latched)
    yield "short_intervals", wf.short_intervals(ticks, LEAST_BLANKING)

    steady = ticks[(ticks > start) & (ticks < stop)]
    period = wf.mean_period(steady, 5)
    current = wf.level_at(time, data["idet"], steady[0])
    yield "packet_e", wf.packet_electrons(current, period)
    power = wf.mean_power(time, [(data["power"], 1.0)], steady[0], steady[-1])
    yield "power_uw", power * 1e6


def lowcurrent(folder, vdd, settle):
    data = table(folder, "lowcurrent.txt", ["en", "rst", "ready", "idet"])
    time = data["time"]
    half = vdd / 2
    ready = wf.first_after(wf.crossings(time, data["ready"], half, "rise"), 0.0, "ready")
    current = data["idet"]
    step = wf.crossings(time, current, (current[0] + current.max()) / 2, "rise")
    if step.size != 1:
        raise MeasureError(f"{step.size} detector steps, one expected")
    ticks = wf.crossings(time, data["rst"], half, "rise")
    low = ticks[(ticks > ready) & (ticks < step[0])]
    high = ticks[ticks > step[0] + settle]
    packet_low = wf.packet_electrons(wf.level_at(time, current, low[0]), wf.mean_period(low, 5))
    packet_high = wf.packet_electrons(wf.level_at(time, current, high[0]), wf.mean_period(high, 5))
    yield "packet_low_e", packet_low
    yield "packet_high_e", packet_high
    yield "match_pct", wf.match_percent(packet_low, packet_high)


def wake(folder, vdd):
    data = table(folder, "wake.txt", ["pd", "rst", "ready", "hold", "trim"])
    time = data["time"]
    half = vdd / 2
    ready_edges = wf.crossings(time, data["ready"], half, "rise")
    sleep = wf.crossings(time, data["pd"], half, "rise")
    wakeup = wf.crossings(time, data["pd"], half, "fall")
    if sleep.size != 1 or wakeup.size != 1:
        raise MeasureError("one power-down pulse expected")
    first_ready = wf.first_after(ready_edges, 0.0, "ready")
    ticks = wf.crossings(time, data["rst"], half, "rise")
    steady = ticks[(ticks > first_ready) & (ticks < sleep[0])]
    period = wf.mean_period(steady, 5)
    ready = wf.first_after(ready_edges, wakeup[0], "ready after wake")
    yield "wake_us", (ready - wakeup[0]) * 1e6
    release = wf.first_after(wf.crossings(time, data["hold"], half, "fall"), wakeup[0], "release")
    first = wf.first_after(ticks, release, "packet after wake") - release
    yield "first_packet_err_pct", 100 * abs(first - period) / period
    before = wf.level_at(time, data["trim"], sleep[0])
    after = wf.level_at(time, data["trim"], ready)
    yield "trim_changed", abs(int(round(after)) - int(round(before)))


def pdcurrent(folder, vdd):
    names = ["iavdd", "ivreset", "ivref", "iibias"]
    data = table(folder, "pdcurrent.txt", names)
    time = data["time"]
    start = time[0] + (time[-1] - time[0]) / 2
    total = wf.delivered_current(time, [data[name] for name in names], start, time[-1])
    yield "pd_na", total * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure")
    parser.add_argument("bench", choices=["channel", "lowcurrent", "wake", "pdcurrent"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--settle-us", type=float, default=35.0)
    args = parser.parse_args(argv)
    try:
        vdd = supply()
        if args.bench == "channel":
            figures = channel(args.folder, vdd)
        elif args.bench == "lowcurrent":
            figures = lowcurrent(args.folder, vdd, args.settle_us * 1e-6)
        elif args.bench == "wake":
            figures = wake(args.folder, vdd)
        else:
            figures = pdcurrent(args.folder, vdd)
        for name, value in figures:
            print(wf.format_figure(name, value), flush=True)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
