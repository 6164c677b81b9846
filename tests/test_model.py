import dataclasses
import math
import sys
import types

import numpy as np
import pytest

from elvox import measure, model, model_step
from elvox.decks import BenchError
from elvox.measure import MeasureError
from elvox.model import LoopParams, Plant, TuningCurve

TT = LoopParams(icp=450e-6, r1=4.67e3, c1=75e-12, c2=1.75e-12, r3=2.0e3, c3=0.5e-12,
                c_load=0.89e-12, kvco=248e6)
LEVELS = {"vmidl": 0.45, "vmid": 0.55, "vmidh": 0.65}

# the cores' load as the floating-pair varactor gives it, about 1.4 pF behind 2.7 kohm
CHANNEL = dataclasses.replace(TT, c_load=0.03e-12, r_ch=2.7e3, c_ch=1.35e-12)
LUMPED = dataclasses.replace(TT, c_load=1.38e-12)
T_REF = 8e-9


def runge_kutta(a, state, h):
    """One classical fourth-order step of dx/dt = A x."""
    k1 = a @ state
    k2 = a @ (state + h / 2 * k1)
    k3 = a @ (state + h / 2 * k2)
    k4 = a @ (state + h * k3)
    return state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)


def scaled(**factors):
    return dataclasses.replace(TT, **{name: getattr(TT, name) * k for name, k in factors.items()})


def linear_curves(kvco=248e6, bands=16):
    # band 7 reaches 4.0 GHz at 0.65 V
    vtune = np.linspace(0.2, 0.9, 15)
    return {band: (vtune, 4.0e9 + (band - 7) * 40e6 + kvco * (vtune - 0.65)) for band in range(bands)}


def flat_curves(frequency):
    return {0: ([0.2, 0.9], [frequency, frequency])}


# tuning curve

def test_curve_interpolates_between_points():
    curve = TuningCurve({3: ([0.3, 0.5, 0.8], [3.9e9, 4.0e9, 4.06e9])})
    assert curve.frequency(3, 0.4) == pytest.approx(3.95e9)
    assert curve.frequency(3, 0.65) == pytest.approx(4.03e9)
    assert curve.kvco(3, 0.4) == pytest.approx(500e6)
    assert curve.vtune_at(3, 4.03e9) == pytest.approx(0.65)
    assert curve.vtune_at(3, 4.1e9) is None


def test_curve_holds_its_ends_and_sorts():
    curve = TuningCurve({0: ([0.8, 0.3], [4.1e9, 3.9e9])})
    assert curve.frequency(0, 0.0) == 3.9e9
    assert curve.frequency(0, 1.2) == 4.1e9
    assert curve.bands == [0]


@pytest.mark.parametrize("curves", [
    {},
    {0: ([0.5], [4e9])},
    {0: ([0.3, 0.5], [4e9])},
    {0: ([0.3, 0.3], [4e9, 4.1e9])},
    {0: ([0.3, float("nan")], [4e9, 4.1e9])},
])
def test_curve_rejects_garbled_points(curves):
    with pytest.raises(MeasureError):
        TuningCurve(curves)


def test_curve_rejects_unknown_band():
    with pytest.raises(MeasureError):
        TuningCurve(flat_curves(4e9)).frequency(5, 0.5)


# plant

def test_plant_counts_edges_with_phase_carried():
    plant = Plant(TuningCurve(flat_curves(4.1e9)), TT, LEVELS)
    counts = [plant.run(100, 0, 1, 0, 4) for _ in range(10)]
    assert sum(c["fb_edges"] for c in counts) == 1025
    assert sum(c["q4_edges"] for c in counts) == 2050
    assert {c["fb_edges"] for c in counts} == {102, 103}


def test_plant_counts_slow_band():
    plant = Plant(TuningCurve(flat_curves(3.9e9)), TT, LEVELS)
    result = plant.run(1000, 0, 1, 0, 4)
    assert result["fb_edges"] == 975
    assert result["q4_edges"] == 1950


@pytest.mark.parametrize("select, level", [(0, "vmid"), (1, "vmidl"), (2, "vmidh"), (3, "vmidh")])
def test_plant_holds_selected_level(select, level):
    plant = Plant(TuningCurve(linear_curves()), TT, LEVELS)
    result = plant.run(2000, 7, 1, select, 4)
    assert result["vtune"] == pytest.approx(LEVELS[level], abs=1e-6)


def test_plant_hold_follows_tuning_curve():
    plant = Plant(TuningCurve(linear_curves()), TT, LEVELS)
    plant.run(1000, 7, 1, 2, 4)
    result = plant.run(8192, 7, 1, 2, 4)
    assert result["fb_edges"] == 8192


@pytest.mark.parametrize("band, lock", [(7, 0.65), (8, 0.65 - 40 / 248), (6, 0.65 + 40 / 248)])
def test_plant_locks_at_curve_crossing(band, lock):
    plant = Plant(TuningCurve(linear_curves()), TT, LEVELS)
    plant.run(50, band, 1, 0, 4)
    plant.run(3000, band, 0, 0, 4)
    result = plant.run(1000, band, 0, 0, 4)
    assert result["vtune"] == pytest.approx(lock, abs=1e-4)
    assert result["fb_edges"] == 1000
    assert result["q4_edges"] == 2000
    assert abs(plant.detector_phase) < 1e-4


