import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

from elvox import measure, oscillator
from elvox.decks import ROOT, BenchError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPEC = ROOT / "build/signoff/elvox/spec"
CORNERS = ("tt", "ss_hot", "ff_cold")
TARGET = (3.90e9, 4.10e9)
SETTLE_RUN = "loop_settle"
SIZE = (6, 4)
DPI = 100

LINE_COLOUR = "tab:blue"
MISSING_COLOUR = "0.45"
SHADE_COLOUR = "tab:orange"


class PlotError(RuntimeError):
    pass


def deck_params(deck):
    found = {}
    for line in deck.read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def number(params, name, deck):
    try:
        return float(params[name])
    except (KeyError, ValueError):
        raise PlotError(f"{deck}: no numeric .param {name}") from None


def figures(log, name):
    """Every value that a bench printed under name in its command.log."""
    if not log.is_file():
        raise PlotError(f"{log} is missing, so the run's printed figures can't be checked")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, log.read_text().splitlines()) if match]
    try:
        return [float(value) for value in found]
    except ValueError:
        raise PlotError(f"{log}: a {name} line is not a number") from None


# ring step

def ring_curves(folder):
    """The ring step's tuning curves at one corner, read back from its run folders.

    Returns {band: (vtune, frequency)} with every point for the bands that reach F_OUT and the
    window's two ends for the others, as the step keeps them, and the list of reaching bands.
    """
    decks = sorted(folder.glob("ring_*/ring_tune.sp"))
    if not decks:
        raise PlotError(f"{folder} holds no ring run (ring_*/ring_tune.sp)")
    at_vmid = figures(folder / "command.log", "band_freq_ghz")
    if len(at_vmid) != len(oscillator.CODES):
        raise PlotError(f"{folder / 'command.log'} has {len(at_vmid)} band_freq_ghz lines, not "
                        f"{len(oscillator.CODES)}, so the ring step did not finish there")

    points = {code: {} for code in oscillator.CODES}
    vmid = []
    for deck in decks:
        params = deck_params(deck)
        level = number(params, "vtune_level", deck)
        slots = int(number(params, "slots", deck))
        chain = [int(number(params, f"code{slot}", deck)) for slot in range(slots)]
        ends = oscillator.slot_ends(chain)
        timing = [(f"change{slot}", end) for slot, end in enumerate(ends[:-1], 1)]
        for name, value in timing + [("finish", ends[-1])]:
            if not np.isclose(number(params, name, deck), value, rtol=1e-6, atol=0):
                raise PlotError(f"{deck}: {name} is {params[name]}, the ring step now uses "
                                f"{value:.4g}, so the run is from another version of the step")

        table = measure.load(deck.parent / "ring_tune.txt")
        vmid.append(measure.time_mean(measure.column(table, "time"),
                                      measure.column(table, "v(vmid)"),
                                      *oscillator.window(chain, 0)))
        for code, (frequency, _) in oscillator.read_slots(table, level, chain).items():
            if level in points[code]:
                raise PlotError(f"band {code} at {level:.2f} V appears in two runs under "
                                f"{folder}: a folder is left from an earlier run")
            points[code][level] = frequency

    # which bands reach the target
    low, high = oscillator.ENDS
    short = [code for code in oscillator.CODES
             if low not in points[code] or high not in points[code]]
    if short:
        raise PlotError(f"bands {short} lack a point at {low} or {high} V under {folder}")
    reaching = [code for code in oscillator.CODES
                if points[code][low] <= oscillator.F_OUT <= points[code][high]]
    printed = figures(folder / "command.log", "kvco_mhz_per_v")
    if len(printed) != len(reaching):
        raise PlotError(f"{len(reaching)} bands reach {oscillator.F_OUT / 1e9:.1f} GHz in the run "
                        f"folders but command.log has {len(printed)} kvco_mhz_per_v lines")

    curves = {}
    for code in oscillator.CODES:
        levels = sorted(points[code]) if code in reaching else [low, high]
        curves[code] = (np.array(levels), np.array([points[code][v] for v in levels]))

    # the same run as the log
    # VMID is taken from every run, not only from the one the step used, so up to 1 MHz is allowed.
    for code, printed in zip(oscillator.CODES, at_vmid):
        read = measure.curve_frequency(*curves[code], float(np.median(vmid))) / 1e9
        if abs(read - printed) > 1e-3:
            raise PlotError(f"band {code} is {read:.4f} GHz at VMID in the run folders under "
                            f"{folder} but command.log prints {printed} GHz")
    return curves, reaching


