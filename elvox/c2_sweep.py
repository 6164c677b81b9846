import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from elvox import decks, measure, oscillator
from elvox.decks import BenchError, Corner

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells/vco_core.spice"
RING = ROOT / "cells/top/vco_ring.spice"
RESULTS = "c2_sweep.json"
DEFAULT_RUNS = ROOT / "build/sim/c2"

C2_VALUES = (30e-15, 45e-15, 60e-15, 90e-15, 120e-15, 150e-15, 180e-15, 220e-15)
# band 0 has the least tank capacitance, which leaves the doubled mode its most gain
BAND = 0
VTUNE = 0.55
F_OUT = 4.0e9

# starts and their measurement window
STOP = 15e-9
WINDOW = 3e-9
KICK = 1e-3
BURST = 3e-3
SPLIT = 1.5 * F_OUT
FLOOR = 0.05

# noise estimate
OFFSET = 1e6
NOISE_FACTOR = 2.0
CORES = 4

# cap_cmim at the typical cap corner
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-12


def cmim_side(capacitance):
    """Side (m) of the square cap_cmim with the given capacitance at the typical corner."""
    if capacitance <= 0:
        raise BenchError(f"no capacitor of {capacitance:g} F")
    return (-4 * CMIM_EDGE + np.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)


def substitute(text, pattern, replacement, count, what):
    text, found = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
    if found != count:
        raise BenchError(f"{what}: {found} matches where {count} were expected")
    return text


# Copies of vco_core and vco_ring in which the two C2 capacitors take their side from c2_side.
# They are made from the cells at every run, so the sweep follows the core as it is drawn.
def parameterised_cells():
    core = CORE.read_text()
    core = substitute(core, r"^(\.subckt\s+)vco_core(\s.*)$", r"\1vco_core_c2\2 c2_side=6.3u", 1,
                      "vco_core header")
    core = substitute(core, r"^(Xc2[pn]\s.*?\bcap_cmim\s+)w=\S+\s+l=\S+",
                      r"\1w={c2_side} l={c2_side}", 2, "vco_core C2 capacitors")
    core = substitute(core, r"^\.ends\s+vco_core[ \t]*$", ".ends vco_core_c2", 1, "vco_core end")
    ring = RING.read_text()
    ring = substitute(ring, r"^(\.subckt\s+)vco_ring(\s.*)$", r"\1vco_ring_c2\2 c2_side=6.3u", 1,
                      "vco_ring header")
    ring = substitute(ring, r"^(X\S+\s.*\s)vco_core[ \t]*$", r"\1vco_core_c2 c2_side={c2_side}", 4,
                      "vco_ring cores")
    ring = substitute(ring, r"^\.ends\s+vco_ring[ \t]*$", ".ends vco_ring_c2", 1, "vco_ring end")
    return core.rstrip() + "\n" + ring.rstrip() + "\n"


def run(corner, tag, params, output, scale, band=BAND):
    folder = corner.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "c2_cells.spice").write_text(parameterised_cells())
    bits = {f"bit{k}": (band >> k) & 1 for k in range(4)}
    table = decks.run(corner, "c2_sweep", params={**bits, "vtune_v": VTUNE, **params}, tag=tag,
                      outputs=[output], scale=scale)[output]
    return table, decks.cpu_seconds(folder, "c2_sweep")


# drain-side impedance with the ring disabled: the tank's resonance, Q and resistance, and the
# gate-side resonance that the doubled mode grows from
def tank(corner, c2, tag):
    table, cpu = run(corner, tag, {"c2_side": f"{cmim_side(c2):.4g}", "enable": 0, "kick": 0,
                                   "analysis": 1}, "c2_tank.txt", "frequency")
    f = measure.column(table, "frequency")
    z = measure.column(table, "z_re") + 1j * measure.column(table, "z_im")
    upper = [(hz, ohm) for hz, ohm in measure.impedance_peaks(f, z) if hz > SPLIT]
    if not upper:
        raise BenchError(f"{tag}: no gate-side resonance between {SPLIT / 1e9:g} and {f[-1] / 1e9:g} GHz")
    at, q, resistance = measure.resonance(f, z, F_OUT)
    return {"tank_ghz": at / 1e9, "tank_q": q, "tank_ohm": resistance,
            "gate_resonance_ghz": max(upper, key=lambda peak: peak[1])[0] / 1e9}, cpu


