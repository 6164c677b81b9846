import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from elvox import measure
from elvox.decks import KIT, STDCELLS, TOP_LEVELS, BenchError, Corner, spice_init

ROOT = Path(__file__).resolve().parent.parent

F_REF = 125e6
N_DIV = 32
F_OUT = N_DIV * F_REF

# band scan at VMID, largest capacitance first; then the chosen band's tuning
VMID = 0.55
SCAN_SEGMENT = 2.5e-9
TUNE_POINTS = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80)
TUNE_START = 4e-9
TUNE_SEGMENT = 6e-9
TUNE_SETTLE = 2.5e-9

# whole-loop runs: divider start, reference start, and the transistor run's phase error
DIVIDER_KICK = 5e-9
RESET_RELEASES = (6.5e-9, 7.0e-9, 7.25e-9)
PILOT_REF_START = 2e-9
TRAN_CYCLES = 10
TRAN_PHASE_ERROR = 150e-12

# settling run: VTUNE preset to VMID by HOLD, and a phase error
HOLD_RELEASE = 40e-9
SETTLE_PHASE_ERROR = 1.0e-9
SETTLE_TIME = 3.0e-6
LOCK_TOLERANCE = 25e-12
LOCK_HOLD = 40


def transient(corner, name, body, step, stop, vectors):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* elvox {name} at {corner.name}\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        f".include {STDCELLS}\n"
        + "".join(f".include {ROOT / 'cells/top' / level}.spice\n" for level in TOP_LEVELS)
        + f"{body}\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"tran {step} {stop:.6g} 0 {step}\n"
        f"wrdata {name}.txt {' '.join(vectors)}\n"
        "quit\n"
        ".endc\n"
        ".end\n"
    )
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {name} ({log}): {failed[:3] or done.returncode}")
    return measure.load(folder / f"{name}.txt")


def digital(name, node, high, resistance=100):
    level = "{vdd}" if high else "0"
    return f"v{name} {node}_s 0 {level}\nr{name} {node}_s {node} {resistance}"


def band_sources(code):
    return "\n".join(digital(f"b{bit}", f"b{bit}", (code >> bit) & 1) for bit in range(4))


def band_steps(schedule, stop):
    # schedule: (start time, code) pairs; each bit's source steps in 20 ps
    lines = []
    for bit in range(4):
        points = []
        for index, (start, code) in enumerate(schedule):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            end = schedule[index + 1][0] if index + 1 < len(schedule) else stop
            points += [f"{start + (20e-12 if index else 0):.6g} {level}", f"{end:.6g} {level}"]
        lines.append(f"vb{bit} b{bit}_s 0 pwl({' '.join(points)})\nrb{bit} b{bit}_s b{bit} 100")
    return "\n".join(lines)


def kick(node):
    # a 0.4 ns current pulse into one tank node starts the ring from rest
    return f"ikick 0 {node} pwl(0 0 0.1n 0 0.2n 200u 0.5n 200u 0.6n 0)"


def divider_kicks(prefix):
    # A symmetric CML divider rests at its balance point in simulation, where noise would tip it
    # on silicon. A 100 ps pulse into one output of each stage, once its clock runs, starts it.
    lines = []
    for name, node, at in (("kd1", "ck2p", DIVIDER_KICK), ("kd2", "ck1p", DIVIDER_KICK + 0.5e-9)):
        lines.append(f"i{name} 0 {prefix}{node} pwl(0 0 {at:.4g} 0 {at + 20e-12:.4g} 300u "
                     f"{at + 100e-12:.4g} 300u {at + 120e-12:.4g} 0)")
    return "\n".join(lines)


def reference(start):
    # 0.8 Vpp sine through 50 ohm into 1 pF of pad. It starts falling at start, so REF_CK, which
    # rests mid-rail, goes low before its first rising edge half a period later.
    return "\n".join([
        f"vref refs 0 sin(0 0.4 {F_REF:.6g} {start:.6g} 0 180)",
        "rrefp refs refp 50",
        "cpadp refp 0 1p",
        "rrefn refn 0 50",
        "cpadn refn 0 1p",
    ])


PHASES = " ".join(f"ph{k}p ph{k}n" for k in range(8))
PHASE_VECTORS = [f"v(ph{k}p,ph{k}n)" for k in range(8)]
LOADS = "\n".join(f"cl{k}p ph{k}p 0 30f\ncl{k}n ph{k}n 0 30f" for k in range(8))


