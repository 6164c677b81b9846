import bisect
import math
from dataclasses import dataclass, replace

import numpy as np

from elvox import measure
from elvox.measure import MeasureError

SUPPLY_SINE_V = 0.01
SUPPLY_SWEEP_HZ = (100e3, 50e6)
LOW_PUSH_HZ = 3e6
PUMP_UNIT_CODES = 6


@dataclass(frozen=True)
class LoopParams:
    icp: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    c_load: float
    kvco: float
    n: int = 32
    f_ref: float = 125e6
    r_ch: float = 0.0
    c_ch: float = 0.0

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def c_tune(self):
        return self.c3 + self.c_load

    @property
    def channel(self):
        """True when the varactors' channel nodes are a node of their own behind R_ch."""
        return self.c_ch > 0


def pump_current(unit_icp, code):
    """Pump current at an ICP code, from its value at code 4."""
    return unit_icp * (PUMP_UNIT_CODES + code) / (PUMP_UNIT_CODES + 4)


# filter

def filter_equations(p):
    """A and b of dx/dt = A x + b i for x = (V(zero), VCTRL, VTUNE[, V(channel)]) and pump current i.

    The last node is the one that tunes the oscillator: the channel node when the params have one,
    else VTUNE.
    """
    if p.c_ch < 0 or (p.channel and p.r_ch <= 0):
        raise MeasureError(f"the channel needs a positive R_ch and C_ch, not {p.r_ch} and {p.c_ch}")
    g1 = 1.0 / p.r1
    g3 = 1.0 / p.r3
    gch = 1.0 / p.r_ch if p.channel else 0.0
    size = 4 if p.channel else 3
    a = np.zeros((size, size))
    a[0, :2] = [-g1 / p.c1, g1 / p.c1]
    a[1, :3] = [g1 / p.c2, -(g1 + g3) / p.c2, g3 / p.c2]
    a[2, 1:3] = [g3 / p.c_tune, -(g3 + gch) / p.c_tune]
    if p.channel:
        a[2, 3] = gch / p.c_tune
        a[3, 2:] = [gch / p.c_ch, -gch / p.c_ch]
    b = np.zeros(size)
    b[1] = 1.0 / p.c2
    return a, b


def impedance(p, f):
    """Transimpedance from pump current to the node that tunes the oscillator."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    tune_admittance = s * p.c_tune
    if p.channel:
        tune_admittance = tune_admittance + 1.0 / (p.r_ch + 1.0 / (s * p.c_ch))
    zero_branch = p.r1 + 1.0 / (s * p.c1)
    pole_branch = p.r3 + 1.0 / tune_admittance
    z_ctrl = 1.0 / (s * p.c2 + 1.0 / zero_branch + 1.0 / pole_branch)
    z_tune = z_ctrl / (1.0 + p.r3 * tune_admittance)
    if p.channel:
        return z_tune / (1.0 + s * p.r_ch * p.c_ch)
    return z_tune


def _phi(rate, t):
    """Integral of exp(rate s) over 0 <= s <= t."""
    x = rate * t
    if abs(x) < 1e-6:
        return t * (1.0 + x / 2.0)
    return math.expm1(x) / rate


def _psi(rate, t):
    """Integral of _phi(rate, s) over 0 <= s <= t."""
    x = rate * t
    if abs(x) < 1e-4:
        return t * t / 2.0 * (1.0 + x / 3.0)
    return (_phi(rate, t) - t) / rate


class Modes:
    """The filter in its eigenbasis, where each mode relaxes on its own.

    The network is passive RC, so the rates are real and one of them is zero (charge is kept).
    """

    def __init__(self, p):
        a, b = filter_equations(p)
        rates, vectors = np.linalg.eig(a)
        self.rates = rates.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ b
        self.tuning = self.vectors[-1]

    def areas(self, t):
        """Integral of each mode's free response over 0 <= s <= t, per unit start value."""
        return np.array([_phi(rate, t) for rate in self.rates])


# sampled loop

