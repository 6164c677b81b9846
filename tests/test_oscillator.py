import numpy as np
import pytest

from elvox import measure, oscillator
from elvox.measure import MeasureError

F_OUT = 4.0e9
T_OUT = 1 / F_OUT
STEP = 5e-12


def sine(frequency, amplitude, span, offset=0.0):
    t = np.arange(int(span / STEP) + 1) * STEP
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + 0.3)


# oscillation

@pytest.mark.parametrize("frequency", [3.7e9, 4.0e9, 4.45e9])
def test_oscillation_frequency(frequency):
    t, v = sine(frequency, 0.4, 1.25e-9)
    assert measure.oscillation(t, v, 0.1) == pytest.approx(frequency, rel=1e-4)


def test_oscillation_with_uneven_steps():
    steps = np.tile([1e-12, 3e-12, 7e-12], 200)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = 0.4 * np.sin(2 * np.pi * F_OUT * t)
    assert measure.oscillation(t, v, 0.1) == pytest.approx(F_OUT, rel=1e-4)


def test_growing_oscillation_is_accepted():
    t, v = sine(F_OUT, 0.3, 1.25e-9)
    v *= 1 + t / 1e-9
    assert measure.oscillation(t, v, 0.1) == pytest.approx(F_OUT, rel=1e-3)


def test_decaying_sine_fails():
    t, v = sine(F_OUT, 0.4, 1.25e-9)
    # a tank left without gain rings down, yet its swing stays above the least swing
    v *= np.exp(-t / 2e-9)
    assert np.min(measure.cycle_swings(t, v, 0.0)) > 0.2
    with pytest.raises(MeasureError, match="decays"):
        measure.oscillation(t, v, 0.1)


@pytest.mark.parametrize("rest", [0.0, 0.05, -0.05])
def test_ring_that_stops_halfway_fails(rest):
    t, v = sine(F_OUT, 0.4, 1.5e-9)
    v = np.where(t < 0.75e-9, v, rest)
    with pytest.raises(MeasureError, match="stops"):
        measure.oscillation(t, v, 0.1)


def test_small_swing_fails():
    t, v = sine(F_OUT, 0.05, 1.25e-9)
    with pytest.raises(MeasureError, match="less than the least"):
        measure.oscillation(t, v, 0.1)


