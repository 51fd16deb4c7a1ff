import math

import numpy as np
import pytest

from dogla import post, pwm
from dogla.benches import TAU_TARGET, load_divider
from dogla.measure import MeasureError

VDD = 1.2
PVDD = 3.3


def write(path, time, columns):
    table = np.column_stack([np.column_stack([time, c]) for c in columns])
    np.savetxt(path, table, fmt="%.12e")


def pulses(time, rises, falls, high):
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level[(time >= rise) & (time < fall)] = high
    return level


def loop_waves(time, modulation=0.8, load=None, drop=None, ripple=0.0, done_at=26e-6):
    rises, falls = pwm.edges(modulation, 10e3, time[-1])
    rises, falls = np.array(rises), np.array(falls)
    pwm_in = pulses(time, rises, falls, VDD)
    keep = np.ones(rises.size, bool)
    if drop is not None:
        keep[drop] = False
    out = pulses(time, rises[keep] + 50e-9, falls[keep] + 50e-9, PVDD)
    mid = np.full_like(time, PVDD / 2)
    recv = mid + (load if load is not None else 0.0)
    pvdd = PVDD + ripple * np.sin(2 * math.pi * 20e3 * time)
    done = np.where(time > done_at, VDD, 0.0)
    ivdd = np.full_like(time, -0.5e-3)
    level = np.full_like(time, 0.85)
    return [pwm_in, out, recv, mid, pvdd, done, ivdd, level, level]


def comparator_waves(time, rise_lead=40e-9, fall_lead=40e-9, modulation=0.8, vcm=0.66):
    """v2p, v2n, v3p and v3n whose summed difference crosses zero ahead of each out edge of loop_waves."""
    rises, falls = pwm.edges(modulation, 10e3, time[-1] + 1302e-9)
    knots = [(0.0, -0.02)]
    for rise, fall, following in zip(rises, falls, rises[1:]):
        knots += [(rise + 50e-9 - rise_lead, 0.0), ((rise + fall) / 2, 0.02),
                  (fall + 50e-9 - fall_lead, 0.0), ((fall + following) / 2, -0.02)]
    compare = np.interp(time, *np.array(knots).T)
    v2 = 0.3 * compare
    v3 = compare - v2
    return [vcm + v2 / 2, vcm - v2 / 2, vcm + v3 / 2, vcm - v3 / 2]


@pytest.fixture
def grid():
    return np.arange(0, 166e-6, 5e-9)


