import json
import pickle
import sys
import tempfile
from pathlib import Path

from elvox.decks import BenchError

ROOT = Path(__file__).resolve().parent.parent


class LogicError(BenchError):
    pass


def _run(task, curve, params, levels, band=None):
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from tb import run

    with tempfile.TemporaryDirectory(prefix="elvox_logic_") as folder:
        build_dir = Path(folder)
        job = build_dir / "job.pkl"
        answer = build_dir / "answer.json"
        with open(job, "wb") as handle:
            pickle.dump({"task": task, "curve": curve, "params": params, "levels": dict(levels),
                         "band": band}, handle)
        try:
            runner = run.build(build_dir)
            run.simulate(runner, build_dir, "tb.sequence",
                         {"ELVOX_LOGIC_JOB": str(job), "ELVOX_LOGIC_ANSWER": str(answer)})
        except (SystemExit, Exception) as error:
            raise LogicError(f"the {task} simulation did not run: {error}") from None
        if not answer.exists():
            raise LogicError(f"the {task} simulation gave no answer")
        result = json.loads(answer.read_text())
    if not result["finished"]:
        raise LogicError(f"{task} still in state {result['state']} at the cycle limit")
    return result


def calibrate(curve, params, levels, band):
    """ICP code that the controller's calibration picks for the band (the end code on GAIN_FAIL)."""
    return int(_run("calibrate", curve, params, levels, band=int(band))["icp_code"])


def cold_start(curve, params, levels):
    """Band, ICP code and lock time (s) of the whole sequence from reset.

    A locked start also gives the time (s) of each part of the sequence in parts_s: bias wait, ring
    check, search, final comparison, calibration and closing. A sequence that ends in the failed
    state gives a lock time of None, its state and its flags.
    """
    result = _run("cold_start", curve, params, levels)
    start = {"band": int(result["band"]), "icp_code": int(result["icp_code"]), "lock_time_s": None}
    if result["locked"]:
        start["lock_time_s"] = float(result["lock_time_s"])
        parts = {name: float(seconds) for name, seconds in result["parts_s"].items()}
        if abs(sum(parts.values()) - start["lock_time_s"]) > 2 * 8e-9:
            raise LogicError(f"the cold start's parts add up to {sum(parts.values()):.4g} s, "
                             f"not its lock time {start['lock_time_s']:.4g} s")
        start["parts_s"] = parts
    else:
        start["state"] = result["state"]
        start["flags"] = [name for name in ("band_fail", "gain_fail", "rot_fail") if result[name]]
    return start
