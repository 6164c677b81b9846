import re

import numpy as np

from elvox import decks, measure
from elvox.decks import ROOT, BenchError

F_OUT = 4.0e9
F_REF = 125e6
BAND = (100e3, 50e6)
RIPPLE = 0.01

CORE = ROOT / "cells/vco_core.spice"
RING = ROOT / "cells/top/vco_ring.spice"
RING_INSTANCE = "xring"

# the tail's filtered bias node and the tail gates it feeds; the varactor feeds are read from
# the core itself
TAIL_FEED = "BIAS"
TAIL_GATES = ("TAILP", "TAILN")

# ring: a supply step and a small current into each bias node, then two supply tones, each against
# one run without either. The tones need 0.9 of a period of 25 MHz, the lower tone and their beat.
STEP = 0.02
INJECTION = 0.5e-6
MOST_INJECTION = 50e-6
OP_STOP = 20e-12
STEP_SETTLE = 4.5e-9
STEP_SPAN = 3e-9
LOW_SPAN = 6e-9
RING_TONES = (25e6, 50e6)
RING_WINDOW = (6.5e-9, 42.9e-9)
RING_STOP = 43e-9
PROBE_STOP = 3e-9
PROBE_WINDOW = (1.5e-9, 2.9e-9)

# The band probes start the ring as the ring step does, from every tank (the deck's spread). The
# step and tone runs keep the kick into one tank, because their sensitivities moved with the start.
SPREAD = 3e-3

# a typical band step, for the band search's first jump
BAND_STEP = 45e6

# a code within this share of the local band step of F_OUT is taken without probing past it
CLEARLY_NEAREST = 0.3

# paths and buffer
PATH_TONES = (5e6, 25e6)
PATH_WINDOW = (80e-9, 280e-9)
PATH_STOP = 280e-9
BUFFER_TONES = (50e6,)
BUFFER_WINDOW = (2e-9, 22e-9)
BUFFER_STOP = 22e-9


# nodes of the core

