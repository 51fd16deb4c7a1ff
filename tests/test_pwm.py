import math

import numpy as np
import pytest

from dogla import pwm


def test_zero_modulation_is_half_duty():
    rises, falls = pwm.edges(0.0, 10e3, 20 * pwm.PERIOD)
    widths = np.array(falls) - np.array(rises)
    assert np.allclose(widths, pwm.PERIOD / 2, rtol=1e-9)


def test_duty_follows_the_sine():
    rises, falls = pwm.edges(0.8, 10e3, 100e-6)
    rises, falls = np.array(rises), np.array(falls)
    centres = (rises + falls) / 2
    duty = (falls - rises) / pwm.PERIOD
    expected = 0.5 * (1 + 0.8 * np.sin(2 * math.pi * 10e3 * centres))
    assert np.max(np.abs(duty - expected)) < 0.01
    assert duty.max() == pytest.approx(0.9, abs=0.01)
    assert duty.min() == pytest.approx(0.1, abs=0.01)


def test_rise_before_fall_in_every_period():
    rises, falls = pwm.edges(0.8, 10e3, 100e-6)
    assert all(r < f for r, f in zip(rises, falls))
    assert all(f < r for f, r in zip(falls[:-1], rises[1:]))


def test_modulation_out_of_range():
    with pytest.raises(ValueError):
        pwm.edges(1.2, 10e3, 10e-6)
    with pytest.raises(ValueError):
        pwm.edges(-0.1, 10e3, 10e-6)
