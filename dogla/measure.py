import math
import pathlib
import warnings

import numpy as np
from scipy import optimize


class MeasureError(RuntimeError):
    pass


# READING NGSPICE OUTPUT

def load_wrdata(path, names):
    """Read a file written by ngspice's wrdata: a scale column before every vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if widths != {2 * len(names)}:
        raise MeasureError(f"{path}: {sorted(widths)} columns, expected {2 * len(names)} for {names}")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def window(time, values, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run, {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    return time[keep], values[keep]


def points_per_period(time, start, stop, period):
    """Simulator time points inside start to stop, for each period of that length."""
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    inside, _ = window(time, time, start, stop)
    return inside.size * period / (stop - start)


def uniform(time, values, start, stop, points=1 << 15):
    grid = np.linspace(start, stop, points, endpoint=False)
    window(time, values, start, stop)
    return grid, np.interp(grid, time, values)


# EDGES AND PULSES

def crossings(time, values, level, rising=True):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def hysteresis_rises(time, values, low, high):
    """Rising edges that pass from below low to above high, each at its last crossing of the midpoint.

    A ringing or stalled edge that dips back through the midpoint without reaching low counts once,
    and a runt pulse that never reaches high does not count.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise MeasureError(f"edges need a finite record, got {time.size} times and {values.size} values")
    if not low < high:
        raise MeasureError(f"hysteresis from {low} to {high} is empty")
    state = np.where(values > high, 1, np.where(values < low, -1, 0))
    marked = np.nonzero(state)[0]
    steps = marked[1:][(state[marked[1:]] == 1) & (state[marked[:-1]] == -1)]
    middle = crossings(time, values, (low + high) / 2, rising=True)
    return np.array([middle[middle <= time[k]][-1] for k in steps])


def skipped_pulses(input_rises, output_rises, start, stop):
    """Input periods inside the window that hold other than exactly one output rising edge."""
    input_rises = np.asarray(input_rises)
    output_rises = np.asarray(output_rises)
    periods = [(a, b) for a, b in zip(input_rises[:-1], input_rises[1:]) if a >= start and b <= stop]
    if not periods:
        raise MeasureError(f"no whole input period between {start:g} and {stop:g} s")
    bad = 0
    for a, b in periods:
        count = np.count_nonzero((output_rises >= a) & (output_rises < b))
        bad += count != 1
    return bad, len(periods)


def delays(input_edges, output_edges, limit):
    """Delay from each input edge to the first output edge after it, within limit."""
    result = []
    output_edges = np.asarray(output_edges)
    for edge in input_edges:
        later = output_edges[(output_edges > edge) & (output_edges < edge + limit)]
        if later.size:
            result.append(later[0] - edge)
    if not result:
        raise MeasureError("no output edge follows an input edge")
    return np.array(result)


def edge_skew(time, inputs, outputs, input_level, output_level, start, stop, limit):
    """Mean delay of the rising edges less that of the falling edges, input to output of the same sense.

    Every input edge inside the window must be followed by an output edge within limit.
    """
    window(time, inputs, start, stop)
    means = []
    for rising in (True, False):
        sense = "rising" if rising else "falling"
        edges = crossings(time, inputs, input_level, rising)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size == 0:
            raise MeasureError(f"no {sense} input edge between {start:g} and {stop:g} s")
        lags = delays(edges, crossings(time, outputs, output_level, rising), limit)
        if lags.size != edges.size:
            raise MeasureError(f"{edges.size - lags.size} of {edges.size} {sense} input edges have no output edge within {limit:g} s")
        means.append(lags.mean())
    return means[0] - means[1]


