import numpy as np
import pytest

from elvox import measure
from elvox.measure import MeasureError
from elvox.decks import BenchError

F_OUT = 4.0e9
TONES = (25e6, 50e6)


def ring_edges(stop, deviation, start=0.0, f0=F_OUT):
    # rising edges of a ring whose frequency is f0 + deviation(t), integrated finely
    t = np.arange(start, stop, 0.1 / f0)
    phase = np.cumsum(f0 + deviation(t)) * (t[1] - t[0])
    return np.interp(np.arange(np.ceil(phase[0]), phase[-1]), phase, t)


def path_edges(count, period, delay):
    grid = 5e-9 + period * np.arange(count)
    return grid + delay(grid)


# bias transfer

def test_phasors_join_columns():
    table = {"frequency": np.array([1e5, 1e6, 1e7]), "re_vvar": np.array([0.1, 0.2, 0.3]),
             "im_vvar": np.array([0.0, -0.1, -0.2])}
    assert measure.phasors(table, "VVAR") == pytest.approx([0.1, 0.2 - 0.1j, 0.3 - 0.2j])
    with pytest.raises(MeasureError):
        measure.phasors(table, "vg2")


def test_worst_transfer_finds_the_peak_in_band():
    freq = np.logspace(4, 9, 501)
    peak = 0.05 / (1 + 1j * (freq / 3e6 - 3e6 / freq))
    assert measure.worst_transfer(freq, peak, 1e5, 5e7) == pytest.approx(0.05, rel=2e-3)
    # a larger value outside the band is ignored, in either order of the two peaks
    wide = peak + 0.2 / (1 + 1j * (freq / 5e8 - 5e8 / freq))
    assert measure.worst_transfer(freq, wide, 1e5, 5e7) < 0.06
    low = 0.2 / (1 + 1j * (freq / 2e4 - 2e4 / freq)) + peak
    assert measure.worst_transfer(freq, low, 1e5, 5e7) < 0.06


def test_worst_transfer_needs_the_whole_band():
    freq = np.logspace(5, 7, 21)
    with pytest.raises(MeasureError):
        measure.worst_transfer(freq, np.ones(21), 1e5, 5e7)


def test_at_frequency_interpolates_magnitude_and_phase():
    freq = np.logspace(5, 8, 61)
    pole = 1 / (1 + 1j * freq / 1e7)
    assert measure.at_frequency(freq, pole, 1e7) == pytest.approx(0.5 - 0.5j, abs=2e-3)
    with pytest.raises(MeasureError):
        measure.at_frequency(freq, pole, 2e8)


# tone fitting

def test_tone_fit_recovers_amplitude_phase_and_background():
    t = np.linspace(0, 40e-9, 801)
    signal = (0.3 + 2e6 * t + 0.02 * np.cos(2 * np.pi * 25e6 * t + 0.5)
              + 0.01 * np.sin(2 * np.pi * 50e6 * t))
    first, second = measure.tone_fit(t, signal, TONES)
    assert first == pytest.approx(0.02 * np.exp(0.5j), abs=1e-6)
    assert second == pytest.approx(-0.01j, abs=1e-6)


def test_tone_fit_ignores_a_tone_at_another_frequency():
    t = np.linspace(0, 40e-9, 801)
    signal = 0.02 * np.sin(2 * np.pi * 75e6 * t)
    found = measure.tone_fit(t, signal, TONES, order=0)
    assert max(abs(value) for value in found) < 1e-6


def test_tone_fit_refuses_a_short_window():
    t = np.linspace(0, 30e-9, 601)
    with pytest.raises(MeasureError):
        measure.tone_fit(t, np.sin(2 * np.pi * 25e6 * t), TONES)
    with pytest.raises(MeasureError):
        measure.tone_fit(np.linspace(0, 1e-6, 801), np.zeros(801), (10e6, 10.5e6))


def test_sine_phasor_matches_the_sin_source():
    t = np.linspace(0, 1e-7, 1001)
    phasor = measure.sine_phasor(0.01, 30)
    wave = np.real(phasor * np.exp(2j * np.pi * 10e6 * t))
    assert wave == pytest.approx(0.01 * np.sin(2 * np.pi * 10e6 * t + np.radians(30)), abs=1e-12)


# path delay

