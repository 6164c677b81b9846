import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    scale names the column that must increase (time, or a sweep's variable such as frequency).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line (line {header_line} is numeric)")
    lowered = [name.lower() for name in names]
    if scale not in lowered:
        raise MeasureError(f"{path}: header has no {scale} column ({' '.join(names)})")
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: header repeats a column name ({' '.join(names)})")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, the header has {len(names)}"
            )
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                value = None
            if value is None or not np.isfinite(value):
                raise MeasureError(f"{path}: line {number} has a non-numeric value {field!r}")
            values.append(value)
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 3 are needed")

    data = np.array(rows)
    time = data[:, lowered.index(scale)]
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}: {scale} does not increase at line {lines[bad + 1][0]}")

    # ngspice writes a breakpoint, such as the stop time, twice; the repeat is dropped
    keep = np.concatenate(([True], steps > 0))
    data = data[keep]
    if len(data) < 3:
        raise MeasureError(f"{path}: {len(data)} distinct time points, at least 3 are needed")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(table, name):
    """Look up a column by name, ignoring case."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name!r} (columns: {' '.join(table)})")


def _pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    return t, v


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = _pair(t, v)
    below = v < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, start=0.0):
    """Mean frequency in Hz from the rising zero crossings after start."""
    edges = crossings(t, v)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(
            f"{len(edges)} rising zero crossings after {start:g} s, at least 3 are needed"
        )
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_counts(t, osc, fb, fb_level):
    """Rising zero crossings of osc in each cycle of fb, cycles taken between rising edges."""
    fb_edges = crossings(t, fb, fb_level)
    if len(fb_edges) < 2:
        raise MeasureError(f"{len(fb_edges)} rising feedback edges, at least 2 are needed")
    osc_edges = crossings(t, osc)
    bounds = np.searchsorted(osc_edges, fb_edges, side="left")
    return [int(count) for count in np.diff(bounds)]


def wrap_degrees(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def _lag_degrees(leader, follower):
    # Each cycle of the leader is scaled by its own period, so slow drift in
    # frequency over the window does not bias the angle. A cycle without
    # exactly one follower edge is skipped.
    begin = leader[:-1]
    end = leader[1:]
    first = np.searchsorted(follower, begin)
    count = np.searchsorted(follower, end) - first
    usable = count == 1
    if not np.any(usable):
        raise MeasureError("no cycle with one edge of each phase after start")
    lags = 2 * np.pi * (follower[first[usable]] - begin[usable]) / (end[usable] - begin[usable])

    # circular mean, so lags near 180 degrees do not cancel
    mean = np.arctan2(np.mean(np.sin(lags)), np.mean(np.cos(lags)))
    return float(wrap_degrees(np.degrees(mean)))


def phase_spacings(t, phases, start):
    """Lag in degrees of each PHk behind PH(k-1), spacing 0 being PH0 behind PH7."""
    if len(phases) != 8:
        raise MeasureError(f"{len(phases)} phases given, 8 are needed")
    edges = []
    for index, phase in enumerate(phases):
        found = crossings(t, phase)
        found = found[found >= start]
        if len(found) < 2:
            raise MeasureError(
                f"PH{index} has {len(found)} rising zero crossings after {start:g} s"
            )
        edges.append(found)
    return np.array([_lag_degrees(edges[k - 1], edges[k]) for k in range(8)])


def worst_spacing_error(spacings):
    """Largest deviation of a spacing from 45 degrees."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size == 0:
        raise MeasureError("no spacings given")
    return float(np.max(np.abs(spacings - 45.0)))


def order_ok(spacings, tolerance=10.0):
    """True when every spacing is within tolerance of +45 degrees."""
    return worst_spacing_error(spacings) <= tolerance


def mode_ok(fout, fref, n=32, tolerance=0.01):
    """True when fout is within a relative tolerance of n times fref."""
    target = n * fref
    return abs(fout - target) <= tolerance * target


def phase_errors(t, ref_ck, fb_ck, level):
    """Phase error at each rising reference edge, in seconds.

    The error is the nearest rising feedback edge minus the reference edge, so
    it is positive when the reference leads and the oscillator must speed up.
    """
    ref_edges = crossings(t, ref_ck, level)
    fb_edges = crossings(t, fb_ck, level)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError(
            f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges, both need one"
        )

    # nearest feedback edge to each reference edge
    after = np.minimum(np.searchsorted(fb_edges, ref_edges), len(fb_edges) - 1)
    before = np.maximum(after - 1, 0)
    closer = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    nearest = np.where(closer, after, before)
    return ref_edges, fb_edges[nearest] - ref_edges


def judge_lock(t, ref_ck, fb_ck, level, tolerance, hold_cycles):
    """Judge whether the run ends in lock and holds it for hold_cycles reference cycles.

    held_cycles counts the reference edges from lock_time to the end of the run.
    """
    if hold_cycles < 1:
        raise MeasureError(f"hold_cycles must be at least 1, not {hold_cycles}")
    times, errors = phase_errors(t, ref_ck, fb_ck, level)

    outside = np.flatnonzero(np.abs(errors) >= tolerance)
    first = int(outside[-1]) + 1 if len(outside) else 0
    held = len(errors) - first
    return {
        "locked": held >= hold_cycles,
        "lock_time": float(times[first]) if held else None,
        "final_error": float(np.mean(errors[-hold_cycles:])),
        "held_cycles": held,
    }


