import math

import numpy as np
import pytest

from dogla import measure, pwm
from dogla.measure import MeasureError

PERIOD = 1 / 768e3


def write_columns(path, time, *vectors):
    rows = [" ".join(f"{t:.12e} {v[i]:.12e}" for v in vectors) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def square(time, period, duty, delay=0.0, high=1.0):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < duty, high, 0.0)


# READING

def test_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "run.txt"
    write_columns(path, time, time * 2, time * 3)
    t, v = measure.load_wrdata(path, ["a", "b"])
    assert np.allclose(v["a"], 2 * time) and np.allclose(v["b"], 3 * time)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.load_wrdata(tmp_path / "none.txt", ["a"])


def test_wrdata_garbled_line(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure.load_wrdata(path, ["a"])


def test_wrdata_wrong_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.load_wrdata(path, ["a", "b"])


def test_wrdata_empty(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="no data"):
        measure.load_wrdata(path, ["a"])


def test_window_outside_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.window(time, time, 0, 2e-6)


# EDGES

def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(measure.crossings(time, values, 0.25), [0.25])
    assert np.allclose(measure.crossings(time, values, 0.25, rising=False), [2.75])


def test_hysteresis_rises_counts_a_dipping_edge_once():
    time = np.array([0.0, 1.0, 2.0, 2.2, 2.4, 3.0, 4.0, 5.0, 6.0, 7.0])
    values = np.array([0.0, 0.0, 1.7, 1.37, 1.7, 3.3, 3.3, 0.0, 0.0, 3.3])
    rises = measure.hysteresis_rises(time, values, 1.1, 2.2)
    assert rises.size == 2
    assert rises[0] == pytest.approx(2.4 - 0.2 * (1.7 - 1.65) / (1.7 - 1.37))
    assert rises[1] == pytest.approx(6.5)
    assert measure.crossings(time, values, 1.65).size == 3


def test_hysteresis_rises_skips_a_runt():
    time = np.arange(8.0)
    values = np.array([0.0, 1.8, 0.0, 3.3, 3.3, 0.0, 2.0, 0.0])
    assert np.allclose(measure.hysteresis_rises(time, values, 1.1, 2.2), [2.0 + 1.65 / 3.3])


def test_hysteresis_rises_rejects_bad_input():
    with pytest.raises(MeasureError, match="finite"):
        measure.hysteresis_rises(np.arange(3.0), np.array([0.0, np.nan, 3.3]), 1.1, 2.2)
    with pytest.raises(MeasureError, match="empty"):
        measure.hysteresis_rises(np.arange(3.0), np.array([0.0, 1.0, 3.3]), 2.2, 1.1)


def test_skipped_pulses_none_when_every_period_has_one():
    inputs = np.arange(0, 20) * PERIOD
    outputs = inputs + 50e-9
    assert measure.skipped_pulses(inputs, outputs, 0, 19 * PERIOD) == (0, 19)


def test_skipped_pulses_counts_missing_and_extra():
    inputs = np.arange(0, 20) * PERIOD
    outputs = list(inputs + 50e-9)
    del outputs[5]
    outputs.append(inputs[9] + 0.5 * PERIOD)
    assert measure.skipped_pulses(inputs, np.sort(outputs), 0, 19 * PERIOD) == (2, 19)


def test_skipped_pulses_empty_window():
    with pytest.raises(MeasureError):
        measure.skipped_pulses([0.0, PERIOD], [1e-9], 2 * PERIOD, 3 * PERIOD)


def test_delays_pick_following_edge():
    assert np.allclose(measure.delays([0.0, 1.0], [0.3, 1.2, 5.0], 0.5), [0.3, 0.2])


def pulse_train(count, rise_lag=0.0, fall_lag=0.0, high=1.0):
    rises, falls = pwm.edges(0.0, 10e3, count * PERIOD)
    points = pwm.pwl_points([r + rise_lag for r in rises], [f + fall_lag for f in falls], high)
    return np.array(points).T


def skew_case(rise_lag, fall_lag, invert=False):
    source = pulse_train(20, high=1.2)
    target = pulse_train(20, rise_lag, fall_lag, high=3.3)
    time = np.unique(np.concatenate([np.linspace(0, 20 * PERIOD, 4001), source[0], target[0]]))
    outputs = np.interp(time, *target)
    if invert:
        outputs = 3.3 - outputs
    return time, np.interp(time, *source), outputs


@pytest.mark.parametrize("rise_lag, fall_lag", [(3e-9, 2e-9), (2e-9, 3e-9), (1.5e-9, 1.5e-9)])
def test_edge_skew_sign_and_size(rise_lag, fall_lag):
    time, inputs, outputs = skew_case(rise_lag, fall_lag)
    skew = measure.edge_skew(time, inputs, outputs, 0.6, 1.65, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)
    assert skew == pytest.approx(rise_lag - fall_lag, abs=1e-15)


def test_edge_skew_rejects_an_inverted_output():
    time, inputs, outputs = skew_case(3e-9, 2e-9, invert=True)
    with pytest.raises(MeasureError):
        measure.edge_skew(time, inputs, outputs, 0.6, 1.65, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)


def test_edge_skew_rejects_a_missing_output_pulse():
    time, inputs, outputs = skew_case(3e-9, 2e-9)
    outputs[(time > 5 * PERIOD) & (time < 6 * PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="no output edge within"):
        measure.edge_skew(time, inputs, outputs, 0.6, 1.65, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)


def test_edge_skew_needs_input_edges():
    time, inputs, outputs = skew_case(3e-9, 2e-9)
    with pytest.raises(MeasureError, match="no rising input edge"):
        measure.edge_skew(time, np.zeros_like(time), outputs, 0.6, 1.65, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)


def test_edge_skew_window_outside_run():
    time, inputs, outputs = skew_case(3e-9, 2e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.edge_skew(time, inputs, outputs, 0.6, 1.65, 12 * PERIOD, 24 * PERIOD, PERIOD / 4)


# LOOP DELAY

def loop_case(rise_lag, fall_lag, count=20, pvdd=3.3):
    """A comparator input that crosses zero up at each PWM rise and down at each fall, and out lagging it."""
    rises, falls = pwm.edges(0.8, 10e3, count * PERIOD)
    knots = [(0.0, -0.05)]
    for rise, fall, following in zip(rises, falls, rises[1:] + [count * PERIOD + rises[0]]):
        knots += [(rise, 0.0), ((rise + fall) / 2, 0.05), (fall, 0.0), ((fall + following) / 2, -0.05)]
    compare = np.array(knots).T
    out = np.array(pwm.pwl_points([r + rise_lag for r in rises], [f + fall_lag for f in falls], pvdd)).T
    time = np.unique(np.concatenate([np.linspace(0, count * PERIOD, 20001), compare[0], out[0]]))
    return time, np.interp(time, *compare), np.interp(time, *out)


@pytest.mark.parametrize("rise_lag, fall_lag", [(60e-9, 40e-9), (40e-9, 60e-9)])
def test_loop_delays_both_senses(rise_lag, fall_lag):
    time, compare, out = loop_case(rise_lag, fall_lag)
    rising, falling, unpaired = measure.loop_delays(time, compare, out, 3.3, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)
    assert unpaired == 0
    # out reaches half of pvdd half-way up its 1 ns edge
    assert rising == pytest.approx(np.full(10, rise_lag + 0.5e-9), abs=1e-12)
    assert falling == pytest.approx(np.full(10, fall_lag + 0.5e-9), abs=1e-12)


def test_loop_delays_reject_an_inverted_out():
    time, compare, out = loop_case(50e-9, 50e-9)
    with pytest.raises(MeasureError, match="of the other sense|no rising"):
        measure.loop_delays(time, compare, 3.3 - out, 3.3, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)
    with pytest.raises(MeasureError, match="of the other sense|no rising"):
        measure.loop_delays(time, -compare, out, 3.3, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)


def test_loop_delays_reject_an_edge_beyond_the_limit():
    time, compare, out = loop_case(200e-9, 50e-9)
    with pytest.raises(MeasureError, match="within"):
        measure.loop_delays(time, compare, out, 3.3, 2 * PERIOD, 12 * PERIOD, 100e-9)


def test_loop_delays_count_a_chattering_crossing():
    time, compare, out = loop_case(50e-9, 50e-9)
    rise = pwm.edges(0.8, 10e3, 20 * PERIOD)[0][4]
    # the input falls back through zero just before one out rise and only returns after it
    compare[(time > rise + 45e-9) & (time < rise + 60e-9)] = -0.01
    rising, falling, unpaired = measure.loop_delays(time, compare, out, 3.3, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)
    assert unpaired == 1
    assert rising.size == 9 and falling.size == 10


def test_loop_delays_need_out_edges():
    time, compare, out = loop_case(50e-9, 50e-9)
    with pytest.raises(MeasureError, match="no rising out edge"):
        measure.loop_delays(time, compare, np.zeros_like(out), 3.3, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)


def test_loop_delays_reject_garbled_records():
    time, compare, out = loop_case(50e-9, 50e-9)
    with pytest.raises(MeasureError, match="finite"):
        measure.loop_delays(time, np.where(time > 5 * PERIOD, np.nan, compare), out, 3.3, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)
    with pytest.raises(MeasureError, match="equal records"):
        measure.loop_delays(time, compare[:-1], out, 3.3, 2 * PERIOD, 12 * PERIOD, PERIOD / 4)
    with pytest.raises(MeasureError, match="outside"):
        measure.loop_delays(time, compare, out, 3.3, 2 * PERIOD, 30 * PERIOD, PERIOD / 4)


def bridge_gates(nmos_on, pmos_on, rail=3.3, stop=1e-6, edge=0.02e-9):
    """gn and gp from the spans in which each device is on, with short linear edges."""
    time = np.linspace(0, stop, 200001)

    def wave(spans):
        level = np.zeros_like(time)
        for start, end in spans:
            level = np.maximum(level, np.clip(np.minimum((time - start) / edge + 0.5, (end - time) / edge + 0.5), 0, 1))
        return level

    return time, rail * wave(nmos_on), rail - rail * wave(pmos_on), np.full_like(time, rail)


@pytest.mark.parametrize("rise_gap, fall_gap", [(5e-9, 3e-9), (3e-9, 5e-9)])
def test_gate_gap_takes_the_shorter_dead_time(rise_gap, fall_gap):
    nmos = [(0, 100e-9), (500e-9 + fall_gap, 1e-6)]
    pmos = [(100e-9 + rise_gap, 500e-9)]
    time, gn, gp, pvdd = bridge_gates(nmos, pmos)
    assert measure.gate_gap(time, gn, gp, pvdd) == pytest.approx(min(rise_gap, fall_gap), abs=0.05e-9)


def test_gate_gap_is_negative_for_an_overlap():
    nmos = [(0, 100e-9), (500e-9, 1e-6)]
    pmos = [(98e-9, 504e-9)]
    time, gn, gp, pvdd = bridge_gates(nmos, pmos)
    assert measure.gate_gap(time, gn, gp, pvdd) == pytest.approx(-4e-9, abs=0.05e-9)


def test_gate_gap_of_a_short_pulse():
    nmos = [(0, 100e-9), (116e-9, 1e-6)]
    pmos = [(104e-9, 112e-9)]
    time, gn, gp, pvdd = bridge_gates(nmos, pmos)
    assert measure.gate_gap(time, gn, gp, pvdd) == pytest.approx(4e-9, abs=0.05e-9)


def test_gate_gap_needs_both_devices():
    time, gn, gp, pvdd = bridge_gates([(0, 1e-6)], [])
    with pytest.raises(MeasureError, match="never turns on"):
        measure.gate_gap(time, gn, gp, pvdd)


def test_gate_gap_rejects_values_that_are_not_finite():
    time, gn, gp, pvdd = bridge_gates([(0, 100e-9)], [(105e-9, 1e-6)])
    gn[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.gate_gap(time, gn, gp, pvdd)


def test_on_intervals_open_at_both_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.0, 1.0, 0.0, 1.0, 1.0])
    assert measure.on_intervals(time, values, 0.5) == [(0.0, 1.5), (2.5, 4.0)]


# TONES

def test_tone_fit_amplitude_and_harmonic():
    time = np.linspace(0, 200e-6, 20001)
    values = 0.5 + 1.2 * np.sin(2 * math.pi * 10e3 * time + 0.3) + 0.01 * np.cos(2 * math.pi * 30e3 * time)
    first, second, third = measure.tone_fit(time, values, 10e3, 10e-6, 140e-6)
    assert first == pytest.approx(1.2, rel=1e-3)
    assert second == pytest.approx(0.0, abs=1e-4)
    assert third == pytest.approx(0.01, rel=1e-2)


def test_tone_fit_ignores_carrier():
    time = np.linspace(0, 200e-6, 200001)
    values = 0.8 * np.sin(2 * math.pi * 10e3 * time) + square(time, PERIOD, 0.5) - 0.5
    assert measure.tone_fit(time, values, 10e3, 35e-6, 165e-6)[0] == pytest.approx(0.8, rel=2e-3)


def test_hann_tone_rejects_offset():
    time = np.linspace(0, 200e-6, 40001)
    values = 3.0 + 0.1 * np.sin(2 * math.pi * 20e3 * time)
    assert measure.hann_tone(time, values, 20e3, 60e-6, 160e-6) == pytest.approx(0.1, rel=1e-3)


def carrier_and_tone(stop, tone=0.005, offset=0.1):
    """A 30 % duty carrier of 2 V with 1 ns edges, an offset and a 20 kHz tone."""
    count = int(stop / PERIOD) + 1
    rises = np.arange(count) * PERIOD + 0.2 * PERIOD
    points = np.array(pwm.pwl_points(rises, rises + 0.3 * PERIOD, 2.0)).T
    time = np.unique(np.concatenate([np.linspace(0, stop, 20001), points[0]]))
    time = time[time <= stop]
    values = np.interp(time, *points) + offset + tone * np.sin(2 * math.pi * 20e3 * time + 0.7)
    return time, values


def test_moving_average_removes_the_carrier():
    time, values = carrier_and_tone(100e-6, tone=0.0)
    grid, averaged = measure.moving_average(time, values, PERIOD, 20e-6, 70e-6)
    assert grid[0] == 20e-6 and grid[-1] < 70e-6
    assert np.allclose(averaged, 0.3 * 2.0 + 0.1, atol=1e-9)


def test_moving_average_and_one_cycle_tone():
    time, values = carrier_and_tone(100e-6)
    grid, averaged = measure.moving_average(time, values, PERIOD, 29e-6, 79e-6)
    passed = np.sinc(20e3 * PERIOD)
    assert measure.cycle_tone(grid, averaged, 20e3) == pytest.approx(0.005 * passed, rel=1e-5)


def test_moving_average_needs_a_period_before_the_window():
    time, values = carrier_and_tone(100e-6)
    measure.moving_average(time, values, PERIOD, 1.01 * PERIOD, 50e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.moving_average(time, values, PERIOD, 0.99 * PERIOD, 50e-6)


def test_moving_average_window_past_the_run():
    time, values = carrier_and_tone(60e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.moving_average(time, values, PERIOD, 29e-6, 79e-6)


def test_moving_average_rejects_garbled_records():
    with pytest.raises(MeasureError, match="record"):
        measure.moving_average(np.array([0.0]), np.array([1.0]), PERIOD, 0, 1e-6)
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="finite"):
        measure.moving_average(time, np.where(time > 5e-6, np.nan, 1.0), PERIOD, 2e-6, 8e-6)
    with pytest.raises(MeasureError):
        measure.moving_average(time, time, 0.0, 2e-6, 8e-6)


def test_cycle_tone_rejects_offset_and_harmonics():
    grid = 3e-6 + np.arange(1000) * 50e-6 / 1000
    phase = 2 * math.pi * 20e3 * grid
    samples = 3.0 + 0.1 * np.sin(phase + 0.3) + 0.05 * np.cos(2 * phase) + 0.02 * np.sin(5 * phase)
    assert measure.cycle_tone(grid, samples, 20e3) == pytest.approx(0.1, rel=1e-9)


def test_cycle_tone_needs_exactly_one_period():
    grid = np.arange(1000) * 75e-6 / 1000
    with pytest.raises(MeasureError, match="periods"):
        measure.cycle_tone(grid, np.sin(2 * math.pi * 20e3 * grid), 20e3)


def test_cycle_tone_rejects_garbled_grids():
    grid = np.arange(1000) * 50e-6 / 1000
    with pytest.raises(MeasureError, match="uniform"):
        measure.cycle_tone(grid ** 1.01, np.ones_like(grid), 20e3)
    with pytest.raises(MeasureError, match="8 samples"):
        measure.cycle_tone(grid[:4], np.ones(4), 20e3)
    with pytest.raises(MeasureError, match="8 samples"):
        measure.cycle_tone(grid, np.ones(10), 20e3)
    with pytest.raises(MeasureError, match="finite"):
        measure.cycle_tone(grid, np.full_like(grid, np.nan), 20e3)


def test_ratio_db_sign_and_scale():
    assert measure.ratio_db(0.1, 0.005) == pytest.approx(26.0206, abs=1e-3)
    assert measure.ratio_db(0.005, 0.1) == pytest.approx(-26.0206, abs=1e-3)
    assert measure.ratio_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.ratio_db(0.1, 0.0)


# LEVELS AND TIME CONSTANTS

def test_mean_over_whole_periods():
    time = np.linspace(0, 100 * PERIOD, 100001)
    values = square(time, PERIOD, 0.5, high=2.0) - 1.0 + 0.007
    assert measure.mean(time, values, 10 * PERIOD, 50 * PERIOD) == pytest.approx(0.007, abs=2e-4)


def test_slope_sign():
    time = np.linspace(0, 1e-6, 101)
    assert measure.slope(time, 3.0 - 2e5 * time, 0, 1e-6) == pytest.approx(-2e5)


def test_first_order_fit():
    time = np.linspace(0, 10e-6, 2001)
    tau = 3.183e-6
    values = 0.2 + np.where(time > 1e-6, 0.04 * (1 - np.exp(-(time - 1e-6) / tau)), 0)
    settled, fitted = measure.first_order(time, values, 1e-6, 5e-6)
    assert settled == pytest.approx(0.24, rel=1e-3)
    assert fitted == pytest.approx(tau, rel=1e-3)


def test_first_order_fit_rejects_flat_noise():
    time = np.linspace(0, 10e-6, 201)
    with pytest.raises(MeasureError):
        measure.first_order(time, np.zeros_like(time), 1e-6, 5e-6)


# STEP DELAYS

def test_half_time_of_an_exponential():
    time = np.linspace(0, 400e-9, 8001)
    tau = 20e-9
    rising = np.where(time > 10e-9, 8.5e-6 * (1 - np.exp(-(time - 10e-9) / tau)), 0.0)
    assert measure.half_time(time, rising, 0.0, 300e-9) == pytest.approx(10e-9 + tau * math.log(2), abs=0.01e-9)
    assert measure.half_time(time, 1.0 - rising, 0.0, 300e-9) == pytest.approx(10e-9 + tau * math.log(2), abs=0.01e-9)


def test_half_time_rejects_no_step_and_garbled_records():
    time = np.linspace(0, 400e-9, 801)
    with pytest.raises(MeasureError, match="no step"):
        measure.half_time(time, np.full_like(time, 2e-6), 0.0, 300e-9)
    with pytest.raises(MeasureError, match="finite"):
        measure.half_time(time, np.where(time > 50e-9, np.nan, 0.0), 0.0, 300e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.half_time(time, time, 0.0, 500e-9)
    with pytest.raises(MeasureError, match="finite"):
        measure.half_time(time, time[:-1], 0.0, 300e-9)


def test_fewest_within_both_orders():
    delays = {1: 0.13, 4: 24.9, 8: 26.7, 16: 27.3}
    assert measure.fewest_within(delays, 16, 0.05) == 8
    assert measure.fewest_within(dict(reversed(delays.items())), 16, 0.05) == 8
    assert measure.fewest_within({16: 27.3, 4: 26.5, 8: 26.0, 1: 0.1}, 16, 0.05) == 4
    assert measure.fewest_within({1: 0.1, 16: 27.3}, 16, 0.05) == 16


def test_fewest_within_rejects_bad_figures():
    with pytest.raises(MeasureError, match="no figure"):
        measure.fewest_within({1: 0.1, 8: 26.7}, 16, 0.05)
    with pytest.raises(MeasureError, match="finite"):
        measure.fewest_within({1: 0.1, 16: float("nan")}, 16, 0.05)
    with pytest.raises(MeasureError, match="positive"):
        measure.fewest_within({1: 0.1, 16: 0.0}, 16, 0.05)


def test_worst_signed_both_orders():
    assert measure.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst_signed([-3.0, 1.0, 2.0]) == -3.0
    assert measure.worst_signed([2.5, -1.0]) == 2.5
    assert measure.worst_signed([-1.0, 2.5]) == 2.5
    with pytest.raises(MeasureError):
        measure.worst_signed([])
    with pytest.raises(MeasureError):
        measure.worst_signed([1.0, float("nan")])


def test_percent_error_sign():
    assert measure.percent_error(1.04, 1.0) == pytest.approx(4.0)
    assert measure.percent_error(0.5, 1.0) == pytest.approx(-50.0)


def test_mean_reaches_the_window_edges():
    # a level of 3 V from 0.5 s on, sampled so that no point sits on either edge of the window
    time = np.array([0.0, 0.45, 0.55, 0.95, 1.05, 2.0])
    values = np.array([0.0, 0.0, 3.0, 3.0, 3.0, 3.0])
    # exact: 0.5 s at 0, the ramp from 0.45 to 0.55 s, then 3 V until 1.0 s
    assert measure.mean(time, values, 0.1, 1.0) == pytest.approx((0.1 * 1.5 + 0.45 * 3.0) / 0.9)
    assert measure.mean(time, values, 0.6, 1.0) == pytest.approx(3.0)


# TIME POINTS

def test_points_per_period_known_answer():
    time = np.concatenate([np.arange(0, 10e-6, 10e-9), np.arange(10e-6, 20e-6, 1e-9)])
    period = 1 / 768e3
    assert measure.points_per_period(time, 0.0, 10e-6, period) == pytest.approx(130.2, rel=0.01)
    assert measure.points_per_period(time, 10e-6, time[-1], period) == pytest.approx(1302, rel=0.01)


def test_points_per_period_fails_on_a_bad_window():
    time = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(MeasureError, match="empty window"):
        measure.points_per_period(time, 5e-6, 2e-6, 1e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.points_per_period(time, 5e-6, 20e-6, 1e-6)
    with pytest.raises(MeasureError, match="not positive"):
        measure.points_per_period(time, 0.0, 5e-6, 0.0)


# TONES

def test_tone_phasors_amplitude_phase_and_drift():
    time = np.linspace(0, 30e-6, 30001)
    values = 0.03 * np.cos(2 * math.pi * 50e3 * time) - 0.01 * np.sin(2 * math.pi * 100e3 * time)
    values += 0.2 + 4e3 * time - 1e8 * time ** 2
    (low, high), residual = measure.tone_phasors(time, values, (50e3, 100e3), 5e-6, 25e-6)
    assert low == pytest.approx(0.03, abs=1e-6)
    assert high == pytest.approx(0.01j, abs=1e-6)
    assert residual < 1e-6


def test_tone_phasors_take_a_decay():
    time = np.linspace(0, 30e-6, 30001)
    values = 0.02 * np.sin(2 * math.pi * 50e3 * time) + 0.05 * np.exp(-(time - 5e-6) / 3.3e-6)
    (low, _), with_decay = measure.tone_phasors(time, values, (50e3, 100e3), 5e-6, 25e-6, decay=3.3e-6)
    assert low == pytest.approx(-0.02j, abs=1e-6)
    assert with_decay < 1e-6
    _, without = measure.tone_phasors(time, values, (50e3, 100e3), 5e-6, 25e-6)
    assert without > 1e-5


def test_tone_phasors_reject_garbled_records():
    time = np.linspace(0, 30e-6, 3001)
    with pytest.raises(MeasureError, match="finite"):
        measure.tone_phasors(time, np.where(time > 10e-6, np.nan, 0.0), (50e3,), 5e-6, 25e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.tone_phasors(time, time, (50e3,), 5e-6, 35e-6)
    with pytest.raises(MeasureError, match="degenerate"):
        measure.tone_phasors(time, time, (50e3, 50e3), 5e-6, 25e-6)


def test_integrator_tau_from_its_gain():
    assert measure.integrator_tau(50e3, 1 / (2j * math.pi * 50e3 * 3.4e-6)) == pytest.approx(3.4e-6)
    assert measure.integrator_tau(100e3, -0.5) == pytest.approx(1 / (2 * math.pi * 50e3))
    with pytest.raises(MeasureError):
        measure.integrator_tau(50e3, 0.0)


@pytest.mark.parametrize("k2, tau, q", [(0.97, 3.3e-6, 0.0), (0.97, 3.3e-6, 1.5e-13), (1.9, 2.1e-6, 0.0)])
def test_low_pass_gain_and_3db_time_constant(k2, tau, q):
    gain = lambda f: k2 / (1 + 2j * math.pi * f * tau - (2 * math.pi * f) ** 2 * q)
    found_k2, found_tau = measure.low_pass((50e3, 100e3), [-gain(50e3), gain(100e3)])
    assert found_k2 == pytest.approx(k2, rel=2e-3)
    # the 3 dB frequency of the same stage, found on a fine grid
    grid = np.logspace(3, 7, 400001)
    corner = grid[np.argmax(np.abs(gain(grid)) < k2 / math.sqrt(2))]
    assert found_tau == pytest.approx(1 / (2 * math.pi * corner), rel=2e-3)


def test_low_pass_rejects_a_rising_or_flat_gain():
    with pytest.raises(MeasureError, match="fall"):
        measure.low_pass((50e3, 100e3), [0.5, 0.7])
    with pytest.raises(MeasureError, match="fall"):
        measure.low_pass((50e3, 100e3), [0.5, 0.5])
    with pytest.raises(MeasureError, match="rising"):
        measure.low_pass((100e3, 50e3), [0.7, 0.5])
    with pytest.raises(MeasureError, match="rising"):
        measure.low_pass((50e3, 100e3), [0.7, 0.0])

