import re
import sys

import numpy as np

from elvox import decks, measure
from elvox.decks import ROOT, BenchError

F_OUT = 4.0e9
CODES = range(16)
CORES = 4

# tuning voltages
# Every band is measured at the window's ends, and the bands that reach F_OUT inside it too.
ENDS = (0.30, 0.80)
INNER = (0.40, 0.55, 0.65)

# slot timing
# The kick and every change of bit 1 or above set off a ripple of swing and frequency with a
# period of about 2.7 ns, which dies out over some 6 ns. Band 9 at tt reads 1.8 MHz above its
# value held for 16 ns when read up to 4.5 ns after the kick, and 21 MHz above it when read up to
# 3 ns after, so the first slot stays at 4.5 ns. A change of bit 0 alone adds little ripple, so
# the slot after it is short. A slot after any other change holds only codes that can't reach
# F_OUT. Every slot is read over its last WINDOW.
FIRST = 4.5e-9
SHORT = 2.0e-9
SEGMENT = 2.25e-9
WINDOW = 1.25e-9
TAIL = 0.1e-9
SLOTS = 5

# vtune load step, after the last slot of the run at LOAD_LEVEL
# The step waits LOAD_WAIT after that slot and is recorded for LOAD_AFTER, about two time
# constants of the varactor channels behind their 20 kohm feeds. Their current from the start-up
# still flows at the step and is removed as the tail of the same time constant.
LOAD_LEVEL = 0.55
LOAD_STEP = 0.1
LOAD_WAIT = 5e-9
LOAD_AFTER = 6e-9
LOAD_RISE = 0.2e-9
LOAD_BEFORE = 0.5e-9

# A differential swing below this counts as a stopped ring. It lies far below a working ring's
# swing, so only a dying tank is caught by it.
LEAST_SWING = 0.1

DRAINS = [f"v(d{core}{side})" for core in range(CORES) for side in "pn"]

# rail load
# The taps and the phase buffers draw VREG's current, which is read as the channel currents of
# the core tails and the buffer tails, so that nothing is placed in series with the rail.
CORE_TAILS = [f"@n.xring.xcore{core}.{tail}.nsg13_lv_nmos[ids]"
              for core in range(CORES) for tail in ("xm3", "xm4")]
BUFFER_TAILS = [f"@n.xtree.xbuf{phase}.xmtail.nsg13_lv_nmos[ids]" for phase in range(2 * CORES)]


def bit_0_only(before, after):
    return before - after == 1 and before % 2 == 1


def slot_ends(chain):
    ends = [FIRST]
    for before, after in zip(chain, chain[1:]):
        ends.append(ends[-1] + (SHORT if bit_0_only(before, after) else SEGMENT))
    return ends


def window(chain, slot):
    end = slot_ends(chain)[slot]
    return end - WINDOW, end


def inside(table, start, stop):
    t = measure.column(table, "time")
    keep = (t >= start) & (t <= stop)
    return {name: values[keep] for name, values in table.items()}


def differential(table):
    return measure.column(table, "v(d0p)") - measure.column(table, "v(d0n)")


# core 0 probes

def netlist_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_ports(lines, name):
    for line in lines:
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", name]:
            return [token for token in tokens[2:] if "=" not in token]
    raise BenchError(f"no .subckt {name}")


def instance(lines, name):
    for line in lines:
        tokens = line.lower().split()
        if tokens and tokens[0] == name:
            return [token for token in tokens[1:] if "=" not in token]
    raise BenchError(f"no instance {name}")


def core_devices():
    """Each transistor of core 0 with the vectors of its drain, gate, source and bulk."""
    core = netlist_lines(ROOT / "cells/vco_core.spice")
    ring = netlist_lines(ROOT / "cells/top/vco_ring.spice")
    deck = netlist_lines(decks.BENCHES / "ring_tune.sp")

    # core port to ring node to bench node
    ring_ports = subckt_ports(ring, "vco_ring")
    bench_nodes = dict(zip(ring_ports, instance(deck, "xring")[:-1]))
    core_nodes = dict(zip(subckt_ports(core, "vco_core"), instance(ring, "xcore0")[:-1]))

    def vector(node):
        if node in core_nodes:
            outer = core_nodes[node]
            outer = bench_nodes.get(outer, f"xring.{outer}")
        else:
            outer = f"xring.xcore0.{node}"
        return None if outer == "0" else f"v({outer})"

    devices = {}
    for line in core:
        tokens = line.lower().split()
        if not tokens[0].startswith("x"):
            continue
        model = [token for token in tokens if "=" not in token][-1]
        if model.startswith("sg13_lv_"):
            devices[tokens[0]] = dict(zip("dgsb", (vector(node) for node in tokens[1:5])))
    if not devices:
        raise BenchError("no transistor found in cells/vco_core.spice")
    return devices


