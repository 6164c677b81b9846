from elvox import decks, measure
from elvox.decks import BenchError

# The least swing falls from 3.4 to 4.6 GHz at every corner and crossing run so far, and a stage
# needs least where it runs free, so the worst over the range lies at one of its ends.
FREQUENCIES = (3.4e9, 4.6e9)

# source amplitude a side, one segment each, rising from rest
AMPLITUDES = (0.04, 0.06, 0.08, 0.10, 0.12, 0.14, 0.17, 0.22)
SEGMENT = 8e-9
SETTLE = 3e-9

# differential output threshold for a counted edge
THRESHOLD = 0.05

# source, clock across the stage's inputs and its output; the second stage runs alone at half
# frequency. Cycles are counted on the source, because a stage that runs free kicks back onto its
# inputs at twice its own rate, which a count at the pins would take for a divided clock.
STAGES = {
    "first": ("v(firstp_s,firstn_s)", "v(ck4p,ck4n)", "v(ck2p,ck2n)"),
    "second": ("v(secondp_s,secondn_s)", "v(sck2p,sck2n)", "v(sck1p,sck1n)"),
}


def least_swings(table, frequency):
    t = measure.column(table, "time")
    least = {}
    for stage, (source_name, clock_name, output_name) in STAGES.items():
        source = measure.column(table, source_name)
        clock = measure.column(table, clock_name)
        output = measure.column(table, output_name)
        swings = []
        verdicts = []
        for index in range(len(AMPLITUDES)):
            start = index * SEGMENT + SETTLE
            stop = (index + 1) * SEGMENT
            swings.append(measure.swing_a_side(t, clock, start, stop))
            verdicts.append(measure.divides_by(t, source, output, start, stop, THRESHOLD))
        try:
            least[stage] = measure.least_dividing_swing(swings, verdicts)
        except measure.MeasureError as error:
            raise BenchError(
                f"the {stage} divider fails at {frequency / 1e9:.1f} GHz: {error}") from None
    return least


def divider(corner, results):
    worst = []
    for frequency in FREQUENCIES:
        params = {"freq": f"{frequency:.6g}", "seg": f"{SEGMENT:.6g}"}
        params.update({f"a{index}": f"{value:.4g}" for index, value in enumerate(AMPLITUDES, 1)})
        table = decks.run(corner, "divider", params=params, tag=f"divider_{frequency / 1e9:.1f}ghz")
        least = least_swings(table, frequency)
        first, second = least["first"] * 1e3, least["second"] * 1e3
        print(f"divider at {frequency / 1e9:.1f} GHz: least swing a side {first:.1f} mV (first stage), "
              f"{second:.1f} mV (second stage, at half the frequency)", flush=True)
        worst.append(max(least.values()))

    figures = {
        "div_min_swing_mv": [round(value * 1e3, 1) for value in worst],
        "_div_min_swing_v": worst,
    }
    ring = results.get("ring")
    if ring is None:
        print("divider: the ring step has not run, so div_margin is left out", flush=True)
        return figures
    if "_swing_min_v" not in ring:
        raise BenchError("the ring step kept no _swing_min_v")
    figures["div_margin"] = round(ring["_swing_min_v"] / 2 / max(worst), 3)
    return figures
