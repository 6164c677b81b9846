import threading
from concurrent.futures import ThreadPoolExecutor

from elvox.decks import BenchError

# Each step measures at the corner and returns its figures as a dict. A value that is a list
# prints one line an element. Later steps read earlier steps' figures from results.
STEPS = {}


def step(name):
    def register(function):
        STEPS[name] = function
        return function
    return register


# two lanes run side by side, each in its order, then the rest in registration order
# spur needs both the ring's Kvco and the pump's hold levels, so it waits for both lanes
LANES = (("ring", "divider"), ("pump", "pushing"))
PRINTING = threading.Lock()


def show(figures):
    with PRINTING:
        for name, value in figures.items():
            for item in value if isinstance(value, (list, tuple)) else [value]:
                print(f"{name} = {item}", flush=True)


def run_step(name, corner, results):
    results[name] = STEPS[name](corner, results)
    show({key: value for key, value in results[name].items() if not key.startswith("_")})


def run_lane(lane, corner, results):
    for name in lane:
        run_step(name, corner, results)


def main(corner, only=None):
    if only and only not in STEPS:
        raise BenchError(f"no model-bench step {only!r} (steps: {' '.join(STEPS)})")
    results = {}
    if only:
        run_step(only, corner, results)
        return 0
    with ThreadPoolExecutor(max_workers=len(LANES)) as pool:
        for lane in [pool.submit(run_lane, lane, corner, results) for lane in LANES]:
            lane.result()
    laned = {name for lane in LANES for name in lane}
    for name in STEPS:
        if name not in laned:
            run_step(name, corner, results)
    return 0


from elvox import oscillator  # noqa: E402,F401
from elvox import pump  # noqa: E402,F401
from elvox import divider  # noqa: E402,F401
from elvox import pushing  # noqa: E402,F401
from elvox import model_step  # noqa: E402,F401
from elvox import c2_sweep  # noqa: E402,F401
from elvox import rot_det  # noqa: E402,F401
