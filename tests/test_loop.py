from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from elvox import blocks, measure, model
from elvox.decks import BenchError
from elvox.measure import MeasureError

CASES = Path(__file__).parent / "cases"
F_REF = 125e6
T_REF = 1 / F_REF
LEVEL = 0.6
TUNE_POINTS = np.array([0.30, 0.40, 0.50, 0.60, 0.70, 0.80])


def pulse_train(t, edges, widths):
    # 0 to 1.2 V pulses with 20 ps ramps, one for each edge
    v = np.zeros_like(t)
    for edge, width in zip(edges, widths):
        rise = np.clip((t - edge) / 20e-12, 0, 1)
        fall = np.clip((t - edge - width) / 20e-12, 0, 1)
        v += 2 * LEVEL * (rise - fall)
    return v


def loop_signals(errors):
    # reference edges every period, feedback edges offset by each error (feedback less reference)
    ref_edges = 2e-9 + np.arange(len(errors)) * T_REF
    fb_edges = ref_edges + np.asarray(errors)
    t = np.arange(0, ref_edges[-1] + T_REF, 1e-12)
    ref_ck = pulse_train(t, ref_edges, np.full(len(errors), T_REF / 2))
    fb_ck = pulse_train(t, fb_edges, np.full(len(errors), T_REF / 2))
    return t, ref_ck, fb_ck, ref_edges


# power

def test_power_weights_uneven_steps():
    # 10 mA for 1 ns in two points, then 30 mA for 1 ns in 1001 points
    t = np.concatenate(([0.0, 0.999e-9], np.linspace(1e-9, 2e-9, 1001)))
    current = np.where(t < 1e-9, 10e-3, 30e-3)
    power = measure.mean_power(t, current, 1.2, 0.0, 2e-9)
    assert power == pytest.approx(1.2 * 20e-3, rel=2e-3)
    assert 1.2 * np.mean(current) == pytest.approx(1.2 * 30e-3, rel=0.02)


def test_power_of_a_window():
    t = np.linspace(0, 10e-9, 101)
    current = 5e-3 + 1e-3 * (t > 4e-9)
    assert measure.mean_power(t, current, 1.2, 5e-9, 10e-9) == pytest.approx(7.2e-3)
    assert measure.mean_power(t, current, 1.2, 0.0, 3e-9) == pytest.approx(6.0e-3)


