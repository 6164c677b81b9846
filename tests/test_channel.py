import math

import numpy as np
import pytest

from elvox import measure
from elvox.measure import MeasureError

C_FAST = 0.04e-12
R_CH = 2.7e3
C_CH = 1.4e-12
STEP_AT = 12e-9
RISE = 0.2e-9
RECORD = 16e-9


def steps(t, changes):
    """VTUNE made of 0.2 ns ramps, each (start, change) from 0.55 V."""
    voltage = np.full_like(t, 0.55)
    for start, change in changes:
        voltage += change * np.clip((t - start) / RISE, 0.0, 1.0)
    return voltage


def charge_current(t, voltage, c_fast=C_FAST, r_ch=R_CH, c_ch=C_CH):
    """Current into c_fast with r_ch and c_ch behind it, integrated exactly for each linear piece."""
    tau = r_ch * c_ch
    channel = np.empty_like(voltage)
    channel[0] = voltage[0]
    for k in range(1, len(t)):
        h = t[k] - t[k - 1]
        slope = (voltage[k] - voltage[k - 1]) / h
        decay = math.exp(-h / tau)
        channel[k] = (voltage[k] - slope * tau
                      + (channel[k - 1] - voltage[k - 1] + slope * tau) * decay)
    return c_fast * np.gradient(voltage, t) + (voltage - channel) / r_ch


def record(changes=((STEP_AT, 0.1),), ripple=0.0, **load):
    t = np.linspace(0, STEP_AT + RECORD + 1e-9, 60001)
    voltage = steps(t, changes)
    current = charge_current(t, voltage, **load)
    current += ripple * np.sin(2 * math.pi * 4e9 * t)
    return t, current, voltage


def fit(t, current, voltage, at=STEP_AT):
    return measure.channel_load(t, current, voltage, at, RISE, 0.5e-9, RECORD)


def test_known_load():
    found = fit(*record())
    assert found["c_fast"] == pytest.approx(C_FAST, abs=0.005e-12)
    assert found["c_ch"] == pytest.approx(C_CH, rel=0.01)
    assert found["r_ch"] == pytest.approx(R_CH, rel=0.01)
    assert found["tau"] == pytest.approx(R_CH * C_CH, rel=0.01)


def test_tail_of_an_earlier_step_is_removed():
    # 6 ns after a step of the same size, a fifth of its charge is still to come
    found = fit(*record(changes=((STEP_AT - 6e-9, 0.1), (STEP_AT, 0.1))))
    assert found["c_ch"] == pytest.approx(C_CH, rel=0.01)
    assert found["r_ch"] == pytest.approx(R_CH, rel=0.01)


def test_falling_step_and_ripple():
    found = fit(*record(changes=((STEP_AT, -0.1),), ripple=30e-6))
    assert found["c_ch"] == pytest.approx(C_CH, rel=0.02)
    assert found["r_ch"] == pytest.approx(R_CH, rel=0.02)


@pytest.mark.parametrize("name, value", [("r_ch", 2 * R_CH), ("c_ch", C_CH / 2), ("c_fast", 0.3e-12)])
def test_each_value_is_told_apart(name, value):
    found = fit(*record(**{name: value}))
    assert found[name] == pytest.approx(value, rel=0.02)
    others = {"c_fast": C_FAST, "r_ch": R_CH, "c_ch": C_CH}
    others.pop(name)
    for other, expected in others.items():
        assert found[other] == pytest.approx(expected, rel=0.02, abs=0.005e-12)


def test_plain_capacitor_has_no_channel():
    t, current, voltage = record(c_fast=1.4e-12, c_ch=1e-18)
    with pytest.raises(MeasureError):
        fit(t, current, voltage)


def test_needs_a_step():
    t, current, voltage = record()
    with pytest.raises(MeasureError, match="moves only"):
        fit(t, current, np.full_like(t, 0.55))


def test_record_must_lie_in_the_data():
    t, current, voltage = record()
    with pytest.raises(MeasureError):
        fit(t[t < STEP_AT + 8e-9], current[t < STEP_AT + 8e-9], voltage[t < STEP_AT + 8e-9])


def test_garbled_inputs():
    t, current, voltage = record()
    with pytest.raises(MeasureError):
        fit(t, current[:-1], voltage)
    broken = current.copy()
    broken[t > STEP_AT + 2e-9] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit(t, broken, voltage)


# channel voltage behind VTUNE

def test_channel_follows_a_step():
    t = np.linspace(0, 20e-9, 2001)
    voltage = 0.5 + 0.1 * np.clip((t - 1e-9) / 1e-12, 0.0, 1.0)
    channel = measure.channel_voltage(t, voltage, 3.7e-9)
    late = t > 2e-9
    expected = 0.6 - 0.1 * np.exp(-(t[late] - 1e-9) / 3.7e-9)
    assert channel[late] == pytest.approx(expected, abs=2e-4)
    assert channel[0] == 0.5


def test_channel_lags_a_ramp_by_tau():
    t = np.linspace(0, 40e-9, 801)
    channel = measure.channel_voltage(t, 0.3 + 1e7 * t, 3.7e-9)
    assert (0.3 + 1e7 * t[-1]) - channel[-1] == pytest.approx(0.037, rel=1e-3)
    doubled = measure.channel_voltage(t, 0.3 + 1e7 * t, 7.4e-9)
    assert (0.3 + 1e7 * t[-1]) - doubled[-1] == pytest.approx(0.074, rel=1e-2)


@pytest.mark.parametrize("t, tau", [
    (np.array([0.0, 1e-9, 1e-9]), 3e-9),
    (np.array([0.0, 1e-9, 2e-9]), 0.0),
    (np.array([0.0, 1e-9, 2e-9]), float("nan")),
])
def test_channel_voltage_rejects_bad_input(t, tau):
    with pytest.raises(MeasureError):
        measure.channel_voltage(t, np.full(3, 0.5), tau)