def high_time(t, v, level):
    """Total time v spends at or above level, with crossings interpolated."""
    t, v = _pair(t, v)
    start = v[:-1] - level
    end = v[1:] - level
    step = np.diff(t)
    above = np.where((start >= 0) & (end >= 0), 1.0, 0.0)
    rising = (start < 0) & (end >= 0)
    falling = (start >= 0) & (end < 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        above = np.where(rising, end / (end - start), above)
        above = np.where(falling, start / (start - end), above)
    return float(np.sum(above * step))


def correction_sign_ok(t, up, dn, level, phase_error):
    """True when UP high time less DN high time has the sign of phase_error."""
    if phase_error == 0:
        raise MeasureError("phase_error is zero, so no correction sign is expected")
    if len(crossings(t, up, level)) == 0 and len(crossings(t, dn, level)) == 0:
        raise MeasureError("no UP or DN pulse was seen")
    net = high_time(t, up, level) - high_time(t, dn, level)
    return net > 0 if phase_error > 0 else net < 0


# loop filter and loop model

def filter_values(table, spread=0.05):
    """R1, C1, C2, R3 and C3 of the loop filter from the lpf deck's port currents.

    Each row is a frequency of the sweep. The values are the median over the rows, and a row
    more than spread away from it means the cell is not the expected network.
    """
    w = 2 * np.pi * column(table, "frequency")
    ctrl = column(table, "ctrl_re") + 1j * column(table, "ctrl_im")
    zero = column(table, "zero_re") + 1j * column(table, "zero_im")
    tune = column(table, "tune_im")
    held = column(table, "held_re")

    # VCTRL's current is jw C1 V(zero) + jw C2 with 1 V on both ports
    with np.errstate(divide="ignore", invalid="ignore"):
        c1 = -ctrl.real / (w * zero.imag)
        c2 = (ctrl.imag - w * c1 * zero.real) / w
        r1 = np.imag(1 / zero - 1) / (w * c1)
        values = {"r1": r1, "c1": c1, "c2": c2, "r3": 1 / np.abs(held), "c3": tune / w}

    result = {}
    for name, rows in values.items():
        if not np.all(np.isfinite(rows)) or np.any(rows <= 0):
            raise MeasureError(f"filter {name} is not a positive finite value in every row")
        middle = float(np.median(rows))
        worst = float(np.max(np.abs(rows / middle - 1)))
        if worst > spread:
            raise MeasureError(f"filter {name} varies by {100 * worst:.1f} % over the sweep")
        result[name] = middle
    return result


def step_error_pct(model_errors, measured_errors, initial_step):
    """Largest model-less-measured phase error over the measured cycles, in % of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if initial_step == 0 or not np.isfinite(initial_step):
        raise MeasureError(f"initial step {initial_step!r} must be finite and nonzero")
    if measured_errors.ndim != 1 or len(measured_errors) == 0:
        raise MeasureError("no measured phase errors given")
    if model_errors.ndim != 1 or len(model_errors) < len(measured_errors):
        raise MeasureError(
            f"{model_errors.size} model cycles for {len(measured_errors)} measured ones"
        )
    difference = model_errors[:len(measured_errors)] - measured_errors
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a phase error is not finite")
    return float(100 * np.max(np.abs(difference)) / abs(initial_step))


# loop bench

def mean_power(t, current, vdd, start, stop):
    """Supply power (W) from the time-weighted mean of current over start to stop.

    ngspice's steps are uneven, so the current is integrated over time, not averaged by sample.
    """
    t, current = _pair(t, current)
    if not stop > start:
        raise MeasureError(f"power window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"power window {start:g} to {stop:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)"
        )
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    return vdd * float(np.trapezoid(values, times) / (stop - start))


def nearest_band(frequencies, target):
    """Band code whose frequency (Hz) is nearest target; frequencies maps code to Hz."""
    if not frequencies:
        raise MeasureError("no band frequencies given")
    bad = [code for code, value in frequencies.items() if not np.isfinite(value) or value <= 0]
    if bad:
        raise MeasureError(f"band {bad[0]} has no valid frequency ({frequencies[bad[0]]!r})")
    return min(frequencies, key=lambda code: abs(frequencies[code] - target))


def first_full_period(edges, periods_needed=3, tolerance=0.01):
    """Index of the feedback edge that starts the first full divided period, and that period.

    The last period is taken as full. Every period from the first full one on must match it
    within tolerance, so a short or long period later in the run is an error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < periods_needed + 1:
        raise MeasureError(f"{edges.size} feedback edges, at least {periods_needed + 1} are needed")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("feedback edges are not in time order")
    period = float(periods[-1])
    full = np.abs(periods / period - 1) <= tolerance
    first = int(np.argmax(full))
    if not np.all(full[first:]) or len(periods) - first < periods_needed:
        raise MeasureError(f"divided periods {np.round(periods * 1e9, 4)} ns do not settle")
    return first, period


def band_search(read, target, bits=4):
    """Band code and every reading of a binary search at one control voltage, as the logic runs it.

    Higher codes are slower. From the top bit down, each bit is set and kept while the code's
    frequency is at least target. The result is then compared with its neighbour across target
    and the nearer one is kept. read(code) gives a code's frequency (Hz) and is called once a code.
    """
    readings = {}

    def reading(code):
        if code not in readings:
            value = float(read(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"band {code} has no valid frequency ({value!r})")
            readings[code] = value
        return readings[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if reading(trial) >= target:
            code = trial

    # the slower neighbour was read as a trial; below code 0 and above the top there is none
    here = reading(code)
    if here != target:
        neighbour = code + 1 if here > target else code - 1
        if 0 <= neighbour < 1 << bits and abs(reading(neighbour) - target) < abs(here - target):
            code = neighbour
    return code, readings


def cycle_charges(t, current, first, period, count):
    """Charge (C) of current over count windows of one period, the first centred on first.

    current is positive while it flows into the node. Each window runs from half a period
    before its edge to half a period after, so the pump's pulses at the edge fall inside it.
    """
    if count < 1 or not period > 0:
        raise MeasureError(f"{count} windows of {period:g} s are not a record")
    starts = first - period / 2 + period * np.arange(count)
    return np.array([time_mean(t, current, start, start + period) * period for start in starts])


def pump_gain(skews, charges, spread=0.05):
    """Effective pump current (A) and offset charge (C) from the charge a cycle at known skews.

    skews are the feedback edge less the reference edge (s, positive while the reference leads),
    one for each row of charges, which holds the charge into VCTRL of each cycle taken once the
    run is periodic. The current is the slope of the mean charge against skew. A run whose cycles
    still differ, or whose means leave the line, by more than spread of the largest charge the
    slope gives over the skews is not periodic or not a pump, and fails.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if charges.ndim == 1:
        charges = charges[:, None]
    if skews.ndim != 1 or len(skews) < 3 or charges.shape[0] != len(skews) or charges.shape[1] < 1:
        raise MeasureError(f"{skews.size} skews and charges of shape {charges.shape}: "
                           f"three skews or more, each with its cycles, are needed")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("a skew or charge is not finite")
    if skews.min() >= 0 or skews.max() <= 0:
        raise MeasureError("the skews must lie on both sides of zero")
    means = charges.mean(axis=1)
    slope, offset = np.polyfit(skews, means, 1)
    if slope <= 0:
        raise MeasureError(f"the pump's charge falls as the reference leads "
                           f"({slope * 1e6:.1f} uA): UP and DN act the wrong way")
    scale = spread * slope * np.max(np.abs(skews))
    unsettled = float(np.max(charges.max(axis=1) - charges.min(axis=1)))
    if unsettled > scale:
        raise MeasureError(f"the charge still moves by {unsettled * 1e15:.2f} fC from cycle to "
                           f"cycle, against {scale * 1e15:.2f} fC")
    residual = float(np.max(np.abs(means - (slope * skews + offset))))
    if residual > scale:
        raise MeasureError(f"the charge leaves the line by {residual * 1e15:.2f} fC, against "
                           f"{scale * 1e15:.2f} fC")
    return float(slope), float(offset)


def level_change(t, v, before, after):
    """Mean of v over the window after less its mean over the window before; each a (start, stop)."""
    return time_mean(t, v, *after) - time_mean(t, v, *before)


def error_shrinks(errors, applied_sign, cycles, fraction=0.5):
    """True when the phase error after the given number of cycles is fraction or less of the first.

    errors[0] is the error at the first reference edge, and errors[k] the error k cycles later.
    applied_sign is the sign of the error that the run sets up (-1 with the reference lagging);
    a first error of the other sign means the run did not start as set up, and fails.
    """
    errors = np.asarray(errors, dtype=float)
    if applied_sign not in (-1, 1):
        raise MeasureError(f"applied_sign must be -1 or 1, not {applied_sign!r}")
    if cycles < 1 or errors.ndim != 1 or len(errors) < cycles + 1:
        raise MeasureError(f"{errors.size} phase errors, {cycles + 1} are needed for {cycles} cycles")
    if not np.all(np.isfinite(errors[:cycles + 1])):
        raise MeasureError("a phase error is not finite")
    first = errors[0]
    if first == 0:
        raise MeasureError("the first phase error is zero, so no shrink can be judged")
    if np.sign(first) != applied_sign:
        return False
    return bool(abs(errors[cycles]) <= fraction * abs(first))


def loop_corrects(errors, applied_sign, cycles, vtune_change, fraction=0.5):
    """True when the error shrinks as error_shrinks judges and VTUNE moves to correct it.

    The tuning curves rise with VTUNE, so a reference that leads (applied_sign 1) needs VTUNE to
    rise and one that lags needs it to fall.
    """
    if not np.isfinite(vtune_change):
        raise MeasureError(f"VTUNE's change {vtune_change!r} is not finite")
    shrinks = error_shrinks(errors, applied_sign, cycles, fraction)
    return bool(shrinks and np.sign(vtune_change) == applied_sign)


def paired_errors(plus, minus, lead, cycles, tolerance=0.1e-12):
    """Half the difference and half the sum of two runs' phase errors from a step on.

    plus and minus hold the error at each reference edge of two runs that are identical up to a
    step of the reference's phase at edge lead, advanced in plus and retarded in minus. Their
    errors before that edge must agree within tolerance. The half difference is the loop's
    response to the step, free of all that the runs share, such as drift; the half sum is that
    shared part with the pump's asymmetry. Each holds cycles + 1 values, from edge lead on.
    """
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if lead < 1 or cycles < 1:
        raise MeasureError(f"a pair needs a lead-in and cycles after the step, not {lead} and {cycles}")
    needed = lead + cycles + 1
    if plus.ndim != 1 or minus.ndim != 1 or min(len(plus), len(minus)) < needed:
        raise MeasureError(f"{plus.size} and {minus.size} phase errors, {needed} are needed in each")
    plus, minus = plus[:needed], minus[:needed]
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise MeasureError("a phase error of the pair is not finite")
    apart = float(np.max(np.abs(plus[:lead] - minus[:lead])))
    if apart > tolerance:
        raise MeasureError(f"the runs differ by {apart * 1e12:.3f} ps before the step")
    return (plus[lead:] - minus[lead:]) / 2, (plus[lead:] + minus[lead:]) / 2


def _tuning_points(vtune, frequencies):
    vtune = np.asarray(vtune, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtune.ndim != 1 or vtune.shape != frequencies.shape or len(vtune) < 2:
        raise MeasureError("a tuning curve needs two or more (VTUNE, frequency) points")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("the tuning curve has a non-finite point")
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("the tuning curve's VTUNE points do not increase")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"the tuning curve is not monotonic: {frequencies}")
    return vtune, frequencies


def curve_frequency(vtune, frequencies, volts):
    """Frequency of a measured tuning curve at volts, linear between points, never extrapolated."""
    vtune, frequencies = _tuning_points(vtune, frequencies)
    if not vtune[0] <= volts <= vtune[-1]:
        raise MeasureError(f"{volts:.4f} V is outside the curve ({vtune[0]:g} to {vtune[-1]:g} V)")
    return float(np.interp(volts, vtune, frequencies))


def curve_voltage(vtune, frequencies, target):
    """VTUNE at which a measured tuning curve reaches target (Hz)."""
    vtune, frequencies = _tuning_points(vtune, frequencies)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(
            f"the curve spans {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz "
            f"and misses {target / 1e9:.4f} GHz"
        )
    return float(np.interp(target, frequencies, vtune))


def curve_slope(vtune, frequencies, volts):
    """Slope (Hz/V) of the curve's segment that holds volts."""
    vtune, frequencies = _tuning_points(vtune, frequencies)
    if not vtune[0] <= volts <= vtune[-1]:
        raise MeasureError(f"{volts:.4f} V is outside the curve ({vtune[0]:g} to {vtune[-1]:g} V)")
    k = min(max(int(np.searchsorted(vtune, volts)), 1), len(vtune) - 1)
    return float((frequencies[k] - frequencies[k - 1]) / (vtune[k] - vtune[k - 1]))


def anchored_curve(vtune, frequencies, measured, volts, target):
    """The tuning curve shifted by a whole-loop offset, and the voltage where it reaches target.

    measured is the whole loop's frequency at volts. The curve is moved so that it passes through
    measured at volts; the returned lock voltage is where the moved curve reaches target.
    """
    offset = measured - curve_frequency(vtune, frequencies, volts)
    shifted = np.asarray(frequencies, dtype=float) + offset
    return shifted, curve_voltage(vtune, shifted, target)


def _rusage_value(log, label):
    """The value after '=' on the one line of an ngspice log that starts with label."""
    path = Path(log)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    found = [line for line in text.splitlines() if line.strip().startswith(label)]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} '{label}' lines, one is needed")
    _, equals, value = found[0].partition("=")
    if not equals:
        raise MeasureError(f"{path}: cannot read {found[0].strip()!r}")
    return value.strip(), found[0].strip()


def analysis_seconds(log):
    """CPU seconds of an ngspice run, from the line that 'rusage time' writes in its log."""
    value, line = _rusage_value(log, "Total analysis time")
    try:
        seconds = float(value)
    except ValueError:
        raise MeasureError(f"{log}: cannot read {line!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise MeasureError(f"{log}: cannot read {line!r}")
    return seconds


def accepted_points(log):
    """Accepted transient time points of an ngspice run, from the line that 'rusage accept' writes.

    ngspice counts every transient analysis of the run, and writes 0 when none ran.
    """
    value, line = _rusage_value(log, "Accepted timepoints")
    if not value.isdigit():
        raise MeasureError(f"{log}: cannot read {line!r}")
    return int(value)


# oscillator tuning

def cycle_swings(t, v, level=None):
    """Half the peak-to-peak of v in each cycle between its rising crossings of level.

    level defaults to midway between the extremes of v, which suits a single-ended drain.
    """
    t, v = _pair(t, v)
    if level is None:
        level = (np.max(v) + np.min(v)) / 2
    edges = crossings(t, v, level)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising crossings of {level:.4g}, at least 2 are needed")
    bounds = np.searchsorted(t, edges)
    return np.array([np.ptp(v[begin:end]) / 2 for begin, end in zip(bounds[:-1], bounds[1:])])


def oscillation(t, v, least_swing, decay=0.1, growth=None):
    """Mean frequency in Hz of a differential signal that keeps oscillating over the whole window.

    Every cycle (rising zero crossing to the next) must swing least_swing or more, the last cycle
    may swing no more than decay (a fraction) below the first, and no stretch of the window, its
    ends included, may go 1.5 periods without a rising crossing. With growth given, the last cycle
    may also swing no more than that fraction above the first, which catches a start-up that has
    not finished.
    """
    t, v = _pair(t, v)
    edges = crossings(t, v)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising zero crossings, at least 3 are needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    longest = np.max(np.diff(np.concatenate(([t[0]], edges, [t[-1]]))))
    if longest > 1.5 * period:
        raise MeasureError(f"no rising crossing for {longest * 1e9:.3f} ns "
                           f"({longest / period:.1f} periods), so the oscillation stops")
    swings = cycle_swings(t, v, 0.0)
    if np.min(swings) < least_swing:
        raise MeasureError(f"a cycle swings {np.min(swings):.4f} V, "
                           f"less than the least {least_swing:.4f} V")
    if swings[-1] < (1 - decay) * swings[0]:
        raise MeasureError(f"the swing decays from {swings[0]:.4f} to {swings[-1]:.4f} V")
    if growth is not None and swings[-1] > (1 + growth) * swings[0]:
        raise MeasureError(f"the swing still grows from {swings[0]:.4f} to {swings[-1]:.4f} V")
    return 1 / period


def _slopes(vtune, frequencies):
    vtune, frequencies = _tuning_points(vtune, frequencies)
    return (vtune[1:] + vtune[:-1]) / 2, np.diff(frequencies) / np.diff(vtune)


def slope_at(vtune, frequencies, volts):
    """Slope (Hz/V) of a tuning curve at volts.

    Each segment's slope is placed at its midpoint and interpolated between midpoints, which is
    exact for a quadratic curve. Outside the first and last midpoints the end slope holds.
    """
    curve_frequency(vtune, frequencies, volts)
    midpoints, slopes = _slopes(vtune, frequencies)
    return float(np.interp(volts, midpoints, slopes))


def lock_point(vtune, frequencies, target):
    """VTUNE at which a tuning curve reaches target (Hz), and its slope (Hz/V) there."""
    volts = curve_voltage(vtune, frequencies, target)
    return volts, slope_at(vtune, frequencies, volts)


def slope_flatness(vtune, frequencies, reference):
    """Largest deviation of a segment's slope from the slope at reference (V), as a fraction of
    the latter, and the least segment slope (Hz/V)."""
    middle = slope_at(vtune, frequencies, reference)
    slopes = _slopes(vtune, frequencies)[1]
    return float(np.max(np.abs(slopes - middle)) / middle), float(np.min(slopes))


def coverage(curves, target):
    """Lowest and highest frequency reached without a gap from target (Hz) over the bands.

    curves maps each band to its (vtune, frequency) points. A band covers its lowest to its
    highest frequency.
    """
    spans = []
    for vtune, frequencies in curves.values():
        frequencies = _tuning_points(vtune, frequencies)[1]
        spans.append((float(frequencies[0]), float(frequencies[-1])))
    if not any(low <= target <= high for low, high in spans):
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz")
    low = high = target
    grown = True
    while grown:
        grown = False
        for start, end in spans:
            if start <= high and end >= low and (start < low or end > high):
                low, high = min(low, start), max(high, end)
                grown = True
    return low, high


def band_overlaps(curves, vmid):
    """Overlap of each pair of adjacent band codes, as a fraction of their step.

    curves maps each code to its (vtune, frequency) points. A higher code adds capacitance, so it
    must be lower in frequency at vmid (V), and the step is that difference. The overlap is the
    part of the two bands' ranges that both cover, negative when a gap lies between them.
    """
    codes = sorted(curves)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"band codes must be two or more and consecutive, not {codes}")
    fractions = []
    for code in codes[:-1]:
        upper = _tuning_points(*curves[code])[1]
        lower = _tuning_points(*curves[code + 1])[1]
        step = curve_frequency(*curves[code], vmid) - curve_frequency(*curves[code + 1], vmid)
        if step <= 0:
            raise MeasureError(f"band {code + 1} is not below band {code} at {vmid:.4f} V")
        shared = min(upper[-1], lower[-1]) - max(upper[0], lower[0])
        fractions.append(float(shared / step))
    return fractions


def time_mean(t, v, start, stop):
    """Mean of v from start to stop, weighted by time, so that uneven time steps do not bias it."""
    t, v = _pair(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start:g} to {stop:g} s is not inside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    points = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(points, t, v), points) / (stop - start))