def test_plant_out_of_range_band_rails():
    # band 0 tops out at 3.72 GHz, so the pump drives VCTRL to its compliance limit
    plant = Plant(TuningCurve(linear_curves()), TT, LEVELS)
    plant.run(3000, 0, 0, 0, 4)
    result = plant.run(1000, 0, 0, 0, 4)
    assert result["fb_edges"] < 950
    assert plant.nodes[1] == pytest.approx(1.05, abs=0.02)


def test_plant_pump_code_scales_current():
    plant = Plant(TuningCurve(linear_curves()), TT, LEVELS)
    assert plant.icp(4) == pytest.approx(450e-6)
    assert plant.icp(0) == pytest.approx(270e-6)
    assert plant.icp(7) == pytest.approx(585e-6)
    table = Plant(TuningCurve(linear_curves()), TT, LEVELS, currents={4: 400e-6})
    assert table.icp(4) == 400e-6


def test_plant_rejects_missing_level():
    with pytest.raises(MeasureError):
        Plant(TuningCurve(linear_curves()), TT, {"vmid": 0.55, "vmidh": 0.65})


@pytest.mark.parametrize("params", [TT, CHANNEL])
def test_plant_agrees_with_sampled_step(params):
    # a small step, so the pump's pulse width hardly differs from the model's impulse
    plant = Plant(TuningCurve(linear_curves()), params, LEVELS)
    plant.nodes = [0.65] * plant.size
    step = 5e-12
    plant.detector_phase = -step / T_REF
    errors = []
    for _ in range(40):
        errors.append(-plant.detector_phase * T_REF)
        plant.run(1, 7, 0, 0, 4)
    expected = model.phase_step(params, step, 40)
    assert np.max(np.abs(np.array(errors) - expected)) < 0.01 * step


# sampled loop

def test_first_loop_figures_at_tt():
    f_unity, margin = model.unity_gain(TT)
    bandwidth, peaking = model.closed_loop(TT)
    assert f_unity == pytest.approx(2.46e6, rel=0.01)
    assert margin == pytest.approx(65.0, abs=1.0)
    assert bandwidth == pytest.approx(3.74e6, rel=0.01)
    assert peaking == pytest.approx(1.2, abs=0.05)


@pytest.mark.parametrize("params", [TT, CHANNEL])
def test_impedance_is_total_capacitance_at_low_frequency(params):
    total = params.c1 + params.c2 + params.c3 + params.c_load + params.c_ch
    z = model.impedance(params, 1e3)
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 1e3 * total), rel=2e-3)
    assert np.degrees(np.angle(z)) == pytest.approx(-90.0, abs=1.0)


@pytest.mark.parametrize("params", [TT, CHANNEL])
def test_sampled_agrees_with_continuous_below_reference(params):
    f = np.logspace(5, 6, 11)
    ratio = model.jitter_transfer(params, f) / model.jitter_transfer(params, f, continuous=True)
    assert np.max(np.abs(np.abs(ratio) - 1)) < 1e-3
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.05
    sampled = model.closed_loop(params)
    continuous = model.closed_loop(params, continuous=True)
    assert sampled[0] == pytest.approx(continuous[0], rel=0.01)
    assert sampled[1] == pytest.approx(continuous[1], abs=0.02)


@pytest.mark.parametrize("gain, inside", [(0.6, False), (0.85, True), (1.15, False)])
def test_loop_gain_against_window(gain, inside):
    bandwidth, peaking = model.closed_loop(scaled(icp=gain))
    assert (2.5e6 <= bandwidth <= 4.0e6 and peaking <= 2.0) == inside


@pytest.mark.parametrize("resistance, capacitance", [(1.0, 1.0), (1.12, 1.10), (0.89, 0.90)])
@pytest.mark.parametrize("gain", [0.68, 1.05])
def test_window_holds_with_filter_at_corner(resistance, capacitance, gain):
    # Icp R1 Kvco kept at the gain times its tt value while R and C move
    corner = scaled(r1=resistance, r3=resistance, c1=capacitance, c2=capacitance,
                    c3=capacitance, icp=gain / resistance)
    bandwidth, peaking = model.closed_loop(corner)
    assert 2.5e6 <= bandwidth <= 4.0e6
    assert peaking <= 2.0


def test_doubled_kvco_is_caught():
    bandwidth, _ = model.closed_loop(scaled(kvco=2.0))
    assert bandwidth > 7e6
    bandwidth, _ = model.closed_loop(scaled(kvco=0.5))
    assert bandwidth < 2.0e6


def test_swapped_pump_sign_grows():
    swapped = scaled(icp=-1.0)
    errors = model.phase_step(swapped, 10e-12, 50)
    assert abs(errors[-1]) > 100 * 10e-12
    assert not model.stable(swapped)
    with pytest.raises(MeasureError):
        model.closed_loop(swapped)


@pytest.mark.parametrize("params", [TT, CHANNEL])
def test_phase_step_first_cycles_match_integration(params):
    # the filter and the feedback edge integrated by small steps, one pump impulse an edge
    a, b = model.filter_equations(params)
    steps = 4000
    h = T_REF / steps
    state = np.zeros(len(b))
    error = 20e-12
    expected = []
    for _ in range(4):
        expected.append(error)
        state = state + b * params.icp * error
        area = 0.0
        for _ in range(steps):
            next_state = runge_kutta(a, state, h)
            area += h / 2 * (state[-1] + next_state[-1])
            state = next_state
        error -= params.kvco * T_REF / params.n * area
    errors = model.phase_step(params, 20e-12, 4)
    assert errors == pytest.approx(expected, rel=1e-4)
    assert errors[1] < errors[0]