def test_power_window_must_lie_in_the_run():
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, 5e-3)
    with pytest.raises(MeasureError, match="outside"):
        measure.mean_power(t, current, 1.2, 5e-9, 12e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.mean_power(t, current, 1.2, 5e-9, 5e-9)
    with pytest.raises(MeasureError, match="shape"):
        measure.mean_power(t, current[:-1], 1.2, 0, 5e-9)


# band choice

@pytest.mark.parametrize("codes", [(6, 7), (7, 6)])
def test_nearest_band_either_order(codes):
    below, above = codes
    found = {below: 3.990e9, above: 4.015e9, 3: 3.8e9}
    assert measure.nearest_band(found, 4.0e9) == below
    found = {below: 3.980e9, above: 4.015e9, 3: 3.8e9}
    assert measure.nearest_band(found, 4.0e9) == above


def test_nearest_band_is_not_the_one_below():
    # a search that stops below the target would pick 7
    assert measure.nearest_band({7: 3.955e9, 8: 4.005e9}, 4.0e9) == 8


def test_nearest_band_needs_frequencies():
    with pytest.raises(MeasureError):
        measure.nearest_band({}, 4.0e9)
    with pytest.raises(MeasureError, match="band 5"):
        measure.nearest_band({4: 3.9e9, 5: float("nan")}, 4.0e9)


# alignment

def test_first_full_period_after_a_short_one():
    edges = 10e-9 + np.array([0.0, 7e-9, 15e-9, 23e-9, 31e-9])
    first, period = measure.first_full_period(edges)
    assert first == 1
    assert period == pytest.approx(8e-9)


def test_first_full_period_at_once():
    edges = 10e-9 + np.arange(5) * 8e-9
    assert measure.first_full_period(edges) == (0, pytest.approx(8e-9))


def test_first_full_period_after_a_doubled_one():
    edges = 10e-9 + np.array([0.0, 16e-9, 24e-9, 32e-9, 40e-9])
    assert measure.first_full_period(edges)[0] == 1


def test_first_full_period_rejects_a_late_short_period():
    edges = 10e-9 + np.array([0.0, 8e-9, 15e-9, 23e-9, 31e-9])
    with pytest.raises(MeasureError, match="do not settle"):
        measure.first_full_period(edges)


def test_first_full_period_needs_edges():
    with pytest.raises(MeasureError, match="at least 4"):
        measure.first_full_period([1e-9, 9e-9, 17e-9])


# phase-error trend

def shrinking(first, ratio, cycles=10):
    # the error at the first edge and after each of the cycles, reaching first * ratio at the end
    return first * ratio ** (np.arange(cycles + 1) / cycles)


def test_shrinking_lagging_error_passes():
    t, ref_ck, fb_ck, _ = loop_signals(shrinking(-150e-12, 0.4))
    _, errors = measure.phase_errors(t, ref_ck, fb_ck, LEVEL)
    assert errors[0] == pytest.approx(-150e-12, abs=1e-12)
    assert measure.error_shrinks(errors, -1, 10)


def test_error_shrinking_too_little_fails():
    t, ref_ck, fb_ck, _ = loop_signals(shrinking(-150e-12, 0.6))
    _, errors = measure.phase_errors(t, ref_ck, fb_ck, LEVEL)
    assert not measure.error_shrinks(errors, -1, 10)


def test_growing_error_fails_though_up_is_longer():
    # the reference leads, so UP is the right pulse, but the error grows
    errors = shrinking(150e-12, 1.5)
    t, ref_ck, fb_ck, ref_edges = loop_signals(errors)
    fb_edges = ref_edges + errors

    up = pulse_train(t, ref_edges, errors + 50e-12)
    dn = pulse_train(t, fb_edges, np.full(len(errors), 50e-12))
    _, found = measure.phase_errors(t, ref_ck, fb_ck, LEVEL)
    assert measure.correction_sign_ok(t, up, dn, LEVEL, found[0])
    assert not measure.error_shrinks(found, 1, 10)


def test_swapped_sign_fails():
    # the run set the reference lagging, but the feedback edge comes after it
    t, ref_ck, fb_ck, _ = loop_signals(shrinking(150e-12, 0.4))
    _, errors = measure.phase_errors(t, ref_ck, fb_ck, LEVEL)
    assert measure.error_shrinks(errors, 1, 10)
    assert not measure.error_shrinks(errors, -1, 10)


def test_shrink_is_judged_after_the_tenth_cycle():
    errors = np.concatenate((shrinking(-150e-12, 0.3, 9), [-100e-12], [-10e-12]))
    assert not measure.error_shrinks(errors, -1, 10)
    assert measure.error_shrinks(errors, -1, 9)
    assert measure.error_shrinks(errors, -1, 11)


def test_shrink_needs_an_error_for_every_cycle():
    with pytest.raises(MeasureError, match="11 are needed for 10 cycles"):
        measure.error_shrinks(shrinking(-150e-12, 0.4, 9), -1, 10)
    with pytest.raises(MeasureError, match="zero"):
        measure.error_shrinks(np.zeros(11), -1, 10)
    with pytest.raises(MeasureError, match="applied_sign"):
        measure.error_shrinks(shrinking(-150e-12, 0.4), 0, 10)


# tuning-curve lookup

def curve(volts):
    # 3.9 GHz at 0.30 V, 250 MHz/V rising to 310 MHz/V
    return 3.9e9 + 250e6 * (volts - 0.3) + 120e6 * (volts - 0.3) ** 2


def test_curve_lookup_between_points():
    freqs = curve(TUNE_POINTS)
    assert measure.curve_frequency(TUNE_POINTS, freqs, 0.40) == pytest.approx(curve(0.40))
    expected = (curve(0.50) + curve(0.60)) / 2
    assert measure.curve_frequency(TUNE_POINTS, freqs, 0.55) == pytest.approx(expected)
    assert measure.curve_slope(TUNE_POINTS, freqs, 0.55) == pytest.approx(
        (curve(0.60) - curve(0.50)) / 0.1)
    assert measure.curve_slope(TUNE_POINTS, freqs, 0.30) == pytest.approx(
        (curve(0.40) - curve(0.30)) / 0.1)


def test_curve_voltage_inverts_the_lookup():
    freqs = curve(TUNE_POINTS)
    volts = measure.curve_voltage(TUNE_POINTS, freqs, 4.0e9)
    assert measure.curve_frequency(TUNE_POINTS, freqs, volts) == pytest.approx(4.0e9)
    assert 0.60 < volts < 0.70


def test_anchored_curve_passes_through_the_target():
    # the whole loop runs 11 MHz slow of the tuning run at 0.587 V
    freqs = curve(TUNE_POINTS)
    measured = np.interp(0.587, TUNE_POINTS, freqs) - 11e6
    shifted, lock = measure.anchored_curve(TUNE_POINTS, freqs, measured, 0.587, 4.0e9)
    assert shifted - freqs == pytest.approx(np.full(6, -11e6))
    assert measure.curve_frequency(TUNE_POINTS, shifted, lock) == pytest.approx(4.0e9)
    assert lock > measure.curve_voltage(TUNE_POINTS, freqs, 4.0e9)


def test_curve_rejects_bad_points():
    freqs = curve(TUNE_POINTS)
    with pytest.raises(MeasureError, match="outside"):
        measure.curve_frequency(TUNE_POINTS, freqs, 0.85)
    with pytest.raises(MeasureError, match="misses"):
        measure.curve_voltage(TUNE_POINTS, freqs, 4.2e9)
    with pytest.raises(MeasureError, match="not monotonic"):
        measure.curve_frequency(TUNE_POINTS, freqs[::-1], 0.5)
    with pytest.raises(MeasureError, match="two or more"):
        measure.curve_frequency(TUNE_POINTS, freqs[:-1], 0.5)


# ngspice's own time

def test_analysis_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 8961\nTotal analysis time (seconds) = 41.2513\n")
    assert measure.analysis_seconds(log) == pytest.approx(41.2513)
    log.write_text("No. of Data Rows : 8961\n")
    with pytest.raises(MeasureError, match="0 'Total"):
        measure.analysis_seconds(log)
    with pytest.raises(MeasureError, match="no such file"):
        measure.analysis_seconds(tmp_path / "missing.log")


def test_accepted_points_of_two_transients():
    # ngspice-45 log of two transients of 20 and 10 ns, 1352 and 680 points, with 'rusage time accept'
    log = CASES / "rusage_accept.log"
    assert measure.accepted_points(log) == 2032
    assert measure.analysis_seconds(log) == pytest.approx(0.015636)


def test_accepted_points_missing_or_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 41.2513\n")
    with pytest.raises(MeasureError, match="0 'Accepted timepoints'"):
        measure.accepted_points(log)
    for garbled in ("Accepted timepoints = ", "Accepted timepoints = 1.2e4", "Accepted timepoints = -5"):
        log.write_text(f"{garbled}\n")
        with pytest.raises(MeasureError, match="cannot read"):
            measure.accepted_points(log)
    log.write_text("Accepted timepoints = 0\n")
    assert measure.accepted_points(log) == 0
    with pytest.raises(MeasureError, match="no such file"):
        measure.accepted_points(tmp_path / "missing.log")


# loop start for the model

def test_loop_start_reads_nodes_before_the_first_pulse():
    t = np.linspace(0, 20e-9, 20001)
    swing = 0.3 * np.sin(2 * np.pi * 4e9 * t)
    table = {"time": t, "v(zero)": np.full_like(t, 0.50), "v(vctrl)": 0.50 + 1e7 * t,
             "v(vtune)": 0.52 - 1e6 * t, "v(chp)": 0.56 + swing, "v(chn)": 0.58 - swing}
    edges = np.array([9e-9, 17.02e-9])
    start = blocks.loop_start(table, "zero", ("chp", "chn"), edges, np.array([-150e-12, -160e-12]))
    assert start["nodes"][:3] == pytest.approx([0.50, 0.50 + 1e7 * 8.84e-9, 0.52 - 1e6 * 8.84e-9])
    assert start["nodes"][3] == pytest.approx(0.57, abs=1e-4)
    assert start["periods"] * 1e9 == pytest.approx([8.02])
    late = blocks.loop_start(table, "zero", ("chp", "chn"), edges, np.array([150e-12, 140e-12]))
    assert late["nodes"][1] == pytest.approx(0.50 + 1e7 * 8.99e-9)


def test_loop_start_needs_two_edges():
    t = np.linspace(0, 20e-9, 11)
    table = {"time": t, "v(zero)": t, "v(vctrl)": t, "v(vtune)": t, "v(vch)": t}
    with pytest.raises(BenchError):
        blocks.loop_start(table, "zero", ("vch",), np.array([9e-9]), np.array([-150e-12]))


def test_loop_start_needs_the_channel():
    t = np.linspace(0, 20e-9, 2001)
    table = {"time": t, "v(zero)": t, "v(vctrl)": t, "v(vtune)": t}
    with pytest.raises(MeasureError):
        blocks.loop_start(table, "zero", ("vch",), np.array([9e-9, 17e-9]), np.array([-150e-12, -1e-10]))


# tuning points at the channel voltage

def test_tuning_points_sit_on_the_static_curve():
    # a ring whose frequency follows a channel 3.7 ns behind the tuning run's VTUNE
    tau = 3.7e-9
    t = np.arange(0, blocks.segment_start(len(blocks.TUNE_POINTS)) + 1e-10, 2e-12)
    vtune = np.full_like(t, blocks.TUNE_POINTS[0])
    for index in range(1, len(blocks.TUNE_POINTS)):
        step = blocks.TUNE_POINTS[index] - blocks.TUNE_POINTS[index - 1]
        vtune += step * np.clip((t - blocks.segment_start(index)) / 0.2e-9, 0.0, 1.0)
    channel = measure.channel_voltage(t, vtune, tau)
    frequency = 4.0e9 + 250e6 * (channel - 0.6)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(t) * (frequency[1:] + frequency[:-1]) / 2)))
    table = {"time": t, "v(ph0p,ph0n)": np.sin(2 * np.pi * phase), "v(vtune)": vtune}

    freqs, volts = blocks.tuning_frequencies(table, {"tau": tau})
    assert freqs == pytest.approx(4.0e9 + 250e6 * (volts - 0.6), abs=0.2e6)
    assert np.all(volts[1:] < np.array(blocks.TUNE_POINTS[1:]) - 0.01)
    lagging = 4.0e9 + 250e6 * (np.array(blocks.TUNE_POINTS) - 0.6)
    assert np.max(np.abs(freqs - lagging)) > 2.5e6