# ring, bias, phase tree and first divider stage; control voltage stepped
def ring_deck(band_lines):
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2"
        " vdd 0 bias_ref",
        "xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 b0 b1 b2 b3"
        " ib_vco0 ib_vco1 ib_vco2 ib_vco3 ring_en vdd 0 vco_ring",
        f"xtree d0p d0n d1p d1n d2p d2n d3p d3n {PHASES} ck4p ck4n ib_buf vdd 0 ph_tree",
        "* first divider stage as the driver's load, biased by its own unit here",
        "xdiv1 ck4p ck4n ck2p ck2n ib_d1 vdd 0 div2_cml",
        "idiv1 ib_d1 0 20u",
        "* track-and-hold load, 30 fF a side",
        LOADS,
        band_lines,
        digital("en", "ring_en", True),
        kick("d0p"),
    ])


# every band at VMID in one transient; the preset band is the one nearest the target, as the
# logic's search would leave it
def band_scan(corner):
    codes = list(range(15, -1, -1))
    start = 4e-9
    schedule = [(0.0, codes[0])] + [(start + k * SCAN_SEGMENT, code) for k, code in enumerate(codes)]
    stop = start + len(codes) * SCAN_SEGMENT
    body = "\n".join([ring_deck(band_steps(schedule, stop)), f"vtune vtune 0 {VMID}"])
    table = transient(corner, "scan", body, "5p", stop, ["v(ph0p,ph0n)"])
    t = measure.column(table, "time")
    ph0 = measure.column(table, "v(ph0p,ph0n)")
    freqs = {}
    for index, code in enumerate(codes):
        end = start + (index + 1) * SCAN_SEGMENT
        window = (t > end - 1.2e-9) & (t < end)
        freqs[code] = measure.frequency(t[window], ph0[window])
    band = min(freqs, key=lambda code: abs(freqs[code] - F_OUT))
    return band, freqs


# frequency over the settled part of each control step
def tuning_frequencies(table):
    t = measure.column(table, "time")
    ph0 = measure.column(table, "v(ph0p,ph0n)")
    freqs = []
    for index in range(len(TUNE_POINTS)):
        window = (t > segment_start(index) + TUNE_SETTLE) & (t < segment_start(index + 1))
        freqs.append(measure.frequency(t[window], ph0[window]))
    return np.array(freqs)


def segment_start(index):
    return TUNE_START + index * TUNE_SEGMENT


def tune(corner, band):
    points = [(0.0, TUNE_POINTS[0])]
    for index in range(1, len(TUNE_POINTS)):
        start = segment_start(index)
        points += [(start, TUNE_POINTS[index - 1]), (start + 0.2e-9, TUNE_POINTS[index])]
    stop = segment_start(len(TUNE_POINTS))
    points.append((stop, TUNE_POINTS[-1]))
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    body = "\n".join([
        ring_deck(band_sources(band)),
        f"vtune vtune_s 0 pwl({pwl})",
        "rtune vtune_s vtune 10",
    ])
    table = transient(corner, "tune", body, "5p", stop,
                      ["v(ph0p,ph0n)", "v(vtune)", "i(vtune)", "i(vdd)"])
    (corner.folder / "tune" / "band.txt").write_text(f"{band}\n")
    t = measure.column(table, "time")
    freqs = tuning_frequencies(table)
    itune = measure.column(table, "i(vtune)")

    # varactor load: charge taken by each control step, less the average current around it
    loads = []
    for index in range(1, len(TUNE_POINTS)):
        start = segment_start(index)
        before = (t > start - 2e-9) & (t < start)
        during = (t > start) & (t < start + 2e-9)
        base = np.mean(itune[before])
        charge = np.trapezoid(itune[during] - base, t[during])
        loads.append(-charge / (TUNE_POINTS[index] - TUNE_POINTS[index - 1]))
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"tuning at band {band} is not monotonic: {freqs}")
    if not freqs[0] <= F_OUT <= freqs[-1]:
        raise BenchError(f"band {band} spans {freqs[0] / 1e9:.3f} to "
                         f"{freqs[-1] / 1e9:.3f} GHz and misses {F_OUT / 1e9:.3f} GHz")
    vtune_lock = float(np.interp(F_OUT, freqs, TUNE_POINTS))
    above = int(np.searchsorted(freqs, F_OUT))
    kvco = float((freqs[above] - freqs[above - 1])
                 / (TUNE_POINTS[above] - TUNE_POINTS[above - 1]))
    return {"band": band, "vtune": np.array(TUNE_POINTS), "freq": freqs, "kvco": kvco,
            "vtune_lock": vtune_lock, "load": float(np.mean(loads))}


