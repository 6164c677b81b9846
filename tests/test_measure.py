from pathlib import Path

import numpy as np
import pytest

from elvox import measure
from elvox.measure import MeasureError

CASES = Path(__file__).parent / "cases"

F_OUT = 4.0e9
F_REF = 125e6
T_OUT = 1 / F_OUT
T_REF = 1 / F_REF
LEVEL = 0.6


def osc_time(cycles, points=50):
    return np.arange(int(cycles * points) + 1) * (T_OUT / points)


def differential(t, f, lag_degrees=0.0, amplitude=0.4):
    # the pair rides on a common mode, so only p - n crosses zero
    angle = 2 * np.pi * f * t - np.radians(lag_degrees)
    p = 0.75 + amplitude / 2 * np.sin(angle)
    n = 0.75 - amplitude / 2 * np.sin(angle)
    return p - n


def clock(t, f, delay=0.0, duty=0.5):
    # 0 to 1.2 V with smooth edges, rising at delay + k / f
    angle = 2 * np.pi * f * (t - delay) - np.pi * (duty - 0.5)
    return LEVEL + LEVEL * np.tanh(4 * (np.sin(angle) - np.cos(np.pi * duty)))


def ring(t, lags, f=F_OUT):
    offsets = np.concatenate(([0.0], np.cumsum(lags[1:])))
    return [differential(t, f, offset) for offset in offsets]


# loading

def test_load_reads_columns():
    table = measure.load(CASES / "good.txt")
    time = measure.column(table, "TIME")
    assert len(time) == 6
    assert time[1] == pytest.approx(5e-12)
    assert measure.column(table, "V(XDUT.VTUNE)") == pytest.approx(np.full(6, 0.55))
    assert measure.column(table, "v(ph0p)")[2] == pytest.approx(0.124344944)


def test_load_roundtrip_frequency(tmp_path):
    t = osc_time(40)
    path = tmp_path / "wave.txt"
    rows = np.column_stack([t, differential(t, F_OUT)])
    np.savetxt(path, rows, fmt="% .8e", header=" time            v(ph0p)", comments="")
    table = measure.load(path)
    found = measure.frequency(measure.column(table, "time"), measure.column(table, "V(PH0P)"))
    assert found == pytest.approx(F_OUT, rel=1e-3)


@pytest.mark.parametrize(
    "name, words",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty"),
        ("no_header.txt", "no header"),
        ("no_time.txt", "no time"),
        ("garbled.txt", "line 4 has a non-numeric value '1.24344944e-O1'"),
        ("short_row.txt", "line 5 has 2 values"),
        ("time_back.txt", "does not increase at line 6"),
        ("two_rows.txt", "at least 3"),
    ],
)
def test_load_rejects_bad_file(name, words):
    with pytest.raises(MeasureError) as caught:
        measure.load(CASES / name)
    assert name in str(caught.value)
    assert words in str(caught.value)


def test_missing_column_is_named():
    table = measure.load(CASES / "good.txt")
    with pytest.raises(MeasureError, match=r"v\(ph1p\)"):
        measure.column(table, "v(ph1p)")


# edges and frequency

def test_crossings_rising_and_falling():
    t = osc_time(4)
    v = np.sin(2 * np.pi * F_OUT * t + 0.3)
    rising = measure.crossings(t, v)
    falling = measure.crossings(t, v, rising=False)
    first = (2 * np.pi - 0.3) / (2 * np.pi * F_OUT)
    assert rising[0] == pytest.approx(first, abs=1e-14)
    assert falling[0] == pytest.approx(first - T_OUT / 2, abs=1e-14)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, T_OUT), abs=1e-14)


def test_crossings_at_level():
    t = np.linspace(0, 20e-9, 2001)
    v = clock(t, F_REF, delay=1e-9, duty=0.25)
    rising = measure.crossings(t, v, LEVEL)
    falling = measure.crossings(t, v, LEVEL, rising=False)
    assert rising == pytest.approx([1e-9, 9e-9, 17e-9], abs=1e-13)
    assert falling == pytest.approx([3e-9, 11e-9, 19e-9], abs=1e-13)


def test_frequency_of_4ghz_sine():
    t = osc_time(200)
    found = measure.frequency(t, differential(t, F_OUT))
    assert abs(found / F_OUT - 1) < 1e-3
    assert measure.mode_ok(found, F_REF)


def test_frequency_ignores_start_up():
    t = osc_time(200)
    start = 50 * T_OUT
    v = np.where(t < start, differential(t, 3.1e9), differential(t, F_OUT))
    assert measure.frequency(t, v, start=start + 1e-12) == pytest.approx(F_OUT, rel=1e-3)
    assert measure.frequency(t, v) != pytest.approx(F_OUT, rel=1e-3)