def test_phase_step_settles():
    # the zero's slow pole leaves a tail of about 34 cycles after the undershoot near cycle 28
    errors = model.phase_step(TT, 100e-12, 300)
    assert errors[0] == 100e-12
    assert -15e-12 < np.min(errors) < -12e-12
    assert np.all(np.abs(errors[200:]) < 0.2e-12)


# supply jitter

TONES = [25e6, 50e6]


def pushes(low, tones, path=0.0, buffer=0.0):
    return {"low_hz_per_v": low, "tone_hz": TONES, "tones_hz_per_v": list(tones),
            "path_s_per_v": path, "buf_s_per_v": buffer}


def flat(value):
    return pushes(value, [value, value])


PUSH = pushes(8e6, [8e6, 8e6], 30e-12, 25e-12)


def test_buffer_pushing_adds_directly():
    assert model.supply_jitter_ps(TT, pushes(0, [0, 0], buffer=25e-12)) == pytest.approx(0.5)
    assert model.supply_jitter_ps(TT, pushes(0, [0, 0], buffer=-25e-12)) == pytest.approx(0.5)


def test_path_pushing_follows_jitter_transfer_peak():
    _, peaking = model.closed_loop(TT)
    expected = 0.6 * 10 ** (peaking / 20)
    assert model.supply_jitter_ps(TT, pushes(0, [0, 0], path=30e-12)) == \
        pytest.approx(expected, rel=0.01)


def test_oscillator_pushing_free_running():
    # a loop far too slow to correct, so the worst is the free-running wander at 100 kHz
    slow = scaled(icp=1e-6)
    expected = 2 * 8e6 * 0.01 / (2 * math.pi * 100e3 * 4.0e9) * 1e12
    assert model.supply_jitter_ps(slow, flat(-8e6)) == pytest.approx(expected, rel=0.01)


def test_oscillator_pushing_is_worst_near_bandwidth():
    f = np.logspace(5, np.log10(50e6), 400)
    term = model.supply_jitter_terms(TT, flat(8e6), f)["oscillator"]
    worst = f[np.argmax(term)]
    assert 1e6 < worst < 4e6
    assert model.supply_jitter_ps(TT, flat(8e6)) == pytest.approx(2.73, abs=0.02)


def test_supply_terms_add_in_magnitude():
    total = model.supply_jitter_ps(TT, PUSH)
    parts = [model.supply_jitter_ps(TT, flat(8e6)),
             model.supply_jitter_ps(TT, pushes(0, [0, 0], path=30e-12)),
             model.supply_jitter_ps(TT, pushes(0, [0, 0], buffer=25e-12))]
    assert max(parts) < total <= sum(parts) + 1e-9
    flipped = pushes(-8e6, [-8e6, 8e6j], -30e-12, 25e-12)
    assert model.supply_jitter_ps(TT, flipped) == pytest.approx(total)


def test_supply_jitter_needs_every_term():
    for name in PUSH:
        push = dict(PUSH)
        del push[name]
        with pytest.raises(MeasureError):
            model.supply_jitter_ps(TT, push)


# pushing by the ripple's frequency

@pytest.mark.parametrize("low, high", [(20e6, 4e6), (4e6, 20e6)])
def test_oscillator_pushing_by_band(low, high):
    f = np.array([100e3, 1e6, 3e6, 3.1e6, 10e6, 24e6, 25e6, 35e6, 50e6])
    found = model.oscillator_pushing(pushes(-low, [high, -high]), f)
    between = max(low, high)
    assert found == pytest.approx([low, low, low, between, between, between, high, high, high])

    # each band's jitter term is the flat pushing's of that band
    terms = model.supply_jitter_terms(TT, pushes(low, [high, high]), f)["oscillator"]
    assert terms[:3] == pytest.approx(model.supply_jitter_terms(TT, flat(low), f[:3])["oscillator"])
    assert terms[-3:] == pytest.approx(model.supply_jitter_terms(TT, flat(high), f[-3:])["oscillator"])


def test_oscillator_pushing_between_unequal_tones():
    # log interpolation: midway between 25 and 50 MHz in log is the mean, held beyond 50 MHz
    push = pushes(1e6, [10e6, 30e6])
    found = model.oscillator_pushing(push, [25e6, math.sqrt(25e6 * 50e6), 50e6, 60e6, 10e6])
    assert found == pytest.approx([10e6, 20e6, 30e6, 30e6, 30e6])
    found = model.oscillator_pushing(pushes(1e6, [30e6, 10e6]), [25e6, 50e6, 60e6])
    assert found == pytest.approx([30e6, 10e6, 10e6])


