#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_cpu import print_cpu_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches/logic_tb.sv"
RTL = ROOT / "rtl/bidstep_logic.sv"

# analog models: gain in counts per mV from the code at +4 mV, clocks to the flip at zero
# input from the extracted core, raw offset at either end of its spread
# Fine mode quarters the ramp current, so its gain is four times larger, and so is its zero
# count less the comparator's 56 clocks of delay.
MODELS = {
    "typical": {"GAIN": 31.75, "ZERO_COUNT": 827.5, "FINE_GAIN": 127.0, "FINE_ZERO_COUNT": 3142.0,
                "OFFSET_MV": 1.0, "SEED": 1},
    "slow": {"GAIN": 40.0, "ZERO_COUNT": 1063.2, "FINE_GAIN": 160.0, "FINE_ZERO_COUNT": 4084.8,
             "OFFSET_MV": -1.0, "SEED": 2},
    "fast": {"GAIN": 25.0, "ZERO_COUNT": 636.7, "FINE_GAIN": 100.0, "FINE_ZERO_COUNT": 2378.8,
             "OFFSET_MV": -1.0, "SEED": 3},
}


class BenchError(Exception):
    pass


def failure_count(log):
    counts = [line.strip() for line in log.splitlines() if line.strip().startswith("failures")]
    if not counts:
        raise BenchError("the testbench printed no failure count")
    if len(counts) > 1:
        raise BenchError(f"the testbench printed {len(counts)} failure counts")
    match = re.fullmatch(r"failures = (\d+)", counts[0])
    if match is None:
        raise BenchError(f"garbled failure count: {counts[0]!r}")
    return int(match.group(1))


def run_model(rtl, work, name, parameters):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"
    log = folder / "logic_tb.log"

    overrides = [f"-Plogic_tb.{key}={value}" for key, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *overrides, "-o", str(image), str(TESTBENCH), str(rtl)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr[-2000:]}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode} for the {name} model, see {log}:\n"
                         + (simulated.stdout + simulated.stderr)[-2000:])
    return failure_count(simulated.stdout), simulated.stdout


def run_bench(rtl, work, models=MODELS):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    results = {name: run_model(rtl, work, name, parameters) for name, parameters in models.items()}
    return sum(failures for failures, _ in results.values()), results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the logic testbench in Icarus and prints its failure count.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="logic source (default: rtl/bidstep_logic.sv)")
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the images and logs (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.work is None:
        parser.error("give --work or set SIGNOFF_DIR")

    try:
        failures, results = run_bench(args.rtl.resolve(), args.work.resolve())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, (count, log) in results.items():
        print(f"{name} model: {count} failed checks", file=sys.stderr)
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"  {line}", file=sys.stderr)
    print(f"failures = {failures}")
    print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