# the whole loop on transistors, with the control voltage forced or preset
def pll_deck(band, vtune, ref_start, forced, release):
    if forced:
        tune_lines = [f"vtune vtune_s 0 {vtune:.5f}", "rtune vtune_s vtune 10"]
    else:
        # in lock the detector rests between edges, so its flip-flops start cleared
        tune_lines = [f".ic v(vtune)={vtune:.5f} v(vctrl)={vtune:.5f}"
                      " v(xpll.xpfd.xffup.net5)=0 v(xpll.xpfd.xffdn.net5)=0"]
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"xpll refp refn b0 b1 b2 b3 icp0 icp1 icp2 hold hold_sel0 hold_sel1 ring_en div_rstb {PHASES}",
        "+ rot ref_ck fb_ck q4 vctrl vtune vdd 0 elvox_pll",
        reference(ref_start),
        "* track-and-hold load, 30 fF a side",
        LOADS,
        band_sources(band),
        digital("icp2", "icp2", True),
        digital("icp1", "icp1", False),
        digital("icp0", "icp0", False),
        digital("hold", "hold", forced),
        digital("holdsel0", "hold_sel0", False),
        digital("holdsel1", "hold_sel1", False),
        digital("en", "ring_en", True),
        f"vrst div_rstb_s 0 pwl(0 0 {release:.4g} 0 {release + 50e-12:.4g} {{vdd}})",
        "rrst div_rstb_s div_rstb 100",
        kick("xpll.d0p"),
        divider_kicks("xpll."),
        *tune_lines,
    ])


PLL_VECTORS = PHASE_VECTORS + ["v(ref_ck)", "v(fb_ck)", "v(vtune)", "v(vctrl)",
                               "v(xpll.up)", "v(xpll.dn)", "v(rot)", "i(vdd)"]


# The whole loop runs a little off the ring-and-tree tuning run at the same VTUNE, so a short run
# of it at the tuning's lock voltage corrects that voltage first. The pilot proper then runs at
# the corrected voltage, which the transistor run starts from, so that both start their dividers
# from the same ring phase.
def lock_voltage(corner, tuning):
    stop = 14e-9
    body = pll_deck(tuning["band"], tuning["vtune_lock"], PILOT_REF_START, True,
                    RESET_RELEASES[0])
    table = transient(corner, "trim", body, "5p", stop, ["v(ph0p,ph0n)"])
    t = measure.column(table, "time")
    late = t > stop - 6e-9
    fout = measure.frequency(t[late], measure.column(table, "v(ph0p,ph0n)")[late])
    return tuning["vtune_lock"] + (F_OUT - fout) / tuning["kvco"], fout


# control voltage forced: feedback edge times and the reference path's delay
def pilot(corner, band, vtune):
    # The first divided period after reset comes out a 1 GHz cycle short when the first Q8 edge
    # misses retime's next sample. A later release moves that edge away from the sample.
    for release in RESET_RELEASES:
        timing = pilot_run(corner, band, vtune, release)
        if timing["align"] == 0:
            break
    return timing


def pilot_run(corner, band, vtune, release):
    stop = release + 3.5 / F_REF
    body = pll_deck(band, vtune, PILOT_REF_START, True, release)
    table = transient(corner, "pilot", body, "5p", stop, ["v(ref_ck)", "v(fb_ck)"])
    t = measure.column(table, "time")
    half = corner.vdd / 2
    fb = measure.crossings(t, measure.column(table, "v(fb_ck)"), half)
    ref = measure.crossings(t, measure.column(table, "v(ref_ck)"), half)
    fb = fb[fb > release]
    ref = ref[ref > PILOT_REF_START]
    if len(fb) < 4 or len(ref) < 1:
        raise BenchError(f"pilot run at {corner.name}: {len(fb)} feedback and {len(ref)} "
                         "reference edges, too few to place the reference")

    # the run aligns on the first full period
    periods = np.diff(fb)
    period = float(periods[-1])
    full = np.abs(periods / period - 1) < 0.01
    first = int(np.argmax(full))
    if not np.all(full[first:]):
        raise BenchError(f"pilot run at {corner.name}: divided periods {periods * 1e9} ns")
    return {"vtune": vtune, "release": release, "fb_edge": float(fb[first]), "align": first,
            "fb_period": period, "fout": N_DIV / period,
            "ref_delay": float(ref[0] - PILOT_REF_START)}


