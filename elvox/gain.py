from concurrent.futures import ThreadPoolExecutor

import numpy as np

from elvox import decks, measure, model
from elvox.decks import BenchError

F_REF = 125e6
F_OUT = 4.0e9
CODES = 16
HOLD_LEVELS = ("vmidl", "vmid", "vmidh")
WINDOW_ENDS = {"low": 0.30, "high": 0.80}

# ring runs, one from rest for each band and tuning voltage
# Every point is read over the same window after the ring's start, so that the rail's recovery
# from the start and the varactors' bias shift are common to the chords and the slope.
READ = (4.75e-9, 6.25e-9)
STOP = 6.35e-9
LEAST_SWING = 0.1

# the cores' load on the filter, from a step after the first lock run's read
LOAD_STEP = 0.1
LOAD_AT = READ[1] + 0.1e-9
LOAD_RISE = 0.2e-9
LOAD_BEFORE = 0.5e-9
LOAD_AFTER = 6e-9

# the slope at lock takes the two points nearest the lock run that are at least this far from it
NEAREST = 0.03

# pump runs, one for each ICP code
# The first cycle lets the pump's replica loop reach its periodic state, then one cycle is
# taken at each skew. A code that changes within a run takes tens of ns to settle.
PUMP_CODES = range(8)
PUMP_SKEWS = (-150e-12, 0.0, 150e-12)
PUMP_FIRST = 0.5e-9
PUMP_SKEW_TOLERANCE = 20e-12
UNCALIBRATED_CODE = 4


# band search

def bisect_band(read, target, codes=CODES):
    """Largest code whose frequency read(code) is target or more, or -1, and every reading.

    Higher codes are slower. As the logic searches, each bit from the top is set and kept while
    the code reaches target. Code 0 is read only when every trial falls short.
    """
    readings = {}

    def reading(code):
        if code not in readings:
            value = float(read(code))
            if not (np.isfinite(value) and value > 0):
                raise BenchError(f"band {code} has no valid frequency ({value!r})")
            readings[code] = value
        return readings[code]

    code = 0
    bit = codes >> 1
    while bit:
        if reading(code | bit) >= target:
            code |= bit
        bit >>= 1
    if code == 0 and reading(0) < target:
        code = -1
    return code, readings


def reaching_bands(point, target=F_OUT, codes=CODES):
    """Bands that reach target inside the control window, from point(band, key)["freq"].

    key is a hold level or an end of the window ("low", "high"). The search first finds the
    last band that runs at target or faster at VMID. That band and the faster ones lock below
    VMID and reach when their low end does; the slower ones lock above VMID and reach when their
    high end does. Next to VMID the hold level is tried before the window's end.
    """
    last, _ = bisect_band(lambda band: point(band, "vmid")["freq"], target, codes)

    def below(band):
        keys = ("vmidl", "low") if band == last else ("low",)
        return any(point(band, key)["freq"] <= target for key in keys)

    def above(band):
        keys = ("vmidh", "high") if band == last + 1 else ("high",)
        return any(point(band, key)["freq"] >= target for key in keys)

    reaching = []
    band = last
    while band >= 0 and below(band):
        reaching.append(band)
        band -= 1
    band = last + 1
    while band < codes and above(band):
        reaching.append(band)
        band += 1
    return sorted(reaching)


def check_order(points):
    """BenchError unless a higher code is slower at every key measured at both codes."""
    keys = {key for _, key in points}
    for key in keys:
        bands = sorted(band for band, other in points if other == key)
        for low, high in zip(bands, bands[1:]):
            if points[(high, key)]["freq"] >= points[(low, key)]["freq"]:
                raise BenchError(f"band {high} is not slower than band {low} at {key}")


def band_step(readings):
    """Mean frequency step (Hz) from one code to the next, from readings by code at VMID."""
    codes = np.array(sorted(readings), dtype=float)
    if len(codes) < 2:
        raise BenchError(f"{len(codes)} band read at VMID, two are needed for the band step")
    step = -np.polyfit(codes, [readings[int(code)] for code in codes], 1)[0]
    if not step > 0:
        raise BenchError(f"the bands do not slow with the code ({step / 1e6:.1f} MHz a code)")
    return float(step)