def test_loop_counts_and_gain(tmp_path, grid):
    expected = 0.8 * PVDD / 2 * load_divider(10e3)
    load = expected * 10 ** (0.2 / 20) * np.sin(2 * math.pi * 10e3 * grid)
    write(tmp_path / "loop.txt", grid, loop_waves(grid, load=load) + comparator_waves(grid))
    figures = post.loop(tmp_path, VDD)
    assert figures["skipped_pulses"] == 0
    assert figures["gain_err_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("rise_lead, fall_lead", [(40e-9, 20e-9), (20e-9, 40e-9)])
def test_loop_delay(tmp_path, grid, rise_lead, fall_lead):
    # out steps between two 5 ns samples, so its crossing is known to 2.5 ns
    load = 0.7 * np.sin(2 * math.pi * 10e3 * grid)
    write(tmp_path / "loop.txt", grid, loop_waves(grid, load=load) + comparator_waves(grid, rise_lead, fall_lead))
    figures = post.loop(tmp_path, VDD)
    assert figures["loop_delay_rise_ns"] == pytest.approx(rise_lead * 1e9, abs=2.6)
    assert figures["loop_delay_fall_ns"] == pytest.approx(fall_lead * 1e9, abs=2.6)
    assert figures["loop_delay_ns"] == pytest.approx(30.0, abs=2.6)


def test_loop_time_points_on_each_side_of_the_search(tmp_path):
    grid = np.concatenate([np.arange(0, 26e-6, 10e-9), np.arange(26e-6, 166e-6, 5e-9)])
    load = 0.8 * PVDD / 2 * load_divider(10e3) * np.sin(2 * math.pi * 10e3 * grid)
    write(tmp_path / "loop.txt", grid, loop_waves(grid, load=load) + comparator_waves(grid))
    figures = post.loop(tmp_path, VDD)
    assert figures["search_points_per_period"] == pytest.approx(130.2, rel=0.01)
    assert figures["points_per_period"] == pytest.approx(260.4, rel=0.01)


def test_loop_delay_fails_on_a_swapped_comparator_input(tmp_path, grid):
    load = 0.7 * np.sin(2 * math.pi * 10e3 * grid)
    v2p, v2n, v3p, v3n = comparator_waves(grid)
    write(tmp_path / "loop.txt", grid, loop_waves(grid, load=load) + [v2n, v2p, v3n, v3p])
    with pytest.raises(MeasureError, match="comparator crossing"):
        post.loop(tmp_path, VDD)


def test_loop_fails_without_the_comparator_columns(tmp_path, grid):
    write(tmp_path / "loop.txt", grid, loop_waves(grid, load=0.7 * np.sin(grid)))
    with pytest.raises(MeasureError, match="columns"):
        post.loop(tmp_path, VDD)


def test_loop_sees_a_dropped_pulse(tmp_path, grid):
    load = 0.7 * np.sin(2 * math.pi * 10e3 * grid)
    write(tmp_path / "loop.txt", grid, loop_waves(grid, load=load, drop=60) + comparator_waves(grid))
    assert post.loop(tmp_path, VDD)["skipped_pulses"] == 1


def test_loop_fails_without_calibration(tmp_path, grid):
    waves = loop_waves(grid, load=0.7 * np.sin(grid), done_at=1.0) + comparator_waves(grid)
    write(tmp_path / "loop.txt", grid, waves)
    with pytest.raises(MeasureError, match="calibration"):
        post.loop(tmp_path, VDD)


def test_loop_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        post.loop(tmp_path, VDD)


def ripple_load(time, amplitude=0.002):
    carrier = 0.05 * np.sin(2 * math.pi * 768e3 * time) + 0.02 * np.sin(2 * math.pi * 1536e3 * time + 0.4)
    return -0.007 + amplitude * np.sin(2 * math.pi * 20e3 * time + 1.0) + carrier


def test_ripple_rejection(tmp_path, grid):
    waves = loop_waves(grid, modulation=0.0, load=ripple_load(grid), ripple=0.1)
    write(tmp_path / "ripple.txt", grid, waves)
    figures = post.ripple(tmp_path, VDD)
    assert figures["rail_mv"] == pytest.approx(100.0, rel=1e-4)
    assert figures["load_uv"] == pytest.approx(2000.0, rel=1e-4)
    assert figures["psrr_db"] == pytest.approx(33.9794, abs=0.001)


def test_ripple_is_read_after_the_loop_settles(tmp_path, grid):
    # a second 20 kHz tone that ends before the window must not count
    load = ripple_load(grid) + np.where(grid < 34e-6, 0.002 * np.sin(2 * math.pi * 20e3 * grid), 0.0)
    write(tmp_path / "ripple.txt", grid, loop_waves(grid, modulation=0.0, load=load, ripple=0.1))
    assert post.ripple(tmp_path, VDD)["load_uv"] == pytest.approx(2000.0, rel=1e-3)


def write_ripple_until(path, grid, end):
    keep = grid < end
    waves = loop_waves(grid, modulation=0.0, load=ripple_load(grid), ripple=0.1)
    write(path / "ripple.txt", grid[keep], [w[keep] for w in waves])


def test_ripple_fails_on_a_run_that_stopped_early(tmp_path, grid):
    write_ripple_until(tmp_path, grid, 85e-6)
    with pytest.raises(MeasureError, match="outside"):
        post.ripple(tmp_path, VDD)


def test_ripple_fails_without_calibration(tmp_path, grid):
    waves = loop_waves(grid, modulation=0.0, load=ripple_load(grid), ripple=0.1, done_at=40e-6)
    write(tmp_path / "ripple.txt", grid, waves)
    with pytest.raises(MeasureError, match="calibration"):
        post.ripple(tmp_path, VDD)


def test_ripple_windows_reads_both(tmp_path, grid):
    write(tmp_path / "ripple.txt", grid, loop_waves(grid, modulation=0.0, load=ripple_load(grid), ripple=0.1))
    figures = post.ripple_windows(tmp_path, VDD)
    assert figures["psrr_db"] == pytest.approx(33.9794, abs=0.001)
    assert figures["hann_psrr_db"] == pytest.approx(33.9794, abs=0.01)


def test_ripple_windows_needs_the_long_run(tmp_path, grid):
    write_ripple_until(tmp_path, grid, 79.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        post.ripple_windows(tmp_path, VDD)


# OFFSET

def offset_case(time, rise_lag=3e-9, fall_lag=2e-9):
    """Zero-input waves with pwm_in and x as 1 ns ramps, x delayed by rise_lag and fall_lag."""
    rises, falls = pwm.edges(0.0, 10e3, time[-1])
    source = np.array(pwm.pwl_points(rises, falls, VDD)).T
    target = np.array(pwm.pwl_points([r + rise_lag for r in rises], [f + fall_lag for f in falls], PVDD)).T
    time = np.unique(np.concatenate([time, source[0], target[0]]))
    time = time[time <= 43e-6]
    carrier = 0.05 * np.sign(np.sin(2 * math.pi * 768e3 * time))
    waves = loop_waves(time, modulation=0.0, load=-0.007 + carrier)
    waves[0] = np.interp(time, *source)
    return time, waves + [np.interp(time, *target)]


@pytest.fixture
def offset_grid():
    return np.arange(0, 43e-6, 5e-9)


def test_offset_sign(tmp_path, offset_grid):
    write(tmp_path / "offset.txt", *offset_case(offset_grid))
    assert post.offset(tmp_path, VDD)["offset_mv"] == pytest.approx(-7.0, abs=0.1)


@pytest.mark.parametrize("rise_lag, fall_lag", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_offset_x_skew(tmp_path, offset_grid, rise_lag, fall_lag):
    write(tmp_path / "offset.txt", *offset_case(offset_grid, rise_lag, fall_lag))
    assert post.offset(tmp_path, VDD)["x_skew_ns"] == pytest.approx(1e9 * (rise_lag - fall_lag), abs=1e-6)


def test_offset_fails_without_x_edges(tmp_path, offset_grid):
    time, waves = offset_case(offset_grid)
    waves[-1] = np.full_like(time, PVDD)
    write(tmp_path / "offset.txt", time, waves)
    with pytest.raises(MeasureError, match="no output edge"):
        post.offset(tmp_path, VDD)


def test_offset_fails_without_the_x_column(tmp_path, offset_grid):
    time, waves = offset_case(offset_grid)
    write(tmp_path / "offset.txt", time, waves[:-1])
    with pytest.raises(MeasureError, match="columns"):
        post.offset(tmp_path, VDD)


def test_offset_fails_on_a_run_that_stopped_early(tmp_path, offset_grid):
    time, waves = offset_case(offset_grid)
    keep = time < 41e-6
    write(tmp_path / "offset.txt", time[keep], [w[keep] for w in waves])
    with pytest.raises(MeasureError, match="outside"):
        post.offset(tmp_path, VDD)


# CALIBRATION

PERIOD = 1 / 768e3
RELEASE = 19.7e-6
R_UNIT = 318e3


def integrate(time, values):
    return np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))])


