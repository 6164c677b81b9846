import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "elvox_ctrl.sv"
BENCH = ROOT / "tb" / "elvox_bench.sv"
RESET_BENCH = ROOT / "tb" / "reset_bench.sv"


class SimulationError(RuntimeError):
    pass


def case_names():
    text = (ROOT / "tb" / "cases.py").read_text()
    return re.findall(r"^@case\s*\nasync def (\w+)", text, flags=re.MULTILINE)


def build(build_dir, rtl=RTL):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[rtl, BENCH], hdl_toplevel="elvox_bench", build_dir=build_dir,
                 timescale=("1ps", "1fs"), build_args=["-g2012"], always=True,
                 log_file=build_dir / "build.log")
    return runner


def simulate(runner, build_dir, module, environment, testcase=None):
    # the runner hands this process's sys.path to the simulator as its PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module=module, hdl_toplevel="elvox_bench", build_dir=build_dir, test_dir=build_dir,
                testcase=testcase, extra_env=environment, log_file=build_dir / f"{module}.log")


def run_cases(build_dir, rtl=RTL, only=None):
    """Failed checks and case outcomes; a case whose result is missing counts as a failure."""
    names = case_names()
    if only:
        names = [name for name in names if name in only]
    results = build_dir / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = build(build_dir, rtl)
    try:
        simulate(runner, build_dir, "tb.cases", {"ELVOX_LOGIC_RESULTS": str(results)},
                 testcase=names if only else None)
    except (SystemExit, Exception) as error:
        print(f"simulation stopped: {error}", file=sys.stderr)
    outcomes = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            outcomes[entry["case"]] = entry
    if not outcomes:
        raise SimulationError(f"no case reported (log in {build_dir})")
    return names, outcomes


def reset_test(build_dir, rtl=RTL):
    image = build_dir / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(RESET_BENCH)], check=True,
                   capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found = re.search(r"^reset_unknown = (\d+)$", text, flags=re.MULTILINE)
    if not found:
        raise SimulationError(f"the reset test printed no count:\n{text}")
    return int(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tb.run")
    parser.add_argument("bench", choices=["logic", "cases", "reset"])
    parser.add_argument("--rtl", type=Path, default=RTL, help="controller source (a patched copy)")
    parser.add_argument("--only", nargs="+", help="case names")
    parser.add_argument("--keep", type=Path, help="build and log folder to keep")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="elvox_logic_") as folder:
        build_dir = args.keep.resolve() if args.keep else Path(folder)
        build_dir.mkdir(parents=True, exist_ok=True)
        try:
            if args.bench in ("logic", "cases"):
                names, outcomes = run_cases(build_dir, args.rtl.resolve(), args.only)
                failures = 0
                figures = []
                for name in names:
                    entry = outcomes.get(name)
                    if entry is None:
                        failures += 1
                        print(f"case {name}: no result")
                        continue
                    failures += len(entry["failures"])
                    print(f"case {name}: {entry['checks']} checks, {len(entry['failures'])} failed")
                    for note in entry.get("notes", []):
                        print(f"  {note}")
                    for what in entry["failures"]:
                        print(f"  failed: {what}")
                    for what in entry.get("misses", []):
                        print(f"  listed miss: {what}")
                    for figure, values in entry.get("figures", {}).items():
                        for value in values if isinstance(values, list) else [values]:
                            figures.append(f"{figure} = {value}")
                    if name == "target_sweep":
                        figures.append(f"target_sweep_misses = {len(entry.get('misses', []))}")
                for line in figures:
                    print(line)
                print(f"failures = {failures}")
                print(f"cases = {len(names)}")
                missing = [name for name in names if name not in outcomes]
            if args.bench in ("logic", "reset"):
                print(f"reset_unknown = {reset_test(build_dir, args.rtl.resolve())}")
        except (SimulationError, subprocess.CalledProcessError) as error:
            print(f"logic bench could not run: {error}", file=sys.stderr)
            return 1
    if args.bench in ("logic", "cases") and missing:
        print(f"logic bench stopped before {' '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