def netlist_lines(path, name):
    """The body of .subckt name in path, continuation lines joined and comments dropped."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside = True
        elif inside and words[0] == ".ends":
            break
        if inside:
            lines.append(line)
    if not lines:
        raise BenchError(f"no .subckt {name} in {path}")
    return lines


def core_paths():
    """Each node feeding the varactor gates through a resistor, with the gates it feeds.

    The tail feed is added by name. Nodes are in lower case, as ngspice names them.
    """
    lines = netlist_lines(CORE, "vco_core")
    ports = [word.lower() for word in lines[0].split()[2:]]
    varactors = [line.lower().split() for line in lines[1:] if "rfmode=1" in line.lower()]
    if not varactors:
        raise BenchError(f"no varactor (rfmode=1) in {CORE}")

    # a channel that sits on its own node rather than on a port is fed like a gate
    gates = {words[2] for words in varactors}
    gates |= {node for words in varactors for node in (words[1], words[3]) if node not in ports}
    feeds = {}
    for line in lines[1:]:
        words = line.lower().split()
        if len(words) < 5 or words[4] != "rppd":
            continue
        ends = words[1:3]
        for index, node in enumerate(ends):
            if node in gates:
                feeds.setdefault(ends[1 - index], []).append(node)
    unfed = gates - {gate for fed in feeds.values() for gate in fed}
    if unfed:
        raise BenchError(f"varactor gates without a feed resistor in {CORE}: {sorted(unfed)}")

    nodes = {word.lower() for line in lines[1:] for word in line.split()[1:5]}
    tail = [node.lower() for node in (TAIL_FEED, *TAIL_GATES)]
    missing = [node for node in tail if node not in nodes]
    if missing:
        raise BenchError(f"{CORE} has no {' or '.join(missing)}: update TAIL_FEED and TAIL_GATES")
    feeds[tail[0]] = tail[1:]
    return ports, feeds


def core_instances():
    lines = netlist_lines(RING, "vco_ring")
    found = [line.split()[0].lower() for line in lines[1:]
             if line.lower().split()[-1] == "vco_core"]
    if not found:
        raise BenchError(f"no vco_core instance in {RING}")
    return found


def paths():
    """The bias paths into the ring: name, feed node, the nodes it feeds, and whether the feed
    lies inside every core (True) or at the ring's level, as VVAR and VG2 do.
    """
    ports, feeds = core_paths()
    found = {"vg2": ("vg2", ["vg2"], False)}
    for feed, gates in feeds.items():
        if feed in ports:
            found[feed] = (feed, gates, False)
        elif feed == TAIL_FEED.lower():
            found["tail"] = (feed, gates, True)
        else:
            found[f"string_{feed}"] = (feed, gates, True)
    return found


def held(feed):
    """VTUNE is held by the benches, so its path is moved and read at the nodes it feeds."""
    return feed == "vtune"


def hierarchical(node, core):
    return f"{RING_INSTANCE}.{core}.{node}"


def probe_name(node):
    return "core_" + re.sub(r"\W", "_", node)


# generated includes

def probes_include(found, injected=None):
    # A bench may drive a bias node from an ideal source to take a partial derivative. Here a
    # small current into one node moves it by about STEP and the runs are solved together, so
    # that every other node keeps its own network.
    cores = core_instances()
    names, lines = ["vvar", "vg2", "vmid", "ib_vco0"], []
    for name, (feed, gates, inside) in found.items():
        for node in ([feed] if inside else []) + [gate for gate in gates if gate != feed]:
            probe = probe_name(node)
            if probe not in names:
                lines.append(f"eprobe_{probe} {probe} 0 {hierarchical(node, cores[0])} 0 1")
                names.append(probe)
    if injected:
        name, current = injected
        feed, gates, inside = found[name]
        if held(feed):
            targets = [hierarchical(gate, core) for core in cores for gate in gates]
        elif inside:
            targets = [hierarchical(feed, core) for core in cores]
        else:
            targets = [feed]
        lines += [f"iinject{index} 0 {node} {current:.4g}" for index, node in enumerate(targets)]
    lines += [".control", f"set probes = ( {' '.join(names)} )", ".endc"]
    return "\n".join(lines) + "\n"


def write(corner, tag, name, text):
    folder = corner.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


# runs

def band_bits(band):
    return {f"bit{bit}": (band >> bit) & 1 for bit in range(4)}


def bias_run(corner, found, band, vtune):
    tag = f"push_bias_{band}"
    write(corner, tag, "push_probes.spice", probes_include(found))
    params = {**band_bits(band), "vtune_v": f"{vtune:.5f}"}
    tables = decks.run(corner, "push_bias", params, tag=tag,
                       outputs=["push_op.txt", "push_ac.txt"], scale="frequency")
    return tables["push_op.txt"], tables["push_ac.txt"]


def ring_run(corner, tag, found, band, vtune, stop, injected=None, params=None, spread=False):
    """The ring's table: core 0's drains and the probes on the bias nodes.

    injected is a path's name and the current (A) into its feed, or None. spread starts the ring
    from every tank instead of the kick into one.
    """
    write(corner, tag, "push_probes.spice", probes_include(found, injected))
    params = {**band_bits(band), "vtune_v": f"{vtune:.5f}", "stop": f"{stop:.4g}",
              **({"kick": 0, "spread": SPREAD} if spread else {}), **(params or {})}
    return decks.run(corner, "push_ring", params, tag=tag)


def drain_edges(table):
    return measure.crossings(measure.column(table, "time"), measure.column(table, "v(d0p,d0n)"))


def feed_levels(table, found):
    """Each feed's operating point, the table's first row."""
    def level(feed, gates, inside):
        if held(feed):
            return probe_name(gates[0])
        return probe_name(feed) if inside else feed

    return {name: float(measure.column(table, level(*path))[0]) for name, path in found.items()}


def gate_means(table, found, start, stop):
    """Each path's gate node averaged over the whole cycles from start to stop."""
    t = measure.column(table, "time")
    edges = drain_edges(table)
    edges = edges[(edges >= start) & (edges <= stop)]
    return {name: measure.cycle_mean(t, measure.column(table, "vg2" if name == "vg2"
                                                       else probe_name(fed[0])), edges)
            for name, (_, fed, _) in found.items()}