@pytest.mark.parametrize("low, high", [(8e6, 100 * 8e6), (100 * 8e6, 8e6)])
def test_supply_jitter_follows_each_band(low, high):
    # With a loop far too slow to correct, the free-running wander K / f is worst at the lowest
    # frequency of the band with the larger pushing: 100 kHz for the step's figure, just above
    # 3 MHz for the tones' (which rule from 3 MHz up when they are the larger).
    slow = scaled(icp=1e-6)
    worst, at = (low, 100e3) if low * 30 > high else (high, 3e6)
    expected = 2 * worst * 0.01 / (2 * math.pi * at * 4.0e9) * 1e12
    assert model.supply_jitter_ps(slow, pushes(low, [high, high])) == pytest.approx(expected, rel=0.03)


def test_oscillator_pushing_refuses_bad_tones():
    with pytest.raises(MeasureError):
        model.oscillator_pushing(dict(PUSH, tone_hz=[50e6, 25e6]), [1e6])
    with pytest.raises(MeasureError):
        model.oscillator_pushing(dict(PUSH, tone_hz=[1e6, 25e6]), [1e6])
    with pytest.raises(MeasureError):
        model.oscillator_pushing(dict(PUSH, tones_hz_per_v=[8e6]), [1e6])
    with pytest.raises(MeasureError):
        model.oscillator_pushing(dict(PUSH, low_hz_per_v=np.nan), [1e6])
    with pytest.raises(MeasureError):
        model.oscillator_pushing(dict(PUSH, tone_hz=[]), [1e6])


# pump mismatch

def test_static_offset_known_answers():
    # DN twice UP with a quarter-period reset: UP must stay on a quarter period longer
    assert model.static_offset(1.0, 2.0, T_REF / 4) == pytest.approx(T_REF / 4)
    assert model.static_offset(2.0, 1.0, T_REF / 4) == pytest.approx(-T_REF / 4)
    assert model.static_offset(455e-6, 445e-6, 200e-12) == pytest.approx(-200e-12 * 10 / 445)
    assert model.static_offset(445e-6, 455e-6, 200e-12) == pytest.approx(200e-12 * 10 / 445)
    assert model.static_offset(450e-6, 450e-6, 200e-12) == 0.0


def test_static_offset_leaves_no_net_charge():
    for up, down in ((430e-6, 470e-6), (470e-6, 430e-6)):
        error = model.static_offset(up, down, 180e-12)
        up_width = 180e-12 + max(error, 0.0)
        down_width = 180e-12 + max(-error, 0.0)
        assert up * up_width - down * down_width == pytest.approx(0.0, abs=1e-22)


def test_pump_tone_known_answer_in_both_orders():
    # UP 1 on half a period, DN 2 on its second quarter: the fundamental is 2/pi
    assert model.pump_tone(1.0, 2.0, T_REF / 4, 1 / T_REF) == pytest.approx(2 / math.pi, rel=1e-9)
    assert model.pump_tone(2.0, 1.0, T_REF / 4, 1 / T_REF) == pytest.approx(2 / math.pi, rel=1e-9)


def test_pump_tone_of_short_pulses_is_their_first_moment():
    # zero net charge leaves the first moment: w f_ref I_weak (reset + |e|) |e|
    for up, down in ((440e-6, 460e-6), (460e-6, 440e-6)):
        error = model.static_offset(up, down, 200e-12)
        weak = min(up, down)
        expected = 2 * math.pi * 125e6 ** 2 * weak * (200e-12 + abs(error)) * abs(error)
        assert model.pump_tone(up, down, 200e-12, 125e6) == pytest.approx(expected, rel=0.03)


def pulse_train(p, up, down, reset, cycles=40, points=200):
    """V_ch of the filter driven by the locked pump's pulses, stepped exactly mode by mode."""
    modes = model.Modes(p)
    error = model.static_offset(up, down, reset)
    end = max(error, 0.0) + reset
    start = min(error, 0.0)
    pieces = [(start, 0.0, -down), (0.0, error, up), (max(error, 0.0), end, up - down)]
    pieces = [piece for piece in pieces if piece[1] > piece[0]]
    rest = np.linspace(end, start + p.period, points)
    pieces += [(a, b, 0.0) for a, b in zip(rest[:-1], rest[1:])]

    state = np.zeros(len(modes.rates))
    times, values = [], []
    for cycle in range(cycles):
        for a, b, current in pieces:
            step = b - a
            x = modes.rates * step
            area = np.where(np.abs(x) < 1e-12, step, np.expm1(x) / np.where(x == 0, 1, modes.rates))
            state = np.exp(x) * state + area * modes.drive * current
            times.append(cycle * p.period + b)
            values.append(float(modes.tuning @ state))
    return np.array(times), np.array(values)


@pytest.mark.parametrize("up, down", [(400e-6, 500e-6), (500e-6, 400e-6)])
def test_mismatch_ripple_follows_the_filter(up, down):
    t, v = pulse_train(CHANNEL, up, down, 200e-12)
    measured = measure.tone_amplitude(t, v, 125e6, 20 * T_REF)
    ripple, spur = model.mismatch_spur(CHANNEL, up, down, 200e-12)
    assert ripple == pytest.approx(measured, rel=0.01)
    assert spur == pytest.approx(20 * math.log10(248e6 * measured / 250e6), abs=0.1)