def start(corner, c2, tag, kick=0.0, burst=0.0, burst_freq=2 * F_OUT, band=BAND):
    table, cpu = run(corner, tag, {"c2_side": f"{cmim_side(c2):.4g}", "kick": f"{kick:g}",
                                   "burst": f"{burst:g}", "burst_freq": f"{burst_freq:.6g}",
                                   "stop": f"{STOP:g}"}, "c2_sweep.txt", "time", band)
    t = measure.column(table, "time")
    late = t >= t[-1] - WINDOW
    t = t[late]
    drains = [measure.column(table, f"v(d{j}p,d{j}n)")[late] for j in range(4)]
    gates = [measure.column(table, f"v(xring.g{j}p,xring.g{j}n)")[late] for j in range(4)]
    mode, lower, upper = measure.ring_mode(t, drains[0], SPLIT, FLOOR)
    found = {"mode": mode, "lower_v": lower[1], "upper_v": upper[1], "cpu_s": cpu}
    if mode == "none":
        return found

    # a clean lower mode is timed by its zero crossings, the doubled one by its line
    frequency = measure.frequency(t, drains[0]) if mode == "lower" else upper[0]
    gains = measure.coupling_gains(t, drains, gates, frequency)
    lags = measure.ring_lags(t, drains, frequency)
    swing = float(np.mean([abs(measure.tone_fit(t, v, [frequency], order=1)[0]) for v in drains]))
    tails = [measure.column(table, name)[late] for name in oscillator.CORE_TAILS]
    current = (measure.summed_mean(t, tails, t[0], t[-1])
               - measure.time_mean(t, measure.column(table, "i(vring)")[late], t[0], t[-1]))
    found.update({"freq_ghz": frequency / 1e9, "swing_v": swing, "v2v1": float(np.mean(gains)),
                  "v2v1_min": float(np.min(gains)), "lag_deg": float(np.mean(lags)),
                  "lag_error_deg": float(np.max(np.abs(lags - 45.0))),
                  "ring_ma": current * 1e3 / CORES})
    return found


def sweep_point(corner, c2):
    name = f"c2_{c2 * 1e15:.0f}f"
    row = {"c2_ff": round(c2 * 1e15, 1), "side_um": cmim_side(c2) * 1e6, "corner": corner.name}
    passive, cpu = tank(corner, c2, f"{name}_tank")
    row.update(passive)
    cpus = [cpu]

    # from rest, kicks of both signs; the second is skipped once the first has failed
    plus = start(corner, c2, f"{name}_plus", kick=KICK)
    cpus.append(plus["cpu_s"])
    row["start_plus"] = plus["mode"]
    row["start_minus"] = None
    row["burst"] = None
    if plus["mode"] == "lower":
        minus = start(corner, c2, f"{name}_minus", kick=-KICK)
        cpus.append(minus["cpu_s"])
        row["start_minus"] = minus["mode"]

    # started in the doubled mode by a burst at the gate-side resonance
    if row["start_minus"] == "lower":
        held = start(corner, c2, f"{name}_burst", burst=BURST,
                     burst_freq=row["gate_resonance_ghz"] * 1e9)
        cpus.append(held["cpu_s"])
        row["burst"] = held["mode"]

    shown = plus if plus["mode"] != "none" else {}
    row.update({key: value for key, value in shown.items() if key not in ("mode", "cpu_s")})
    row["doubled"] = "doubled" in (row["start_plus"], row["start_minus"], row["burst"])
    row["lower"] = row["start_plus"] == row["start_minus"] == row["burst"] == "lower"
    if plus["mode"] == "lower":
        row["noise_dbc"] = measure.leeson_dbc(plus["freq_ghz"] * 1e9, row["tank_q"], row["tank_ohm"],
                                              plus["swing_v"], OFFSET, corner.temp,
                                              NOISE_FACTOR, CORES)
    row["cpu_s"] = float(sum(cpus))
    return row


