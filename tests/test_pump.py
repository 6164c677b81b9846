import numpy as np
import pytest

from elvox import measure, pump
from elvox.measure import MeasureError

F_REF = 125e6


def uneven_time(cycles, start=0.0):
    # ngspice's steps vary, so the samples are spaced unevenly on purpose
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 15e-12, int(cycles / F_REF / 10e-12) + 200)
    stop = start + cycles / F_REF
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# pump mismatch

def test_mismatch_known_values():
    up = np.array([451e-6, 450e-6, 440e-6])
    down = np.array([449e-6, 450e-6, 444e-6])
    found = measure.pump_mismatch(up, down)
    assert found == pytest.approx([2 / 450, 0.0, -4 / 442], rel=1e-9)


def test_mismatch_sign_follows_the_larger_side():
    up = np.array([460e-6])
    down = np.array([440e-6])
    assert measure.pump_mismatch(up, down)[0] == pytest.approx(20 / 450)
    assert measure.pump_mismatch(down, up)[0] == pytest.approx(-20 / 450)


def test_mismatch_wrong_sign_raises():
    # a DN current read without its sign flip looks like a swapped pump
    with pytest.raises(MeasureError):
        measure.pump_mismatch(np.array([450e-6, 451e-6]), np.array([-450e-6, -451e-6]))


def test_mismatch_bad_input_raises():
    with pytest.raises(MeasureError):
        measure.pump_mismatch(np.array([450e-6, 451e-6]), np.array([450e-6]))
    with pytest.raises(MeasureError):
        measure.pump_mismatch(np.array([450e-6, np.nan]), np.array([450e-6, 450e-6]))
    with pytest.raises(MeasureError):
        measure.pump_mismatch(np.array([]), np.array([]))


def test_largest_magnitude_keeps_sign_in_both_orders():
    assert measure.largest_magnitude([0.001, -0.004, 0.003]) == -0.004
    assert measure.largest_magnitude([0.003, -0.004, 0.001][::-1]) == -0.004
    assert measure.largest_magnitude([-0.002, 0.005]) == 0.005
    assert measure.largest_magnitude([0.005, -0.002]) == 0.005


def test_largest_magnitude_empty_raises():
    with pytest.raises(MeasureError):
        measure.largest_magnitude([])
    with pytest.raises(MeasureError):
        measure.largest_magnitude([0.1, np.inf])


# ripple tone

def test_tone_amplitude_is_half_peak_to_peak():
    t = uneven_time(24)
    v = 0.55 + 1e-3 * np.sin(2 * np.pi * F_REF * t + 0.7)
    assert measure.tone_amplitude(t, v, F_REF, 0.0) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_ignores_other_tones_and_drift():
    t = uneven_time(24)
    v = (0.55 + 2e4 * t
         + 1e-3 * np.cos(2 * np.pi * F_REF * t)
         + 3e-3 * np.sin(2 * np.pi * 2 * F_REF * t)
         + 2e-3 * np.sin(2 * np.pi * F_REF / 2 * t))
    assert measure.tone_amplitude(t, v, F_REF, 0.0) == pytest.approx(1e-3, rel=2e-3)


def test_tone_amplitude_off_frequency_tone_is_not_counted():
    t = uneven_time(24)
    v = 0.55 + 3e-3 * np.sin(2 * np.pi * 3 * F_REF * t)
    assert measure.tone_amplitude(t, v, F_REF, 0.0) < 1e-5


def test_tone_amplitude_uses_only_the_window_after_start():
    t = uneven_time(24)
    start = 8 / F_REF
    v = 0.55 + np.where(t < start, 20e-3, 1e-3) * np.sin(2 * np.pi * F_REF * t)
    assert measure.tone_amplitude(t, v, F_REF, start) == pytest.approx(1e-3, rel=2e-3)


def test_tone_amplitude_bad_input_raises():
    t = uneven_time(24)
    v = 0.55 + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, F_REF, t[-1] - 1 / F_REF)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v[:-1], F_REF, 0.0)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, F_REF, -1e-9)


# spur

def test_spur_known_answer():
    # 250 MHz/V and 1 mV give a 250 kHz peak deviation, beta 2e-3, sidebands at beta / 2
    assert measure.reference_spur_dbc(250e6, 1e-3, F_REF) == pytest.approx(-60.0, abs=1e-9)


