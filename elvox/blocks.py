import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from elvox import decks, measure, model
from elvox.decks import BenchError, Corner

F_REF = 125e6
N_DIV = 32
F_OUT = N_DIV * F_REF

# band search at VMID, one run from rest for each code read; then the chosen band's tuning
BAND_READ = (4.5e-9, 6.5e-9)
TUNE_POINTS = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80)
TUNE_START = 4e-9
TUNE_SEGMENT = 6e-9
TUNE_SETTLE = 2.5e-9
TUNE_TRIES = 5

# The step to 0.70 V, next to the lock voltage at every corner, is held LOAD_RECORD for the
# varactor channels' charge, about four of their time constants. Its frequency is still read
# 2.5 to 6 ns after the step, as at the other points.
LOAD_INDEX = 4
LOAD_RECORD = 16e-9
LOAD_RISE = 0.2e-9
LOAD_BEFORE = 0.5e-9

# whole-loop runs
RING_KICK = 0.3e-9
RESET_REQUEST = 6.5e-9
PILOT_REF_START = 2e-9
PILOT_AVERAGE = 10e-9
TRAN_LEAD = 3
TRAN_STEP = 150e-12
TRAN_CYCLES = 10
TRAN_RUNS = (("plus", 1), ("minus", -1))
TRAN_VTUNE_BEFORE = 2e-9
LOCK_WINDOW = (0.30, 0.80)

# settling run: VTUNE preset to VMID by HOLD, and a phase error
HOLD_RELEASE = 40e-9
SETTLE_PHASE_ERROR = 1.0e-9
SETTLE_CYCLES = 170
LOCK_TOLERANCE = 25e-12
LOCK_HOLD = 40

# The pump's charge a cycle in pulse mode at skews on both sides of the transistor run's error,
# taken over the last PUMP_TAKEN of PUMP_CYCLES cycles, once the replica loop is periodic.
PUMP_SKEWS = (-150e-12, -50e-12, 50e-12, 150e-12)
PUMP_FIRST = 6e-9
PUMP_CYCLES = 3
PUMP_TAKEN = 2
UNCALIBRATED_CODE = 4

PHASE_VECTORS = [f"v(ph{k}p,ph{k}n)" for k in range(8)]
TRAN_CHANNELS = tuple(f"xpll.xring.xcore{k}.varc{side}" for k in range(4) for side in "pn")
CHANNEL_AVERAGE = 0.5e-9


# One run from rest for each code that the search reads. The code is set before the operating
# point, so that the bank's off nodes start settled: a bit turned on in a running ring takes tens
# of ns to settle, as its off nodes slew through the bank's bias resistors.
def band_frequency(corner, code):
    tag = f"loop_band_{code:02d}"
    table = decks.run(corner, "loop_band", params={"band": code, "stop": f"{BAND_READ[1]:.6g}"},
                      tag=tag)
    t = measure.column(table, "time")
    return measure.frequency(t, measure.column(table, "v(ph0p,ph0n)"), start=BAND_READ[0])


def band_search(corner):
    band, readings = measure.band_search(lambda code: band_frequency(corner, code), F_OUT)
    cpu = sum(cpu_seconds(corner, "loop_band", f"loop_band_{code:02d}") for code in readings)
    return band, {"freqs": readings, "cpu": cpu}


# frequency over the settled part of each control step, and the channel nodes' mean voltage there
def tuning_frequencies(table, channel):
    t = measure.column(table, "time")
    ph0 = measure.column(table, "v(ph0p,ph0n)")
    volts = measure.channel_voltage(t, measure.column(table, "v(vtune)"), channel["tau"])
    freqs, means = [], []
    for index in range(len(TUNE_POINTS)):
        start = segment_start(index)
        window = (t > start + TUNE_SETTLE) & (t < start + TUNE_SEGMENT)
        freqs.append(measure.frequency(t[window], ph0[window]))
        means.append(measure.time_mean(t, volts, start + TUNE_SETTLE, start + TUNE_SEGMENT))
    return np.array(freqs), np.array(means)


