import pytest

from elvox import cpu_table


def write_log(root, bench, corner, folder, seconds):
    path = root / "spec" / bench / corner / folder
    path.mkdir(parents=True)
    text = "".join(f"Total analysis time (seconds) = {value}\n" for value in seconds)
    (path / f"{folder.split('_')[0]}.log").write_text("ngspice-45 done\n" + text)


def test_steps_and_corners_are_summed(tmp_path):
    write_log(tmp_path, "model", "tt", "ring_030_03", [12.0])
    write_log(tmp_path, "model", "tt", "ring_080_03", [18.0])
    write_log(tmp_path, "model", "tt", "push_sine", [1.5])
    write_log(tmp_path, "model", "tt", "push_base", [2.5])
    write_log(tmp_path, "loop", "ss_hot", "loop_tran", [600.0])
    totals = cpu_table.collect(tmp_path / "spec")
    assert totals[("model", "tt", "ring")] == pytest.approx(30.0)
    assert totals[("model", "tt", "pushing")] == pytest.approx(4.0)
    assert totals[("loop", "ss_hot", "tran")] == pytest.approx(600.0)
    text = cpu_table.report(tmp_path)
    assert "| model | tt | 0.6 |" in text
    assert "| loop | ss_hot | 10.0 |" in text
    assert "Whole run: 10.6 CPU-minutes" in text


def test_fault_runs_are_added(tmp_path):
    write_log(tmp_path, "model", "tt", "spur", [60.0])
    write_log(tmp_path / "faults" / "slip" / "run", "model", "tt", "spur", [120.0])
    text = cpu_table.report(tmp_path)
    assert "### Fault slip" in text
    assert "Whole run: 3.0 CPU-minutes" in text


def test_log_without_a_time_fails(tmp_path):
    write_log(tmp_path, "model", "tt", "pump", [])
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path / "spec")


def test_missing_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.report(tmp_path)


def write_marker(root, bench, corner, folder, text):
    path = root / "spec" / bench / corner / folder
    path.mkdir(parents=True)
    (path / f"{folder.split('_')[0]}.reused").write_text(text)
    return path


def test_reused_decks_count_zero_and_are_listed(tmp_path):
    write_log(tmp_path, "model", "tt", "spur", [90.0])
    write_marker(tmp_path, "model", "tt", "ring_030_03", "key 0123abcd\nseconds 45.000\n")
    write_marker(tmp_path, "model", "tt", "ring_080_03", "key 4567ef01\nseconds 75.000\n")
    totals = cpu_table.collect(tmp_path / "spec")
    assert totals[("model", "tt", "ring")] == 0.0
    assert totals[("model", "tt", "spur")] == pytest.approx(90.0)
    assert cpu_table.reused(tmp_path / "spec") == [("model", "tt", "ring_030_03", "0123abcd", 45.0),
                                                   ("model", "tt", "ring_080_03", "4567ef01", 75.0)]
    text = cpu_table.report(tmp_path)
    assert "| model | tt | ring | 0 |" in text
    assert "| model | tt | ring_080_03 | 4567ef01 | 75 |" in text
    assert "Reused: 2 decks, 2.0 CPU-minutes not simulated again." in text
    assert "Whole run: 1.5 CPU-minutes" in text


def test_log_beside_a_marker_is_not_counted(tmp_path):
    path = write_marker(tmp_path, "model", "tt", "pump", "key 89ab\nseconds 30\n")
    (path / "pump.log").write_text("Total analysis time (seconds) = 30\n")
    assert cpu_table.collect(tmp_path / "spec")[("model", "tt", "pump")] == 0.0


def test_garbled_marker_fails(tmp_path):
    write_marker(tmp_path, "model", "tt", "pump", "key 89ab\nseconds many\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.report(tmp_path)


def test_marker_without_key_fails(tmp_path):
    write_marker(tmp_path, "model", "tt", "pump", "seconds 30\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.reused(tmp_path / "spec")
