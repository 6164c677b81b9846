import os
import sys

import numpy as np

from elvox import decks, measure
from elvox.decks import BenchError

# Each job runs its decks at the corner and returns its figures. ELVOX_NOTES names the jobs to
# run, with commas between them; without it every job runs.
JOBS = {}


def job(name):
    def register(function):
        JOBS[name] = function
        return function
    return register


def cpu(corner, *runs):
    return round(sum(decks.cpu_seconds(corner.folder / folder, deck) for folder, deck in runs), 1)


# bias_ref

SINKS = ("i(vmcp)", "i(vmv0)", "i(vmv1)", "i(vmv2)", "i(vmv3)", "i(vmmon)", "i(vmbuf)", "i(vmdiv)")
VOLTAGES = ("vmidl", "vmid", "vmidh", "vvar", "vg2")


@job("bias")
def bias(corner):
    tables = decks.run(corner, "bias_op", outputs=["bias_vdd.txt", "bias_off.txt"], scale="v-sweep")
    sweep = tables["bias_vdd.txt"]
    vdd = measure.column(sweep, "v-sweep")
    temperature = measure.load(corner.folder / "bias_op" / "bias_temp.txt", "temp-sweep")

    def at(name, volts=corner.vdd):
        return measure.value_at(vdd, measure.column(sweep, name), volts)

    unit = at("i(vmcp)")
    if unit < 10e-6:
        raise BenchError(f"the unit current is {unit * 1e6:.2f} uA: bias_ref sits in its zero-current state")
    own = -at("i(vsup)") - sum(at(name) for name in SINKS)
    degrees = measure.column(temperature, "temp-sweep")
    over_temperature = [measure.value_at(degrees, measure.column(temperature, "i(vmcp)"), value)
                        for value in (-40, 27, 125)]
    off = measure.column(tables["bias_off.txt"], "v-sweep")
    figures = {
        "bias_unit_ua": round(unit * 1e6, 2),
        "bias_buf_ua": round(at("i(vmbuf)") * 1e6, 1),
        "bias_div_ua": round(at("i(vmdiv)") * 1e6, 1),
        "bias_own_ma": round(own * 1e3, 3),
    }
    for name in VOLTAGES:
        figures[f"bias_{name}_v"] = round(at(f"v({name})"), 4)
    figures["bias_unit_vdd_pct"] = round(
        100 * (at("i(vmcp)", 1.26) - at("i(vmcp)", 1.14)) / at("i(vmcp)", 1.20), 2)
    figures["bias_dv_dvdd"] = [round(measure.sensitivity(vdd, measure.column(sweep, f"v({name})")), 3)
                               for name in ("vmid", "vmidh", "vg2", "vvar")]
    figures["bias_unit_temp_ua"] = [round(value * 1e6, 2) for value in over_temperature]
    figures["bias_temp_spread_pct"] = round(measure.spread_pct(over_temperature), 2)
    figures["bias_off_na"] = round(
        -measure.value_at(off, measure.column(tables["bias_off.txt"], "i(vsup)"), corner.vdd) * 1e9, 1)
    figures["bias_cpu_s"] = cpu(corner, ("bias_op", "bias_op"))
    return figures


START_RUNS = {
    "ramp": {"supply_start": "0", "en_rise": "1n"},
    "en": {"supply_start": "{vdd}", "en_rise": "1u"},
}
START_EVENT = 1e-6
START_TOLERANCE = 0.01


@job("bias_start")
def bias_start(corner):
    figures = {}
    runs = []
    for name, params in START_RUNS.items():
        tag = f"bias_start_{name}"
        table = decks.run(corner, "bias_start", params=params, tag=tag)
        runs.append((tag, "bias_start"))
        t = measure.column(table, "time")
        for node in ("vmid", "vvar"):
            v = measure.column(table, f"v({node})")
            final = measure.time_mean(t, v, t[-1] - 1e-6, t[-1])
            if node == "vmid" and final < 0.3:
                raise BenchError(f"{name}: VMID ends at {final:.3f} V, bias_ref did not start")
            settle = measure.settling_time(t, v, final, START_TOLERANCE * final, START_EVENT)
            figures[f"start_{name}_{node}_us"] = round(settle * 1e6, 2)
    figures["bias_start_cpu_s"] = cpu(corner, *runs)
    return figures


# vreg's pass device