def segment_start(index):
    longer = LOAD_RECORD - TUNE_SEGMENT if index > LOAD_INDEX else 0.0
    return TUNE_START + index * TUNE_SEGMENT + longer


def tune(corner, band):
    table = decks.run(corner, "loop_tune", params={"band": band, "record": f"{LOAD_RECORD:.6g}"})
    t = measure.column(table, "time")

    # the cores' load on VTUNE, split into its direct part and the varactor channels behind R_ch
    channel = measure.channel_load(t, -measure.column(table, "i(vtune)"),
                                   measure.column(table, "v(vtune)"), segment_start(LOAD_INDEX),
                                   LOAD_RISE, LOAD_BEFORE, LOAD_RECORD)

    # The channels are still 30 to 40 mV behind each step where its frequency is read, and the
    # frequency follows them, so each point is placed at their mean voltage there.
    freqs, volts = tuning_frequencies(table, channel)
    return {"band": band, "vtune": volts, "freq": freqs, "channel": channel,
            "load": channel["c_fast"] + channel["c_ch"], "cpu": cpu_seconds(corner, "loop_tune")}


# The search reads at VMID over a short window, so its band can miss the target within the
# control window. While it does, the next band on the target's side is tuned.
def tune_preset(corner, band):
    cpu = 0.0
    for _ in range(TUNE_TRIES):
        tuning = tune(corner, band)
        cpu += tuning["cpu"]
        freqs = tuning["freq"]
        if freqs[0] <= F_OUT <= freqs[-1]:
            break
        band = band - 1 if F_OUT > freqs[-1] else band + 1
        if not 0 <= band <= 15:
            raise BenchError(f"no band reaches {F_OUT / 1e9:.3f} GHz next to band {tuning['band']}")
    else:
        raise BenchError(f"{TUNE_TRIES} tuned bands from the search's choice miss {F_OUT / 1e9:.3f} GHz")
    tuning["cpu"] = cpu
    tuning["vtune_lock"] = measure.curve_voltage(tuning["vtune"], tuning["freq"], F_OUT)
    tuning["kvco"] = measure.curve_slope(tuning["vtune"], tuning["freq"], tuning["vtune_lock"])
    return tuning


def cpu_seconds(corner, deck, tag=None):
    return decks.cpu_seconds(corner.folder / (tag or deck), deck)


def edges(table, name, level):
    return measure.crossings(measure.column(table, "time"), measure.column(table, name), level)


# The whole loop at the tuning's lock voltage, VTUNE forced and HOLD asserted: its own frequency
# there, the trimmed lock voltage, the first feedback edge and the reference path's delay.
def pilot(corner, tuning):
    vtune = tuning["vtune_lock"]
    stop = RESET_REQUEST + 4.5e-9 + 1 / F_REF
    table = decks.run(corner, "loop_pilot", params={
        "band": tuning["band"], "vtune": f"{vtune:.5f}", "ref_start": f"{PILOT_REF_START:.6g}",
        "request": f"{RESET_REQUEST:.6g}", "stop": f"{stop:.6g}"})
    t = measure.column(table, "time")
    ph0 = measure.column(table, "v(ph0p,ph0n)")
    half = corner.vdd / 2

    # whole-loop frequency and the trimmed voltage on the moved tuning curve
    late = t > stop - PILOT_AVERAGE
    fout = measure.frequency(t[late], ph0[late])
    curve, vlock = measure.anchored_curve(tuning["vtune"], tuning["freq"], fout, vtune, F_OUT)

    # release against the 1 GHz clock, in cycles after its falling crossing
    releases = edges(table, "v(div_rstb)", half)
    if len(releases) != 1:
        raise BenchError(f"pilot run at {corner.name}: DIV_RSTB rose {len(releases)} times")
    release = float(releases[0])
    clock_falls = measure.crossings(t, measure.column(table, "v(xpll.ck1p,xpll.ck1n)"), rising=False)
    before = clock_falls[clock_falls < release]
    if len(before) < 2:
        raise BenchError(f"pilot run at {corner.name}: the 1 GHz clock is not running at release")
    release_phase = (release - before[-1]) / (before[-1] - before[-2])

    # the first divided period must be whole, or the transistor run's edges would be misplaced
    fb_ck = measure.column(table, "v(fb_ck)")
    fb = measure.crossings(t, fb_ck, half)
    fb = fb[fb > release]
    if len(fb) < 2:
        raise BenchError(f"pilot run at {corner.name}: {len(fb)} feedback edges after the release")
    window = (t >= fb[0] - 0.1e-9) & (t <= fb[1] + 0.1e-9)
    cycles = measure.cycle_counts(t[window], ph0[window], fb_ck[window], half)[0]
    if cycles != N_DIV:
        raise BenchError(f"pilot run at {corner.name}: the first divided period holds {cycles} "
                         f"cycles, not {N_DIV}")
    ref = edges(table, "v(ref_ck)", half)
    ref = ref[ref > PILOT_REF_START]
    if len(ref) < 1:
        raise BenchError(f"pilot run at {corner.name}: no reference edge")
    return {"vtune": vtune, "fout": fout, "curve": curve, "vlock": vlock,
            "release": release, "release_phase": release_phase, "fb_edge": float(fb[0]),
            "fb_period": float(fb[1] - fb[0]), "first_cycles": cycles,
            "ref_delay": float(ref[0] - PILOT_REF_START), "cpu": cpu_seconds(corner, "loop_pilot")}