# band search

def bands(top, step=48e6):
    # band 0 fastest, every code step slower
    return lambda code: top - step * code


def test_band_search_reads_four_codes_and_keeps_the_nearer():
    # 4.41 GHz at code 0: code 8 reads 4.026 GHz and code 9 3.978 GHz, so 9 is the nearer
    band, readings = measure.band_search(bands(4.41e9), 4.0e9)
    assert band == 9
    assert sorted(readings) == [8, 9, 10, 12]


def test_band_search_keeps_the_code_when_it_is_nearer():
    # code 8 reads 4.006 GHz and code 9 3.958 GHz
    band, readings = measure.band_search(bands(4.39e9), 4.0e9)
    assert band == 8
    assert 9 in readings


@pytest.mark.parametrize("top, expected", [(4.41e9, 9), (4.39e9, 8)])
def test_band_search_matches_the_nearest_band(top, expected):
    every = {code: bands(top)(code) for code in range(16)}
    assert measure.nearest_band(every, 4.0e9) == expected
    assert measure.band_search(bands(top), 4.0e9)[0] == expected


def test_band_search_at_the_ends():
    # every band too fast ends at 15; every band too slow reads code 0 as well and ends there
    assert measure.band_search(bands(5.0e9), 4.0e9)[0] == 15
    band, readings = measure.band_search(bands(3.9e9), 4.0e9)
    assert band == 0
    assert sorted(readings) == [0, 1, 2, 4, 8]
    # code 0 just above the target, code 1 farther below it
    band, readings = measure.band_search(bands(4.01e9), 4.0e9)
    assert band == 0


