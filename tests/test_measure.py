import os

import numpy as np
import pytest

from measure import __main__ as post
from measure import waveform as wf
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2


def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = VDD
    return value


def grid(stop, step=1e-9):
    return np.arange(0, stop, step)


def write(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    np.savetxt(os.path.join(folder, name), data, header=" ".join(names), comments="")


# edges and periods

def test_crossings_tell_rise_from_fall():
    time = grid(3e-6)
    value = pulses(time, [1e-6], 5e-9)
    rise = wf.crossings(time, value, VDD / 2, "rise")
    fall = wf.crossings(time, value, VDD / 2, "fall")
    assert rise == pytest.approx([1e-6], abs=1e-9)
    assert fall == pytest.approx([1.005e-6], abs=1e-9)


def test_packet_of_a_known_period():
    period = 62500 * wf.ELECTRON / 10e-9
    ticks = 2e-6 + period * np.arange(8)
    packet = wf.packet_electrons(10e-9, wf.mean_period(ticks, 5))
    assert packet == pytest.approx(62500, rel=1e-6)


def test_short_intervals_count_a_second_pulse_inside_blanking():
    ticks = np.array([1e-6, 2e-6, 2.07e-6, 3e-6, 3.2e-6])
    assert wf.short_intervals(ticks, 110e-9) == 1
    assert wf.short_intervals(ticks[::-1] * -1, 110e-9) == 1


def test_too_few_ticks_fail():
    with pytest.raises(MeasureError):
        wf.mean_period(np.array([1e-6, 2e-6, 3e-6]), 5)


def test_match_in_both_orders():
    assert wf.match_percent(61250, 62500) == pytest.approx(2.0)
    assert wf.match_percent(63750, 62500) == pytest.approx(2.0)
    assert wf.match_percent(62500, 61250) == pytest.approx(100 * 1250 / 61250)


# currents and power

def test_power_of_a_constant_load():
    time = grid(1e-6)
    volts = np.full_like(time, 1.2)
    amps = np.full_like(time, 5e-6)
    assert wf.mean_power(time, [(volts, amps)], 0.1e-6, 0.9e-6) == pytest.approx(6e-6)


@pytest.mark.parametrize("ladder", [1e-6, -1e-6])
def test_current_between_two_sources_is_not_cancelled(ladder):
    time = grid(1e-6)
    avdd = np.full_like(time, 20e-9)
    vreset = np.full_like(time, ladder)
    vref = np.full_like(time, -ladder)
    ibias = np.full_like(time, 20e-9)
    total = wf.delivered_current(time, [avdd, vreset, vref, ibias], 0, 1e-6)
    assert total == pytest.approx(1.04e-6)


# slips

def test_slips_against_a_counter_with_latency():
    clock = 25e-9 + 50e-9 * np.arange(200)
    ticks = np.array([1.01e-6, 2.02e-6, 3.03e-6, 4.04e-6, 4.96e-6])
    start, stop = clock[10], clock[100]
    assert wf.slips(ticks, clock, 3, start, stop, 4) == 0
    assert wf.slips(ticks, clock, 3, start, stop, 3) == 1
    assert wf.slips(ticks, clock, 3, start, stop, 5) == 1
    # with one edge of latency the tick at 4.96 us lands inside the frame
    assert wf.slips(ticks, clock, 1, start, stop, 5) == 0
    assert wf.slips(ticks, clock, 1, start, stop, 4) == 1


# inputs

def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        wf.read_table(os.path.join(CASES, "garbled_channel.txt"), ["time", "en"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        wf.read_table(os.path.join(CASES, "channel_without_idet.txt"), ["time", "idet"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        wf.read_table(str(tmp_path / "absent.txt"), ["time"])


# whole benches

def channel_case(folder, period, latched):
    time = grid(40e-6, 2.5e-9)
    ticks = 6e-6 + 0.3e-6 + period * np.arange(30)
    stops = [10e-6, 30e-6]
    count = np.zeros_like(time)
    count[time > 30.13e-6] = latched
    power = np.full_like(time, 7e-6)
    write(folder, "channel.txt", {
        "time": time,
        "en": np.where(time > 1e-6, VDD, 0),
        "stop": pulses(time, stops, 100e-9),
        "rst": pulses(time, ticks, 5e-9),
        "ready": np.where(time > 5e-6, VDD, 0),
        "count": count,
        "trim": np.full_like(time, 17),
        "power": power,
        "idet": np.full_like(time, 10e-9),
    })


def figures(generator):
    return dict(generator)


def test_channel_figures(tmp_path):
    period = 62500 * wf.ELECTRON / 10e-9
    channel_case(str(tmp_path), period, 20)
    result = figures(post.channel(str(tmp_path), VDD))
    assert result["ready"] == 1
    assert result["cal_us"] == pytest.approx(4.0, abs=0.01)
    assert result["trim"] == 17
    assert result["frame_count"] == 20
    assert result["slips"] == 0
    assert result["short_intervals"] == 0
    assert result["packet_e"] == pytest.approx(62500, rel=1e-3)
    assert result["power_uw"] == pytest.approx(7.0)


def test_channel_counts_a_lost_tick(tmp_path):
    period = 62500 * wf.ELECTRON / 10e-9
    channel_case(str(tmp_path), period, 19)
    assert figures(post.channel(str(tmp_path), VDD))["slips"] == 1


def test_pdcurrent_figure(tmp_path):
    time = grid(4e-6)
    write(str(tmp_path), "pdcurrent.txt", {
        "time": time,
        "iavdd": np.full_like(time, 10e-9),
        "ivreset": np.full_like(time, 1e-6),
        "ivref": np.full_like(time, -1e-6),
        "iibias": np.full_like(time, 20e-9),
    })
    assert figures(post.pdcurrent(str(tmp_path), VDD))["pd_na"] == pytest.approx(1030)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["pdcurrent", "--folder", str(tmp_path)]) == 1