# Every analog block on transistors from the trimmed voltage, the first reference edge on the
# first feedback edge. After TRAN_LEAD cycles at zero error the generator steps the reference's
# phase by sign times TRAN_STEP, and the run goes on for TRAN_CYCLES cycles.
def transistor_run(corner, tuning, timing, code, name, sign):
    # The pilot ran at the tuning's lock voltage, so its edges are stretched to the trimmed
    # frequency, counting from the ring's kick.
    scale = timing["fout"] / F_OUT
    fb_edge = RING_KICK + (timing["fb_edge"] - RING_KICK) * scale
    ref_start = fb_edge - timing["ref_delay"]
    if ref_start < 0:
        raise BenchError(f"transistor run at {corner.name}: the reference would start at "
                         f"{ref_start * 1e9:.2f} ns")
    stop = fb_edge + (TRAN_LEAD + TRAN_CYCLES) / F_REF + 1e-9
    tag = f"loop_tran_{name}"
    table = decks.run(corner, "loop_tran", params={
        "band": tuning["band"], "icp": code, "vtune": f"{timing['vlock']:.5f}",
        "ref_start": f"{ref_start:.6g}", "lead": TRAN_LEAD, "step": f"{sign * TRAN_STEP:.6g}",
        "ref_period": f"{1 / F_REF:.6g}", "request": f"{RESET_REQUEST:.6g}",
        "stop": f"{stop:.6g}"}, tag=tag)
    return {"table": table, "fb_edge": fb_edge, "cpu": cpu_seconds(corner, "loop_tran", tag)}