def test_doubled_frequency_fails_mode():
    t = osc_time(200)
    found = measure.frequency(t, differential(t, 2 * F_OUT))
    assert found == pytest.approx(2 * F_OUT, rel=1e-3)
    assert not measure.mode_ok(found, F_REF)


def test_mode_bounds():
    assert measure.mode_ok(4.03e9, F_REF)
    assert not measure.mode_ok(4.05e9, F_REF)
    assert not measure.mode_ok(2.0e9, F_REF)
    assert measure.mode_ok(2.0e9, F_REF, n=16)


def test_frequency_needs_three_crossings():
    t = osc_time(1.5)
    with pytest.raises(MeasureError):
        measure.frequency(t, differential(t, F_OUT))


# divider cycle counts

def count_waves(cycles=8):
    t = np.arange(int(cycles * T_REF / 5e-12) + 1) * 5e-12
    osc = differential(t, F_OUT)
    # Each divided edge falls between a rising and a falling zero crossing of
    # the pair, and the clock has 25 % duty, so counting the wrong edge of
    # either one moves a dropped or added edge into another cycle.
    fb = clock(t, F_REF, delay=0.2 * T_REF, duty=0.25)
    return t, osc, fb


def test_cycle_counts_32():
    t, osc, fb = count_waves()
    counts = measure.cycle_counts(t, osc, fb, LEVEL)
    assert counts == [32] * 7


def test_cycle_counts_dropped_edge():
    t, osc, fb = count_waves()
    # hold the pair low for the cycle that rises just before the fourth divided edge
    edge = np.floor(3.2 * T_REF / T_OUT) * T_OUT
    gap = (t > edge - T_OUT / 4) & (t < edge + 3 * T_OUT / 4)
    osc = np.where(gap, -0.2, osc)
    assert measure.cycle_counts(t, osc, fb, LEVEL) == [32, 32, 31, 32, 32, 32, 32]


def test_cycle_counts_added_edge():
    t, osc, fb = count_waves()
    # a glitch in the low half of one cycle
    start = np.ceil((5.2 * T_REF + 1e-9) / T_OUT) * T_OUT + 0.6 * T_OUT
    glitch = (t > start) & (t < start + 0.1 * T_OUT)
    osc = np.where(glitch, 0.2, osc)
    assert measure.cycle_counts(t, osc, fb, LEVEL) == [32, 32, 32, 32, 32, 33, 32]


def test_cycle_counts_needs_two_edges():
    t = osc_time(50)
    with pytest.raises(MeasureError):
        measure.cycle_counts(t, differential(t, F_OUT), np.zeros_like(t), LEVEL)


# phase order

@pytest.mark.parametrize("step", [45.0, -45.0, 135.0, -135.0])
def test_phase_spacings_of_each_rotation(step):
    t = osc_time(30)
    spacings = measure.phase_spacings(t, ring(t, [step] * 8), start=5 * T_OUT)
    assert spacings == pytest.approx(np.full(8, step), abs=0.5)
    assert measure.order_ok(spacings) == (step == 45.0)


def test_intended_rotation_is_ok():
    t = osc_time(30)
    spacings = measure.phase_spacings(t, ring(t, [45.0] * 8), start=5 * T_OUT)
    assert measure.order_ok(spacings)
    assert measure.worst_spacing_error(spacings) < 0.5


def test_spacings_after_start_only():
    t = osc_time(40)
    start = 20 * T_OUT
    # the ring starts in the reversed rotation and turns over at start
    early = ring(t, [-45.0] * 8)
    late = ring(t, [45.0] * 8)
    phases = [np.where(t < start, a, b) for a, b in zip(early, late)]
    spacings = measure.phase_spacings(t, phases, start=start + T_OUT / 2)
    assert spacings == pytest.approx(np.full(8, 45.0), abs=0.5)


def test_reversed_rotation_is_not_ok():
    t = osc_time(30)
    phases = ring(t, [45.0] * 8)[::-1]
    spacings = measure.phase_spacings(t, phases, start=5 * T_OUT)
    assert spacings == pytest.approx(np.full(8, -45.0), abs=0.5)
    assert not measure.order_ok(spacings)


def test_spacings_with_drifting_frequency():
    t = osc_time(60)
    # the ring pulls 5 % in frequency over the window
    f = F_OUT * (1 + 0.05 * t / t[-1])
    phases = [differential(t, f, 45.0 * k) for k in range(8)]
    spacings = measure.phase_spacings(t, phases, start=0.0)
    assert spacings == pytest.approx(np.full(8, 45.0), abs=0.5)


