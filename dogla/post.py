import math
import os
import pathlib
import sys

import numpy as np

from dogla import measure
from dogla.benches import TAU_TARGET, load_divider, report

CARRIER = 1 / 768e3
WAVE_NAMES = ["pwm_in", "out", "recv", "mid", "pvdd", "cal_done", "ivdd", "spa", "sna"]
LOOP_NAMES = WAVE_NAMES + ["v2p", "v2n", "v3p", "v3n"]
CAL_NAMES = ["x", "out", "mid", "half", "vref", "cal_done", "drive",
             "v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "spa", "sna", "c4", "c3", "c2", "c1", "c0"]


def calibrated(time, v, vdd, start):
    done = measure.crossings(time, v["cal_done"], vdd / 2)
    if done.size == 0 or done[0] > start:
        raise measure.MeasureError("calibration did not finish before the window")
    return done[0]


def run_points(time, done):
    """Time points a PWM period in the search and with the loop running."""
    return dict(
        search_points_per_period=measure.points_per_period(time, time[0], done, CARRIER),
        points_per_period=measure.points_per_period(time, done, time[-1], CARRIER),
    )


# LOOP

def loop(folder, vdd):
    start, stop = 29e-6, 159e-6
    time, v = measure.load_wrdata(folder / "loop.txt", LOOP_NAMES)
    done = calibrated(time, v, vdd, start)

    pvdd = measure.mean(time, v["pvdd"], start, stop)
    inputs = measure.crossings(time, v["pwm_in"], vdd / 2)
    outputs = measure.hysteresis_rises(time, v["out"], pvdd / 3, 2 * pvdd / 3)
    skipped, periods = measure.skipped_pulses(inputs, outputs, start, stop)

    fundamental = measure.tone_fit(time, v["recv"] - v["mid"], 10e3, start, stop)[0]
    expected = 0.8 * pvdd / 2 * load_divider(10e3)
    _, level = measure.window(time, (v["spa"] + v["sna"]) / 2, start, stop)

    # cmp_ct decides on the sum of both differential inputs, because its two pairs have equal gm
    compare = v["v2p"] - v["v2n"] + v["v3p"] - v["v3n"]
    rising, falling, unpaired = measure.loop_delays(time, compare, v["out"], pvdd, start, stop, CARRIER / 4)
    delay_rise, delay_fall = np.median(rising), np.median(falling)

    return dict(
        cal_done_us=done * 1e6,
        periods=periods,
        skipped_pulses=skipped,
        gain_err_db=measure.ratio_db(fundamental, expected),
        idd_ma=-measure.mean(time, v["ivdd"], start, stop) * 1e3,
        sum_level_min_v=level.min(),
        sum_level_max_v=level.max(),
        loop_delay_ns=(delay_rise + delay_fall) / 2 * 1e9,
        loop_delay_rise_ns=delay_rise * 1e9,
        loop_delay_fall_ns=delay_fall * 1e9,
        loop_delay_unpaired=unpaired,
        **run_points(time, done),
    )


# RIPPLE

RIPPLE_HZ = 20e3
SETTLED = 29e-6
# The load's mean still drifts by a few millivolts over the first 15 us of running,
# which one rectangular ripple period does not reject, so the ripple window starts later.
RIPPLE_START = 36e-6
HANN_WINDOW = (36e-6, 136e-6)


def carrier_free_tone(time, values):
    grid, averaged = measure.moving_average(time, values, CARRIER, RIPPLE_START, RIPPLE_START + 1 / RIPPLE_HZ)

    # The carrier-period average passes 20 kHz at sinc(20 kHz / 768 kHz) = 0.9989. It is divided
    # out so that rail_mv and load_uv are the waves' own amplitudes. The ratio does not change.
    return measure.cycle_tone(grid, averaged, RIPPLE_HZ) / np.sinc(RIPPLE_HZ * CARRIER)


def ripple(folder, vdd):
    time, v = measure.load_wrdata(folder / "ripple.txt", WAVE_NAMES)
    done = calibrated(time, v, vdd, RIPPLE_START)
    rail = carrier_free_tone(time, v["pvdd"])
    load = carrier_free_tone(time, v["recv"] - v["mid"])
    return dict(rail_mv=rail * 1e3, load_uv=load * 1e6, psrr_db=measure.ratio_db(rail, load),
                **run_points(time, done))


def ripple_windows(folder, vdd):
    """The ripple run through the carrier-period average and through the earlier Hann window."""
    time, v = measure.load_wrdata(folder / "ripple.txt", WAVE_NAMES)
    rail = measure.hann_tone(time, v["pvdd"], RIPPLE_HZ, *HANN_WINDOW)
    load = measure.hann_tone(time, v["recv"] - v["mid"], RIPPLE_HZ, *HANN_WINDOW)
    return dict(psrr_db=ripple(folder, vdd)["psrr_db"], hann_psrr_db=measure.ratio_db(rail, load))


# OFFSET

OFFSET_NAMES = WAVE_NAMES + ["x"]


def offset(folder, vdd):
    start = SETTLED
    stop = start + 10 * CARRIER
    time, v = measure.load_wrdata(folder / "offset.txt", OFFSET_NAMES)
    done = calibrated(time, v, vdd, start)
    pvdd = measure.mean(time, v["pvdd"], start, stop)
    skew = measure.edge_skew(time, v["pwm_in"], v["x"], vdd / 2, pvdd / 2, start, stop, CARRIER / 4)
    return dict(
        offset_mv=measure.mean(time, v["recv"] - v["mid"], start, stop) * 1e3,
        x_skew_ns=skew * 1e9,
        **run_points(time, done),
    )


# CALIBRATION

CODE_TOP = 31
FIXED_NAMES = ["fcp1", "fcn1", "fmid", "fmp", "fspa", "fv1p", "fv1n", "fv2p", "fv2n", "fv3p", "fv3n"]


TONES = (50e3, 100e3)
TONE_START = 22e-6
TONE_WINDOW = (25e-6, 43e-6)
LOW_PASS_DECAYS = np.linspace(2e-6, 5e-6, 31)


def stage_tones(time, v, error):
    """Time constants and K2 of one filter from its gains at the two tones of the error.

    The integrators are read at the first tone, where their gain is near one, so that
    1/(2 pi f |gain|) is their unity-gain time constant. The low-pass stage starts a
    transient of its own time constant with the tones, and the fit takes the decay that
    leaves the smallest residual.
    """
    start, stop = TONE_WINDOW
    v1 = v["v1p"] - v["v1n"]
    v2 = v["v2p"] - v["v2n"]
    v3 = v["v3p"] - v["v3n"]
    # drift: an offset ramps v1 and bends v2, and leaves v3 still
    e, _ = measure.tone_phasors(time, error, TONES, start, stop, order=1)
    p1, _ = measure.tone_phasors(time, v1, TONES, start, stop, order=1)
    p2, _ = measure.tone_phasors(time, v2, TONES, start, stop, order=2)
    residual = lambda decay: measure.tone_phasors(time, v3, TONES, start, stop, order=1, decay=decay)[1]
    coarse = min(LOW_PASS_DECAYS, key=residual)
    if coarse in (LOW_PASS_DECAYS[0], LOW_PASS_DECAYS[-1]):
        raise measure.MeasureError(f"the low-pass transient fits best at the end of the decays searched, {coarse:g} s")
    step = LOW_PASS_DECAYS[1] - LOW_PASS_DECAYS[0]
    best = min(np.linspace(coarse - step, coarse + step, 21), key=residual)
    p3, _ = measure.tone_phasors(time, v3, TONES, start, stop, order=1, decay=best)
    if abs(e[0]) < 1e-3 or abs(e[1]) < 1e-3:
        raise measure.MeasureError(f"the error carries {abs(e[0]):g} V and {abs(e[1]):g} V of its two tones")
    tau1 = measure.integrator_tau(TONES[0], p1[0] / e[0])
    tau2 = measure.integrator_tau(TONES[0], p2[0] / p1[0])
    k2, tau3 = measure.low_pass(TONES, [p3[0] / e[0], p3[1] / e[1]])
    return tau1, tau2, tau3, k2


def cal(folder, vdd):
    time, v = measure.load_wrdata(folder / "cal.txt", CAL_NAMES + FIXED_NAMES + ["limit"])
    calibrated(time, v, vdd, TONE_START - 2e-6)
    if time[-1] < TONE_WINDOW[1]:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before the tones are over")

    code = 0
    for k, name in enumerate(["c0", "c1", "c2", "c3", "c4"]):
        code |= int(np.interp(time[-1], time, v[name]) > vdd / 2) << k
    limit = int(np.interp(time[-1], time, v["limit"]) > vdd / 2)

    # trials: ramp of integrator 1 while drive is high
    rises = measure.crossings(time, v["drive"], vdd / 2, rising=True)
    falls = measure.crossings(time, v["drive"], vdd / 2, rising=False)
    if rises.size != 5 or falls.size != 5:
        raise measure.MeasureError(f"expected 5 ramps, found {rises.size} rises and {falls.size} falls")
    spacing = np.diff(rises) * 768e3
    if np.any(np.abs(spacing - 2) > 0.05):
        raise measure.MeasureError(f"ramps are {np.round(spacing, 2)} clock periods apart, not 2")
    levels = [np.interp(fall, time, (v["spa"] + v["sna"]) / 2) for fall in falls]
    v1 = v["v1p"] - v["v1n"]
    # OTA1 lags the ramp by tens of ns and catches up once drive falls. The uncalibrated
    # figure takes the held ramp, which is free of that lag, while the comparator swaps
    # as drive falls and reads the lagging ramp.
    ramp = np.interp(falls[0] + 0.25e-6, time, v1) - np.interp(rises[0], time, v1)
    reference = measure.mean(time, v["vref"], rises[0], falls[0])
    tau_middle = 2 * reference * (falls[0] - rises[0]) / ramp

    # series switches of the calibration branches in the first ramp, as a share of R
    middle = (rises[0] + falls[0]) / 2
    at = lambda name: np.interp(middle, time, v[name])
    cal_switch = max((at("fcp1") - at("spa")) / (at("vref") - at("fcp1")), (at("sna") - at("fcn1")) / at("fcn1"))

    # both filters from the tones on x and out
    error = v["x"] - v["out"]
    tau1, tau2, tau3, k2 = stage_tones(time, v, error)
    fixed = {"v1p": v["fv1p"], "v1n": v["fv1n"], "v2p": v["fv2p"], "v2n": v["fv2n"], "v3p": v["fv3p"], "v3n": v["fv3n"]}
    fixed_tau1, fixed_tau2, fixed_tau3, fixed_k2 = stage_tones(time, fixed, error)

    # T-switch of the mid input of the second filter, at rest before the tones
    rest = TONE_START - 1e-6, TONE_START - 0.05e-6
    current = measure.mean(time, (v["mid"] - v["fmid"]) / 10.0, *rest)
    if current <= 0:
        raise measure.MeasureError(f"no current into the mid input resistor ({current:g} A)")
    switch_ohm = measure.mean(time, v["fmp"] - v["fspa"], *rest) / current
    resistor_ohm = measure.mean(time, v["fmid"] - v["fmp"], *rest) / current

    errors = [measure.percent_error(tau, TAU_TARGET) for tau in (tau1, tau2, tau3)]
    return dict(
        code=code,
        code_margin=min(code, CODE_TOP - code),
        cal_limit=limit,
        tau1_us=tau1 * 1e6,
        tau2_us=tau2 * 1e6,
        tau3_us=tau3 * 1e6,
        k2=k2,
        tau_err_pct=measure.worst_signed(errors),
        tau_uncal_err_pct=measure.percent_error(tau_middle, TAU_TARGET),
        fixed_tau1_us=fixed_tau1 * 1e6,
        fixed_tau2_us=fixed_tau2 * 1e6,
        fixed_tau3_us=fixed_tau3 * 1e6,
        fixed_k2=fixed_k2,
        fixed_tau2_gap_pct=measure.percent_error(fixed_tau2, fixed_tau1),
        fixed_tau3_gap_pct=measure.percent_error(fixed_tau3, fixed_tau1),
        tswitch_kohm=switch_ohm * 1e-3,
        tswitch_pct=100 * switch_ohm / resistor_ohm,
        cal_switch_pct=100 * cal_switch,
        sum_level_cal_min_v=min(levels),
        sum_level_cal_max_v=max(levels),
    )


# SUMMING RESISTOR SEGMENTS

SEGMENT_NAMES = ["step", "one", "drawn", "4", "8", "16"]
SEGMENT_SETTLED = 300e-9


def segments(folder, vdd):
    time, v = measure.load_wrdata(folder / "segments.txt", SEGMENT_NAMES)
    drive = measure.half_time(time, v["step"], 0.0, SEGMENT_SETTLED)
    delay = {name: measure.half_time(time, v[name], 0.0, SEGMENT_SETTLED) - drive for name in SEGMENT_NAMES[1:]}
    counts = {1: delay["one"], 4: delay["4"], 8: delay["8"], 16: delay["16"]}
    return dict(
        delay_one_ns=delay["one"] * 1e9,
        delay_drawn_ns=delay["drawn"] * 1e9,
        delay_4_ns=delay["4"] * 1e9,
        delay_8_ns=delay["8"] * 1e9,
        delay_16_ns=delay["16"] * 1e9,
        drawn_gap_pct=measure.percent_error(delay["drawn"], delay["16"]),
        segments_needed=measure.fewest_within(counts, 16, 0.05),
    )


BENCHES = {"loop": loop, "ripple": ripple, "offset": offset, "cal": cal, "ripple_windows": ripple_windows,
           "segments": segments}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m dogla.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    report(**BENCHES[argv[1]](folder, vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
