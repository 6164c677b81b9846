import numpy as np

from elvox import decks, measure
from elvox.decks import ROOT, BenchError

CELL = ROOT / "cells/vreg.spice"
FEEDBACK = "fb"
BREAK = "fbin"

LOADS = ("5", "25")
REJECTION_POINTS = (100e3, 1e6, 3e6)
NOISE_POINTS = (100e3, 1e6, 10e6)

# The EN edge comes at 1 us on a steady supply, and the supply ramps from 0 over the first 1 us.
EDGE = 1e-6
STARTS = {"en5": ("vreg_e5", EDGE), "en25": ("vreg_e25", EDGE),
          "ramp5": ("vreg_r5", 0.0), "ramp25": ("vreg_r25", 0.0)}
SUPPLIES = {"en": "vdde", "ramp": "vddr"}
SETTLE_TOLERANCE = 0.01
FINAL_WINDOW = 0.5e-6
DEAD_RAIL = 0.5


def open_copy(text):
    """vreg as vreg_open, with the pair's gate moved off the divider onto a 1 V AC source.

    The gate draws no current, so the source in series measures the loop gain with the loop's
    loading left as it is.
    """
    lines, gates, inside = [], 0, False
    for line in text.splitlines():
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", "vreg"]:
            inside = True
            line = " ".join([words[0], "vreg_open", *words[2:]])
        elif inside and lowered[:1] == [".ends"]:
            lines.append(f"vbreak {BREAK} {FEEDBACK} dc 0 ac 1")
            line = ".ends vreg_open"
            inside = False
        elif inside and lowered and lowered[0].startswith("xm") and len(words) > 5 \
                and lowered[2] == FEEDBACK:
            words[2] = BREAK
            gates += 1
            line = " ".join(words)
        lines.append(line)
    if gates != 1:
        raise BenchError(f"{gates} gates on {FEEDBACK} in {CELL}, the loop opens at exactly one")
    return "\n".join(lines) + "\n"


def rail_ac(corner):
    folder = corner.folder / "vreg_ac"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vreg_open.spice").write_text(open_copy(CELL.read_text()))
    tables = decks.run(corner, "vreg_ac", outputs=["vreg_op.txt"], scale="v-sweep")
    ac = measure.load(folder / "vreg_ac.txt", "frequency")
    noise = {load: measure.load(folder / f"vreg_noise{load}.txt", "frequency") for load in LOADS}
    return tables["vreg_op.txt"], ac, noise


def operating_point(table):
    def final(name):
        return float(measure.column(table, name)[-1])

    rails = [final(f"v(vreg_a{load})") for load in LOADS]
    if min(rails) < DEAD_RAIL:
        raise BenchError(f"VREG is {min(rails):.3f} V: the rail or its reference did not start")
    return {
        "vreg_v": [round(value, 4) for value in rails],
        "vreg_load_ma": [round(final(f"load{load}") * 1e3, 2) for load in LOADS],
        "vreg_vrefr_v": round(final("v(vrefr_a5)"), 4),
        "vreg_headroom_mv": round(1e3 * measure.saturation_margin(final("vds25"), final("vdsat25")), 1),
        "_rails": rails,
    }


def small_signal(ac, noise):
    freq = measure.column(ac, "frequency")
    figures = {}
    margins, crossings = [], []
    for load in LOADS:
        rail = measure.phasors(ac, f"rail{load}")
        figures[f"vreg_reject{load}_db"] = [round(measure.rejection_db(freq, rail, point), 2)
                                            for point in REJECTION_POINTS]
        crossing, margin = measure.phase_margin(freq, measure.phasors(ac, f"loop{load}"))
        margins.append(round(margin, 1))
        crossings.append(round(crossing / 1e6, 2))
        spectrum = noise[load]
        figures[f"vreg_noise{load}_nv"] = [
            round(1e9 * measure.density_at(measure.column(spectrum, "frequency"),
                                           measure.column(spectrum, f"noise{load}"), point), 2)
            for point in NOISE_POINTS]
    figures["vreg_pm_deg"] = margins
    figures["vreg_crossover_mhz"] = crossings
    return figures


def starts(corner, rails):
    table = decks.run(corner, "vreg_start")
    t = measure.column(table, "time")
    dc = dict(zip(LOADS, rails))
    peaks, settles, errors, stress = [], [], [], []
    for name, (node, event) in STARTS.items():
        v = measure.column(table, f"v({node})")
        reference = dc[name.removeprefix("en").removeprefix("ramp")]
        errors.append(round(measure.final_error_pct(t, v, reference, FINAL_WINDOW), 3) + 0.0)
        settle = measure.settling_time(t, v, reference, SETTLE_TOLERANCE * reference, event)
        settles.append(round(settle * 1e6, 3))
        peaks.append(round(float(np.max(v)), 4))

        # the pass device's own terminals, the only ones that reach the whole supply
        supply = measure.column(table, f"v({SUPPLIES[name.rstrip('0123456789')]})")
        gate = measure.column(table, f"v(x{node.replace('vreg_', 'reg')}.g)")
        peak, *_ = measure.terminal_stress({"pass": {"s": supply, "g": gate, "d": v,
                                                     "b": supply}})
        stress.append(round(peak, 4))
    return {"vreg_start_peak_v": peaks, "vreg_start_stress_v": stress,
            "vreg_settle_us": settles, "vreg_end_pct": errors}


def vreg(corner, results):
    operating, ac, noise = rail_ac(corner)
    figures = operating_point(operating)
    figures.update(small_signal(ac, noise))
    figures.update(starts(corner, figures.pop("_rails")))
    figures["vreg_cpu_s"] = round(decks.cpu_seconds(corner.folder / "vreg_ac", "vreg_ac")
                                  + decks.cpu_seconds(corner.folder / "vreg_start", "vreg_start"), 1)
    return figures
