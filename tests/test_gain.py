from pathlib import Path

import numpy as np
import pytest

from elvox import gain, model
from elvox.decks import BenchError
from elvox.measure import MeasureError

F_OUT = 4.0e9
LEVELS = {"vmidl": 0.42, "vmid": 0.545, "vmidh": 0.645}
FILTER = {"r1": 4.67e3, "c1": 75e-12, "c2": 1.75e-12, "r3": 2.0e3, "c3": 0.1e-12}
CHANNEL = {"c_fast": 0.02e-12, "r_ch": 2.4e3, "c_ch": 1.3e-12}
PUMP = {"icp": {code: 45e-6 * (6 + code) for code in range(8)}, "filter": FILTER}
VOLTS = {"vmidl": LEVELS["vmidl"], "vmid": LEVELS["vmid"], "vmidh": LEVELS["vmidh"],
         "low": 0.30, "high": 0.80}


def linear_ring(step=40e6, kvco=200e6, fastest_at_vmid=None):
    """Bands 40 MHz apart, band 7 at 4.0 GHz at VMID, each rising 200 MHz/V."""
    def frequency(band, volts):
        return F_OUT + (7 - band) * step + kvco * (volts - LEVELS["vmid"])
    return frequency


class Runs:
    """point(band, key) on a known ring, counting the runs it would take."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.keys = []

    def __call__(self, band, key):
        self.keys.append((band, key))
        return {"freq": self.frequency(band, VOLTS[key]), "vtune": VOLTS[key]}


# band search

@pytest.mark.parametrize("last", [0, 5, 8, 15])
def test_bisection_finds_the_last_band_at_target(last):
    reads = []

    def read(code):
        reads.append(code)
        return F_OUT + (last - code) * 40e6

    code, readings = gain.bisect_band(read, F_OUT)
    assert code == last
    assert len(reads) == len(set(reads)) == len(readings)
    assert len(reads) == (5 if last == 0 else 4)


def test_bisection_with_every_band_slow_gives_none():
    code, readings = gain.bisect_band(lambda code: 3.9e9 - code * 40e6, F_OUT)
    assert code == -1
    assert 0 in readings


def test_bisection_rejects_a_dead_band():
    with pytest.raises(BenchError, match="band 8"):
        gain.bisect_band(lambda code: float("nan"), F_OUT)


def test_reaching_bands_of_a_known_ring():
    # 50 MHz each side of VMID's 4.0 GHz over the window: band 6 reaches at 0.35 V, 8 at 0.745 V
    runs = Runs(linear_ring())
    assert gain.reaching_bands(runs) == [6, 7, 8]
    assert runs.keys.count((5, "low")) == 1 and runs.keys.count((9, "high")) == 1
    assert len(runs.keys) <= 10


def test_reaching_bands_with_one_band():
    runs = Runs(linear_ring(step=120e6))
    assert gain.reaching_bands(runs) == [7]


def test_reaching_bands_at_the_end_code():
    # every band is fast at VMID and only code 15 comes down to 4.0 GHz in the window
    runs = Runs(lambda band, volts: F_OUT + (15 - band) * 60e6 + 30e6 + 200e6 * (volts - 0.545))
    assert gain.reaching_bands(runs) == [15]


def test_no_band_reaches_across_a_gap():
    runs = Runs(linear_ring(step=200e6, kvco=100e6))
    runs.frequency = lambda band, volts: F_OUT + 20e6 + (7 - band) * 200e6 + 50e6 * (volts - 0.545)
    assert gain.reaching_bands(runs) == []


def test_band_order_is_checked():
    points = {(7, "vmid"): {"freq": 4.00e9}, (8, "vmid"): {"freq": 3.96e9},
              (9, "vmid"): {"freq": 3.98e9}}
    with pytest.raises(BenchError, match="band 9"):
        gain.check_order(points)
    points[(9, "vmid")]["freq"] = 3.90e9
    gain.check_order(points)


def test_band_step_known_answer():
    assert gain.band_step({8: 4.0e9, 12: 3.84e9, 10: 3.92e9}) == pytest.approx(40e6)
    with pytest.raises(BenchError):
        gain.band_step({8: 4.0e9})
    with pytest.raises(BenchError):
        gain.band_step({8: 4.0e9, 12: 4.1e9})


# lock point

def quadratic(volts, at=0.6, slope=243e6, bend=-500e6):
    volts = np.asarray(volts, dtype=float)
    return F_OUT + slope * (volts - at) + bend * (volts - at) ** 2


def test_lock_slope_is_the_quadratic_slope():
    volts = np.array([0.42, 0.545, 0.6, 0.645])
    assert gain.lock_slope(volts, quadratic(volts), 0.6) == pytest.approx(243e6, rel=1e-9)
    assert gain.lock_slope(volts, quadratic(volts), 0.545) == pytest.approx(298e6, rel=1e-9)


def test_lock_slope_skips_a_point_too_near():
    volts = np.array([0.42, 0.545, 0.63, 0.64, 0.80])
    freqs = quadratic(volts, at=0.63)
    freqs[3] += 2e6
    assert gain.lock_slope(volts, freqs, 0.63) == pytest.approx(243e6, rel=1e-9)


@pytest.mark.parametrize("volts, freqs, at", [
    ([0.42, 0.545, 0.645], [3.9e9, 4.0e9, 4.05e9], 0.6),
    ([0.42, 0.6, 0.61], [3.9e9, 4.0e9, 4.01e9], 0.6),
    ([0.42, 0.6, 0.7], [3.9e9, float("nan"), 4.05e9], 0.6),
    ([0.42, 0.6], [3.9e9, 4.0e9, 4.05e9], 0.6),
])
def test_lock_slope_rejects_bad_points(volts, freqs, at):
    with pytest.raises(BenchError):
        gain.lock_slope(volts, freqs, at)


def test_band_curve_sorts_and_checks():
    points = {(7, "vmidh"): {"vtune": 0.645, "freq": 4.02e9}, (7, "vmidl"): {"vtune": 0.42, "freq": 3.97e9},
              (8, "vmid"): {"vtune": 0.545, "freq": 3.96e9}, (7, "vmid"): {"vtune": 0.545, "freq": 4.0e9}}
    volts, freqs = gain.band_curve(points, 7)
    assert volts.tolist() == [0.42, 0.545, 0.645]
    assert freqs.tolist() == [3.97e9, 4.0e9, 4.02e9]
    points[(7, "vmid")]["freq"] = 4.03e9
    with pytest.raises(BenchError, match="band 7"):
        gain.band_curve(points, 7)


# ring runs

def ring_table(freq=4.0e9, stop=gain.STOP, swing=0.3, decay=0.0, vtune=LEVELS["vmid"]):
    t = np.arange(0.0, stop, 4e-12)
    envelope = swing * np.exp(-decay * t)
    table = {"time": t, "v(d0p)": 0.8 + envelope * np.sin(2 * np.pi * freq * t),
             "v(d0n)": 0.8 - envelope * np.sin(2 * np.pi * freq * t),
             "v(vtune)": np.full(t.shape, vtune)}
    table.update({f"v({name})": np.full(t.shape, value) for name, value in LEVELS.items()})
    return table


def test_ring_point_known_frequency():
    found = gain.ring_point(ring_table(freq=4.0123e9), "vmid")
    assert found["freq"] == pytest.approx(4.0123e9, rel=2e-5)
    assert found["vtune"] == pytest.approx(0.545)
    assert found["levels"] == pytest.approx(LEVELS)


@pytest.mark.parametrize("table, error", [
    (ring_table(stop=5.5e-9), BenchError),
    (ring_table(decay=0.4e9), MeasureError),
    (ring_table(swing=0.03), MeasureError),
    (ring_table(vtune=0.55), BenchError),
    ({key: value for key, value in ring_table().items() if key != "v(vmidh)"}, MeasureError),
])
def test_ring_point_rejects_a_bad_run(table, error):
    with pytest.raises(error):
        gain.ring_point(table, "vmid")


# pump runs

def clock_pulse(t, edge, vdd, rise=30e-12, width=4e-9):
    return vdd * (np.clip((t - edge) / rise, 0, 1) - np.clip((t - edge - width) / rise, 0, 1))


def pump_table(current=450e-6, skews=(-150e-12, -150e-12, 0.0, 150e-12), vdd=1.2, reset=500e-12):
    """Clocks at 125 MHz from PUMP_FIRST, and the pump's charge: both sides for the reset width,
    the leading side for the skew as well."""
    t = np.arange(0.0, gain.PUMP_FIRST + 3.5 / gain.F_REF + 0.1e-9, 1e-12)
    ref = np.zeros(t.shape)
    fb = np.zeros(t.shape)
    pulses = np.zeros(t.shape)
    for k, skew in enumerate(skews):
        edge = gain.PUMP_FIRST + k / gain.F_REF
        ref += clock_pulse(t, edge, vdd)
        fb += clock_pulse(t, edge + skew, vdd)
        up = (t >= edge) & (t < edge + max(skew, 0.0) + reset)
        down = (t >= edge + skew) & (t < edge + max(skew, 0.0) + reset)
        pulses += current * (up.astype(float) - down.astype(float))
    table = {"time": t, "i(vctrl)": pulses, "v(ref_ck)": ref, "v(fb_ck)": fb}
    table.update({f"v({name})": np.full(t.shape, value) for name, value in LEVELS.items()})
    return table


def test_pump_charges_give_the_current():
    from elvox import measure
    skews, charges, levels = gain.pump_charges(pump_table(), 1.2)
    assert skews == pytest.approx([-150e-12, 0.0, 150e-12], abs=1e-12)
    assert charges == pytest.approx([-450e-6 * 150e-12, 0.0, 450e-6 * 150e-12], abs=1e-15)
    current, offset = measure.pump_gain(skews, charges[:, None])
    assert current == pytest.approx(450e-6, rel=0.01)
    assert levels == pytest.approx(LEVELS)


def test_pump_charges_catch_swapped_clocks():
    table = pump_table()
    table["v(ref_ck)"], table["v(fb_ck)"] = table["v(fb_ck)"], table["v(ref_ck)"]
    with pytest.raises(BenchError, match="skews"):
        gain.pump_charges(table, 1.2)


def test_pump_charges_need_every_cycle():
    table = pump_table(skews=(-150e-12, -150e-12, 0.0))
    with pytest.raises((BenchError, MeasureError)):
        gain.pump_charges(table, 1.2)


# loop figures

class FakeLogic:
    def __init__(self, code):
        self.code = code
        self.calls = []

    def calibrate(self, curve, params, levels, band):
        self.calls.append((band, params.icp, curve.frequency(0, 0.545), curve.frequency(15, 0.545)))
        return self.code


def bands_from(frequency, reaching=(7, 8)):
    bands = {}
    for band in reaching:
        volts = np.array([0.30, LEVELS["vmidl"], LEVELS["vmid"], LEVELS["vmidh"], 0.80])
        bands[band] = {"volts": volts, "freqs": frequency(band, volts), "kvco": 200e6,
                       "levels": dict(LEVELS)}
    return bands


def params_at(code, kvco=200e6):
    return gain.loop_params(FILTER, CHANNEL, PUMP["icp"][code], kvco)


def test_loop_figures_at_each_band():
    logic = FakeLogic(2)
    printed = gain.loop_figures(bands_from(linear_ring()), 40e6, PUMP, CHANNEL, logic)
    assert printed["icp_code"] == [2, 2]
    expected = model.closed_loop(params_at(2))
    assert printed["bw_mhz"] == [pytest.approx(expected[0] / 1e6, abs=1e-3)] * 2
    assert printed["peaking_db"] == [pytest.approx(expected[1], abs=1e-3)] * 2
    uncalibrated = model.closed_loop(params_at(4))
    assert printed["bw_uncal_mhz"][0] == pytest.approx(uncalibrated[0] / 1e6, abs=1e-3)
    assert printed["bw_mhz"][0] < printed["bw_uncal_mhz"][0]

    # the calibration sees code 4's current and every code's curve, 0 and 15 moved by the step
    assert [band for band, *_ in logic.calls] == [7, 8]
    assert logic.calls[0][1] == pytest.approx(450e-6)
    assert logic.calls[0][2] == pytest.approx(F_OUT + 7 * 40e6)
    assert logic.calls[1][3] == pytest.approx(F_OUT - 8 * 40e6)


def test_loop_figures_take_each_band_slope():
    bands = bands_from(linear_ring())
    bands[8]["kvco"] = 160e6
    printed = gain.loop_figures(bands, 40e6, PUMP, CHANNEL, FakeLogic(4))
    assert printed["bw_mhz"][1] == pytest.approx(model.closed_loop(params_at(4, 160e6))[0] / 1e6,
                                                 abs=1e-3)
    assert printed["bw_mhz"][1] < printed["bw_mhz"][0]


def test_loop_figures_need_bands_and_codes():
    with pytest.raises(BenchError):
        gain.loop_figures({}, 40e6, PUMP, CHANNEL, FakeLogic(4))
    short = {"icp": {code: PUMP["icp"][code] for code in range(7)}, "filter": FILTER}
    with pytest.raises(BenchError, match="7"):
        gain.loop_figures(bands_from(linear_ring()), 40e6, short, CHANNEL, FakeLogic(4))
    with pytest.raises(BenchError, match="code 9"):
        gain.loop_figures(bands_from(linear_ring()), 40e6, PUMP, CHANNEL, FakeLogic(9))


# a curve bent as at ss_hot, run through the logic's own calibration

SS_LEVELS = {"vmidl": 0.455, "vmid": 0.597, "vmidh": 0.706}
LOCK = 0.61


def ss_curve(bent):
    """243 MHz/V at the lock point. Bent, the chord from VMID to VMIDH is 183 MHz/V."""
    middle = (SS_LEVELS["vmid"] + SS_LEVELS["vmidh"]) / 2
    bend = -60e6 / (2 * (middle - LOCK)) if bent else 0.0

    def frequency(band, volts):
        volts = np.asarray(volts, dtype=float)
        return F_OUT + (7 - band) * 40e6 + 243e6 * (volts - LOCK) + bend * (volts - LOCK) ** 2
    return frequency


def ss_band(bent):
    frequency = ss_curve(bent)
    volts = np.array([SS_LEVELS["vmidl"], SS_LEVELS["vmid"], LOCK, SS_LEVELS["vmidh"]])
    freqs = frequency(7, volts)
    return {7: {"volts": volts, "freqs": freqs, "kvco": gain.lock_slope(volts, freqs, LOCK),
                "levels": dict(SS_LEVELS)}}


def test_bent_curve_changes_the_calibrated_bandwidth():
    from elvox import logic

    straight = ss_band(False)
    bent = ss_band(True)
    span = SS_LEVELS["vmidh"] - SS_LEVELS["vmid"]
    chord = np.diff(ss_curve(True)(7, [SS_LEVELS["vmid"], SS_LEVELS["vmidh"]]))[0] / span
    assert chord == pytest.approx(183e6, rel=1e-6)
    assert bent[7]["kvco"] == pytest.approx(straight[7]["kvco"]) == pytest.approx(243e6)

    plain = gain.loop_figures(straight, 40e6, PUMP, CHANNEL, logic)
    bowed = gain.loop_figures(bent, 40e6, PUMP, CHANNEL, logic)
    assert bowed["bw_uncal_mhz"] == plain["bw_uncal_mhz"]

    # the flatter chord makes the calibration choose a larger current, about 243 / 183 of it
    ratio = (6 + bowed["icp_code"][0]) / (6 + plain["icp_code"][0])
    assert ratio == pytest.approx(243 / 183, abs=0.12)
    assert bowed["bw_mhz"][0] > 1.15 * plain["bw_mhz"][0]


# deck parameters

class FakeCorner:
    name = "tt"
    vdd = 1.2
    folder = Path(".")


def loaded_ring_table(c_fast=0.02e-12, r_ch=2.4e3, c_ch=1.3e-12, volts=0.5, step=0.1):
    """A ring run whose VTUNE steps after the read, into C_fast and C_ch behind R_ch."""
    from elvox import measure
    table = ring_table(stop=gain.LOAD_AT + gain.LOAD_AFTER + 0.2e-9, vtune=volts)
    t = table["time"]
    vtune = volts + step * np.clip((t - gain.LOAD_AT) / gain.LOAD_RISE, 0, 1)
    channel = measure.channel_voltage(t, vtune, r_ch * c_ch)
    table["v(vtune)"] = vtune
    table["i(vtune)"] = -(c_fast * np.gradient(vtune, t) + c_ch * np.gradient(channel, t))
    return table


def fake_decks(monkeypatch, table):
    runs = []

    def run(corner, deck, params=None, tag=None, **_):
        runs.append((deck, dict(params), tag))
        return table

    monkeypatch.setattr(gain.decks, "run", run)
    monkeypatch.setattr(gain.decks, "cpu_seconds", lambda folder, deck: 1.5)
    return runs


def test_ring_run_follows_the_named_level(monkeypatch):
    runs = fake_decks(monkeypatch, ring_table(vtune=LEVELS["vmidh"]))
    found = gain.ring_run(FakeCorner(), 8, "vmidh")
    deck, params, tag = runs[0]
    assert (deck, tag) == ("gain_ring", "gain_ring_08_vmidh")
    assert (params["weight_vmidl"], params["weight_vmid"], params["weight_vmidh"]) == (0, 0, 1)
    assert float(params["volts"]) == 0.0 and float(params["stop"]) == pytest.approx(gain.STOP)
    assert found["vtune"] == pytest.approx(0.645) and found["cpu"] == 1.5
    with pytest.raises(BenchError):
        gain.ring_run(FakeCorner(), 8, "vmid")
    with pytest.raises(BenchError):
        gain.ring_run(FakeCorner(), 8, "vmidh", 0.6)


def test_lock_run_fits_the_cores_load(monkeypatch):
    runs = fake_decks(monkeypatch, loaded_ring_table())
    found = gain.ring_run(FakeCorner(), 9, "lock", 0.5, gain.LOAD_STEP)
    params = runs[0][1]
    assert (params["weight_vmidl"], params["weight_vmid"], params["weight_vmidh"]) == (0, 0, 0)
    assert float(params["volts"]) == 0.5 and float(params["load_step"]) == pytest.approx(0.1)
    assert found["channel"]["c_ch"] == pytest.approx(1.3e-12, rel=0.03)
    assert found["channel"]["r_ch"] == pytest.approx(2.4e3, rel=0.03)
    with pytest.raises(BenchError, match="not 0.6000"):
        gain.ring_run(FakeCorner(), 9, "lock", 0.6)
