import numpy as np
import pytest

from elvox import measure, vreg
from elvox.decks import BenchError
from elvox.measure import MeasureError


def sweep(low=1e4, high=1e9, per_decade=20):
    decades = np.log10(high / low)
    return low * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # bisection on the formula itself, independent of the sampled sweep
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))


# rejection

def test_rejection_of_a_divider():
    freq = sweep()
    assert measure.rejection_db(freq, np.full(freq.shape, 0.1 + 0j), 1e6) == pytest.approx(20.0)
    assert measure.rejection_db(freq, np.full(freq.shape, 0.25 + 0j), 3e6) == pytest.approx(12.04, abs=0.01)


def test_rejection_of_a_low_pass():
    freq = sweep()
    corner = 1e6
    low_pass = 1 / (1 + 1j * freq / corner)
    assert measure.rejection_db(freq, low_pass, corner) == pytest.approx(3.01, abs=0.01)
    assert measure.rejection_db(freq, low_pass, 10 * corner) == pytest.approx(20.04, abs=0.02)
    assert measure.rejection_db(freq, low_pass, 1e5) == pytest.approx(0.04, abs=0.01)


def test_rejection_outside_the_sweep_fails():
    freq = sweep(1e5, 1e8)
    with pytest.raises(MeasureError):
        measure.rejection_db(freq, np.full(freq.shape, 0.1 + 0j), 1e4)


@pytest.mark.parametrize("bad", ["short", "nan", "zero"])
def test_rejection_of_a_garbled_transfer_fails(bad):
    freq = sweep()
    transfer = np.full(freq.shape, 0.1 + 0j)
    if bad == "short":
        transfer = transfer[:-1]
    elif bad == "nan":
        transfer[40] = np.nan
    else:
        transfer[:] = 0
    with pytest.raises(MeasureError):
        measure.rejection_db(freq, transfer, 1e6)


# phase margin

@pytest.mark.parametrize("second", [20e6, 60e6, 200e6])
def test_margin_of_a_two_pole_loop(second):
    freq = sweep()
    crossing, margin = measure.phase_margin(freq, two_pole(freq, 300, 100e3, second))
    expected_crossing, expected_margin = exact_margin(300, 100e3, second)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_tells_a_far_pole_from_a_near_one():
    freq = sweep()
    _, near = measure.phase_margin(freq, two_pole(freq, 300, 100e3, 20e6))
    _, far = measure.phase_margin(freq, two_pole(freq, 300, 100e3, 200e6))
    assert near == pytest.approx(44.2, abs=1.0)
    assert far == pytest.approx(81.8, abs=1.0)


def peaked(freq, dip_first):
    # gain falls through 1 twice, with the phase at each crossing set by hand
    magnitude = np.where(freq < 1e7, 10.0, np.where(freq < 3e7, 0.5, np.where(freq < 1e8, 2.0, 0.1)))
    low, high = (-150.0, -100.0) if dip_first else (-100.0, -150.0)
    phase = np.where(freq < 2e7, low, high)
    return magnitude * np.exp(1j * np.radians(np.where(freq < 1e6, 0.0, phase)))


@pytest.mark.parametrize("dip_first", [True, False])
def test_margin_is_the_least_of_several_crossings(dip_first):
    freq = sweep()
    crossing, margin = measure.phase_margin(freq, peaked(freq, dip_first))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert (crossing < 2e7) == dip_first


def test_margin_of_a_positive_feedback_loop_fails():
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 300, 100e3, 60e6))


def test_margin_of_a_loop_below_unity_fails():
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 0.5, 100e3, 60e6))


def test_margin_without_a_crossing_fails():
    freq = sweep(1e4, 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 300, 100e3, 60e6))


@pytest.mark.parametrize("bad", ["short", "nan", "backwards"])
def test_margin_of_garbled_input_fails(bad):
    freq = sweep()
    loop = two_pole(freq, 300, 100e3, 60e6)
    if bad == "short":
        loop = loop[:-1]
    elif bad == "nan":
        loop[30] = np.nan
    else:
        freq = freq[::-1]
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, loop)