def transistor_run(corner, tuning, timing):
    vtune = timing["vtune"]
    # a reference edge lands TRAN_PHASE_ERROR ahead of the first full divided period, with one
    # more edge ahead of any short period before it
    fb_edge = timing["fb_edge"]
    ref_start = fb_edge - TRAN_PHASE_ERROR - timing["ref_delay"] - timing["align"] / F_REF
    if ref_start < 0:
        raise BenchError(f"transistor run at {corner.name}: the reference would start at "
                         f"{ref_start * 1e9:.2f} ns")
    start = fb_edge - 0.5 / F_REF
    stop = fb_edge + (TRAN_CYCLES + 0.5) / F_REF
    body = pll_deck(tuning["band"], vtune, ref_start, False, timing["release"])
    table = transient(corner, "tran", body, "5p", stop, PLL_VECTORS)
    late = measure.column(table, "time") > start
    table = {name: values[late] for name, values in table.items()}
    t = measure.column(table, "time")
    half = corner.vdd / 2
    ref_ck = measure.column(table, "v(ref_ck)")
    fb_ck = measure.column(table, "v(fb_ck)")
    ph0 = measure.column(table, "v(ph0p,ph0n)")

    fb = measure.crossings(t, fb_ck, half)
    if len(fb) < TRAN_CYCLES + 1:
        raise BenchError(f"transistor run at {corner.name}: {len(fb)} feedback edges in "
                         f"{TRAN_CYCLES + 1} reference cycles")
    window = (t >= fb[0] - 0.1e-9) & (t <= fb[-1] + 0.1e-9)
    counts = measure.cycle_counts(t[window], ph0[window], fb_ck[window], half)
    fout = measure.frequency(t[window], ph0[window])
    phases = [measure.column(table, name) for name in PHASE_VECTORS]
    spacings = measure.phase_spacings(t, phases, fb[0])
    _, errors = measure.phase_errors(t, ref_ck, fb_ck, half)
    up = measure.column(table, "v(xpll.up)")
    dn = measure.column(table, "v(xpll.dn)")
    sign_ok = measure.correction_sign_ok(t, up, dn, half, float(errors[0]))
    supply = -measure.column(table, "i(vdd)")
    power = corner.vdd * float(np.mean(supply[window]))
    rot = measure.column(table, "v(rot)")[t > fb[-2]]
    return {"counts": counts, "fout": fout, "spacings": spacings, "rot": float(np.min(rot)),
            "order_ok": measure.order_ok(spacings) and measure.mode_ok(fout, F_REF, N_DIV),
            "sign_ok": sign_ok, "power": power, "errors": errors}


# reference path, detector, pump, filter and bias on transistors; oscillator and dividers
# behavioural, fitted to the tuning run at this corner
def settle_deck(tuning, corner):
    # the reference sine first rises half a period in; the feedback edge starts
    # SETTLE_PHASE_ERROR behind it
    offset = -0.5 - SETTLE_PHASE_ERROR * F_REF
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2"
        " vdd 0 bias_ref",
        "xrefbuf refp refn refcp refcn ib_div vdd 0 ref_buf",
        "xrefck refcp refcn ref_ck vdd 0 cml2cmos",
        "xpfd ref_ck fb_ck up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp",
        "xlpf vctrl vtune vdd 0 lpf",
        "xfbck fbp fbn fb_ck vdd 0 cml2cmos",
        "* unit diodes of the divider blocks, which share the reference buffer's bias net",
        *[f"xunit{k} ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1" for k in range(4)],
        reference(0.0),
        digital("icp2", "icp2", True),
        digital("icp1", "icp1", False),
        digital("icp0", "icp0", False),
        f"vhold hold_s 0 pwl(0 {{vdd}} {HOLD_RELEASE:.4g} {{vdd}} {HOLD_RELEASE + 50e-12:.4g} 0)",
        "rhold hold_s hold 100",
        digital("holdsel0", "hold_sel0", False),
        digital("holdsel1", "hold_sel1", False),
        "* behavioural oscillator and dividers: phase deviation in divided cycles",
        f"bdev 0 dev i=({tuning['kvco']:.6g}*(v(vtune)-{tuning['vtune_lock']:.6g}))/{N_DIV}",
        "cdev dev 0 1",
        "rdev dev 0 1e12",
        f"cvar vtune 0 {tuning['load']:.4g}",
        f"bfb fbi 0 v=tanh(40*sin(2*pi*({F_REF:.6g}*time+v(dev)+{offset:.6g})))",
        "bfbp fbps 0 v={vdd}-0.2+0.2*v(fbi)",
        "bfbn fbns 0 v={vdd}-0.2-0.2*v(fbi)",
        "rfbp fbps fbp 500",
        "rfbn fbns fbn 500",
        "cfbp fbp 0 10f",
        "cfbn fbn 0 10f",
        ".ic v(dev)=0",
    ])