def test_mismatch_spur_follows_kvco_and_mismatch():
    _, spur = model.mismatch_spur(TT, 445e-6, 455e-6, 200e-12)
    _, doubled_kvco = model.mismatch_spur(scaled(kvco=2.0), 445e-6, 455e-6, 200e-12)
    _, doubled_mismatch = model.mismatch_spur(TT, 440e-6, 460e-6, 200e-12)
    assert doubled_kvco - spur == pytest.approx(6.02, abs=0.01)
    # twice the mismatch, and a little more because the longer side also grows with the offset
    assert 6.02 < doubled_mismatch - spur < 6.6


@pytest.mark.parametrize("up, down, reset", [(0.0, 450e-6, 200e-12), (450e-6, -450e-6, 200e-12),
                                             (450e-6, 450e-6, 0.0), (np.nan, 450e-6, 200e-12),
                                             (450e-6, 450e-6, np.inf)])
def test_mismatch_rejects_bad_input(up, down, reset):
    with pytest.raises(MeasureError):
        model.static_offset(up, down, reset)
    with pytest.raises(MeasureError):
        model.mismatch_spur(TT, up, down, reset)


def test_matched_pump_has_no_spur_to_print():
    with pytest.raises(MeasureError):
        model.mismatch_spur(TT, 450e-6, 450e-6, 200e-12)


# filter values and step agreement

def lpf_table(r1=4.67e3, c1=75e-12, c2=1.75e-12, r3=2.0e3, c3=0.5e-12):
    f = np.logspace(5, np.log10(2e6), 14)
    w = 2 * np.pi * f
    zero = 1 / (1 + 1j * w * r1 * c1)
    ctrl = 1j * w * c1 * zero + 1j * w * c2
    return {"frequency": f, "ctrl_re": ctrl.real, "ctrl_im": ctrl.imag, "tune_im": w * c3,
            "zero_re": zero.real, "zero_im": zero.imag, "held_re": np.full(f.shape, 1 / r3)}


def test_filter_values_known_network():
    values = measure.filter_values(lpf_table())
    assert values["r1"] == pytest.approx(4.67e3, rel=1e-6)
    assert values["c1"] == pytest.approx(75e-12, rel=1e-6)
    assert values["c2"] == pytest.approx(1.75e-12, rel=1e-6)
    assert values["r3"] == pytest.approx(2.0e3, rel=1e-6)
    assert values["c3"] == pytest.approx(0.5e-12, rel=1e-6)


def test_filter_values_tell_values_apart():
    values = measure.filter_values(lpf_table(r1=9.34e3, c2=3.5e-12))
    assert values["r1"] == pytest.approx(9.34e3, rel=1e-6)
    assert values["c2"] == pytest.approx(3.5e-12, rel=1e-6)
    assert values["c1"] == pytest.approx(75e-12, rel=1e-6)


def test_filter_values_reject_garbled_tables():
    table = lpf_table()
    del table["zero_im"]
    with pytest.raises(MeasureError):
        measure.filter_values(table)
    table = lpf_table()
    table["ctrl_re"] = -table["ctrl_re"]
    with pytest.raises(MeasureError):
        measure.filter_values(table)
    table = lpf_table()
    table["tune_im"] = table["tune_im"] * np.linspace(1, 2, len(table["tune_im"]))
    with pytest.raises(MeasureError):
        measure.filter_values(table)


def test_step_error_known_difference():
    measured = np.array([100e-12, 80e-12, 50e-12, 30e-12])
    model_errors = np.array([100e-12, 90e-12, 45e-12, 30e-12, 10e-12])
    assert measure.step_error_pct(model_errors, measured, 100e-12) == pytest.approx(10.0)
    assert measure.step_error_pct(measured, model_errors[:4], -50e-12) == pytest.approx(20.0)


def test_step_error_catches_swapped_sign():
    errors = model.phase_step(TT, 100e-12, 10)
    assert measure.step_error_pct(errors, errors, 100e-12) == 0.0
    assert measure.step_error_pct(errors, -errors, 100e-12) == pytest.approx(200.0)


@pytest.mark.parametrize("model_errors, measured, step", [
    ([1e-12, 2e-12], [1e-12, 2e-12, 3e-12], 1e-12),
    ([1e-12], [], 1e-12),
    ([1e-12, 2e-12], [1e-12, float("nan")], 1e-12),
    ([1e-12], [1e-12], 0.0),
])
def test_step_error_rejects_bad_input(model_errors, measured, step):
    with pytest.raises(MeasureError):
        measure.step_error_pct(model_errors, measured, step)


# loopmodel step

class FakeLogic:
    def __init__(self, code):
        self.code = code
        self.calls = []

    def calibrate(self, curve, params, levels, band):
        self.calls.append((band, params.icp))
        return self.code

    def cold_start(self, curve, params, levels):
        parts = {"bias": 20e-6, "ring": 2e-6, "search": 4e-6, "final": 16e-6, "cal": 107e-6,
                 "close": 1e-6}
        return {"band": 7, "icp_code": self.code, "lock_time_s": 150e-6, "parts_s": parts}


PUMP_VCTRL = np.array([0.30, 0.40, 0.50, 0.55, 0.60, 0.70, 0.80])
RESET = 200e-12


def pump_sweep(slope=0.1):
    """UP rising 10 % a volt from DN at 0.55 V, so the mismatch changes sign across the window."""
    icp = {code: 45e-6 * (6 + code) for code in range(8)}
    return {"vctrl": PUMP_VCTRL.copy(),
            "up": {code: icp[code] * (1 + slope * (PUMP_VCTRL - 0.55)) for code in icp},
            "down": {code: np.full(PUMP_VCTRL.shape, icp[code]) for code in icp}}