# lock point

def lock_slope(volts, freqs, at):
    """Slope (Hz/V) at the point `at` of a tuning curve, from the quadratic through it and the
    two other points nearest to it that lie NEAREST or more away."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.shape != freqs.shape or volts.ndim != 1:
        raise BenchError("the tuning points need one frequency a voltage")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise BenchError("a tuning point is not finite")
    here = np.flatnonzero(np.abs(volts - at) < 1e-9)
    if len(here) != 1:
        raise BenchError(f"no single tuning point at {at:.4f} V")
    x0, f0 = volts[here[0]], freqs[here[0]]
    others = np.flatnonzero(np.abs(volts - x0) >= NEAREST)
    if len(others) < 2:
        raise BenchError(f"fewer than two tuning points lie {NEAREST * 1e3:.0f} mV or more from "
                         f"{x0:.4f} V")
    nearest = others[np.argsort(np.abs(volts[others] - x0), kind="stable")[:2]]
    (x1, x2), (f1, f2) = volts[nearest], freqs[nearest]
    if abs(x1 - x2) < 1e-9:
        raise BenchError(f"two tuning points repeat {x1:.4f} V")
    return float(f0 * (2 * x0 - x1 - x2) / ((x0 - x1) * (x0 - x2))
                 + f1 * (x0 - x2) / ((x1 - x0) * (x1 - x2))
                 + f2 * (x0 - x1) / ((x2 - x0) * (x2 - x1)))


def band_curve(points, band):
    """A band's measured points as increasing VTUNE and frequency arrays."""
    found = sorted((value["vtune"], value["freq"]) for (code, _), value in points.items()
                   if code == band)
    volts = np.array([volts for volts, _ in found])
    freqs = np.array([freq for _, freq in found])
    if len(volts) < 2 or np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band}'s points do not rise with VTUNE: "
                         f"{list(zip(volts.round(4), (freqs / 1e9).round(5)))}")
    return volts, freqs


# ring

def ring_point(table, target_level=None):
    """Frequency, VTUNE and the hold levels over the read window of one ring run.

    target_level names the hold level that VTUNE follows in the run, which it must equal.
    """
    t = measure.column(table, "time")
    keep = (t >= READ[0]) & (t <= READ[1])
    if t[-1] < READ[1] or np.count_nonzero(keep) < 3:
        raise BenchError(f"the ring run ends at {t[-1] * 1e9:.2f} ns, before its read window")
    swing = measure.column(table, "v(d0p)") - measure.column(table, "v(d0n)")
    freq = measure.oscillation(t[keep], swing[keep], LEAST_SWING, growth=0.1)
    vtune = measure.time_mean(t, measure.column(table, "v(vtune)"), *READ)
    levels = {name: measure.time_mean(t, measure.column(table, f"v({name})"), *READ)
              for name in HOLD_LEVELS}
    if target_level is not None and abs(vtune - levels[target_level]) > 1e-3:
        raise BenchError(f"VTUNE is {vtune:.4f} V, not {target_level} ({levels[target_level]:.4f} V)")
    return {"freq": freq, "vtune": vtune, "levels": levels}