def test_band_search_reads_each_code_once():
    calls = []

    def read(code):
        calls.append(code)
        return 4.41e9 - 48e6 * code

    measure.band_search(read, 4.0e9)
    assert len(calls) == len(set(calls)) == 4


def test_band_search_rejects_a_bad_reading():
    with pytest.raises(MeasureError, match="band 8"):
        measure.band_search(lambda code: float("nan") if code == 8 else 4.0e9, 4.0e9)
    with pytest.raises(MeasureError, match="band 12"):
        measure.band_search(lambda code: 0.0 if code == 12 else 4.1e9, 4.0e9)


# pump charge in pulse mode

SKEWS = np.array(blocks.PUMP_SKEWS)


def pump_record(icp, offset, skew, cycles=blocks.PUMP_CYCLES, settling=0.0, tail=2e-9):
    # a pulse of icp for the skew at each reference edge, an offset charge in the reset pulse
    # and a settling tail
    t = np.arange(0, blocks.PUMP_FIRST + cycles * T_REF, 1e-12)
    current = settling * np.exp(-t / tail)
    for k in range(cycles):
        edge = blocks.PUMP_FIRST + k * T_REF
        start, stop = (edge, edge + skew) if skew > 0 else (edge + skew, edge)
        current += np.where((t >= start) & (t < stop), np.sign(skew) * icp, 0.0)
        current += np.where((t >= edge + 0.3e-9) & (t < edge + 0.5e-9), offset / 0.2e-9, 0.0)
    return t, current


def pump_charges(icp, offset, skews=SKEWS, **options):
    charges = []
    for skew in skews:
        t, current = pump_record(icp, offset, skew, **options)
        cycles = measure.cycle_charges(t, current, blocks.PUMP_FIRST, T_REF, blocks.PUMP_CYCLES)
        charges.append(cycles[-blocks.PUMP_TAKEN:])
    return np.array(charges)