def tuning_plot(data, corner, out):
    curves, reaching = data
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axvspan(*oscillator.ENDS, color="0.93", lw=0, label="0.30 to 0.80 V window")
    axes.axhspan(TARGET[0] / 1e9, TARGET[1] / 1e9, color=SHADE_COLOUR, alpha=0.25, lw=0,
                 label="3.90 to 4.10 GHz")
    reaching_label = f"band reaching {oscillator.F_OUT / 1e9:.1f} GHz"
    missing_label = "band missing it (ends only)"
    for code, (vtune, frequency) in curves.items():
        ghz = frequency / 1e9
        if code in reaching:
            axes.plot(vtune, ghz, "o-", color=LINE_COLOUR, ms=3, lw=1, label=reaching_label)
            reaching_label = None
        else:
            axes.plot(vtune, ghz, "o--", color=MISSING_COLOUR, ms=3, lw=0.8, label=missing_label)
            missing_label = None
        axes.annotate(str(code), (vtune[-1], ghz[-1]), xytext=(4, 0), textcoords="offset points",
                      fontsize=6, va="center")

    axes.set_xlim(oscillator.ENDS[0] - 0.1, oscillator.ENDS[1] + 0.1)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves of the 16 bands: model bench ring step, {corner}, schematic",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2,
                frameon=False)
    finish(figure, f"spec/model/{corner}/ring_*", out)


# loop bench

def supply(header):
    if not header.is_file():
        raise PlotError(f"{header} is missing")
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not found:
        raise PlotError(f"{header} sets no vdd")
    return float(found.group(1))


def settling_run(folder):
    table = measure.load(folder / SETTLE_RUN / f"{SETTLE_RUN}.txt")
    t = measure.column(table, "time")
    vtune = measure.column(table, "v(vtune)")
    times, errors = measure.phase_errors(t, measure.column(table, "v(ref_ck)"),
                                         measure.column(table, "v(fb_ck)"),
                                         supply(folder / "header.spice") / 2)

    # the same run as the log
    printed = figures(folder / "command.log", "settle_vtune_final_v")
    if len(printed) != 1:
        raise PlotError(f"{folder / 'command.log'} has {len(printed)} settle_vtune_final_v lines, "
                        "not 1, so the loop bench did not finish there")
    if abs(vtune[-1] - printed[0]) > 0.5e-3:
        raise PlotError(f"the settling run under {folder} ends at {vtune[-1]:.4f} V but "
                        f"command.log prints {printed[0]} V")
    return t, vtune, times, errors


def lock_plot(data, corner, out):
    t, vtune, times, errors = data
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    top.plot(t * 1e6, vtune, color=LINE_COLOUR, lw=0.8)
    top.set_ylabel("VTUNE (V)")
    top.ticklabel_format(axis="y", useOffset=False)
    top.set_title(f"Lock transient: loop bench settling run, {corner}, schematic "
                  "(oscillator and dividers behavioural)", fontsize=8)
    bottom.plot(times * 1e6, errors * 1e12, ".", color=LINE_COLOUR, ms=2)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    finish(figure, f"spec/loop/{corner}/{SETTLE_RUN}", out)


def finish(figure, source, out):
    figure.text(0.01, 0.01, f"drawn by elvox/plots.py from {source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# plots and their sources

def plots(spec):
    found = {f"tuning_{corner}": (ring_curves, tuning_plot, corner, spec / "model" / corner)
             for corner in CORNERS}
    found["lock_tt"] = (settling_run, lock_plot, "tt", spec / "loop" / "tt")
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m elvox.plots",
                                     description="redraw the plots in doc/ from a run's folders")
    parser.add_argument("spec", nargs="?", type=Path, default=SPEC,
                        help="the run's spec folder (default: the last signoff run's)")
    parser.add_argument("--only", nargs="+", metavar="PLOT", help="draw only these plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    options = parser.parse_args(argv[1:])

    available = plots(options.spec)
    names = options.only or list(available)
    unknown = [name for name in names if name not in available]
    if unknown:
        parser.error(f"no plot {' '.join(unknown)} (plots: {' '.join(available)})")

    # every source is read before anything is drawn, so that a failure leaves doc/ as it was
    missing = [str(available[name][3]) for name in names if not available[name][3].is_dir()]
    if missing:
        print(f"error: no run folder {', '.join(missing)}: run make signoff first", file=sys.stderr)
        return 1
    data = {}
    for name in names:
        read, _, _, folder = available[name]
        try:
            data[name] = read(folder)
        except (PlotError, BenchError, measure.MeasureError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name in names:
        _, draw, corner, _ = available[name]
        draw(data[name], corner, options.out / f"{name}.png")
        print(f"{options.out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
