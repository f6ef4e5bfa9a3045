import os
import subprocess

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import bench
from model import figures as fg
from model import spice
from model import sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
HALF = 0.6


def case(name):
    return os.path.join(CASES, name)


def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 2 * HALF
    return value


# node charge from a ramp

def ramp_after(time, start, slope):
    return np.where(time < start, 0.85, 0.85 - slope * (time - start))


def test_ramp_charge_counts_from_the_end_of_the_reset_pulse():
    time = np.arange(0, 3e-6, 1e-9)
    tick = pulses(time, [1.0e-6], 5e-9)
    node = ramp_after(time, 1.005e-6, 0.5e6)
    charge = fg.ramp_charge(time, node, tick, 0.35, 10e-9, HALF)
    # 0.5 V at 0.5 mV/ns is 1000 ns; from the pulse's rising edge it would read 0.5 % more
    assert charge == pytest.approx(10e-15, rel=2e-4)


def test_ramp_charge_fails_without_a_reset_pulse_or_with_one_inside_the_ramp():
    time = np.arange(0, 3e-6, 1e-9)
    node = ramp_after(time, 1.005e-6, 0.5e6)
    with pytest.raises(MeasureError):
        fg.ramp_charge(time, node, np.zeros_like(time), 0.35, 10e-9, HALF)
    with pytest.raises(MeasureError):
        fg.ramp_charge(time, node, pulses(time, [1.0e-6, 1.5e-6], 5e-9), 0.35, 10e-9, HALF)


# comparator lag, pulse and refire

def test_comparator_timing_of_known_edges():
    time = np.arange(0, 2e-6, 0.1e-9)
    node = ramp_after(time, 0.2e-6, 0.5e6)
    crossing = 0.2e-6 + 0.5 / 0.5e6
    tick = pulses(time, [crossing + 11e-9, crossing + 161e-9], 5e-9)
    lag, pulse, refire = fg.comparator_timing(time, node, tick, 0.35, 0.1e-6, HALF)
    assert lag == pytest.approx(11e-9, abs=0.2e-9)
    assert pulse == pytest.approx(5e-9, abs=0.2e-9)
    assert refire == pytest.approx(150e-9, abs=0.2e-9)


def test_comparator_timing_reads_the_crossing_after_the_reset():
    time = np.arange(0, 3e-6, 0.1e-9)
    first = ramp_after(time, 0.1e-6, 0.5e6)
    node = np.where(time < 1.2e-6, first, ramp_after(time, 1.2e-6, 0.5e6))
    crossing = 1.2e-6 + 1e-6
    tick = pulses(time, [1.1e-6 + 12e-9, crossing + 9e-9], 4e-9)
    lag, pulse, refire = fg.comparator_timing(time, node, tick, 0.35, 1.2e-6, HALF)
    assert lag == pytest.approx(9e-9, abs=0.2e-9)
    assert pulse == pytest.approx(4e-9, abs=0.2e-9)
    assert refire is None


def test_comparator_timing_fails_without_a_pulse():
    time = np.arange(0, 2e-6, 0.1e-9)
    node = ramp_after(time, 0.2e-6, 0.5e6)
    with pytest.raises(MeasureError):
        fg.comparator_timing(time, node, np.zeros_like(time), 0.35, 0.1e-6, HALF)


# periods and the worst code

def test_steady_period_skips_the_first_packets():
    ticks = np.array([1.0, 2.5, 3.5, 4.5, 5.5, 6.5]) * 1e-6
    assert fg.steady_period(ticks, 1, 4) == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        fg.steady_period(ticks, 2, 4)


def test_worst_error_in_both_orders():
    transistors = {4: 1000.0, 16: 900.0, 27: 800.0}
    # model long at one code and short at another: the larger magnitude wins either way
    assert fg.worst_error_percent({4: 1005.0, 16: 891.0, 27: 800.0}, transistors) == pytest.approx(1.0)
    assert fg.worst_error_percent({4: 991.0, 16: 904.5, 27: 800.0}, transistors) == pytest.approx(0.9)
    assert fg.worst_error_percent({4: 1000.0, 16: 900.0, 27: 804.0}, transistors) == pytest.approx(0.5)


def test_worst_error_needs_the_same_codes_and_positive_periods():
    with pytest.raises(MeasureError):
        fg.worst_error_percent({4: 1.0, 16: 1.0}, {4: 1.0, 16: 1.0, 27: 1.0})
    with pytest.raises(MeasureError):
        fg.worst_error_percent({4: 1.0}, {4: 0.0})
    with pytest.raises(MeasureError):
        fg.worst_error_percent({}, {})


# tables

def test_capacitance_of_a_linear_charge():
    levels = [0.27, 0.35, 0.43]
    charges = [20e-15 * (0.85 - level) for level in levels]
    assert fg.capacitance(levels, charges, 0.35) == pytest.approx(20e-15)