def test_cycle_charges_of_known_pulses():
    t, current = pump_record(450e-6, -2e-15, 150e-12, settling=20e-6)
    charges = measure.cycle_charges(t, current, blocks.PUMP_FIRST, T_REF, blocks.PUMP_CYCLES)
    assert charges[1:] == pytest.approx(np.full(blocks.PUMP_CYCLES - 1, 450e-6 * 150e-12 - 2e-15), rel=5e-3)
    with pytest.raises(MeasureError, match="not inside"):
        measure.cycle_charges(t, current, blocks.PUMP_FIRST, T_REF, blocks.PUMP_CYCLES + 1)


@pytest.mark.parametrize("icp", [420e-6, 610e-6])
def test_pump_gain_is_the_slope_of_charge(icp):
    slope, offset = measure.pump_gain(SKEWS, pump_charges(icp, -2.5e-15))
    assert slope == pytest.approx(icp, rel=5e-3)
    assert offset == pytest.approx(-2.5e-15, abs=0.3e-15)


def test_pump_gain_in_either_skew_order():
    charges = pump_charges(450e-6, 1e-15)
    forward = measure.pump_gain(SKEWS, charges)
    backward = measure.pump_gain(SKEWS[::-1], charges[::-1])
    assert backward == pytest.approx(forward, rel=1e-9)


def test_pump_gain_of_swapped_up_and_down_fails():
    with pytest.raises(MeasureError, match="wrong way"):
        measure.pump_gain(SKEWS, -pump_charges(450e-6, 0.0))


def test_pump_gain_of_a_garbled_record_fails():
    charges = pump_charges(450e-6, 0.0)
    with pytest.raises(MeasureError):
        measure.pump_gain(SKEWS, charges[[2, 0, 3, 1]])
    with pytest.raises(MeasureError, match="cycle to cycle"):
        measure.pump_gain(SKEWS, charges * np.array([1.0, 1.3]))
    with pytest.raises(MeasureError, match="not finite"):
        measure.pump_gain(SKEWS, np.where(charges > 0, np.nan, charges))


def test_pump_gain_needs_a_periodic_run():
    with pytest.raises(MeasureError, match="cycle to cycle"):
        measure.pump_gain(SKEWS, pump_charges(450e-6, 0.0, settling=100e-6, tail=20e-9))


def test_pump_gain_needs_skews_of_both_signs():
    with pytest.raises(MeasureError, match="both sides"):
        measure.pump_gain(np.abs(SKEWS), pump_charges(450e-6, 0.0, np.abs(SKEWS)))
    with pytest.raises(MeasureError, match="three skews"):
        measure.pump_gain(SKEWS[:2], pump_charges(450e-6, 0.0)[:2])


# VTUNE's change and the transistor run's verdict

def test_level_change_averages_the_ripple():
    # 5 mV rise under a 20 mV ripple at the reference frequency
    t = np.linspace(0, 100e-9, 100001)
    v = 0.60 + 5e-3 * (t > 50e-9) + 0.02 * np.sin(2 * np.pi * F_REF * t)
    change = measure.level_change(t, v, (8e-9, 16e-9), (80e-9, 88e-9))
    assert change == pytest.approx(5e-3, abs=1e-5)
    assert measure.level_change(t, v, (80e-9, 88e-9), (8e-9, 16e-9)) == pytest.approx(-5e-3, abs=1e-5)


def test_leading_error_halved_with_vtune_rising_passes():
    assert measure.loop_corrects(shrinking(150e-12, 0.3), 1, 10, 4e-3)


def test_lagging_error_halved_with_vtune_falling_passes():
    assert measure.loop_corrects(shrinking(-150e-12, 0.3), -1, 10, -4e-3)


def test_error_not_halved_fails_though_vtune_rises():
    assert not measure.loop_corrects(shrinking(150e-12, 0.6), 1, 10, 4e-3)


def test_vtune_moving_the_wrong_way_fails_though_the_error_halves():
    assert not measure.loop_corrects(shrinking(150e-12, 0.3), 1, 10, -4e-3)
    assert not measure.loop_corrects(shrinking(-150e-12, 0.3), -1, 10, 4e-3)
    assert not measure.loop_corrects(shrinking(150e-12, 0.3), 1, 10, 0.0)


def test_error_of_the_other_sign_fails():
    assert not measure.loop_corrects(shrinking(-150e-12, 0.3), 1, 10, 4e-3)


def test_verdict_needs_a_vtune_change():
    with pytest.raises(MeasureError, match="not finite"):
        measure.loop_corrects(shrinking(150e-12, 0.3), 1, 10, float("nan"))


# model agreement from the corner's own filter and pump

FILTER = {"r1": 4.67e3, "c1": 75e-12, "c2": 1.75e-12, "r3": 2.0e3, "c3": 0.1e-12}


