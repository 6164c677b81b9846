import numpy as np
import pytest

from elvox import measure

F_CLOCK = 4e9
T = np.arange(0, 10e-9, 1 / (F_CLOCK * 100))
CLOCK = 0.3 * np.sin(2 * np.pi * F_CLOCK * T)
START, STOP = 2e-9, 10e-9
THRESHOLD = 0.05


def divided(ratio, phase=0.3):
    return 0.4 * np.tanh(5 * np.sin(2 * np.pi * F_CLOCK / ratio * T + phase))


# schmitt edges

def test_schmitt_edges_of_a_sine():
    edges = measure.schmitt_edges(T, divided(2, phase=0.0), THRESHOLD)
    assert np.allclose(np.diff(edges), 2 / F_CLOCK, rtol=1e-3)
    assert edges[0] == pytest.approx(2 / F_CLOCK, rel=1e-3)


def test_schmitt_edges_ignore_a_small_ripple():
    ripple = 0.01 + 0.03 * np.sin(2 * np.pi * F_CLOCK * T)
    assert len(measure.schmitt_edges(T, ripple, THRESHOLD)) == 0


def test_schmitt_edges_need_a_positive_threshold():
    with pytest.raises(measure.MeasureError):
        measure.schmitt_edges(T, CLOCK, 0.0)


# count ratio

def test_count_ratio_of_a_divide_by_two():
    counts, covered = measure.count_ratio(T, CLOCK, divided(2), START, STOP, THRESHOLD)
    assert covered
    assert set(counts) == {2}
    assert len(counts) in (15, 16)


@pytest.mark.parametrize("ratio", [1, 3, 4])
def test_other_ratios_do_not_pass(ratio):
    assert not measure.divides_by(T, CLOCK, divided(ratio), START, STOP, THRESHOLD)
    counts, _ = measure.count_ratio(T, CLOCK, divided(ratio), START, STOP, THRESHOLD)
    assert set(counts) == {ratio}


def test_a_divider_that_stops_halfway_does_not_pass():
    output = np.where(T < 6e-9, divided(2), 0.4)
    counts, covered = measure.count_ratio(T, CLOCK, output, START, STOP, THRESHOLD)
    assert set(counts) == {2}
    assert not covered
    assert not measure.divides_by(T, CLOCK, output, START, STOP, THRESHOLD)


def test_a_divider_that_starts_late_does_not_pass():
    output = np.where(T > 6e-9, divided(2), -0.4)
    assert not measure.divides_by(T, CLOCK, output, START, STOP, THRESHOLD)


def test_a_divider_at_rest_does_not_pass():
    rest = 0.02 * np.sin(2 * np.pi * F_CLOCK * T)
    assert measure.count_ratio(T, CLOCK, rest, START, STOP, THRESHOLD) == ([], False)
    assert not measure.divides_by(T, CLOCK, rest, START, STOP, THRESHOLD)


def test_a_divider_that_drops_a_cycle_does_not_pass():
    output = divided(2).copy()
    gap = (T > 5.0e-9) & (T < 5.5e-9)
    output[gap] = 0.4
    counts, covered = measure.count_ratio(T, CLOCK, output, START, STOP, THRESHOLD)
    assert covered
    assert 4 in counts
    assert not measure.divides_by(T, CLOCK, output, START, STOP, THRESHOLD)


def test_divides_by_passes_a_divide_by_two():
    assert measure.divides_by(T, CLOCK, divided(2), START, STOP, THRESHOLD)
    assert measure.divides_by(T, CLOCK, -divided(2), START, STOP, THRESHOLD)


def test_count_ratio_rejects_a_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.count_ratio(T, CLOCK[:-5], divided(2), START, STOP, THRESHOLD)
    with pytest.raises(measure.MeasureError):
        measure.count_ratio(T, CLOCK, divided(2), STOP, START, THRESHOLD)
    with pytest.raises(measure.MeasureError):
        measure.count_ratio(T, np.zeros_like(T) + 0.1, divided(2), START, STOP, THRESHOLD)


# swing and least dividing swing

def test_swing_a_side_of_a_differential_sine():
    differential = 2 * 0.15 * np.sin(2 * np.pi * F_CLOCK * T)
    assert measure.swing_a_side(T, differential, START, STOP) == pytest.approx(0.15, rel=1e-3)


def test_swing_a_side_needs_samples():
    with pytest.raises(measure.MeasureError):
        measure.swing_a_side(T, CLOCK, 20e-9, 30e-9)