def test_a_table_must_rise():
    with pytest.raises(MeasureError):
        fg.interpolate([0.35, 0.27], [1.0, 2.0], 0.3)
    with pytest.raises(MeasureError):
        fg.interpolate([0.35], [1.0], 0.35)


def test_straight_line_residual():
    currents = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    counts = 2000.0 * currents + 10.0
    counts[2] += 5.0
    slope, offset, residual = fg.straight_line(currents, counts)
    assert residual[2] > 3.0
    assert abs(slope - 2000.0) < 1.0
    with pytest.raises(MeasureError):
        fg.straight_line(currents[:2], counts[:2])


def test_law_takes_the_shunt_with_its_sign():
    charge = 62500 * fg.ELECTRON
    window = 20e-3
    count = 2000
    plain = count * charge / (window - count * 15e-9)
    assert fg.law_current(count, charge, 15e-9, window, 0.0, 50e9) == pytest.approx(plain)
    # the pin above AVSS feeds its shunt from the DI, so the detector gives that much less
    assert fg.law_current(count, charge, 15e-9, window, 0.1, 50e9) == pytest.approx(plain - 2e-12)
    assert fg.law_current(count, charge, 15e-9, window, -0.05, 50e9) == pytest.approx(plain + 1e-12)
    with pytest.raises(MeasureError):
        fg.law_current(0, charge, 15e-9, window, 0.0, 50e9)


# decks and logs

def test_deck_puts_the_title_first(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("title line\n.include $ROOT/spice/x.spice\nr1 a 0 {r}\n")
    text = spice.deck(str(template), "/h.spice", "/n.spice", "/root", {"r": 1500.0, "stop": 3.4e-6})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".param r=1500" in lines and ".param stop=3.4e-06" in lines
    assert ".include /root/spice/x.spice" in lines


def test_figures_of_a_log():
    with open(case("ngspice_figures.log")) as handle:
        text = handle.read()
    found = spice.figures(text)
    assert found == {"vref_v": 0.275, "tap_0": 0.275104, "tap_1": 0.279994}
    assert spice.failures(text) == []
    assert spice.need(found, ["tap_1", "tap_0"], "ladder") == [0.279994, 0.275104]
    with pytest.raises(MeasureError):
        spice.need(found, ["tap_2"], "ladder")


def test_a_failed_measure_fails():
    with open(case("ngspice_failed_meas.log")) as handle:
        text = handle.read()
    assert len(spice.failures(text)) == 2
    with pytest.raises(MeasureError):
        spice.figures(text)


def test_a_stopped_transient_fails():
    assert spice.failures("doAnalyses: TRAN:  Timestep too small; time = 2.5e-05\n")


# the model itself

@pytest.fixture(scope="session")
def model_built():
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def held(parameters, **arguments):
    extra = [f"+{name}={value}" for name, value in arguments.items()]
    return bench.simulate_model(ROOT, "held", parameters, *extra)


def with_lines(tmp_path, changes):
    with open(case("model_flat.txt")) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if line.split()[0] not in {name.split()[0] for name in changes}]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(kept + changes) + "\n")
    return str(path)


def test_constant_period_model(model_built):
    for code in (4, 27):
        found = held(case("model_flat.txt"), code=code, current="10e-9", packets=20)
        # 9.9 fC at 10 nA, 10 ns of lag and a 5 ns pulse
        assert found["period_ns"] == pytest.approx(1005.0, abs=1e-3)
        assert found["charge_e"] * fg.ELECTRON == pytest.approx(9.9e-15, rel=1e-6)


def test_a_higher_code_gives_a_shorter_ramp(model_built, tmp_path):
    parameters = with_lines(tmp_path, ["charge_c 0.26 12e-15", "charge_c 0.46 8e-15"])
    low = held(parameters, code=4, packets=20)
    high = held(parameters, code=27, packets=20)
    assert low["trip_v"] < high["trip_v"]
    assert low["period_ns"] > high["period_ns"] + 100


def test_blanking_bounds_the_rate(model_built):
    found = held(case("model_flat.txt"), code=16, current="1e-6", packets=20)
    assert found["period_ns"] == pytest.approx(150.0, abs=1e-3)


def test_shunt_current_follows_the_pin(model_built, tmp_path):
    plain = held(case("model_flat.txt"), code=16, current="0.1e-9", packets=5)
    raised = held(with_lines(tmp_path, ["pin_v 1e-10 0.1", "pin_v 1e-08 -0.05"]), code=16, current="0.1e-9",
                  packets=5)
    # 0.1 V on 50 GOhm is 2 pA more through the DI at 0.1 nA
    ramp = 9.9e-15 / 0.102e-9 * 1e9
    assert plain["period_ns"] == pytest.approx(99015.0, abs=0.1)
    assert raised["period_ns"] == pytest.approx(ramp + 15.0, abs=0.1)