PASS_WIDTHS_MM = (2, 3, 4)
PASS_CURRENT = 25e-3
RAIL = 0.85


@job("pass")
def pass_device(corner):
    table = decks.run(corner, "vreg_pass", params={"rail": f"{RAIL}"}, scale="v-sweep")
    margins = []
    for width in PASS_WIDTHS_MM:
        current = -measure.column(table, f"i(vm{width})")
        vdsat = np.abs(measure.column(table, f"vdsat{width}"))
        order = np.argsort(current)
        if not current[order][0] < PASS_CURRENT < current[order][-1]:
            raise BenchError(f"{width} mm never carries {PASS_CURRENT * 1e3:.0f} mA in the sweep")
        at = measure.value_at(current[order], vdsat[order], PASS_CURRENT)
        margins.append(round(1e3 * measure.saturation_margin(corner.vdd - RAIL, at), 1))
    return {"pass_width_mm": list(PASS_WIDTHS_MM), "pass_margin_mv": margins,
            "pass_cpu_s": cpu(corner, ("vreg_pass", "vreg_pass"))}


TRANSFER_POINTS = (100e3, 1e6, 10e6, 50e6)


@job("bias_ac")
def bias_ac(corner):
    tables = decks.run(corner, "bias_ac", outputs=["bias_ac.txt"], scale="frequency")
    table = tables["bias_ac.txt"]
    operating = measure.load(corner.folder / "bias_ac" / "bias_ac_op.txt", "v-sweep")
    frequency = measure.column(table, "frequency")
    figures = {"bias_ac_vvar_v": round(measure.value_at(
        measure.column(operating, "v-sweep"), measure.column(operating, "v(vvar)"), corner.vdd), 4)}
    for node in ("vvar", "vg2"):
        magnitude = measure.column(table, f"{node}_mag")
        figures[f"bias_ac_{node}_pct"] = [
            round(100 * measure.value_at(frequency, magnitude, point), 2) for point in TRANSFER_POINTS]
        figures[f"bias_ac_{node}_worst_pct"] = round(100 * float(np.max(magnitude)), 2)
    figures["bias_ac_cpu_s"] = cpu(corner, ("bias_ac", "bias_ac"))
    return figures


# hold levels

HOLD_CHANGES = (("vmid", 0.0), ("vmidl", 8e-6), ("vmidh", 16e-6), ("vmid", 32e-6))
HOLD_SLOT = 8e-6
HOLD_TOLERANCE = 1e-3


@job("hold")
def hold(corner):
    table = decks.run(corner, "hold")
    t = measure.column(table, "time")
    vctrl = measure.column(table, "v(vctrl)")
    settles = []
    for level, at in HOLD_CHANGES:
        end = at + HOLD_SLOT
        target = measure.time_mean(t, measure.column(table, f"v({level})"), end - 0.5e-6, end)
        inside = t <= end
        settles.append(measure.settling_time(t[inside], vctrl[inside], target, HOLD_TOLERANCE, at))
    third = (t >= 24e-6) & (t <= 32e-6)
    drift = np.max(np.abs(vctrl[third] - measure.column(table, "v(vmidh)")[third]))

    ron = decks.run(corner, "hold_ron", outputs=["hold_ron.txt"], scale="i-sweep")["hold_ron.txt"]
    current = measure.column(ron, "i-sweep")
    return {
        "hold_settle_us": [round(value * 1e6, 2) for value in settles],
        "hold_sel11_mv": round(float(drift) * 1e3, 3),
        "hold_ron_kohm": [round(measure.sensitivity(current, measure.column(ron, name)) / 1e3, 3)
                          for name in ("gate1", "gate0", "gate2")],
        "hold_cpu_s": cpu(corner, ("hold", "hold"), ("hold_ron", "hold_ron")),
    }


# reference path

REF_WINDOW = 120e-9