def open_loop(p, f):
    """Open-loop gain of the loop sampled at f_ref, from reference edge error to feedback edge time.

    A charge Icp e enters the filter at each reference edge, and the feedback edge moves by
    T Kvco / N times the integral of the tuning node over the following period.
    """
    modes = Modes(p)
    t = p.period
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * t)
    residues = modes.tuning * modes.areas(t) * modes.drive
    poles = np.exp(modes.rates * t)
    charge_to_area = sum(r * z / (z - pole) for r, pole in zip(residues, poles))
    return p.icp * p.kvco * t / p.n * charge_to_area / (z - 1.0)


def open_loop_continuous(p, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return p.icp * p.kvco * impedance(p, f) / (p.n * s)


def jitter_transfer(p, f, continuous=False):
    gain = open_loop_continuous(p, f) if continuous else open_loop(p, f)
    return gain / (1.0 + gain)


def error_transfer(p, f, continuous=False):
    gain = open_loop_continuous(p, f) if continuous else open_loop(p, f)
    return 1.0 / (1.0 + gain)


def closed_loop_poles(p):
    """Roots of 1 + L(z) = 0."""
    modes = Modes(p)
    t = p.period
    residues = modes.tuning * modes.areas(t) * modes.drive * p.icp * p.kvco * t / p.n
    poles = np.exp(modes.rates * t)

    # (z - 1) prod(z - p_k) + z sum(r_k prod_{j != k}(z - p_j))
    denominator = np.poly(np.append(poles, 1.0))
    numerator = np.zeros(1)
    for k, residue in enumerate(residues):
        others = np.poly(np.delete(poles, k))
        numerator = np.polyadd(numerator, residue * np.polymul([1.0, 0.0], others))
    return np.roots(np.polyadd(denominator, numerator))


def stable(p):
    return bool(np.all(np.abs(closed_loop_poles(p)) < 1.0))


def _grid(p, points=4000):
    return np.logspace(3, np.log10(0.499 * p.f_ref), points)


def closed_loop(p, continuous=False):
    """Bandwidth (Hz, where the jitter transfer falls 3 dB) and peaking (dB) of the loop."""
    if not continuous and not stable(p):
        raise MeasureError(f"the sampled loop is unstable (poles {closed_loop_poles(p)})")
    f = _grid(p)
    gain_db = 20 * np.log10(np.abs(jitter_transfer(p, f, continuous)))
    peak = int(np.argmax(gain_db))
    below = np.flatnonzero(gain_db[peak:] < -3.0)
    if len(below) == 0:
        raise MeasureError(f"the jitter transfer stays above -3 dB up to {f[-1]:.4g} Hz")
    upper = peak + int(below[0])

    # bisection between the grid points on either side of -3 dB
    low, high = f[upper - 1], f[upper]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if 20 * math.log10(abs(jitter_transfer(p, middle, continuous))) < -3.0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), float(gain_db[peak])


def unity_gain(p, continuous=False):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    f = _grid(p)
    magnitude = np.abs(open_loop_continuous(p, f) if continuous else open_loop(p, f))
    crossing = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if len(crossing) == 0:
        raise MeasureError("the open-loop gain never crosses unity")
    k = int(crossing[0])
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    f_unity = f[k] * (f[k + 1] / f[k]) ** fraction
    gain = open_loop_continuous(p, f_unity) if continuous else open_loop(p, f_unity)
    return float(f_unity), float(180.0 + np.degrees(np.angle(gain)))


def phase_step(p, error0_s, cycles):
    """Phase error (feedback edge less reference edge, s) at each reference edge after a step."""
    modes = Modes(p)
    t = p.period
    decay = np.exp(modes.rates * t)
    area = modes.tuning * modes.areas(t)
    seconds_per_area = p.kvco * t / p.n

    state = np.zeros(len(modes.rates))
    error = float(error0_s)
    errors = []
    for _ in range(int(cycles)):
        errors.append(error)
        state = state + modes.drive * p.icp * error
        error -= seconds_per_area * float(area @ state)
        state = state * decay
    return np.array(errors)


# pump mismatch

def _check_pump(up, down, reset):
    for name, value in (("UP current", up), ("DN current", down), ("reset width", reset)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value!r} must be positive and finite")


def static_offset(up, down, reset):
    """Phase error (s, feedback edge less reference edge) that a mismatched pump holds in lock.

    Both sides are on for the detector's reset width at every edge. In lock the net charge of a
    cycle is zero, so the weaker side must stay on longer, and its lead is the offset.
    """
    _check_pump(up, down, reset)
    return reset * (down - up) / min(up, down)


