import dataclasses
import json
import math
import os

import cocotb

from elvox import model

from tb.plant import (BAND_OVERRIDE, CLEAR_LOSS, CONTROL, COUNT_LOW, EVENTS, FMON_LENGTH, FMON_LOW,
                      FMON_START, ICP_OVERRIDE, LOCK_COUNT, MON_CODE, MON_DEVIATION, MON_INDEX,
                      MON_NINETY, MON_ZERO, MONITOR_START, OVERRIDE, REACH, REF_PERIOD,
                      RESEARCH_ENABLE, RESULT, SLOPE_LOW, START, STATE, STATES, STATUS, TARGET_HIGH,
                      TARGET_LOW, TARGET_HZ, VMID_POINT, Bench, Monitor, Ring, ShiftedCurve,
                      curve_points, levels, load_cases, loop_params)

FAILED = STATES.index("failed")
LOCKED = STATES.index("locked")
LOST = STATES.index("lost")
SEARCH = STATES.index("search")
RING_TUNE = STATES.index("ring_tune")

CAL_WINDOW = 8192
FINAL_WINDOW = 1024
RESET_TARGET = 820
BANDWIDTH_HZ = (2.5e6, 4.0e6)


class Tally:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = []
        self.notes = []
        self.misses = []
        self.figures = {}

    def check(self, passed, what):
        self.checks += 1
        if not passed:
            self.failures.append(what)
        return passed


def record(tally):
    path = os.environ.get("ELVOX_LOGIC_RESULTS")
    line = {"case": tally.name, "checks": tally.checks, "failures": tally.failures, "notes": tally.notes,
            "misses": tally.misses, "figures": tally.figures}
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(line) + "\n")


def case(function):
    """A bench case. An exception counts as one failed check, so the other cases still run."""

    async def run(dut):
        tally = Tally(function.__name__)
        try:
            await function(dut, tally)
        except Exception as error:
            tally.check(False, f"raised {type(error).__name__}: {error}")
        record(tally)

    run.__name__ = run.__qualname__ = function.__name__
    return cocotb.test()(run)


class States:
    """The sequence of sequencer states, and the state at each rise of LOSS."""

    def __init__(self):
        self.visited = []
        self.loss_from = []
        self.last_state = None
        self.last_loss = 0

    def __call__(self, bench):
        out = bench.out
        if out.state != self.last_state:
            self.visited.append(STATES[out.state] if out.state < len(STATES) else str(out.state))
        if out.loss and not self.last_loss:
            self.loss_from.append(STATES[self.last_state])
        self.last_state = out.state
        self.last_loss = out.loss


# expected values from the curve

def q4_count(frequency, window):
    return frequency / 16.0 * window * REF_PERIOD


def nearest_bands(curve):
    """Bands at VMID that lie within 2 counts of the nearest across 4.0 GHz, and the step there."""
    at_vmid = {band: curve.frequency(band, VMID_POINT) for band in curve.base.bands}
    for band in curve.base.bands[:-1]:
        if at_vmid[band] >= TARGET_HZ > at_vmid[band + 1]:
            pair = (band, band + 1)
            break
    else:
        return None, None
    errors = {band: abs(at_vmid[band] - TARGET_HZ) for band in pair}
    best = min(errors.values())
    resolution = 2.0 * 16.0 / (FINAL_WINDOW * REF_PERIOD)
    allowed = [band for band in pair if errors[band] - best <= resolution]
    return allowed, abs(at_vmid[pair[0]] - at_vmid[pair[1]])


def chord_counts(curve, band, hold_levels):
    """Q4 count difference of the calibration, scaled to the span from VMID to VMIDH below VMID."""
    vmid = hold_levels["vmid"]
    below = curve.frequency(band, vmid) > TARGET_HZ
    if below:
        low, high = hold_levels["vmidl"], vmid
    else:
        low, high = vmid, hold_levels["vmidh"]
    counts = (q4_count(curve.frequency(band, high), CAL_WINDOW)
              - q4_count(curve.frequency(band, low), CAL_WINDOW))
    return counts * (hold_levels["vmidh"] - vmid) / (vmid - hold_levels["vmidl"]) if below else counts


