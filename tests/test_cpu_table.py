import json

import pytest

from elvox import cpu_table
from elvox.decks import BENCHES

TRANSIENT_DECK = "* deck\n.control\ntran 5p 10n 0 5p\nrusage time accept\n.endc\n.end\n"
AC_DECK = "* deck\n.control\nac dec 10 1k 1g\nrusage time\n.endc\n.end\n"


def write_run(root, bench, corner, folder, seconds, points=None, deck=None):
    """One deck's folder: its deck and its log, with the points line when points is given."""
    path = root / "spec" / bench / corner / folder
    path.mkdir(parents=True)
    name = folder.split("_")[0]
    (path / f"{name}.sp").write_text(deck or (AC_DECK if points is None else TRANSIENT_DECK))
    text = "ngspice-45 done\n"
    text += "".join(f"Total analysis time (seconds) = {value}\n" for value in seconds)
    if points is not None:
        text += f"\nAccepted timepoints = {points}\n"
    (path / f"{name}.log").write_text(text)
    return path


def write_report(root, verdict="OPEN", **extra):
    root.mkdir(parents=True, exist_ok=True)
    found = {"version": "1.6c", "name": "elvox", "verdict": verdict, "not_run": [],
             "checks": {"spec": {"status": "fail", "seconds": 2381.4},
                        "faults": {"status": "pass", "seconds": 2046.0}}}
    found.update(extra)
    (root / "report.json").write_text(json.dumps(found))


def whole_run(root):
    write_report(root)
    write_run(root, "model", "tt", "ring_030_03", [12.0], 4000)
    write_run(root, "model", "tt", "ring_080_03", [18.0], 6000)
    write_run(root, "model", "tt", "push_sine", [1.5], 1000)
    write_run(root, "model", "tt", "push_base", [2.5])
    write_run(root, "model", "tt", "lpf", [0.0])
    write_run(root, "loop", "ss_hot", "loop_tran", [600.0], 50000)


def test_steps_and_corners_are_summed(tmp_path):
    whole_run(tmp_path)
    totals = cpu_table.collect(tmp_path / "spec")
    assert totals[("model", "tt", "ring")].seconds == pytest.approx(30.0)
    assert totals[("model", "tt", "ring")].points == 10000
    assert totals[("model", "tt", "pushing")].seconds == pytest.approx(4.0)
    assert totals[("model", "tt", "pushing")].points == 1000
    assert totals[("loop", "ss_hot", "tran")].seconds == pytest.approx(600.0)
    text = cpu_table.report(tmp_path)
    assert "| model | tt | ring | 30 | 10000 | 3000.0 |" in text
    assert "| loop | ss_hot | tran | 600 | 50000 | 12000.0 |" in text
    assert "| model | tt | 0.6 | 11000 | 2863.6 |" in text
    assert "| loop | ss_hot | 10.0 | 50000 | 12000.0 |" in text
    assert "Whole run: 10.6 CPU-minutes of ngspice analysis, 61000 accepted points, 10352.5 CPU ms" in text


def test_rate_is_taken_over_the_transient_decks_alone(tmp_path):
    whole_run(tmp_path)
    text = cpu_table.report(tmp_path)
    # 1.5 s over 1000 points; the .ac deck's 2.5 s would make it 4000
    assert "| model | tt | pushing | 4 | 1000 | 1500.0 |" in text


def test_a_step_without_a_transient_says_so(tmp_path):
    whole_run(tmp_path)
    text = cpu_table.report(tmp_path)
    assert "| model | tt | lpf | 0 | no transient | no transient |" in text


def test_a_deck_whose_branch_ran_no_transient_has_none(tmp_path):
    write_report(tmp_path)
    write_run(tmp_path, "model", "tt", "c2_15f_tank", [3.0], 0)
    text = cpu_table.report(tmp_path)
    assert "| model | tt | c2_15f_tank | 3 | no transient | no transient |" in text


def test_gain_bench_folders_are_named_by_step(tmp_path):
    write_report(tmp_path)
    write_run(tmp_path, "gain", "tt", "gain_ring_08_vmid", [13.0], 2000)
    write_run(tmp_path, "gain", "tt", "gain_ring_08_lock", [26.0], 4000)
    write_run(tmp_path, "gain", "tt", "gain_pump_4", [5.5], 1000)
    totals = cpu_table.collect(tmp_path / "spec")
    assert totals[("gain", "tt", "ring")].seconds == pytest.approx(39.0)
    assert totals[("gain", "tt", "ring")].points == 6000
    assert totals[("gain", "tt", "pump")].seconds == pytest.approx(5.5)