def summed_mean(t, currents, start, stop):
    """Sum of the time means of several currents from start to stop (the load of a shared rail)."""
    if not currents:
        raise MeasureError("no current to sum")
    return sum(time_mean(t, current, start, stop) for current in currents)


def step_capacitance(t, current, voltage, at, before, after):
    """Capacitance (F) from the charge that a source delivers across a voltage step at time at.

    current flows into the load. Its mean over the before seconds ahead of the step is its base,
    and the charge above the base is integrated over the after seconds from the step. The step
    is voltage's mean over the last fifth of that time less its mean ahead of the step.
    """
    base = time_mean(t, current, at - before, at)
    charge = (time_mean(t, current, at, at + after) - base) * after
    change = time_mean(t, voltage, at + 0.8 * after, at + after) - time_mean(t, voltage, at - before, at)
    if abs(change) < 1e-3:
        raise MeasureError(f"the voltage moves only {change * 1e3:.3f} mV across the step")
    return float(charge / change)


def terminal_stress(devices):
    """Largest voltage between any two terminals of any device, with the device and terminals.

    devices maps each device to its terminals, and each terminal to its waveform.
    """
    worst = None
    for device, terminals in devices.items():
        names = list(terminals)
        if len(names) < 2:
            raise MeasureError(f"device {device} has {len(names)} terminals, 2 or more are needed")
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                a = np.asarray(terminals[first], dtype=float)
                b = np.asarray(terminals[second], dtype=float)
                if a.shape != b.shape or a.size == 0:
                    raise MeasureError(f"device {device}: {first} and {second} differ in length")
                peak = float(np.max(np.abs(a - b)))
                if worst is None or peak > worst[0]:
                    worst = (peak, device, first, second)
    if worst is None:
        raise MeasureError("no devices given")
    return worst