def low_pass(time, error, k2, tau, start):
    """A first-order stage from rest at start, stepped exactly between samples."""
    out = np.zeros_like(time)
    level = 0.0
    for k in range(1, time.size):
        if time[k] < start:
            continue
        step = np.exp(-(time[k] - time[k - 1]) / tau)
        target = k2 * (error[k] + error[k - 1]) / 2
        level = target + (level - target) * step
        out[k] = level
    return out


def stages(time, error, tau1, tau2, tau3, k2, drift=2e3, tail=0.0):
    """Open-loop filter outputs from reset release, with an offset drift of integrator 1.

    tail is a step of v1 at the release that settles over 0.47 us, as the summing nodes
    reach their running level.
    """
    live = time >= RELEASE
    settling = tail * (1 - np.exp(-np.maximum(time - RELEASE, 0) / 0.47e-6))
    v1 = np.where(live, -integrate(time, error) / tau1 + drift * (time - RELEASE) + settling, 0.0)
    v2 = np.where(live, integrate(time, np.where(live, v1, 0.0)) / tau2, 0.0)
    v3 = 0.02 * np.exp(-np.maximum(time - RELEASE, 0) / tau3) * live - low_pass(time, error, k2, tau3, RELEASE)
    return v1, v2, v3


def tones(time, amplitude=0.04):
    on = time >= post.TONE_START
    phase = 2 * math.pi * (time - post.TONE_START)
    return np.where(on, amplitude / 2 * (np.sin(post.TONES[0] * phase) + np.sin(post.TONES[1] * phase)), 0.0)