@job("ref_path")
def ref_path(corner):
    table = decks.run(corner, "ref_path")
    t = measure.column(table, "time")
    half = corner.vdd / 2
    sine = measure.column(table, "v(refs)")
    buffered = measure.column(table, "v(refcp,refcn)")
    ref_ck = measure.column(table, "v(ref_ck)")
    drive = measure.column(table, "v(sp,sn)")
    conv_ck = measure.column(table, "v(conv_ck)")

    def delay(cause, effect, level, rising):
        return float(np.mean(measure.edge_delays(t, cause, effect, 0.0, level, rising, rising,
                                                 REF_WINDOW, limit=2e-9)))

    counts = [len(measure.crossings(t[t >= REF_WINDOW], ref_ck[t >= REF_WINDOW], corner.vdd * share))
              for share in (0.2, 0.5, 0.8)]
    if len(set(counts)) != 1:
        raise BenchError(f"REF_CK has {counts} rising crossings at 20, 50 and 80 %")
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    return {
        "ref_buf_delay_ps": [round(delay(sine, buffered, 0.0, rising) * 1e12, 1) for rising in (True, False)],
        "ref_ck_delay_ps": [round(delay(sine, ref_ck, half, rising) * 1e12, 1) for rising in (True, False)],
        "ref_ck_edge_ps": [round(float(np.mean(measure.transition_times(t, ref_ck, low, high, rising, REF_WINDOW)))
                                 * 1e12, 1) for rising in (True, False)],
        "ref_ck_edges": counts[1],
        "ref_buf_ma": round(measure.time_mean(t, measure.column(table, "i(vrb)"), REF_WINDOW, t[-1]) * 1e3, 3),
        "ref_conv_ma": round(measure.time_mean(t, measure.column(table, "i(vcv)"), REF_WINDOW, t[-1]) * 1e3, 3),
        "conv_delay_ps": [round(delay(drive, conv_ck, half, rising) * 1e12, 1) for rising in (True, False)],
        "conv_ma": round(measure.time_mean(t, measure.column(table, "i(vcs)"), REF_WINDOW, t[-1]) * 1e3, 3),
        "ref_path_cpu_s": cpu(corner, ("ref_path", "ref_path")),
    }


# detector

PFD_SKEWS = {"in_phase": "0", "ref_early": "200p"}
PFD_START = 4e-9


@job("pfd")
def pfd(corner):
    figures = {}
    runs = []
    half = corner.vdd / 2
    for name, skew in PFD_SKEWS.items():
        tag = f"pfd_{name}"
        table = decks.run(corner, "pfd", params={"skew": skew}, tag=tag)
        runs.append((tag, "pfd"))
        t = measure.column(table, "time")

        def signal(node):
            return measure.column(table, f"v({node})")

        up = float(np.mean(measure.pulse_widths(t, signal("up"), half, start=PFD_START)))
        dn = float(np.mean(measure.pulse_widths(t, signal("dn"), half, start=PFD_START)))
        figures[f"pfd_{name}_up_dn_ps"] = [round(up * 1e12, 1), round(dn * 1e12, 1)]
        if name == "in_phase":
            for side in ("up", "dn"):
                figures[f"pfd_pulse_{side}_ps"] = round(
                    measure.shortest_pulse(t, signal(side), half, PFD_START) * 1e12, 1)
            figures["pfd_loop_ps"] = round(float(np.mean(measure.pulse_widths(
                t, signal("xpfd.upq"), half, start=PFD_START))) * 1e12, 1)
            figures["pfd_timer_ps"] = round(float(np.mean(measure.edge_delays(
                t, signal("xpfd.dnq"), signal("xpfd.rst"), half, half, start=PFD_START,
                limit=2e-9))) * 1e12, 1)
            figures["pfd_reset_pulse_ps"] = round(float(np.mean(measure.pulse_widths(
                t, signal("xpfd.rst"), half, start=PFD_START))) * 1e12, 1)
            figures["pfd_ck_to_up_ps"] = round(float(np.mean(measure.edge_delays(
                t, signal("ref_ck"), signal("up"), half, half, start=PFD_START, limit=2e-9))) * 1e12, 1)
            skews = np.concatenate([measure.crossing_skew(t, signal(a), signal(b), half, PFD_START)
                                    for a, b in (("up", "upb"), ("dn", "dnb"))])
            figures["pfd_pair_skew_ps"] = round(float(np.max(np.abs(skews))) * 1e12, 1)
    figures["pfd_cpu_s"] = cpu(corner, *runs)
    return figures


