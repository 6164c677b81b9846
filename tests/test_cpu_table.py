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
    write_log(tmp_path, "gain", "tt", "gain_ring_08_vmid", [13.0])
    write_log(tmp_path, "gain", "tt", "gain_ring_08_lock", [26.0])
    write_log(tmp_path, "gain", "tt", "gain_pump_4", [5.5])
    totals = cpu_table.collect(tmp_path / "spec")
    assert totals[("gain", "tt", "ring")] == pytest.approx(39.0)
    assert totals[("gain", "tt", "pump")] == pytest.approx(5.5)
    assert totals[("model", "tt", "ring")] == pytest.approx(30.0)
    assert totals[("model", "tt", "pushing")] == pytest.approx(4.0)
    assert totals[("loop", "ss_hot", "tran")] == pytest.approx(600.0)
    text = cpu_table.report(tmp_path)
    assert "| model | tt | 0.6 |" in text
    assert "| loop | ss_hot | 10.0 |" in text
    assert "| gain | tt | 0.7 |" in text
    assert "Whole run: 11.3 CPU-minutes" in text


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
