import numpy as np

from elvox import decks, measure, model
from elvox.decks import BenchError

UNCALIBRATED_CODE = 4

NEEDS = {
    "ring": ("_curves", "_channel", "_reaching", "_kvco", "_vlock"),
    "pump": ("_icp", "_levels", "_sides"),
    "pushing": ("_push",),
    "spur": ("_reset_s",),
}


def earlier_figures(results):
    """The figures this step takes from earlier steps, or BenchError naming what is missing."""
    figures = {}
    for name, keys in NEEDS.items():
        if name not in results:
            raise BenchError(f"loopmodel needs the {name} step, which has not run")
        missing = [key for key in keys if key not in results[name]]
        if missing:
            raise BenchError(f"loopmodel needs {' '.join(missing)} from the {name} step")
        figures.update({key: results[name][key] for key in keys})
    return figures


def loop_params(filter_values, figures, band, code):
    icp = {int(k): float(v) for k, v in figures["_icp"].items()}
    if code not in icp:
        raise BenchError(f"the pump step has no current for ICP code {code}")
    if band not in figures["_kvco"] or band not in figures["_vlock"]:
        raise BenchError(f"the ring step gives no Kvco or lock voltage for reaching band {band}")
    channel = figures["_channel"]
    return model.LoopParams(icp=icp[code], r1=filter_values["r1"], c1=filter_values["c1"],
                            c2=filter_values["c2"], r3=filter_values["r3"],
                            c3=filter_values["c3"], c_load=float(channel["c_fast"]),
                            r_ch=float(channel["r_ch"]), c_ch=float(channel["c_ch"]),
                            kvco=float(figures["_kvco"][band]))


def pump_sides(figures, code, vctrl):
    """UP and DN currents (A) at an ICP code and VCTRL, from the pump step's sweep."""
    sides = figures["_sides"]
    try:
        levels = np.asarray(sides["vctrl"], dtype=float)
        up = np.asarray(sides["up"][code], dtype=float)
        down = np.asarray(sides["down"][code], dtype=float)
    except KeyError as missing:
        raise BenchError(f"the pump step's sweep has no {missing} for ICP code {code}") from None
    measure.pump_mismatch(up, down)
    if levels.shape != up.shape or np.any(np.diff(levels) <= 0):
        raise BenchError("the pump step's VCTRL levels do not rise one to a current")
    if not levels[0] <= vctrl <= levels[-1]:
        raise BenchError(f"VCTRL {vctrl:.3f} V is outside the pump's sweep "
                         f"({levels[0]:.2f} to {levels[-1]:.2f} V)")
    return float(np.interp(vctrl, levels, up)), float(np.interp(vctrl, levels, down))


def mismatch_figures(params, figures, band, code):
    """Mismatch (%), static phase offset (ps) and reference spur (dBc) of a band in lock."""
    up, down = pump_sides(figures, code, float(figures["_vlock"][band]))
    reset = float(figures["_reset_s"])
    _, spur = model.mismatch_spur(params, up, down, reset)
    return (100 * (up - down) / ((up + down) / 2), model.static_offset(up, down, reset) * 1e12,
            spur)


def loop_figures(filter_values, figures, logic):
    """The printed loop figures from the filter's values and the earlier steps' figures."""
    curve = model.TuningCurve(figures["_curves"])
    levels = figures["_levels"]
    reaching = [int(band) for band in figures["_reaching"]]
    if not reaching:
        raise BenchError("no band reaches 4.0 GHz, so the loop has no bandwidth to give")

    # bandwidth and peaking are the gain bench's; the calibrated code still sets these figures
    printed = {key: [] for key in ("icp_code", "icp_mismatch_lock_pct", "static_offset_ps")}
    jitter = []
    spurs = []
    calibrated_params = {}
    for band in reaching:
        uncalibrated = loop_params(filter_values, figures, band, UNCALIBRATED_CODE)
        code = int(logic.calibrate(curve, uncalibrated, levels, band))
        calibrated = loop_params(filter_values, figures, band, code)
        printed["icp_code"].append(code)
        jitter.append(model.supply_jitter_ps(calibrated, figures["_push"]))
        mismatch, offset, spur = mismatch_figures(calibrated, figures, band, code)
        printed["icp_mismatch_lock_pct"].append(round(mismatch, 3))
        printed["static_offset_ps"].append(round(offset, 3))
        spurs.append(spur)
        calibrated_params[band] = calibrated

    # the plant takes Kvco from the curves, so any reaching band's params serve the cold start
    vmid = levels["vmid"]
    nearest = min(reaching, key=lambda band: abs(figures["_vlock"][band] - vmid))
    start = logic.cold_start(curve, loop_params(filter_values, figures, nearest,
                                                UNCALIBRATED_CODE), levels)
    printed["supply_jitter_ps"] = round(max(jitter), 3)
    printed["spur_model_dbc"] = round(max(spurs), 2)

    # A cold start that ends in a failed state (a GAIN_FAIL, say) is the logic doing its job, so
    # it is printed as not locked and its lock time, which it does not have, is left out.
    locked = start.get("lock_time_s") is not None
    printed["cold_start_locked"] = int(locked)
    if locked:
        printed["lock_time_us"] = round(start["lock_time_s"] * 1e6, 3)
        for part, seconds in start["parts_s"].items():
            printed[f"lock_{part}_us"] = round(seconds * 1e6, 3)
    else:
        print(f"cold start did not lock: {start}", flush=True)
    printed["r1_kohm"] = round(filter_values["r1"] / 1e3, 4)
    printed["c1_pf"] = round(filter_values["c1"] * 1e12, 3)
    printed["_filter"] = dict(filter_values)
    printed["_params"] = calibrated_params
    return printed


def loopmodel(corner, results):
    figures = earlier_figures(results)
    table = decks.run(corner, "lpf", params={"vbias": f"{figures['_levels']['vmid']:.4f}"},
                      scale="frequency")
    filter_values = measure.filter_values(table)

    # imported here so that the model bench loads without the logic's simulator
    from elvox import logic
    return loop_figures(filter_values, figures, logic)