# dead zone: the product's detector into the pump at code 4, one skew a reference cycle, the first
# cycles at zero skew so that the replica loop is periodic before the skews are read
DEADZONE_SKEWS = (0, 0, -40e-12, -20e-12, -10e-12, 0, 10e-12, 20e-12, 40e-12)
DEADZONE_LEAD = 2
DEADZONE_FIRST = 6e-9
DEADZONE_INNER = 15e-12
DEADZONE_SKEW_TOLERANCE = 2e-12
TURN_ON_FRACTION = 0.9
SWITCHES = {"up": ("@n.xcp.xmpo.nsg13_lv_pmos[ids]", "@n.xcp.xmpd.nsg13_lv_pmos[ids]"),
            "dn": ("@n.xcp.xmno.nsg13_lv_nmos[ids]", "@n.xcp.xmnd.nsg13_lv_nmos[ids]")}
PERIOD = 8e-9


@job("deadzone")
def deadzone(corner):
    params = {f"s{k + 1}": f"{skew:.6g}" for k, skew in enumerate(DEADZONE_SKEWS)}
    params["first"] = f"{DEADZONE_FIRST:.6g}"
    table = decks.run(corner, "deadzone", params=params)
    t = measure.column(table, "time")
    half = corner.vdd / 2
    count = len(DEADZONE_SKEWS)
    skews = np.array(DEADZONE_SKEWS[DEADZONE_LEAD:])

    # the clocks must carry the skews asked for
    ref_edges = measure.crossings(t, measure.column(table, "v(ref_ck)"), half)
    fb_edges = measure.crossings(t, measure.column(table, "v(fb_ck)"), half)
    if len(ref_edges) != count or len(fb_edges) != count:
        raise BenchError(f"{len(ref_edges)} REF_CK and {len(fb_edges)} FB_CK edges, {count} expected")
    applied = (fb_edges - ref_edges)[DEADZONE_LEAD:]
    if np.max(np.abs(applied - skews)) > DEADZONE_SKEW_TOLERANCE:
        raise BenchError(f"the clocks' skews are {np.round(applied * 1e12, 1)} ps, "
                         f"not {np.round(skews * 1e12, 1)}")

    # charge into VCTRL, each cycle centred on its reference edge
    charges = measure.cycle_charges(t, measure.column(table, "i(evctrl)"), DEADZONE_FIRST, PERIOD,
                                    count)[DEADZONE_LEAD:]
    gain, inner, offset, residual = measure.charge_linearity(applied, charges, DEADZONE_INNER)

    # pulses at the pump's inputs, and the switch currents' turn-on inside them
    start = DEADZONE_FIRST + (DEADZONE_LEAD - 0.5) * PERIOD
    widths, turn_on = {}, {}
    for side, (on, dump) in SWITCHES.items():
        control = measure.column(table, f"v({side})")
        widths[side] = measure.cycle_pulses(t, control, half, DEADZONE_FIRST, PERIOD, count)[DEADZONE_LEAD:]
        current = np.abs(measure.column(table, on))
        resting = np.abs(measure.column(table, dump))
        delays = []
        for k in range(DEADZONE_LEAD, count):
            edge = DEADZONE_FIRST + k * PERIOD
            full = measure.time_mean(t, resting, edge - 2e-9, edge - 1e-9)
            delays.append(float(np.max(measure.turn_on_times(
                t[(t > edge - PERIOD / 2) & (t < edge + PERIOD / 2)],
                control[(t > edge - PERIOD / 2) & (t < edge + PERIOD / 2)],
                current[(t > edge - PERIOD / 2) & (t < edge + PERIOD / 2)], half, full,
                fraction=TURN_ON_FRACTION))))
        turn_on[side] = max(delays)
    zero = skews == 0
    shortest = min(float(np.min(widths[side])) for side in widths)
    figures = {
        "deadzone_skew_ps": [round(value * 1e12, 1) for value in applied],
        "deadzone_charge_fc": [round(value * 1e15, 3) for value in charges],
        "deadzone_icp_ua": round(gain * 1e6, 1),
        "deadzone_inner_ratio": round(inner / gain, 3),
        "deadzone_offset_fc": round(offset * 1e15, 3),
        "deadzone_residual_fc": round(residual * 1e15, 3),
        "deadzone_pulse_up_dn_ps": [round(float(np.min(widths[side][zero])) * 1e12, 1) for side in ("up", "dn")],
        "deadzone_shortest_ps": round(shortest * 1e12, 1),
        "pump_turn_on_ps": [round(turn_on[side] * 1e12, 1) for side in ("up", "dn")],
        "deadzone_margin_ps": round((shortest - max(turn_on.values())) * 1e12, 1),
        "deadzone_vctrl_v": round(measure.time_mean(t, measure.column(table, "v(vctrl)"), t[-1] - PERIOD, t[-1]), 4),
        "deadzone_cpu_s": cpu(corner, ("deadzone", "deadzone")),
    }
    return figures