def cal_waves(time, main, fixed, tau_middle, code=0b10110, switch_ohm=1e3, lag=0.0, limit=0, amplitude=0.04,
              **settling):
    drive = np.zeros_like(time)
    ramp = np.zeros_like(time)
    for k in range(5):
        rise = 5.2e-6 + 2 * k * PERIOD
        on = (time >= rise) & (time < rise + PERIOD)
        drive[on] = VDD
        ramp[on] = 2 * 0.6 * np.maximum(time[on] - rise - lag, 0) / tau_middle
        hold = (time >= rise + PERIOD) & (time < rise + 1.5 * PERIOD)
        ramp[hold] = 2 * 0.6 * PERIOD / tau_middle

    half = np.full_like(time, PVDD / 2)
    x = half + tones(time, amplitude)
    out = half - tones(time, amplitude)
    error = x - out
    v1, v2, v3 = stages(time, error, *main, **settling)
    v1 = np.where(time < RELEASE, ramp, v1)
    f1, f2, f3 = stages(time, error, *fixed)

    level = np.full_like(time, 0.82)
    vref = np.full_like(time, 0.6)
    share = switch_ohm / (R_UNIT + switch_ohm)
    fcp1 = level + (vref - level) * share
    fcn1 = level * (1 - share)
    fspa = np.full_like(time, 0.85)
    fmid = (half * (R_UNIT + switch_ohm) + 10 * fspa) / (R_UNIT + switch_ohm + 10)
    fmp = fspa + (fmid - fspa) * share
    bits = [np.full_like(time, VDD * ((code >> k) & 1)) for k in (4, 3, 2, 1, 0)]
    done = np.where(time > RELEASE, VDD, 0.0)
    return [x, out, half, half, vref, done, drive,
            v1 / 2, -v1 / 2, v2 / 2, -v2 / 2, v3 / 2, -v3 / 2, level, level, *bits,
            fcp1, fcn1, fmid, fmp, fspa, f1 / 2, -f1 / 2, f2 / 2, -f2 / 2, f3 / 2, -f3 / 2,
            np.where(time > RELEASE, VDD * limit, 0.0)]


@pytest.fixture
def cal_grid():
    return np.arange(0, 43e-6 + 1e-9, 2e-9)


MAIN = (3.25e-6, 3.10e-6, 3.20e-6, 0.95)
FIXED = (3.40e-6, 3.20e-6, 3.60e-6, 1.0)


def test_cal_time_constants(tmp_path, cal_grid):
    write(tmp_path / "cal.txt", cal_grid, cal_waves(cal_grid, MAIN, FIXED, 3.0e-6))
    figures = post.cal(tmp_path, VDD)
    assert figures["code"] == 0b10110
    assert figures["code_margin"] == 31 - 0b10110
    assert figures["tau1_us"] == pytest.approx(3.25, rel=2e-3)
    assert figures["tau2_us"] == pytest.approx(3.10, rel=2e-3)
    assert figures["tau3_us"] == pytest.approx(3.20, rel=3e-3)
    assert figures["k2"] == pytest.approx(0.95, rel=3e-3)
    assert figures["tau_err_pct"] == pytest.approx(100 * (3.10e-6 / TAU_TARGET - 1), abs=0.2)
    assert figures["tau_uncal_err_pct"] == pytest.approx(100 * (3.0e-6 / TAU_TARGET - 1), abs=0.2)
    assert figures["fixed_tau1_us"] == pytest.approx(3.40, rel=2e-3)
    assert figures["fixed_tau3_us"] == pytest.approx(3.60, rel=3e-3)
    assert figures["fixed_tau2_gap_pct"] == pytest.approx(100 * (3.20 / 3.40 - 1), abs=0.2)
    assert figures["fixed_tau3_gap_pct"] == pytest.approx(100 * (3.60 / 3.40 - 1), abs=0.3)
    assert figures["tswitch_kohm"] == pytest.approx(1.0, rel=1e-2)
    assert figures["tswitch_pct"] == pytest.approx(100 * 1e3 / R_UNIT, rel=1e-2)
    assert figures["cal_switch_pct"] == pytest.approx(100 * 1e3 / R_UNIT, rel=1e-2)


