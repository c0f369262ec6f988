"""The half-rate clock analysis in gen.core.measure (used by gen.div2 and the core's chain check): event spacing
(high time - T), delay per element, zero crossings that land exactly on a sample."""
import numpy as np
import pytest

from gen.core.measure import T_PS, crossings, duty, element_delay


def square(t, period, high, delay=0.0, edge=60.0):
    """A trapezoid differential clock (+-0.3 V) with the given high time, first rising crossing at delay."""
    ph = np.mod(t - delay + edge / 2, period)
    y = np.where(ph < edge, -0.3 + 0.6 * ph / edge,
                 np.where(ph < high, 0.3, np.where(ph < high + edge, 0.3 - 0.6 * (ph - high) / edge, -0.3)))
    return y


@pytest.mark.parametrize("skew", [-3.0, 0.0, 0.7, 12.5])
def test_duty_reports_high_minus_T(skew):
    t = np.arange(0.0, 30000.0, 4.0)
    d = duty(t, square(t, 2 * T_PS, T_PS + skew, delay=111.0), 5000.0)
    assert d["period_ps"] == pytest.approx(2 * T_PS, abs=0.05)
    assert d["skew_ps"] == pytest.approx(skew, abs=0.05)


def test_duty_uses_the_measured_period():
    # a slowly drifting delay stretches every interval equally: not a duty error
    t = np.arange(0.0, 30000.0, 2.0)
    y = square(t * (1 - 1e-4), 2 * T_PS, T_PS)
    assert abs(duty(t, y, 5000.0)["skew_ps"]) < 0.05


def test_element_delay_per_direction():
    t = np.arange(0.0, 30000.0, 2.0)
    a = duty(t, square(t, 2 * T_PS, T_PS, delay=100.0), 3000.0)
    b = duty(t, square(t, 2 * T_PS, T_PS + 16 * 2.0, delay=100.0 + 16 * 322.0), 3000.0)
    d = element_delay(a, b, 16)
    assert d["rise"] == pytest.approx(322.0, abs=0.05)
    assert d["fall"] == pytest.approx(324.0, abs=0.05)


def test_crossing_exactly_on_a_sample_is_found():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.35, 0.7, 1.05, 1.4])       # a full-swing edge with a sample at vdd/2
    tc, d = crossings(t, y, 0.7)
    assert list(tc) == [2.0] and list(d) == [1]
    tc, d = crossings(t, y[::-1], 0.7)
    assert list(tc) == [2.0] and list(d) == [-1]