@pytest.mark.parametrize(
    "lags",
    [
        [52.0, 43.0, 44.0, 45.0, 45.0, 44.0, 43.0, 44.0],
        [44.0, 43.0, 44.0, 45.0, 45.0, 44.0, 43.0, 52.0],
    ],
)
def test_worst_spacing_first_or_last(lags):
    t = osc_time(30)
    spacings = measure.phase_spacings(t, ring(t, lags), start=5 * T_OUT)
    assert spacings == pytest.approx(lags, abs=0.5)
    assert measure.worst_spacing_error(spacings) == pytest.approx(7.0, abs=0.5)
    assert measure.order_ok(spacings)
    assert not measure.order_ok(spacings, tolerance=5.0)


def test_spacing_near_180_with_jitter():
    t = osc_time(40)
    lags = [180.0, 30.0, 30.0, 30.0, 30.0, 20.0, 20.0, 20.0]
    phases = ring(t, lags)
    # PH0 moves 3 degrees either way on alternate cycles, stepping at the peaks
    jitter = 3.0 * np.sign(np.sin(np.pi * F_OUT * t - np.pi / 4))
    phases[0] = differential(t, F_OUT, jitter)
    spacings = measure.phase_spacings(t, phases, start=2 * T_OUT)
    assert abs(spacings[0]) == pytest.approx(180.0, abs=0.5)
    assert spacings[1:] == pytest.approx(lags[1:], abs=0.5)


def test_worst_spacing_of_lists():
    assert measure.worst_spacing_error([38.0] + [46.0] * 7) == pytest.approx(7.0)
    assert measure.worst_spacing_error([46.0] * 7 + [38.0]) == pytest.approx(7.0)
    assert measure.worst_spacing_error([45.0] * 7 + [-45.0]) == pytest.approx(90.0)


def test_wrap_degrees():
    assert measure.wrap_degrees([180.0, -180.0, 190.0, -190.0, 45.0, 405.0]) == pytest.approx(
        [180.0, 180.0, -170.0, 170.0, 45.0, 45.0]
    )


def test_phase_spacings_needs_eight():
    t = osc_time(10)
    with pytest.raises(MeasureError):
        measure.phase_spacings(t, ring(t, [45.0] * 8)[:7], start=0.0)


# lock

LOCK_STEP = 20e-12


def loop_waves(error, cycles=250):
    """Reference and feedback clocks, the feedback edge trailing by error(t)."""
    t = np.arange(int(cycles * T_REF / LOCK_STEP) + 1) * LOCK_STEP
    delay = 0.25 * T_REF
    return t, clock(t, F_REF, delay), clock(t, F_REF, delay + error(t))


def test_phase_errors_sign():
    t, ref, fb = loop_waves(lambda t: np.full_like(t, 100e-12), cycles=10)
    times, errors = measure.phase_errors(t, ref, fb, LEVEL)
    assert len(times) == 10
    assert times[0] == pytest.approx(0.25 * T_REF, abs=1e-13)
    assert errors == pytest.approx(np.full(10, 100e-12), abs=1e-13)

    t, ref, fb = loop_waves(lambda t: np.full_like(t, -100e-12), cycles=10)
    times, errors = measure.phase_errors(t, ref, fb, LEVEL)
    assert errors == pytest.approx(np.full(10, -100e-12), abs=1e-13)


def test_settling_error_locks():
    tau = 200e-9
    initial = 500e-12
    tolerance = 10e-12
    t, ref, fb = loop_waves(lambda t: initial * np.exp(-t / tau))
    result = measure.judge_lock(t, ref, fb, LEVEL, tolerance, hold_cycles=20)
    assert result["locked"]
    expected = tau * np.log(initial / tolerance)
    assert expected <= result["lock_time"] <= expected + T_REF
    assert abs(result["final_error"]) < 1e-12
    assert result["held_cycles"] == pytest.approx((t[-1] - result["lock_time"]) / T_REF, abs=1)


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_settled_offset_sets_final_error(offset):
    t, ref, fb = loop_waves(lambda t: offset + 400e-12 * np.exp(-t / 100e-9))
    result = measure.judge_lock(t, ref, fb, LEVEL, 10e-12, hold_cycles=20)
    assert result["locked"]
    assert result["final_error"] == pytest.approx(offset, abs=0.2e-12)