# the loop bench's pump runs (benches/loop_pump.sp) at code 4, VCTRL at 0.55 V

PUMP_PULSE_VCTRL = 0.55


@job("pump_pulse")
def pump_pulse(corner):
    from elvox import blocks
    pump = blocks.pump_charge(corner, PUMP_PULSE_VCTRL, 4)
    return {
        "pump_pulse_icp_ua": round(pump["icp"] * 1e6, 2),
        "pump_pulse_offset_fc": round(pump["offset"] * 1e15, 3),
        "pump_pulse_vmid_v": round(pump["levels"]["vmid"], 4),
        "pump_pulse_cpu_s": round(pump["cpu"], 1),
    }


# clock chain

CHAIN_FREQUENCIES = (3.6e9, 4.0e9, 4.4e9)
CHAIN_STAGES = ("v(inp,inn)", "v(php,phn)", "v(ck4p,ck4n)", "v(ck2p,ck2n)", "v(ck1p,ck1n)",
                "v(fbp,fbn)", "v(fb_ck)")
# ph_buf's loads sit on VREG, so its current is its own VDD share and its tail
CHAIN_BLOCKS = (("ph_buf", ("i(vsbuf)", "@n.xbuf.xmtail.nsg13_lv_nmos[ids]")), ("div_drv", ("i(vsdrv)",)),
                ("div2_cml_first", ("i(vsdiv1)",)), ("div2_cml_second", ("i(vsdiv2)",)),
                ("cml2cmos_1ghz", ("i(vsck1)",)), ("div8_tspc", ("i(vstspc)",)), ("retime", ("i(vsret)",)),
                ("cml2cmos_fb", ("i(vsfb)",)))
CHAIN_SETTLE = 10e-9
CHAIN_PERIOD = 8e-9


@job("chain")
def chain(corner):
    figures = {}
    runs = []
    for frequency in CHAIN_FREQUENCIES:
        tag = f"chain_{frequency / 1e9:.1f}ghz"
        table = decks.run(corner, "chain", params={"freq": f"{frequency:.6g}"}, tag=tag)
        runs.append((tag, "chain"))
        t = measure.column(table, "time")
        counts = measure.cycle_counts(t, measure.column(table, "v(inp,inn)"),
                                      measure.column(table, "v(fb_ck)"), corner.vdd / 2)
        figures[f"chain_count_{frequency / 1e9:.1f}ghz"] = counts[-2:]
        if frequency != 4.0e9:
            continue
        end = t[-1]
        for name, node in zip(("ph_buf", "div_drv", "div2_first", "div2_second"), CHAIN_STAGES[1:5]):
            figures[f"chain_{name}_peak_v"] = round(
                2 * measure.swing_a_side(t, measure.column(table, node), end - 4e-9, end), 3)
        levels = [0.0] * (len(CHAIN_STAGES) - 1) + [corner.vdd / 2]
        stages = measure.edge_chain(t, [measure.column(table, node) for node in CHAIN_STAGES], levels,
                                    CHAIN_SETTLE)
        delays = [float(np.mean(stage)) for stage in stages]
        figures["chain_stage_delay_ps"] = [round(value * 1e12, 1) for value in delays]
        figures["chain_delay_ps"] = round(sum(delays) * 1e12, 1)
        lags = measure.lag_after(t, measure.column(table, "v(ck1p,ck1n)"), measure.column(table, "v(q8)"),
                                 0.0, corner.vdd / 2, CHAIN_SETTLE)
        figures["chain_q8_after_ps"] = [round(float(np.min(lags)) * 1e12, 1), round(float(np.max(lags)) * 1e12, 1)]
        for block, nodes in CHAIN_BLOCKS:
            currents = [measure.column(table, node) for node in nodes]
            figures[f"chain_{block}_ma"] = round(
                measure.summed_mean(t, currents, end - CHAIN_PERIOD, end) * 1e3, 3)
    figures["chain_cpu_s"] = cpu(corner, *runs)
    return figures