# one run's errors, ring, phases and power
def tran_record(corner, run):
    whole = run["table"]
    late = measure.column(whole, "time") > run["fb_edge"] - 0.25 / F_REF
    table = {name: values[late] for name, values in whole.items()}
    t = measure.column(table, "time")
    half = corner.vdd / 2
    fb_ck = measure.column(table, "v(fb_ck)")
    ph0 = measure.column(table, "v(ph0p,ph0n)")

    edges = TRAN_LEAD + TRAN_CYCLES + 1
    fb = measure.crossings(t, fb_ck, half)
    if len(fb) < edges:
        raise BenchError(f"transistor run at {corner.name}: {len(fb)} feedback edges in "
                         f"{edges} reference cycles")
    fb = fb[TRAN_LEAD:edges]
    window = (t >= fb[0] - 0.1e-9) & (t <= fb[-1] + 0.1e-9)
    counts = measure.cycle_counts(t[window], ph0[window], fb_ck[window], half)
    fout = measure.frequency(t[window], ph0[window])
    phases = [measure.column(table, name) for name in PHASE_VECTORS]
    spacings = measure.phase_spacings(t, phases, fb[0])

    edge_times, errors = measure.phase_errors(t, measure.column(table, "v(ref_ck)"), fb_ck, half)
    if len(errors) < edges:
        raise BenchError(f"transistor run at {corner.name}: {len(errors)} reference edges, "
                         f"{edges} are needed")
    during = t >= fb[0]
    balance = (measure.high_time(t[during], measure.column(table, "v(xpll.up)")[during], half)
               - measure.high_time(t[during], measure.column(table, "v(xpll.dn)")[during], half))
    power = measure.mean_power(t, -measure.column(table, "i(vdd)"), corner.vdd, fb[0], fb[-1])
    rot = measure.column(table, "v(rot)")[t > fb[-2]]
    return {"whole": whole, "edges": edge_times[:edges], "errors": errors[:edges],
            "counts": counts, "fout": fout, "spacings": spacings, "rot": float(np.min(rot)),
            "order_ok": measure.order_ok(spacings) and measure.mode_ok(fout, F_REF, N_DIV),
            "balance": balance, "power": power,
            "vreg": measure.time_mean(t, measure.column(table, "v(xpll.vreg)"), fb[0], fb[-1])}


# The pair judged on half its difference. Both runs are one run up to the step, so the lead-in's
# figures and the filter's state at the step come from the advanced run.
def transistor_pair(corner, tuning, plus, minus):
    runs = [tran_record(corner, run) for run in (plus, minus)]
    difference, common = measure.paired_errors(runs[0]["errors"], runs[1]["errors"], TRAN_LEAD,
                                               TRAN_CYCLES)
    apart = np.max(np.abs(runs[0]["edges"][:TRAN_LEAD] - runs[1]["edges"][:TRAN_LEAD]))
    if apart > 0.1e-12:
        raise BenchError(f"transistor pair at {corner.name}: the reference edges differ by "
                         f"{apart * 1e12:.3f} ps before the step")

    # the first pump pulse after the step, in either run
    at = min(run["edges"][TRAN_LEAD] + min(float(run["errors"][TRAN_LEAD]), 0.0)
             for run in runs) - 10e-12
    whole = runs[0]["whole"]
    t = measure.column(whole, "time")
    state = filter_state(whole, "xpll.xlpf.zero", TRAN_CHANNELS, at)
    periods = [np.diff(run["edges"][TRAN_LEAD:]) for run in runs]
    firsts = [float(run["errors"][TRAN_LEAD]) for run in runs]

    # VTUNE over the last cycle, each run against the same level before the step
    changes = [measure.level_change(measure.column(run["whole"], "time"),
                                    measure.column(run["whole"], "v(vtune)"),
                                    (at - TRAN_VTUNE_BEFORE, at),
                                    (run["edges"][-2], run["edges"][-1])) for run in runs]
    vtune_change = (changes[0] - changes[1]) / 2
    corrects = measure.loop_corrects(difference, 1, TRAN_CYCLES, vtune_change)

    # the lead-in in lock: its channel voltage and frequency anchor the model's curve
    lead = (runs[0]["edges"][0], runs[0]["edges"][TRAN_LEAD])
    channel = np.mean([measure.column(whole, f"v({name})") for name in TRAN_CHANNELS], axis=0)
    span = (t >= lead[0]) & (t <= lead[1])
    anchor = {"vchannel": measure.time_mean(t, channel, *lead),
              "fout": measure.frequency(t[span], measure.column(whole, "v(ph0p,ph0n)")[span]),
              "vreg": measure.time_mean(t, measure.column(whole, "v(xpll.vreg)"), *lead)}
    anchor["curve"], _ = measure.anchored_curve(tuning["vtune"], tuning["freq"], anchor["fout"],
                                                anchor["vchannel"], F_OUT)
    anchor["vlock"] = anchor["vchannel"]
    return {"runs": runs, "difference": difference, "common": common,
            "lead_errors": runs[0]["errors"][:TRAN_LEAD], "vtune_change": vtune_change,
            "corrects": corrects, "anchor": anchor,
            "start": {"nodes": state, "firsts": firsts, "periods": periods, "at": at},
            "cpu": plus["cpu"] + minus["cpu"]}