def ring_run(corner, band, key, volts=None, load_step=0.0):
    """One ring run at a band, VTUNE on a hold level (key) or at volts, read as ring_point."""
    if (key in HOLD_LEVELS) == (volts is not None):
        raise BenchError(f"a ring run follows a hold level or is given a voltage, not {key!r} at {volts}")
    params = {"band": band, "volts": f"{volts or 0:.5f}",
              "stop": f"{(LOAD_AT + LOAD_AFTER + 0.2e-9) if load_step else STOP:.6g}"}
    params.update({f"weight_{name}": int(name == key) for name in HOLD_LEVELS})
    if load_step:
        params.update(load_step=f"{load_step:.4f}", load_at=f"{LOAD_AT:.6g}")
    tag = f"gain_ring_{band:02d}_{key}"
    table = decks.run(corner, "gain_ring", params=params, tag=tag)
    found = ring_point(table, key if key in HOLD_LEVELS else None)
    if volts is not None and abs(found["vtune"] - volts) > 1e-3:
        raise BenchError(f"VTUNE is {found['vtune']:.4f} V in {tag}, not {volts:.4f} V")
    if load_step:
        t = measure.column(table, "time")
        found["channel"] = measure.channel_load(t, -measure.column(table, "i(vtune)"),
                                                measure.column(table, "v(vtune)"), LOAD_AT,
                                                LOAD_RISE, LOAD_BEFORE, LOAD_AFTER)
    found["cpu"] = decks.cpu_seconds(corner.folder / tag, "gain_ring")
    return found


def ring(corner):
    points = {}
    order = []

    def point(band, key):
        if (band, key) not in points:
            points[(band, key)] = ring_run(corner, band, key, WINDOW_ENDS.get(key))
            order.append((band, key))
        return points[(band, key)]

    reaching = reaching_bands(point)
    if not reaching:
        raise BenchError(f"no band reaches {F_OUT / 1e9:.1f} GHz inside 0.30 to 0.80 V at "
                         f"{corner.name}")
    for band in reaching:
        for key in HOLD_LEVELS:
            point(band, key)
    check_order(points)

    # the lock point of each band, and the cores' load once
    bands = {}
    channel = None
    for band in reaching:
        volts, freqs = band_curve(points, band)
        estimate = measure.curve_voltage(volts, freqs, F_OUT)
        step = 0.0
        if channel is None:
            step = LOAD_STEP if estimate + LOAD_STEP <= WINDOW_ENDS["high"] else -LOAD_STEP
        points[(band, "lock")] = ring_run(corner, band, "lock", round(estimate, 5), step)
        order.append((band, "lock"))
        if step:
            channel = points[(band, "lock")]["channel"]
        lock = points[(band, "lock")]
        volts, freqs = band_curve(points, band)
        slope = lock_slope(volts, freqs, lock["vtune"])
        if not slope > 0:
            raise BenchError(f"band {band}'s slope at lock is {slope / 1e6:.1f} MHz/V")
        bands[band] = {"volts": volts, "freqs": freqs, "kvco": slope, "lock": lock,
                       "vlock": lock["vtune"] + (F_OUT - lock["freq"]) / slope,
                       "levels": {name: points[(band, name)]["vtune"] for name in HOLD_LEVELS}}
    readings = {band: value["freq"] for (band, key), value in points.items() if key == "vmid"}
    return {"bands": bands, "channel": channel, "step": band_step(readings), "points": points,
            "order": order, "cpu": sum(value["cpu"] for value in points.values())}


# pump

def pump_charges(table, vdd):
    """Skews (s) and charges (C) of the taken cycles of one pump run, and the hold levels."""
    t = measure.column(table, "time")
    _, skews = measure.phase_errors(t, measure.column(table, "v(ref_ck)"),
                                    measure.column(table, "v(fb_ck)"), vdd / 2)
    cycles = len(PUMP_SKEWS) + 1
    if len(skews) < cycles:
        raise BenchError(f"{len(skews)} reference edges in the pump run, {cycles} are needed")
    applied = np.array([PUMP_SKEWS[0], *PUMP_SKEWS])
    if np.max(np.abs(skews[:cycles] - applied)) > PUMP_SKEW_TOLERANCE:
        raise BenchError(f"the clocks' skews are {np.round(skews[:cycles] * 1e12, 1)} ps, "
                         f"not {np.round(applied * 1e12, 1)}")
    charges = measure.cycle_charges(t, measure.column(table, "i(vctrl)"), PUMP_FIRST + 1 / F_REF,
                                    1 / F_REF, len(PUMP_SKEWS))
    end = t[-1]
    levels = {name: measure.time_mean(t, measure.column(table, f"v({name})"), end - 1 / F_REF, end)
              for name in HOLD_LEVELS}
    return skews[1:cycles], charges, levels