@pytest.mark.parametrize("tail", [-0.03, 0.03])
def test_cal_is_not_moved_by_the_release_tail(tmp_path, cal_grid, tail):
    write(tmp_path / "cal.txt", cal_grid, cal_waves(cal_grid, MAIN, FIXED, 3.0e-6, tail=tail))
    assert post.cal(tmp_path, VDD)["tau1_us"] == pytest.approx(3.25, rel=2e-3)

    # A step on the error 1.3 us after the release, fitted from 0.8 us after it with a free
    # slope and constant, as the bench used to take it, reads the same tail as a tau1 off by
    # far more than the tolerance above.
    step = np.where(cal_grid > 21e-6, 0.04, 0.0) - np.where(cal_grid > 25e-6, 0.08, 0.0)
    v1, _, _ = stages(cal_grid, step, *MAIN, tail=tail)
    keep = (cal_grid >= 20.5e-6) & (cal_grid <= 29e-6)
    time = cal_grid[keep]
    columns = [integrate(time, step[keep]), time - time[0], np.ones_like(time)]
    gain = np.linalg.lstsq(np.array(columns).T, v1[keep], rcond=None)[0][0]
    assert abs(-gain * 3.25e-6 - 1) > 0.02


def test_cal_reads_the_ramp_after_the_lag_of_ota1(tmp_path, cal_grid):
    write(tmp_path / "cal.txt", cal_grid, cal_waves(cal_grid, MAIN, FIXED, 3.0e-6, lag=35e-9))
    assert post.cal(tmp_path, VDD)["tau_uncal_err_pct"] == pytest.approx(100 * (3.0e-6 / TAU_TARGET - 1), abs=0.2)


@pytest.mark.parametrize("main, worst", [
    ((3.10e-6, 3.25e-6, 3.20e-6, 1.0), 3.10e-6),
    ((3.25e-6, 3.10e-6, 3.20e-6, 1.0), 3.10e-6),
    ((3.20e-6, 3.25e-6, 3.45e-6, 1.0), 3.45e-6),
    ((3.45e-6, 3.25e-6, 3.20e-6, 1.0), 3.45e-6),
])
def test_cal_worst_stage_in_any_order(tmp_path, cal_grid, main, worst):
    write(tmp_path / "cal.txt", cal_grid, cal_waves(cal_grid, main, FIXED, 3.0e-6))
    assert post.cal(tmp_path, VDD)["tau_err_pct"] == pytest.approx(100 * (worst / TAU_TARGET - 1), abs=0.3)


@pytest.mark.parametrize("code, margin, limit", [(2, 2, 0), (29, 2, 0), (0, 0, 1), (31, 0, 1), (16, 15, 0)])
def test_cal_code_margin_to_the_nearer_end(tmp_path, cal_grid, code, margin, limit):
    write(tmp_path / "cal.txt", cal_grid, cal_waves(cal_grid, MAIN, FIXED, 3.0e-6, code=code, limit=limit))
    figures = post.cal(tmp_path, VDD)
    assert figures["code"] == code
    assert figures["code_margin"] == margin
    assert figures["cal_limit"] == limit


def test_cal_needs_five_ramps(tmp_path, cal_grid):
    waves = cal_waves(cal_grid, MAIN, FIXED, 3.0e-6)
    waves[6] = np.where(cal_grid < 10e-6, waves[6], 0.0)
    write(tmp_path / "cal.txt", cal_grid, waves)
    with pytest.raises(MeasureError, match="5 ramps"):
        post.cal(tmp_path, VDD)


def test_cal_rejects_ramps_at_the_wrong_spacing(tmp_path, cal_grid):
    waves = cal_waves(cal_grid, MAIN, FIXED, 3.0e-6)
    shifted = np.zeros_like(cal_grid)
    for k in range(5):
        rise = 5.2e-6 + 2.5 * k * PERIOD
        shifted[(cal_grid >= rise) & (cal_grid < rise + PERIOD)] = VDD
    waves[6] = shifted
    write(tmp_path / "cal.txt", cal_grid, waves)
    with pytest.raises(MeasureError, match="apart"):
        post.cal(tmp_path, VDD)