def probed_vectors():
    text = (decks.BENCHES / "ring_tune.sp").read_text().replace("\n+", " ")
    found = re.search(r"^wrdata\s+core\.txt\s+(.*)$", text, re.MULTILINE)
    if not found:
        raise BenchError("benches/ring_tune.sp writes no core.txt")
    return set(found.group(1).lower().split())


def check_probes(devices):
    needed = {vector for terminals in devices.values() for vector in terminals.values() if vector}
    probed = probed_vectors()
    if needed != probed:
        raise BenchError("the core.txt list in benches/ring_tune.sp does not match the core's "
                         f"transistor nodes: add {sorted(needed - probed)}, "
                         f"drop {sorted(probed - needed)}")


def core_stress(table, devices):
    zero = np.zeros_like(measure.column(table, "time"))
    terminals = {device: {pin: zero if vector is None else measure.column(table, vector)
                          for pin, vector in pins.items()}
                 for device, pins in devices.items()}
    return measure.terminal_stress(terminals)


# end runs, one chain of band codes a run
# Every step of a chain only turns bank bits off. A bit turned on takes tens of nanoseconds to
# settle, because its switch conducts only once its capacitor nodes have slewed from VDD through
# the bank's bias resistors, whereas a bit turned off settles within 2 ns. Each chain runs as its
# own transient from the operating point.
# Turning off bit 1 or above leaves a ripple of up to 5 MHz on the frequency for several
# nanoseconds, which reaches Kvco through the inner points and can carry a band across 4.0 GHz at
# the window's ends. Every code that can reach F_OUT at a corner (5 to 12) and band 0, which sets
# the top of the coverage, is therefore read in the first slot or after bit 0 alone has turned
# off. That takes seven chains, one more than the fewest that hold all 16 codes.
CHAINS = ((15, 14), (13, 12, 4), (11, 10, 2), (9, 8), (7, 6), (5,), (3, 1, 0))


def tune_run(corner, level, chain, probe=False, load_step=0.0):
    if not 1 <= len(chain) <= SLOTS:
        raise BenchError(f"a run holds 1 to {SLOTS} band codes, not {chain}")
    codes = chain + [chain[-1]] * (SLOTS - len(chain))
    ends = slot_ends(chain)
    # unused changes keep the last code and lie past the end of the run
    changes = ends + [ends[-1] + k * SEGMENT for k in range(1, SLOTS - len(chain) + 1)]
    params = {f"code{slot}": str(code) for slot, code in enumerate(codes)}
    params.update({f"change{slot}": f"{changes[slot - 1]:.6g}" for slot in range(1, SLOTS)})
    params.update({"vtune_level": f"{level:.4f}", "slots": str(len(chain)),
                   "core_probe": str(int(probe)), "finish": f"{ends[-1]:.6g}",
                   "load_step": f"{load_step:.4f}",
                   "load_wait": f"{LOAD_WAIT if load_step else 0:.4g}",
                   "tail": f"{TAIL + (LOAD_WAIT + LOAD_AFTER if load_step else 0):.4g}"})
    outputs = ["ring_tune.txt", "core.txt"] if probe else ["ring_tune.txt"]
    return decks.run(corner, "ring_tune", params, outputs=outputs,
                     tag=f"ring_{round(level * 100):03d}_{chain[0]:02d}")


def read_slots(table, level, chain):
    """Frequency and least drain swing a side of each code, one slot a code."""
    found = {}
    failures = []
    for slot, code in enumerate(chain):
        part = inside(table, *window(chain, slot))
        t = measure.column(part, "time")
        try:
            frequency = measure.oscillation(t, differential(part), LEAST_SWING, growth=0.1)
            swing = min(float(np.min(measure.cycle_swings(t, measure.column(part, drain))))
                        for drain in DRAINS)
        except measure.MeasureError as error:
            failures.append(f"band {code} at {level:.2f} V: {error}")
            continue
        found[code] = (frequency, swing)
    if failures:
        raise BenchError("the ring does not sustain oscillation: " + "; ".join(failures))
    return found