def nearest_band(corner, found, vtune):
    """The band nearest F_OUT at VMID, found by short runs of this step's own.

    The ring step runs in the other lane, so its figures may or may not be there yet, and the
    band must not depend on which lane finished first.
    """
    def probe(code):
        edges = drain_edges(ring_run(corner, f"push_band_{code}", found, code, vtune, PROBE_STOP,
                                     spread=True))
        edges = edges[(edges >= PROBE_WINDOW[0]) & (edges <= PROBE_WINDOW[1])]
        if len(edges) < 3:
            raise BenchError(f"the ring does not run at band {code} at {corner.name}")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    return bracketing_band(probe)


def bracketing_band(probe, first=8, codes=range(16)):
    """The code whose frequency lies nearest F_OUT, probe giving a code's frequency.

    Code 15 holds the most capacitance, so the frequency falls as the code rises. The search
    jumps from the first probe by BAND_STEP a code and then walks until F_OUT is bracketed, or
    until a code lies within CLEARLY_NEAREST of a band step of F_OUT, the step taken from the
    nearest code already probed.
    """
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = probe(code)
        return seen[code]

    def clearly_nearest(code):
        others = [other for other in seen if other != code]
        if not others:
            return False
        other = min(others, key=lambda other: abs(other - code))
        step = abs(seen[other] - seen[code]) / abs(other - code)
        return abs(seen[code] - F_OUT) < CLEARLY_NEAREST * step

    guess = first + round((frequency(first) - F_OUT) / BAND_STEP)
    code = min(max(guess, codes[0]), codes[-1])
    while True:
        above = frequency(code) > F_OUT
        if clearly_nearest(code):
            return code
        neighbour = code + 1 if above else code - 1
        if neighbour not in codes:
            return code
        if (frequency(neighbour) > F_OUT) != above:
            nearer = abs(frequency(neighbour) - F_OUT) < abs(frequency(code) - F_OUT)
            return neighbour if nearer else code
        code = neighbour


def injections(corner, found, band, vtune, rest):
    """The current into each feed that moves it by about STEP, from operating points alone."""
    currents = {}
    for name in found:
        moved = feed_levels(ring_run(corner, f"push_op_{name}", found, band, vtune, OP_STOP,
                                     (name, INJECTION)), found)
        change = moved[name] - rest[name]
        if change <= 0:
            raise BenchError(f"{INJECTION:g} A into {name} moved it by {change:g} V "
                             f"at {corner.name}")
        currents[name] = min(INJECTION * STEP / change, MOST_INJECTION)
    return currents


def tone_params(tones, amplitude=RIPPLE):
    """The deck's two supply sources, the second off when there is one tone."""
    if not 1 <= len(tones) <= 2:
        raise BenchError(f"the decks take one or two supply tones, not {len(tones)}")
    second = tones[1] if len(tones) == 2 else tones[0]
    return {"tone_a": amplitude, "tone_b": amplitude if len(tones) == 2 else 0.0,
            "freq_a": f"{tones[0]:.6g}", "freq_b": f"{second:.6g}"}


def supply_phasors(tones):
    return [measure.sine_phasor(RIPPLE)] * len(tones)


# figures