# pump and reference spur

def pump_mismatch(up, down):
    """UP/DN mismatch (Iup - Idn) / mean at each point of a sweep.

    up is the current that UP drives into VCTRL and down the current that DN draws out of it,
    both positive. A current of the wrong sign means the pump's sides are swapped.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise MeasureError(f"UP and DN currents differ in shape ({up.shape} and {down.shape})")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("a pump current is not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is zero or of the wrong sign")
    return (up - down) / ((up + down) / 2)


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not finite")
    return float(values.flat[np.argmax(np.abs(values))])


def tone_amplitude(t, v, frequency, start, points=64):
    """Amplitude of the component of v at frequency, over the whole cycles from start on.

    v is resampled evenly, points to a cycle, and fitted with an offset, a straight line and the
    tone together, so that a slow drift across the window does not read as part of the tone.
    """
    t, v = _pair(t, v)
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency!r} must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    cycles = int(np.floor((t[-1] - start) * frequency + 1e-6))
    if cycles < 2:
        raise MeasureError(f"{cycles} whole cycles after {start:g} s, at least 2 are needed")
    if not np.all(np.isfinite(v)):
        raise MeasureError("the signal has a value that is not finite")

    grid = start + np.arange(cycles * points) / (points * frequency)
    samples = np.interp(grid, t, v)
    angle = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(np.hypot(fit[2], fit[3]))


def reference_spur_dbc(kvco, amplitude, f_ref):
    """Reference spur in dBc of a sinusoidal FM, 20 log10(Kvco A / (2 f_ref)).

    kvco in Hz/V, amplitude A of the control ripple at f_ref in V (not peak to peak).
    """
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("f_ref", f_ref)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value!r} must be positive and finite")
    return float(20 * np.log10(kvco * amplitude / (2 * f_ref)))


# supply pushing

def phasors(table, name):
    """Complex column NAME of an .ac table written as re_NAME and im_NAME."""
    return column(table, f"re_{name}") + 1j * column(table, f"im_{name}")


def worst_transfer(freq, transfer, low, high):
    """Largest magnitude of a transfer over low to high, which the sweep must cover."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer)
    if freq.shape != transfer.shape or freq.size == 0:
        raise MeasureError(f"frequency and transfer differ in shape ({freq.shape} and "
                           f"{transfer.shape})")
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep covers {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to "
                           f"{high:g} Hz")
    band = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    return float(np.max(np.abs(transfer[band])))


def at_frequency(freq, transfer, target):
    """A complex transfer interpolated at target, in magnitude and phase, on a log axis."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep ({freq[0]:g} to "
                           f"{freq[-1]:g} Hz)")
    axis = np.log(freq)
    magnitude = np.interp(np.log(target), axis, np.abs(transfer))
    phase = np.interp(np.log(target), axis, np.unwrap(np.angle(transfer)))
    return complex(magnitude * np.exp(1j * phase))


def tone_fit(t, values, tones, order=2):
    """Phasors of known tones in a sampled signal over a polynomial background of the given order.

    The signal is modelled as a polynomial in t plus Re{A_f exp(j 2 pi f t)} for each tone f, and
    the A_f are returned in the order of tones. The window must hold nine tenths of a period of
    the lowest tone and of the beat between any two, or the tones can't be told apart.
    """
    t, values = _pair(t, values)
    tones = [float(f) for f in tones]
    if not tones or min(tones) <= 0:
        raise MeasureError(f"tones must be positive frequencies, not {tones}")
    span = t[-1] - t[0] if t.size else 0.0
    gaps = [abs(a - b) for i, a in enumerate(tones) for b in tones[i + 1:]]
    lowest = min(tones + gaps)
    if lowest <= 0 or span * lowest < 0.9:
        raise MeasureError(f"a window of {span:g} s can't separate tones {tones} Hz")
    count = order + 1 + 2 * len(tones)
    if t.size < 2 * count:
        raise MeasureError(f"{t.size} samples for {count} unknowns")

    centre = 0.5 * (t[0] + t[-1])
    scaled = (t - centre) / (0.5 * span)
    columns = [scaled ** power for power in range(order + 1)]
    for f in tones:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < count:
        raise MeasureError("the tones and the background can't be separated in this window")
    pairs = solution[order + 1:].reshape(-1, 2)
    return [complex(cos, -sin) for cos, sin in pairs]


def sine_phasor(amplitude, phase_degrees=0.0):
    """Phasor of amplitude * sin(2 pi f t + phase), as ngspice's SIN source writes it."""
    return complex(amplitude * np.exp(1j * (np.radians(phase_degrees) - np.pi / 2)))


def edge_shift(base, other, start, stop):
    """Time shift of other's edges against base's nearest, for base's edges from start to stop."""
    base = np.asarray(base, dtype=float)
    other = np.asarray(other, dtype=float)
    base = base[(base >= start) & (base <= stop)]
    if base.size < 3 or other.size < 3:
        raise MeasureError(f"{base.size} base and {other.size} other edges, at least 3 each")
    after = np.clip(np.searchsorted(other, base), 1, other.size - 1)
    nearest = np.where(other[after] - base < base - other[after - 1], after, after - 1)
    shift = other[nearest] - base
    period = np.median(np.diff(base))
    if np.max(np.abs(shift)) > 0.25 * period or np.unique(nearest).size != nearest.size:
        raise MeasureError("the two runs' edges drift apart by more than a quarter period")
    return base, shift


