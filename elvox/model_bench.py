import threading
from concurrent.futures import ThreadPoolExecutor

from elvox import c2_sweep, decks, divider, model_step, oscillator, pump, pushing, rot_det, vreg
from elvox.decks import BenchError

# Each step measures at the corner and returns its figures as a dict. A value that is a list
# prints one line an element. Later steps read earlier steps' figures from results.
STEPS = {
    "ring": oscillator.ring,
    "divider": divider.divider,
    "pump": pump.pump,
    "pushing": pushing.pushing,
    "vreg": vreg.vreg,
    "spur": pump.spur,
    "loopmodel": model_step.loopmodel,
}

# two lanes, side by side when the bench is given two cores, then the rest in the table's order
# spur needs the ring's Kvco and the pump's hold levels, so it waits for both lanes
LANES = (("ring", "divider"), ("pump", "pushing", "vreg"))

# run only when asked for by name, never in the whole bench
NAMED_ONLY = {
    "c2": c2_sweep.c2_step,
    "rot_det": rot_det.reset_check,
    "upper_mode": rot_det.upper_mode,
}

PRINTING = threading.Lock()


def show(figures):
    with PRINTING:
        for name, value in figures.items():
            for item in value if isinstance(value, (list, tuple)) else [value]:
                print(f"{name} = {item}", flush=True)


def run_step(name, corner, results):
    function = STEPS.get(name) or NAMED_ONLY[name]
    results[name] = function(corner, results)
    show({key: value for key, value in results[name].items() if not key.startswith("_")})


def run_lane(lane, corner, results):
    for name in lane:
        run_step(name, corner, results)


def main(corner, only=None):
    # only names one step, or several with commas between them, run in that order
    wanted = [name for name in (only or "").split(",") if name]
    unknown = [name for name in wanted if name not in STEPS and name not in NAMED_ONLY]
    if unknown:
        known = " ".join([*STEPS, *NAMED_ONLY])
        raise BenchError(f"no model-bench step {' '.join(unknown)!r} (steps: {known})")
    results = {}
    if wanted:
        for name in wanted:
            run_step(name, corner, results)
        return 0
    with ThreadPoolExecutor(max_workers=decks.workers(len(LANES))) as pool:
        for lane in [pool.submit(run_lane, lane, corner, results) for lane in LANES]:
            lane.result()
    laned = {name for lane in LANES for name in lane}
    for name in STEPS:
        if name not in laned:
            run_step(name, corner, results)
    return 0