def transfers(ac, found):
    freq = measure.column(ac, "frequency")
    bias = {"vvar": "vvar", "vg2": "vg2", "vmid": "vmid"}
    for name, (feed, _, inside) in found.items():
        if inside:
            bias[name] = probe_name(feed)
    worst = {name: measure.worst_transfer(freq, measure.phasors(ac, probe), *BAND)
             for name, probe in bias.items()}

    # the cores' unit diodes hang from VDD, so their ripple is VDD's less IB_VCO's
    worst["ib_vco"] = measure.worst_transfer(freq, 1 - measure.phasors(ac, "ib_vco0"), *BAND)

    gates = {}
    for name, (feed, fed, _) in found.items():
        probe = "vg2" if name == "vg2" else probe_name(fed[0])
        gates[name] = measure.phasors(ac, probe)
    return freq, worst, gates


def prediction(freq, gates, sensitivity, at):
    total = sensitivity["vdd"]
    for name, transfer in gates.items():
        total += sensitivity[name] * measure.at_frequency(freq, transfer, at)
    return total


def band_prediction(freq, gates, sensitivity):
    total = np.full(freq.shape, sensitivity["vdd"], dtype=complex)
    for name, transfer in gates.items():
        total += sensitivity[name] * transfer
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    return float(np.max(np.abs(total[band])))


def tone_run(corner, deck, tones, stop, amplitude=RIPPLE, params=None):
    params = {**tone_params(tones, amplitude), "stop": f"{stop:.4g}", **(params or {})}
    return decks.run(corner, deck, params, tag=deck if amplitude else f"{deck}_quiet")


def path_pushing(corner):
    # the sources drive both paths on an exact 8 ns grid, so the grid is the quiet run
    table = tone_run(corner, "push_paths", PATH_TONES, PATH_STOP)
    t = measure.column(table, "time")
    found = {}
    for name in ("ref_ck", "fb_ck"):
        edges = measure.crossings(t, measure.column(table, f"v({name})"), corner.vdd / 2)
        times, shift = measure.grid_shift(edges, 1 / F_REF, *PATH_WINDOW)
        found[name] = measure.delay_pushing(times, shift, PATH_TONES, supply_phasors(PATH_TONES))
    return found


def buffer_pushing(corner, swing):
    """The buffer's delay pushing (s/V) at each tone, driven with swing (V) a side.

    The buffer's shift is a few tens of femtoseconds, near the integration's own error, so it is
    taken against a run without tones rather than against the input's grid.
    """
    edges = []
    for amplitude in (0.0, RIPPLE):
        table = tone_run(corner, "push_buffer", BUFFER_TONES, BUFFER_STOP, amplitude,
                         params={"swing": f"{swing:.4f}"})
        edges.append(measure.crossings(measure.column(table, "time"),
                                       measure.column(table, "out")))
    times, shift = measure.edge_shift(*edges, *BUFFER_WINDOW)
    return measure.delay_pushing(times, shift, BUFFER_TONES, supply_phasors(BUFFER_TONES))


def ps(value):
    return round(abs(value) * 1e12, 2)


def mhz(value):
    return round(abs(value) / 1e6, 2)


