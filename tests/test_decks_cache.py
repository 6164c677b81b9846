import re
import types

import numpy as np
import pytest

from elvox import decks, measure
from elvox.decks import BenchError

TABLE = "time v(out)\n0 0.1\n1e-9 0.4\n2e-9 0.9\n"
LOG = "ngspice-45 done\nTotal analysis time (seconds) = 12.5\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The real ring deck and cells with a corner in a scratch folder, and ngspice replaced."""
    cells = "".join(path.read_text() + "\n" for path in sorted((decks.ROOT / "cells").glob("*.spice")))
    build = tmp_path / "build"
    build.mkdir()
    (build / "cells.spice").write_text(cells)
    (build / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n.param coil_q=11\n")
    corner = types.SimpleNamespace(name="tt", folder=build / "run", header=str(build / "header.spice"),
                                   netlist=str(build / "cells.spice"))
    monkeypatch.setattr(decks, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(decks, "ngspice_version", lambda: "** ngspice-45 : Circuit level simulation program")
    monkeypatch.setattr(decks, "kit_digest", lambda: "kit")
    monkeypatch.setattr(decks, "spice_init", lambda folder: None)
    runs = []

    def simulate(folder, target):
        runs.append(target)
        (folder / "ring_tune.txt").write_text(TABLE)
        log = folder / "ring_tune.log"
        log.write_text(LOG)
        return log

    monkeypatch.setattr(decks, "run_ngspice", simulate)
    return types.SimpleNamespace(corner=corner, cells=build / "cells.spice", header=build / "header.spice",
                                 runs=runs, simulate=simulate)


def key(project, params=None, folder=None):
    title, body = decks.filled((decks.BENCHES / "ring_tune.sp").read_text(), params or {})
    return decks.cache_key(project.corner, folder or project.corner.folder, title, body)


def edit_cell(project, cell, pattern, replacement):
    text = project.cells.read_text()
    start = text.index(f".subckt {cell} ")
    end = text.index(f".ends {cell}", start)
    changed, count = re.subn(pattern, replacement, text[start:end], count=1, flags=re.MULTILINE)
    assert count == 1
    project.cells.write_text(text[:start] + changed + text[end:])


# key

def test_key_follows_a_reached_subcircuit(project):
    before = key(project)
    edit_cell(project, "vco_core", r"\bw=(\S+)", r"w=\g<1>1")
    assert key(project) != before


def test_key_follows_a_subcircuit_two_levels_down(project):
    before = key(project)
    edit_cell(project, "xfmr", r"$", " ")
    assert key(project) != before


def test_key_ignores_an_unreached_subcircuit(project):
    before = key(project)
    edit_cell(project, "lpf", r"\bw=\S+", "w=20u")
    assert key(project) == before


def test_key_of_a_filter_deck_follows_the_filter(project):
    title, body = decks.filled((decks.BENCHES / "spur.sp").read_text(), {})
    before = decks.cache_key(project.corner, project.corner.folder, title, body)
    edit_cell(project, "lpf", r"\bw=\S+", "w=20u")
    assert decks.cache_key(project.corner, project.corner.folder, title, body) != before


def test_key_follows_a_statement_outside_the_subcircuits(project):
    before = key(project)
    project.cells.write_text(project.cells.read_text() + ".param unit_cap=1f\n")
    assert key(project) != before


def test_key_follows_the_header(project):
    before = key(project)
    project.header.write_text(project.header.read_text().replace(".temp 27", ".temp 125"))
    assert key(project) != before


def test_key_follows_the_model_paths_in_the_header(project):
    project.header.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n")
    before = key(project)
    project.header.write_text(".lib /kit/models/cornerMOSlv.lib mos_ss\n")
    assert key(project) != before


def test_key_follows_a_parameter(project):
    assert key(project, {"vtune_level": "0.3000"}) != key(project, {"vtune_level": "0.8000"})


def test_key_follows_ngspice(project, monkeypatch):
    before = key(project)
    monkeypatch.setattr(decks, "ngspice_version", lambda: "** ngspice-46 : Circuit level simulation program")
    assert key(project) != before


def test_key_ignores_the_include_paths(project, tmp_path):
    before = key(project)
    moved = tmp_path / "copy"
    moved.mkdir()
    for name in ("cells.spice", "header.spice"):
        (moved / name).write_text((project.cells.parent / name).read_text())
    project.corner.header = str(moved / "header.spice")
    project.corner.netlist = str(moved / "cells.spice")
    assert key(project) == before


def test_key_follows_a_file_the_deck_includes(project, tmp_path):
    folder = tmp_path / "probes"
    folder.mkdir()
    (folder / "push_probes.spice").write_text("iinject0 0 vg2 1u\n")
    title, body = decks.filled((decks.BENCHES / "push_ring.sp").read_text(), {})
    before = decks.cache_key(project.corner, folder, title, body)
    (folder / "push_probes.spice").write_text("iinject0 0 vg2 2u\n")
    assert decks.cache_key(project.corner, folder, title, body) != before
    (folder / "push_probes.spice").unlink()
    with pytest.raises(BenchError):
        decks.cache_key(project.corner, folder, title, body)


# parsing

def test_instantiated_names_skip_parameters_and_comments():
    text = ("xa n1 n2 vco_core\n* xb n1 lpf\nxc n1\n+ n2 ph_buf w={2 * a} l = 1u ; xfmr\n"
            "xd n1 n2 div_drv params: k=2\nr1 n1 n2 1k\n")
    assert decks.instantiated(text) == {"vco_core", "ph_buf", "div_drv"}


def test_definitions_keep_the_exact_text():
    text = "* top\n.subckt a p q\nx1 p q b\n.subckt inner p\n.ends inner\n.ends a\n.subckt b p q\n.ends b\n"
    found = decks.definitions(text)
    assert found["a"] == [".subckt a p q\nx1 p q b\n.subckt inner p\n.ends inner\n.ends a"]
    assert found["b"] == [".subckt b p q\n.ends b"]


# cache

def test_hit_returns_the_same_table(project, capsys):
    first = decks.run(project.corner, "ring_tune", {"vtune_level": "0.3000"}, tag="ring_first")
    second = decks.run(project.corner, "ring_tune", {"vtune_level": "0.3000"}, tag="ring_second")
    assert len(project.runs) == 1
    assert set(first) == set(second)
    for name in first:
        assert np.array_equal(first[name], second[name])
    folder = project.corner.folder / "ring_second"
    assert not (folder / "ring_tune.log").exists()
    marker = (folder / "ring_tune.reused").read_text()
    assert "seconds 12.500" in marker
    assert marker.split()[1] in capsys.readouterr().err
    assert decks.cpu_seconds(folder, "ring_tune") == 0.0
    assert decks.cpu_seconds(project.corner.folder / "ring_first", "ring_tune") == pytest.approx(12.5)


def test_changed_parameter_is_simulated(project):
    decks.run(project.corner, "ring_tune", {"vtune_level": "0.3000"}, tag="ring_low")
    decks.run(project.corner, "ring_tune", {"vtune_level": "0.8000"}, tag="ring_high")
    assert len(project.runs) == 2
    assert not (project.corner.folder / "ring_high" / "ring_tune.reused").exists()


def test_failed_run_leaves_no_entry(project, monkeypatch):
    def fail(folder, target):
        raise BenchError("ngspice failed")

    monkeypatch.setattr(decks, "run_ngspice", fail)
    with pytest.raises(BenchError):
        decks.run(project.corner, "ring_tune")
    assert not decks.CACHE.exists() or not any(decks.CACHE.iterdir())


def test_garbled_table_leaves_no_entry(project, monkeypatch):
    def garble(folder, target):
        project.simulate(folder, target)
        (folder / "ring_tune.txt").write_text("time v(out)\n0 0.1\n")
        return folder / "ring_tune.log"

    monkeypatch.setattr(decks, "run_ngspice", garble)
    with pytest.raises(measure.MeasureError):
        decks.run(project.corner, "ring_tune")
    assert not decks.CACHE.exists() or not any(decks.CACHE.iterdir())


def test_rerun_after_a_hit_is_counted_again(project):
    decks.run(project.corner, "ring_tune", tag="ring")
    decks.run(project.corner, "ring_tune", tag="ring")
    assert (project.corner.folder / "ring" / "ring_tune.reused").exists()
    edit_cell(project, "vco_core", r"\bw=(\S+)", r"w=\g<1>1")
    decks.run(project.corner, "ring_tune", tag="ring")
    assert len(project.runs) == 2
    assert not (project.corner.folder / "ring" / "ring_tune.reused").exists()
    assert (project.corner.folder / "ring" / "ring_tune.log").exists()
