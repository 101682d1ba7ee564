#!/usr/bin/env python3
"""Transistor conversions in fine mode at the inputs given, and optionally the model against them."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import transfer_bench as transfer  # noqa: E402
from bench_cpu import print_cpu_seconds  # noqa: E402

DECK = ROOT / "benches" / "fine_conversion.spice"
FIGURES = ("code", "overrange", "count_step1", "count_step2", "count_difference", "release_phase")
FULL_SCALE_MV = 4.0


def parse_inputs(text):
    """Bridge inputs in mV from a comma-separated list, each finite and given once."""
    words = [word.strip() for word in text.split(",")]
    try:
        inputs = tuple(float(word) for word in words)
    except ValueError:
        raise transfer.BenchError(f"inputs {text!r} are not a list of numbers in mV") from None
    if not all(math.isfinite(value) for value in inputs):
        raise transfer.BenchError(f"inputs {text!r} hold a value that is not finite")
    if len(set(inputs)) != len(inputs):
        raise transfer.BenchError(f"inputs {text!r} repeat a value")
    return inputs


def summary(transistor, model=None):
    """Figures of the rows and make targets from per-input results."""
    figures = {}
    if FULL_SCALE_MV in transistor:
        figures["code_fs"] = transistor[FULL_SCALE_MV]["code"]
        figures["overrange_fs"] = transistor[FULL_SCALE_MV]["overrange"]
    if 0.0 in transistor:
        figures["code_zero"] = abs(transistor[0.0]["code"])
        figures["residual_lsb"] = abs(transistor[0.0]["count_difference"])
    if model is not None:
        inputs = sorted(transistor)
        figures["agree_lsb"] = transfer.largest_difference([model[x]["code"] for x in inputs],
                                                          [transistor[x]["code"] for x in inputs])
        figures["fraction_error_lsb"] = transfer.largest_difference(
            [model[x]["count_difference"] for x in inputs], [transistor[x]["count_difference"] for x in inputs])
    return figures


def model_results(parameter_file, inputs):
    import bidstep_model
    converter = bidstep_model.Converter(bidstep_model.load_parameters(parameter_file), fine=True)
    return {x: {"code": converter.code(x * 1e-3), "count_difference": converter.count_difference(x * 1e-3)}
            for x in inputs}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inputs", required=True, help="bridge inputs in mV, comma-separated")
    parser.add_argument("--model", action="store_true", help="compare with the model in fine mode")
    options = parser.parse_args(argv)
    try:
        folder, variables = transfer.run_settings()
    except KeyError as missing:
        print(f"fine: environment variable {missing} is not set", file=sys.stderr)
        return 2

    import bidstep_model
    try:
        inputs = parse_inputs(options.inputs)
        variables["LOGIC_IMAGE"] = str(transfer.build_logic(folder))
        with ThreadPoolExecutor(max_workers=len(inputs) + 1) as pool:
            conversions = {x: pool.submit(transfer.run_conversion, x, folder, variables, DECK, FIGURES, "fine")
                           for x in inputs}
            if options.model:
                characterised = pool.submit(bidstep_model.characterise_shared,
                                            bidstep_model.shared_folder(folder), 1)
            transistor = {x: job.result() for x, job in conversions.items()}
            model = model_results(characterised.result(), inputs) if options.model else None
        figures = summary(transistor, model)
    except (transfer.BenchError, bidstep_model.ModelError) as error:
        print(f"fine: {error}", file=sys.stderr)
        return 1

    print("fine mode, the first conversion after one discarded step, codes and counts in fine LSB")
    for x in inputs:
        label = transfer.input_label(x)
        for name in ("code", "overrange", "count_step1", "count_step2"):
            print(f"{name}_{label} = {transistor[x][name]:g}")
        print(f"fraction_{label} = {transistor[x]['count_difference']:.4f}")
        print(f"release_phase_{label} = {transistor[x]['release_phase']:.4f}")
        if model is not None:
            print(f"code_model_{label} = {model[x]['code']:g}")
            print(f"fraction_model_{label} = {model[x]['count_difference']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