def model_case():
    freqs = curve(TUNE_POINTS)
    lock = measure.curve_voltage(TUNE_POINTS, freqs, 4.0e9)
    tuning = {"band": 9, "vtune": TUNE_POINTS, "freq": freqs,
              "channel": {"c_fast": 0.024e-12, "r_ch": 2.5e3, "c_ch": 1.3e-12}}
    timing = {"curve": freqs, "vlock": lock}
    start = {"nodes": [lock] * 4, "periods": np.full(10, T_REF)}
    return tuning, timing, {"filter": dict(FILTER), "icp": 450e-6, "code": 4, "offset": 0.0}, start


def model_record(tuning, timing, parts, start, gain=1.0, first=150e-12, cycles=11):
    loop_curve, params = blocks.loop_model(tuning, timing, parts)
    return model.phase_response(loop_curve, tuning["band"], replace(params, icp=gain * params.icp),
                                start["nodes"], first, cycles, start["periods"])


def test_step_agreement_follows_the_filter():
    tuning, timing, parts, start = model_case()
    errors = model_record(tuning, timing, parts, start)
    assert blocks.step_agreement(tuning, timing, parts, errors, start) == pytest.approx(0, abs=1e-6)
    for change in ({"r1": 1.5 * FILTER["r1"]}, {"c1": 0.5 * FILTER["c1"]}):
        changed = dict(parts, filter=dict(FILTER, **change))
        assert blocks.step_agreement(tuning, timing, changed, errors, start) > 5


def test_step_agreement_follows_the_pump():
    tuning, timing, parts, start = model_case()
    errors = model_record(tuning, timing, parts, start)
    stronger = dict(parts, icp=1.3 * parts["icp"])
    assert blocks.step_agreement(tuning, timing, stronger, errors, start) > 10


def test_step_agreement_takes_the_current_at_the_runs_code():
    # the same effective current at code 7 gives the same response as at code 4
    tuning, timing, parts, start = model_case()
    errors = model_record(tuning, timing, parts, start)
    at_seven = dict(parts, code=7)
    assert blocks.step_agreement(tuning, timing, at_seven, errors, start) == pytest.approx(0, abs=1e-6)
    _, params = blocks.loop_model(tuning, timing, at_seven)
    assert model.pump_current(params.icp, 7) == pytest.approx(parts["icp"], rel=1e-12)


@pytest.mark.parametrize("gain", [1.3, 0.75])
def test_gain_ratio_finds_the_record_gain(gain):
    tuning, timing, parts, start = model_case()
    errors = model_record(tuning, timing, parts, start, gain)
    assert blocks.gain_ratio(tuning, timing, parts, errors, start) == pytest.approx(gain, rel=0.02)


def test_gain_ratio_of_a_settling_record():
    # a longer record with a leading and then a lagging start
    tuning, timing, parts, start = model_case()
    start = dict(start, periods=np.full(139, T_REF))
    for first in (-900e-12, 400e-12):
        errors = model_record(tuning, timing, parts, start, 1.3, first, 140)
        assert blocks.gain_ratio(tuning, timing, parts, errors, start) == pytest.approx(1.3, rel=0.02)


def test_gain_ratio_of_a_flat_record_fails():
    tuning, timing, parts, start = model_case()
    with pytest.raises(MeasureError, match="end of"):
        blocks.gain_ratio(tuning, timing, parts, np.full(11, 150e-12), start)


def test_gain_ratio_of_a_garbled_record_fails():
    tuning, timing, parts, start = model_case()
    errors = model_record(tuning, timing, parts, start, 1.3)
    garbled = errors.copy()
    garbled[1:] = np.random.default_rng(7).permutation(errors[1:]) * np.resize([1, -1], 10)
    with pytest.raises(MeasureError):
        blocks.gain_ratio(tuning, timing, parts, garbled, start)
    growing = errors[0] * 1.1 ** np.arange(11)
    with pytest.raises(MeasureError):
        blocks.gain_ratio(tuning, timing, parts, growing, start)


def test_gain_ratio_needs_a_record():
    tuning, timing, parts, start = model_case()
    with pytest.raises(MeasureError, match="at least 3"):
        blocks.gain_ratio(tuning, timing, parts, np.array([150e-12, 100e-12]), start)
    errors = model_record(tuning, timing, parts, start)
    errors[4] = float("nan")
    with pytest.raises(MeasureError, match="finite"):
        blocks.gain_ratio(tuning, timing, parts, errors, start)


def test_calibration_needs_the_search_step():
    tuning, timing, parts, _ = model_case()
    parts = dict(parts, levels={"vmidl": 0.45, "vmid": 0.55, "vmidh": 0.65})
    with pytest.raises(BenchError, match="two are needed"):
        blocks.calibrate(tuning, timing, parts, {9: 3.99e9})
    with pytest.raises(BenchError, match="do not slow"):
        blocks.calibrate(tuning, timing, parts, {8: 3.95e9, 9: 3.99e9, 10: 4.03e9})