def pump_tone(up, down, reset, f_ref):
    """Amplitude (A) of the pump current's component at f_ref in lock.

    UP is on from the reference edge and DN from the feedback edge, and both end one reset width
    after the later of the two.
    """
    error = static_offset(up, down, reset)
    end = max(error, 0.0) + reset
    w = 2 * np.pi * f_ref

    def pulse(start, stop):
        return (np.exp(-1j * w * start) - np.exp(-1j * w * stop)) / (1j * w)

    return float(2 * f_ref * abs(up * pulse(0.0, end) - down * pulse(error, end)))


def mismatch_spur(p, up, down, reset):
    """Tuning-node ripple (V) and reference spur (dBc) that the pump's mismatch gives in lock."""
    ripple = pump_tone(up, down, reset, p.f_ref) * float(abs(impedance(p, p.f_ref)))
    if ripple == 0.0:
        raise MeasureError("the pump's sides are equal, so the mismatch gives no spur to print")
    return ripple, measure.reference_spur_dbc(p.kvco, ripple, p.f_ref)


# supply pushing

def oscillator_pushing(push, f):
    """The ring's pushing (Hz/V, by magnitude) for a supply ripple at frequencies f.

    Up to LOW_PUSH_HZ it is the whole shift of a supply step, every path moving together
    (low_hz_per_v). From the lowest tone up it is the tones' figures (tones_hz_per_v at tone_hz),
    interpolated in log frequency between tones and held beyond the highest. Between LOW_PUSH_HZ
    and the lowest tone neither was measured, so the largest of the step's and every tone's
    figure is taken there.
    """
    try:
        low = abs(float(push["low_hz_per_v"]))
        tones = np.asarray(push["tone_hz"], dtype=float)
        sizes = np.abs(np.asarray(push["tones_hz_per_v"], dtype=complex))
    except KeyError as missing:
        raise MeasureError(f"pushing figure {missing} is missing") from None
    if tones.ndim != 1 or tones.size < 1 or tones.shape != sizes.shape:
        raise MeasureError(f"{tones.size} tones for {sizes.size} tone pushings")
    if not (np.all(np.isfinite(tones)) and np.all(np.isfinite(sizes)) and np.isfinite(low)):
        raise MeasureError("the ring's pushing needs finite figures")
    if np.any(np.diff(tones) <= 0) or tones[0] < LOW_PUSH_HZ:
        raise MeasureError(f"the tones {tones.tolist()} Hz must rise from {LOW_PUSH_HZ:g} Hz up")

    f = np.asarray(f, dtype=float)
    found = np.interp(np.log(f), np.log(tones), sizes)
    found = np.where(f < tones[0], max(low, float(np.max(sizes))), found)
    return np.where(f <= LOW_PUSH_HZ, low, found)


def supply_jitter_terms(p, push, f):
    """Peak-to-peak jitter (s) of each supply path for the supply sine at frequencies f."""
    try:
        path = abs(float(push["path_s_per_v"]))
        buffer = abs(float(push["buf_s_per_v"]))
    except KeyError as missing:
        raise MeasureError(f"pushing figure {missing} is missing") from None
    f = np.asarray(f, dtype=float)
    oscillator = oscillator_pushing(push, f)
    f_out = p.n * p.f_ref
    swing = 2 * SUPPLY_SINE_V

    # a free-running oscillator moved by K A at fm wanders K A / (2 pi fm) cycles
    free_running = oscillator * swing / (2 * np.pi * f * f_out)
    return {
        "oscillator": free_running * np.abs(error_transfer(p, f)),
        "path": path * swing * np.abs(jitter_transfer(p, f)),
        "buffer": np.full(f.shape, buffer * swing),
    }


def supply_jitter_ps(p, push, points=400):
    """Worst peak-to-peak output jitter (ps) over the supply sweep, terms added in magnitude."""
    f = np.logspace(np.log10(SUPPLY_SWEEP_HZ[0]), np.log10(SUPPLY_SWEEP_HZ[1]), points)
    terms = supply_jitter_terms(p, push, f)
    return float(np.max(sum(terms.values())) * 1e12)


# plant