def test_parameters_written_by_the_bench_are_read_by_the_model(model_built, tmp_path):
    path = str(tmp_path / "written.txt")
    bench.write_parameters(path, "test", {
        "vref_v": 0.275, "pulse_s": 5e-9, "blanking_s": 150e-9, "rshunt_ohm": 50e9,
        "rline_ohm": 100e9, "leakage_a": 0.0, "noise_c": 0.0,
    }, {
        "tap_v": [(code, 0.0001 + 0.0048895 * code) for code in range(32)],
        "offset_v": [(0.265, 0.0), (0.445, 0.0)],
        "charge_c": [(0.26, 9.9e-15), (0.46, 9.9e-15)],
        "lag_s": [(1e3, 10e-9), (1e7, 10e-9)],
        "pin_v": [(0.1e-9, 0.0), (10e-9, 0.0)],
    })
    assert held(path, code=16, packets=20)["period_ns"] == pytest.approx(1005.0, abs=1e-3)


def test_calibration_follows_the_packet(model_built, tmp_path):
    # a node of about 20 fF: the search lands inside the range with the packet within 1.5 %
    centred = with_lines(tmp_path, ["charge_c 0.26 11.81e-15", "charge_c 0.46 7.81e-15"])
    found = bench.simulate_model(ROOT, "channel", centred)
    assert 4 <= found["trim"] <= 27
    assert found["packet_e"] == pytest.approx(62500, rel=0.015)
    # a node 40 % too small runs out of the range at code 0
    small = tmp_path / "small.txt"
    small.write_text(open(centred).read().replace("charge_c 0.26 11.81e-15", "charge_c 0.26 7.1e-15")
                     .replace("charge_c 0.46 7.81e-15", "charge_c 0.46 4.7e-15"))
    assert bench.simulate_model(ROOT, "channel", str(small))["trim"] == 0


def test_a_garbled_or_missing_parameter_file_fails(model_built, tmp_path):
    with pytest.raises(MeasureError):
        held(case("model_garbled.txt"), code=16, packets=5)
    with pytest.raises(MeasureError):
        held(str(tmp_path / "absent.txt"), code=16, packets=5)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in open(case("model_flat.txt")) if not line.startswith("tap_v 31")))
    with pytest.raises(MeasureError):
        held(str(short), code=16, packets=5)


# the lag runs' ramp

def test_ramp_corners_bracket_the_trip_point():
    for slope in (5e3, 0.5e6):
        corners = bench.ramp_corners(0.35, slope)
        assert corners["bottom"] < 0.35 < corners["knee"]
        assert corners["start"] < corners["first"] < corners["reset"] < corners["bend"] < corners["low"]
        assert corners["low"] - corners["bend"] == pytest.approx((corners["knee"] - corners["bottom"]) / slope)


# the sweep's table

def test_sweep_rows_keep_a_failed_dwell():
    points = [1e-9, 2e-9, 4e-9, 8e-9]
    charge = 62500 * fg.ELECTRON
    results = [(16, int(round(current * 20e-3 / charge)), charge, 0.0, 0.0) for current in points]
    results[2] = "model dwell at 4e-09 A printed no count"
    rows = sweep.corner_rows("typ", points, results)
    assert [row["state"] for row in rows] == ["ok", "ok", "failed: model dwell at 4e-09 A printed no count", "ok"]
    # counts on a line through the origin: no deviation, and the law returns the current
    for row in (rows[0], rows[1], rows[3]):
        assert abs(float(row["line_deviation_fs_pct"])) < 0.01
        # a whole count is 0.05 % at 1 nA
        assert abs(float(row["law_error_pct"])) < 0.03
        assert float(row["packet_e"]) == pytest.approx(62500, rel=5e-4)


def test_sweep_law_error_has_the_sign_of_the_count():
    charge = 62500 * fg.ELECTRON
    points = [1e-9, 2e-9, 4e-9]
    results = [(16, int(round(current * 20e-3 / charge)), charge, 0.0, 0.0) for current in points]
    counted = results[0][1]
    results[0] = (16, counted - 16, charge, 0.0, 0.0)
    rows = sweep.corner_rows("typ", points, results)
    assert float(rows[0]["law_error_pct"]) == pytest.approx(100 * ((counted - 16) * charge / 20e-3 - 1e-9) / 1e-9, abs=0.005)
    assert float(rows[1]["law_error_pct"]) > -0.03


def test_read_sweep_skips_failed_rows_and_fails_on_garbled_ones():
    corners = sweep.read_sweep(case("sweep_rows.csv"))
    assert sorted(corners) == ["fast_hot", "typ"]
    assert [point[1] for point in corners["typ"]] == [203.0, 2011.0]
    with pytest.raises(MeasureError):
        sweep.read_sweep(case("sweep_garbled.csv"))
    with pytest.raises(MeasureError):
        sweep.read_sweep(case("absent.csv"))