# reference path, detector, pump, filter and bias on transistors; oscillator and dividers
# behavioural, on the tuning curve moved to the trimmed lock voltage
def settle(corner, tuning, timing, code):
    channel = tuning["channel"]
    params = {"icp": code, "hold_release": f"{HOLD_RELEASE:.6g}", "c_fast": f"{channel['c_fast']:.4g}",
              "r_ch": f"{channel['r_ch']:.5g}", "c_ch": f"{channel['c_ch']:.4g}",
              "phase_offset": f"{-0.25 - SETTLE_PHASE_ERROR * F_REF:.6g}",
              "stop": f"{SETTLE_CYCLES / F_REF:.6g}"}
    for k, (volts, hertz) in enumerate(zip(tuning["vtune"], timing["curve"])):
        params[f"vt{k}"] = f"{volts:.6g}"
        params[f"df{k}"] = f"{hertz - F_OUT:.8g}"
    table = decks.run(corner, "loop_settle", params=params)
    t = measure.column(table, "time")
    half = corner.vdd / 2
    ref_ck = measure.column(table, "v(ref_ck)")
    fb_ck = measure.column(table, "v(fb_ck)")
    verdict = measure.judge_lock(t, ref_ck, fb_ck, half, LOCK_TOLERANCE, LOCK_HOLD)
    verdict["vtune_final"] = float(measure.column(table, "v(vtune)")[-1])
    times, errors = measure.phase_errors(t, ref_ck, fb_ck, half)
    released = times > HOLD_RELEASE
    verdict["errors"] = errors[released]
    verdict["start"] = loop_start(table, "xlpf.zero", ("vch",), times[released], errors[released])
    verdict["cpu"] = cpu_seconds(corner, "loop_settle")
    return verdict


# The filter's nodes are read just before the first pump pulse, which starts at the reference
# edge when the reference leads and at the feedback edge when it lags.
def loop_start(table, zero, channels, edge_times, errors):
    if len(edge_times) < 2:
        raise BenchError(f"{len(edge_times)} reference edges after the loop closes, 2 are needed")
    at = edge_times[0] + min(float(errors[0]), 0.0) - 10e-12
    return {"nodes": filter_state(table, zero, channels, at), "periods": np.diff(edge_times),
            "at": at}


# C1's node, VCTRL and VTUNE at a time, and the channel nodes' mean over CHANNEL_AVERAGE before
# it. The channel nodes carry the tanks' swing through their MIMs, so both sides are averaged.
def filter_state(table, zero, channels, at):
    t = measure.column(table, "time")
    nodes = [float(np.interp(at, t, measure.column(table, f"v({name})")))
             for name in (zero, "vctrl", "vtune")]
    channel = np.mean([measure.column(table, f"v({name})") for name in channels], axis=0)
    nodes.append(measure.time_mean(t, channel, at - CHANNEL_AVERAGE, at))
    return nodes


# the filter at the trimmed lock voltage, at the corner
def loop_filter(corner, vctrl):
    table = decks.run(corner, "lpf", params={"vbias": f"{vctrl:.4f}"}, scale="frequency")
    return {"filter": measure.filter_values(table), "cpu": cpu_seconds(corner, "lpf")}


