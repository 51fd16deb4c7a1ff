import os
import pathlib
import sys

import numpy as np

from dogla import measure, pwm
from dogla.benches import report

# SEEDED POWER-PATH PATTERN
# Periods of each segment, in order: zero input, the sine at modulation 0.8 with sharp
# edges, at 0.9 with slow edges, then random widths with sharp and with slow edges.
ZERO_PERIODS = 10
SINE_PERIODS = 20
RANDOM_PERIODS = 25
SHARP = 1e-9
SLOW = (2e-9, 40e-9)
JITTER = 20e-9
NARROW = (2e-9, 12e-9)
SEGMENT_PERIODS = (ZERO_PERIODS, SINE_PERIODS, SINE_PERIODS, RANDOM_PERIODS, RANDOM_PERIODS)


def sine_segment(rng, modulation, periods):
    # The sine's phase is drawn by starting the segment at a random period of its cycle.
    first = int(rng.integers(0, round(1 / (10e3 * pwm.PERIOD))))
    rises, falls = pwm.edges(modulation, 10e3, (first + periods) * pwm.PERIOD)
    shift = first * pwm.PERIOD
    return [r - shift for r in rises[first:]], [f - shift for f in falls[first:]]


def random_segment(rng, periods):
    """Widths from 5 to 95 %, jittered edges, and one narrow pulse and one narrow gap in ten periods."""
    rises, falls = [], []
    for k in range(periods):
        start = k * pwm.PERIOD
        draw = rng.random()
        middle = start + pwm.PERIOD / 2 + rng.uniform(-JITTER, JITTER)
        if draw < 0.1:
            rises.append(middle)
            falls.append(middle + rng.uniform(*NARROW))
        elif draw < 0.2:
            # a wide pulse split by a narrow gap
            gap = rng.uniform(*NARROW)
            rises += [start + 0.05 * pwm.PERIOD, middle + gap / 2]
            falls += [middle - gap / 2, start + 0.95 * pwm.PERIOD]
        else:
            width = rng.uniform(0.05, 0.95) * pwm.PERIOD
            rise = start + (pwm.PERIOD - width) / 2 + rng.uniform(-JITTER, JITTER)
            rises.append(rise)
            falls.append(rise + width + rng.uniform(-JITTER, JITTER))
    return rises, falls


def power_pattern(seed):
    """Rise and fall times at the 50 % level, with each edge's own transition time."""
    rng = np.random.default_rng(seed)
    segments = [
        (pwm.edges(0.0, 10e3, ZERO_PERIODS * pwm.PERIOD), False),
        (sine_segment(rng, 0.8, SINE_PERIODS), False),
        (sine_segment(rng, 0.9, SINE_PERIODS), True),
        (random_segment(rng, RANDOM_PERIODS), False),
        (random_segment(rng, RANDOM_PERIODS), True),
    ]

    times, ramps = [], []
    offset = 0.0
    for ((rises, falls), slow), periods in zip(segments, SEGMENT_PERIODS):
        for rise, fall in zip(rises, falls):
            times += [offset + rise, offset + fall]
        ramps += list(rng.uniform(*SLOW, 2 * len(rises))) if slow else [SHARP] * (2 * len(rises))
        offset += periods * pwm.PERIOD
    return np.array(times), np.array(ramps), offset


def fit_ramps(times, ramps):
    """Shorten each ramp to 80 % of the distance to its neighbouring edges, so each level is held a while."""
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("edge times must rise")
    spacing = np.diff(times)
    room = np.minimum(np.concatenate([[np.inf], spacing]), np.concatenate([spacing, [np.inf]]))
    return np.minimum(ramps, 0.8 * room)


def pwl_points(times, ramps, high, offset=0.0):
    ramps = fit_ramps(times, ramps)
    points = [(0.0, 0.0)]
    for k, (time, ramp) in enumerate(zip(times, ramps)):
        before, after = (0.0, high) if k % 2 == 0 else (high, 0.0)
        points += [(offset + time - ramp / 2, before), (offset + time + ramp / 2, after)]
    return points


# POST-PROCESSING
START = 3e-6
ZERO_WINDOW = (START + 2 * pwm.PERIOD, START + ZERO_PERIODS * pwm.PERIOD)
POWER_NAMES = ["q", "out", "gp", "gn", "pvdd", "ipvdd", "icoil"]


def power(folder):
    time, v = measure.load_wrdata(folder / "power.txt", POWER_NAMES)

    # A run that stops early gives the figures that its length covers. The rows of the others
    # fail as not measured, beside the stop itself in power_stops.
    figures = {}
    running = time >= START
    periods = (time[-1] - START) / pwm.PERIOD
    if periods > 0:
        figures.update(points_per_period=np.count_nonzero(running) / periods, **stage_figures(time, v, running))
    else:
        print(f"the run ends at {time[-1]:g} s, before the pattern starts", file=sys.stderr)
    if time[-1] >= ZERO_WINDOW[1]:
        figures.update(ipvdd_zero_ua=-measure.mean(time, v["ipvdd"], *ZERO_WINDOW) * 1e6,
                       ipvdd_path_ua=path_current(time, v) * 1e6)
    else:
        print(f"the run ends at {time[-1]:g} s, inside the zero-input window", file=sys.stderr)
    return figures


def stage_figures(time, v, running):
    """Peaks of out and of the bridge gates beyond the rails, and the gate gap while the pattern runs."""
    return dict(
        out_above_pvdd_v=np.max(v["out"] - v["pvdd"]),
        out_below_vss_v=np.max(-v["out"]),
        gate_above_pvdd_v=np.max(np.maximum(v["gp"], v["gn"]) - v["pvdd"]),
        gate_below_vss_v=np.max(-np.minimum(v["gp"], v["gn"])),
        gate_gap_ns=measure.gate_gap(time[running], v["gn"][running], v["gp"][running], v["pvdd"][running]) * 1e9,
    )


def path_current(time, v):
    """PVDD current at zero input less the coil current that the high side passes to the load.

    The load's carrier current, about 6.7 mA at 3.3 V, leaves gate charge, shoot-through and
    clamp leakage. The coil current counts as the load's while out lies above mid-rail, where
    the bridge PMOS or the diodes to PVDD carry it.
    """
    high = v["out"] > v["pvdd"] / 2
    load = measure.mean(time, np.where(high, v["icoil"], 0.0), *ZERO_WINDOW)
    return -measure.mean(time, v["ipvdd"], *ZERO_WINDOW) - load


BENCHES = {"power": power}


def main(argv, benches=BENCHES):
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {argv[0]} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    report(**benches[argv[1]](folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(["dogla.soak"] + sys.argv[1:]))