def test_ringing_error_does_not_lock():
    t, ref, fb = loop_waves(lambda t: 100e-12 * np.sin(2 * np.pi * t / 300e-9 + 1.0))
    result = measure.judge_lock(t, ref, fb, LEVEL, 10e-12, hold_cycles=20)
    assert not result["locked"]
    assert result["held_cycles"] < 20


def test_slip_at_end_does_not_lock():
    end = 230 * T_REF
    t, ref, fb = loop_waves(lambda t: 500e-12 * np.exp(-t / 200e-9) + np.where(t > end, 2e-9, 0.0))
    result = measure.judge_lock(t, ref, fb, LEVEL, 10e-12, hold_cycles=20)
    assert not result["locked"]
    assert result["lock_time"] is None
    assert result["held_cycles"] == 0


def test_late_lock_is_too_short():
    tau = 200e-9
    t, ref, fb = loop_waves(lambda t: 500e-12 * np.exp(-t / tau), cycles=100)
    result = measure.judge_lock(t, ref, fb, LEVEL, 10e-12, hold_cycles=20)
    assert not result["locked"]
    assert result["lock_time"] is not None
    assert 0 < result["held_cycles"] < 20


# pump correction

PUMP_STEP = 1e-12
RESET = 60e-12


def pulses(t, starts, widths, edge=10e-12):
    points = []
    values = []
    for start, width in zip(starts, widths):
        end = start + width
        points += [start - edge / 2, start + edge / 2, end - edge / 2, end + edge / 2]
        values += [0.0, 1.2, 1.2, 0.0]
    return np.interp(t, points, values, left=0.0, right=0.0)


def pump_waves(error, cycles=10):
    """UP and DN as a detector with reset drives them for a steady phase error."""
    t = np.arange(int(cycles * T_REF / PUMP_STEP) + 1) * PUMP_STEP
    ref_edges = (np.arange(cycles) + 0.25) * T_REF
    fb_edges = ref_edges + error
    reset = np.maximum(ref_edges, fb_edges) + RESET
    up = pulses(t, ref_edges, reset - ref_edges)
    dn = pulses(t, fb_edges, reset - fb_edges)
    return t, up, dn


def test_high_time_of_pulses():
    t, up, dn = pump_waves(100e-12)
    assert measure.high_time(t, up, LEVEL) == pytest.approx(10 * (100e-12 + RESET), rel=1e-3)
    assert measure.high_time(t, dn, LEVEL) == pytest.approx(10 * RESET, rel=1e-3)


@pytest.mark.parametrize("error", [50e-12, -50e-12])
def test_correction_sign(error):
    t, up, dn = pump_waves(error)
    assert measure.correction_sign_ok(t, up, dn, LEVEL, error)
    assert not measure.correction_sign_ok(t, up, dn, LEVEL, -error)
    assert not measure.correction_sign_ok(t, dn, up, LEVEL, error)


def test_correction_sign_needs_error_and_pulses():
    t, up, dn = pump_waves(50e-12)
    with pytest.raises(MeasureError):
        measure.correction_sign_ok(t, up, dn, LEVEL, 0.0)
    quiet = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.correction_sign_ok(t, quiet, quiet, LEVEL, 50e-12)


def test_load_drops_repeated_stop_time():
    table = measure.load(CASES / "repeated_end.txt")
    assert len(table["time"]) == 4
    assert table["time"][-1] == pytest.approx(15e-12)


# rail load

def test_summed_mean_of_a_steady_and_a_rippled_current():
    t = np.linspace(0, 4e-9, 4001)
    tails = [np.full_like(t, 2.2e-3), 1.0e-3 + 0.4e-3 * np.sin(2 * np.pi * 4e9 * t)]
    assert measure.summed_mean(t, tails, 1e-9, 3e-9) == pytest.approx(3.2e-3, rel=1e-4)
    assert measure.summed_mean(t, tails[::-1], 1e-9, 3e-9) == pytest.approx(3.2e-3, rel=1e-4)


def test_summed_mean_reads_only_its_window():
    t = np.linspace(0, 4e-9, 4001)
    step = np.where(t < 2e-9, 1e-3, 3e-3)
    assert measure.summed_mean(t, [step, step], 2.5e-9, 4e-9) == pytest.approx(6e-3, rel=1e-4)
    assert measure.summed_mean(t, [step, step], 0.0, 1.5e-9) == pytest.approx(2e-3, rel=1e-4)


def test_summed_mean_needs_currents_inside_the_data():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasureError):
        measure.summed_mean(t, [], 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.summed_mean(t, [np.ones_like(t)], 3e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.summed_mean(t, [np.ones(10)], 1e-9, 2e-9)