def test_delay_pushing_gives_size_and_sign():
    supply = [measure.sine_phasor(0.01), measure.sine_phasor(0.01)]
    # 30 ps/V at 5 MHz in phase with the supply, 12 ps/V at 25 MHz against it, over a settling
    # transient that both runs share
    settling = lambda t: 20e-12 * np.exp(-t / 75e-9)
    pushed = lambda t: (settling(t) + 0.3e-12 * np.sin(2 * np.pi * 5e6 * t)
                        - 0.12e-12 * np.sin(2 * np.pi * 25e6 * t))
    base = path_edges(40, 8e-9, settling)
    other = path_edges(40, 8e-9, pushed)
    times, shift = measure.edge_shift(base, other, 100e-9, 300e-9)
    first, second = measure.delay_pushing(times, shift, (5e6, 25e6), supply)
    assert first == pytest.approx(30e-12, abs=0.1e-12)
    assert second == pytest.approx(-12e-12, abs=0.1e-12)


def test_delay_pushing_on_a_grid():
    supply = [measure.sine_phasor(0.01), measure.sine_phasor(0.01)]
    pushed = lambda t: (0.3e-12 * np.sin(2 * np.pi * 5e6 * t)
                        - 0.6e-12 * np.sin(2 * np.pi * 25e6 * t))
    times, shift = measure.grid_shift(path_edges(45, 8e-9, pushed), 8e-9, 100e-9, 320e-9)
    first, second = measure.delay_pushing(times, shift, (5e6, 25e6), supply)
    assert first == pytest.approx(30e-12, abs=0.1e-12)
    assert second == pytest.approx(-60e-12, abs=0.1e-12)


def test_delay_pushing_at_a_wrong_frequency_finds_little():
    supply = [measure.sine_phasor(0.01)] * 2
    base = path_edges(40, 8e-9, lambda t: 0 * t)
    other = path_edges(40, 8e-9, lambda t: 0.3e-12 * np.sin(2 * np.pi * 5e6 * t))
    times, shift = measure.edge_shift(base, other, 100e-9, 300e-9)
    alone = measure.delay_pushing(times, shift, (25e6,), supply[:1])[0]
    assert abs(alone) < 5e-12
    right, wrong = measure.delay_pushing(times, shift, (5e6, 25e6), supply)
    assert right == pytest.approx(30e-12, abs=0.1e-12)
    assert abs(wrong) < 0.1e-12


def test_shifts_refuse_a_missing_edge():
    base = path_edges(40, 8e-9, lambda t: 0 * t)
    with pytest.raises(MeasureError):
        measure.edge_shift(base, np.delete(base, 20), 100e-9, 300e-9)
    times, shift = measure.grid_shift(np.delete(base, 20), 8e-9, 100e-9, 300e-9)
    assert shift == pytest.approx(np.zeros(times.size), abs=1e-18)
    with pytest.raises(MeasureError):
        measure.grid_shift(base + np.where(np.arange(40) > 20, 3e-9, 0), 8e-9, 100e-9, 300e-9)


# partial derivatives

def test_partial_derivatives_from_runs_that_move_several_nodes():
    # the supply step moves every node a little, and the string nodes move together
    changes = np.array([[0.02, 0.001, 0.0008, 0.0, 0.0004],
                        [0.0, 0.021, 0.018, 0.015, 0.0],
                        [0.0, 0.004, 0.024, 0.020, 0.0],
                        [0.0, 0.002, 0.009, 0.019, 0.0],
                        [0.0, 0.0, 0.0, 0.0, 0.02]])
    derivatives = np.array([9e6, -140e6, -40e6, -4e6, 450e6])
    found = measure.partial_derivatives(changes, changes @ derivatives)
    assert found == pytest.approx(derivatives, rel=1e-9)
    swapped = measure.partial_derivatives(changes[::-1], (changes @ derivatives)[::-1])
    assert swapped == pytest.approx(derivatives, rel=1e-9)