# the transistor pair: half the difference of two runs stepped +150 and -150 ps after a lead-in

LEAD = blocks.TRAN_LEAD
CYCLES = blocks.TRAN_CYCLES


def paired_record(response, common):
    # the runs share the lead-in (zero error) and the common part, and step in opposite directions
    lead = np.zeros(LEAD)
    plus = np.concatenate((lead, common + response))
    minus = np.concatenate((lead, common - response))
    return plus, minus


def test_paired_errors_split_response_and_drift():
    response = shrinking(150e-12, 0.3)
    drift = -4e-12 * np.arange(CYCLES + 1)
    plus, minus = paired_record(response, drift)
    difference, common = measure.paired_errors(plus, minus, LEAD, CYCLES)
    assert difference == pytest.approx(response, abs=1e-18)
    assert common == pytest.approx(drift, abs=1e-18)


def test_paired_errors_in_the_wrong_order_fail_the_verdict():
    plus, minus = paired_record(shrinking(150e-12, 0.3), np.zeros(CYCLES + 1))
    difference, _ = measure.paired_errors(plus, minus, LEAD, CYCLES)
    assert measure.loop_corrects(difference, 1, CYCLES, 4e-3)
    swapped, _ = measure.paired_errors(minus, plus, LEAD, CYCLES)
    assert not measure.loop_corrects(swapped, 1, CYCLES, 4e-3)


def test_paired_errors_need_runs_alike_before_the_step():
    plus, minus = paired_record(shrinking(150e-12, 0.3), np.zeros(CYCLES + 1))
    minus[1] += 2e-12
    with pytest.raises(MeasureError, match="before the step"):
        measure.paired_errors(plus, minus, LEAD, CYCLES)


def test_paired_errors_need_every_cycle():
    plus, minus = paired_record(shrinking(150e-12, 0.3), np.zeros(CYCLES + 1))
    with pytest.raises(MeasureError, match="14 are needed"):
        measure.paired_errors(plus, minus[:-1], LEAD, CYCLES)
    minus[6] = float("nan")
    with pytest.raises(MeasureError, match="not finite"):
        measure.paired_errors(plus, minus, LEAD, CYCLES)
    with pytest.raises(MeasureError, match="lead-in"):
        measure.paired_errors(plus, minus, 0, CYCLES)


# An offset of about 1.8 MHz left at the step, and a loop at 0.4 of the model's gain. With 300 uA
# at code 4 the model's step falls to a quarter by the tenth cycle, near the bench's loop.
DRIFT = 1.8e6
PAIR_ICP = 300e-6


def pair_case():
    tuning, timing, parts, start = model_case()
    parts = dict(parts, icp=PAIR_ICP)
    periods = np.full(CYCLES, T_REF)
    start = {"nodes": start["nodes"], "firsts": [150e-12, -150e-12], "periods": [periods, periods]}
    return tuning, timing, parts, start


def drifting_run(tuning, timing, parts, start, gain, drift, first):
    # the ring off the anchored curve by the drift, the loop at gain times the model's
    loop_curve, params = blocks.loop_model(tuning, timing, parts)
    ring = model.TuningCurve({tuning["band"]: (tuning["vtune"], np.asarray(timing["curve"]) + drift)})
    return model.phase_response(ring, tuning["band"], replace(params, icp=gain * params.icp),
                                start["nodes"], first, CYCLES + 1, start["periods"][0])


def drifting_pair(gain, drift):
    tuning, timing, parts, start = pair_case()
    lead = np.zeros(LEAD)
    plus, minus = (np.concatenate((lead, drifting_run(tuning, timing, parts, start, gain, drift,
                                                      first)))
                   for first in start["firsts"])
    difference, common = measure.paired_errors(plus, minus, LEAD, CYCLES)
    pair = {"anchor": timing, "start": start, "difference": difference}
    return tuning, parts, pair, plus, common


def test_one_run_alone_is_passed_by_a_drift():
    # a slow loop whose drift carries a leading error down meets the half rule in one run
    *_, plus, _ = drifting_pair(0.4, DRIFT)
    assert measure.error_shrinks(plus[LEAD:], 1, CYCLES)
    *_, still, _ = drifting_pair(0.4, 0.0)
    assert not measure.error_shrinks(still[LEAD:], 1, CYCLES)


@pytest.mark.parametrize("drift", [DRIFT, -DRIFT])
def test_pair_fails_a_slow_loop_whatever_the_drift(drift):
    tuning, parts, pair, _, _ = drifting_pair(0.4, drift)
    assert not measure.loop_corrects(pair["difference"], 1, CYCLES, 4e-3)
    assert blocks.pair_agreement(tuning, parts, pair) > 20
    assert not 0.85 <= blocks.pair_gain_ratio(tuning, parts, pair) <= 1.15


