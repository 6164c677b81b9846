import numpy as np
import pytest

from elvox import measure
from elvox.measure import MeasureError

T = np.arange(0, 20e-9, 1e-12)


def square(period, delay=0.0, duty=0.5, edge=20e-12):
    """Logic square wave between 0 and 1 with linear edges, rising at delay + k period."""
    phase = np.mod(T - delay, period)
    high = duty * period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return rise - fall


# settling

def test_settling_time_of_an_exponential():
    tau = 1e-9
    v = 1 - np.exp(-T / tau)
    assert measure.settling_time(T, v, 1.0, 0.01, 0.0) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert measure.settling_time(T, v, 1.0, 0.02, 0.0) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settling_time_counts_from_start():
    tau = 1e-9
    v = np.where(T < 5e-9, 0.0, 1 - np.exp(-(T - 5e-9) / tau))
    assert measure.settling_time(T, v, 1.0, 0.01, 5e-9) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settling_time_of_a_signal_that_leaves_again_fails():
    v = np.where(T < 19e-9, 1.0, 1.5)
    with pytest.raises(MeasureError):
        measure.settling_time(T, v, 1.0, 0.01, 0.0)


def test_settling_time_needs_a_start_inside_the_data():
    with pytest.raises(MeasureError):
        measure.settling_time(T, np.ones_like(T), 1.0, 0.01, 30e-9)


# edges

def test_edge_delays_rising_and_falling():
    cause = square(1e-9)
    effect = square(1e-9, delay=30e-12, duty=0.45)
    rising = measure.edge_delays(T, cause, effect, 0.5, 0.5, True, True)
    falling = measure.edge_delays(T, cause, effect, 0.5, 0.5, False, False)
    assert np.allclose(rising, 30e-12, atol=0.5e-12)
    # the effect falls 20 ps before the cause, so its next falling crossing is 980 ps later
    assert np.allclose(falling, 980e-12, atol=0.5e-12)


def test_edge_delays_limit_and_missing_effect():
    cause = square(1e-9)
    effect = square(1e-9, delay=300e-12)
    with pytest.raises(MeasureError):
        measure.edge_delays(T, cause, effect, 0.5, 0.5, limit=100e-12)
    with pytest.raises(MeasureError):
        measure.edge_delays(T, cause, np.zeros_like(T), 0.5, 0.5)


def test_pulse_widths_high_and_low():
    v = square(1e-9, duty=0.3)
    assert np.allclose(measure.pulse_widths(T, v, 0.5), 300e-12, atol=0.5e-12)
    assert np.allclose(measure.pulse_widths(T, v, 0.5, high=False), 700e-12, atol=0.5e-12)
    with pytest.raises(MeasureError):
        measure.pulse_widths(T, np.zeros_like(T), 0.5)


def test_transition_times_of_unequal_edges():
    phase = np.mod(T, 2e-9)
    v = np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 1e-9) / 200e-12, 0, 1)
    assert np.allclose(measure.transition_times(T, v, 0.2, 0.8, True), 60e-12, atol=0.5e-12)
    assert np.allclose(measure.transition_times(T, v, 0.2, 0.8, False), 120e-12, atol=0.5e-12)
    with pytest.raises(MeasureError):
        measure.transition_times(T, v, 0.8, 0.2)


def test_edge_chain_gives_each_stage():
    first = square(1e-9)
    second = 1 - square(1e-9, delay=20e-12)
    third = square(2e-9, delay=70e-12)
    stages = measure.edge_chain(T, [first, second, third], [0.5, 0.5, 0.5], start=3e-9)
    assert np.allclose(stages[0], 20e-12, atol=0.5e-12)
    assert np.allclose(stages[1], 50e-12, atol=0.5e-12)
    with pytest.raises(MeasureError):
        measure.edge_chain(T, [first], [0.5])


def test_crossing_skew_sign():
    a = square(1e-9)
    b = 1 - square(1e-9, delay=3e-12)
    assert np.allclose(measure.crossing_skew(T, a, b, 0.5), -3e-12, atol=0.5e-12)
    assert np.allclose(measure.crossing_skew(T, b, a, 0.5), 3e-12, atol=0.5e-12)


# small-signal and sweeps

def test_ac_capacitance():
    frequency = np.array([0.9e6, 1e6, 1.1e6])
    assert measure.ac_capacitance(frequency, 2 * np.pi * frequency * 1.2e-12) == pytest.approx(1.2e-12)
    with pytest.raises(MeasureError):
        measure.ac_capacitance(frequency, -2 * np.pi * frequency * 1.2e-12)


def test_value_at_and_sensitivity():
    x = np.array([1.14, 1.20, 1.26])
    y = np.array([0.50, 0.53, 0.56])
    assert measure.value_at(x, y, 1.17) == pytest.approx(0.515)
    assert measure.sensitivity(x, y) == pytest.approx(0.5)
    assert measure.sensitivity(x, y[::-1]) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        measure.value_at(x, y, 1.30)
    with pytest.raises(MeasureError):
        measure.sensitivity(np.ones(3), y)


def test_spread_pct_in_both_orders():
    assert measure.spread_pct([19.0, 21.0]) == pytest.approx(10.0)
    assert measure.spread_pct([21.0, 19.0]) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        measure.spread_pct([20.0])


def test_input_capacitance_of_a_lossy_capacitor_with_harmonics():
    f = 4e9
    t = np.arange(0, 2e-9, 0.5e-12)
    v = 1.0 + 0.2 * np.sin(2 * np.pi * f * t)
    into_pin = 10e-15 * 0.2 * 2 * np.pi * f * np.cos(2 * np.pi * f * t) + 1e-3 * 0.2 * np.sin(2 * np.pi * f * t)
    into_pin = into_pin + 20e-6 * np.sin(2 * np.pi * 2 * f * t)
    # ngspice gives a source's current the other way round
    assert measure.input_capacitance(t, v, -into_pin, f, 0, 2e-9) == pytest.approx(10e-15, rel=1e-3)
    assert measure.input_capacitance(t, v, into_pin, f, 0, 2e-9) == pytest.approx(-10e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.input_capacitance(t, np.ones_like(t), -into_pin, f, 0, 2e-9)


def test_lag_after_both_directions():
    clock = square(1e-9)
    signal = square(8e-9, delay=0.52e-9, duty=0.5)
    lags = measure.lag_after(T, clock, signal, 0.5, 0.5)
    assert np.allclose(lags, 520e-12, atol=1e-12)
    assert len(lags) >= 4
    later = square(8e-9, delay=0.52e-9, duty=0.53)
    lags = measure.lag_after(T, clock, later, 0.5, 0.5)
    assert lags.min() == pytest.approx(520e-12, abs=1e-12)
    assert lags.max() == pytest.approx(760e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.lag_after(T, clock, np.zeros_like(T), 0.5, 0.5)
