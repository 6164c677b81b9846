import functools
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from elvox import measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP_LEVELS = ("vco_ring", "ph_tree", "elvox_pll")
CACHE = ROOT / "build/cache/decks"


class BenchError(RuntimeError):
    pass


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
    init = KIT / "libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise BenchError(f"the kit's ngspice init file is missing: {init}")
    shutil.copy(init, folder / ".spiceinit")


def includes(corner):
    lines = [f".include {corner.header}", f".include {corner.netlist}", f".include {STDCELLS}"]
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
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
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


# result cache

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instantiated(text):
    """Names of the subcircuits that the X lines of text call, lower case."""
    names = set()
    for line in logical_lines(text):
        if line[0] not in "xX":
            continue
        line = re.sub(r"\{[^}]*\}|'[^']*'", "0", line)
        line = re.sub(r"\s*=\s*", "=", line)
        line = re.split(r"\sparams:", line, maxsplit=1, flags=re.IGNORECASE)[0]
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) > 1:
            names.add(tokens[-1].lower())
    return names


def definitions(text):
    """The exact text of each .subckt ... .ends block in text, by lower-case name."""
    found = {}
    depth = 0
    start = name = None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            if depth == 0:
                start, name = index, words[1].lower()
            depth += 1
        elif keyword == ".ends" and depth:
            depth -= 1
            if depth == 0:
                found.setdefault(name, []).append("\n".join(lines[start:index + 1]))
    return found


def file_scope(text):
    """Statements of a library file outside its subcircuits, such as a .model or .param."""
    depth = 0
    found = []
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif depth == 0:
            found.append(line)
    return "\n".join(found)


def own_includes(body, folder):
    """Files that the deck body includes itself, resolved from its run folder, with their text."""
    files = []
    for line in logical_lines(body):
        words = line.split()
        if words[0].lower() not in (".include", ".inc", ".lib"):
            continue
        path = folder / words[1].strip("'\"")
        if not path.is_file():
            raise BenchError(f"the deck includes {words[1]}, which is not in {folder}")
        files.append((words[1], path.read_text()))
    return files


@functools.lru_cache(maxsize=None)
def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise BenchError(f"'ngspice -v' printed no version line: {done.stdout[:200]!r}")
    return lines[0].strip()


@functools.lru_cache(maxsize=None)
def kit_digest():
    """A hash of the kit's ngspice folder: corner libraries, models, OSDI files and init file."""
    folder = KIT / "libs.tech/ngspice"
    if not folder.is_dir():
        raise BenchError(f"the kit's ngspice folder is missing: {folder}")
    digest = hashlib.sha256()
    for path in sorted(path for path in folder.rglob("*") if path.is_file()):
        digest.update(str(path.relative_to(folder)).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def cache_key(corner, folder, title, body):
    """A hash of everything the deck's result depends on, without the paths of its includes."""
    included = own_includes(body, folder)
    parts = [("ngspice", ngspice_version()), ("kit", kit_digest()), ("header", read(corner.header)),
             ("deck", f"{title}\n{body}")]
    parts += [(f"include {name}", text) for name, text in included]

    # subcircuits reached from the deck; a name defined nowhere is a kit device, which the kit's
    # hash covers
    library = {}
    sources = [corner.netlist, STDCELLS] + [ROOT / "cells/top" / f"{level}.spice" for level in TOP_LEVELS]
    for path in sources:
        text = read(path)
        for name, blocks in definitions(text).items():
            library.setdefault(name, []).extend(blocks)
        if file_scope(text):
            parts.append((f"statements {Path(path).name}", file_scope(text)))
    for _, text in included:
        for name, blocks in definitions(text).items():
            library.setdefault(name, []).extend(blocks)
    reached = set()
    pending = instantiated("\n".join([body] + [text for _, text in included]))
    while pending:
        name = pending.pop()
        reached.add(name)
        for block in library.get(name, []):
            pending |= instantiated(block) - reached
    for name in sorted(reached):
        parts += [(f"subckt {name}", block) for block in library.get(name, [])] or [(f"device {name}", "")]

    digest = hashlib.sha256()
    for label, text in parts:
        data = text.encode()
        digest.update(f"{label}\0{len(data)}\0".encode() + data)
    return digest.hexdigest()[:32]


def store(entry, folder, names, log):
    """Copy the run's tables and log into the cache under its key, all at once."""
    try:
        measure.analysis_seconds(log)
    except measure.MeasureError:
        # a log without its CPU time could not be accounted for when reused
        return
    entry.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{entry.name}.", dir=entry.parent))
    try:
        for name in names:
            shutil.copy2(folder / name, staging / name)
        shutil.copy2(log, staging / "ngspice.log")
        staging.chmod(0o755)
        os.rename(staging, entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
        # the other lane stored the same key first
        if not entry.is_dir():
            raise


def reuse(entry, folder, deck, names):
    """Put the stored tables in the run folder and a marker in place of the log."""
    seconds = measure.analysis_seconds(entry / "ngspice.log")
    for name in names:
        shutil.copy2(entry / name, folder / name)
    (folder / f"{deck}.log").unlink(missing_ok=True)
    (folder / f"{deck}.reused").write_text(f"key {entry.name}\nseconds {seconds:.3f}\n")
    print(f"reused {deck} in {folder.name} from cache key {entry.name}", file=sys.stderr, flush=True)


def cpu_seconds(folder, deck):
    """CPU seconds that the deck took in this run: 0 when its result was reused."""
    folder = Path(folder)
    if (folder / f"{deck}.reused").is_file():
        return 0.0
    return measure.analysis_seconds(folder / f"{deck}.log")


def run(corner, deck, params=None, tag=None, outputs=None, scale="time"):
    """Run benches/DECK.sp at the corner in its own folder and read the tables it writes.

    outputs names the wrdata files that the deck writes (default DECK.txt); each is read with
    measure.load (with the given scale column) and returned by name. A run whose key is in the
    cache is not simulated again, and its stored tables are read instead.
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
    entry = CACHE / cache_key(corner, folder, title, body)

    if all((entry / name).is_file() for name in names):
        reuse(entry, folder, deck, names)
        tables = {name: measure.load(folder / name, scale) for name in names}
    else:
        (folder / f"{deck}.reused").unlink(missing_ok=True)
        log = run_ngspice(folder, target)
        tables = {name: measure.load(folder / name, scale) for name in names}
        store(entry, folder, names, log)
    return tables if outputs else tables[names[0]]