def earlier_results(reaching=(7, 8)):
    icp = {code: 45e-6 * (6 + code) for code in range(8)}
    return {
        "ring": {"_curves": linear_curves(), "_reaching": list(reaching),
                 "_channel": {"c_fast": 0.89e-12, "r_ch": 0.0, "c_ch": 0.0},
                 "_kvco": {band: 248e6 for band in range(16)},
                 "_vlock": {7: 0.65, 8: 0.65 - 40 / 248}},
        "pump": {"_icp": icp, "_levels": LEVELS, "_sides": pump_sweep()},
        "pushing": {"_push": PUSH},
        "spur": {"_reset_s": RESET},
    }


def test_step_figures_per_reaching_band():
    logic = FakeLogic(code=2)
    figures = model_step.earlier_figures(earlier_results())
    printed = model_step.loop_figures(measure.filter_values(lpf_table()), figures, logic)
    assert printed["icp_code"] == [2, 2]
    assert [band for band, _ in logic.calls] == [7, 8]
    assert logic.calls[0][1] == pytest.approx(450e-6)

    # bandwidth and peaking are left to the gain bench, and code 2 is 0.8 of code 4's current
    assert not {"bw_mhz", "peaking_db", "bw_uncal_mhz", "peaking_uncal_db"} & set(printed)
    assert printed["_params"][7].icp == pytest.approx(0.8 * TT.icp)
    assert printed["supply_jitter_ps"] == pytest.approx(
        max(model.supply_jitter_ps(params, PUSH) for params in printed["_params"].values()), abs=1e-3)
    assert printed["lock_time_us"] == 150.0
    assert printed["lock_bias_us"] == 20.0
    assert printed["lock_cal_us"] == 107.0
    assert printed["cold_start_locked"] == 1
    assert printed["r1_kohm"] == pytest.approx(4.67)
    assert printed["c1_pf"] == pytest.approx(75.0)
    assert 3.0 < printed["supply_jitter_ps"] < 6.0


def test_step_takes_the_mismatch_at_each_band_lock_point():
    figures = model_step.earlier_figures(earlier_results())
    printed = model_step.loop_figures(measure.filter_values(lpf_table()), figures, FakeLogic(2))

    # UP is 1 % strong at band 7's 0.65 V and 0.613 % weak at band 8's 0.4887 V
    weak = 0.1 * 40 / 248 - 0.01
    assert printed["icp_mismatch_lock_pct"] == [pytest.approx(100 * 0.01 / 1.005, abs=1e-3),
                                                pytest.approx(-100 * weak / (1 - weak / 2), abs=1e-3)]
    assert printed["static_offset_ps"] == [pytest.approx(-2.0, abs=1e-3),
                                           pytest.approx(200 * weak / (1 - weak), abs=1e-3)]

    params = model_step.loop_params(measure.filter_values(lpf_table()), figures, 7, 2)
    icp = 45e-6 * 8
    _, spur = model.mismatch_spur(params, icp * 1.01, icp, RESET)
    assert printed["spur_model_dbc"] == pytest.approx(spur, abs=0.01)


@pytest.mark.parametrize("kvco", [{7: 300e6, 8: 150e6}, {7: 150e6, 8: 300e6}])
def test_step_prints_the_worst_band(kvco):
    results = earlier_results()
    results["ring"]["_kvco"] = kvco
    results["pump"]["_sides"] = pump_sweep(slope=0.0)
    results["pump"]["_sides"]["up"] = {code: 1.01 * up for code, up
                                       in results["pump"]["_sides"]["up"].items()}
    figures = model_step.earlier_figures(results)
    values = measure.filter_values(lpf_table())
    printed = model_step.loop_figures(values, figures, FakeLogic(2))

    params = {band: model_step.loop_params(values, figures, band, 2) for band in (7, 8)}
    jitter = [model.supply_jitter_ps(params[band], PUSH) for band in (7, 8)]
    spur = [model.mismatch_spur(params[band], 1.01 * 45e-6 * 8, 45e-6 * 8, RESET)[1]
            for band in (7, 8)]
    assert max(jitter) - min(jitter) > 0.5
    assert max(spur) - min(spur) > 5.0
    assert printed["supply_jitter_ps"] == pytest.approx(max(jitter), abs=1e-3)
    assert printed["spur_model_dbc"] == pytest.approx(max(spur), abs=0.01)


def test_step_prints_a_failed_cold_start_as_unlocked():
    class FailingLogic(FakeLogic):
        def cold_start(self, curve, params, levels):
            return {"band": 11, "icp_code": 7, "lock_time_s": None, "state": "failed",
                    "flags": ["gain_fail"]}

    figures = model_step.earlier_figures(earlier_results())
    printed = model_step.loop_figures(measure.filter_values(lpf_table()), figures,
                                      FailingLogic(7))
    assert printed["cold_start_locked"] == 0
    assert "lock_time_us" not in printed
    assert printed["icp_code"] == [7, 7]


def test_step_names_missing_step():
    results = earlier_results()
    del results["pushing"]
    with pytest.raises(BenchError, match="pushing"):
        model_step.loopmodel(None, results)
    results = earlier_results()
    del results["ring"]["_kvco"]
    with pytest.raises(BenchError, match="_kvco"):
        model_step.loopmodel(None, results)


