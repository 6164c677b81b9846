import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from elvox import decks, measure, model
from elvox.decks import BenchError, Corner

F_REF = 125e6
N_DIV = 32
F_OUT = N_DIV * F_REF

# band scan at VMID in two halves, largest capacitance first; then the chosen band's tuning
SCAN_START = 4e-9
SCAN_SEGMENT = 2.5e-9
SCAN_BANDS = 8
TUNE_POINTS = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80)
TUNE_START = 4e-9
TUNE_SEGMENT = 6e-9
TUNE_SETTLE = 2.5e-9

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
PILOT_PERIODS = 2
PILOT_AVERAGE = 10e-9
TRAN_CYCLES = 10
TRAN_PHASE_ERROR = 150e-12
LOCK_WINDOW = (0.30, 0.80)

# settling run: VTUNE preset to VMID by HOLD, and a phase error
HOLD_RELEASE = 40e-9
SETTLE_PHASE_ERROR = 1.0e-9
SETTLE_CYCLES = 240
LOCK_TOLERANCE = 25e-12
LOCK_HOLD = 40

# loop model: the filter of cells/lpf.spice and the pump at the runs' code
FILTER = {"r1": 4.67e3, "c1": 75e-12, "c2": 1.75e-12, "r3": 2.0e3, "c3": 0.1e-12}
ICP_NOMINAL = 450e-6
ICP_CODE = 4
TUNE_TRIES = 5

PHASE_VECTORS = [f"v(ph{k}p,ph{k}n)" for k in range(8)]
TRAN_CHANNELS = ("xpll.xring.xcore0.varcp", "xpll.xring.xcore0.varcn")
CHANNEL_AVERAGE = 0.5e-9


# every band at VMID, the upper and lower eight side by side; the preset band is the one nearest
# the target, as the logic's search would leave it
def scan_half(corner, upper):
    tag = "loop_scan_upper" if upper else "loop_scan_lower"
    stop = SCAN_START + SCAN_BANDS * SCAN_SEGMENT
    table = decks.run(corner, "loop_scan", params={"upper": upper, "stop": f"{stop:.6g}"}, tag=tag)
    t = measure.column(table, "time")
    ph0 = measure.column(table, "v(ph0p,ph0n)")
    freqs = {}
    for index in range(SCAN_BANDS):
        code = SCAN_BANDS * upper + SCAN_BANDS - 1 - index
        end = SCAN_START + (index + 1) * SCAN_SEGMENT
        window = (t > end - 1.2e-9) & (t < end)
        freqs[code] = measure.frequency(t[window], ph0[window])
    return freqs, cpu_seconds(corner, "loop_scan", tag)


def band_scan(corner):
    with ThreadPoolExecutor(max_workers=2) as pool:
        halves = [pool.submit(scan_half, corner, upper) for upper in (1, 0)]
        results = [half.result() for half in halves]
    freqs = {}
    for half, _ in results:
        freqs.update(half)
    band = measure.nearest_band(freqs, F_OUT)
    return band, {"freqs": freqs, "cpu": sum(cpu for _, cpu in results)}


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


# The scan's short steps can read a band a few steps off, because a bank bit that turns on takes
# longer to settle than a scan step. While the tuned band misses the target, the next band on the
# target's side is tuned, as the logic's final comparison with the neighbouring code would do.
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
        raise BenchError(f"{TUNE_TRIES} tuned bands from the scan's choice miss {F_OUT / 1e9:.3f} GHz")
    tuning["cpu"] = cpu
    tuning["vtune_lock"] = measure.curve_voltage(tuning["vtune"], tuning["freq"], F_OUT)
    tuning["kvco"] = measure.curve_slope(tuning["vtune"], tuning["freq"], tuning["vtune_lock"])
    return tuning


def cpu_seconds(corner, deck, tag=None):
    return decks.cpu_seconds(corner.folder / (tag or deck), deck)


def edges(table, name, level):
    return measure.crossings(measure.column(table, "time"), measure.column(table, name), level)