# noise, headroom, final value

def test_density_of_a_flicker_spectrum():
    freq = sweep(1e4, 1e8, 10)
    spectrum = 1e-6 / np.sqrt(freq)
    assert measure.density_at(freq, spectrum, 1e5) == pytest.approx(1e-6 / np.sqrt(1e5), rel=1e-9)
    assert measure.density_at(freq, spectrum, 3e6) == pytest.approx(1e-6 / np.sqrt(3e6), rel=1e-6)


@pytest.mark.parametrize("bad", ["outside", "negative", "short"])
def test_density_of_garbled_input_fails(bad):
    freq = sweep(1e4, 1e8, 10)
    spectrum = 1e-6 / np.sqrt(freq)
    at = 1e5
    if bad == "outside":
        at = 1e3
    elif bad == "negative":
        spectrum[3] = -1e-9
    else:
        spectrum = spectrum[:-2]
    with pytest.raises(MeasureError):
        measure.density_at(freq, spectrum, at)


def test_saturation_margin_either_polarity():
    assert measure.saturation_margin(0.29, 0.225) == pytest.approx(0.065)
    assert measure.saturation_margin(-0.29, -0.225) == pytest.approx(0.065)
    assert measure.saturation_margin(0.2, 0.25) == pytest.approx(-0.05)


@pytest.mark.parametrize("vds, vdsat", [(0.29, -0.2), (float("nan"), 0.2), (0.3, float("inf"))])
def test_saturation_margin_of_garbled_input_fails(vds, vdsat):
    with pytest.raises(MeasureError):
        measure.saturation_margin(vds, vdsat)


def test_final_error_of_a_settled_rail():
    t = np.linspace(0, 8e-6, 801)
    v = 0.85 * (1 - np.exp(-t / 0.5e-6)) + 0.0085 * (t > 6e-6)
    assert measure.final_error_pct(t, v, 0.85, 0.5e-6) == pytest.approx(1.0, abs=0.01)
    assert measure.final_error_pct(t, v, 0.8585, 0.5e-6) == pytest.approx(0.0, abs=0.01)


def test_final_error_needs_a_window_inside_the_run():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.final_error_pct(t, np.full(t.shape, 0.85), 0.85, 2e-6)


# the loop-break copy

CELL = """.subckt vreg EN VREFR VREG VDD VSS
XMa d VREFR tail tail sg13_lv_pmos w=40u l=1u
XMb x fb tail tail sg13_lv_pmos w=40u l=1u
Xrtop VREG fb VSS rppd w=1u l=233u
.ends vreg
"""


def test_open_copy_moves_the_one_gate():
    text = vreg.open_copy(CELL)
    assert ".subckt vreg_open EN VREFR VREG VDD VSS" in text
    assert "XMb x fbin tail tail sg13_lv_pmos" in text
    assert "Xrtop VREG fb VSS rppd" in text
    assert "vbreak fbin fb dc 0 ac 1\n.ends vreg_open" in text


@pytest.mark.parametrize("change", ["none", "two"])
def test_open_copy_needs_exactly_one_gate(change):
    text = CELL.replace("x fb tail", "x fx tail") if change == "none" else \
        CELL.replace("d VREFR tail", "d fb tail")
    with pytest.raises(BenchError):
        vreg.open_copy(text)


def test_a_dead_rail_stops_the_step():
    table = {"v-sweep": np.arange(3.0), "v(vreg_a5)": np.full(3, 0.02), "v(vreg_a25)": np.full(3, 0.85),
             "v(vrefr_a5)": np.full(3, 0.35), "vds25": np.full(3, 0.3), "vdsat25": np.full(3, 0.2),
             "load5": np.full(3, 5e-3), "load25": np.full(3, 25e-3)}
    with pytest.raises(BenchError):
        vreg.operating_point(table)
    table["v(vreg_a5)"] = np.full(3, 0.85)
    assert vreg.operating_point(table)["vreg_headroom_mv"] == pytest.approx(100.0)
