import numpy as np
import pytest

from dogla import pwm, soak
from dogla.measure import MeasureError


def test_pattern_repeats_for_one_seed():
    first = soak.power_pattern(3)
    second = soak.power_pattern(3)
    assert np.array_equal(first[0], second[0])
    assert np.array_equal(first[1], second[1])


def test_seeds_differ():
    assert not np.array_equal(soak.power_pattern(1)[0], soak.power_pattern(2)[0])


def test_segments_and_length():
    times, ramps, duration = soak.power_pattern(1)
    periods = soak.ZERO_PERIODS + 2 * soak.SINE_PERIODS + 2 * soak.RANDOM_PERIODS
    assert duration == pytest.approx(periods * pwm.PERIOD)
    assert times.size >= 2 * periods

    zero = 2 * soak.ZERO_PERIODS
    widths = times[1:zero:2] - times[0:zero:2]
    assert np.allclose(widths, pwm.PERIOD / 2, rtol=1e-9)

    sharp = 2 * (soak.ZERO_PERIODS + soak.SINE_PERIODS)
    slow = sharp + 2 * soak.SINE_PERIODS
    assert np.all(ramps[:sharp] == soak.SHARP)
    assert np.all((ramps[sharp:slow] >= soak.SLOW[0]) & (ramps[sharp:slow] <= soak.SLOW[1]))
    random_slow = times >= duration - soak.RANDOM_PERIODS * pwm.PERIOD
    random_sharp = (times >= duration - 2 * soak.RANDOM_PERIODS * pwm.PERIOD) & ~random_slow
    assert np.all(ramps[random_sharp] == soak.SHARP)
    assert np.all((ramps[random_slow] >= soak.SLOW[0]) & (ramps[random_slow] <= soak.SLOW[1]))


def test_sine_segment_duty_range():
    rng = np.random.default_rng(5)
    rises, falls = soak.sine_segment(rng, 0.9, 77)
    duty = (np.array(falls) - np.array(rises)) / pwm.PERIOD
    assert duty.max() == pytest.approx(0.95, abs=0.01)
    assert duty.min() == pytest.approx(0.05, abs=0.01)


def test_random_segment_has_pulses_and_gaps_below_the_dead_time():
    rng = np.random.default_rng(7)
    rises, falls = np.array(soak.random_segment(rng, 400))
    widths = falls - rises
    gaps = rises[1:] - falls[:-1]
    assert np.all(widths > 0) and np.all(gaps > 0)
    assert 20 < np.count_nonzero(widths < 12e-9) < 60
    assert 20 < np.count_nonzero(gaps < 12e-9) < 60
    assert widths.min() < 3e-9


def test_ramps_fit_between_edges():
    times = np.array([0.0, 10e-9, 100e-9])
    ramps = np.array([40e-9, 40e-9, 40e-9])
    assert np.allclose(soak.fit_ramps(times, ramps), [8e-9, 8e-9, 40e-9])


def test_pwl_levels_alternate_and_rise_in_time():
    times = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    points = soak.pwl_points(times, np.full(4, 1e-9), high=1.2, offset=3e-6)
    assert points[1] == pytest.approx((3e-6 + 1e-6 - 0.5e-9, 0.0))
    assert points[2] == pytest.approx((3e-6 + 1e-6 + 0.5e-9, 1.2))
    assert points[3][1] == 1.2 and points[4][1] == 0.0
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_edges_out_of_order_fail():
    with pytest.raises(ValueError):
        soak.fit_ramps(np.array([2e-6, 1e-6]), np.array([1e-9, 1e-9]))
    with pytest.raises(ValueError):
        soak.fit_ramps(np.array([1e-6]), np.array([1e-9]))


def write_power(path, time, columns):
    np.savetxt(path, np.column_stack([np.column_stack([time, c]) for c in columns]), fmt="%.12e")


def power_waves(stop=20e-6, rail=3.3):
    time = np.linspace(0, stop, int(stop / 0.1e-9) + 1)
    phase = time % pwm.PERIOD
    half = pwm.PERIOD / 2
    gn = np.where(phase < half, rail, 0.0)
    gp = np.where((phase >= half + 4e-9) & (phase < pwm.PERIOD - 6e-9), 0.0, rail)
    out = np.where(gn > 0, -0.4, rail + 0.3)
    q = np.zeros_like(time)
    pvdd = np.full_like(time, rail)
    icoil = np.where(gn > 0, -40e-3, 40e-3)
    ipvdd = -250e-6 - 0.5 * 40e-3 + 0.0 * time
    return time, [q, out, gp, gn, pvdd, ipvdd, icoil]


def test_power_figures(tmp_path):
    time, columns = power_waves()
    write_power(tmp_path / "power.txt", time, columns)
    figures = soak.power(tmp_path)
    assert figures["gate_gap_ns"] == pytest.approx(4.0, abs=0.25)
    assert figures["out_above_pvdd_v"] == pytest.approx(0.3)
    assert figures["out_below_vss_v"] == pytest.approx(0.4)
    assert figures["gate_above_pvdd_v"] == pytest.approx(0.0)
    assert figures["ipvdd_zero_ua"] == pytest.approx(20250.0, rel=1e-6)
    assert figures["ipvdd_path_ua"] == pytest.approx(250.0, abs=2.0)
    assert figures["points_per_period"] == pytest.approx(pwm.PERIOD / 0.1e-9, rel=1e-3)


def test_path_current_follows_the_high_side(tmp_path):
    time, columns = power_waves()
    columns[6] = -columns[6]
    columns[5] = -250e-6 + 0.5 * 40e-3 + 0.0 * time
    write_power(tmp_path / "power.txt", time, columns)
    assert soak.power(tmp_path)["ipvdd_path_ua"] == pytest.approx(250.0, abs=2.0)


def test_power_without_its_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        soak.power(tmp_path)


def test_power_run_that_stops_before_the_zero_window(tmp_path, capsys):
    time, columns = power_waves(stop=10e-6)
    write_power(tmp_path / "power.txt", time, columns)
    figures = soak.power(tmp_path)
    assert "ipvdd_zero_ua" not in figures and "ipvdd_path_ua" not in figures
    assert figures["gate_gap_ns"] == pytest.approx(4.0, abs=0.25)
    assert "inside the zero-input window" in capsys.readouterr().err


def test_power_run_that_stops_before_the_pattern(tmp_path, capsys):
    time, columns = power_waves(stop=2.5e-6)
    write_power(tmp_path / "power.txt", time, columns)
    assert soak.power(tmp_path) == {}
    assert "before the pattern starts" in capsys.readouterr().err