class TuningCurve:
    """Each band's measured frequency against VTUNE, held at its ends beyond the measured range."""

    def __init__(self, curves):
        self.points = {}
        for band, (vtune, frequency) in curves.items():
            vtune = np.asarray(vtune, dtype=float)
            frequency = np.asarray(frequency, dtype=float)
            if vtune.ndim != 1 or vtune.shape != frequency.shape or len(vtune) < 2:
                raise MeasureError(f"band {band}: the tuning curve needs two or more (VTUNE, f) points")
            if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
                raise MeasureError(f"band {band}: the tuning curve has a non-finite point")
            order = np.argsort(vtune)
            vtune, frequency = vtune[order], frequency[order]
            if np.any(np.diff(vtune) <= 0):
                raise MeasureError(f"band {band}: the tuning curve repeats a VTUNE value")
            self.points[int(band)] = (vtune.tolist(), frequency.tolist())
        if not self.points:
            raise MeasureError("no tuning curves given")

    @property
    def bands(self):
        return sorted(self.points)

    def _curve(self, band):
        try:
            return self.points[int(band)]
        except KeyError:
            raise MeasureError(f"no tuning curve for band {band}") from None

    def frequency(self, band, vtune):
        volts, hertz = self._curve(band)
        if vtune <= volts[0]:
            return hertz[0]
        if vtune >= volts[-1]:
            return hertz[-1]
        k = bisect.bisect_right(volts, vtune)
        share = (vtune - volts[k - 1]) / (volts[k] - volts[k - 1])
        return hertz[k - 1] + share * (hertz[k] - hertz[k - 1])

    def kvco(self, band, vtune, step=5e-3):
        """Slope of the curve (Hz/V) over VTUNE +- step."""
        return (self.frequency(band, vtune + step) - self.frequency(band, vtune - step)) / (2 * step)

    def vtune_at(self, band, target):
        """VTUNE where the band reaches target (Hz), or None when it never does."""
        volts, hertz = self._curve(band)
        for k in range(1, len(volts)):
            low, high = sorted((hertz[k - 1], hertz[k]))
            if low <= target <= high and hertz[k] != hertz[k - 1]:
                share = (target - hertz[k - 1]) / (hertz[k] - hertz[k - 1])
                return volts[k - 1] + share * (volts[k] - volts[k - 1])
        return None


