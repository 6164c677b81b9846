import pytest

from elvox import decks


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(decks.BenchError, match="PDK_ROOT"):
        decks.kit()


def test_kit_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(decks.BenchError, match="ihp-sg13g2"):
        decks.kit()


def test_parameter_missing_from_the_deck_fails():
    with pytest.raises(decks.BenchError):
        decks.filled("* title\n.param band=6\n", {"vtune": 0.5})


def test_parameter_is_replaced():
    title, body = decks.filled("* title\n.param band=6\n.param vtune=0.55\n", {"band": 11})
    assert title == "* title"
    assert ".param band=11" in body and ".param vtune=0.55" in body


def test_signoff_grant_limits_the_decks_at_once(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert decks.workers(2) == 1
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    assert decks.workers(2) == 2


def test_without_a_grant_the_bench_runs_side_by_side(monkeypatch):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    assert decks.workers(2) == 2


def test_garbled_grant_fails(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "two")
    with pytest.raises(decks.BenchError, match="OMP_NUM_THREADS"):
        decks.workers(2)