def test_least_dividing_swing_takes_the_last_failure():
    swings = [0.03, 0.05, 0.07, 0.09, 0.11]
    verdicts = [False, True, False, True, True]
    assert measure.least_dividing_swing(swings, verdicts) == pytest.approx(0.09)
    assert measure.least_dividing_swing(swings[::-1], verdicts[::-1]) == pytest.approx(0.09)


def test_least_dividing_swing_when_every_swing_divides():
    least = measure.least_dividing_swing([0.08, 0.04, 0.06], [True, True, True])
    assert least == pytest.approx(0.04)


def test_least_dividing_swing_fails_when_the_largest_fails():
    with pytest.raises(measure.MeasureError):
        measure.least_dividing_swing([0.04, 0.08, 0.12], [True, True, False])


def test_least_dividing_swing_rejects_unpaired_input():
    with pytest.raises(measure.MeasureError):
        measure.least_dividing_swing([0.04, 0.08], [True])
    with pytest.raises(measure.MeasureError):
        measure.least_dividing_swing([], [])


# divider step on synthetic tables

def synthetic_run(threshold):
    from elvox import divider

    def run(corner, deck, params=None, tag=None, outputs=None, scale="time"):
        frequency = float(params["freq"])
        segment = float(params["seg"])
        amplitudes = [float(params[f"a{index}"]) for index in range(1, 9)]
        t = np.arange(0, 8 * segment, 1 / (40 * frequency))
        # as in the deck, each step's ramp starts just after the segment's end
        amplitude = np.array(amplitudes)[np.clip(np.ceil(t / segment).astype(int) - 1, 0, 7)]
        table = {"time": t}
        for (source_name, clock_name, output_name), rate in zip(divider.STAGES.values(),
                                                                (frequency, frequency / 2)):
            table[source_name] = 2 * amplitude * np.sin(2 * np.pi * rate * t)
            table[clock_name] = table[source_name]
            divided_output = 0.4 * np.tanh(5 * np.sin(np.pi * rate * t + 0.3))
            table[output_name] = np.where(amplitude >= threshold, divided_output, 0.01)
        return table
    return run


def test_divider_step_prints_the_margin(monkeypatch):
    from elvox import decks, divider
    monkeypatch.setattr(decks, "run", synthetic_run(0.10))
    figures = divider.divider(None, {"ring": {"_swing_min_v": 0.30}})
    assert figures["div_min_swing_mv"] == [pytest.approx(100.0, abs=0.5)] * len(divider.FREQUENCIES)
    assert figures["div_margin"] == pytest.approx(1.5, abs=0.01)


def test_divider_step_without_the_ring_leaves_out_the_margin(monkeypatch, capsys):
    from elvox import decks, divider
    monkeypatch.setattr(decks, "run", synthetic_run(0.07))
    figures = divider.divider(None, {})
    assert "div_margin" not in figures
    assert figures["div_min_swing_mv"][0] == pytest.approx(80.0, abs=0.5)
    assert "ring step has not run" in capsys.readouterr().out


def test_divider_step_fails_when_a_stage_never_divides(monkeypatch):
    from elvox import decks, divider
    monkeypatch.setattr(decks, "run", synthetic_run(1.0))
    with pytest.raises(decks.BenchError):
        divider.divider(None, {"ring": {"_swing_min_v": 0.30}})


# division ratio

def test_division_ratio_of_a_divide_by_two_and_four():
    for ratio in (2, 4):
        counts, _ = measure.count_ratio(T, CLOCK, divided(ratio), START, STOP, THRESHOLD)
        assert measure.division_ratio(counts) == ratio


def test_division_ratio_of_a_free_running_output():
    free = 0.4 * np.tanh(5 * np.sin(2 * np.pi * 1.1e9 * T))
    counts, _ = measure.count_ratio(T, CLOCK, free, START, STOP, THRESHOLD)
    assert measure.division_ratio(counts) is None


def test_division_ratio_needs_cycles():
    with pytest.raises(measure.MeasureError):
        measure.division_ratio([2, 2])


# logic level

def test_logic_level_high_low_and_between():
    t = np.linspace(0, 10e-9, 1001)
    step = np.where(t < 5e-9, 0.05, 1.15)
    assert measure.logic_level(t, step, 6e-9, 10e-9, 1.2) == 1
    assert measure.logic_level(t, step, 0, 4e-9, 1.2) == 0
    assert measure.logic_level(t, step, 4e-9, 6e-9, 1.2) is None
    assert measure.logic_level(t, np.full(t.shape, 0.6), 0, 10e-9, 1.2) is None


def test_logic_level_needs_samples():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.logic_level(t, t, 20e-9, 30e-9, 1.2)
