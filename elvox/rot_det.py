from elvox import decks, measure

# phase swing a side and common mode of ph_buf's output
AMPLITUDE = 0.2
COMMON_MODE = 0.67

# reset check at 4.0 GHz: each window ends a segment of the deck's default schedule, with the
# ROT that the segment must leave
RESET_WINDOWS = (
    ("forward", 5e-9, 6e-9, 1),
    ("stopped_enabled", 9e-9, 10e-9, 0),
    ("reset", 11.5e-9, 12e-9, 0),
    ("stopped_after_reset", 15e-9, 16e-9, 0),
    ("restarted", 21e-9, 22e-9, 1),
    ("reverse", 29e-9, 30e-9, 0),
)

STOPPED_WINDOW = (8e-9, 15.5e-9)

# upper mode: the lower mode runs first, RING_EN falls and rises, then the ring runs in the
# 135-degree mode until the end
UPPER_FREQUENCIES = (8.0e9, 8.6e9, 9.1e9)
UPPER_LAG = 135
UPPER_SCHEDULE = {"off1": "7n", "on1": "8n", "off2": "100n", "on2": "101n", "start3": "100n",
                  "stop3": "100.5n", "start2": "8.5n", "stop2": "100n", "tstop": "30n"}
LOWER_WINDOW = (4e-9, 6e-9)
UPPER_WINDOW = (18e-9, 30e-9)
ROT_WINDOW = (26e-9, 30e-9)
THRESHOLD = 0.05


def level_text(level):
    return "between" if level is None else str(level)


def rot_level(table, vdd, start, stop):
    return measure.logic_level(measure.column(table, "time"), measure.column(table, "v(rot)"),
                               start, stop, vdd)


def divider(table, start, stop):
    """Clock cycles per cycle of the first divider's output (None when it runs free) and its frequency."""
    t = measure.column(table, "time")
    clock = measure.column(table, "v(ph0p,ph0n)")
    output = measure.column(table, "v(ck2p,ck2n)")
    # a free-running output is not tied to the clock's edges, so its coverage of the window is not asked
    counts, _ = measure.count_ratio(t, clock, output, start, stop, THRESHOLD)
    inside = (t >= start) & (t <= stop)
    return measure.division_ratio(counts), measure.frequency(t[inside], output[inside])


def reset_check(corner, results):
    params = {"amp": f"{AMPLITUDE}", "cm": f"{COMMON_MODE}"}
    table = decks.run(corner, "rot_det", params=params)
    figures = {}
    good = True
    for name, start, stop, wanted in RESET_WINDOWS:
        level = rot_level(table, corner.vdd, start, stop)
        figures[f"rot_{name}"] = level_text(level)
        if wanted is not None:
            good = good and level == wanted
    ratio, frequency = divider(table, *LOWER_WINDOW)
    figures["rot_reset_ok"] = int(good)
    figures["div1_ratio_4ghz"] = "free" if ratio is None else ratio

    # with PH0 stopped the first divider runs on by itself
    t = measure.column(table, "time")
    output = measure.column(table, "v(ck2p,ck2n)")
    inside = (t >= STOPPED_WINDOW[0]) & (t <= STOPPED_WINDOW[1])
    free = measure.frequency(t[inside], output[inside])
    figures["div1_free_ghz"] = round(free / 1e9, 3)
    figures["div1_free_q4_count_64"] = round(free / 8 * 64 * 8e-9, 1)
    figures["rot_det_cpu_s"] = round(decks.cpu_seconds(corner.folder / "rot_det", "rot_det"), 1)
    return figures


def upper_mode(corner, results):
    figures = {key: [] for key in ("upper_ghz", "upper_rot_lower", "upper_rot", "upper_div1_ratio",
                                   "upper_div1_ghz", "upper_q4_count_64", "upper_cpu_s")}
    for frequency in UPPER_FREQUENCIES:
        tag = f"upper_{frequency / 1e9:.1f}ghz"
        params = {"f2": f"{frequency:.6g}", "lag2": f"{UPPER_LAG}", "amp": f"{AMPLITUDE}",
                  "cm": f"{COMMON_MODE}", **UPPER_SCHEDULE}
        table = decks.run(corner, "rot_det", params=params, tag=tag)
        ratio, output = divider(table, *UPPER_WINDOW)
        figures["upper_ghz"].append(round(frequency / 1e9, 2))
        figures["upper_rot_lower"].append(level_text(rot_level(table, corner.vdd, *LOWER_WINDOW)))
        figures["upper_rot"].append(level_text(rot_level(table, corner.vdd, *ROT_WINDOW)))
        figures["upper_div1_ratio"].append("free" if ratio is None else ratio)
        figures["upper_div1_ghz"].append(round(output / 1e9, 3))

        # Q4 is an eighth of the first divider's output, counted over 64 reference cycles
        figures["upper_q4_count_64"].append(round(output / 8 * 64 * 8e-9, 1))
        figures["upper_cpu_s"].append(round(decks.cpu_seconds(corner.folder / tag, "rot_det"), 1))
    return figures