# The whole loop at the tuning's lock voltage, VTUNE forced and HOLD asserted: its own frequency
# there, the trimmed lock voltage, the feedback edge times and the reference path's delay.
def pilot(corner, tuning):
    vtune = tuning["vtune_lock"]
    stop = RESET_REQUEST + 4.5e-9 + PILOT_PERIODS / F_REF
    table = decks.run(corner, "loop_pilot", params={
        "band": tuning["band"], "vtune": f"{vtune:.5f}", "ref_start": f"{PILOT_REF_START:.6g}",
        "request": f"{RESET_REQUEST:.6g}", "stop": f"{stop:.6g}"})
    t = measure.column(table, "time")
    half = corner.vdd / 2

    # whole-loop frequency and the trimmed voltage on the moved tuning curve
    late = t > stop - PILOT_AVERAGE
    fout = measure.frequency(t[late], measure.column(table, "v(ph0p,ph0n)")[late])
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

    fb = edges(table, "v(fb_ck)", half)
    fb = fb[fb > release]
    ref = edges(table, "v(ref_ck)", half)
    ref = ref[ref > PILOT_REF_START]
    if len(ref) < 1:
        raise BenchError(f"pilot run at {corner.name}: no reference edge")
    first, period = measure.first_full_period(fb, PILOT_PERIODS)
    return {"vtune": vtune, "fout": fout, "curve": curve, "vlock": vlock,
            "release": release, "release_phase": release_phase,
            "fb_edge": float(fb[first]), "align": first, "fb_period": period,
            "ref_delay": float(ref[0] - PILOT_REF_START), "cpu": cpu_seconds(corner, "loop_pilot")}


# every analog block on transistors for ten reference cycles, started in lock at the trimmed
# voltage with the reference lagging
def transistor_run(corner, tuning, timing):
    # The pilot ran at the tuning's lock voltage, so its edges are stretched to the trimmed
    # frequency, counting from the ring's kick.
    scale = timing["fout"] / F_OUT
    fb_edge = RING_KICK + (timing["fb_edge"] - RING_KICK) * scale
    ref_start = fb_edge + TRAN_PHASE_ERROR - timing["ref_delay"] - timing["align"] / F_REF
    if ref_start < 0:
        raise BenchError(f"transistor run at {corner.name}: the reference would start at "
                         f"{ref_start * 1e9:.2f} ns")
    stop = fb_edge + TRAN_CYCLES / F_REF + 1e-9
    table = decks.run(corner, "loop_tran", params={
        "band": tuning["band"], "vtune": f"{timing['vlock']:.5f}",
        "ref_start": f"{ref_start:.6g}", "request": f"{RESET_REQUEST:.6g}", "stop": f"{stop:.6g}"})
    start = fb_edge - 0.25 / F_REF
    late = measure.column(table, "time") > start
    table = {name: values[late] for name, values in table.items()}
    t = measure.column(table, "time")
    half = corner.vdd / 2
    ref_ck = measure.column(table, "v(ref_ck)")
    fb_ck = measure.column(table, "v(fb_ck)")
    ph0 = measure.column(table, "v(ph0p,ph0n)")

    fb = measure.crossings(t, fb_ck, half)
    if len(fb) < TRAN_CYCLES + 1:
        raise BenchError(f"transistor run at {corner.name}: {len(fb)} feedback edges in "
                         f"{TRAN_CYCLES + 1} reference cycles")
    fb = fb[:TRAN_CYCLES + 1]
    window = (t >= fb[0] - 0.1e-9) & (t <= fb[-1] + 0.1e-9)
    counts = measure.cycle_counts(t[window], ph0[window], fb_ck[window], half)
    fout = measure.frequency(t[window], ph0[window])
    phases = [measure.column(table, name) for name in PHASE_VECTORS]
    spacings = measure.phase_spacings(t, phases, fb[0])

    # the error trend decides, the pump's balance is only shown
    edge_times, errors = measure.phase_errors(t, ref_ck, fb_ck, half)
    edge_times, errors = edge_times[:TRAN_CYCLES + 1], errors[:TRAN_CYCLES + 1]
    shrinks = measure.error_shrinks(errors, -1, TRAN_CYCLES)
    up = measure.column(table, "v(xpll.up)")
    dn = measure.column(table, "v(xpll.dn)")
    balance = measure.high_time(t, up, half) - measure.high_time(t, dn, half)

    power = measure.mean_power(t, -measure.column(table, "i(vdd)"), corner.vdd, fb[0], fb[-1])
    rot = measure.column(table, "v(rot)")[t > fb[-2]]
    return {"counts": counts, "fout": fout, "spacings": spacings, "rot": float(np.min(rot)),
            "order_ok": measure.order_ok(spacings) and measure.mode_ok(fout, F_REF, N_DIV),
            "shrinks": shrinks, "errors": errors, "balance": balance, "power": power,
            "start": loop_start(table, "xpll.xlpf.zero", TRAN_CHANNELS, edge_times, errors),
            "cpu": cpu_seconds(corner, "loop_tran")}