def test_oscillation_needs_three_crossings():
    t, v = sine(F_OUT, 0.4, 0.4e-9)
    with pytest.raises(MeasureError):
        measure.oscillation(t, v, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_swings_of_a_drain(order):
    # a drain on VDD whose swing is 0.3 V a side in one half and 0.2 V in the other
    t, v = sine(F_OUT, 1.0, 2e-9)
    first = t < 1e-9
    amplitude = np.where(first, 0.3, 0.2) if order > 0 else np.where(first, 0.2, 0.3)
    drain = 1.2 + amplitude * v
    swings = measure.cycle_swings(t, drain)
    assert np.min(swings) == pytest.approx(0.2, abs=0.003)
    assert np.max(swings) == pytest.approx(0.3, abs=0.003)


# coverage and overlap

def band(low, high):
    vtune = np.array([0.30, 0.80])
    return vtune, np.array([low, high]) * 1e9


def test_coverage_runs_through_overlapping_bands():
    curves = {0: band(4.20, 4.30), 1: band(4.12, 4.22), 2: band(4.00, 4.15), 3: band(3.95, 4.05),
              4: band(3.85, 3.97)}
    low, high = measure.coverage(curves, F_OUT)
    assert low == pytest.approx(3.85e9)
    assert high == pytest.approx(4.30e9)
    reversed_order = dict(reversed(list(curves.items())))
    assert measure.coverage(reversed_order, F_OUT) == (low, high)


@pytest.mark.parametrize("gap_above", [True, False])
def test_coverage_stops_at_a_gap(gap_above):
    if gap_above:
        curves = {0: band(4.20, 4.30), 1: band(4.12, 4.19), 2: band(4.00, 4.15),
                  3: band(3.92, 4.05)}
        expected = (3.92e9, 4.19e9)
    else:
        curves = {0: band(4.10, 4.20), 1: band(3.98, 4.12), 2: band(3.93, 4.03),
                  3: band(3.80, 3.92)}
        expected = (3.93e9, 4.20e9)
    assert measure.coverage(curves, F_OUT) == pytest.approx(expected)


def test_coverage_needs_a_band_at_the_target():
    curves = {0: band(4.05, 4.15), 1: band(3.90, 3.99)}
    with pytest.raises(MeasureError, match="no band reaches"):
        measure.coverage(curves, F_OUT)


def test_band_overlaps_as_fraction_of_step():
    # steps of 40 and 50 MHz at VMID, ranges 100 MHz wide
    curves = {3: band(4.00, 4.10), 4: band(3.96, 4.06), 5: band(3.91, 4.01)}
    overlaps = measure.band_overlaps(curves, 0.55)
    assert overlaps == pytest.approx([60 / 40, 50 / 50])


@pytest.mark.parametrize("narrow_first", [True, False])
def test_band_overlap_small_and_gap(narrow_first):
    near = {0: band(4.10, 4.20), 1: band(4.02, 4.11)}
    far = {1: band(4.02, 4.11), 2: band(3.90, 4.00)}
    curves = {**near, **far} if narrow_first else {**far, **near}
    overlaps = measure.band_overlaps(curves, 0.55)
    # steps of 85 and 115 MHz, with 10 MHz shared and then a 20 MHz gap
    assert overlaps == pytest.approx([10 / 85, -20 / 115])


def test_band_overlap_needs_falling_codes():
    with pytest.raises(MeasureError, match="not below"):
        measure.band_overlaps({0: band(3.95, 4.05), 1: band(4.00, 4.10)}, 0.55)
    with pytest.raises(MeasureError, match="consecutive"):
        measure.band_overlaps({0: band(4.00, 4.10), 2: band(3.90, 4.00)}, 0.55)


# lock voltage, slope and flatness

VTUNE = np.array([0.30, 0.40, 0.55, 0.65, 0.80])


def test_lock_point_of_a_straight_curve():
    frequencies = 3.95e9 + 200e6 * (VTUNE - 0.30)
    vlock, kvco = measure.lock_point(VTUNE, frequencies, F_OUT)
    assert vlock == pytest.approx(0.55)
    assert kvco == pytest.approx(200e6)
    doubled = 3.95e9 + 400e6 * (VTUNE - 0.30)
    assert measure.lock_point(VTUNE, doubled, F_OUT) == pytest.approx((0.425, 400e6))


def test_slope_of_a_bent_curve_is_interpolated():
    # f = f0 + a v + b v^2, so the slope at v is a + 2 b v
    a, b = 500e6, -300e6
    frequencies = 3.80e9 + a * VTUNE + b * VTUNE ** 2
    vlock, kvco = measure.lock_point(VTUNE, frequencies, F_OUT)
    assert 3.80e9 + a * vlock + b * vlock ** 2 == pytest.approx(F_OUT, rel=1e-3)
    assert kvco == pytest.approx(a + 2 * b * vlock, rel=0.01)
    assert measure.slope_at(VTUNE, frequencies, 0.5) == pytest.approx(a + 2 * b * 0.5)


def test_falling_curve_is_refused():
    frequencies = 4.05e9 - 200e6 * (VTUNE - 0.30)
    with pytest.raises(MeasureError):
        measure.lock_point(VTUNE, frequencies, F_OUT)


@pytest.mark.parametrize("target", [3.90e9, 4.20e9])
def test_curve_that_misses_the_target_fails(target):
    frequencies = 3.95e9 + 200e6 * (VTUNE - 0.30)
    with pytest.raises(MeasureError, match="misses"):
        measure.lock_point(VTUNE, frequencies, target)


def curve_from_slopes(slopes):
    return np.concatenate(([3.95e9], 3.95e9 + np.cumsum(np.array(slopes) * np.diff(VTUNE))))


@pytest.mark.parametrize("slopes, reference, worst, least", [
    ([250e6, 200e6, 180e6, 150e6], 188e6, 62e6, 150e6),
    ([150e6, 180e6, 200e6, 250e6], 192e6, 58e6, 150e6),
])
def test_slope_flatness(slopes, reference, worst, least):
    frequencies = curve_from_slopes(slopes)
    assert measure.slope_at(VTUNE, frequencies, 0.55) == pytest.approx(reference)
    flatness, lowest = measure.slope_flatness(VTUNE, frequencies, 0.55)
    assert flatness == pytest.approx(worst / reference)
    assert lowest == pytest.approx(least)


def test_flat_curve_has_no_deviation():
    flatness, lowest = measure.slope_flatness(VTUNE, curve_from_slopes([210e6] * 4), 0.55)
    assert flatness == pytest.approx(0.0, abs=1e-9)
    assert lowest == pytest.approx(210e6)


# supply current and VTUNE load

def test_time_mean_with_uneven_steps():
    # dense samples in the first half, sparse in the second, on a current ramp from 1 to 3 mA
    t = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)))
    current = 1e-3 + 2e-3 * t / 2e-9
    assert np.mean(current) < 1.7e-3
    assert measure.time_mean(t, current, 0.0, 2e-9) == pytest.approx(2e-3)
    assert measure.time_mean(t, current, 0.25e-9, 1.55e-9) == pytest.approx(1.9e-3)


def test_time_mean_needs_its_window_in_the_data():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.time_mean(t, np.ones_like(t), 0.5e-9, 1.5e-9)