def loop_delays(time, compare, out, pvdd, start, stop, limit):
    """Delays from the comparator input crossing zero to each rising and each falling out edge inside the window.

    The out edges pass through pvdd/3 and 2 pvdd/3 and are timed at half of pvdd, so ringing in the
    dead time counts once. An out edge is paired with the last zero crossing of its own sense within
    limit before it, with no crossing of the other sense in between. Edges that can't be paired are
    returned as a count, and fewer than half of the edges paired in either sense is an error.
    """
    time = np.asarray(time, dtype=float)
    compare = np.asarray(compare, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.size < 2 or compare.size != time.size or out.size != time.size:
        raise MeasureError(f"loop delay needs equal records, got {time.size}, {compare.size} and {out.size} points")
    if not (np.all(np.isfinite(compare)) and np.all(np.isfinite(out)) and math.isfinite(pvdd) and pvdd > 0):
        raise MeasureError("loop delay over values that are not finite")
    window(time, out, start, stop)

    result = {}
    unpaired = 0
    for rising in (True, False):
        sense = "rising" if rising else "falling"
        level = out if rising else pvdd - out
        edges = hysteresis_rises(time, level, pvdd / 3, 2 * pvdd / 3)
        edges = edges[(edges >= start) & (edges <= stop)]
        own = crossings(time, compare, 0.0, rising)
        other = crossings(time, compare, 0.0, not rising)
        if edges.size == 0:
            raise MeasureError(f"no {sense} out edge between {start:g} and {stop:g} s")
        lags = []
        for edge in edges:
            before = own[own <= edge]
            if before.size == 0 or edge - before[-1] > limit:
                continue
            if np.any((other > before[-1]) & (other <= edge)):
                continue
            lags.append(edge - before[-1])
        if 2 * len(lags) < edges.size:
            raise MeasureError(f"only {len(lags)} of {edges.size} {sense} out edges follow a {sense} comparator "
                               f"crossing within {limit:g} s with none of the other sense in between")
        unpaired += edges.size - len(lags)
        result[rising] = np.array(lags)
    return result[True], result[False], unpaired


def on_intervals(time, values, level):
    """Spans in which values lie above level, with interpolated ends; a span open at either end of the record is cut there."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise MeasureError(f"on-intervals need a finite record, got {time.size} times and {values.size} values")
    starts = list(crossings(time, values, level, rising=True))
    ends = list(crossings(time, values, level, rising=False))
    if values[0] > level:
        starts.insert(0, time[0])
    if values[-1] > level:
        ends.append(time[-1])
    return list(zip(starts, ends))


def gate_gap(time, gn, gp, pvdd, threshold=0.7):
    """Shortest time from one bridge device turning off to the other turning on, over every edge.

    A device is on while its gate lies more than threshold beyond its source. Where both are on
    at once, the gap is minus the length of that overlap.
    """
    nmos = on_intervals(time, np.asarray(gn), threshold)
    pmos = on_intervals(time, np.asarray(pvdd) - np.asarray(gp), threshold)
    if not nmos or not pmos:
        raise MeasureError("a bridge device never turns on")
    gaps = []
    for mine, other in ((nmos, pmos), (pmos, nmos)):
        for start, end in mine:
            overlap = max(min(end, other_end) - max(start, other_start) for other_start, other_end in other)
            if overlap > 0:
                gaps.append(-overlap)
                continue
            before = [other_end for _, other_end in other if other_end <= start]
            if before:
                gaps.append(start - before[-1])
    if not gaps:
        raise MeasureError("no device turns on after the other has been on")
    return min(gaps)


# TONES

def tone_fit(time, values, frequency, start, stop, harmonics=3):
    """Least-squares amplitude of each harmonic of frequency, with a DC term."""
    harmonic = [k * frequency for k in range(1, harmonics + 1)]
    phasors, _ = tone_phasors(time, values, harmonic, start, stop, order=0, points=1 << 15)
    return [abs(phasor) for phasor in phasors]


def hann_tone(time, values, frequency, start, stop):
    """Amplitude of one tone through a Hann window, which rejects the mean and the carrier."""
    grid, samples = uniform(time, values, start, stop)
    weights = np.hanning(grid.size)
    phasor = np.sum(weights * samples * np.exp(-2j * math.pi * frequency * grid))
    return 2.0 * abs(phasor) / np.sum(weights)


def running_integral(time, values, points):
    """Integral of the piecewise-linear wave from time[0] to each of points, exact between samples."""
    areas = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    level = np.interp(points, time, values)
    return areas[index] + (points - time[index]) * (values[index] + level) / 2


def moving_average(time, values, period, start, stop, points=1 << 13):
    """Mean over the period that ends at each point of a uniform grid from start to stop.

    One carrier period removes the carrier and all its harmonics. The wave is needed from
    start - period on.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if period <= 0 or stop <= start:
        raise MeasureError(f"moving average of {period:g} s from {start:g} to {stop:g} s")
    if time.size < 2 or time.size != values.size:
        raise MeasureError(f"moving average needs a record, got {time.size} times and {values.size} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("moving average over values that are not finite")
    window(time, values, start - period, stop)
    grid = np.linspace(start, stop, points, endpoint=False)
    averages = (running_integral(time, values, grid) - running_integral(time, values, grid - period)) / period
    return grid, averages


def cycle_tone(grid, samples, frequency):
    """Amplitude of one tone from a uniform grid that spans exactly one of its periods.

    The grid holds the start of the period and not its end, as moving_average returns it. The
    mean and every harmonic of the tone fall out exactly.
    """
    grid = np.asarray(grid, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if grid.size < 8 or grid.size != samples.size:
        raise MeasureError(f"a tone needs at least 8 samples, got {grid.size} times and {samples.size} values")
    steps = np.diff(grid)
    if np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError("tone samples are not on a uniform grid")
    cycles = (grid[-1] - grid[0] + steps.mean()) * frequency
    if abs(cycles - 1) > 1e-6:
        raise MeasureError(f"tone samples span {cycles:.4f} periods of {frequency:g} Hz, not one")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("tone over values that are not finite")
    phasor = np.sum(samples * np.exp(-2j * math.pi * np.arange(grid.size) / grid.size))
    return 2.0 * abs(phasor) / grid.size


def ratio_db(numerator, denominator):
    if numerator <= 0 or denominator <= 0:
        raise MeasureError(f"a ratio in dB needs positive amplitudes, got {numerator} and {denominator}")
    return 20.0 * math.log10(numerator / denominator)


# LEVELS, SLOPES AND TIME CONSTANTS

def mean(time, values, start, stop):
    t, v = window(time, values, start, stop)

    # Both ends are interpolated onto the window's edges. Without them a switching wave loses up
    # to one time step at each end, which moved the load offset by several millivolts.
    t = np.concatenate([[start], t, [stop]])
    v = np.concatenate([[np.interp(start, time, values)], v, [np.interp(stop, time, values)]])
    return np.trapezoid(v, t) / (stop - start)


def slope(time, values, start, stop):
    t, v = window(time, values, start, stop)
    if t.size < 3:
        raise MeasureError("too few points for a slope")
    return np.polyfit(t - t[0], v, 1)[0]


def first_order(time, values, start, stop):
    """Fit v = base + step (1 - exp(-(t - start) / tau)); returns the settled value and tau."""
    t, v = window(time, values, start, stop)
    t = t - start
    guess = (v[0], v[-1] - v[0], (stop - start) / 3)

    def model(x, base, step, tau):
        return base + step * (1 - np.exp(-x / tau))

    with warnings.catch_warnings():
        warnings.simplefilter("error", optimize.OptimizeWarning)
        try:
            (base, step, tau), covariance = optimize.curve_fit(model, t, v, p0=guess, maxfev=5000)
        except (RuntimeError, ValueError, optimize.OptimizeWarning) as error:
            raise MeasureError(f"first-order fit failed: {error}") from None
    spread = math.sqrt(covariance[2, 2]) if np.isfinite(covariance[2, 2]) else math.inf
    if tau <= 0 or spread > 0.01 * tau:
        raise MeasureError(f"first-order fit gave tau {tau:g} s +/- {spread:g} s")
    return base + step, tau


def half_time(time, values, start, settle):
    """First time after start at which values have made half of their change from start to settle."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise MeasureError(f"a step needs a finite record, got {time.size} times and {values.size} values")
    if not time[0] <= start < settle <= time[-1]:
        raise MeasureError(f"step from {start:g} to {settle:g} s outside the run, {time[0]:g} to {time[-1]:g} s")
    base = np.interp(start, time, values)
    final = np.interp(settle, time, values)
    if abs(final - base) <= 1e-9 * max(abs(final), abs(base)):
        raise MeasureError(f"no step between {start:g} and {settle:g} s")
    keep = (time >= start) & (time <= settle)
    t = np.concatenate([[start], time[keep], [settle]])
    v = np.concatenate([[base], values[keep], [final]])
    passes = crossings(t, v, (base + final) / 2, rising=final > base)
    return passes[0]


def fewest_within(figures, reference, tolerance):
    """Smallest key whose figure lies within tolerance (a fraction) of the figure at reference."""
    if reference not in figures:
        raise MeasureError(f"no figure at {reference} among {sorted(figures)}")
    if any(not math.isfinite(value) for value in figures.values()):
        raise MeasureError(f"figures that are not finite: {figures}")
    target = figures[reference]
    if target <= 0:
        raise MeasureError(f"reference figure {target} is not positive")
    return min(key for key, value in figures.items() if abs(value / target - 1) <= tolerance)


def worst_signed(values):
    values = list(values)
    if not values or any(not math.isfinite(v) for v in values):
        raise MeasureError(f"no finite values in {values}")
    return max(values, key=abs)


def percent_error(value, target):
    return 100.0 * (value / target - 1.0)


# TONES

def tone_phasors(time, values, frequencies, start, stop, order=2, decay=None, points=1 << 14):
    """Complex amplitudes of values at each frequency, fitted with a polynomial drift of that order.

    decay adds a transient exp(-(t - start)/decay) to the fit. The result is the phasor
    a - jb of a cos + b sin, so that a ratio of two phasors is the transfer between them.
    """
    grid, samples = uniform(time, values, start, stop, points)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("tone fit on values that are not finite")
    span = (grid - start) / (stop - start)
    columns = []
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    columns += [span ** k for k in range(order + 1)]
    if decay is not None:
        columns.append(np.exp(-(grid - start) / decay))
    matrix = np.array(columns).T
    solution, residual, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"tone fit is degenerate: rank {rank} of {matrix.shape[1]}")
    fitted = matrix @ solution
    phasors = [complex(solution[2 * k], -solution[2 * k + 1]) for k in range(len(frequencies))]
    return phasors, float(np.sqrt(np.mean((samples - fitted) ** 2)))


def integrator_tau(frequency, gain):
    """Time constant of an integrator whose gain at frequency is gain: 1/(2 pi f |gain|)."""
    if not abs(gain) > 0:
        raise MeasureError(f"integrator gain {gain} at {frequency:g} Hz")
    return 1 / (2 * math.pi * frequency * abs(gain))


def low_pass(frequencies, gains):
    """DC gain and 3 dB time constant of a low-pass stage from its gain at two frequencies.

    The stage is taken as k/(1 + s tau1 + s^2 q), whose |gain|^-2 is (1 + w^2 (tau1^2 - 2q) + w^4 q^2)/k^2.
    Below a tenth of 1/sqrt(q) the last term is under 0.1 % and is left out, and the square
    root of tau1^2 - 2q is then the time constant of the 3 dB frequency to first order in q.
    """
    (f1, f2), (g1, g2) = frequencies, gains
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    if not (0 < w1 < w2) or not (abs(g1) > 0 and abs(g2) > 0):
        raise MeasureError(f"a low-pass stage needs two rising frequencies and gains: {frequencies}, {gains}")
    m1, m2 = abs(g1) ** -2, abs(g2) ** -2
    inverse_square = (m1 * w2 ** 2 - m2 * w1 ** 2) / (w2 ** 2 - w1 ** 2)
    slope = (m2 - m1) / (w2 ** 2 - w1 ** 2)
    if inverse_square <= 0 or slope <= 0:
        raise MeasureError(f"gains {abs(g1):g} and {abs(g2):g} do not fall as a low-pass stage's")
    return 1 / math.sqrt(inverse_square), math.sqrt(slope / inverse_square)

