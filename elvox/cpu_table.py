import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from elvox.measure import MeasureError, accepted_points, analysis_seconds

# run folders that belong to one step
STEPS = (("ring_", "ring"), ("push_", "pushing"), ("divider_", "divider"), ("spur", "spur"),
         ("pump", "pump"), ("lpf", "lpf"), ("loop_band", "search"), ("loop_tune", "tune"),
         ("loop_pilot", "pilot"), ("loop_pump", "pump"), ("loop_tran", "tran"),
         ("loop_settle", "settle"), ("gain_ring", "ring"), ("gain_pump", "pump"))

TRANSIENT = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)
ASKS_POINTS = re.compile(r"^\s*rusage\b[^\n]*\baccept\b", re.IGNORECASE | re.MULTILINE)
NO_TRANSIENT = "no transient"


class TableError(Exception):
    pass


class Tally:
    def __init__(self):
        self.seconds = 0.0
        self.transient_seconds = 0.0
        self.points = 0
        self.decks = 0
        self.transients = 0

    def add(self, other):
        self.seconds += other.seconds
        self.transient_seconds += other.transient_seconds
        self.points += other.points
        self.decks += other.decks
        self.transients += other.transients

    def points_cell(self):
        return f"{self.points}" if self.transients else NO_TRANSIENT

    def rate_cell(self):
        """CPU milliseconds per thousand accepted points, over the decks that ran a transient."""
        if not self.transients:
            return NO_TRANSIENT
        return f"{self.transient_seconds * 1e6 / self.points:.1f}"


def step_of(folder):
    for prefix, name in STEPS:
        if folder.startswith(prefix):
            return name
    return folder


def run_folders(spec):
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            for folder in sorted(path for path in corner.iterdir() if path.is_dir()):
                yield bench.name, corner.name, folder


def deck_points(log):
    """Accepted points of the deck that wrote log, or None when it ran no transient.

    The deck beside the log decides: one that holds a transient must ask rusage for its accepted
    points, and its log must carry them.
    """
    deck = log.with_suffix(".sp")
    if not deck.is_file():
        raise TableError(f"{log}: no deck {deck.name} beside it")
    text = deck.read_text(errors="replace")
    transient = bool(TRANSIENT.search(text))
    asks = bool(ASKS_POINTS.search(text))
    if transient and not asks:
        raise TableError(f"{deck}: holds a transient, but its rusage line does not ask for 'accept'")
    if not asks:
        return None
    points = accepted_points(log)
    # a transient accepts its first point at least, so 0 is a deck whose branch ran none
    return points or None


def collect(spec):
    """CPU seconds and accepted points by (bench, corner, step) under one run's spec folder."""
    totals = defaultdict(Tally)
    for bench, corner, folder in run_folders(spec):
        tally = totals[(bench, corner, step_of(folder.name))]
        for log in sorted(folder.glob("*.log")):
            try:
                seconds = analysis_seconds(log)
                points = deck_points(log)
            except MeasureError as error:
                raise TableError(str(error)) from None
            tally.seconds += seconds
            tally.decks += 1
            if points is not None:
                tally.transient_seconds += seconds
                tally.points += points
                tally.transients += 1
    return totals


def table(totals, title):
    lines = [f"### {title}", ""]
    if not totals:
        return lines + ["No ngspice deck ran.", ""], Tally()
    lines += ["| Bench | Corner | Step | CPU s | Accepted points | CPU ms per 1000 points |",
              "|---|---|---|---|---|---|"]
    by_corner = defaultdict(Tally)
    whole = Tally()
    for (bench, corner, step), tally in sorted(totals.items()):
        lines.append(f"| {bench} | {corner} | {step} | {tally.seconds:.0f} | {tally.points_cell()} "
                     f"| {tally.rate_cell()} |")
        by_corner[(bench, corner)].add(tally)
        whole.add(tally)
    lines += ["", "| Bench | Corner | CPU minutes | Accepted points | CPU ms per 1000 points |",
              "|---|---|---|---|---|"]
    for (bench, corner), tally in sorted(by_corner.items()):
        lines.append(f"| {bench} | {corner} | {tally.seconds / 60:.1f} | {tally.points_cell()} "
                     f"| {tally.rate_cell()} |")
    lines += ["", f"Sum: {whole.seconds / 60:.1f} CPU-minutes of ngspice analysis, "
                  f"{whole.points_cell()} accepted points, {whole.rate_cell()} CPU ms per 1000 points.", ""]
    return lines, whole


def run_header(build, label):
    """Lines that say which run the logs come from, taken from its report.json only."""
    path = build / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
    except FileNotFoundError:
        raise TableError(f"no {path}: the logs can't be tied to a run") from None
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path}: no verdict in it") from None
    if not isinstance(verdict, str) or not verdict:
        raise TableError(f"{path}: no verdict in it")
    facts = [f"configuration {report.get('name') or build.name}",
             f"signoff {report.get('version') or 'of unknown version'}",
             f"verdict SIGNOFF {verdict}"]
    checks = report.get("checks") if isinstance(report.get("checks"), dict) else {}
    for name in ("spec", "faults"):
        seconds = checks.get(name, {}).get("seconds") if isinstance(checks.get(name), dict) else None
        if isinstance(seconds, (int, float)):
            facts.append(f"{name} check {seconds:.0f} s of wall time")
    not_run = report.get("not_run") or []
    if not_run:
        facts.append(f"checks not run: {', '.join(not_run)}")
    named = f"{label}: " if label else ""
    return [f"{named}{'; '.join(facts)} (from {path})."]


def report(build, label=None):
    build = Path(build)
    spec = build / "spec"
    if not spec.is_dir():
        raise TableError(f"no {spec}: run the sign-off first")
    lines = [f"<!-- generated by 'make cpu-table' from the ngspice logs under {build} -->", "",
             "# CPU time of the last whole run", "", *run_header(build, label), "",
             "Each figure is the sum of ngspice's own analysis time over the decks of one step, as "
             "each deck's log prints it, beside the transient time points that ngspice accepted "
             "(`rusage accept`), which do not move with the machine's load. CPU ms per 1000 points "
             "is taken over the decks that ran a transient; a step of .ac, .op, .dc or .noise decks "
             "alone has no transient. Icarus and Python time is not counted.", ""]
    part, whole = table(collect(spec), "Spec check")
    lines += part
    faults = build / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        run = fault / "run" / "spec"
        if not run.is_dir():
            lines += [f"### Fault {fault.name}", "", "No spec folder in its run.", ""]
            continue
        part, tally = table(collect(run), f"Fault {fault.name}")
        lines += part
        whole.add(tally)
    lines.append(f"Whole run: {whole.seconds / 60:.1f} CPU-minutes of ngspice analysis, "
                 f"{whole.points_cell()} accepted points, {whole.rate_cell()} CPU ms per 1000 points.")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m elvox.cpu_table")
    parser.add_argument("build", help="the configuration's build folder (build/signoff/elvox)")
    parser.add_argument("--run", default="", help="the run's name as it is recorded in runs/")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(report(args.build, args.run.strip() or None))
    except TableError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
