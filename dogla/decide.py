import sys

import numpy as np

from dogla import measure, pwm, soak
from dogla.benches import TAU_TARGET

# SEEDED CROSSING PATTERN
# While x and out differ, pvdd/R flows into C of each filter stage, so the summed input of
# cmp_ct crosses zero at pvdd/tau: 3.0 V over tau 4 % long to 3.6 V over tau 4 % short.
SLOPES = (3.0 / (1.04 * TAU_TARGET), 3.6 / (0.96 * TAU_TARGET))
START = 3e-6
DURATION = 85e-6
LEVEL = 30e-3       # overdrive either side of a crossing, as in the cmp bench
INTERVALS = (0.1 * pwm.PERIOD, pwm.PERIOD)
NARROW = (2e-9, 12e-9)
NARROW_SHARE = 0.1
SPLIT = (0.2, 0.8)  # share of the summed input on the v2 pair


def crossing_pattern(seed):
    """Zero-crossing times from the pattern start, each crossing's slope, and the v2 share of the input.

    The first crossing rises and the senses alternate from there.
    """
    rng = np.random.default_rng(seed)
    split = rng.uniform(*SPLIT)
    times = []
    time = rng.uniform(*INTERVALS) / 2
    while time < DURATION - INTERVALS[0]:
        times.append(time)
        if rng.random() < NARROW_SHARE:
            time += rng.uniform(*NARROW)
        else:
            time += rng.uniform(*INTERVALS)
    times = np.array(times)
    return times, rng.uniform(*SLOPES, times.size), split


def pwl_points(times, slopes, level=LEVEL, offset=START):
    """Time and summed differential input: straight ramps through each crossing, held at level between them.

    Where two crossings come too close for the level, the ramps meet at a peak between them.
    """
    times = np.asarray(times, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if times.size < 1 or times.size != slopes.size or np.any(slopes <= 0):
        raise ValueError("every crossing needs a positive slope")
    if np.any(np.diff(times) <= 0):
        raise ValueError("crossing times must rise")

    points = [(0.0, -level), (offset + times[0] - level / slopes[0], -level)]
    for k in range(times.size):
        sign = 1.0 if k % 2 == 0 else -1.0
        if k + 1 == times.size:
            points.append((offset + times[k] + level / slopes[k], sign * level))
            break
        peak = (times[k + 1] - times[k]) / (1 / slopes[k] + 1 / slopes[k + 1])
        if peak <= level:
            points.append((offset + times[k] + peak / slopes[k], sign * peak))
        else:
            points += [(offset + times[k] + level / slopes[k], sign * level),
                       (offset + times[k + 1] - level / slopes[k + 1], sign * level)]
    return points


def decide_points(seed):
    times, slopes, _ = crossing_pattern(seed)
    return pwl_points(times, slopes)


# POST-PROCESSING
RESPONSE = 100e-9
DECIDE_NAMES = ["input", "q", "vdd", "out", "gp", "gn", "pvdd"]


def match_edges(crossings, edges, limit=RESPONSE):
    """Number of crossings without an edge of their own in the limit after them; every edge serves one crossing."""
    edges = np.sort(np.asarray(edges, dtype=float))
    used = np.zeros(edges.size, dtype=bool)
    missed = 0
    for crossing in np.sort(np.asarray(crossings, dtype=float)):
        free = np.nonzero(~used & (edges >= crossing) & (edges <= crossing + limit))[0]
        if free.size:
            used[free[0]] = True
        else:
            missed += 1
    return missed


def decide(folder):
    time, v = measure.load_wrdata(folder / "decide.txt", DECIDE_NAMES)
    running = time >= START

    # Only crossings whose whole response window lies inside the run count as simulated.
    rising = measure.crossings(time, v["input"], 0.0, rising=True)
    falling = measure.crossings(time, v["input"], 0.0, rising=False)
    rising, falling = [c[(c >= START) & (c + RESPONSE <= time[-1])] for c in (rising, falling)]
    simulated = rising.size + falling.size
    if simulated == 0:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before the first whole decision")

    half = v["q"] - v["vdd"] / 2
    q_rises = measure.crossings(time[running], half[running], 0.0, rising=True)
    q_falls = measure.crossings(time[running], half[running], 0.0, rising=False)
    return dict(
        points_per_decision=np.count_nonzero(running) / simulated,
        **soak.stage_figures(time, v, running),
        decisions=q_rises.size + q_falls.size,
        missed_decisions=match_edges(rising, q_rises) + match_edges(falling, q_falls),
    )


BENCHES = {"decide": decide}


if __name__ == "__main__":
    sys.exit(soak.main(["dogla.decide"] + sys.argv[1:], BENCHES))