# ascending C2; the values above the first one at which the doubled mode starts or holds are
# not run, because a larger C2 only pulls the gate-side resonance further down
def sweep(corner, values=C2_VALUES):
    rows = []
    for c2 in values:
        rows.append(sweep_point(corner, c2))
        if rows[-1]["doubled"]:
            break
    (corner.folder / RESULTS).write_text(json.dumps({"corner": corner.name, "rows": rows}, indent=1))
    return rows


def figures(rows):
    def listed(key, scale=1.0, digits=3):
        return [round(row[key] * scale, digits) if row.get(key) is not None else "none" for row in rows]

    return {
        "c2_ff": listed("c2_ff", digits=1),
        "c2_lower_mode": [int(row["lower"]) for row in rows],
        "c2_doubled_mode": [int(row["doubled"]) for row in rows],
        "c2_freq_ghz": listed("freq_ghz", digits=4),
        "c2_v2v1": listed("v2v1"),
        "c2_lag_deg": listed("lag_deg", digits=2),
        "c2_tank_q": listed("tank_q", digits=2),
        "c2_gate_resonance_ghz": listed("gate_resonance_ghz", digits=2),
        "c2_noise_dbc": listed("noise_dbc", digits=1),
        "c2_cpu_s": listed("cpu_s", digits=0),
        "_rows": rows,
    }


# ELVOX_C2_FF (values in fF with commas) narrows the sweep at a corner
def swept_values():
    text = os.environ.get("ELVOX_C2_FF", "").strip()
    if not text:
        return C2_VALUES
    try:
        values = tuple(float(item) * 1e-15 for item in text.split(","))
    except ValueError:
        raise BenchError(f"ELVOX_C2_FF={text!r} is not a list of values in fF") from None
    if sorted(values) != list(values) or min(values) <= 0:
        raise BenchError(f"ELVOX_C2_FF={text!r} must rise and be positive")
    return values


def c2_step(corner, results):
    return figures(sweep(corner, swept_values()))


# recorded table and plot from the runs at every corner