def pump_run(corner, code):
    """Effective current (A), offset charge (C) and hold levels at one ICP code in pulse mode."""
    stop = PUMP_FIRST + (len(PUMP_SKEWS) + 0.5) / F_REF + 0.1e-9
    tag = f"gain_pump_{code}"
    params = {"icp": code, "first": f"{PUMP_FIRST:.6g}", "stop": f"{stop:.6g}"}
    params.update({f"skew_{name}": f"{skew:.6g}" for name, skew in zip("abc", PUMP_SKEWS)})
    table = decks.run(corner, "gain_pump", params=params, tag=tag)
    skews, charges, levels = pump_charges(table, corner.vdd)
    icp, offset = measure.pump_gain(skews, charges[:, None])
    return {"icp": icp, "offset": offset, "levels": levels,
            "cpu": decks.cpu_seconds(corner.folder / tag, "gain_pump")}


def pump(corner):
    runs = {code: pump_run(corner, code) for code in PUMP_CODES}
    currents = [runs[code]["icp"] for code in PUMP_CODES]
    if np.any(np.diff(currents) <= 0):
        raise BenchError(f"the pump's current does not rise with the code: "
                         f"{np.round(np.array(currents) * 1e6, 1)} uA")
    levels = runs[UNCALIBRATED_CODE]["levels"]
    table = decks.run(corner, "lpf", params={"vbias": f"{levels['vmid']:.4f}"}, scale="frequency")
    return {"icp": {code: runs[code]["icp"] for code in PUMP_CODES},
            "offset": {code: runs[code]["offset"] for code in PUMP_CODES},
            "levels": levels, "filter": measure.filter_values(table),
            "cpu": sum(run["cpu"] for run in runs.values()),
            "lpf_cpu": decks.cpu_seconds(corner.folder / "lpf", "lpf")}


# loop figures

def calibration_curves(bands, step, codes=CODES):
    """Tuning curves for every code: the measured bands, and the others moved from the nearest
    measured band by the mean band step. The logic's ring check reads codes 0 and 15."""
    curves = {}
    for code in range(codes):
        nearest = min(bands, key=lambda band: (abs(band - code), band))
        volts, freqs = bands[nearest]["volts"], bands[nearest]["freqs"]
        curves[code] = (volts, np.asarray(freqs) - step * (code - nearest))
    return model.TuningCurve(curves)


def loop_params(filter_values, channel, icp, kvco):
    return model.LoopParams(icp=icp, r1=filter_values["r1"], c1=filter_values["c1"],
                            c2=filter_values["c2"], r3=filter_values["r3"], c3=filter_values["c3"],
                            c_load=float(channel["c_fast"]), r_ch=float(channel["r_ch"]),
                            c_ch=float(channel["c_ch"]), kvco=float(kvco))


def loop_figures(bands, step, parts, channel, logic):
    """Bandwidth and peaking at each reaching band after the logic's calibration, and at code 4."""
    if not bands:
        raise BenchError("no band reaches 4.0 GHz, so the loop has no bandwidth to give")
    missing = [code for code in PUMP_CODES if code not in parts["icp"]]
    if missing:
        raise BenchError(f"the pump has no current for ICP codes {missing}")
    curve = calibration_curves(bands, step)
    printed = {key: [] for key in ("icp_code", "bw_mhz", "peaking_db", "bw_uncal_mhz",
                                   "peaking_uncal_db")}
    for band in sorted(bands):
        kvco = bands[band]["kvco"]
        uncalibrated = loop_params(parts["filter"], channel, parts["icp"][UNCALIBRATED_CODE], kvco)
        bandwidth, peaking = model.closed_loop(uncalibrated)
        printed["bw_uncal_mhz"].append(round(bandwidth / 1e6, 3))
        printed["peaking_uncal_db"].append(round(peaking, 3))

        code = int(logic.calibrate(curve, uncalibrated, bands[band]["levels"], band))
        if code not in parts["icp"]:
            raise BenchError(f"the calibration gave ICP code {code}")
        bandwidth, peaking = model.closed_loop(
            loop_params(parts["filter"], channel, parts["icp"][code], kvco))
        printed["icp_code"].append(code)
        printed["bw_mhz"].append(round(bandwidth / 1e6, 3))
        printed["peaking_db"].append(round(peaking, 3))
    return printed


