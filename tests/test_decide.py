import numpy as np
import pytest

from dogla import decide, pwm
from dogla.measure import MeasureError


# PATTERN

def test_pattern_repeats_for_one_seed():
    first = decide.crossing_pattern(4)
    second = decide.crossing_pattern(4)
    assert np.array_equal(first[0], second[0])
    assert np.array_equal(first[1], second[1])
    assert first[2] == second[2]
    assert decide.decide_points(4) == decide.decide_points(4)


def test_seeds_differ():
    assert not np.array_equal(decide.crossing_pattern(1)[0], decide.crossing_pattern(2)[0])
    assert decide.crossing_pattern(1)[2] != decide.crossing_pattern(2)[2]


def test_slope_range_follows_the_rails():
    assert decide.SLOPES[0] == pytest.approx(0.906e6, rel=1e-3)
    assert decide.SLOPES[1] == pytest.approx(1.178e6, rel=1e-3)


def test_rate_slopes_and_narrow_intervals():
    times, slopes, split = decide.crossing_pattern(1)
    intervals = np.diff(times)
    assert 110 < times.size < 150
    assert np.mean(intervals) == pytest.approx(pwm.PERIOD / 2, rel=0.1)
    assert np.all((slopes >= decide.SLOPES[0]) & (slopes <= decide.SLOPES[1]))
    assert decide.SPLIT[0] <= split <= decide.SPLIT[1]

    times = np.concatenate([decide.crossing_pattern(seed)[0] for seed in range(1, 9)])
    narrow = np.concatenate([np.diff(decide.crossing_pattern(seed)[0]) for seed in range(1, 9)]) < 12e-9
    assert 0.06 < np.count_nonzero(narrow) / narrow.size < 0.14
    assert times.max() < decide.DURATION


def test_ramps_cross_zero_at_the_given_times_and_slopes():
    times = np.array([100e-9, 400e-9, 406e-9])
    slopes = np.array([1e6, 0.5e6, 1e6])
    points = decide.pwl_points(times, slopes, level=30e-3, offset=1e-6)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    assert points[0] == (0.0, -30e-3)
    assert np.all(np.diff(t) > 0)

    # rising through zero at 1.1 us, 1 mV/ns
    assert t[1] == pytest.approx(1.07e-6)
    assert t[2] == pytest.approx(1.13e-6)
    assert v[2] == pytest.approx(30e-3)

    # falling through zero at 1.4 us, 0.5 mV/ns
    assert t[3] == pytest.approx(1.34e-6)
    falling = np.interp(1.4e-6 + np.array([-1e-9, 0.0, 1e-9]), t, v)
    assert falling == pytest.approx([0.5e-3, 0.0, -0.5e-3], abs=1e-9)

    # the 6 ns pair meets at a peak of 2 mV, 4 ns after the second crossing
    assert t[4] == pytest.approx(1.404e-6)
    assert v[4] == pytest.approx(-2e-3)
    assert np.interp(1.406e-6, t, v) == pytest.approx(0.0, abs=1e-9)
    assert v[-1] == pytest.approx(30e-3)


def test_crossings_out_of_order_fail():
    with pytest.raises(ValueError):
        decide.pwl_points([2e-6, 1e-6], [1e6, 1e6])
    with pytest.raises(ValueError):
        decide.pwl_points([1e-6, 2e-6], [1e6, -1e6])


def test_edge_matching():
    crossings = [1e-6, 2e-6, 2.004e-6, 3e-6]
    edges = [1.01e-6, 2.01e-6, 3.2e-6]
    assert decide.match_edges(crossings, edges) == 2
    assert decide.match_edges(crossings[:1], [0.99e-6]) == 1


# POST-PROCESSING

def decide_waves(stop=20e-6, vdd=1.2, rail=3.3, delay=10e-9, skip=None):
    """Input crossings every 500 ns from 3.25 us, q following each after delay, and 4 and 5 ns of dead time."""
    time = np.arange(0, stop, 0.5e-9)
    phase = (time - 3.25e-6) % 1e-6
    summed = np.interp(phase, [0, 0.25e-6, 0.75e-6, 1e-6], [0, 0.02, -0.02, 0])
    summed = np.where(time < 3.25e-6, -0.01, summed)
    high = ((time - 3.25e-6 - delay) % 1e-6) < 0.5e-6
    q = np.where((time >= 3.25e-6 + delay) & high, vdd, 0.0)
    if skip is not None:
        q[(time > skip[0]) & (time < skip[1])] = 0.0

    def later(shift):
        return np.interp(time - shift, time, q) > vdd / 2

    gn = np.where(~later(2e-9) & ~later(7e-9), rail, 0.0)
    gp = np.where(later(2e-9) & later(6e-9), 0.0, rail)
    out = np.where(q > 0, rail + 0.2, -0.3)
    return time, [summed, q, np.full_like(time, vdd), out, gp, gn, np.full_like(time, rail)]


def write_decide(path, time, columns):
    np.savetxt(path, np.column_stack([np.column_stack([time, c]) for c in columns]), fmt="%.12e")


def test_decide_figures(tmp_path):
    time, columns = decide_waves()
    write_decide(tmp_path / "decide.txt", time, columns)
    figures = decide.decide(tmp_path)
    assert figures["decisions"] == 34
    assert figures["missed_decisions"] == 0
    assert figures["points_per_decision"] == pytest.approx(1000, rel=0.01)
    assert figures["out_above_pvdd_v"] == pytest.approx(0.2)
    assert figures["out_below_vss_v"] == pytest.approx(0.3)
    assert figures["gate_above_pvdd_v"] == pytest.approx(0.0)
    assert figures["gate_below_vss_v"] == pytest.approx(0.0)
    assert figures["gate_gap_ns"] == pytest.approx(4.0, abs=0.35)


def test_missed_and_late_decisions(tmp_path):
    time, columns = decide_waves(skip=(5.2e-6, 6.2e-6))
    write_decide(tmp_path / "decide.txt", time, columns)
    figures = decide.decide(tmp_path)
    assert figures["decisions"] == 32
    assert figures["missed_decisions"] == 2

    time, columns = decide_waves(delay=150e-9)
    write_decide(tmp_path / "decide.txt", time, columns)
    assert decide.decide(tmp_path)["missed_decisions"] == 34


def test_decide_without_its_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        decide.decide(tmp_path)


def test_decide_with_a_garbled_file(tmp_path):
    time, columns = decide_waves()
    write_decide(tmp_path / "decide.txt", time, columns[:-1])
    with pytest.raises(MeasureError, match="columns"):
        decide.decide(tmp_path)
    (tmp_path / "decide.txt").write_text("0 1 0 1\nnan-ish text\n")
    with pytest.raises(MeasureError, match="unparsed"):
        decide.decide(tmp_path)


def test_run_that_stops_before_the_first_decision(tmp_path):
    time, columns = decide_waves(stop=3.3e-6)
    write_decide(tmp_path / "decide.txt", time, columns)
    with pytest.raises(MeasureError, match="before the first whole decision"):
        decide.decide(tmp_path)