# The product's detector driving the pump with VCTRL held at the trimmed lock voltage, one run for
# each skew. The pump's pulses are as short as the loop's, so its current is the slope of charge
# against skew, not its DC value. bias_ref in the same runs gives the hold levels.
def pump_charge(corner, vctrl, code):
    charges, levels, cpu = [], None, 0.0
    stop = PUMP_FIRST + (PUMP_CYCLES - 0.5) / F_REF + 0.1e-9
    for skew in PUMP_SKEWS:
        tag = f"loop_pump_{code}_{round(skew * 1e12):+d}"
        table = decks.run(corner, "loop_pump", params={
            "vctrl": f"{vctrl:.4f}", "skew": f"{skew:.6g}", "icp": code,
            "first": f"{PUMP_FIRST:.6g}", "stop": f"{stop:.6g}"}, tag=tag)
        t = measure.column(table, "time")
        cycles = measure.cycle_charges(t, measure.column(table, "i(vctrl)"), PUMP_FIRST,
                                       1 / F_REF, PUMP_CYCLES)
        charges.append(cycles[-PUMP_TAKEN:])
        if levels is None:
            end = t[-1]
            levels = {name: measure.time_mean(t, measure.column(table, f"v({name})"),
                                              end - 1 / F_REF, end)
                      for name in ("vmidl", "vmid", "vmidh")}
        cpu += cpu_seconds(corner, "loop_pump", tag)
    icp, offset = measure.pump_gain(PUMP_SKEWS, charges)
    return {"icp": icp, "offset": offset, "charges": np.array(charges), "levels": levels,
            "code": code, "cpu": cpu}


# The code that the logic's calibration picks on the loop's own tuning curve and the corner's hold
# levels. Its holds and counts do not use the pump, so the code 4 pump serves for the plant.
# The sequence's ring check counts bands 0 and 15 before the band override takes effect. The
# loop bench tunes one band only, so the others are its curve moved by the search's mean step
# per code, which only that check reads.
def calibrate(tuning, timing, parts, readings):
    from elvox import logic

    codes = np.array(sorted(readings), dtype=float)
    if len(codes) < 2:
        raise BenchError(f"the search read {len(codes)} code, two are needed for its step")
    step = -np.polyfit(codes, [readings[code] for code in sorted(readings)], 1)[0]
    if not step > 0:
        raise BenchError(f"the search's codes do not slow the ring ({step / 1e6:.1f} MHz a code)")
    _, params = loop_model(tuning, timing, parts)
    curves = {band: (tuning["vtune"], np.asarray(timing["curve"]) - step * (band - tuning["band"]))
              for band in range(16)}
    code = logic.calibrate(model.TuningCurve(curves), params, parts["levels"], tuning["band"])
    return code, step


def loop_blocks(corner, tuning, timing, search):
    parts = loop_filter(corner, timing["vlock"])
    first = pump_charge(corner, timing["vlock"], UNCALIBRATED_CODE)
    parts.update(icp=first["icp"], code=UNCALIBRATED_CODE, levels=first["levels"])
    code, step = calibrate(tuning, timing, parts, search["freqs"])
    pump = first if code == UNCALIBRATED_CODE else pump_charge(corner, timing["vlock"], code)
    cpu = parts["cpu"] + first["cpu"] + (pump["cpu"] if pump is not first else 0.0)
    parts.update(icp=pump["icp"], code=code, offset=pump["offset"], charges=pump["charges"],
                 icp_uncalibrated=first["icp"], band_step=step, cpu=cpu)
    return parts


# parts["icp"] is the pump's effective current at parts["code"], and LoopParams holds it at code 4
def loop_model(tuning, timing, parts):
    channel = tuning["channel"]
    params = model.LoopParams(
        icp=parts["icp"] * model.pump_current(1.0, UNCALIBRATED_CODE) / model.pump_current(1.0, parts["code"]), c_load=channel["c_fast"], r_ch=channel["r_ch"], c_ch=channel["c_ch"],
        kvco=measure.curve_slope(tuning["vtune"], timing["curve"], timing["vlock"]),
        **parts["filter"])
    curve = model.TuningCurve({tuning["band"]: (tuning["vtune"], timing["curve"])})
    return curve, params


# the model's response from the run's own start: its first error, filter nodes and reference edges
def step_agreement(tuning, timing, parts, errors, start):
    curve, params = loop_model(tuning, timing, parts)
    response = model.phase_response(curve, tuning["band"], params, start["nodes"], errors[0],
                                    len(errors), start["periods"], parts["code"],
                                    parts["offset"])
    return measure.step_error_pct(response[1:], errors[1:], errors[0])


def gain_ratio(tuning, timing, parts, errors, start):
    curve, params = loop_model(tuning, timing, parts)
    return model.gain_ratio(curve, tuning["band"], params, start["nodes"], errors,
                            start["periods"], parts["code"], offset=parts["offset"])