def ring(corner, results):
    devices = core_devices()
    check_probes(devices)

    # every band at both ends of the window
    full = [list(chain) for chain in CHAINS]
    points = {code: {} for code in CODES}
    stress = None
    for level in ENDS:
        for chain in full:
            probe = 0 in chain
            tables = tune_run(corner, level, chain, probe)
            table = tables["ring_tune.txt"]
            for code, value in read_slots(table, level, chain).items():
                points[code][level] = value
            if probe:
                core = inside(tables["core.txt"], *window(chain, chain.index(0)))
                worst = core_stress(core, devices)
                stress = worst if stress is None or worst[0] > stress[0] else stress
                vmid = measure.time_mean(measure.column(table, "time"),
                                         measure.column(table, "v(vmid)"), *window(chain, 0))
    reaching = [code for code in CODES
                if points[code][ENDS[0]][0] <= F_OUT <= points[code][ENDS[1]][0]]
    if not reaching:
        spans = ", ".join(f"{code}: {points[code][ENDS[0]][0] / 1e9:.3f} to "
                          f"{points[code][ENDS[1]][0] / 1e9:.3f}" for code in CODES)
        raise BenchError(f"no band reaches {F_OUT / 1e9:.1f} GHz at {corner.name} (GHz, {spans})")

    # the reaching bands inside the window
    # Each run repeats the start of an end run up to its last reaching band, so that every
    # point of a band's curve has the same history.
    parts = [chain[:max(chain.index(code) for code in chain if code in reaching) + 1]
             for chain in full if set(chain) & set(reaching)]
    currents = {}
    for level in INNER:
        for index, chain in enumerate(parts):
            load_step = LOAD_STEP if level == LOAD_LEVEL and index == len(parts) - 1 else 0.0
            table = tune_run(corner, level, chain, load_step=load_step)["ring_tune.txt"]
            found = read_slots(table, level, chain)
            for code in reaching:
                if code in found:
                    points[code][level] = found[code]
            if level == LOAD_LEVEL:
                for code in found:
                    currents[code] = (found[code][0], rail(table, chain, chain.index(code)))
            if load_step:
                channel = vtune_load(table, chain)
    nearest = min(currents, key=lambda code: abs(currents[code][0] - F_OUT))
    at_lock = currents[nearest][1]

    curves = {}
    for code in CODES:
        levels = sorted(points[code])
        curves[code] = (np.array(levels), np.array([points[code][v][0] for v in levels]))
    swing_min = min(swing for code in CODES for _, swing in points[code].values())

    low, high = measure.coverage(curves, F_OUT)
    overlaps = measure.band_overlaps(curves, vmid)
    kvco, vlock, flatness, least = {}, {}, {}, {}
    for code in reaching:
        vlock[code], kvco[code] = measure.lock_point(*curves[code], F_OUT)
        flatness[code], least[code] = measure.slope_flatness(*curves[code], vmid)

    print(f"ring at {corner.name}: VMID {vmid:.4f} V, core_vmax_v across {stress[2]} and "
          f"{stress[3]} of {stress[1]}", file=sys.stderr)
    return {
        "cover_lo_ghz": round(low / 1e9, 4),
        "cover_hi_ghz": round(high / 1e9, 4),
        "overlap_frac": [round(fraction, 3) for fraction in overlaps],
        "band_freq_ghz": [round(measure.curve_frequency(*curves[code], vmid) / 1e9, 4)
                          for code in CODES],
        "kvco_mhz_per_v": [round(kvco[code] / 1e6, 1) for code in reaching],
        "kvco_flat_pct": [round(flatness[code] * 100, 1) for code in reaching],
        "kvco_min_mhz_per_v": [round(least[code] / 1e6, 1) for code in reaching],
        "core_ma": round(at_lock["core"] * 1e3, 3),
        "vreg_ring_v": round(at_lock["vreg"], 4),
        "vreg_ring_ma": round(at_lock["rail"] * 1e3, 2),
        "core_vmax_v": round(stress[0], 3),
        "ring_swing_min_v": round(swing_min, 3),
        "vtune_load_pf": round((channel["c_fast"] + channel["c_ch"]) * 1e12, 3),
        "vtune_c_fast_pf": round(channel["c_fast"] * 1e12, 4),
        "vtune_c_ch_pf": round(channel["c_ch"] * 1e12, 3),
        "vtune_r_ch_kohm": round(channel["r_ch"] / 1e3, 3),
        "_curves": curves,
        "_reaching": reaching,
        "_kvco": kvco,
        "_vlock": vlock,
        "_load_f": channel["c_fast"] + channel["c_ch"],
        "_channel": channel,
        "_swing_min_v": swing_min,
    }


def rail(table, chain, slot):
    """A core's current (its tails and its own VDD share), VREG's load and VREG in one slot."""
    t = measure.column(table, "time")
    span = window(chain, slot)
    tails = measure.summed_mean(t, [measure.column(table, name) for name in CORE_TAILS], *span)
    buffers = measure.summed_mean(t, [measure.column(table, name) for name in BUFFER_TAILS], *span)
    own = -measure.time_mean(t, measure.column(table, "i(vring)"), *span)
    return {"core": (tails + own) / CORES, "rail": tails + buffers,
            "vreg": measure.time_mean(t, measure.column(table, "v(vreg)"), *span)}


def vtune_load(table, chain):
    t = measure.column(table, "time")
    at = slot_ends(chain)[-1] + LOAD_WAIT
    return measure.channel_load(t, -measure.column(table, "i(vtune)"),
                                measure.column(table, "v(vtune)"), at, LOAD_RISE, LOAD_BEFORE,
                                LOAD_AFTER)
