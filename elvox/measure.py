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