# reference path, detector, pump, filter and bias on transistors; oscillator and dividers
# behavioural, on the tuning curve moved to the trimmed lock voltage
def settle(corner, tuning, timing):
    channel = tuning["channel"]
    params = {"hold_release": f"{HOLD_RELEASE:.6g}", "c_fast": f"{channel['c_fast']:.4g}",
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


# The filter's nodes are read just before the first pump pulse, which starts at the feedback edge
# when the reference lags. The channel nodes carry the tanks' swing through their MIMs, so both
# sides are averaged over the last CHANNEL_AVERAGE.
def loop_start(table, zero, channels, edge_times, errors):
    if len(edge_times) < 2:
        raise BenchError(f"{len(edge_times)} reference edges after the loop closes, 2 are needed")
    t = measure.column(table, "time")
    at = edge_times[0] + min(float(errors[0]), 0.0) - 10e-12
    nodes = [float(np.interp(at, t, measure.column(table, f"v({name})")))
             for name in (zero, "vctrl", "vtune")]
    channel = np.mean([measure.column(table, f"v({name})") for name in channels], axis=0)
    nodes.append(measure.time_mean(t, channel, at - CHANNEL_AVERAGE, at))
    return {"nodes": nodes, "periods": np.diff(edge_times)}


# the model's response from the run's own start: its first error, filter nodes and reference edges,
# on the moved tuning curve with the corner's measured load
def step_agreement(tuning, timing, errors, start):
    channel = tuning["channel"]
    params = model.LoopParams(
        icp=model.pump_current(ICP_NOMINAL, ICP_CODE), c_load=channel["c_fast"],
        r_ch=channel["r_ch"], c_ch=channel["c_ch"],
        kvco=measure.curve_slope(tuning["vtune"], timing["curve"], timing["vlock"]), **FILTER)
    curve = model.TuningCurve({tuning["band"]: (tuning["vtune"], timing["curve"])})
    response = model.phase_response(curve, tuning["band"], params, start["nodes"], errors[0],
                                    len(errors), start["periods"], ICP_CODE)
    return measure.step_error_pct(response[1:], errors[1:], errors[0])


def check_window(corner, what, volts):
    low, high = LOCK_WINDOW
    if not low <= volts <= high:
        raise BenchError(f"{what} at {corner.name} is {volts:.4f} V, outside {low} to {high} V")


def loop(corner):
    band, scan = band_scan(corner)
    for code in sorted(scan["freqs"]):
        print(f"scan_freq_ghz = {scan['freqs'][code] / 1e9:.5f}")
    print(f"scan_band = {band}")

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
    print(f"trim_vtune_v = {timing['vlock']:.4f}")
    print(f"pilot_ref_delay_ns = {timing['ref_delay'] * 1e9:.4f}")
    print(f"pilot_fb_edge_ns = {timing['fb_edge'] * 1e9:.4f}")
    print(f"pilot_short_periods = {timing['align']}")
    print(f"pilot_reset_release_ns = {timing['release'] * 1e9:.3f}")
    print(f"pilot_release_phase = {timing['release_phase']:.3f}")
    print(f"pilot_fb_period_ns = {timing['fb_period'] * 1e9:.4f}", flush=True)
    check_window(corner, "the trimmed lock voltage", timing["vlock"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle, corner, tuning, timing)
        running = pool.submit(transistor_run, corner, tuning, timing)
        verdict = settling.result()
        tran = running.result()

    print(f"settle_locked = {int(verdict['locked'])}")
    if verdict["lock_time"] is not None:
        print(f"settle_lock_time_us = {verdict['lock_time'] * 1e6:.4f}")
    print(f"settle_final_error_ps = {verdict['final_error'] * 1e12:.3f}")
    print(f"settle_vtune_final_v = {verdict['vtune_final']:.4f}")
    for count in tran["counts"]:
        print(f"tran_count = {count}")
    print(f"tran_phase_error_ps = {tran['errors'][0] * 1e12:.2f}")
    for error in tran["errors"][1:]:
        print(f"tran_error_ps = {error * 1e12:.2f}")
    print(f"tran_updn_ps = {tran['balance'] * 1e12:.2f}")
    print(f"tran_sign_ok = {int(tran['shrinks'])}")
    print(f"tran_fout_ghz = {tran['fout'] / 1e9:.5f}")
    print(f"tran_order_ok = {int(tran['order_ok'])}")
    for spacing in tran["spacings"]:
        print(f"tran_spacing_deg = {spacing:.3f}")
    print(f"tran_rot_v = {tran['rot']:.3f}")
    print(f"power_mw = {tran['power'] * 1e3:.3f}")
    for run in (verdict, tran):
        print(f"step_err_pct = {step_agreement(tuning, timing, run['errors'], run['start']):.2f}")

    runs = (("scan", scan), ("tune", tuning), ("pilot", timing), ("tran", tran),
            ("settle", verdict))
    for name, run in runs:
        print(f"{name}_cpu_s = {run['cpu']:.1f}")
    check_window(corner, "VTUNE at the end of the settling run", verdict["vtune_final"])
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model"):
        print("usage: python3 -m elvox.blocks loop|model", file=sys.stderr)
        return 2
    corner = Corner()
    if argv[1] == "model":
        from elvox import model_bench
        return model_bench.main(corner, os.environ.get("ELVOX_DECK"))
    return loop(corner)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