def grid_shift(edges, period, start, stop):
    """Each edge's lag behind a grid of the given period through the first edge after start."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3 or period <= 0:
        raise MeasureError(f"{edges.size} edges between {start:g} and {stop:g} s and a period "
                           f"of {period:g} s")
    steps = np.diff(edges) / period
    if np.any(np.abs(steps - np.round(steps)) > 0.25) or np.any(np.round(steps) < 1):
        raise MeasureError(f"edges between {start:g} and {stop:g} s miss a grid of {period:g} s")
    index = np.concatenate(([0.0], np.cumsum(np.round(steps))))
    return edges, edges - edges[0] - index * period


def delay_pushing(times, shift, tones, supply, order=2):
    """Delay sensitivity in s/V at each tone, from edge time shifts under supply tones.

    supply holds the supply's phasor (V) at each tone. A positive real part means the edge comes
    later as the supply rises.
    """
    if len(supply) != len(tones):
        raise MeasureError(f"{len(tones)} tones but {len(supply)} supply phasors")
    found = tone_fit(times, shift, tones, order)
    return [response / source for response, source in zip(found, supply)]


def partial_derivatives(changes, responses, worst_condition=100.0):
    """Solve responses = changes @ derivatives, one run a row and one variable a column."""
    changes = np.asarray(changes, dtype=float)
    responses = np.asarray(responses, dtype=float)
    if changes.ndim != 2 or changes.shape[0] != changes.shape[1] or \
            responses.shape != (changes.shape[0],):
        raise MeasureError(f"{changes.shape} changes for {responses.shape} responses, "
                           "one square row a run is needed")
    condition = np.linalg.cond(changes)
    if not np.isfinite(condition) or condition > worst_condition:
        raise MeasureError(f"the runs' changes can't be told apart (condition {condition:.3g})")
    return np.linalg.solve(changes, responses)


def cycle_mean(t, v, edges):
    """Mean of v over the whole cycles between the first and the last of edges."""
    t, v = _pair(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"{edges.size} edges inside {t[0]:g} to {t[-1]:g} s, 2 are needed")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (v[1:] + v[:-1]))))
    total = np.interp(edges[-1], t, area) - np.interp(edges[0], t, area)
    return float(total / (edges[-1] - edges[0]))


def start_time(t, v, fraction=0.9, bin_width=0.5e-9):
    """First time the peak of |v| in a bin reaches fraction of its level over the last 2 ns."""
    t, v = _pair(t, v)
    count = int((t[-1] - t[0]) // bin_width)
    if count < 8:
        raise MeasureError(f"a run of {t[-1] - t[0]:g} s is too short to find the start")
    index = np.minimum(((t - t[0]) // bin_width).astype(int), count - 1)
    peaks = np.zeros(count)
    np.maximum.at(peaks, index, np.abs(v))
    final = np.mean(peaks[-int(2e-9 // bin_width):])
    if final <= 0:
        raise MeasureError("the signal never leaves zero")
    return float(t[0] + bin_width * np.argmax(peaks >= fraction * final))


def frequency_shift(base, other, start, stop):
    """Frequency of other less that of base (Hz), from the slope of their edges' time shift."""
    times, shift = edge_shift(base, other, start, stop)
    slope = np.polyfit(times, shift, 1)[0]
    frequency = (times.size - 1) / (times[-1] - times[0])
    return float(-frequency * slope / (1 + slope))


def frequency_pushing(base, other, start, stop, tones, supply, order=2):
    """Frequency pushing in Hz/V at each tone, from a run with a supply sine against one without.

    The edge time shift is fitted with the tones, and the frequency phasor is -f j w times the
    shift's phasor, f being base's mean frequency.
    """
    if len(supply) != len(tones):
        raise MeasureError(f"{len(tones)} tones but {len(supply)} supply phasors")
    times, shift = edge_shift(base, other, start, stop)
    frequency = (times.size - 1) / (times[-1] - times[0])
    found = tone_fit(times, shift, tones, order)
    return [-frequency * 2j * np.pi * f * shifted / source
            for f, shifted, source in zip(tones, found, supply)]


def step_pushing(base, other, start, stop, step):
    """Frequency pushing (Hz/V) of a supply step: other's frequency less base's, over step (V)."""
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"a supply step of {step!r} V gives no pushing")
    return frequency_shift(base, other, start, stop) / step


def loop_pushing(low, tones, measured, path_difference, buffer):
    """The pushing that the loop model takes from the pushing step.

    The ring's figures are the step's pushing low (Hz/V) and the measured pushing at each supply
    tone (Hz), the paths' (s/V) the largest difference of the two paths, and the buffer's (s/V) its
    largest delay pushing, each by magnitude over its tones.
    """
    tones = [float(f) for f in tones]
    if len(tones) < 1 or len(measured) != len(tones):
        raise MeasureError(f"{len(measured)} measured ring tones for tones {tones}")
    groups = {"low": [low], "ring": list(measured), "path": list(path_difference),
              "buffer": list(buffer)}
    sizes = {}
    for name, values in groups.items():
        found = np.abs(np.asarray(values, dtype=complex))
        if found.size < 1 or not np.all(np.isfinite(found)):
            raise MeasureError(f"the {name} pushing needs finite values, not {values}")
        sizes[name] = found
    order = np.argsort(tones)
    return {"low_hz_per_v": float(sizes["low"][0]),
            "tone_hz": [tones[index] for index in order],
            "tones_hz_per_v": [float(sizes["ring"][index]) for index in order],
            "path_s_per_v": float(np.max(sizes["path"])),
            "buf_s_per_v": float(np.max(sizes["buffer"]))}


def disagreement_pct(measured, predicted):
    """Magnitude of predicted less measured, in percent of measured."""
    if measured == 0:
        raise MeasureError("the measured value is zero, so no disagreement can be given")
    return float(100 * abs(predicted - measured) / abs(measured))


# resonant coupling sweep

def spectral_peak(t, v, low, high):
    """Frequency (Hz) and amplitude (V) of the largest line of v between low and high.

    The line is found on the windowed spectrum of v resampled evenly, and its amplitude is then
    fitted as a tone at that frequency, so that the window's shape does not scale it.
    """
    t, v = _pair(t, v)
    if not 0 < low < high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not a band")
    span = t[-1] - t[0] if t.size else 0.0
    if t.size < 16 or span * low < 3:
        raise MeasureError(f"a window of {span:g} s holds fewer than 3 periods at {low:g} Hz")
    step = np.min(np.diff(t))
    if step <= 0 or 1 / (2 * step) < high:
        raise MeasureError(f"samples {step:g} s apart can't show {high:g} Hz")

    # eightfold padding puts the bins a small fraction of a line's width apart
    even = np.linspace(t[0], t[-1], int(np.ceil(span / step)) + 1)
    samples = np.interp(even, t, v)
    samples = (samples - samples.mean()) * np.hanning(samples.size)
    size = 8 * samples.size
    magnitude = np.abs(np.fft.rfft(samples, size))
    bins = np.fft.rfftfreq(size, even[1] - even[0])
    inside = np.flatnonzero((bins >= low) & (bins <= high))
    if inside.size < 3:
        raise MeasureError(f"the band {low:g} to {high:g} Hz holds no spectral line")
    index = int(inside[np.argmax(magnitude[inside])])
    if 0 < index < size // 2:
        before, here, after = np.log(magnitude[index - 1:index + 2] + 1e-300)
        curve = before - 2 * here + after
        shift = 0.5 * (before - after) / curve if curve < 0 else 0.0
    else:
        shift = 0.0
    frequency = float(bins[index] + shift * (bins[1] - bins[0]))
    amplitude = abs(tone_fit(t, v, [frequency], order=1)[0])
    return frequency, float(amplitude)


def ring_mode(t, v, split, floor):
    """Mode of the ring from one drain signal, with the lower and upper lines (Hz, V).

    The mode is "lower" or "doubled" by whether the largest line below or above split (Hz) is
    the larger, and "none" when neither reaches floor (V).
    """
    low = spectral_peak(t, v, split / 3, split)[0]
    high = spectral_peak(t, v, split, 3 * split)[0]

    # both lines fitted at once, so that the larger does not leak into the smaller
    lower, upper = (abs(phasor) for phasor in tone_fit(t, v, [low, high], order=1))
    if max(lower, upper) < floor:
        mode = "none"
    else:
        mode = "lower" if lower >= upper else "doubled"
    return mode, (low, float(lower)), (high, float(upper))


def coupling_gains(t, drains, gates, frequency):
    """V2/V1 of each transformer: the gate swing of core j+1 over the drain swing of core j."""
    if len(drains) != len(gates) or len(drains) < 2:
        raise MeasureError(f"{len(drains)} drains and {len(gates)} gates, equal and at least 2")
    drain = [abs(tone_fit(t, v, [frequency], order=1)[0]) for v in drains]
    gate = [abs(tone_fit(t, v, [frequency], order=1)[0]) for v in gates]
    if min(drain) <= 0:
        raise MeasureError("a drain has no swing at the given frequency")
    return np.array([gate[(j + 1) % len(gate)] / drain[j] for j in range(len(drain))])