def test_step_needs_the_spur_step_and_the_pump_sweep():
    results = earlier_results()
    del results["spur"]
    with pytest.raises(BenchError, match="spur"):
        model_step.earlier_figures(results)
    results = earlier_results()
    del results["pump"]["_sides"]
    with pytest.raises(BenchError, match="_sides"):
        model_step.earlier_figures(results)


def test_pump_sides_interpolate_between_levels():
    figures = {"_sides": pump_sweep()}
    up, down = model_step.pump_sides(figures, 4, 0.65)
    assert up == pytest.approx(450e-6 * 1.01)
    assert down == pytest.approx(450e-6)
    up, _ = model_step.pump_sides(figures, 0, 0.45)
    assert up == pytest.approx(270e-6 * 0.99)


def garbled(change):
    sides = pump_sweep()
    change(sides)
    return {"_sides": sides}


@pytest.mark.parametrize("figures, error", [
    (garbled(lambda sides: sides["up"].pop(4)), BenchError),
    (garbled(lambda sides: sides.pop("vctrl")), BenchError),
    (garbled(lambda sides: sides["down"].__setitem__(4, -sides["down"][4])), MeasureError),
    (garbled(lambda sides: sides["up"].__setitem__(4, sides["up"][4][:5])), MeasureError),
    (garbled(lambda sides: sides["up"][4].__setitem__(2, np.nan)), MeasureError),
    (garbled(lambda sides: sides.__setitem__("vctrl", sides["vctrl"][::-1])), BenchError),
])
def test_pump_sides_reject_garbled_sweep(figures, error):
    with pytest.raises(error):
        model_step.pump_sides(figures, 4, 0.6)


@pytest.mark.parametrize("vctrl", [0.25, 0.85])
def test_pump_sides_reject_a_lock_point_outside_the_sweep(vctrl):
    with pytest.raises(BenchError, match="outside"):
        model_step.pump_sides({"_sides": pump_sweep()}, 4, vctrl)


def test_step_needs_kvco_of_every_reaching_band():
    results = earlier_results()
    del results["ring"]["_vlock"][8]
    figures = model_step.earlier_figures(results)
    with pytest.raises(BenchError, match="band 8"):
        model_step.loop_figures(measure.filter_values(lpf_table()), figures, FakeLogic(4))


def test_step_without_reaching_band_fails():
    with pytest.raises(BenchError):
        figures = model_step.earlier_figures(earlier_results(()))
        model_step.loop_figures(measure.filter_values(lpf_table()), figures, FakeLogic(4))


def test_step_runs_deck_and_logic(monkeypatch):
    runs = []

    def fake_run(corner, deck, params=None, scale="time", **_):
        runs.append((deck, params, scale))
        return lpf_table()

    fake_logic = types.ModuleType("elvox.logic")
    fake_logic.calibrate = FakeLogic(4).calibrate
    fake_logic.cold_start = FakeLogic(4).cold_start
    monkeypatch.setitem(sys.modules, "elvox.logic", fake_logic)
    monkeypatch.setattr(model_step.decks, "run", fake_run)
    printed = model_step.loopmodel(None, earlier_results())
    assert runs == [("lpf", {"vbias": "0.5500"}, "frequency")]
    assert printed["icp_code"] == [4, 4]


# phase response from a run's own start

def lock_curve(kvco=248e6):
    vtune = np.linspace(0.2, 0.9, 15)
    return TuningCurve({7: (vtune, 4.0e9 + kvco * (vtune - 0.65))})


LOCKED = [0.65, 0.65, 0.65]


@pytest.mark.parametrize("step", [20e-12, -150e-12])
def test_phase_response_follows_phase_step(step):
    response = model.phase_response(lock_curve(), 7, TT, LOCKED, step, 40)
    expected = model.phase_step(TT, step, 40)
    assert measure.step_error_pct(response[1:], expected[1:], step) < 0.1


def test_phase_response_frequency_error():
    # 10 mV above lock is 2.48 MHz fast, so the feedback edge gains 4.96 ps a cycle
    idle = dataclasses.replace(TT, icp=1e-12)
    errors = model.phase_response(lock_curve(), 7, idle, [0.66, 0.66, 0.66], 0.0, 3)
    assert errors * 1e12 == pytest.approx([0.0, -4.96, -9.92], abs=0.01)


def test_phase_response_late_reference_edge():
    plain = model.phase_response(lock_curve(), 7, TT, LOCKED, -100e-12, 3)
    late = model.phase_response(lock_curve(), 7, TT, LOCKED, -100e-12, 3, [8.01e-9, 8e-9])
    assert (late[1] - plain[1]) * 1e12 == pytest.approx(-10.0, abs=1e-6)
    assert late[0] == plain[0]


@pytest.mark.parametrize("params, kvco", [
    (scaled(icp=0.5), 248e6),
    (scaled(icp=2.0), 248e6),
    (TT, 124e6),
    (TT, 496e6),
])
def test_wrong_pump_or_kvco_disagrees(params, kvco):
    run = model.phase_response(lock_curve(), 7, TT, LOCKED, -150e-12, 11)
    wrong = model.phase_response(lock_curve(kvco), 7, params, LOCKED, -150e-12, 11)
    assert measure.step_error_pct(wrong[1:], run[1:], run[0]) > 30.0


