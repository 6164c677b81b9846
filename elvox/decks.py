import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from elvox import measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


TOP_LEVELS = ("vco_ring", "ph_tree", "elvox_pll")


class BenchError(RuntimeError):
    pass


def workers(wanted):
    """How many decks a bench may simulate at once.

    signoff hands every bench one core and says so in OMP_NUM_THREADS, so under signoff a bench
    runs one ngspice at a time and the run never holds more simulations than cores.
    """
    granted = os.environ.get("OMP_NUM_THREADS")
    if granted is None:
        return wanted
    try:
        cores = int(granted)
    except ValueError:
        raise BenchError(f"OMP_NUM_THREADS is {granted!r}, not a count of cores") from None
    return max(1, min(wanted, cores))


def kit():
    """The kit's folder under PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        raise BenchError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return folder


def stdcells():
    return kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench under signoff") from None
        self.process = os.environ.get("SIGNOFF_PROCESS", "")


def spice_init(folder):
    init = kit() / "libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise BenchError(f"the kit's ngspice init file is missing: {init}")
    shutil.copy(init, folder / ".spiceinit")


def includes(corner):
    lines = [f".include {corner.header}", f".include {corner.netlist}", f".include {stdcells()}"]
    lines += [f".include {ROOT / 'cells/top' / level}.spice" for level in TOP_LEVELS]
    return "\n".join(lines) + "\n"


def filled(text, params):
    """The deck's title line and its body with the .param defaults replaced."""
    title, _, body = text.partition("\n")
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+", re.MULTILINE | re.IGNORECASE)
        body, found = pattern.subn(lambda match: f"{match.group(1)}{value}", body)
        if found != 1:
            raise BenchError(f"parameter {name} appears {found} times in the deck, once is needed")
    return title, body


def fill(text, corner, params):
    """The deck with the corner's includes after its title line and its .param defaults replaced."""
    title, body = filled(text, params)
    return f"{title}\n{includes(corner)}{body}"


def run_ngspice(folder, deck):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent))
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=env,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {deck} ({log}): {failed[:3] or done.returncode}")
    return log


def cpu_seconds(folder, deck):
    """CPU seconds of the deck's analysis in this run, from its log."""
    return measure.analysis_seconds(Path(folder) / f"{deck}.log")


def run(corner, deck, params=None, tag=None, outputs=None, scale="time"):
    """Run benches/DECK.sp at the corner in its own folder and read the tables it writes.

    outputs names the wrdata files that the deck writes (default DECK.txt); each is read with
    measure.load (with the given scale column) and returned by name.
    """
    source = BENCHES / f"{deck}.sp"
    if not source.is_file():
        raise BenchError(f"no deck {source}")
    folder = corner.folder / (tag or deck)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    title, body = filled(source.read_text(), params or {})
    target = folder / f"{deck}.sp"
    target.write_text(f"{title}\n{includes(corner)}{body}")
    names = outputs or [f"{deck}.txt"]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    run_ngspice(folder, target)
    tables = {name: measure.load(folder / name, scale) for name in names}
    return tables if outputs else tables[names[0]]
