import math

RECEIVER_OHM = 32.0
COIL_HENRY = 10e-6
COIL_OHM = 2 * math.pi * 768e3 * COIL_HENRY / 20


def load_divider(frequency):
    """Share of the half-bridge voltage that reaches the 32 ohm receiver."""
    series = complex(RECEIVER_OHM + COIL_OHM, 2 * math.pi * frequency * COIL_HENRY)
    return RECEIVER_OHM / abs(series)


def report(**figures):
    for name, value in figures.items():
        if value is None or value != value:
            raise ValueError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}")

TAU_TARGET = 1 / (2 * math.pi * 50e3)