def show(figures):
    for name, value in figures.items():
        for item in value if isinstance(value, (list, tuple)) else [value]:
            print(f"{name} = {item}", flush=True)


def ring_figures(found):
    bands = found["bands"]
    figures = {"reach_band": sorted(bands)}
    for name in HOLD_LEVELS:
        figures[f"ring_{name}_ghz"] = [round(found["points"][(band, name)]["freq"] / 1e9, 5)
                                       for band in sorted(bands)]
    figures["ring_lock_v"] = [round(bands[band]["lock"]["vtune"], 4) for band in sorted(bands)]
    figures["ring_lock_ghz"] = [round(bands[band]["lock"]["freq"] / 1e9, 5) for band in sorted(bands)]
    figures["vtune_lock_v"] = [round(bands[band]["vlock"], 4) for band in sorted(bands)]
    figures["kvco_lock_mhz_per_v"] = [round(bands[band]["kvco"] / 1e6, 1) for band in sorted(bands)]
    for low, high in (("vmidl", "vmid"), ("vmid", "vmidh")):
        figures[f"chord_{low}_{high}_mhz_per_v"] = [
            round((found["points"][(band, high)]["freq"] - found["points"][(band, low)]["freq"])
                  / (found["points"][(band, high)]["vtune"] - found["points"][(band, low)]["vtune"])
                  / 1e6, 1) for band in sorted(bands)]
    figures["ring_run_band"] = [band for band, _ in found["order"]]
    figures["ring_run_v"] = [round(found["points"][key]["vtune"], 4) for key in found["order"]]
    figures["ring_run_ghz"] = [round(found["points"][key]["freq"] / 1e9, 5) for key in found["order"]]
    figures["band_step_mhz"] = round(found["step"] / 1e6, 2)
    channel = found["channel"]
    figures["c_fast_pf"] = round(channel["c_fast"] * 1e12, 4)
    figures["c_ch_pf"] = round(channel["c_ch"] * 1e12, 3)
    figures["r_ch_kohm"] = round(channel["r_ch"] / 1e3, 3)
    return figures


def pump_figures(parts):
    figures = {f"{name}_v": round(parts["levels"][name], 4) for name in HOLD_LEVELS}
    figures["icp_ua"] = [round(parts["icp"][code] * 1e6, 2) for code in PUMP_CODES]
    figures["pump_offset_fc"] = [round(parts["offset"][code] * 1e15, 3) for code in PUMP_CODES]
    for name in ("r1", "r3"):
        figures[f"{name}_kohm"] = round(parts["filter"][name] / 1e3, 4)
    for name in ("c1", "c2", "c3"):
        figures[f"{name}_pf"] = round(parts["filter"][name] * 1e12, 4)
    return figures


def main(corner):
    with ThreadPoolExecutor(max_workers=decks.workers(2)) as pool:
        ringing = pool.submit(ring, corner)
        pumping = pool.submit(pump, corner)
        parts = pumping.result()
        found = ringing.result()
    show(pump_figures(parts))
    show(ring_figures(found))

    # imported here so that the bench's decks run without the logic's simulator
    from elvox import logic
    show(loop_figures(found["bands"], found["step"], parts, found["channel"], logic))
    show({"ring_cpu_s": round(found["cpu"], 1), "pump_cpu_s": round(parts["cpu"], 1),
          "lpf_cpu_s": round(parts["lpf_cpu"], 1),
          "cpu_s": round(found["cpu"] + parts["cpu"] + parts["lpf_cpu"], 1)})
    return 0
