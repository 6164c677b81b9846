import numpy as np

from elvox import decks, measure
from elvox.decks import BenchError

F_REF = 125e6
CODES = range(8)
HOLD_LEVELS = ("vmidl", "vmid", "vmidh")

# the pump deck's staircase: 16 segments (code, then UP or DN), 7 levels of VCTRL in each
SEGMENT = 3.5e-6
LEVEL_TIME = 500e-9
VCTRL_LEVELS = np.array([0.30, 0.40, 0.50, 0.55, 0.60, 0.70, 0.80])
SAMPLE_START = 380e-9
SAMPLE_STOP = 495e-9
UNIT_ICP = 45e-6

# the spur is read over whole reference cycles once the pump's loops have settled
SPUR_START = 8e-9
SPUR_PHASE_TOLERANCE = 5e-12


def staircase(t, current, segment):
    """Mean current at each VCTRL level of one segment, from the settled end of each level."""
    begin = segment * SEGMENT
    return np.array([
        measure.time_mean(t, current, begin + k * LEVEL_TIME + SAMPLE_START,
                          begin + k * LEVEL_TIME + SAMPLE_STOP)
        for k in range(len(VCTRL_LEVELS))
    ])


def pump(corner, results):
    table = decks.run(corner, "pump")
    t = measure.column(table, "time")
    current = measure.column(table, "i(vctrl)")
    vctrl = measure.column(table, "v(vctrl)")
    if not np.allclose(staircase(t, vctrl, 0), VCTRL_LEVELS, atol=1e-4):
        raise BenchError("the pump deck's VCTRL staircase is not the one this step reads")

    end = t[-1]
    levels = {name: measure.time_mean(t, measure.column(table, f"v({name})"), end - SEGMENT, end)
              for name in HOLD_LEVELS}

    currents = {}
    mismatches = []
    sides = {"vctrl": VCTRL_LEVELS.copy(), "up": {}, "down": {}}
    for code in CODES:
        # UP drives current into the forcing source, DN draws it out
        up = staircase(t, current, 2 * code)
        down = -staircase(t, current, 2 * code + 1)
        least = min(np.min(up), np.min(down))
        if least < 0.5 * UNIT_ICP * (6 + code):
            raise BenchError(f"code {code} gives {least * 1e6:.1f} uA, so the pump or its bias is off")
        mismatches.append(measure.largest_magnitude(measure.pump_mismatch(up, down)))
        currents[code] = float(np.interp(levels["vmid"], VCTRL_LEVELS, (up + down) / 2))
        sides["up"][code] = up
        sides["down"][code] = down

    return {
        "vmidl_v": round(levels["vmidl"], 4),
        "vmid_v": round(levels["vmid"], 4),
        "vmidh_v": round(levels["vmidh"], 4),
        "icp_ua": [round(currents[code] * 1e6, 2) for code in CODES],
        "icp_mismatch_pct": [round(100 * value, 3) for value in mismatches],
        "_levels": levels,
        "_icp": currents,
        "_sides": sides,
    }


def spur_kvco(kvco):
    """The largest of the reaching bands' Kvco, so that the spur is the worst of theirs."""
    return max(kvco.values())


def spur(corner, results):
    ring = results.get("ring", {})
    if not ring.get("_kvco") or "_load_f" not in ring:
        raise BenchError("the ring's Kvco and VTUNE load are missing: the ring step must run first")
    levels = results.get("pump", {}).get("_levels")
    if not levels:
        raise BenchError("the hold levels are missing: the pump step must run first")
    kvco = spur_kvco(ring["_kvco"])

    params = {"vmid": f"{levels['vmid']:.5f}", "vtune_load": f"{ring['_load_f']:.4g}"}
    table = decks.run(corner, "spur", params=params)
    t = measure.column(table, "time")

    # the two clock paths are copies, so a phase error means one of them is broken
    half = corner.vdd / 2
    _, errors = measure.phase_errors(t, measure.column(table, "v(ref_ck)"),
                                     measure.column(table, "v(fb_ck)"), half)
    if np.max(np.abs(errors)) > SPUR_PHASE_TOLERANCE:
        raise BenchError(f"the clocks are {np.max(np.abs(errors)) * 1e12:.1f} ps apart, not in lock")

    # both sides are on for the reset width, the later side's pulse when one path leads a little
    reset = min(float(np.median(measure.pulse_widths(t, measure.column(table, f"v({side})"), half,
                                                     SPUR_START, least=2)))
                for side in ("up", "dn"))

    ripple = measure.tone_amplitude(t, measure.column(table, "v(vtune)"), F_REF, SPUR_START)
    return {
        "vtune_ripple_mv": round(ripple * 1e3, 5),
        "spur_dbc": round(measure.reference_spur_dbc(kvco, ripple, F_REF), 2),
        "pfd_reset_ps": round(reset * 1e12, 2),
        "_reset_s": reset,
    }