def load_runs(folder):
    files = sorted(Path(folder).rglob(RESULTS))
    if not files:
        raise BenchError(f"no {RESULTS} under {folder}: run the c2 step at each corner first")
    runs = {}
    for path in files:
        try:
            found = json.loads(path.read_text())
            rows = runs.setdefault(found["corner"], [])
            taken = {row["c2_ff"] for row in rows}
            if taken & {row["c2_ff"] for row in found["rows"]}:
                raise BenchError(f"{path}: a C2 value at {found['corner']} is also in another run")
            rows.extend(found["rows"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}: unreadable ({error})") from None
    return {corner: sorted(rows, key=lambda row: row["c2_ff"]) for corner, rows in runs.items()}


def choose(runs):
    """The largest C2 clean at every corner below the least C2 that fails at any corner."""
    failing = [row["c2_ff"] for rows in runs.values() for row in rows if row["doubled"]]
    limit = min(failing) if failing else None
    clean = [c2 for c2 in sorted({row["c2_ff"] for rows in runs.values() for row in rows})
             if (limit is None or c2 < limit)
             and all(any(row["c2_ff"] == c2 and row["lower"] for row in rows) for rows in runs.values())]
    return (clean[-1] if clean else None), limit


def cell(row, key, digits):
    value = row.get(key)
    return "" if value is None else f"{value:.{digits}f}"


def table(runs, corners):
    lines = [
        "| C2 (fF) | Corner | From rest, + kick | From rest, - kick | After the burst | f (GHz) "
        "| V2/V1 | Lag (deg) | Drain amplitude (V) | Core current (mA) | Gate-side resonance (GHz) "
        "| Tank Q | Noise at 1 MHz (dBc/Hz) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    values = sorted({row["c2_ff"] for rows in runs.values() for row in rows})
    for c2 in values:
        for corner in corners:
            row = next((row for row in runs.get(corner, []) if row["c2_ff"] == c2), None)
            if row is None:
                lines.append(f"| {c2:.0f} | {corner} | not run | | | | | | | | | | |")
                continue
            modes = [row[key] or "not run" for key in ("start_plus", "start_minus", "burst")]
            lines.append(
                f"| {c2:.0f} | {corner} | {' | '.join(modes)} | {cell(row, 'freq_ghz', 3)} "
                f"| {cell(row, 'v2v1', 2)} | {cell(row, 'lag_deg', 1)} | {cell(row, 'swing_v', 2)} "
                f"| {cell(row, 'ring_ma', 2)} | {cell(row, 'gate_resonance_ghz', 2)} "
                f"| {cell(row, 'tank_q', 2)} | {cell(row, 'noise_dbc', 1)} |")
    return lines


def plot(runs, corners, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    for corner in corners:
        rows = runs.get(corner, [])
        lower = [row for row in rows if row.get("freq_ghz") is not None and not row["doubled"]]
        doubled = [row for row in rows if row.get("freq_ghz") is not None and row["doubled"]]
        line, = top.plot([row["c2_ff"] for row in lower], [row["freq_ghz"] for row in lower],
                         "o-", ms=4, label=corner)
        top.plot([row["c2_ff"] for row in doubled], [row["freq_ghz"] for row in doubled], "x",
                 color=line.get_color(), ms=7)
        started = [row for row in rows if row["start_plus"] == "lower"]
        bottom.plot([row["c2_ff"] for row in started], [row["v2v1"] for row in started], "o-",
                    ms=4, color=line.get_color())
    bottom.axhline(0.6 * np.sqrt(3), color="grey", lw=0.8, ls="--")
    top.set_ylabel("frequency (GHz)")
    top.set_title(f"Ring against C2, band {BAND}, schematic (x: doubled mode)", fontsize=9)
    top.legend(fontsize=7)
    bottom.set_ylabel("V2/V1, lower mode")
    bottom.set_xlabel("C2 (fF)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "generated by python3 -m elvox.c2_sweep report", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


CORNERS = ("tt", "ss_hot", "ff_cold")


def report(folder):
    runs = load_runs(folder)
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise BenchError(f"no {RESULTS} for {', '.join(missing)} under {folder}: the sweep did not finish there")
    corners = list(CORNERS)
    corners += sorted(set(runs) - set(corners))
    chosen, limit = choose(runs)
    cpu = sum(row["cpu_s"] for rows in runs.values() for row in rows)
    lines = [f"<!-- generated by 'python3 -m elvox.c2_sweep report' from the c2 step's runs at "
             f"{', '.join(corners)} (schematic, c2_sweep deck, band {BAND}) -->", "", *table(runs, corners), ""]
    lines.append(f"First C2 with the doubled mode at any corner: "
                 f"{'none up to the largest swept' if limit is None else f'{limit:.0f} fF'}.")
    lines.append(f"Largest C2 clean at every corner below it: "
                 f"{'none' if chosen is None else f'{chosen:.0f} fF'}.")
    lines.append(f"Simulation time: {cpu / 60:.1f} CPU minutes.")
    (ROOT / "runs").mkdir(exist_ok=True)
    (ROOT / "runs/c2_sweep.md").write_text("\n".join(lines) + "\n")
    plot(runs, corners, ROOT / "doc/c2_sweep.png")
    print(f"runs/c2_sweep.md and doc/c2_sweep.png from {', '.join(corners)}; chosen C2 {chosen} fF")
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "report":
        return report(argv[2] if len(argv) > 2 else DEFAULT_RUNS)
    if len(argv) != 1:
        print("usage: python3 -m elvox.c2_sweep [report [FOLDER]]", file=sys.stderr)
        return 2
    for key, values in figures(sweep(Corner(), swept_values())).items():
        if not key.startswith("_"):
            for value in values:
                print(f"{key} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