def charging(step, capacitance=0.9e-12, leak=5e-6, tau=50e-12):
    t = np.concatenate((np.arange(0, 2e-9, 5e-12), 2e-9 + np.arange(0, 3.5e-9, 1e-12)))
    after = np.clip(t - 2e-9, 0, None)
    voltage = 0.55 + step * (1 - np.exp(-after / tau))
    current = leak + np.where(t > 2e-9, capacitance * step / tau * np.exp(-after / tau), 0.0)
    return t, current, voltage


@pytest.mark.parametrize("step", [0.1, -0.1, 0.05])
def test_step_capacitance(step):
    t, current, voltage = charging(step)
    load = measure.step_capacitance(t, current, voltage, 2e-9, 1e-9, 3e-9)
    assert load == pytest.approx(0.9e-12, rel=0.005)


def test_step_capacitance_needs_a_step():
    t, current, voltage = charging(0.0)
    with pytest.raises(MeasureError, match="moves only"):
        measure.step_capacitance(t, current, voltage, 2e-9, 1e-9, 3e-9)


# device stress

@pytest.mark.parametrize("worst_first", [True, False])
def test_terminal_stress_finds_the_worst_pair(worst_first):
    t = np.linspace(0, 1e-9, 201)
    swing = np.sin(2 * np.pi * F_OUT * t)
    pair = {"d": 1.2 + 0.6 * swing, "g": 1.0 - 0.4 * swing, "s": np.full_like(t, 0.1),
            "b": np.zeros_like(t)}
    switch = {"d": 0.3 * swing, "g": np.full_like(t, 1.2), "s": -0.3 * swing,
              "b": np.zeros_like(t)}
    devices = {"xm1": pair, "xmb0": switch} if worst_first else {"xmb0": switch, "xm1": pair}
    peak, device, first, second = measure.terminal_stress(devices)
    assert peak == pytest.approx(1.8, abs=0.01)
    assert device == "xm1"
    assert {first, second} == {"d", "b"}


def test_terminal_stress_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.terminal_stress({})
    with pytest.raises(MeasureError):
        measure.terminal_stress({"xm1": {"d": np.zeros(3)}})
    with pytest.raises(MeasureError):
        measure.terminal_stress({"xm1": {"d": np.zeros(3), "g": np.zeros(4)}})


# bench wiring

def test_core_probes_match_the_cell():
    devices = oscillator.core_devices()
    oscillator.check_probes(devices)
    assert devices["xm1"]["d"] == "v(d0p)"
    assert all(pins["b"] in (None, "v(vdd_ring)") for pins in devices.values())


def test_chains_hold_every_code_once_and_only_turn_bits_off():
    chains = oscillator.CHAINS
    assert sorted(code for chain in chains for code in chain) == list(range(16))
    assert len(chains) == 7
    for chain in chains:
        assert len(chain) <= oscillator.SLOTS
        for before, after in zip(chain, chain[1:]):
            assert after & before == after
            assert after != before


@pytest.mark.parametrize("before, after, short", [(13, 12, True), (1, 0, True), (12, 4, False),
                                                  (3, 1, False), (15, 12, False), (2, 0, False)])
def test_only_a_change_of_bit_0_alone_is_short(before, after, short):
    assert oscillator.bit_0_only(before, after) == short


def test_slot_ends_and_windows():
    first, long, short = oscillator.FIRST, oscillator.SEGMENT, oscillator.SHORT
    assert short < long < first
    chain = [11, 10, 2]
    ends = oscillator.slot_ends(chain)
    assert ends == pytest.approx([first, first + short, first + short + long])
    for slot in range(3):
        assert oscillator.window(chain, slot) == pytest.approx((ends[slot] - oscillator.WINDOW,
                                                                ends[slot]))
    assert oscillator.slot_ends([3, 1, 0]) == pytest.approx([first, first + long,
                                                             first + long + short])
    # every reading starts after its own change of code
    for chain in oscillator.CHAINS:
        ends = [0.0] + oscillator.slot_ends(list(chain))
        for slot in range(len(chain)):
            assert oscillator.window(list(chain), slot)[0] > ends[slot]


@pytest.mark.parametrize("band", [0, 5, 6, 7, 8, 9, 10, 11, 12])
def test_reaching_candidates_are_read_first_or_after_bit_0(band):
    chain = [chain for chain in oscillator.CHAINS if band in chain][0]
    slot = chain.index(band)
    assert slot == 0 or (chain[slot - 1] == band + 1 and band % 2 == 0)


def test_unfinished_start_up_fails_when_asked():
    t, v = sine(F_OUT, 0.2, 1.25e-9)
    v *= 1 + 0.5 * t / 1.25e-9
    assert measure.oscillation(t, v, 0.1) == pytest.approx(F_OUT, rel=1e-3)
    with pytest.raises(MeasureError, match="still grows"):
        measure.oscillation(t, v, 0.1, growth=0.1)
    steady, wave = sine(F_OUT, 0.2, 1.25e-9)
    assert measure.oscillation(steady, wave, 0.1, growth=0.1) == pytest.approx(F_OUT, rel=1e-4)
