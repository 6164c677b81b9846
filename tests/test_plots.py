import numpy as np
import pytest

from elvox import oscillator, plots

STEP = 2.5e-12


def band_frequency(code, volts):
    return 3.5e9 + code * 60e6 + (volts - 0.30) * 500e6


REACHING = [5, 6, 7, 8]


def write_run(folder, level, chain, name=None):
    run = folder / (name or f"ring_{round(level * 100):03d}_{chain[0]:02d}")
    run.mkdir()
    ends = oscillator.slot_ends(chain)
    params = {"vtune_level": f"{level:.4f}", "slots": len(chain), "finish": f"{ends[-1]:.6g}"}
    params.update({f"change{slot}": f"{end:.6g}" for slot, end in enumerate(ends[:-1], 1)})
    codes = chain + [chain[-1]] * (oscillator.SLOTS - len(chain))
    params.update({f"code{slot}": code for slot, code in enumerate(codes)})
    lines = ["* ring tuning"] + [f".param {name}={value}" for name, value in params.items()]
    (run / "ring_tune.sp").write_text("\n".join(lines + [".end"]) + "\n")

    # phase carried across the slots, each slot at its band's frequency
    t = np.arange(int((ends[-1] + oscillator.TAIL) / STEP) + 1) * STEP
    slot = np.minimum(np.searchsorted(ends, t), len(chain) - 1)
    frequency = np.array([band_frequency(code, level) for code in chain])[slot]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * STEP)))
    columns = {"time": t, "v(vmid)": np.full_like(t, 0.55)}
    for core in range(oscillator.CORES):
        columns[f"v(d{core}p)"] = 0.8 + 0.3 * np.sin(phase + core * np.pi / 4)
        columns[f"v(d{core}n)"] = 0.8 - 0.3 * np.sin(phase + core * np.pi / 4)
    np.savetxt(run / "ring_tune.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")


def write_step(folder):
    full = [list(chain) for chain in oscillator.CHAINS]
    for level in oscillator.ENDS:
        for chain in full:
            write_run(folder, level, chain)
    for level in oscillator.INNER:
        for chain in full:
            if set(chain) & set(REACHING):
                write_run(folder, level,
                          chain[:max(chain.index(code) for code in chain if code in REACHING) + 1])
    lines = [f"band_freq_ghz = {band_frequency(code, 0.55) / 1e9:.4f}" for code in oscillator.CODES]
    lines += ["kvco_mhz_per_v = 500.0"] * len(REACHING)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def step_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model") / "tt"
    folder.mkdir()
    write_step(folder)
    return folder


def test_ring_curves(step_folder):
    curves, reaching = plots.ring_curves(step_folder)
    assert reaching == REACHING
    for code, (vtune, frequency) in curves.items():
        expected = (list(oscillator.ENDS) + list(oscillator.INNER) if code in REACHING
                    else list(oscillator.ENDS))
        assert list(vtune) == sorted(expected)
        assert frequency == pytest.approx([band_frequency(code, volts) for volts in vtune],
                                          rel=1e-4)


def test_ring_curves_need_the_finished_step(step_folder, tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "ring_030_15").symlink_to(step_folder / "ring_030_15")
    (folder / "command.log").write_text("cover_lo_ghz = 3.6\n")
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.ring_curves(folder)


def test_ring_curves_refuse_a_left_over_run(step_folder, tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    for run in step_folder.iterdir():
        (folder / run.name).symlink_to(run)
    write_run(folder, 0.55, [6], name="ring_055_old")
    with pytest.raises(plots.PlotError, match="earlier run"):
        plots.ring_curves(folder)


def test_ring_curves_match_the_log(step_folder, tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    for run in step_folder.glob("ring_*"):
        (folder / run.name).symlink_to(run)
    lines = (step_folder / "command.log").read_text().splitlines()
    lines[3] = f"band_freq_ghz = {band_frequency(3, 0.55) / 1e9 + 0.005:.4f}"
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="band 3 is"):
        plots.ring_curves(folder)


def test_missing_folder_draws_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main(["plots", str(tmp_path / "spec"), "--out", str(out)]) == 1
    assert "spec/model/tt" in capsys.readouterr().err
    assert not out.exists()


def write_settle(folder, printed):
    run = folder / plots.SETTLE_RUN
    run.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    t = np.arange(0, 80e-9, 10e-12)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * 125e6 * t)
    fb = 0.6 + 0.6 * np.sin(2 * np.pi * 125e6 * (t - 100e-12))
    vtune = 0.5 + 0.05 * t / t[-1]
    np.savetxt(run / f"{plots.SETTLE_RUN}.txt", np.column_stack([t, ref, fb, vtune]),
               header="time v(ref_ck) v(fb_ck) v(vtune)", comments="")
    (folder / "command.log").write_text(f"settle_locked = 1\nsettle_vtune_final_v = {printed}\n")


def test_settling_run(tmp_path):
    write_settle(tmp_path, 0.55)
    t, vtune, times, errors = plots.settling_run(tmp_path)
    assert len(times) == 9
    assert errors == pytest.approx(np.full(9, 100e-12), abs=0.5e-12)
    assert vtune[-1] == pytest.approx(0.55)


def test_settling_run_matches_the_log(tmp_path):
    write_settle(tmp_path, 0.5)
    with pytest.raises(plots.PlotError, match="ends at 0.5500 V"):
        plots.settling_run(tmp_path)
