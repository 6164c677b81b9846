import json
import os
import pickle

import cocotb

from tb.plant import (BAND_OVERRIDE, CONTROL, OVERRIDE, REF_PERIOD, SLOPE_LOW, START, STATES, Bench)

FAILED = STATES.index("failed")
CLOSE = STATES.index("close")
LOCKED = STATES.index("locked")
LIMIT_CYCLES = 60000

# the cold start's parts, by the sequencer states that make them up
PARTS = {"bias": ("bias",), "ring": ("ring_start", "ring_divider", "ring_check", "ring_tune", "ring_off"),
         "search": ("search",), "final": ("final",), "cal": ("calibrate", "gain"), "close": ("close",)}


class Timeline:
    """Reference cycles spent in each sequencer state since the last clear."""

    def __init__(self):
        self.clear(0)

    def clear(self, cycles):
        self.spent = {}
        self.last = cycles

    def __call__(self, bench):
        state = STATES[bench.out.state]
        self.spent[state] = self.spent.get(state, 0) + bench.cycles - self.last
        self.last = bench.cycles


@cocotb.test()
async def sequence(dut):
    with open(os.environ["ELVOX_LOGIC_JOB"], "rb") as handle:
        job = pickle.load(handle)
    bench = Bench(dut, job["curve"], job["params"], job["levels"])
    out = bench.out
    await bench.reset()

    if job["task"] == "calibrate":
        await bench.write(OVERRIDE, (4 << 4) | int(job["band"]))
        await bench.write(CONTROL, START | BAND_OVERRIDE)
        taken = await bench.until(lambda o: o.state in (CLOSE, LOCKED, FAILED), LIMIT_CYCLES)
        slope = await bench.read_word(SLOPE_LOW)
        answer = {"icp_code": out.icp, "gain_fail": out.gain_fail, "slope_counts": slope}
    else:
        timeline = Timeline()
        bench.watchers.append(timeline)
        await bench.write(CONTROL, START)
        begin = bench.cycles
        timeline.clear(begin)
        taken = await bench.until(lambda o: o.lock or o.state == FAILED, LIMIT_CYCLES)
        lock_time = (bench.cycles - begin) * REF_PERIOD
        parts = {name: sum(timeline.spent.get(state, 0) for state in states) * REF_PERIOD
                 for name, states in PARTS.items()}
        answer = {"band": out.band, "icp_code": out.icp, "lock_time_s": lock_time, "parts_s": parts}

    answer.update({"finished": taken is not None, "state": STATES[out.state], "locked": out.lock,
                   "band_fail": out.band_fail, "gain_fail": out.gain_fail, "rot_fail": out.rot_fail})
    with open(os.environ["ELVOX_LOGIC_ANSWER"], "w") as handle:
        json.dump(answer, handle)