def test_partial_derivatives_refuse_runs_that_move_alike():
    changes = np.array([[0.02, 0.02], [0.02, 0.0201]])
    with pytest.raises(MeasureError):
        measure.partial_derivatives(changes, [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.partial_derivatives(np.eye(3), [1.0, 2.0])


# ring frequency

def test_frequency_shift_size_and_sign():
    base = ring_edges(8e-9, lambda t: 0 * t)
    faster = ring_edges(8e-9, lambda t: 0 * t + 2.6e6)
    slower = ring_edges(8e-9, lambda t: 0 * t - 1.3e6)
    assert measure.frequency_shift(base, faster, 3e-9, 8e-9) == pytest.approx(2.6e6, rel=1e-3)
    assert measure.frequency_shift(base, slower, 3e-9, 8e-9) == pytest.approx(-1.3e6, rel=1e-3)


def test_step_pushing_size_and_sign():
    base = ring_edges(8e-9, lambda t: 0 * t)
    faster = ring_edges(8e-9, lambda t: 0 * t + 0.4e6)
    slower = ring_edges(8e-9, lambda t: 0 * t - 0.1e6)
    assert measure.step_pushing(base, faster, 3e-9, 8e-9, 0.02) == pytest.approx(20e6, rel=1e-3)
    assert measure.step_pushing(base, slower, 3e-9, 8e-9, 0.02) == pytest.approx(-5e6, rel=1e-3)
    assert measure.step_pushing(base, slower, 3e-9, 8e-9, -0.02) == pytest.approx(5e6, rel=1e-3)
    for step in (0.0, np.nan):
        with pytest.raises(MeasureError):
            measure.step_pushing(base, faster, 3e-9, 8e-9, step)
    with pytest.raises(MeasureError):
        measure.step_pushing(base, faster[:2], 3e-9, 8e-9, 0.02)


def test_frequency_pushing_from_a_supply_sine():
    supply = [measure.sine_phasor(0.01), measure.sine_phasor(0.01)]
    # 40 MHz/V at 25 MHz in phase, 20 MHz/V at 50 MHz lagging 90 degrees
    sine = lambda t: (0.4e6 * np.sin(2 * np.pi * 25e6 * t)
                      - 0.2e6 * np.cos(2 * np.pi * 50e6 * t))
    base = ring_edges(48e-9, lambda t: 0 * t)
    pushed = ring_edges(48e-9, sine)
    first, second = measure.frequency_pushing(base, pushed, 6e-9, 46e-9, TONES, supply)
    assert first == pytest.approx(40e6, abs=0.4e6)
    assert second == pytest.approx(-20e6j, abs=0.4e6)


def test_frequency_pushing_refuses_unaligned_runs():
    base = ring_edges(48e-9, lambda t: 0 * t)
    other = ring_edges(48e-9, lambda t: 0 * t + 30e6)
    with pytest.raises(MeasureError):
        measure.frequency_pushing(base, other, 6e-9, 46e-9, TONES, [1j, 1j])


def test_cycle_mean_over_whole_cycles():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.55 + 0.3 * np.sin(2 * np.pi * F_OUT * t) + np.where(t > 5e-9, 0.02, 0.0)
    edges = measure.crossings(t, v - 0.55 - np.where(t > 5e-9, 0.02, 0.0))
    early = edges[(edges > 1e-9) & (edges < 4.9e-9)]
    late = edges[edges > 5.1e-9]
    assert measure.cycle_mean(t, v, early) == pytest.approx(0.55, abs=1e-5)
    assert measure.cycle_mean(t, v, late) == pytest.approx(0.57, abs=1e-5)
    with pytest.raises(MeasureError):
        measure.cycle_mean(t, v, edges[:1])


def test_start_time_of_a_growing_swing():
    t = np.linspace(0, 20e-9, 8001)
    envelope = 0.4 / (1 + np.exp(-(t - 4e-9) / 0.3e-9))
    v = envelope * np.sin(2 * np.pi * F_OUT * t)
    assert measure.start_time(t, v) == pytest.approx(4.5e-9, abs=0.3e-9)
    later = 0.4 / (1 + np.exp(-(t - 8e-9) / 0.3e-9)) * np.sin(2 * np.pi * F_OUT * t)
    assert measure.start_time(t, later) == pytest.approx(8.5e-9, abs=0.3e-9)
    with pytest.raises(MeasureError):
        measure.start_time(t, 0 * t)


def test_disagreement():
    assert measure.disagreement_pct(10.0, 12.0) == pytest.approx(20.0)
    assert measure.disagreement_pct(10.0, -10.0) == pytest.approx(200.0)
    assert measure.disagreement_pct(8j, 8.0) == pytest.approx(100 * np.sqrt(2))
    with pytest.raises(MeasureError):
        measure.disagreement_pct(0.0, 1.0)


# bias paths of the core

def test_paths_follow_the_core():
    from elvox import pushing

    found = pushing.paths()
    assert {"vvar", "vg2", "tail"} <= set(found)
    text = pushing.CORE.read_text().lower()
    for feed, gates, inside in found.values():
        if inside:
            assert feed in text
        assert all(gate in text or gate == "vg2" for gate in gates)


# band search

def band_table(top, steps):
    return {code: top - sum(steps[:code]) for code in range(16)}


@pytest.mark.parametrize("top, steps", [
    (4.38e9, [45e6] * 15),
    (4.47e9, [52e6, 30e6, 60e6, 41e6] * 3 + [50e6, 38e6, 47e6]),
    (4.02e9, [20e6] * 15),
    (4.90e9, [40e6] * 15),
    (3.90e9, [40e6] * 15),
])
def test_bracketing_band_finds_the_nearest(top, steps):
    from elvox import pushing

    table = band_table(top, steps)
    probed = []

    def probe(code):
        probed.append(code)
        return table[code]

    nearest = min(table, key=lambda code: abs(table[code] - F_OUT))
    assert pushing.bracketing_band(probe) == nearest
    assert len(probed) == len(set(probed))


def test_bracketing_band_probes_little_near_the_guess():
    from elvox import pushing

    table = band_table(4.47e9, [44e6] * 15)
    probed = []
    pushing.bracketing_band(lambda code: probed.append(code) or table[code])
    assert len(probed) <= 3



@pytest.mark.parametrize("table, nearest, probes", [
    ({8: 4.043e9, 9: 4.008e9, 10: 3.965e9}, 9, [8, 9]),
    ({8: 3.970e9, 7: 4.005e9, 6: 4.046e9}, 7, [8, 7]),
    ({8: 4.043e9, 9: 4.015e9, 10: 3.990e9}, 10, [8, 9, 10]),
    ({8: 3.960e9, 7: 3.985e9, 6: 4.020e9}, 7, [8, 7, 6]),
])
def test_bracketing_band_stops_at_a_clearly_near_code(table, nearest, probes):
    from elvox import pushing

    probed = []
    assert pushing.bracketing_band(lambda code: probed.append(code) or table[code]) == nearest
    assert probed == probes

FLOATING_CORE = """.subckt vco_core DP DN GP GN VTUNE VVAR B0 B1 B2 B3 IB EN VDD VSS
XM3 SOURCE TAILP VSS VSS sg13_lv_nmos w=64u l=0.5u
Xrbp BIAS TAILP VSS rppd w=0.5u l=38u
XM4 SOURCE TAILN VSS VSS sg13_lv_nmos w=64u l=0.5u
Xrbn BIAS TAILN VSS rppd w=0.5u l=38u
Xrvgp VVAR VARGP VSS rppd w=0.5u l=16u
Xrvcp VTUNE VARCP VSS rppd w=0.5u l=38u
XMvp VARCN VARGP VARCN VSS sg13_lv_nmos w=16u l=0.3u ng=8 rfmode=1
Xrvgn VVAR VARGN VSS rppd w=0.5u l=16u
Xrvcn VTUNE VARCN VSS rppd w=0.5u l=38u
XMvn VARCP VARGN VARCP VSS sg13_lv_nmos w=16u l=0.3u ng=8 rfmode=1
.ends vco_core
"""


def test_floating_channels_are_a_path_fed_from_vtune(tmp_path, monkeypatch):
    from elvox import pushing

    core = tmp_path / "vco_core.spice"
    core.write_text(FLOATING_CORE)
    monkeypatch.setattr(pushing, "CORE", core)
    _, feeds = pushing.core_paths()
    assert sorted(feeds["vtune"]) == ["varcn", "varcp"]
    assert sorted(feeds["vvar"]) == ["vargn", "vargp"]
    assert feeds["bias"] == ["tailp", "tailn"]


def test_channel_on_a_port_is_no_path(tmp_path, monkeypatch):
    from elvox import pushing

    core = tmp_path / "vco_core.spice"
    core.write_text(FLOATING_CORE.replace("XMvp VARCN VARGP VARCN", "XMvp VTUNE VARGP VTUNE")
                    .replace("XMvn VARCP VARGN VARCP", "XMvn VTUNE VARGN VTUNE")
                    .replace("Xrvcp VTUNE VARCP VSS rppd w=0.5u l=38u\n", "")
                    .replace("Xrvcn VTUNE VARCN VSS rppd w=0.5u l=38u\n", ""))
    monkeypatch.setattr(pushing, "CORE", core)
    _, feeds = pushing.core_paths()
    assert "vtune" not in feeds


def test_unfed_channel_fails(tmp_path, monkeypatch):
    from elvox import pushing

    core = tmp_path / "vco_core.spice"
    core.write_text(FLOATING_CORE.replace("Xrvcn VTUNE VARCN VSS rppd w=0.5u l=38u\n", ""))
    monkeypatch.setattr(pushing, "CORE", core)
    with pytest.raises(BenchError):
        pushing.core_paths()


def test_held_vtune_is_injected_at_its_nodes():
    from elvox import pushing

    found = {"vtune": ("vtune", ["varcp", "varcn"], False)}
    text = pushing.probes_include(found, ("vtune", 1e-6))
    assert "iinject0 0 xring.xcore0.varcp 1e-06" in text
    assert "0 vtune " not in text


def test_probe_start_pulses_every_tank_45_degrees_apart():
    from elvox import decks, pushing

    deck = (decks.BENCHES / "push_ring.sp").read_text()
    _, body = decks.filled(deck, {"spread": pushing.SPREAD})
    lines = [line.split() for line in body.splitlines() if line.startswith("ikick")]
    spread = [line for line in lines if "{spread}" in " ".join(line)]
    assert [line[1:3] for line in spread] == [[f"d{core}n", f"d{core}p"] for core in range(4)]
    starts = [float(line[5].rstrip("p")) for line in spread]
    assert np.allclose(np.diff(starts), 1e12 / pushing.F_OUT / 8, atol=0.5)
    assert "ikick" not in pushing.probes_include({"vg2": ("vg2", ["vg2"], False)})


# what the loop model takes

def test_loop_pushing_takes_the_largest_in_both_orders():
    paths = [-19.3e-12, 2.8e-12]
    buffers = [2.1e-12, -2.4e-12]
    found = measure.loop_pushing(-19.7e6, (25e6, 50e6), [25e6 + 10e6j, -41e6], paths, buffers)
    assert found["low_hz_per_v"] == pytest.approx(19.7e6)
    assert found["tone_hz"] == [25e6, 50e6]
    assert found["tones_hz_per_v"] == pytest.approx([abs(25e6 + 10e6j), 41e6])
    assert found["path_s_per_v"] == pytest.approx(19.3e-12)
    assert found["buf_s_per_v"] == pytest.approx(2.4e-12)
    found = measure.loop_pushing(19.7e6, (50e6, 25e6), [-41e6, 25e6 + 10e6j], paths[::-1],
                                 buffers[::-1])
    assert found["tone_hz"] == [25e6, 50e6]
    assert found["tones_hz_per_v"] == pytest.approx([abs(25e6 + 10e6j), 41e6])
    assert found["path_s_per_v"] == pytest.approx(19.3e-12)
    assert found["buf_s_per_v"] == pytest.approx(2.4e-12)


def test_loop_pushing_refuses_missing_values():
    tones = (25e6, 50e6)
    with pytest.raises(MeasureError):
        measure.loop_pushing(5e6, tones, [], [1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        measure.loop_pushing(5e6, tones, [40e6], [1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        measure.loop_pushing(5e6, tones, [40e6, 30e6], [], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        measure.loop_pushing(5e6, tones, [40e6, 30e6], [1e-12, 2e-12], [])
    with pytest.raises(MeasureError):
        measure.loop_pushing(5e6, tones, [np.nan, 30e6], [1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        measure.loop_pushing(np.inf, tones, [40e6, 30e6], [1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        measure.loop_pushing(5e6, tones, [40e6, 30e6], [1e-12, 2e-12], [np.inf])


def test_loop_pushing_feeds_the_model():
    from elvox import model

    found = measure.loop_pushing(-4e6, (25e6, 50e6), [30e6, -10e6j], [-15.5e-12, 16.1e-12],
                                 [2.4e-12])
    assert model.oscillator_pushing(found, [1e6, 10e6, 25e6, 50e6]) == \
        pytest.approx([4e6, 30e6, 30e6, 10e6])


def test_tone_params_for_one_and_two_tones():
    from elvox import pushing

    one = pushing.tone_params((50e6,))
    assert (one["tone_a"], one["tone_b"], one["freq_a"]) == (pushing.RIPPLE, 0.0, "5e+07")
    two = pushing.tone_params((25e6, 50e6))
    assert (two["tone_b"], two["freq_a"], two["freq_b"]) == (pushing.RIPPLE, "2.5e+07", "5e+07")
    quiet = pushing.tone_params((25e6, 50e6), 0.0)
    assert (quiet["tone_a"], quiet["tone_b"]) == (0.0, 0.0)
    for tones in ((), (5e6, 25e6, 50e6)):
        with pytest.raises(pushing.BenchError):
            pushing.tone_params(tones)


def test_windows_resolve_their_tones():
    from elvox import pushing

    for tones, window, stop in ((pushing.RING_TONES, pushing.RING_WINDOW, pushing.RING_STOP),
                                (pushing.BUFFER_TONES, pushing.BUFFER_WINDOW, pushing.BUFFER_STOP),
                                (pushing.PATH_TONES, pushing.PATH_WINDOW, pushing.PATH_STOP)):
        gaps = [abs(a - b) for a in tones for b in tones if a != b]
        assert (window[1] - window[0]) * min(list(tones) + gaps) >= 0.9
        assert window[1] <= stop
