import ast
from pathlib import Path

import pytest

from elvox import model_bench
from elvox.decks import BenchError

STEP_MODULES = ("oscillator", "pump", "divider", "pushing", "model_step", "c2_sweep", "vreg")


def fake_steps(monkeypatch, names):
    runs = []

    def make(name):
        def function(corner, results):
            runs.append(name)
            return {f"{name}_figure": 1, "_kept": name}
        return function

    monkeypatch.setattr(model_bench, "STEPS", {name: make(name) for name in names})
    monkeypatch.setattr(model_bench, "NAMED_ONLY", {"c2": make("c2")})
    return runs


@pytest.mark.parametrize("module", STEP_MODULES)
def test_step_modules_do_not_import_the_bench(module):
    tree = ast.parse((Path(model_bench.__file__).parent / f"{module}.py").read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            assert node.module != "elvox.model_bench"
            assert "model_bench" not in [alias.name for alias in node.names]
        if isinstance(node, ast.Import):
            assert "elvox.model_bench" not in [alias.name for alias in node.names]


def test_table_holds_every_lane_step():
    laned = [name for lane in model_bench.LANES for name in lane]
    assert set(laned) <= set(model_bench.STEPS)
    assert list(model_bench.STEPS)[-2:] == ["spur", "loopmodel"]
    assert "c2" not in model_bench.STEPS


def test_whole_bench_runs_lanes_then_the_rest(monkeypatch, capsys):
    runs = fake_steps(monkeypatch, ["ring", "divider", "pump", "pushing", "vreg", "spur", "loopmodel"])
    assert model_bench.main(None) == 0
    assert sorted(runs[:5]) == ["divider", "pump", "pushing", "ring", "vreg"]
    assert runs.index("ring") < runs.index("divider")
    assert runs.index("pump") < runs.index("pushing") < runs.index("vreg")
    assert runs[5:] == ["spur", "loopmodel"]
    printed = capsys.readouterr().out
    assert "loopmodel_figure = 1" in printed
    assert "_kept" not in printed


def test_named_step_runs_alone(monkeypatch):
    runs = fake_steps(monkeypatch, ["ring", "pump", "spur", "loopmodel"])
    model_bench.main(None, "pump")
    model_bench.main(None, "c2")
    assert runs == ["pump", "c2"]


def test_listed_steps_run_in_their_order(monkeypatch):
    runs = fake_steps(monkeypatch, ["ring", "pump", "spur", "loopmodel"])
    model_bench.main(None, "ring,pump,spur")
    assert runs == ["ring", "pump", "spur"]
    with pytest.raises(BenchError, match="nostep"):
        model_bench.main(None, "ring,nostep")


def test_unknown_step_fails(monkeypatch):
    fake_steps(monkeypatch, ["ring", "pump"])
    with pytest.raises(BenchError, match="nostep"):
        model_bench.main(None, "nostep")