def test_cal_rejects_a_low_pass_decay_outside_the_search(tmp_path, cal_grid):
    main = (3.25e-6, 3.10e-6, 1.2e-6, 0.95)
    write(tmp_path / "cal.txt", cal_grid, cal_waves(cal_grid, main, FIXED, 3.0e-6))
    with pytest.raises(MeasureError, match="end of the decays"):
        post.cal(tmp_path, VDD)


def test_cal_needs_the_tones(tmp_path, cal_grid):
    write(tmp_path / "cal.txt", cal_grid, cal_waves(cal_grid, MAIN, FIXED, 3.0e-6, amplitude=0.0))
    with pytest.raises(MeasureError, match="tones"):
        post.cal(tmp_path, VDD)


def test_cal_fails_on_a_search_that_never_ended(tmp_path, cal_grid):
    waves = cal_waves(cal_grid, MAIN, FIXED, 3.0e-6)
    waves[5] = np.zeros_like(cal_grid)
    write(tmp_path / "cal.txt", cal_grid, waves)
    with pytest.raises(MeasureError, match="did not finish"):
        post.cal(tmp_path, VDD)


def test_cal_fails_on_a_run_that_stopped_early(tmp_path, cal_grid):
    keep = cal_grid < 40e-6
    waves = cal_waves(cal_grid, MAIN, FIXED, 3.0e-6)
    write(tmp_path / "cal.txt", cal_grid[keep], [w[keep] for w in waves])
    with pytest.raises(MeasureError, match="before the tones are over"):
        post.cal(tmp_path, VDD)


def test_cal_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.cal(tmp_path, VDD)


# SUMMING RESISTOR SEGMENTS

def segment_waves(time, delays):
    """A 3 V step with a 2 ns edge at 10 ns, and unit currents whose half-current time lags its midpoint by each delay."""
    step = 3.0 * np.clip((time - 10e-9) / 2e-9, 0, 1)
    currents = [8.5e-6 * (1 - np.exp(-np.clip(time - 11e-9 - lag + 5e-9 * math.log(2), 0, None) / 5e-9))
                for lag in delays]
    return [step] + currents


@pytest.fixture
def segment_grid():
    return np.arange(0, 400e-9, 0.05e-9)


@pytest.mark.parametrize("delays, needed", [
    ((0.1e-9, 26.6e-9, 24.9e-9, 26.7e-9, 27.3e-9), 8),
    ((0.1e-9, 26.6e-9, 27.0e-9, 24.9e-9, 27.3e-9), 4),
])
def test_segments_delays_and_count(tmp_path, segment_grid, delays, needed):
    write(tmp_path / "segments.txt", segment_grid, segment_waves(segment_grid, delays))
    figures = post.segments(tmp_path, VDD)
    for name, lag in zip(["one", "drawn", "4", "8", "16"], delays):
        assert figures[f"delay_{name}_ns"] == pytest.approx(lag * 1e9, abs=0.01)
    assert figures["drawn_gap_pct"] == pytest.approx(100 * (delays[1] / delays[4] - 1), abs=0.05)
    assert figures["segments_needed"] == needed


def test_segments_fail_on_a_run_that_stopped_early(tmp_path, segment_grid):
    keep = segment_grid < 200e-9
    waves = segment_waves(segment_grid, (0.1e-9, 26.6e-9, 24.9e-9, 26.7e-9, 27.3e-9))
    write(tmp_path / "segments.txt", segment_grid[keep], [w[keep] for w in waves])
    with pytest.raises(MeasureError, match="outside"):
        post.segments(tmp_path, VDD)


def test_segments_fail_on_a_dead_unit(tmp_path, segment_grid):
    waves = segment_waves(segment_grid, (0.1e-9, 26.6e-9, 24.9e-9, 26.7e-9, 27.3e-9))
    waves[3] = np.zeros_like(segment_grid)
    write(tmp_path / "segments.txt", segment_grid, waves)
    with pytest.raises(MeasureError, match="no step"):
        post.segments(tmp_path, VDD)


def test_segments_fail_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.segments(tmp_path, VDD)
