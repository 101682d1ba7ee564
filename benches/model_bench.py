#!/usr/bin/env python3
import csv
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bidstep_model as model
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_cpu import print_cpu_seconds  # noqa: E402

JOBS = 3
FULL_SCALE = 4e-3


def write_transfer(path, converter, result):
    rows = [(-FULL_SCALE, converter.code(-FULL_SCALE))]
    rows += [(level, code) for code, level in sorted(result.levels.items())]
    rows.append((FULL_SCALE, converter.code(FULL_SCALE)))
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["input_mv", "code", "count_difference"])
        for level, code in rows:
            writer.writerow([f"{level * 1e3:.6f}", code, f"{converter.count_difference(level):.4f}"])


def write_inl(path, result):
    codes = sorted(result.levels)
    first = codes[0]
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["code", "transition_mv", "endpoint_mv", "inl_lsb"])
        for code in codes:
            endpoint = result.levels[first] + (code - first) * result.lsb
            writer.writerow([code, f"{result.levels[code] * 1e3:.6f}", f"{endpoint * 1e3:.6f}",
                             f"{result.deviations[code]:.4f}"])


def fine_figures(parameters, folder):
    """The fine mode's figures, settled and in fine LSB, with its transfer and INL files."""
    fine = model.Converter(parameters, fine=True)
    result = model.linearity(fine)
    write_transfer(folder / "fine_transfer.csv", fine, result)
    write_inl(folder / "fine_inl.csv", result)
    figures = parameters.figures
    return {
        "fine_code": fine.code(FULL_SCALE),
        "fine_inl_lsb": result.inl_lsb,
        "fine_inl_worst_mv": result.worst_level * 1e3,
        "fine_gain_counts_per_mv": result.counts_per_volt * 1e-3,
        "fine_count_zero": fine.count_zero(),
        "fine_chop_code_lsb": fine.convert_pair(FULL_SCALE).lsb,
        "split_ratio": figures["split_ratio"],
        "slow_slope_change": figures["slow_slope_change"],
        "fine_ramp_slope_mv_per_us": figures["fine_ramp_slope"] * 1e-3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: environment variable $SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    started = time.monotonic()
    try:
        # shared with bench transfer at the same corner, which needs the same characterisation
        parameter_file = model.characterise_shared(model.shared_folder(folder), JOBS)
        parameters = model.load_parameters(parameter_file)
        wall_seconds = time.monotonic() - started
        converter = model.Converter(parameters)
        settled = model.Converter(parameters, settled=True)
        result = model.linearity(converter)
        write_transfer(folder / "transfer.csv", converter, result)
        write_inl(folder / "inl.csv", result)
        figures = parameters.figures
        printed = {
            "inl_lsb": result.inl_lsb,
            "inl_worst_mv": result.worst_level * 1e3,
            "gain_counts_per_mv": result.counts_per_volt * 1e-3,
            "code_fs": converter.code(FULL_SCALE),
            "count_zero": converter.count_zero(),
            "raw_offset_mv": figures["raw_offset"] * 1e3,
            "preamp_gain": figures["preamp_gain"],
            "ramp_slope_mv_per_us": figures["ramp_slope"] * 1e-3,
            "first_step_lag_counts": figures["first_step_lag"] / figures["clock_period"],
            # chop mode, a settled pair at +4 mV
            "chop_code_lsb": settled.convert_pair(FULL_SCALE).lsb,
            "characterisation_cpu_s": figures["characterisation_cpu"],
            # time this bench spent running the shared characterisation or waiting for it,
            # near zero when bench transfer had already run it
            "characterisation_wait_s": wall_seconds,
        }
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The fine mode has parameters of its own from bench model_slow. Without them its figures are
    # left out, so that its rows read no value and fail, while the default mode's are printed.
    try:
        printed.update(fine_figures(parameters, folder))
    except model.ModelError as error:
        print(f"model: fine mode left out: {error}", file=sys.stderr)

    print(f"model of corner {parameters.corner}, INL from the transition level of every code within +-4 mV, "
          "in each mode's own LSB")
    print(f"characterisation in {parameter_file.parent}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