def test_spur_scales_with_twenty_log():
    base = measure.reference_spur_dbc(250e6, 1e-3, F_REF)
    assert measure.reference_spur_dbc(250e6, 2e-3, F_REF) - base == pytest.approx(6.0206, abs=1e-3)
    assert measure.reference_spur_dbc(125e6, 1e-3, F_REF) - base == pytest.approx(-6.0206, abs=1e-3)


def test_spur_bad_input_raises():
    with pytest.raises(MeasureError):
        measure.reference_spur_dbc(250e6, 0.0, F_REF)
    with pytest.raises(MeasureError):
        measure.reference_spur_dbc(-250e6, 1e-3, F_REF)
    with pytest.raises(MeasureError):
        measure.reference_spur_dbc(250e6, float("nan"), F_REF)


def test_spur_takes_the_largest_kvco_in_both_orders():
    assert pump.spur_kvco({6: 180e6, 7: 260e6, 8: 210e6}) == 260e6
    assert pump.spur_kvco({6: 260e6, 7: 180e6, 8: 210e6}) == 260e6
    assert pump.spur_kvco({8: 210e6, 7: 180e6, 6: 260e6}) == 260e6


# detector reset width

def pulses(t, rises, width, vdd=1.2, edge=20e-12):
    """Trapezoidal pulses of the given width at half swing."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip(np.minimum(t - rise + edge / 2, rise + width + edge / 2 - t) / edge,
                                  0.0, 1.0))
    return vdd * v


def test_pulse_widths_known_answer():
    t = uneven_time(6)
    rises = 1e-9 + np.arange(6) / F_REF
    found = measure.pulse_widths(t, pulses(t, rises, 210e-12), 0.6, 2e-9, least=2)
    assert found == pytest.approx(np.full(5, 210e-12), abs=0.5e-12)


def test_pulse_widths_leave_out_a_cut_pulse():
    t = uneven_time(4)
    v = pulses(t, np.arange(4) / F_REF + 2e-9, 210e-12)
    # the window ends inside the last pulse
    kept = t < 3 / F_REF + 2.1e-9
    assert len(measure.pulse_widths(t[kept], v[kept], 0.6, 0.0, least=2)) == 3


def test_pulse_widths_need_pulses():
    t = uneven_time(4)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, np.zeros_like(t), 0.6, 0.0, least=2)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, pulses(t, [1e-9], 210e-12), 0.6, 0.0, least=2)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, pulses(t, [1e-9, 9e-9], 210e-12)[:-1], 0.6, 0.0, least=2)


class Corner:
    vdd = 1.2


def spur_table(up_width, down_width, ripple=1e-3):
    t = uneven_time(11)
    edges = 0.5e-9 + np.arange(11) / F_REF
    clock = pulses(t, edges - 0.1e-9, 4e-9)
    return {"time": t, "v(ref_ck)": clock, "v(fb_ck)": clock,
            "v(up)": pulses(t, edges, up_width), "v(dn)": pulses(t, edges, down_width),
            "v(vtune)": 0.55 + ripple * np.sin(2 * np.pi * F_REF * t)}


@pytest.mark.parametrize("up_width, down_width", [(214e-12, 210e-12), (210e-12, 214e-12)])
def test_spur_step_reads_the_reset_width(monkeypatch, up_width, down_width):
    monkeypatch.setattr(pump.decks, "run", lambda *args, **kwargs: spur_table(up_width, down_width))
    results = {"ring": {"_kvco": {7: 250e6, 8: 200e6}, "_load_f": 1.3e-12},
               "pump": {"_levels": {"vmid": 0.55}}}
    found = pump.spur(Corner(), results)
    assert found["_reset_s"] == pytest.approx(210e-12, abs=0.2e-12)
    assert found["pfd_reset_ps"] == pytest.approx(210.0, abs=0.2)
    assert found["spur_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_spur_step_needs_the_detector_pulses(monkeypatch):
    table = spur_table(210e-12, 210e-12)
    table["v(dn)"] = np.zeros_like(table["time"])
    monkeypatch.setattr(pump.decks, "run", lambda *args, **kwargs: table)
    results = {"ring": {"_kvco": {7: 250e6}, "_load_f": 1.3e-12}, "pump": {"_levels": {"vmid": 0.55}}}
    with pytest.raises(MeasureError):
        pump.spur(Corner(), results)