def ring_lags(t, drains, frequency):
    """Lag in degrees of each core behind the one before it, at the given frequency.

    The last lag is that of core 0 inverted behind the last core, because the ring closes
    crossed, so every lag is 45 degrees in the intended mode of four cores.
    """
    if len(drains) < 2:
        raise MeasureError(f"{len(drains)} drains, at least 2 are needed")
    phasors = [tone_fit(t, v, [frequency], order=1)[0] for v in drains]
    if min(abs(p) for p in phasors) <= 0:
        raise MeasureError("a drain has no swing at the given frequency")
    phasors.append(-phasors[0])
    lags = [np.degrees(np.angle(phasors[j] / phasors[j + 1])) for j in range(len(drains))]
    return wrap_degrees(lags)


def impedance_peaks(frequencies, impedance):
    """Frequencies (Hz) and magnitudes (ohm) of the local maxima of |Z| over a sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or frequencies.size < 3:
        raise MeasureError("the sweep needs at least 3 points with one impedance each")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the sweep's frequencies do not increase")
    index = np.flatnonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])) + 1
    return [(float(frequencies[i]), float(magnitude[i])) for i in index]


def resonance(frequencies, impedance, near):
    """Frequency (Hz), Q and resistance (ohm) where the phase of Z falls through zero nearest near.

    Q is half the frequency times the slope of the phase (rad/Hz) there, which is the Q of a
    parallel tank and the effective Q of a tank loaded by other resonators.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != impedance.shape or frequencies.size < 3:
        raise MeasureError("the sweep needs at least 3 points with one impedance each")
    phase = np.unwrap(np.angle(impedance))
    falls = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if falls.size == 0:
        raise MeasureError("the phase of the impedance never falls through zero")
    i = int(falls[np.argmin(np.abs(frequencies[falls] - near))])
    fraction = phase[i] / (phase[i] - phase[i + 1])
    at = frequencies[i] + fraction * (frequencies[i + 1] - frequencies[i])
    slope = (phase[i] - phase[i + 1]) / (frequencies[i + 1] - frequencies[i])
    resistance = abs(impedance[i] + fraction * (impedance[i + 1] - impedance[i]))
    return float(at), float(0.5 * at * slope), float(resistance)


def leeson_dbc(frequency, q, resistance, amplitude, offset, temperature, factor=2.0, cores=4):
    """Phase noise (dBc/Hz) at offset by Leeson's formula for a ring of equal coupled tanks.

    The carrier power is amplitude squared over twice the tank resistance, the noise is factor
    times kT, and coupling the cores lowers the noise by their number.
    """
    if min(frequency, q, resistance, amplitude, offset, factor, cores) <= 0:
        raise MeasureError("every argument of the noise estimate must be positive")
    kelvin = temperature + 273.15
    if kelvin <= 0:
        raise MeasureError(f"{temperature} C is below absolute zero")
    power = amplitude ** 2 / (2 * resistance)
    ratio = 2 * factor * 1.380649e-23 * kelvin / power * (frequency / (2 * q * offset)) ** 2
    return float(10 * np.log10(ratio / cores))


# divider sensitivity

def schmitt_edges(t, v, threshold):
    """Rising zero crossings of v that lead from below -threshold to above +threshold."""
    t, v = _pair(t, v)
    if not threshold > 0:
        raise MeasureError(f"threshold must be positive, not {threshold}")
    levels = np.where(v > threshold, 1, np.where(v < -threshold, -1, 0))
    marked = np.flatnonzero(levels)
    rises = np.flatnonzero((levels[marked[:-1]] == -1) & (levels[marked[1:]] == 1))
    edges = []
    for rise in rises:
        low, high = marked[rise], marked[rise + 1]
        edges.append(crossings(t[low:high + 1], v[low:high + 1])[-1])
    return np.array(edges)


def count_ratio(t, clock, output, start, stop, threshold):
    """Clock cycles in each full output cycle between start and stop, and the output's coverage.

    Returns (counts, covered): counts has the rising clock zero crossings in each output cycle
    taken between the output's schmitt_edges, covered is True when output edges lie
    within three clock periods of both ends of the window.
    """
    t, clock = _pair(t, clock)
    t, output = _pair(t, output)
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples between {start:g} and {stop:g} s")
    clock_edges = crossings(t[inside], clock[inside])
    if len(clock_edges) < 4:
        raise MeasureError(f"{len(clock_edges)} clock edges between {start:g} and {stop:g} s")
    period = (clock_edges[-1] - clock_edges[0]) / (len(clock_edges) - 1)
    output_edges = schmitt_edges(t[inside], output[inside], threshold)
    if len(output_edges) < 2:
        return [], False
    bounds = np.searchsorted(clock_edges, output_edges)
    counts = [int(count) for count in np.diff(bounds)]
    covered = (output_edges[0] - start < 3 * period) and (stop - output_edges[-1] < 3 * period)
    return counts, bool(covered)


def divides_by(t, clock, output, start, stop, threshold, ratio=2):
    """True when every output cycle in the window holds exactly ratio clock cycles and the
    output runs from one end of the window to the other."""
    counts, covered = count_ratio(t, clock, output, start, stop, threshold)
    return covered and len(counts) >= 2 and all(count == ratio for count in counts)