def closed_loop_at_lock(bench):
    """Bandwidth (Hz) and peaking (dB) of the loop model at the lock point with the chosen ICP code."""
    out = bench.out
    params = bench.plant.params
    step = 5e-3
    vtune = bench.vtune
    kvco = (bench.curve.frequency(out.band, vtune + step)
            - bench.curve.frequency(out.band, vtune - step)) / (2 * step)
    locked = dataclasses.replace(params, icp=model.pump_current(params.icp, out.icp), kvco=kvco)
    return model.closed_loop(locked)


# shared steps

def new_bench(dut, cases, curve=None, ring=None, monitor=None):
    curve = curve or ShiftedCurve(curve_points(cases))
    bench = Bench(dut, curve, loop_params(cases), levels(cases), ring=ring, monitor=monitor)
    bench.watchers.append(States())
    return bench


async def cold_start(bench, tally, limit, control=0):
    await bench.reset()
    await bench.write(CONTROL, START | control)
    taken = await bench.until(lambda out: out.lock or out.state == FAILED, limit)
    tally.check(taken is not None, f"sequencer still in {STATES[bench.out.state]} after {limit} cycles")
    return taken


def check_lock_point(bench, tally, cases, label):
    settings = cases["sweep"]
    out = bench.out
    allowed, step = nearest_bands(bench.curve)
    low, high = settings["vtune_window"]
    if not tally.check(out.lock == 1, f"{label}: no lock ({STATES[out.state]})"):
        return
    tally.check(out.band in allowed, f"{label}: band {out.band}, expected {allowed}")
    tally.check(low <= bench.vtune <= high, f"{label}: VTUNE at lock {bench.vtune:.3f} V")
    miss = abs(bench.curve.frequency(out.band, VMID_POINT) - TARGET_HZ)
    tally.check(miss <= settings["step_limit"] * step,
                f"{label}: VMID frequency {miss / 1e6:.1f} MHz from 4.0 GHz, step {step / 1e6:.1f} MHz")


def start_drift(bench, band, settings):
    """Moves the band down over the ramp until its top is the given error under 4.0 GHz."""
    begin = bench.cycles
    shift = TARGET_HZ * (1.0 - settings["error"]) - bench.curve.top(band)

    def follow(bench):
        bench.curve.shift[band] = shift * min(1.0, (bench.cycles - begin) / settings["ramp_cycles"])

    bench.watchers.append(follow)


# cases