def settle(corner, tuning):
    body = settle_deck(tuning, corner)
    table = transient(corner, "settle", body, "40p", SETTLE_TIME,
                      ["v(ref_ck)", "v(fb_ck)", "v(vtune)", "v(vctrl)"])
    t = measure.column(table, "time")
    half = corner.vdd / 2
    verdict = measure.judge_lock(t, measure.column(table, "v(ref_ck)"),
                                 measure.column(table, "v(fb_ck)"), half,
                                 LOCK_TOLERANCE, LOCK_HOLD)
    verdict["vtune_final"] = float(measure.column(table, "v(vtune)")[-1])
    return verdict


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model"):
        print("usage: python3 -m elvox.blocks loop|model", file=sys.stderr)
        return 2
    corner = Corner()
    if argv[1] == "model":
        from elvox import model_bench
        return model_bench.main(corner, os.environ.get("ELVOX_DECK"))
    band, scan = band_scan(corner)
    for code in sorted(scan):
        print(f"scan_freq_ghz = {scan[code] / 1e9:.5f}")
    print(f"scan_band = {band}")

    tuning = tune(corner, band)
    for freq in tuning["freq"]:
        print(f"tune_freq_ghz = {freq / 1e9:.5f}")
    print(f"tune_kvco_mhz_per_v = {tuning['kvco'] / 1e6:.2f}")
    print(f"tune_vtune_lock_v = {tuning['vtune_lock']:.4f}")
    print(f"tune_vtune_load_pf = {tuning['load'] * 1e12:.3f}")

    vtune, trim_fout = lock_voltage(corner, tuning)
    print(f"trim_fout_ghz = {trim_fout / 1e9:.5f}")
    print(f"trim_vtune_v = {vtune:.4f}")
    timing = pilot(corner, band, vtune)
    print(f"pilot_ref_delay_ns = {timing['ref_delay'] * 1e9:.4f}")
    print(f"pilot_fb_edge_ns = {timing['fb_edge'] * 1e9:.4f}")
    print(f"pilot_short_periods = {timing['align']}")
    print(f"pilot_reset_release_ns = {timing['release'] * 1e9:.2f}")
    print(f"pilot_fout_ghz = {timing['fout'] / 1e9:.5f}")
    print(f"pilot_fb_period_ns = {timing['fb_period'] * 1e9:.4f}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle, corner, tuning)
        running = pool.submit(transistor_run, corner, tuning, timing)
        verdict = settling.result()
        tran = running.result()

    print(f"settle_locked = {int(verdict['locked'])}")
    if verdict["lock_time"] is not None:
        print(f"settle_lock_time_us = {verdict['lock_time'] * 1e6:.4f}")
    print(f"settle_final_error_ps = {verdict['final_error'] * 1e12:.3f}")
    print(f"settle_vtune_final_v = {verdict['vtune_final']:.4f}")
    for count in tran["counts"][:TRAN_CYCLES]:
        print(f"tran_count = {count}")
    print(f"tran_sign_ok = {int(tran['sign_ok'])}")
    print(f"tran_fout_ghz = {tran['fout'] / 1e9:.5f}")
    print(f"tran_order_ok = {int(tran['order_ok'])}")
    for spacing in tran["spacings"]:
        print(f"tran_spacing_deg = {spacing:.3f}")
    print(f"tran_phase_error_ps = {tran['errors'][0] * 1e12:.2f}")
    print(f"tran_rot_v = {tran['rot']:.3f}")
    print(f"power_mw = {tran['power'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