def swing_a_side(t, v, start, stop):
    """Amplitude a side of the differential signal v between start and stop, from its peak to peak."""
    t, v = _pair(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples between {start:g} and {stop:g} s")
    return float((np.max(v[inside]) - np.min(v[inside])) / 4)


def least_dividing_swing(swings, divided):
    """Least swing from which every larger swing divides too.

    swings and divided are taken in pairs, in any order; a swing that divides below one that
    fails does not count. Raises MeasureError when the largest swing fails.
    """
    swings = np.asarray(swings, dtype=float)
    divided = np.asarray(divided, dtype=bool)
    if swings.size == 0 or swings.shape != divided.shape:
        raise MeasureError(f"{swings.size} swings and {divided.size} verdicts given")
    order = np.argsort(swings)
    swings = swings[order]
    divided = divided[order]
    if not divided[-1]:
        raise MeasureError(f"no division even at the largest swing, {swings[-1]:g} V")
    failed = np.flatnonzero(~divided)
    return float(swings[failed[-1] + 1] if len(failed) else swings[0])


# varactor channel load

def channel_load(t, current, voltage, at, rise, before, after, points=400):
    """C_fast, R_ch and C_ch (F, ohm, F) from the charge a source delivers after a voltage step.

    The load is C_fast on the driven node and R_ch in series with C_ch behind it, so the charge is
    Q(t) = dV (C_fast + C_ch (1 - exp(-t/tau))) with tau = R_ch C_ch, counted from the middle of
    the step's rise. current flows into the load. The current over the before seconds ahead of
    the step is taken as the tail of an earlier change that still decays with tau, so its
    remaining charge is removed. The step is voltage's mean over the last fifth of the record
    less its mean ahead of the step. The record from the end of the rise to after is fitted. A
    direct part that fits slightly negative, within the fit's error, is given as zero.
    """
    t, current = _pair(t, current)
    t, voltage = _pair(t, voltage)
    if not (rise >= 0 and before > 0 and after > 2 * rise):
        raise MeasureError(f"a record of {after:g} s after a rise of {rise:g} s can't be fitted")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasureError("the charge record has a sample that is not finite")
    pre_current = time_mean(t, current, at - before, at)
    change = time_mean(t, voltage, at + 0.8 * after, at + after) - time_mean(t, voltage, at - before, at)
    if abs(change) < 1e-3:
        raise MeasureError(f"the voltage moves only {change * 1e3:.3f} mV across the step")

    # charge from the step's start, sampled evenly over the fitted part
    inside = (t > at) & (t < at + after)
    times = np.concatenate(([at], t[inside], [at + after]))
    flow = np.interp(times, t, current)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(times) * (flow[1:] + flow[:-1]) / 2)))
    sample = np.linspace(at + rise, at + after, points)
    charge = np.interp(sample, times, charge)
    elapsed = sample - (at + rise / 2)

    def fit(tau):
        rising = -np.expm1(-elapsed / tau)
        tail = pre_current * before / (tau * math.expm1(before / tau))
        target = charge - tail * tau * rising
        basis = np.column_stack((np.full(points, change), change * rising))
        (c_fast, c_ch), *_ = np.linalg.lstsq(basis, target, rcond=None)
        return float(np.sum((basis @ (c_fast, c_ch) - target) ** 2)), c_fast, c_ch

    # tau over a log grid, then golden-section search around the best point
    grid = np.geomspace(rise / 4 + after / 1000, 4 * after, 60)
    errors = [fit(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"no time constant fits the charge record (best at the grid's end, "
                           f"{grid[best]:g} s)")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(math.exp(left))[0] < fit(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    residual, c_fast, c_ch = fit(tau)
    if c_ch <= 0:
        raise MeasureError(f"the slow part of the charge fits {c_ch:g} F, not a channel load")
    if c_fast < -0.02 * c_ch:
        raise MeasureError(f"the direct part of the charge fits {c_fast:g} F")
    if tau > 2 * after:
        raise MeasureError(f"the fitted time constant {tau:g} s is longer than twice the record")
    scale = abs(change) * (abs(c_fast) + c_ch)
    return {"c_fast": max(float(c_fast), 0.0), "c_ch": float(c_ch), "r_ch": tau / float(c_ch),
            "tau": tau, "rms": float(math.sqrt(residual / points) / scale)}


def channel_voltage(t, voltage, tau):
    """The channel nodes' voltage behind the driven node, a lag of tau from voltage's first value.

    Each sample interval is solved exactly for a voltage that moves linearly across it.
    """
    t, voltage = _pair(t, voltage)
    if not (tau > 0 and math.isfinite(tau)):
        raise MeasureError(f"the channel's time constant must be positive, not {tau!r}")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("the channel needs two or more samples in increasing time")
    channel = np.empty_like(voltage)
    channel[0] = voltage[0]
    steps = np.diff(t)
    slopes = np.diff(voltage) / steps
    decays = np.exp(-steps / tau)
    for k in range(1, len(t)):
        lag = slopes[k - 1] * tau
        channel[k] = voltage[k] - lag + (channel[k - 1] - voltage[k - 1] + lag) * decays[k - 1]
    return channel


# design notes' benches

def settling_time(t, v, final, tolerance, start):
    """Seconds from start until v enters final +- tolerance and stays there to the end."""
    t, v = _pair(t, v)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s is not inside the data ({t[0]:g} to {t[-1]:g} s)")
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    after = t >= start
    outside = np.flatnonzero(after & (np.abs(v - final) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"the signal is still {v[-1] - final:+.4g} from its final value at the end")
    level = final + tolerance * np.sign(v[last] - final)
    fraction = (level - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def _next_after(starts, ends, start):
    """For each time in starts from start on, its start and the gap to the next time in ends.

    Starts after the last of ends are left out.
    """
    pairs = []
    for moment in starts[starts >= start]:
        later = ends[ends > moment]
        if len(later) == 0:
            break
        pairs.append((float(moment), float(later[0] - moment)))
    return pairs


def edge_delays(t, cause, effect, cause_level, effect_level, cause_rising=True,
                effect_rising=True, start=0.0, limit=None):
    """Delay from each crossing of cause after start to the next crossing of effect.

    A cause crossing whose next effect crossing comes later than limit is an error, and the
    cause crossings after the effect's last one are left out.
    """
    pairs = _next_after(crossings(t, cause, cause_level, cause_rising),
                        crossings(t, effect, effect_level, effect_rising), start)
    for moment, delay in pairs:
        if limit is not None and delay > limit:
            raise MeasureError(f"no effect crossing within {limit:g} s of the cause at {moment:g} s")
    delays = [delay for _, delay in pairs]
    if not delays:
        raise MeasureError(f"no cause crossing after {start:g} s is followed by an effect crossing")
    return np.array(delays)


def pulse_widths(t, v, level, start=0.0, least=1, high=True):
    """Widths of the whole pulses of v above level (below it, high=False) that begin after start."""
    widths = [width for _, width in _next_after(crossings(t, v, level, rising=high),
                                                crossings(t, v, level, rising=not high), start)]
    if len(widths) < max(least, 1):
        raise MeasureError(f"{len(widths)} whole pulses {'above' if high else 'below'} {level:g} "
                           f"after {start:g} s, at least {max(least, 1)} needed")
    return np.array(widths)


def shortest_pulse(t, v, level, start=0.0, least=2):
    """Width of the shortest whole pulse of v above level that begins after start."""
    return float(np.min(pulse_widths(t, v, level, start, least)))


def cycle_pulses(t, v, level, first, period, count):
    """Width of the one whole pulse of v above level that rises in each of count cycles.

    Cycle k runs from half a period before first + k period to half a period after it. A cycle
    with no pulse rising in it, or with two, fails.
    """
    if count < 1 or not period > 0:
        raise MeasureError(f"{count} cycles of {period:g} s are not a record")
    pairs = _next_after(crossings(t, v, level, True), crossings(t, v, level, False), 0.0)
    widths = []
    for k in range(count):
        begin = first + (k - 0.5) * period
        inside = [width for moment, width in pairs if begin <= moment < begin + period]
        if len(inside) != 1:
            raise MeasureError(f"cycle {k} from {begin:g} s holds {len(inside)} whole pulses, one is needed")
        widths.append(inside[0])
    return np.array(widths)


def charge_linearity(skews, charges, inner):
    """Pump gain (A) over every skew and over those within inner of zero, the line's charge (C) at
    zero skew, and the charges' largest distance (C) from that line.

    skews are the feedback edge less the reference edge (s, positive while the reference leads),
    one for each charge into VCTRL. A dead zone flattens the charge around zero, so that the inner
    gain falls below the whole one. UP and DN acting the wrong way make the gain negative and fail.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape:
        raise MeasureError(f"{skews.size} skews and {charges.size} charges do not pair up")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("a skew or charge is not finite")
    near = np.abs(skews) <= inner
    if len(set(skews[near])) < 3 or skews[near].min() >= 0 or skews[near].max() <= 0:
        raise MeasureError(f"three skews or more within {inner:g} s, on both sides of zero, are needed")
    if skews[~near].size == 0 or skews[~near].min() >= 0 or skews[~near].max() <= 0:
        raise MeasureError(f"skews beyond {inner:g} s on both sides are needed")
    gain, offset = np.polyfit(skews, charges, 1)
    if gain <= 0:
        raise MeasureError(f"the charge falls as the reference leads ({gain * 1e6:.1f} uA): "
                           f"UP and DN act the wrong way")
    inner_gain = np.polyfit(skews[near], charges[near], 1)[0]
    residual = float(np.max(np.abs(charges - (gain * skews + offset))))
    return float(gain), float(inner_gain), float(offset), residual


def turn_on_times(t, control, current, level, full, start=0.0, fraction=0.9):
    """Delay from each rising crossing of control after start until current first reaches
    fraction of full, inside the same pulse of control. A pulse in which it never does fails.
    """
    if not full > 0 or not 0 < fraction <= 1:
        raise MeasureError(f"a full current of {full:g} A and a fraction of {fraction:g} are not a target")
    t, current = _pair(t, current)
    target = fraction * full
    pulses = _next_after(crossings(t, control, level, True), crossings(t, control, level, False), start)
    if not pulses:
        raise MeasureError(f"no whole pulse of the control after {start:g} s")
    delays = []
    for moment, width in pulses:
        inside = np.nonzero((t >= moment) & (t <= moment + width) & (current >= target))[0]
        if len(inside) == 0:
            raise MeasureError(f"the current stays below {target:g} A in the pulse at {moment:g} s")
        k = inside[0]
        reached = t[k] if k == 0 or current[k - 1] >= target else \
            t[k - 1] + (target - current[k - 1]) / (current[k] - current[k - 1]) * (t[k] - t[k - 1])
        delays.append(float(max(reached, moment) - moment))
    return np.array(delays)


def transition_times(t, v, low, high, rising=True, start=0.0):
    """Time of each edge after start from low to high (rising) or from high to low (falling)."""
    if not high > low:
        raise MeasureError(f"the high level {high:g} is not above the low level {low:g}")
    times = [gap for _, gap in _next_after(crossings(t, v, low if rising else high, rising),
                                           crossings(t, v, high if rising else low, rising), start)]
    if not times:
        raise MeasureError(f"no whole {'rising' if rising else 'falling'} edge after {start:g} s")
    return np.array(times)


def edge_chain(t, signals, levels, start=0.0):
    """Delay of each stage of a chain, walking back from each last-stage rising edge after start.

    signals run from the chain's input to its output. From each rising crossing of the last
    signal, the latest crossing of the signal before it, in either direction, is taken as its
    cause, and so on to the input. Returns one array a stage, each with one delay an edge.
    """
    if len(signals) < 2 or len(levels) != len(signals):
        raise MeasureError(f"{len(signals)} signals and {len(levels)} levels given")
    every = [np.sort(np.concatenate((crossings(t, signal, level, True),
                                     crossings(t, signal, level, False))))
             for signal, level in zip(signals, levels)]
    finals = crossings(t, signals[-1], levels[-1], True)
    finals = finals[finals >= start]
    if len(finals) == 0:
        raise MeasureError(f"no rising edge of the last signal after {start:g} s")
    delays = [[] for _ in signals[1:]]
    for final in finals:
        moment = final
        for stage in range(len(signals) - 2, -1, -1):
            earlier = every[stage][every[stage] < moment]
            if len(earlier) == 0:
                raise MeasureError(f"stage {stage} has no crossing before {moment:g} s")
            delays[stage].append(float(moment - earlier[-1]))
            moment = earlier[-1]
    return [np.array(stage) for stage in delays]


def ac_capacitance(frequency, susceptance_current):
    """Capacitance (F) from the imaginary part of a current driven by a 1 V AC source."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(susceptance_current, dtype=float)
    if frequency.shape != current.shape or np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive and match the currents")
    values = current / (2 * np.pi * frequency)
    if np.any(values <= 0):
        raise MeasureError("the load is not capacitive at every frequency")
    return float(np.median(values))


def value_at(x, y, at):
    """y at x = at, interpolated linearly; at must lie inside x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2:
        raise MeasureError("x and y must match and hold at least two points")
    if not np.all(np.diff(x) > 0):
        raise MeasureError("x must increase")
    if not x[0] - 1e-12 <= at <= x[-1] + 1e-12:
        raise MeasureError(f"{at:g} is outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def sensitivity(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError("a slope needs at least two distinct x values with matching y")
    return float(np.polyfit(x, y, 1)[0])


def spread_pct(values):
    """Largest less least value, in percent of their mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.mean(values) == 0:
        raise MeasureError("a spread needs at least two values with a nonzero mean")
    return float(100 * (np.max(values) - np.min(values)) / np.mean(values))


def crossing_skew(t, a, b, level, start=0.0):
    """For each crossing of a after start, its time less that of the nearest opposite crossing of b."""
    skews = []
    for rising in (True, False):
        own = crossings(t, a, level, rising)
        other = crossings(t, b, level, not rising)
        own = own[own >= start]
        if len(other) == 0:
            continue
        for moment in own:
            nearest = other[np.argmin(np.abs(other - moment))]
            skews.append(float(moment - nearest))
    if not skews:
        raise MeasureError(f"no pair of opposite crossings after {start:g} s")
    return np.array(skews)


def input_capacitance(t, voltage, current, frequency, start, stop):
    """Capacitance (F) of a pin from the fundamental of the current its source delivers.

    current flows out of the source's positive terminal into the pin, which ngspice reports
    with the opposite sign, so it is passed here as ngspice gives it. Harmonics up to the third
    are fitted with the fundamental.
    """
    t, voltage = _pair(t, voltage)
    t, current = _pair(t, current)
    inside = (t >= start) & (t <= stop)
    tones = [frequency, 2 * frequency, 3 * frequency]
    drive = tone_fit(t[inside], voltage[inside], tones, order=0)[0]
    flow = -tone_fit(t[inside], current[inside], tones, order=0)[0]
    half_swing = np.ptp(voltage[inside]) / 2
    if not half_swing > 0 or abs(drive) < 0.5 * half_swing:
        raise MeasureError("the pin's voltage is not mainly a sine at the frequency")
    return float((flow / drive).imag / (2 * np.pi * frequency))


def lag_after(t, clock, signal, clock_level, signal_level, start=0.0):
    """For each crossing of signal after start, in either direction, the time since the latest
    rising crossing of clock."""
    edges = crossings(t, clock, clock_level, True)
    changes = np.sort(np.concatenate((crossings(t, signal, signal_level, True),
                                      crossings(t, signal, signal_level, False))))
    changes = changes[changes >= start]
    lags = []
    for moment in changes:
        earlier = edges[edges < moment]
        if len(earlier):
            lags.append(float(moment - earlier[-1]))
    if not lags:
        raise MeasureError(f"no change of the signal after a clock edge after {start:g} s")
    return np.array(lags)


def logic_level(t, v, start, stop, vdd, margin=0.2):
    """1 or 0 for a CMOS signal that stays within margin of VDD or VSS from start to stop, None between."""
    if not 0 < margin < 0.5:
        raise MeasureError(f"margin must lie between 0 and half the supply, not {margin}")
    t, v = _pair(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples between {start:g} and {stop:g} s")
    highest, lowest = float(np.max(v[inside])), float(np.min(v[inside]))
    if lowest >= (1 - margin) * vdd:
        return 1
    if highest <= margin * vdd:
        return 0
    return None


def division_ratio(counts, least=3):
    """The clock cycles in every output cycle when they are all equal (a divided or locked output),
    else None (an output that runs free of its clock)."""
    if len(counts) < least:
        raise MeasureError(f"{len(counts)} output cycles, at least {least} are needed")
    return int(counts[0]) if all(count == counts[0] for count in counts) else None


# regulated rail

def complex_response(freq, values, what, least):
    """Frequencies and a complex response of the same shape, at least `least` points, all finite."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.shape != values.shape or freq.size < least:
        raise MeasureError(f"frequency and {what} differ in shape ({freq.shape} and {values.shape})")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the {what} holds a value that is not a number")
    return freq, values

def rejection_db(freq, transfer, at):
    """Supply rejection (dB) at a frequency, from the transfer of the supply to the rail."""
    freq, transfer = complex_response(freq, transfer, "transfer", 2)
    gain = abs(at_frequency(freq, transfer, at))
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"the rail's transfer at {at:g} Hz is {gain!r}")
    return float(-20 * np.log10(gain))


def phase_margin(freq, loop):
    """Crossover frequency and phase margin (degrees) of a loop gain, taken so that it is positive
    and real at the lowest frequency.

    Where the gain falls through 1 more than once, the least margin is returned with the frequency
    at which it occurs.
    """
    freq, loop = complex_response(freq, loop, "loop gain", 3)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("the frequencies must be positive and increase")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {freq[0]:g} Hz, below 1")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.0f} degrees at {freq[0]:g} Hz, "
                           "not near 0: the feedback's sign is wrong")
    level = np.log(magnitude)
    falls = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if len(falls) == 0:
        raise MeasureError(f"the loop gain does not fall through 1 below {freq[-1]:g} Hz")
    found = []
    axis = np.log(freq)
    for index in falls:
        fraction = level[index] / (level[index] - level[index + 1])
        crossing = axis[index] + fraction * (axis[index + 1] - axis[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((180.0 + angle, float(np.exp(crossing))))
    margin, at = min(found)
    return at, float(margin)


def density_at(freq, spectrum, at):
    """A noise density interpolated at a frequency on log-log axes."""
    freq = np.asarray(freq, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if freq.shape != spectrum.shape or freq.size < 2:
        raise MeasureError("frequency and noise density differ in shape")
    if np.any(~np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise MeasureError("the noise density holds a value that is not a positive number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("the frequencies must be positive and increase")
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(spectrum))))


def saturation_margin(vds, vdsat):
    """Vds - Vdsat of a device, either polarity, as magnitudes of matching sign."""
    vds, vdsat = float(vds), float(vdsat)
    if not (np.isfinite(vds) and np.isfinite(vdsat)):
        raise MeasureError(f"Vds {vds!r} or Vdsat {vdsat!r} is not a number")
    if vds * vdsat < 0:
        raise MeasureError(f"Vds {vds:g} and Vdsat {vdsat:g} differ in sign")
    return abs(vds) - abs(vdsat)


def final_error_pct(t, v, reference, window):
    """The mean of v over the last window, in percent away from reference."""
    t, v = _pair(t, v)
    if not reference > 0:
        raise MeasureError(f"the reference must be positive, not {reference}")
    if not 0 < window < t[-1] - t[0]:
        raise MeasureError(f"the window {window:g} s does not fit the data")
    final = time_mean(t, v, t[-1] - window, t[-1])
    return float(100 * (final - reference) / reference)
