import math
import os
import pathlib
import sys

import numpy as np

from dogla import measure
from dogla.benches import TAU_TARGET, load_divider, report

WAVE_NAMES = ["pwm_in", "out", "recv", "mid", "pvdd", "cal_done", "ivdd", "spa", "sna"]
CAL_NAMES = ["x", "out", "mid", "half", "vref", "cal_done", "drive",
             "v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "spa", "sna", "c4", "c3", "c2", "c1", "c0"]


def calibrated(time, v, vdd, start):
    done = measure.crossings(time, v["cal_done"], vdd / 2)
    if done.size == 0 or done[0] > start:
        raise measure.MeasureError("calibration did not finish before the window")
    return done[0]


# LOOP

def loop(folder, vdd):
    start, stop = 35e-6, 165e-6
    time, v = measure.load_wrdata(folder / "loop.txt", WAVE_NAMES)
    done = calibrated(time, v, vdd, start)

    pvdd = measure.mean(time, v["pvdd"], start, stop)
    inputs = measure.crossings(time, v["pwm_in"], vdd / 2)
    outputs = measure.crossings(time, v["out"], pvdd / 2)
    skipped, periods = measure.skipped_pulses(inputs, outputs, start, stop)

    fundamental = measure.tone_fit(time, v["recv"] - v["mid"], 10e3, start, stop)[0]
    expected = 0.8 * pvdd / 2 * load_divider(10e3)
    _, level = measure.window(time, (v["spa"] + v["sna"]) / 2, start, stop)

    return dict(
        cal_done_us=done * 1e6,
        periods=periods,
        skipped_pulses=skipped,
        gain_err_db=measure.ratio_db(fundamental, expected),
        idd_ma=-measure.mean(time, v["ivdd"], start, stop) * 1e3,
        sum_level_min_v=level.min(),
        sum_level_max_v=level.max(),
    )


# RIPPLE

def ripple(folder, vdd):
    start, stop = 36e-6, 136e-6
    time, v = measure.load_wrdata(folder / "ripple.txt", WAVE_NAMES)
    calibrated(time, v, vdd, start)
    rail = measure.hann_tone(time, v["pvdd"], 20e3, start, stop)
    load = measure.hann_tone(time, v["recv"] - v["mid"], 20e3, start, stop)
    return dict(rail_mv=rail * 1e3, load_uv=load * 1e6, psrr_db=measure.ratio_db(rail, load))


# OFFSET

def offset(folder, vdd):
    periods = 20
    start = 36e-6
    stop = start + periods / 768e3
    time, v = measure.load_wrdata(folder / "offset.txt", WAVE_NAMES)
    calibrated(time, v, vdd, start)
    return dict(offset_mv=measure.mean(time, v["recv"] - v["mid"], start, stop) * 1e3)


# CALIBRATION

def cal(folder, vdd):
    time, v = measure.load_wrdata(folder / "cal.txt", CAL_NAMES)
    step_up, step_down = 32e-6, 36e-6
    calibrated(time, v, vdd, step_up - 2e-6)
    v1 = v["v1p"] - v["v1n"]
    v2 = v["v2p"] - v["v2n"]
    v3 = v["v3p"] - v["v3n"]

    code = 0
    for k, name in enumerate(["c0", "c1", "c2", "c3", "c4"]):
        code |= int(np.interp(time[-1], time, v[name]) > vdd / 2) << k

    # trials: ramp of integrator 1 while drive is high
    rises = measure.crossings(time, v["drive"], vdd / 2, rising=True)
    falls = measure.crossings(time, v["drive"], vdd / 2, rising=False)
    if rises.size != 5 or falls.size != 5:
        raise measure.MeasureError(f"expected 5 ramps, found {rises.size} rises and {falls.size} falls")
    spacing = np.diff(rises) * 768e3
    if np.any(np.abs(spacing - 3) > 0.05):
        raise measure.MeasureError(f"ramps are {np.round(spacing, 2)} clock periods apart, not 3")
    levels = [np.interp(fall, time, (v["spa"] + v["sna"]) / 2) for fall in falls]
    ramp = np.interp(falls[0], time, v1) - np.interp(rises[0], time, v1)
    reference = measure.mean(time, v["vref"], rises[0], falls[0])
    tau_middle = 2 * reference * (falls[0] - rises[0]) / ramp

    # the step on mid
    error = v["mid"] - v["half"]
    delta = measure.mean(time, error, step_up + 0.3e-6, step_down - 0.1e-6)
    delta -= measure.mean(time, error, step_up - 3e-6, step_up - 0.1e-6)
    drift = measure.slope(time, v1, step_up - 3e-6, step_up - 0.1e-6)
    rate = measure.slope(time, v1, step_up + 0.3e-6, step_down - 0.1e-6)
    tau1 = delta / (rate - drift)

    t2, v2_window = measure.window(time, v2, step_up + 0.3e-6, step_down - 0.1e-6)
    curvature = 2 * np.polyfit(t2 - t2[0], v2_window, 2)[0]
    tau2 = rate / curvature

    settled, tau3 = measure.first_order(time, v3, step_up + 0.02e-6, step_down - 0.02e-6)
    swing = settled - measure.mean(time, v3, step_up - 3e-6, step_up - 0.1e-6)

    errors = [measure.percent_error(tau, TAU_TARGET) for tau in (tau1, tau2, tau3)]
    return dict(
        code=code,
        tau1_us=tau1 * 1e6,
        tau2_us=tau2 * 1e6,
        tau3_us=tau3 * 1e6,
        k2=swing / delta,
        tau_err_pct=measure.worst_signed(errors),
        tau_uncal_err_pct=measure.percent_error(tau_middle, TAU_TARGET),
        sum_level_cal_min_v=min(levels),
        sum_level_cal_max_v=max(levels),
    )


BENCHES = {"loop": loop, "ripple": ripple, "offset": offset, "cal": cal}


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