class Plant:
    """Ring, divider, detector, pump and filter stepped one reference cycle at a time."""

    HOLD_LEVELS = {0: "vmid", 1: "vmidl", 2: "vmidh", 3: "vmidh"}

    def __init__(self, curve, params, levels, f_ref=125e6, n=32, vdd=1.2, currents=None,
                 headroom=0.15):
        self.curve = curve
        self.params = params
        self.levels = dict(levels)
        missing = [name for name in ("vmidl", "vmid", "vmidh") if name not in self.levels]
        if missing:
            raise MeasureError(f"hold levels missing: {' '.join(missing)}")
        self.f_ref = f_ref
        self.n = n
        self.period = 1.0 / f_ref
        self.currents = dict(currents) if currents else None
        self.compliance = (headroom, vdd - headroom)
        # the pump's charge at each reference edge at zero error, in the closed loop only
        self.offset = 0.0

        modes = Modes(params)
        self.size = len(modes.rates)
        self.rates = modes.rates.tolist()
        self.drive = modes.drive.tolist()
        self.to_modes = modes.inverse.tolist()
        self.to_nodes = modes.vectors.tolist()

        # with VCTRL driven, every other node relaxes towards it on its own network
        a, _ = filter_equations(params)
        self.held = [node for node in range(self.size) if node != 1]
        rates, vectors = np.linalg.eig(a[np.ix_(self.held, self.held)])
        rates, vectors = rates.real, vectors.real
        inverse = np.linalg.inv(vectors)
        decay = np.exp(rates * self.period)
        share = np.array([_phi(rate, self.period) for rate in rates]) / self.period
        self.hold_end = ((vectors * decay) @ inverse).tolist()
        self.hold_mean = ((vectors[-1] * share) @ inverse).tolist()

        vmid = self.levels["vmid"]
        self.nodes = [vmid] * self.size
        self.divider_phase = 0.0
        self.detector_phase = 0.0

    @property
    def vtune(self):
        return self.nodes[2]

    @property
    def tuning(self):
        """The voltage that tunes the oscillator (the channel node, or VTUNE without one)."""
        return self.nodes[-1]

    def icp(self, code):
        if self.currents is not None:
            return self.currents[int(code)]
        return pump_current(self.params.icp, code)

    def run(self, cycles, band, hold, hold_sel, icp_code):
        hold = int(hold)
        level = self.levels[self.HOLD_LEVELS[int(hold_sel) & 3]]
        icp = self.icp(icp_code)
        fb_edges = 0
        q4_edges = 0
        for _ in range(int(cycles)):
            if hold:
                mean_tuning = self._hold_cycle(level)
            else:
                mean_tuning = self._loop_cycle(icp)

            advance = self.curve.frequency(band, mean_tuning) * self.period / self.n
            before = self.divider_phase
            after = before + advance
            fb_edges += math.floor(after)
            q4_edges += math.floor(2 * after) - math.floor(2 * before)
            self.divider_phase = after - math.floor(after)

            # the detector forgets phase beyond a whole cycle (a cycle slip), and while the
            # pump is held its edges interleave, so the error seen at release is within half a cycle
            detector = self.detector_phase + advance - 1.0
            if hold:
                detector -= math.floor(detector + 0.5)
            self.detector_phase = min(1.0, max(-1.0, detector))
        return {"fb_edges": fb_edges, "q4_edges": q4_edges, "vtune": self.vtune}

    def _hold_cycle(self, level):
        """VCTRL driven to the level. C1 follows through R1, VTUNE and the channel through R3."""
        offsets = [self.nodes[node] - level for node in self.held]
        mean = level + sum(weight * offset for weight, offset in zip(self.hold_mean, offsets))
        self.nodes = [level] * self.size
        for node, row in zip(self.held, self.hold_end):
            self.nodes[node] = level + sum(weight * offset for weight, offset in zip(row, offsets))
        return mean

    def _loop_cycle(self, icp):
        """One period with the pump on for the detector's error, the filter advanced exactly."""
        error = -self.detector_phase * self.period
        current = icp if error > 0 else -icp
        low, high = self.compliance
        vctrl = self.nodes[1]
        if (current > 0 and vctrl >= high) or (current < 0 and vctrl <= low):
            current = 0.0
        width = abs(error)
        rest = self.period - width

        state = [sum(row[j] * self.nodes[j] for j in range(self.size)) for row in self.to_modes]
        area = 0.0
        for k, (m, rate) in enumerate(zip(state, self.rates)):
            m += self.drive[k] * self.offset
            forced = self.drive[k] * current
            pulse_integral = _phi(rate, width)
            pulse_end = m * math.exp(rate * width) + forced * pulse_integral
            state[k] = pulse_end * math.exp(rate * rest)
            area += self.to_nodes[-1][k] * (m * pulse_integral + forced * _psi(rate, width)
                                            + pulse_end * _phi(rate, rest))
        self.nodes = [sum(row[k] * state[k] for k in range(self.size)) for row in self.to_nodes]
        return area / self.period


def phase_response(curve, band, params, nodes, error0_s, cycles, reference_periods=None,
                   icp_code=4, offset=0.0):
    """Phase error (feedback edge less reference edge, s) at each reference edge of the closed loop.

    The plant starts from a run's own state: the filter's nodes (C1's node, VCTRL, VTUNE and, when
    the params have one, the channel node) in volts and the error at the first edge. Without a
    channel voltage the channel starts at VTUNE. reference_periods are the run's periods between
    its edges; a longer period brings the feedback edge earlier against the reference. offset is
    the pump's charge (C) into VCTRL at each reference edge at zero error, which the loop holds
    against with a static error of -offset / Icp.
    """
    nodes = [float(volts) for volts in nodes]
    size = 4 if params.channel else 3
    if len(nodes) == 3 and size == 4:
        nodes.append(nodes[2])
    if len(nodes) != size or not all(math.isfinite(volts) for volts in nodes):
        raise MeasureError(f"{size} finite filter node voltages are needed, not {nodes}")
    if not math.isfinite(error0_s) or int(cycles) < 1:
        raise MeasureError("a finite first error and one or more cycles are needed")
    periods = np.full(int(cycles), 1.0 / params.f_ref)
    if reference_periods is not None:
        measured = np.asarray(reference_periods, dtype=float)
        if measured.ndim != 1 or len(measured) < int(cycles) - 1:
            raise MeasureError(f"{measured.size} reference periods for {int(cycles)} edges")
        if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
            raise MeasureError("a reference period is not finite and positive")
        periods[:int(cycles) - 1] = measured[:int(cycles) - 1]

    level = nodes[1]
    plant = Plant(curve, params, {"vmidl": level, "vmid": level, "vmidh": level},
                  f_ref=params.f_ref, n=params.n)
    plant.nodes = nodes
    plant.offset = offset
    plant.detector_phase = -error0_s / plant.period
    errors = []
    for period in periods:
        errors.append(-plant.detector_phase * plant.period)
        plant.run(1, band, 0, 0, icp_code)
        plant.detector_phase += (period - plant.period) / plant.period
    return np.array(errors)