def test_fault_runs_are_added(tmp_path):
    write_report(tmp_path)
    write_run(tmp_path, "model", "tt", "spur", [60.0], 2000)
    write_run(tmp_path / "faults" / "slip" / "run", "model", "tt", "spur", [120.0], 2000)
    (tmp_path / "faults" / "logic" / "run" / "spec").mkdir(parents=True)
    text = cpu_table.report(tmp_path)
    assert "### Fault slip" in text
    assert "### Fault logic\n\nNo ngspice deck ran." in text
    assert "Whole run: 3.0 CPU-minutes of ngspice analysis, 4000 accepted points, 45000.0 CPU ms" in text


def test_header_names_the_run_from_its_report(tmp_path):
    whole_run(tmp_path)
    text = cpu_table.report(tmp_path, "run J")
    assert "run J: configuration elvox; signoff 1.6c; verdict SIGNOFF OPEN; spec check 2381 s of " \
           "wall time; faults check 2046 s of wall time" in text
    write_report(tmp_path, verdict="PARTIAL", not_run=["faults"], checks={})
    text = cpu_table.report(tmp_path)
    assert "verdict SIGNOFF PARTIAL; checks not run: faults" in text
    assert "wall time" not in text


def test_report_without_a_verdict_fails(tmp_path):
    whole_run(tmp_path)
    (tmp_path / "report.json").unlink()
    with pytest.raises(cpu_table.TableError, match="no .*report.json"):
        cpu_table.report(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "elvox"}')
    with pytest.raises(cpu_table.TableError, match="no verdict"):
        cpu_table.report(tmp_path)
    (tmp_path / "report.json").write_text('{"verdict": "PA')
    with pytest.raises(cpu_table.TableError, match="no verdict"):
        cpu_table.report(tmp_path)


def test_log_without_a_time_fails(tmp_path):
    write_run(tmp_path, "model", "tt", "pump", [], 100)
    with pytest.raises(cpu_table.TableError, match="0 'Total analysis time'"):
        cpu_table.collect(tmp_path / "spec")


def test_transient_log_without_its_points_fails(tmp_path):
    folder = write_run(tmp_path, "model", "tt", "pump", [5.0], 100)
    log = folder / "pump.log"
    log.write_text("Total analysis time (seconds) = 5.0\n")
    with pytest.raises(cpu_table.TableError, match="0 'Accepted timepoints'"):
        cpu_table.collect(tmp_path / "spec")
    for garbled in ("Accepted timepoints = many", "Accepted timepoints = 12.5",
                    "Accepted timepoints = -3", "Accepted timepoints 100"):
        log.write_text(f"Total analysis time (seconds) = 5.0\n{garbled}\n")
        with pytest.raises(cpu_table.TableError, match="cannot read"):
            cpu_table.collect(tmp_path / "spec")
    log.write_text("Total analysis time (seconds) = 5.0\nAccepted timepoints = 9\n"
                   "Accepted timepoints = 9\n")
    with pytest.raises(cpu_table.TableError, match="2 'Accepted timepoints'"):
        cpu_table.collect(tmp_path / "spec")


def test_transient_deck_that_does_not_ask_for_points_fails(tmp_path):
    write_run(tmp_path, "model", "tt", "pump", [5.0], 100,
              deck=TRANSIENT_DECK.replace("rusage time accept", "rusage time"))
    with pytest.raises(cpu_table.TableError, match="does not ask for 'accept'"):
        cpu_table.collect(tmp_path / "spec")


def test_log_without_its_deck_fails(tmp_path):
    folder = write_run(tmp_path, "model", "tt", "pump", [5.0], 100)
    (folder / "pump.sp").unlink()
    with pytest.raises(cpu_table.TableError, match="no deck pump.sp"):
        cpu_table.collect(tmp_path / "spec")


def test_missing_run_fails(tmp_path):
    write_report(tmp_path)
    with pytest.raises(cpu_table.TableError, match="run the sign-off first"):
        cpu_table.report(tmp_path)


def test_every_transient_deck_asks_for_its_points():
    decks = sorted(BENCHES.glob("*.sp"))
    transient = [deck for deck in decks if cpu_table.TRANSIENT.search(deck.read_text())]
    assert len(transient) >= 20
    missing = [deck.name for deck in transient if not cpu_table.ASKS_POINTS.search(deck.read_text())]
    assert missing == []
