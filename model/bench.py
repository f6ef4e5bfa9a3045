import os
import resource
import subprocess
import sys

from measure import waveform as wf
from measure.waveform import MeasureError
from model import figures as fg
from model.spice import Runner, figures, need

CODES = (4, 16, 27)
CHARGE_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
RAMP_CURRENT = 10e-9
DETECTOR_CURRENT = 10e-9
VRESET = 0.85
# the detector's shunt and the reference line's, benches/supplies.inc
DETECTOR_SHUNT = 50e9
REFERENCE_LINE = 100e9
# slopes of the lag runs as fractions of the 10 nA slope at mid code: down to 0.08 nA, and either
# side of 10 nA for the codes whose node is a little larger or smaller
LAG_FACTORS = (0.008, 0.03, 0.1, 0.3, 0.7, 1.0, 1.3)
FAST_SLOPE = 0.5e6
# the loop's first tick ends the ramp from the hold; one period is left to settle
LOOP_SKIPPED = 1
LOOP_PERIODS = 4
MODEL_PACKETS = 200
PARAMETERS = "model_parameters.txt"


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run through signoff")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd


def report(name, value):
    print(wf.format_figure(name, value), flush=True)


def fresh(path):
    if os.path.exists(path):
        os.remove(path)
    return path


def ramp_corners(trip, slope):
    start = 100e-9
    first = start + (VRESET + 0.008 - trip) / FAST_SLOPE
    reset = first + 5e-9
    knee = trip + min(0.02, slope * 2e-6)
    bottom = trip - min(0.015, slope * 400e-9)
    bend = reset + (VRESET - knee) / FAST_SLOPE
    low = bend + (knee - bottom) / slope
    return dict(start=start, first=first, reset=reset, knee=knee, bottom=bottom, bend=bend, low=low)


class Extraction:
    def __init__(self, runner, vdd):
        self.runner = runner
        self.half = vdd / 2

    def ladder(self):
        found = self.runner.run("ladder", "benches/model_ladder.sp")
        vref, = need(found, ["vref_v"], "ladder")
        taps = need(found, [f"tap_{code}" for code in range(32)], "ladder")
        if any(later <= earlier for earlier, later in zip(taps, taps[1:])):
            raise MeasureError("the ladder's taps do not rise with the code")
        return vref, taps

    def offsets(self):
        found = self.runner.run("trip", "benches/model_trip.sp")
        pairs = sorted((float(name[len("offset_at_"):]), value) for name, value in found.items()
                       if name.startswith("offset_at_"))
        if len(pairs) < 2:
            raise MeasureError("trip printed fewer than two offsets")
        return [level for level, _ in pairs], [offset for _, offset in pairs]

    def input_stage(self):
        found = self.runner.run("input", "benches/model_input.sp")
        return need(found, ["leakage_a", "pin_0n1_v", "pin_10n_v"], "input")

    def charge(self, code, tap, trip, leakage, stop):
        table = fresh(self.runner.table("charge.txt"))
        self.runner.run(f"charge_{code}", "benches/model_charge.sp", tap=tap, stop=stop)
        data = wf.read_table(table, ["time", "node", "tick"])
        return fg.ramp_charge(data["time"], data["node"], data["tick"], trip, RAMP_CURRENT + leakage, self.half)

    def lag(self, tap, trip, slope, refire):
        corners = ramp_corners(trip, slope)
        stop = corners["low"] + 30e-9 + (320e-9 if refire else 60e-9)
        table = fresh(self.runner.table("lag.txt"))
        self.runner.run(f"lag_{slope:.4g}", "benches/model_lag.sp", tap=tap, trip=trip, slope=slope, stop=stop,
                        **corners)
        data = wf.read_table(table, ["time", "inp", "tick"])
        if data["time"][-1] < stop * 0.999:
            raise MeasureError(f"lag run at {slope:.4g} V/s stopped at {data['time'][-1] * 1e9:.1f} ns")
        lag, pulse, blanking = fg.comparator_timing(data["time"], data["inp"], data["tick"], trip,
                                                    corners["reset"], self.half)
        if lag > (trip - corners["bottom"]) / slope:
            raise MeasureError(f"at {slope:.4g} V/s the comparator fired after the ramp under test had ended")
        return lag, pulse, blanking

    def noise(self):
        found = self.runner.run("noise", "benches/noise.sp")
        estimate, = need(found, ["noise_e"], "noise")
        return estimate

    def loop(self, code, stop):
        table = fresh(self.runner.table("loop.txt"))
        self.runner.run(f"loop_{code}", "benches/model_loop.sp", code=code, stop=stop)
        data = wf.read_table(table, ["time", "tick"])
        ticks = wf.crossings(data["time"], data["tick"], self.half, "rise")
        return fg.steady_period(ticks, LOOP_SKIPPED, LOOP_PERIODS)


def write_parameters(path, corner, quantities, tables):
    with open(path, "w") as handle:
        handle.write(f"# parameters of the channel model at {corner}, written by python3 -m model "
                     "from the simulations in this folder\n")
        for name, value in quantities.items():
            handle.write(f"{name} {value:.9g}\n")
        for name, rows in tables.items():
            for first, second in rows:
                handle.write(f"{name} {first:.9g} {second:.9g}\n")