# rotation detector and phase loads

ROTATIONS = {"plus45": (45, 90), "minus45": (-45, -90), "plus135": (135, 270), "minus135": (-135, -270)}
SWEEP_LAGS = ((-10, 0, 10, 20), (25, 30, 35, 40))
ROT_FREQUENCIES = {"tt": (3.4e9, 4.0e9, 4.6e9)}
ROT_SWEEP = (3.4e9, 4.6e9)
ROT_WINDOW = 1e-9


def rot_levels(table, corner):
    t = measure.column(table, "time")
    end = t[-1]
    return [int(measure.time_mean(t, measure.column(table, f"v(rot_{set_name})"), end - ROT_WINDOW, end)
                > corner.vdd / 2) for set_name in "abcd"]


@job("rot_det")
def rot_det(corner):
    figures = {}
    runs = []
    for frequency in ROT_FREQUENCIES.get(corner.name, ROT_SWEEP):
        tag = f"rot_det_{frequency / 1e9:.1f}ghz"
        params = {"freq": f"{frequency:.6g}"}
        for set_name, (lag1, lag2) in zip("abcd", ROTATIONS.values()):
            params.update({f"lag1_{set_name}": str(lag1), f"lag2_{set_name}": str(lag2)})
        table = decks.run(corner, "rot_rotation", params=params, tag=tag)
        runs.append((tag, "rot_rotation"))
        figures[f"rot_{frequency / 1e9:.1f}ghz"] = rot_levels(table, corner)
        if frequency == 4.0e9 or (corner.name not in ROT_FREQUENCIES and frequency == ROT_SWEEP[0]):
            t = measure.column(table, "time")
            figures["rot_det_ma"] = round(measure.time_mean(t, measure.column(table, "i(vsa)"),
                                                            t[-1] - ROT_WINDOW, t[-1]) * 1e3, 3)
    for frequency in ROT_SWEEP:
        levels = []
        for part, lags in enumerate(SWEEP_LAGS):
            tag = f"rot_sweep_{frequency / 1e9:.1f}ghz_{part}"
            params = {"freq": f"{frequency:.6g}"}
            for set_name, lag in zip("abcd", lags):
                params.update({f"lag1_{set_name}": str(lag), f"lag2_{set_name}": "90"})
            table = decks.run(corner, "rot_rotation", params=params, tag=tag)
            runs.append((tag, "rot_rotation"))
            levels += rot_levels(table, corner)
        figures[f"rot_sweep_{frequency / 1e9:.1f}ghz"] = levels
    figures["rot_det_cpu_s"] = cpu(corner, *runs)
    return figures


ADMITTANCE_PINS = (("rot_det_clock", "rck0p", "v.xrck0.vp"), ("rot_load", "rlp", "v.xrl.vp"),
                   ("rot_det_data_ph1", "rd1p", "v.xrd1.vp"), ("rot_det_data_ph2", "rd2p", "v.xrd2.vp"),
                   ("rot_dload", "rdlp", "v.xrdl.vp"), ("div2_cml_clock", "dckp", "v.xdck.vp"),
                   ("div_load", "dlp", "v.xdl.vp"))
ADMITTANCE_FREQUENCY = 4e9


@job("admittance")
def admittance(corner):
    table = decks.run(corner, "admittance")
    t = measure.column(table, "time")
    figures = {}
    for name, node, source in ADMITTANCE_PINS:
        figures[f"cin_{name}_ff"] = round(measure.input_capacitance(
            t, measure.column(table, f"v({node})"), measure.column(table, f"i({source})"),
            ADMITTANCE_FREQUENCY, t[-1] - 2e-9, t[-1]) * 1e15, 2)
    figures["admittance_cpu_s"] = cpu(corner, ("admittance", "admittance"))
    return figures


# ring and dividers from rest

START_NODES = (("ring_drain", "v(d0p,d0n)"), ("ph0", "v(ph0p,ph0n)"), ("div_input", "v(ck4p,ck4n)"),
               ("div_first", "v(ck2p,ck2n)"), ("div_second", "v(ck1p,ck1n)"))
START_WINDOW = (30e-9, 40e-9)
START_LEAST = 5e-3