# the pair against the model's pair, on the curve anchored at the lead-in
def pair_agreement(tuning, parts, pair):
    curve, params = loop_model(tuning, pair["anchor"], parts)
    start = pair["start"]
    difference = pair["difference"]
    response = model.paired_response(curve, tuning["band"], params, start["nodes"], start["firsts"],
                                     len(difference), start["periods"], parts["code"],
                                     parts["offset"])
    return measure.step_error_pct(response[1:], difference[1:], difference[0])


def pair_gain_ratio(tuning, parts, pair):
    curve, params = loop_model(tuning, pair["anchor"], parts)
    start = pair["start"]
    return model.paired_gain_ratio(curve, tuning["band"], params, start["nodes"], start["firsts"],
                                   pair["difference"], start["periods"], parts["code"],
                                   offset=parts["offset"])


def check_window(corner, what, volts):
    low, high = LOCK_WINDOW
    if not low <= volts <= high:
        raise BenchError(f"{what} at {corner.name} is {volts:.4f} V, outside {low} to {high} V")


def loop(corner):
    band, search = band_search(corner)
    for code in sorted(search["freqs"]):
        print(f"search_freq_ghz = {search['freqs'][code] / 1e9:.5f}")
    print(f"search_band = {band}")

    tuning = tune_preset(corner, band)
    print(f"tune_band = {tuning['band']}")
    for freq in tuning["freq"]:
        print(f"tune_freq_ghz = {freq / 1e9:.5f}")
    print(f"tune_kvco_mhz_per_v = {tuning['kvco'] / 1e6:.2f}")
    print(f"tune_vtune_lock_v = {tuning['vtune_lock']:.4f}")
    print(f"tune_vtune_load_pf = {tuning['load'] * 1e12:.3f}")
    print(f"tune_c_fast_pf = {tuning['channel']['c_fast'] * 1e12:.4f}")
    print(f"tune_c_ch_pf = {tuning['channel']['c_ch'] * 1e12:.3f}")
    print(f"tune_r_ch_kohm = {tuning['channel']['r_ch'] / 1e3:.3f}")

    timing = pilot(corner, tuning)
    print(f"pilot_fout_ghz = {timing['fout'] / 1e9:.5f}")
    print(f"pilot_offset_mhz = {(timing['fout'] - F_OUT) / 1e6:.3f}")
    print(f"trim_vtune_v = {timing['vlock']:.4f}")
    print(f"pilot_ref_delay_ns = {timing['ref_delay'] * 1e9:.4f}")
    print(f"pilot_fb_edge_ns = {timing['fb_edge'] * 1e9:.4f}")
    print(f"pilot_first_cycles = {timing['first_cycles']}")
    print(f"pilot_reset_release_ns = {timing['release'] * 1e9:.3f}")
    print(f"pilot_release_phase = {timing['release_phase']:.3f}")
    print(f"pilot_fb_period_ns = {timing['fb_period'] * 1e9:.4f}", flush=True)
    check_window(corner, "the trimmed lock voltage", timing["vlock"])

    parts = loop_blocks(corner, tuning, timing, search)
    for name in ("vmidl", "vmid", "vmidh"):
        print(f"pump_{name}_v = {parts['levels'][name]:.4f}")
    print(f"pump_icp_code4_ua = {parts['icp_uncalibrated'] * 1e6:.2f}")
    print(f"cal_band_step_mhz = {parts['band_step'] / 1e6:.2f}")
    print(f"icp_code = {parts['code']}")
    for skew, cycles in zip(PUMP_SKEWS, parts["charges"]):
        print(f"pump_charge_fc = {np.mean(cycles) * 1e15:.3f}")
    print(f"pump_offset_fc = {parts['offset'] * 1e15:.3f}")
    print(f"model_icp_ua = {parts['icp'] * 1e6:.2f}")
    for name in ("r1", "r3"):
        print(f"model_{name}_kohm = {parts['filter'][name] / 1e3:.4f}")
    for name in ("c1", "c2", "c3"):
        print(f"model_{name}_pf = {parts['filter'][name] * 1e12:.4f}", flush=True)

    # the pair first, as it takes longest
    with ThreadPoolExecutor(max_workers=decks.workers(2)) as pool:
        running = [pool.submit(transistor_run, corner, tuning, timing, parts["code"], name, sign)
                   for name, sign in TRAN_RUNS]
        settling = pool.submit(settle, corner, tuning, timing, parts["code"])
        plus, minus = (future.result() for future in running)
        verdict = settling.result()
    pair = transistor_pair(corner, tuning, plus, minus)

    print(f"settle_locked = {int(verdict['locked'])}")
    if verdict["lock_time"] is not None:
        print(f"settle_lock_time_us = {verdict['lock_time'] * 1e6:.4f}")
    print(f"settle_held_cycles = {verdict['held_cycles']}")
    print(f"settle_final_error_ps = {verdict['final_error'] * 1e12:.3f}")
    print(f"settle_vtune_final_v = {verdict['vtune_final']:.4f}")

    anchor = pair["anchor"]
    for error in pair["lead_errors"]:
        print(f"tran_lead_error_ps = {error * 1e12:.2f}")
    print(f"tran_lead_fout_ghz = {anchor['fout'] / 1e9:.5f}")
    print(f"tran_lead_vchannel_v = {anchor['vchannel']:.4f}")
    print(f"tran_lead_vreg_v = {anchor['vreg']:.4f}")
    print(f"tran_anchor_offset_mhz = {(anchor['curve'][0] - tuning['freq'][0]) / 1e6:.3f}")
    print(f"tran_phase_error_ps = {pair['difference'][0] * 1e12:.2f}")
    for error in pair["difference"][1:]:
        print(f"tran_error_ps = {error * 1e12:.2f}")
    for error in pair["common"]:
        print(f"tran_drift_ps = {error * 1e12:.2f}")
    print(f"tran_vtune_mv = {pair['vtune_change'] * 1e3:.3f}")
    print(f"tran_sign_ok = {int(pair['corrects'])}")
    runs = pair["runs"]
    for run in runs:
        for count in run["counts"]:
            print(f"tran_count = {count}")
    for run in runs:
        print(f"tran_fout_ghz = {run['fout'] / 1e9:.5f}")
    for run in runs:
        print(f"tran_order_ok = {int(run['order_ok'])}")
    for run in runs:
        print(f"tran_updn_ps = {run['balance'] * 1e12:.2f}")
    for run in runs:
        print(f"tran_vreg_v = {run['vreg']:.4f}")
    for run in runs:
        print(f"tran_rot_v = {run['rot']:.3f}")
    for run in runs:
        print(f"power_mw = {run['power'] * 1e3:.3f}")
    for run in runs:
        for spacing in run["spacings"]:
            print(f"tran_spacing_deg = {spacing:.3f}", flush=True)

    steps = (("search", search), ("tune", tuning), ("pilot", timing), ("blocks", parts),
             ("settle", verdict), ("tran", pair))
    for name, step in steps:
        print(f"{name}_cpu_s = {step['cpu']:.1f}")
    print(f"step_err_pct = {step_agreement(tuning, timing, parts, verdict['errors'], verdict['start']):.2f}")
    print(f"step_err_pct = {pair_agreement(tuning, parts, pair):.2f}")
    print(f"gain_ratio = {gain_ratio(tuning, timing, parts, verdict['errors'], verdict['start']):.3f}")
    print(f"gain_ratio = {pair_gain_ratio(tuning, parts, pair):.3f}")
    check_window(corner, "VTUNE at the end of the settling run", verdict["vtune_final"])
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model", "gain"):
        print("usage: python3 -m elvox.blocks loop|model|gain", file=sys.stderr)
        return 2
    corner = Corner()
    if argv[1] == "model":
        from elvox import model_bench
        return model_bench.main(corner, os.environ.get("ELVOX_DECK"))
    if argv[1] == "gain":
        from elvox import gain
        return gain.main(corner)
    return loop(corner)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