def paired_response(curve, band, params, nodes, firsts, cycles, reference_periods=(None, None),
                    icp_code=4, offset=0.0):
    """Half the difference of the closed loop's responses to two first errors from one state.

    firsts are the first errors of a pair of runs that share the filter's nodes when a step of the
    reference's phase reaches the detector, advanced in the first run and retarded in the second,
    and reference_periods their own periods from that edge on. Whatever the two responses share
    cancels, as it does between the runs.
    """
    if len(firsts) != 2 or len(reference_periods) != 2:
        raise MeasureError("a pair needs two first errors and two sets of reference periods")
    plus, minus = (phase_response(curve, band, params, nodes, first, cycles, periods, icp_code,
                                  offset)
                   for first, periods in zip(firsts, reference_periods))
    return (plus - minus) / 2


def gain_ratio(curve, band, params, nodes, errors, reference_periods=None, icp_code=4,
               span=(0.25, 4.0), points=33, worst_rms=0.2, offset=0.0):
    """The factor on the model's pump current whose phase response best fits a run's errors.

    The response starts from the run's own state, as in phase_response, and the fit is least
    squares over errors[1:], the cycles that step_error_pct compares. Scaling the pump current
    scales Icp R1 Kvco, the loop gain. A best fit at either end of span, or a fit that leaves an
    rms residual above worst_rms of the first error, means the record is not this loop's response.
    """
    errors = _fit_record(errors)

    def response(factor):
        scaled = replace(params, icp=params.icp * factor)
        return phase_response(curve, band, scaled, nodes, errors[0], len(errors),
                              reference_periods, icp_code, offset)

    return _fitted_gain(response, errors, span, points, worst_rms)


def paired_gain_ratio(curve, band, params, nodes, firsts, errors, reference_periods=(None, None),
                      icp_code=4, span=(0.25, 4.0), points=33, worst_rms=0.2, offset=0.0):
    """gain_ratio for a pair of runs: errors is half their difference, fitted by paired_response."""
    errors = _fit_record(errors)

    def response(factor):
        scaled = replace(params, icp=params.icp * factor)
        return paired_response(curve, band, scaled, nodes, firsts, len(errors), reference_periods,
                               icp_code, offset)

    return _fitted_gain(response, errors, span, points, worst_rms)


def _fit_record(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 3:
        raise MeasureError(f"{errors.size} phase errors, at least 3 are needed for a fit")
    if not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise MeasureError("the phase errors must be finite with a nonzero first error")
    return errors


def _fitted_gain(response, errors, span, points, worst_rms):
    def misfit(factor):
        return float(np.sum((response(factor)[1:] - errors[1:]) ** 2))

    grid = np.geomspace(span[0], span[1], points)
    costs = [misfit(factor) for factor in grid]
    best = int(np.argmin(costs))
    if best in (0, points - 1):
        raise MeasureError(f"the best loop-gain factor lies at the end of {span[0]} to {span[1]}")

    # golden section in log factor between the grid's neighbours of the best point
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = misfit(math.exp(left)), misfit(math.exp(right))
    for _ in range(40):
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = misfit(math.exp(left))
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = misfit(math.exp(right))
    factor = math.exp((low + high) / 2)

    rms = math.sqrt(misfit(factor) / (len(errors) - 1))
    if rms > worst_rms * abs(errors[0]):
        raise MeasureError(f"the best fit leaves {1e12 * rms:.1f} ps rms against a "
                           f"{1e12 * abs(errors[0]):.1f} ps first error")
    return factor