@case
async def cold_start_to_lock(dut, tally):
    cases = load_cases()
    bench = new_bench(dut, cases)
    states = bench.watchers[0]
    await bench.reset()
    out = bench.out
    after_reset = (out.band, out.icp, out.hold, out.ring_en, out.div_rstb, out.lock)
    tally.check(after_reset == (15, 4, 1, 0, 0, 0), f"outputs after reset {after_reset}")
    await bench.write(CONTROL, START)
    begin = bench.cycles
    limit = cases["cold_start"]["lock_limit_cycles"]
    taken = await bench.until(lambda o: o.lock or o.state == FAILED, limit)
    tally.check(taken is not None, "no lock or failure within the limit")
    lock_cycles = bench.cycles - begin
    check_lock_point(bench, tally, cases, "cold start")

    expected = ["bias", "ring_start", "ring_divider", "ring_check", "ring_tune", "search", "final",
                "calibrate", "gain", "close", "locked"]
    tally.check(states.visited[-len(expected):] == expected, f"state sequence {states.visited}")

    await bench.step(1000)
    tally.check(out.lock == 1 and out.loss == 0, "lock not held for 1000 cycles")
    status = await bench.read(STATUS)
    tally.check(status == 0x01, f"STATUS {status:#04x}, expected LOCK alone")
    state = await bench.read(STATE)
    tally.check(state == (1 << 4) | LOCKED, f"STATE {state:#04x}, expected one ring try and locked")
    result = await bench.read(RESULT)
    tally.check(result == (out.icp << 4) | out.band, f"RESULT {result:#04x} against the outputs")
    count = await bench.read_word(COUNT_LOW)
    expected_count = q4_count(bench.curve.frequency(out.band, VMID_POINT), FINAL_WINDOW)
    tally.check(abs(count - expected_count) <= 2, f"VMID count {count}, expected {expected_count:.1f}")
    slope = await bench.read_word(SLOPE_LOW)
    expected_slope = chord_counts(bench.curve, out.band, bench.plant.levels)
    tally.check(abs(slope - expected_slope) <= 3, f"slope {slope}, expected {expected_slope:.1f}")
    window = await bench.read(LOCK_COUNT)
    tally.check(window == 64, f"last lock window counted {window}")
    lock_us = lock_cycles * REF_PERIOD * 1e6
    bandwidth, peaking = closed_loop_at_lock(bench)
    tally.notes.append(f"band {out.band}, ICP {out.icp}, slope {slope}, "
                       f"lock {lock_us:.1f} us after START, VTUNE {bench.vtune:.3f} V, "
                       f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB")


@case
async def target_sweep(dut, tally):
    cases = load_cases()
    settings = cases["sweep"]
    volts = cases["curve"]["vtune"]
    centre = volts.index(VMID_POINT)
    bands = cases["curve"]["bands"]
    step = bands[str(settings["band"])][centre] - bands[str(settings["band"] + 1)][centre]
    vtunes = []
    codes = set()
    bandwidths = []
    sides = set()
    low, high = BANDWIDTH_HZ
    for scale in settings["kvco_scales"]:
        for fraction in settings["step_fractions"]:
            curve = ShiftedCurve(curve_points(cases, offset_mhz=fraction * step, kvco_scale=scale))
            bench = new_bench(dut, cases, curve=curve)
            await cold_start(bench, tally, cases["cold_start"]["lock_limit_cycles"])
            label = f"Kvco x{scale}, {fraction:.1f} step"
            check_lock_point(bench, tally, cases, label)
            vtunes.append(bench.vtune)
            codes.add(bench.out.icp)
            if not bench.out.lock:
                continue

            # known answer: the loop model at the lock point with the code that the logic chose
            side = "below" if bench.vtune < bench.plant.levels["vmid"] else "above"
            sides.add(side)
            bandwidth, peaking = closed_loop_at_lock(bench)
            bandwidths.append(round(bandwidth / 1e6, 3))
            text = (f"{label}: VTUNE {bench.vtune:.3f} V ({side} VMID), ICP {bench.out.icp}, "
                    f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB")
            tally.notes.append(text)
            if not low <= bandwidth <= high:
                tally.misses.append(text)
    tally.check(sides == {"below", "above"}, f"lock points {sorted(sides)} VMID, both sides needed")
    tally.figures["target_sweep_bw_mhz"] = bandwidths
    tally.notes.append(f"{len(vtunes)} cold starts, VTUNE at lock {min(vtunes):.3f} to "
                       f"{max(vtunes):.3f} V, ICP codes {sorted(codes)}")


@case
async def no_band_reaches(dut, tally):
    cases = load_cases()
    settings = cases["no_band"]
    for offset, band in zip(settings["offsets_mhz"], settings["expected_bands"]):
        bench = new_bench(dut, cases, curve=ShiftedCurve(curve_points(cases, offset_mhz=offset)))
        await cold_start(bench, tally, cases["cold_start"]["lock_limit_cycles"])
        out = bench.out
        label = f"offset {offset:+.0f} MHz"
        tally.check(out.state == FAILED and out.band_fail == 1,
                    f"{label}: no BAND_FAIL ({STATES[out.state]})")
        tally.check(out.band == band, f"{label}: band {out.band}, expected the end code {band}")
        tally.check(out.hold == 1 and out.lock == 0 and out.gain_fail == 0 and out.rot_fail == 0,
                    f"{label}: HOLD {out.hold}, LOCK {out.lock}, other flags")
        tally.check("calibrate" not in bench.watchers[0].visited, f"{label}: calibration ran")
        await bench.step(500)
        tally.check(out.state == FAILED and out.hold == 1, f"{label}: left the failed state")


@case
async def calibration_fails(dut, tally):
    cases = load_cases()
    settings = cases["gain_fail"]
    for scale, icp in zip(settings["kvco_scales"], settings["expected_icp"]):
        bench = new_bench(dut, cases, curve=ShiftedCurve(curve_points(cases, kvco_scale=scale)))
        await cold_start(bench, tally, cases["cold_start"]["lock_limit_cycles"])
        out = bench.out
        label = f"Kvco x{scale}"
        tally.check(out.gain_fail == 1, f"{label}: no GAIN_FAIL ({STATES[out.state]})")
        tally.check(out.icp == icp, f"{label}: ICP {out.icp}, expected the end code {icp}")
        tally.check(out.state == LOCKED and out.lock == 1 and out.hold == 0 and out.band_fail == 0,
                    f"{label}: {STATES[out.state]}, HOLD {out.hold}, LOCK {out.lock}, "
                    f"BAND_FAIL {out.band_fail}")


@case
async def drift_after_lock(dut, tally):
    cases = load_cases()
    settings = cases["drift"]
    limit = cases["cold_start"]["lock_limit_cycles"]
    bench = new_bench(dut, cases)
    states = bench.watchers[0]
    out = bench.out
    await cold_start(bench, tally, limit, control=RESEARCH_ENABLE)
    tally.check(out.lock == 1 and out.loss == 0, "first lock, or LOSS before it")

    await bench.step(settings["hold_cycles"])
    tally.check(out.lock == 1 and out.loss == 0, "lost lock before the drift")

    band = out.band
    start_drift(bench, band, settings)
    taken = await bench.until(lambda o: o.loss, 20000)
    tally.check(taken is not None, f"drift of {settings['error']:.3f} never flagged")
    if taken is not None:
        tally.notes.append(f"loss flagged {taken} cycles after the drift began")
    taken = await bench.until(lambda o: o.lock or o.state == FAILED, limit)
    tally.check(taken is not None and out.lock == 1,
                f"no lock after the re-search ({STATES[out.state]})")
    tally.check(out.band != band, f"re-search kept band {band}")
    tally.notes.append(f"band {band} before the drift, {out.band} at the end")
    await bench.step(settings["settle_cycles"])
    tally.check(out.lock == 1, "lock not held after the re-search")

    events = await bench.read(EVENTS)
    tally.check(events & 0xF == 1, f"{events & 0xF} loss events, expected 1")
    tally.check(events >> 4 == 1, f"{events >> 4} re-searches, expected 1")
    tally.check(states.loss_from == ["locked"], f"LOSS rose from states {states.loss_from}")
    researched = states.visited[states.visited.index("locked") + 1:]
    tally.check(researched.count("search") == 1 and researched.count("calibrate") == 1,
                f"states after the first lock {researched}")
    tally.check(out.loss == 1, "LOSS is not sticky")
    await bench.write(CONTROL, CLEAR_LOSS | RESEARCH_ENABLE)
    await bench.step(2)
    tally.check(out.loss == 0 and out.lock == 1, "LOSS not cleared, or lock dropped")


@case
async def loss_without_research(dut, tally):
    cases = load_cases()
    settings = cases["drift"]
    bench = new_bench(dut, cases)
    out = bench.out
    await bench.reset()
    await bench.write(OVERRIDE, (4 << 4) | 6)
    await bench.write(CONTROL, START | BAND_OVERRIDE | ICP_OVERRIDE)
    await bench.until(lambda o: o.lock or o.state == FAILED, 10000)
    tally.check(out.lock == 1, "no lock on the override band")
    await bench.step(500)

    start_drift(bench, 6, settings)
    taken = await bench.until(lambda o: o.loss, 20000)
    tally.check(taken is not None, "drift never flagged")
    await bench.step(2000)
    tally.check(out.state == LOST and out.lock == 0 and out.loss == 1 and out.hold == 0,
                f"state {STATES[out.state]}, LOCK {out.lock}, LOSS {out.loss}, HOLD {out.hold}")
    events = await bench.read(EVENTS)
    tally.check(events == 0x01, f"EVENTS {events:#04x}, expected one loss and no re-search")


@case
async def lock_timeout(dut, tally):
    cases = load_cases()
    bench = new_bench(dut, cases)
    out = bench.out
    await bench.reset()

    # band 0 runs above 4.0 GHz over the whole control range
    await bench.write(OVERRIDE, (4 << 4) | 0)
    await bench.write(CONTROL, START | BAND_OVERRIDE | ICP_OVERRIDE)
    taken = await bench.until(lambda o: o.lock or o.state == FAILED, 20000)
    tally.check(taken is not None and out.state == FAILED,
                f"sequencer in {STATES[out.state]}, LOCK {out.lock}")
    status = await bench.read(STATUS)
    tally.check(status == 0x20, f"STATUS {status:#04x}, expected LOCK_FAIL alone")
    tally.check(out.hold == 1 and out.hold_sel == 0,
                f"HOLD {out.hold}, HOLD_SEL {out.hold_sel} after the timeout")


@case
async def wrong_rotation_at_start(dut, tally):
    cases = load_cases()
    settings = cases["rotation"]
    runs = zip(settings["starts"], settings["expected_tries"], settings["expected_fail"])
    for starts, tries, fail in runs:
        ring = Ring(starts)
        bench = new_bench(dut, cases, ring=ring)
        await bench.reset()
        await bench.write(OVERRIDE, (4 << 4) | 6)
        await bench.write(CONTROL, START | BAND_OVERRIDE | ICP_OVERRIDE)
        taken = await bench.until(lambda o: SEARCH <= o.state < RING_TUNE, 5000)
        out = bench.out
        label = " then ".join(starts)
        tally.check(taken is not None, f"{label}: ring check never ended")
        state = await bench.read(STATE)
        taken_tries = (state >> 4) & 3
        tally.check(taken_tries == tries, f"{label}: {taken_tries} ring tries, expected {tries}")
        tally.check(out.rot_fail == fail, f"{label}: ROT_FAIL {out.rot_fail}")
        if fail:
            tally.check(out.state == FAILED and out.hold == 1 and ring.count == tries,
                        f"{label}: state {STATES[out.state]}, HOLD {out.hold}, {ring.count} ring starts")
        else:
            taken = await bench.until(lambda o: o.lock or o.state == FAILED, 5000)
            tally.check(out.lock == 1, f"{label}: no lock after the restart")


@case
async def ring_faults(dut, tally):
    cases = load_cases()
    settings = cases["ring_faults"]
    free = {name: ghz * 1e9 for name, ghz in settings["free_ghz"].items()}
    limit = cases["cold_start"]["lock_limit_cycles"]
    for name in ("dead", "free_upper", "locked_upper"):
        ring = Ring(settings[name], free_hz=free)
        bench = new_bench(dut, cases, ring=ring)
        out = bench.out
        await bench.reset()

        # the injection-locked start follows a good lock, so that rot_det last held a high ROT
        if settings[name][0] == "good":
            await bench.write(CONTROL, START)
            await bench.until(lambda o: o.lock or o.state == FAILED, limit)
            tally.check(out.lock == 1, f"{name}: no first lock ({STATES[out.state]})")
        visited = bench.watchers[0].visited
        mark = len(visited)
        await bench.write(CONTROL, START)
        taken = await bench.until(lambda o: o.lock or o.state == FAILED, limit)
        tally.check(taken is not None and out.state == FAILED and (out.rot_fail or out.band_fail),
                    f"{name}: {STATES[out.state]}, ROT_FAIL {out.rot_fail}, BAND_FAIL {out.band_fail}")
        tally.check(out.hold == 1 and out.lock == 0, f"{name}: HOLD {out.hold}, LOCK {out.lock}")
        tally.check("search" not in visited[mark:] and "final" not in visited[mark:],
                    f"{name}: the ring check let the start through ({visited[mark:]})")
        await bench.step(500)
        tally.check(out.state == FAILED and out.hold == 1, f"{name}: left the failed state")
        tally.notes.append(f"{name}: {STATES[out.state]}, ROT_FAIL {out.rot_fail}, "
                           f"BAND_FAIL {out.band_fail}, {ring.count} ring starts")


@case
async def register_block(dut, tally):
    cases = load_cases()
    bench = new_bench(dut, cases)
    await bench.reset()
    reset_values = {OVERRIDE: 0x4F, TARGET_LOW: RESET_TARGET & 0xFF, TARGET_HIGH: RESET_TARGET >> 8,
                    REACH: 24, FMON_LENGTH: 16, RESULT: 0x4F}
    for address in range(32):
        value = await bench.read(address)
        expected = reset_values.get(address, 0)
        tally.check(value == expected,
                    f"register {address:#04x} reads {value:#04x} after reset, expected {expected:#04x}")

    writable = {OVERRIDE: 0x7F, TARGET_LOW: 0xFF, TARGET_HIGH: 0xFF, REACH: 0xFF, FMON_LENGTH: 0xFF,
                MON_INDEX: 0x07, CONTROL: RESEARCH_ENABLE | BAND_OVERRIDE | ICP_OVERRIDE}
    for address, mask in writable.items():
        for pattern in (0xA5, 0x5A):
            data = pattern & mask if address == CONTROL else pattern
            await bench.write(address, data)
            value = await bench.read(address)
            tally.check(value == data & mask,
                        f"register {address:#04x} reads {value:#04x} after {data:#04x}")
    await bench.write(CONTROL, 0)
    tally.check(bench.out.state == 0, "a CONTROL write without START left idle")

    for address in (STATUS, STATE, RESULT, COUNT_LOW, SLOPE_LOW, EVENTS, FMON_LOW, MON_ZERO, LOCK_COUNT,
                    MON_CODE, MON_DEVIATION):
        before = await bench.read(address)
        await bench.write(address, 0xFF)
        after = await bench.read(address)
        tally.check(after == before, f"read-only register {address:#04x} changed to {after:#04x}")
    for address, value in reset_values.items():
        if address != RESULT:
            await bench.write(address, value)

    # overrides skip the search and the calibration
    band, icp = cases["registers"]["override_band"], cases["registers"]["override_icp"]
    await bench.write(OVERRIDE, (icp << 4) | band)
    await bench.write(CONTROL, START | BAND_OVERRIDE | ICP_OVERRIDE)
    taken = await bench.until(lambda o: o.lock or o.state == FAILED, 10000)
    out = bench.out
    tally.check(out.lock == 1 and out.band == band and out.icp == icp,
                f"override lock {out.lock}, band {out.band}, ICP {out.icp}")
    visited = bench.watchers[0].visited
    tally.check("search" not in visited and "calibrate" not in visited, f"states {visited}")
    result = await bench.read(RESULT)
    tally.check(result == (icp << 4) | band, f"RESULT {result:#04x}")
    status = await bench.read(STATUS)
    tally.check(status == 0x01, f"STATUS {status:#04x} in lock")


@case
async def monitor_search(dut, tally):
    cases = load_cases()
    settings = cases["monitor"]
    monitor = Monitor(settings["skews_deg"], settings["curvature"], settings["offset_codes"])
    bench = new_bench(dut, cases, monitor=monitor)
    await bench.reset()
    out = bench.out
    selections = []

    def follow(bench):
        if out.mon_en and (not selections or selections[-1] != out.msel):
            selections.append(out.msel)

    bench.watchers.append(follow)
    tally.check(out.mon_en == 0, "MON_EN high after reset")
    await bench.write(CONTROL, MONITOR_START)
    await bench.step(2)
    tally.check(out.mon_en == 1, "MON_EN low after the start")
    taken = await bench.until(lambda o: not o.mon_en, 5000)
    tally.check(taken is not None, "monitor never finished")
    tally.check(selections == [8, 9, 0, 1, 2, 3, 4, 5, 6, 7], f"MSEL sequence {selections}")
    await bench.step(50)
    tally.check(out.mon_en == 0 and out.dac == 0, "MON_EN or DAC left on")
    status = await bench.read(STATUS)
    tally.check(status & 0x40, "MON_DONE not set")

    zero = await bench.read(MON_ZERO)
    ninety = await bench.read(MON_NINETY)
    for name, code, select in (("zero", zero, 8), ("ninety", ninety, 9)):
        expected = monitor.expected_code(select)
        tally.check(code == expected, f"{name} code {code}, expected {expected}")
    codes = []
    for k in range(8):
        await bench.write(MON_INDEX, k)
        codes.append(await bench.read(MON_CODE))
        tally.check(codes[k] == monitor.expected_code(k),
                    f"pair {k} code {codes[k]}, expected {monitor.expected_code(k)}")
    total = sum(codes)
    for k in range(8):
        value = await bench.read(MON_DEVIATION + k)
        deviation = value - 256 if value & 0x80 else value
        expected = max(-128, min(127, 8 * codes[k] - total))
        tally.check(deviation == expected, f"pair {k} deviation {deviation}, expected {expected}")
        degrees = deviation / 8.0 * 90.0 / (ninety - zero) if ninety > zero else math.inf
        skew = monitor.spacing(k) - 45.0
        tally.check(abs(degrees - skew) <= settings["limit_deg"],
                    f"pair {k} reads {degrees:+.2f} degrees for a skew of {skew:+.1f}")


@case
async def frequency_monitor(dut, tally):
    cases = load_cases()
    lengths = cases["frequency_monitor"]["lengths"]
    bench = new_bench(dut, cases)
    await bench.reset()
    await bench.write(OVERRIDE, (4 << 4) | 6)
    await bench.write(CONTROL, START | BAND_OVERRIDE | ICP_OVERRIDE)
    await bench.until(lambda o: o.lock or o.state == FAILED, 10000)
    tally.check(bench.out.lock == 1, "no lock for the frequency monitor")
    for length in lengths:
        await bench.write(FMON_LENGTH, length)
        await bench.write(CONTROL, FMON_START | BAND_OVERRIDE | ICP_OVERRIDE)
        await bench.step(64 * length + 8)
        status = await bench.read(STATUS)
        count = await bench.read_word(FMON_LOW)
        tally.check(status & 0x80, f"FMON_DONE not set after {length * 64} cycles")
        tally.check(abs(count - 64 * length) <= 1,
                    f"{count} FB_CK edges in lock over {64 * length} cycles")

    # held at VMID on a band away from 4.0 GHz, after BAND_FAIL
    offset = cases["no_band"]["offsets_mhz"][0]
    bench = new_bench(dut, cases, curve=ShiftedCurve(curve_points(cases, offset_mhz=offset)))
    await cold_start(bench, tally, cases["cold_start"]["lock_limit_cycles"])
    for length in lengths:
        await bench.write(FMON_LENGTH, length)
        await bench.write(CONTROL, FMON_START)
        await bench.step(64 * length + 8)
        count = await bench.read_word(FMON_LOW)
        expected = bench.curve.frequency(bench.out.band, VMID_POINT) / 32.0 * 64 * length * REF_PERIOD
        tally.check(abs(count - expected) <= 1.0,
                    f"{count} FB_CK edges at band {bench.out.band} over {64 * length} cycles, "
                    f"expected {expected:.1f}")