def pushing(corner, results):
    found = paths()

    # bias networks from VDD, at the band nearest F_OUT with VTUNE at VMID
    op, _ = bias_run(corner, found, 8, 0.55)
    vtune = float(measure.column(op, "vmid")[0])
    band = nearest_band(corner, found, vtune)
    op, ac = bias_run(corner, found, band, vtune)
    vtune = float(measure.column(op, "vmid")[0])
    freq, worst, gates = transfers(ac, found)

    # ring: the supply stepped, then a small current into each bias node, one run each, from a
    # little after the ring has started
    quiet = ring_run(corner, "push_base", found, band, vtune, RING_STOP)
    base = drain_edges(quiet)
    begin = measure.start_time(measure.column(quiet, "time"),
                               measure.column(quiet, "v(d0p,d0n)")) + STEP_SETTLE
    window = (begin, begin + STEP_SPAN)
    rest = gate_means(quiet, found, *window)
    currents = injections(corner, found, band, vtune, feed_levels(quiet, found))
    names = ["vdd", *found]
    changes, shifts = [], []
    for name in names:
        extra = {"step_vdd": STEP} if name == "vdd" else {}
        injected = (name, currents[name]) if name in currents else None
        # the supply step's run is held longer, for the whole pushing's wider window
        stop = begin + (LOW_SPAN if name == "vdd" else STEP_SPAN) + 0.1e-9
        table = ring_run(corner, f"push_step_{name}", found, band, vtune, stop, injected,
                         params=extra)
        moved = gate_means(table, found, *window)
        changes.append([extra.get("step_vdd", 0.0)] + [moved[path] - rest[path] for path in found])
        edges = drain_edges(table)
        shifts.append(measure.frequency_shift(base, edges, *window))
        if name == "vdd":
            stepped = edges
    sensitivity = dict(zip(names, measure.partial_derivatives(changes, shifts)))

    # The supply step's run starts from its own operating point, so every bias has settled to the
    # stepped supply and its shift is the whole pushing below the bias networks' corners.
    low = measure.step_pushing(base, stepped, begin, begin + LOW_SPAN, STEP)

    # ring under two supply tones
    sine = drain_edges(ring_run(corner, "push_sine", found, band, vtune, RING_STOP,
                                params=tone_params(RING_TONES)))
    measured = measure.frequency_pushing(base, sine, *RING_WINDOW, RING_TONES,
                                         supply_phasors(RING_TONES))
    predicted = [prediction(freq, gates, sensitivity, f) for f in RING_TONES]
    agree = [measure.disagreement_pct(m, p) for m, p in zip(measured, predicted)]
    model_worst = band_prediction(freq, gates, sensitivity)

    # delays, the buffer driven with the ring's own swing
    path = path_pushing(corner)
    difference = [r - f for r, f in zip(path["ref_ck"], path["fb_ck"])]
    swing = measure.swing_a_side(measure.column(quiet, "time"), measure.column(quiet, "v(d0p,d0n)"),
                                 *RING_WINDOW)
    buffer = buffer_pushing(corner, swing)

    strings = [name for name in found if name.startswith("string_")]
    return {
        "push_band": band,
        "push_vtune_v": round(vtune, 4),
        "transfer_vvar_pct": round(100 * worst["vvar"], 2),
        "transfer_string_pct": [round(100 * worst[name], 2) for name in strings],
        "transfer_vg2_pct": round(100 * worst["vg2"], 2),
        "transfer_vmid_pct": round(100 * worst["vmid"], 2),
        "transfer_tail_pct": round(100 * worst["tail"], 2),
        "transfer_ib_vco_pct": round(100 * worst["ib_vco"], 2),
        "sens_vdd_mhz_per_v": round(sensitivity["vdd"] / 1e6, 1),
        "sens_vvar_mhz_per_v": round(sensitivity["vvar"] / 1e6, 1),
        "sens_string_mhz_per_v": [round(sensitivity[name] / 1e6, 1) for name in strings],
        "sens_vg2_mhz_per_v": round(sensitivity["vg2"] / 1e6, 1),
        "sens_tail_mhz_per_v": round(sensitivity["tail"] / 1e6, 1),
        **({"sens_channel_mhz_per_v": round(sensitivity["vtune"] / 1e6, 1)}
           if "vtune" in sensitivity else {}),
        "push_low_mhz_per_v": mhz(low),
        "push_osc_mhz_per_v": [mhz(value) for value in measured],
        "push_predict_mhz_per_v": [mhz(value) for value in predicted],
        "push_agree_pct": [round(value, 1) for value in agree],
        "push_model_max_mhz_per_v": round(model_worst / 1e6, 2),
        "ref_ps_per_v": [ps(value) for value in path["ref_ck"]],
        "fb_ps_per_v": [ps(value) for value in path["fb_ck"]],
        "path_diff_ps_per_v": [ps(value) for value in difference],
        "buf_drive_v": round(swing, 3),
        "buf_ps_per_v": [ps(value) for value in buffer],
        "_push": measure.loop_pushing(low, RING_TONES, measured, difference, buffer),
    }