@pytest.mark.parametrize("drift", [DRIFT, -DRIFT])
def test_pair_passes_the_model_loop_whatever_the_drift(drift):
    tuning, parts, pair, _, _ = drifting_pair(1.0, drift)
    assert measure.loop_corrects(pair["difference"], 1, CYCLES, 4e-3)
    assert blocks.pair_agreement(tuning, parts, pair) < 1
    assert blocks.pair_gain_ratio(tuning, parts, pair) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("gain", [0.4, 1.0])
def test_half_difference_cancels_the_drift(gain):
    _, _, still, _, quiet = drifting_pair(gain, 0.0)
    for drift in (DRIFT, -DRIFT):
        _, _, pair, _, common = drifting_pair(gain, drift)
        assert pair["difference"] == pytest.approx(still["difference"], abs=0.05e-12)
        # the drift is in the half sum, with a faster ring bringing the feedback edge earlier
        assert np.sign(common[-1] - quiet[-1]) == -np.sign(drift)
        assert abs(common[-1] - quiet[-1]) > 10e-12


@pytest.mark.parametrize("gain", [1.3, 0.75])
def test_pair_gain_ratio_finds_the_record_gain(gain):
    tuning, parts, pair, _, _ = drifting_pair(gain, DRIFT)
    assert blocks.pair_gain_ratio(tuning, parts, pair) == pytest.approx(gain, rel=0.02)


def test_paired_response_of_a_symmetric_pair_is_the_step_response():
    tuning, timing, parts, start = pair_case()
    loop_curve, params = blocks.loop_model(tuning, timing, parts)
    single = model.phase_response(loop_curve, tuning["band"], params, start["nodes"], 150e-12,
                                  CYCLES + 1, start["periods"][0])
    paired = model.paired_response(loop_curve, tuning["band"], params, start["nodes"],
                                   start["firsts"], CYCLES + 1, start["periods"])
    assert paired == pytest.approx(single, abs=0.05e-12)
    with pytest.raises(MeasureError, match="two first errors"):
        model.paired_response(loop_curve, tuning["band"], params, start["nodes"], [150e-12],
                              CYCLES + 1, start["periods"])


# the pump's charge at zero error

def test_offset_sets_the_static_error():
    tuning, timing, parts, start = model_case()
    loop_curve, params = blocks.loop_model(tuning, timing, parts)
    periods = np.full(399, T_REF)
    for offset in (-4e-15, 3e-15):
        errors = model.phase_response(loop_curve, tuning["band"], params, start["nodes"], 0.0, 400,
                                      periods, offset=offset)
        assert errors[-1] == pytest.approx(-offset / params.icp, rel=0.02)
    still = model.phase_response(loop_curve, tuning["band"], params, start["nodes"], 0.0, 400,
                                 periods)
    assert np.max(np.abs(still)) < 1e-15


def settling_record(parts, offset, cycles=170):
    # from 55 mV under the lock voltage with the reference 1 ns ahead, as the settling run at ss_hot
    tuning, timing, _, _ = model_case()
    loop_curve, params = blocks.loop_model(tuning, timing, parts)
    start = {"nodes": [timing["vlock"] - 0.055] * 4, "periods": np.full(cycles - 1, T_REF)}
    errors = model.phase_response(loop_curve, tuning["band"], params, start["nodes"], 1e-9, cycles,
                                  start["periods"], offset=offset)
    return tuning, timing, start, errors


def test_gain_ratio_needs_the_pumps_offset():
    # the record ends on the offset's static error, which a model without it reads as a slower loop
    _, _, parts, _ = model_case()
    parts = dict(parts, icp=PAIR_ICP)
    tuning, timing, start, errors = settling_record(parts, -4e-15)
    assert errors[-1] == pytest.approx(4e-15 / PAIR_ICP, rel=0.1)
    with_offset = dict(parts, offset=-4e-15)
    assert blocks.gain_ratio(tuning, timing, with_offset, errors, start) == pytest.approx(1.0, abs=0.002)
    assert blocks.step_agreement(tuning, timing, with_offset, errors, start) < 0.1
    assert blocks.gain_ratio(tuning, timing, parts, errors, start) < 0.985
    assert blocks.step_agreement(tuning, timing, parts, errors, start) > 0.5


def test_pair_is_free_of_the_pumps_offset():
    tuning, parts, pair, _, _ = drifting_pair(1.0, 0.0)
    shifted = dict(parts, offset=-4e-15)
    assert blocks.pair_gain_ratio(tuning, shifted, pair) == pytest.approx(1.0, rel=0.01)
    assert blocks.pair_agreement(tuning, shifted, pair) < 1