@pytest.mark.parametrize("nodes, periods", [
    ([0.65, 0.65], None),
    ([0.65, float("nan"), 0.65], None),
    (LOCKED, [8e-9]),
    (LOCKED, [8e-9, -8e-9, 8e-9]),
])
def test_phase_response_rejects_bad_start(nodes, periods):
    with pytest.raises(MeasureError):
        model.phase_response(lock_curve(), 7, TT, nodes, 10e-12, 4, periods)


# varactor channel

def test_channel_node_lags_vtune():
    a, b = model.filter_equations(CHANNEL)
    assert a.shape == (4, 4)
    assert a[3, 2] == pytest.approx(1 / (CHANNEL.r_ch * CHANNEL.c_ch))
    assert a[2, 2] == pytest.approx(-(1 / CHANNEL.r3 + 1 / CHANNEL.r_ch) / CHANNEL.c_tune)
    assert np.all(np.abs(a.sum(axis=1)) < 1e-9 * np.abs(a).max(axis=1))
    f = 40e6
    lag = model.impedance(CHANNEL, f) / model.impedance(dataclasses.replace(CHANNEL, r_ch=1.0), f)
    assert np.degrees(np.angle(lag)) < -20


def test_small_channel_resistance_is_the_lumped_load():
    merged = dataclasses.replace(CHANNEL, r_ch=1.0)
    assert model.closed_loop(merged)[0] == pytest.approx(model.closed_loop(LUMPED)[0], rel=1e-3)
    assert model.closed_loop(merged)[1] == pytest.approx(model.closed_loop(LUMPED)[1], abs=1e-3)


def test_channel_lag_widens_and_peaks():
    lumped_bandwidth, lumped_peaking = model.closed_loop(LUMPED)
    bandwidth, peaking = model.closed_loop(CHANNEL)
    assert bandwidth == pytest.approx(3.97e6, rel=0.01)
    assert peaking == pytest.approx(1.34, abs=0.02)
    assert bandwidth > lumped_bandwidth and peaking > lumped_peaking


def test_channel_needs_its_resistance():
    with pytest.raises(MeasureError):
        model.filter_equations(dataclasses.replace(CHANNEL, r_ch=0.0))


def test_hold_moves_the_channel_as_integrated():
    plant = Plant(TuningCurve(linear_curves()), CHANNEL, LEVELS)
    plant.run(1, 7, 1, 2, 4)

    # VCTRL at VMIDH from VMID, the rest integrated by small steps
    a, _ = model.filter_equations(CHANNEL)
    held = [0, 2, 3]
    sub_a = a[np.ix_(held, held)]
    steps = 4000
    h = T_REF / steps
    offsets = np.full(3, LEVELS["vmid"] - LEVELS["vmidh"])
    for _ in range(steps):
        offsets = runge_kutta(sub_a, offsets, h)
    expected = LEVELS["vmidh"] + offsets
    assert plant.nodes[1] == LEVELS["vmidh"]
    assert [plant.nodes[k] for k in held] == pytest.approx(expected.tolist(), abs=1e-9)
    assert plant.tuning < plant.vtune < LEVELS["vmidh"]


def test_phase_response_starts_channel_at_vtune():
    three = model.phase_response(lock_curve(), 7, CHANNEL, LOCKED, -150e-12, 11)
    four = model.phase_response(lock_curve(), 7, CHANNEL, LOCKED + [0.65], -150e-12, 11)
    assert three == pytest.approx(four)
    with pytest.raises(MeasureError):
        model.phase_response(lock_curve(), 7, CHANNEL, LOCKED + [0.65, 0.65], -150e-12, 11)
    with pytest.raises(MeasureError):
        model.phase_response(lock_curve(), 7, TT, LOCKED + [0.65], -150e-12, 11)


def test_channel_offset_moves_the_frequency():
    # the channel 10 mV above lock runs 2.48 MHz fast while it decays through R_ch into a
    # VTUNE made stiff
    idle = dataclasses.replace(CHANNEL, icp=1e-12, c3=1e-6)
    errors = model.phase_response(lock_curve(), 7, idle, LOCKED + [0.66], 0.0, 2)
    tau = CHANNEL.r_ch * CHANNEL.c_ch
    assert errors[1] * 1e12 == pytest.approx(-4.96 * tau / T_REF * (1 - math.exp(-T_REF / tau)),
                                             rel=0.05)


def test_step_takes_the_channel():
    logic = FakeLogic(code=4)
    results = earlier_results()
    results["ring"]["_channel"] = {"c_fast": 0.03e-12, "r_ch": 2.7e3, "c_ch": 1.35e-12}
    figures = model_step.earlier_figures(results)
    printed = model_step.loop_figures(measure.filter_values(lpf_table()), figures, logic)
    calibrated = printed["_params"][7]
    assert (calibrated.c_load, calibrated.r_ch, calibrated.c_ch) == (0.03e-12, 2.7e3, 1.35e-12)
    assert printed["supply_jitter_ps"] == pytest.approx(
        model.supply_jitter_ps(dataclasses.replace(CHANNEL, c3=0.5e-12), PUSH), abs=1e-3)
