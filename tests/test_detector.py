import numpy as np
import pytest

from elvox import measure
from elvox.measure import MeasureError

T = np.arange(0, 40e-9, 1e-12)
PERIOD = 8e-9
FIRST = 6e-9


def pulses(widths, first=FIRST, period=PERIOD, edge=20e-12):
    """Logic pulses between 0 and 1, pulse k rising at first + k period and lasting widths[k]."""
    v = np.zeros_like(T)
    for k, width in enumerate(widths):
        begin = first + k * period
        v += np.clip((T - begin) / edge, 0, 1) - np.clip((T - begin - width) / edge, 0, 1)
    return v


# shortest pulse

@pytest.mark.parametrize("widths", [(200e-12, 300e-12, 300e-12), (300e-12, 300e-12, 200e-12)])
def test_shortest_pulse_in_either_order(widths):
    assert measure.shortest_pulse(T, pulses(widths), 0.5) == pytest.approx(200e-12, abs=0.5e-12)


def test_shortest_pulse_counts_from_start():
    v = pulses((100e-12, 230e-12, 240e-12))
    assert measure.shortest_pulse(T, v, 0.5, start=10e-9) == pytest.approx(230e-12, abs=0.5e-12)
    assert measure.shortest_pulse(T, v, 0.5) == pytest.approx(100e-12, abs=0.5e-12)


def test_shortest_pulse_of_a_low_going_signal_is_not_its_gaps():
    v = 1 - pulses((220e-12, 220e-12, 220e-12))
    assert measure.shortest_pulse(T, v, 0.5) > 7e-9


def test_shortest_pulse_needs_pulses():
    with pytest.raises(MeasureError):
        measure.shortest_pulse(T, np.zeros_like(T), 0.5)
    with pytest.raises(MeasureError):
        measure.shortest_pulse(T, pulses((220e-12,)), 0.5)


# one pulse a cycle

def test_cycle_pulses_keep_the_cycle_order():
    widths = (250e-12, 210e-12, 290e-12, 230e-12)
    found = measure.cycle_pulses(T, pulses(widths), 0.5, FIRST, PERIOD, 4)
    assert np.allclose(found, widths, atol=0.5e-12)


def test_cycle_pulses_take_early_and_late_pulses():
    v = pulses((200e-12,), first=FIRST - 100e-12) + pulses((300e-12,), first=FIRST + PERIOD + 100e-12)
    found = measure.cycle_pulses(T, v, 0.5, FIRST, PERIOD, 2)
    assert np.allclose(found, (200e-12, 300e-12), atol=0.5e-12)


def test_cycle_pulses_fail_on_a_missing_or_doubled_pulse():
    with pytest.raises(MeasureError):
        measure.cycle_pulses(T, pulses((200e-12, 0.0, 200e-12)), 0.5, FIRST, PERIOD, 3)
    doubled = pulses((200e-12, 200e-12)) + pulses((200e-12,), first=FIRST + 1e-9)
    with pytest.raises(MeasureError):
        measure.cycle_pulses(T, doubled, 0.5, FIRST, PERIOD, 2)
    with pytest.raises(MeasureError):
        measure.cycle_pulses(T, pulses((200e-12,)), 0.5, FIRST, PERIOD, 0)


# charge against skew

SKEWS = np.array([-40, -20, -10, 0, 10, 20, 40]) * 1e-12


def test_linear_charge_gives_its_gain_and_offset():
    charges = 450e-6 * SKEWS + 3e-15
    gain, inner, offset, residual = measure.charge_linearity(SKEWS, charges, 10e-12)
    assert gain == pytest.approx(450e-6)
    assert inner == pytest.approx(450e-6)
    assert offset == pytest.approx(3e-15)
    assert residual == pytest.approx(0.0, abs=1e-20)


def test_linear_charge_in_either_order():
    charges = 450e-6 * SKEWS - 2e-15
    forward = measure.charge_linearity(SKEWS, charges, 10e-12)
    backward = measure.charge_linearity(SKEWS[::-1], charges[::-1], 10e-12)
    assert np.allclose(forward, backward)


def test_dead_zone_lowers_the_inner_gain():
    # no charge within 15 ps of zero, full gain beyond it
    charges = 450e-6 * np.sign(SKEWS) * np.clip(np.abs(SKEWS) - 15e-12, 0, None)
    gain, inner, _, residual = measure.charge_linearity(SKEWS, charges, 10e-12)
    assert inner == pytest.approx(0.0, abs=1e-9)
    # least squares over 10, 20 and 40 ps on each side: (40 x 25 + 20 x 5) x 450 uA / 2100
    assert gain == pytest.approx(450e-6 * 1100 / 2100)
    assert residual > 2e-15


def test_swapped_up_and_down_fail():
    with pytest.raises(MeasureError):
        measure.charge_linearity(SKEWS, -450e-6 * SKEWS, 10e-12)


def test_charge_linearity_needs_skews_on_both_sides():
    with pytest.raises(MeasureError):
        measure.charge_linearity(SKEWS[3:], 450e-6 * SKEWS[3:], 10e-12)
    with pytest.raises(MeasureError):
        measure.charge_linearity(SKEWS[2:5], 450e-6 * SKEWS[2:5], 10e-12)
    with pytest.raises(MeasureError):
        measure.charge_linearity(SKEWS, np.append(450e-6 * SKEWS[:-1], np.nan), 10e-12)
    with pytest.raises(MeasureError):
        measure.charge_linearity(SKEWS, 450e-6 * SKEWS[:-1], 10e-12)


# turn-on

def switch_current(rises, width, tau, full=450e-6):
    """A current that rises as 1 - exp(-t/tau) from each rise and stops width later."""
    current = np.zeros_like(T)
    for rise in rises:
        on = (T >= rise) & (T < rise + width)
        current[on] = full * (1 - np.exp(-(T[on] - rise) / tau))
    return current


def test_turn_on_time_of_a_known_rise():
    rises = FIRST + PERIOD * np.arange(3)
    control = pulses((230e-12,) * 3)
    for tau in (20e-12, 40e-12):
        # the control crosses 0.5 10 ps after each rise begins
        current = switch_current(rises + 10e-12, 230e-12, tau)
        delays = measure.turn_on_times(T, control, current, 0.5, 450e-6)
        assert np.allclose(delays, tau * np.log(10), atol=1e-12)


def test_turn_on_time_fails_when_the_pulse_is_too_short():
    control = pulses((100e-12,))
    current = switch_current([FIRST + 10e-12], 100e-12, 60e-12)
    with pytest.raises(MeasureError):
        measure.turn_on_times(T, control, current, 0.5, 450e-6)


def test_turn_on_time_ignores_current_outside_the_pulse():
    control = pulses((230e-12,))
    # the full current comes only after the control pulse has ended
    current = switch_current([FIRST + 300e-12], 500e-12, 10e-12)
    with pytest.raises(MeasureError):
        measure.turn_on_times(T, control, current, 0.5, 450e-6)


def test_turn_on_time_needs_a_target_and_a_pulse():
    control = pulses((230e-12,))
    current = switch_current([FIRST + 10e-12], 230e-12, 20e-12)
    with pytest.raises(MeasureError):
        measure.turn_on_times(T, control, current, 0.5, 0.0)
    with pytest.raises(MeasureError):
        measure.turn_on_times(T, np.zeros_like(T), current, 0.5, 450e-6)
