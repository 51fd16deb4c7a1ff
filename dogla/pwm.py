import math

PERIOD = 1.0 / 768e3
EDGE = 1e-9


def carrier(t):
    phase = (t / PERIOD) % 1.0
    return 1.0 - 4.0 * phase if phase < 0.5 else -3.0 + 4.0 * phase


def crossing(signal, start, stop, rising):
    # bisection on signal - carrier inside one carrier half
    def diff(t):
        return signal(t) - carrier(t)

    low, high = start, stop
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (diff(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def edges(modulation, frequency, duration):
    """Natural-sampled, double-edged PWM: high while m sin(2 pi f t) exceeds a triangle carrier."""
    if not 0.0 <= modulation < 1.0:
        raise ValueError(f"modulation {modulation} outside 0 to 1")

    def signal(t):
        return modulation * math.sin(2.0 * math.pi * frequency * t)

    rises, falls = [], []
    count = int(math.ceil(duration / PERIOD))
    for k in range(count):
        start = k * PERIOD
        rises.append(crossing(signal, start, start + PERIOD / 2, rising=True))
        falls.append(crossing(signal, start + PERIOD / 2, start + PERIOD, rising=False))
    return rises, falls


def pwl_points(rises, falls, high, offset=0.0):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(offset + rise, 0.0), (offset + rise + EDGE, high),
                   (offset + fall, high), (offset + fall + EDGE, 0.0)]
    return points
