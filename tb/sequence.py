import json
import os
import pickle

import cocotb

from tb.plant import (BAND_OVERRIDE, CONTROL, OVERRIDE, REF_PERIOD, SLOPE_LOW, START, STATES, Bench)

FAILED = STATES.index("failed")
CLOSE = STATES.index("close")
LOCKED = STATES.index("locked")
LIMIT_CYCLES = 60000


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
        await bench.write(CONTROL, START)
        begin = bench.cycles
        taken = await bench.until(lambda o: o.lock or o.state == FAILED, LIMIT_CYCLES)
        lock_time = (bench.cycles - begin) * REF_PERIOD
        answer = {"band": out.band, "icp_code": out.icp, "lock_time_s": lock_time}

    answer.update({"finished": taken is not None, "state": STATES[out.state], "locked": out.lock,
                   "band_fail": out.band_fail, "gain_fail": out.gain_fail, "rot_fail": out.rot_fail})
    with open(os.environ["ELVOX_LOGIC_ANSWER"], "w") as handle:
        json.dump(answer, handle)