@job("ring_start")
def ring_start(corner):
    table = decks.run(corner, "ring_start")
    t = measure.column(table, "time")
    figures = {}
    for name, node in START_NODES:
        v = measure.column(table, node)
        swing = measure.swing_a_side(t, v, *START_WINDOW)
        figures[f"start_{name}_swing_mv"] = round(swing * 1e3, 2)
        # a node that barely moves has no frequency to give
        if swing > START_LEAST:
            figures[f"start_{name}_ghz"] = round(measure.frequency(t, v, START_WINDOW[0]) / 1e9, 4)
    figures["ring_start_cpu_s"] = cpu(corner, ("ring_start", "ring_start"))
    return figures


# oscillator load on VTUNE

@job("vtune_ac")
def vtune_ac(corner):
    names = ["vtune_030.txt", "vtune_055.txt", "vtune_080.txt"]
    tables = decks.run(corner, "vtune_ac", outputs=names, scale="frequency")
    return {
        "vtune_ac_pf": [round(measure.ac_capacitance(measure.column(tables[name], "frequency"),
                                                     measure.column(tables[name], "load")) * 1e12, 3)
                        for name in names],
        "vtune_ac_cpu_s": cpu(corner, ("vtune_ac", "vtune_ac")),
    }


# loop filter

@job("lpf")
def lpf(corner):
    table = decks.run(corner, "lpf", params={"vbias": "0.55"}, scale="frequency")
    values = measure.filter_values(table)
    return {
        "lpf_r1_kohm": round(values["r1"] / 1e3, 4),
        "lpf_c1_pf": round(values["c1"] * 1e12, 3),
        "lpf_c2_pf": round(values["c2"] * 1e12, 4),
        "lpf_r3_kohm": round(values["r3"] / 1e3, 4),
        "lpf_c3_pf": round(values["c3"] * 1e12, 4),
        "lpf_cpu_s": cpu(corner, ("lpf", "lpf")),
    }


# loop model at nominal values

NOMINAL = dict(icp=450e-6, r1=4.67e3, c1=75e-12, c2=1.75e-12, r3=2.0e3, c3=0.1e-12, c_load=0.02e-12,
               r_ch=2.5e3, c_ch=1.3e-12, kvco=250e6)
LOOP_GAINS = (0.60, 0.68, 0.85, 1.00, 1.05, 1.15)
BUDGET_PUSH = {"low_hz_per_v": 8e6, "tone_hz": [25e6, 50e6], "tones_hz_per_v": [8e6, 8e6],
               "path_s_per_v": 30e-12, "buf_s_per_v": 25e-12}


@job("loop_gain")
def loop_gain(corner):
    from elvox import model
    figures = {name: [] for name in ("gain_unity_mhz", "gain_margin_deg", "gain_bw_mhz", "gain_peaking_db")}
    for gain in LOOP_GAINS:
        params = model.LoopParams(**dict(NOMINAL, icp=NOMINAL["icp"] * gain))
        unity, margin = model.unity_gain(params)
        bandwidth, peaking = model.closed_loop(params)
        figures["gain_unity_mhz"].append(round(unity / 1e6, 2))
        figures["gain_margin_deg"].append(round(margin, 1))
        figures["gain_bw_mhz"].append(round(bandwidth / 1e6, 2))
        figures["gain_peaking_db"].append(round(peaking, 2))
    nominal = model.LoopParams(**NOMINAL)
    bandwidth, peaking = model.closed_loop(nominal, continuous=True)
    figures["gain_continuous_bw_mhz"] = round(bandwidth / 1e6, 2)
    figures["gain_continuous_peaking_db"] = round(peaking, 2)
    figures["gain_budget_jitter_ps"] = [
        round(model.supply_jitter_ps(model.LoopParams(**dict(NOMINAL, icp=NOMINAL["icp"] * gain)),
                                     BUDGET_PUSH), 2) for gain in (1.0, 0.85)]
    return figures


def main():
    corner = decks.Corner()
    wanted = [name for name in os.environ.get("ELVOX_NOTES", "").split(",") if name]
    unknown = [name for name in wanted if name not in JOBS]
    if unknown:
        raise BenchError(f"no notes job {' '.join(unknown)} (jobs: {' '.join(JOBS)})")
    for name in wanted or JOBS:
        for figure, value in JOBS[name](corner).items():
            for item in value if isinstance(value, (list, tuple)) else [value]:
                print(f"{figure} = {item}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"notes bench: {error}", file=sys.stderr)
        sys.exit(1)