def simulate_model(root, bench, parameters, *arguments):
    done = subprocess.run(["vvp", "-n", os.path.join(root, "build", "model", f"{bench}.vvp"),
                           f"+parameters={parameters}", *arguments],
                          capture_output=True, text=True)
    if done.returncode != 0 or "model:" in done.stdout:
        raise MeasureError(f"model {bench} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return figures(done.stdout)


def run(root):
    folder, header, netlist, vdd = environment()
    corner = os.environ["SIGNOFF_CORNER"]
    extraction = Extraction(Runner(folder, header, netlist, root), vdd)

    # blocks at this corner
    vref, taps = extraction.ladder()
    levels, offsets = extraction.offsets()
    trips = [tap + fg.interpolate(levels, offsets, tap) for tap in taps]
    leakage, pin_low, pin_high = extraction.input_stage()
    report("transistor_pin_0n1_mv", pin_low * 1e3)
    report("transistor_pin_10n_mv", pin_high * 1e3)
    report("transistor_leakage_pa", leakage * 1e12)
    for code in CODES:
        report(f"transistor_offset_{code}_mv", (trips[code] - taps[code]) * 1e3)

    charges = {}
    stop = 4e-6
    for code in CHARGE_CODES:
        charges[code] = extraction.charge(code, taps[code], trips[code], leakage, stop)
        # the next code's run is sized from this one's node
        node = charges[code] / (VRESET - trips[code])
        later = [c for c in CHARGE_CODES if c > code]
        if later:
            stop = 100e-9 + 2.1 * (node * (VRESET - trips[later[0]]) / RAMP_CURRENT + 30e-9)
    charge_levels = [trips[code] for code in CHARGE_CODES]
    charge_values = [charges[code] for code in CHARGE_CODES]

    middle = fg.capacitance(charge_levels, charge_values, trips[16])
    lags = []
    for factor in LAG_FACTORS:
        slope = factor * RAMP_CURRENT / middle
        lag, pulse, blanking = extraction.lag(taps[16], trips[16], slope, refire=factor == 1.0)
        lags.append((slope, lag))
        if factor == 1.0:
            if blanking is None:
                raise MeasureError("the one-shot did not refire in the lag run at 10 nA")
            pulse_10n, blanking_10n, lag_10n = pulse, blanking, lag
    report("transistor_node_ff", middle * 1e15)
    report("transistor_lag_ns", lag_10n * 1e9)
    report("transistor_lag_0n1_ns", fg.interpolate([s for s, _ in lags], [l for _, l in lags],
                                                   0.1e-9 / middle) * 1e9)
    report("transistor_pulse_ns", pulse_10n * 1e9)
    report("transistor_blanking_ns", blanking_10n * 1e9)

    noise_e = extraction.noise()
    report("transistor_noise_estimate_e", noise_e)

    # model parameters
    parameters = os.path.join(folder, PARAMETERS)
    write_parameters(parameters, corner, {
        "vref_v": vref, "pulse_s": pulse_10n, "blanking_s": blanking_10n,
        "rshunt_ohm": DETECTOR_SHUNT, "rline_ohm": REFERENCE_LINE, "leakage_a": leakage,
        "noise_c": noise_e * fg.ELECTRON,
    }, {
        "tap_v": [(code, tap - vref) for code, tap in enumerate(taps)],
        "offset_v": list(zip(levels, offsets)),
        "charge_c": sorted(zip(charge_levels, charge_values)),
        "lag_s": lags,
        "pin_v": [(0.1e-9, pin_low), (10e-9, pin_high)],
    })

    # the model with the trim held, then calibrating on its own reference
    build = subprocess.run(["make", "-s", "model"], cwd=root, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"make model failed: {(build.stdout + build.stderr).strip()[-400:]}")
    model_periods = {}
    for code in CODES:
        found = simulate_model(root, "held", parameters, f"+code={code}", f"+current={DETECTOR_CURRENT:g}",
                               f"+packets={MODEL_PACKETS}")
        period, charge, lag = need(found, ["period_ns", "charge_e", "lag_ns"], f"model at code {code}")
        model_periods[code] = period * 1e-9
        report(f"model_charge_{code}_e", charge)
        report(f"model_lag_{code}_ns", lag)
        report(f"model_period_{code}_ns", period)
    found = simulate_model(root, "channel", parameters, f"+current={DETECTOR_CURRENT:g}")
    trim, packet, ready_us = need(found, ["trim", "packet_e", "enable_to_ready_us"], "model calibration")

    # the transistor loop at the same codes
    loop_periods = {}
    for code in CODES:
        loop_periods[code] = extraction.loop(code, 100e-9 + 6.4 * model_periods[code])
        report(f"transistor_period_{code}_ns", loop_periods[code] * 1e9)
        report(f"period_err_{code}_pct", 100 * abs(model_periods[code] - loop_periods[code]) / loop_periods[code])

    report("model_enable_to_ready_us", ready_us)
    report("model_trim", int(round(trim)))
    report("model_packet_e", packet)
    report("period_err_pct", fg.worst_error_percent(model_periods, loop_periods))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("bench_cpu_s", used.ru_utime + used.ru_stime)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        run(root)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
