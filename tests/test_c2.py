import json

import numpy as np
import pytest

from elvox import c2_sweep, measure
from elvox.decks import BenchError
from elvox.measure import MeasureError

STEP = 5e-12
SPLIT = 6e9


def window(stop=3e-9, start=12e-9):
    return start + np.arange(int(round(stop / STEP)) + 1) * STEP


def tone(t, f, amplitude, lag_degrees=0.0):
    return amplitude * np.cos(2 * np.pi * f * t - np.radians(lag_degrees))


def tank(frequencies, r, l, c):
    s = 2j * np.pi * np.asarray(frequencies)
    return 1 / (1 / r + 1 / (s * l) + s * c)


# spectral line and mode

def test_peak_finds_frequency_and_amplitude():
    t = window()
    v = tone(t, 4.013e9, 0.5) + 0.3 + tone(t, 8.7e9, 0.05)
    f, amplitude = measure.spectral_peak(t, v, 2e9, 6e9)
    assert f == pytest.approx(4.013e9, rel=2e-3)
    assert amplitude == pytest.approx(0.5, rel=0.02)


def test_peak_rejects_short_window_and_bad_band():
    t = window(stop=0.5e-9)
    with pytest.raises(MeasureError):
        measure.spectral_peak(t, tone(t, 4e9, 0.5), 2e9, 6e9)
    t = window()
    with pytest.raises(MeasureError):
        measure.spectral_peak(t, tone(t, 4e9, 0.5), 6e9, 2e9)
    with pytest.raises(MeasureError):
        measure.spectral_peak(t, tone(t, 4e9, 0.5), 2e9, 200e9)


@pytest.mark.parametrize("lower, upper, expected", [
    (0.5, 0.01, "lower"),
    (0.02, 0.09, "doubled"),
    (0.01, 0.005, "none"),
])
def test_mode_picks_larger_line(lower, upper, expected):
    t = window()
    v = tone(t, 3.94e9, lower) + tone(t, 8.7e9, upper)
    mode, low, high = measure.ring_mode(t, v, SPLIT, floor=0.03)
    assert mode == expected
    assert low[0] == pytest.approx(3.94e9, rel=5e-3)
    assert high[0] == pytest.approx(8.7e9, rel=5e-3)
    assert high[1] == pytest.approx(upper, rel=0.05)


# coupling and phase

def test_coupling_gains_take_next_gate_over_drain():
    t = window()
    f = 4e9
    drains = [tone(t, f, a) for a in (0.5, 0.4, 0.5, 0.4)]
    gates = [tone(t, f, a) for a in (0.2, 0.7, 0.8, 0.9)]
    gains = measure.coupling_gains(t, drains, gates, f)
    assert gains == pytest.approx([0.7 / 0.5, 0.8 / 0.4, 0.9 / 0.5, 0.2 / 0.4], rel=1e-3)


def test_coupling_gains_reject_mismatch_and_dead_drain():
    t = window()
    with pytest.raises(MeasureError):
        measure.coupling_gains(t, [tone(t, 4e9, 0.5)] * 4, [tone(t, 4e9, 0.5)] * 3, 4e9)
    with pytest.raises(MeasureError):
        measure.coupling_gains(t, [np.zeros_like(t)] * 4, [tone(t, 4e9, 0.5)] * 4, 4e9)


def test_lags_of_intended_ring_are_45():
    t = window()
    f = 4e9
    drains = [tone(t, f, 0.5, 45 * j) for j in range(4)]
    assert measure.ring_lags(t, drains, f) == pytest.approx([45.0] * 4, abs=0.05)


def test_lags_show_reversed_rotation_and_uneven_step():
    t = window()
    f = 4e9
    reversed_ring = [tone(t, f, 0.5, -135 * j) for j in range(4)]
    assert measure.ring_lags(t, reversed_ring, f) == pytest.approx([-135.0] * 4, abs=0.05)
    uneven = [tone(t, f, 0.5, lag) for lag in (0, 50, 90, 135)]
    assert measure.ring_lags(t, uneven, f) == pytest.approx([50, 40, 45, 45], abs=0.05)


# tank

def test_resonance_of_parallel_tank():
    r, l, c = 800.0, 2.9e-9, 0.55e-12
    f0 = 1 / (2 * np.pi * np.sqrt(l * c))
    frequencies = np.linspace(1e9, 13e9, 481)
    at, q, resistance = measure.resonance(frequencies, tank(frequencies, r, l, c), 4e9)
    assert at == pytest.approx(f0, rel=1e-3)
    assert q == pytest.approx(r * np.sqrt(c / l), rel=0.01)
    assert resistance == pytest.approx(r, rel=0.01)


def test_resonance_takes_nearest_of_two_tanks():
    frequencies = np.linspace(1e9, 13e9, 481)
    z = tank(frequencies, 800.0, 2.9e-9, 0.55e-12) + tank(frequencies, 400.0, 0.5e-9, 0.6e-12)
    low = measure.resonance(frequencies, z, 4e9)[0]
    high = measure.resonance(frequencies, z, 9e9)[0]
    assert low == pytest.approx(3.98e9, rel=0.02)
    assert high == pytest.approx(9.19e9, rel=0.03)
    peaks = measure.impedance_peaks(frequencies, z)
    assert [round(f / 1e9, 1) for f, _ in peaks] == [round(low / 1e9, 1), round(high / 1e9, 1)]
    assert peaks[0][1] > peaks[1][1]


def test_resonance_rejects_tank_without_zero_phase():
    frequencies = np.linspace(1e9, 2e9, 41)
    with pytest.raises(MeasureError):
        measure.resonance(frequencies, 2j * np.pi * frequencies * 1e-9, 1.5e9)
    with pytest.raises(MeasureError):
        measure.impedance_peaks(frequencies[::-1], np.ones(41))


# noise estimate

def test_leeson_known_value():
    # 2 F k T / P with P = 0.25 / 1600 W, times (4 GHz / (2 x 5 x 1 MHz))^2, over 4 cores
    found = measure.leeson_dbc(4e9, 5.0, 800.0, 0.5, 1e6, 26.85, factor=2.0, cores=4)
    expected = 10 * np.log10(4 * 1.380649e-23 * 300.0 / (0.25 / 1600) * 400.0 ** 2 / 4)
    assert found == pytest.approx(expected, abs=1e-6)
    assert found == pytest.approx(-113.7, abs=0.1)


def test_leeson_scales_with_q_and_swing():
    base = measure.leeson_dbc(4e9, 5.0, 800.0, 0.5, 1e6, 27)
    assert measure.leeson_dbc(4e9, 10.0, 800.0, 0.5, 1e6, 27) == pytest.approx(base - 6.02, abs=0.01)
    assert measure.leeson_dbc(4e9, 5.0, 800.0, 0.25, 1e6, 27) == pytest.approx(base + 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        measure.leeson_dbc(4e9, 0.0, 800.0, 0.5, 1e6, 27)


def test_report_needs_every_corner(tmp_path):
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / corner
        folder.mkdir()
        (folder / c2_sweep.RESULTS).write_text(json.dumps({"corner": corner, "rows": []}))
    with pytest.raises(BenchError, match="ff_cold"):
        c2_sweep.report(tmp_path)
