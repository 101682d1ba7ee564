"""Transistor conversions at -3, 0, +3 and +4 mV, and the model against them."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_cpu import print_cpu_seconds  # noqa: E402

INPUTS_MV = (-3.0, 0.0, 3.0, 4.0)
AGREEMENT_MV = (-3.0, 0.0, 3.0)
FULL_SCALE_MV = 4.0
POWER_MV = 0.0
CONVERSION_DECK = ROOT / "benches" / "transfer_conversion.spice"
CONVERSION_FIGURES = ("code", "overrange", "count_step1", "count_step2", "count_difference", "release_phase",
                      "power_uw", "reference_uw")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def parse_printed(text, names):
    """Values of ngspice `print` lines (name = value) for every name asked for."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: expected one printed value, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"{name}: value {found[0]!r} is not a number")
        values[name] = float(found[0])
    return values


def even_part(minus, zero, plus):
    """(T(+3) + T(-3)) / 2 - T(0)"""
    return (plus + minus) / 2 - zero


def largest_difference(first, second):
    """Largest |a - b| over pairs taken in order."""
    if len(first) != len(second) or not first:
        raise BenchError("the two lists must be equal in length and not empty")
    return max(abs(a - b) for a, b in zip(first, second))


def compare(model, transistor):
    """Figures of the agreement at -3, 0 and +3 mV from per-input results of both sides.

    Each side maps an input in mV to a dict with code and count_difference.
    """
    if any(x not in model or x not in transistor for x in AGREEMENT_MV):
        raise BenchError(f"agreement needs both sides at {AGREEMENT_MV} mV, "
                         f"got {sorted(model)} and {sorted(transistor)}")
    inputs = AGREEMENT_MV
    figures = {
        "agree_lsb": largest_difference([model[x]["code"] for x in inputs],
                                        [transistor[x]["code"] for x in inputs]),
        "fraction_error_lsb": largest_difference([model[x]["count_difference"] for x in inputs],
                                                 [transistor[x]["count_difference"] for x in inputs]),
    }
    even_model = even_part(*(model[x]["count_difference"] for x in inputs))
    even_transistor = even_part(*(transistor[x]["count_difference"] for x in inputs))
    figures["even_model_lsb"] = even_model
    figures["even_transistor_lsb"] = even_transistor
    figures["even_error_lsb"] = abs(even_model - even_transistor)
    return figures


def transfer(transistor):
    """Code at full scale, span from -3 to +3 mV and analog power at 0 mV of the transistor conversions."""
    needed = (FULL_SCALE_MV, 3.0, -3.0, POWER_MV)
    if any(x not in transistor for x in needed):
        raise BenchError(f"transfer needs conversions at {sorted(set(needed))} mV, got {sorted(transistor)}")
    return {
        "code_fs": transistor[FULL_SCALE_MV]["code"],
        "overrange_fs": transistor[FULL_SCALE_MV]["overrange"],
        "span_lsb": transistor[3.0]["code"] - transistor[-3.0]["code"],
        "power_uw": transistor[POWER_MV]["power_uw"],
        "reference_uw": transistor[POWER_MV]["reference_uw"],
    }


def substitute(text, variables):
    """Environment variables in a deck, with every one of them required."""
    def value(match):
        name = match.group(1)
        if name not in variables:
            raise BenchError(f"deck variable ${name} is not set")
        return variables[name]
    return re.sub(r"\$([A-Z][A-Z0-9_]*)", value, text)


def input_label(vin_mv):
    return f"{'m' if vin_mv < 0 else 'p'}{abs(vin_mv):g}".replace(".", "_")


def run_conversion(vin_mv, folder, variables, template=None, figures=CONVERSION_FIGURES, prefix="conversion"):
    deck = substitute((template or CONVERSION_DECK).read_text(), variables)
    deck = re.sub(r"^\.param vin_mv=.*$", f".param vin_mv={vin_mv:g}", deck, flags=re.MULTILINE)
    name = f"{prefix}_{input_label(vin_mv)}"
    (folder / f"{name}.spice").write_text(deck)
    # ngspice's notes on stderr would split the printed lines on stdout, so they go to a file of their own
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                                stdout=log, stderr=notes, stdin=subprocess.DEVNULL)
    text = (folder / f"{name}.log").read_text()
    notes = (folder / f"{name}.err").read_text()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log and {name}.err")
    if re.search(r"^\s*error", text + "\n" + notes, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{name}: ngspice reported an error, see {name}.log and {name}.err")
    return parse_printed(text, figures)


def build_logic(folder):
    image = folder / "bidstep_logic.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "bidstep_logic.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return image


def model_results(parameter_file):
    import bidstep_model
    converter = bidstep_model.Converter(bidstep_model.load_parameters(parameter_file))
    return {x: {"code": converter.code(x * 1e-3),
                "count_difference": converter.count_difference(x * 1e-3)} for x in INPUTS_MV}


def run_settings():
    """The run folder and the deck variables from the sign-off's environment."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    variables = {"ROOT": str(ROOT),
                 "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
                 "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"]}
    return folder, variables


def main():
    try:
        folder, variables = run_settings()
    except KeyError as missing:
        print(f"transfer: environment variable {missing} is not set", file=sys.stderr)
        return 2

    import bidstep_model
    try:
        variables["LOGIC_IMAGE"] = str(build_logic(folder))
        with ThreadPoolExecutor(max_workers=len(INPUTS_MV) + 1) as pool:
            conversions = {x: pool.submit(run_conversion, x, folder, variables) for x in INPUTS_MV}
            # shared with bench model at the same corner: the first to ask characterises
            characterised = pool.submit(bidstep_model.characterise_shared, bidstep_model.shared_folder(folder), 1)
            transistor = {x: job.result() for x, job in conversions.items()}
            parameter_file = characterised.result()
        model = model_results(parameter_file)
        figures = transfer(transistor)
        figures.update(compare(model, transistor))
    except (BenchError, bidstep_model.ModelError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    for x in INPUTS_MV:
        label = input_label(x)
        print(f"code_transistor_{label} = {transistor[x]['code']:g}")
        print(f"code_model_{label} = {model[x]['code']:g}")
        print(f"fraction_transistor_{label} = {transistor[x]['count_difference']:.4f}")
        print(f"fraction_model_{label} = {model[x]['count_difference']:.4f}")
        print(f"release_phase_{label} = {transistor[x]['release_phase']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
