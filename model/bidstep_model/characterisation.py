import bisect
import fcntl
import hashlib
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .converter import ramp_time
from .errors import CharacterisationError
from .parameters import Table, write_parameters

ROOT = Path(__file__).resolve().parents[2]
PREAMP_DECK = ROOT / "benches" / "model_preamp.spice"
CORE_DECK = ROOT / "benches" / "model_core.spice"
SLOW_DECK = ROOT / "benches" / "model_slow.spice"
PARAMETER_FILE = "parameters.json"
SHARED_FOLDER = "model_characterisation"

CLOCK_PERIOD = 62.5e-9
COUNT_CLOCKS = 1536
RESET_CLOCKS = 256
STEP_CLOCKS = RESET_CLOCKS + COUNT_CLOCKS
FINE_COUNT_CLOCKS = 6144
SYNCHRONISER_CLOCKS = 2
FIRST_EDGE = 32.25e-9
FIRST_RELEASE_EDGE = 272
CONTROL_DELAY = 1.4e-9
CONTROL_SLOPE = 1e-9

PREAMP_POINTS = 25
# bridge inputs in mV of the measured steps with zero low; each transient also runs a discarded
# step at its first input and one step with zero high
TRANSIENTS = {
    "core_a": (-6, -3, 0, 3, 6),
    "core_b": (-5, -2, 1, 4),
    "core_c": (-4, -1, 2, 5),
}
STEP_FIGURES = ("release_delay", "release", "preamp_settled", "preamp_decision", "level",
                "decision_time", "comp_time", "buffer_time")

# waveform of the ramp on each measured step before its decision, as a check of the ramp alone
# The comparator's node y starts to fall about 10 us before the first stage balances, and its
# swing kicks the ramp through pair B, so samples that close to the decision are left out.
WAVEFORM_START = 8e-6
WAVEFORM_GUARD = 10e-6
WAVEFORM_SPACING = 0.25e-6

# ramp of bench model_slow, one step in each mode with the balance near +100 mV
# Both fits take the same levels, from below every decision of a conversion to where the
# comparator's first stage starts to move ahead of its balance.
SLOW_FIT_LOW = -0.08
SLOW_KICK_GUARD = 0.05
SLOW_FIT_POINTS = 200
SLOW_FIGURES = ("release", "level", "decision_time", "comp_time")

# comparator points closer than this in preamp output are one point, the step with zero high and
# the step at 0 mV
MERGE_SPACING = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

EXTRACTED_NODES = {"FIRST_STAGE_X": "xdut.xcore.xcomparator_x", "FIRST_STAGE_Y": "xdut.xcore.xcomparator_y"}
SCHEMATIC_NODES = {"FIRST_STAGE_X": "xdut.xcore.xcomparator.x", "FIRST_STAGE_Y": "xdut.xcore.xcomparator.y"}


@dataclass(frozen=True)
class Run:
    name: str
    log: Path
    text: str
    cpu_seconds: float = 0.0


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"environment variable ${missing[0]} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise CharacterisationError(f"${name}: {os.environ[name]} is not a file")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise CharacterisationError(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"], "supply": supply}


def core_nodes(netlist):
    """Inner comparator nets of slope_core, by the names of the extraction or of the schematic."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+slope_core\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacterisationError(f"{netlist}: no subcircuit slope_core")
    body = found.group(1)
    words = set(re.findall(r"[\w.]+", body.lower()))
    if {"xcomparator_x", "xcomparator_y", "ramp", "pedestal"} <= words:
        nodes = dict(EXTRACTED_NODES)
    elif re.search(r"^xcomparator\s.*\bcomparator\s*$", body, re.MULTILINE | re.IGNORECASE) \
            and {"ramp", "pedestal"} <= words:
        nodes = dict(SCHEMATIC_NODES)
    else:
        raise CharacterisationError(f"{netlist}: slope_core has neither the extracted nets xcomparator_x, "
                                    "xcomparator_y, ramp and pedestal nor a comparator instance xcomparator")
    nodes["RAMP_NODE"] = "xdut.xcore.ramp"
    nodes["PEDESTAL_NODE"] = "xdut.xcore.pedestal"
    return nodes


def substitute(text, variables, deck):
    def value(match):
        name = match.group(1)
        if name not in variables:
            raise CharacterisationError(f"{deck}: deck variable ${name} is not set")
        return str(variables[name])
    return re.sub(r"\$([A-Z][A-Z0-9_]*)", value, text)


def clock_edge(index):
    return FIRST_EDGE + index * CLOCK_PERIOD


def release_edge(step):
    return FIRST_RELEASE_EDGE + step * STEP_CLOCKS


def step_pwl(values):
    """Piecewise-linear source that takes each step's value from the edge that asserts its reset."""
    points = [(0.0, values[0])]
    for step in range(1, len(values)):
        start = clock_edge(release_edge(step) - RESET_CLOCKS) + CONTROL_DELAY
        points += [(start, values[step - 1]), (start + CONTROL_SLOPE, values[step])]
    return " ".join(f"{time:.9e} {value:.9g}" for time, value in points)


def transient_steps(inputs):
    """(zero, bridge mV) of every step: the discarded step, step 1 with zero high, then the inputs."""
    return [(False, inputs[0]), (True, inputs[0])] + [(False, value) for value in inputs]


def slow_controls():
    """Edge times of bench model_slow: step 1 in the default mode from edge 272, step 2 in slow mode."""
    second = FIRST_RELEASE_EDGE + STEP_CLOCKS
    return {"RELEASE_1": f"{clock_edge(FIRST_RELEASE_EDGE) + CONTROL_DELAY:.9e}",
            "END_1": f"{clock_edge(FIRST_RELEASE_EDGE + COUNT_CLOCKS) + CONTROL_DELAY:.9e}",
            "RELEASE_2": f"{clock_edge(second) + CONTROL_DELAY:.9e}",
            "STOP_TIME": f"{clock_edge(second + FINE_COUNT_CLOCKS):.9e}"}


def run_deck(name, template, variables, folder, spiceinit):
    deck = folder / f"{name}.spice"
    deck.write_text(substitute(template.read_text(), variables, template))
    # ngspice's notes on stderr would split the printed lines on stdout, so they go to a file of their own
    # the process is reaped here for its own CPU time, apart from other simulations of the bench
    with open(folder / f"{name}.log", "w") as output, open(folder / f"{name}.err", "w") as notes:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=notes,
                                   stdin=subprocess.DEVNULL, env=dict(os.environ, SPICE_USERINIT_DIR=spiceinit))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        text = (folder / f"{name}.log").read_text() + (folder / f"{name}.err").read_text()
        found = [line for line in text.splitlines() if "error" in line.lower()][-3:]
        raise CharacterisationError(f"{deck}: ngspice exited with {process.returncode}, see {name}.log and "
                                    f"{name}.err" + (f" ({'; '.join(found)})" if found else ""))
    run = read_log(folder, name)
    return Run(run.name, run.log, run.text, usage.ru_utime + usage.ru_stime)


def read_log(folder, name):
    log = Path(folder) / f"{name}.log"
    texts = {}
    for path in (log, log.with_suffix(".err")):
        try:
            texts[path] = path.read_text()
        except FileNotFoundError:
            if path == log:
                raise CharacterisationError(f"{log}: cannot be read (missing)") from None
        except OSError as error:
            raise CharacterisationError(f"{path}: cannot be read ({error.strerror or error})") from None
    for path, text in texts.items():
        if re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
            raise CharacterisationError(f"{path}: ngspice reported an error")
    return Run(name, log, texts[log])


def printed(run, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", run.text, re.MULTILINE)
    if len(found) != 1:
        raise CharacterisationError(f"{run.log}: {name} printed {len(found)} times, expected once")
    if not re.fullmatch(NUMBER, found[0]):
        raise CharacterisationError(f"{run.log}: {name} = {found[0]!r} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise CharacterisationError(f"{run.log}: {name} is not finite")
    return value


def read_waveform(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{path}: cannot be read ({error.strerror or error})") from None
    if not lines or lines[0].split() != ["time", "ramp"]:
        raise CharacterisationError(f"{path}: header is not 'time ramp'")
    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise CharacterisationError(f"{path}: line {number} is not two numbers")
        times.append(float(words[0]))
        values.append(float(words[1]))
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise CharacterisationError(f"{path}: times do not rise")
    return times, values


def interpolate(times, values, time):
    index = bisect.bisect_right(times, time) - 1
    if index < 0 or index >= len(times) - 1:
        raise CharacterisationError(f"time {time:g} s lies outside the waveform")
    while times[index + 1] == times[index]:
        index += 1
    share = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + share * (values[index + 1] - values[index])


def fit_quadratic(points):
    """Least squares y = a + b t + c t^2, in microseconds inside for conditioning."""
    if len(points) < 3:
        raise CharacterisationError(f"{len(points)} ramp samples are too few for the fit")
    sums = [0.0] * 5
    moments = [0.0] * 3
    for time, value in points:
        scaled = time * 1e6
        power = 1.0
        for order in range(5):
            sums[order] += power
            if order < 3:
                moments[order] += power * value
            power *= scaled
    matrix = [[sums[row + column] for column in range(3)] + [moments[row]] for row in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        if matrix[pivot][pivot] == 0:
            raise CharacterisationError("the ramp samples do not span a quadratic")
        for row in range(3):
            if row != pivot:
                factor = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[pivot])]
    a, b, c = (matrix[row][3] / matrix[row][row] for row in range(3))
    return a, b * 1e6, c * 1e12


def merge_points(points):
    """Points sorted by abscissa, with neighbours closer than MERGE_SPACING averaged."""
    groups = []
    for x, values in sorted(points):
        if groups and x - groups[-1][-1][0] < MERGE_SPACING:
            groups[-1].append((x, values))
        else:
            groups.append([(x, values)])
    merged = []
    for group in groups:
        size = len(group)
        merged.append((sum(x for x, _ in group) / size,
                       tuple(sum(values[index] for _, values in group) / size for index in range(len(group[0][1])))))
    return merged


def figure(value, unit, bench):
    return {"value": value, "unit": unit, "bench": bench}


def table(x, y, x_unit, unit, bench, about):
    return {"x": list(x), "y": list(y), "x_unit": x_unit, "unit": unit, "bench": bench, "about": about}


def preamp_results(run):
    inputs = [printed(run, f"preamp_in_{index}") for index in range(PREAMP_POINTS)]
    outputs = [printed(run, f"preamp_out_{index}") for index in range(PREAMP_POINTS)]
    return {"inputs": inputs, "outputs": outputs,
            "offset": printed(run, "preamp_offset"),
            "noise_output": printed(run, "preamp_noise_output")}


def core_results(run, inputs, folder):
    steps = []
    for index, (zero, bridge) in enumerate(transient_steps(inputs)):
        values = {name: printed(run, f"step_{index}_{name}") for name in STEP_FIGURES}
        values.update(zero=zero, bridge=bridge * 1e-3, step=index, transient=run.name)
        steps.append(values)
    times, ramp = read_waveform(folder / f"{run.name}.dat")
    for values in steps:
        end = values["decision_time"] - WAVEFORM_GUARD
        samples = []
        time = WAVEFORM_START
        while time <= end:
            samples.append((time, interpolate(times, ramp, values["release"] + time)))
            time += WAVEFORM_SPACING
        values["ramp_samples"] = samples
    # the discarded step has no place in the tables or the fit
    return steps[1:]


def slow_results(run, folder):
    """Printed figures and a quadratic fit of the ramp below the balance, for each step of model_slow."""
    times, ramp = read_waveform(folder / f"{run.name}.dat")
    steps = []
    for index in (1, 2):
        values = {name: printed(run, f"step_{index}_{name}") for name in SLOW_FIGURES}
        top = values["level"] - SLOW_KICK_GUARD
        end = values["release"] + values["decision_time"]
        samples = [(time - values["release"], value) for time, value in zip(times, ramp)
                   if values["release"] < time < end and SLOW_FIT_LOW <= value <= top]
        if len(samples) < 10:
            raise CharacterisationError(f"{run.log}: step {index} has {len(samples)} ramp samples from "
                                        f"{SLOW_FIT_LOW * 1e3:g} mV to {top * 1e3:.1f} mV")
        values["fit"] = fit_quadratic(samples)
        values["fit_top"] = top
        steps.append(values)
    return steps


def slope_at(level, ramp):
    """dV/dt of a quadratic ramp where it reaches level."""
    start, slope, curvature = ramp
    return slope + 2 * curvature * ramp_time(level, *ramp)


def fine_figures(ramp, levels, slow, bench, core):
    """Fine mode's ramp: the model's ramp reaches each level later by the ratio of the times that the
    slow and the default step of model_slow take to reach it, refitted as a quadratic over the levels
    of the comparator's table."""
    default, fine = slow[0]["fit"], slow[1]["fit"]
    low, high = min(levels), max(levels)
    points = []
    for index in range(SLOW_FIT_POINTS + 1):
        level = low + (high - low) * index / SLOW_FIT_POINTS
        stretch = ramp_time(level, *fine) / ramp_time(level, *default)
        points.append((ramp_time(level, *ramp) * stretch, level))
    if any(not math.isfinite(time) or time <= 0 for time, _ in points):
        raise CharacterisationError(f"{bench}: a ramp does not reach the comparator's levels")
    start, slope, curvature = fit_quadratic(points)
    ratio = slope_at(0.0, fine) / slope_at(0.0, default)
    change = (slope_at(high, fine) - slope_at(low, fine)) / slope_at(0.0, fine)
    delays = [step["comp_time"] - step["decision_time"] for step in slow]
    return {
        "fine_count_clocks": figure(FINE_COUNT_CLOCKS, "clocks", "rtl/bidstep_logic.sv"),
        "fine_ramp_start": figure(start, "V", f"{core}, {bench}"),
        "fine_ramp_slope": figure(slope, "V/s", f"{core}, {bench}"),
        "fine_ramp_curvature": figure(curvature, "V/s2", f"{core}, {bench}"),
        "fine_delay_shift": figure(delays[1] - delays[0], "s", bench),
        "split_ratio": figure(ratio, "1", bench),
        "slow_slope_change": figure(change, "1", bench),
        "slow_waveform_slope": figure(slope_at(0.0, fine), "V/s", bench),
        "slow_fit_top": figure(min(step["fit_top"] for step in slow), "V", bench),
    }


def build_parameters(corner, preamp, steps, bench_names, cpu_seconds, slow=None):
    transfer = Table(tuple(preamp["inputs"]), tuple(preamp["outputs"]))
    gain = transfer.slope_at(0.0)
    if gain <= 0:
        raise CharacterisationError(f"{bench_names['preamp']}: preamp gain at 0 mV is not positive ({gain:g})")

    # ramp where the comparator decides, from the steps with zero low
    # Step 1 of each transient follows the discarded step alone, and its ramp still lags while the
    # mirror's gate filter settles, so it gives the lag of the first conversion instead.
    bridge_steps = [step for step in steps if not step["zero"]]
    start, slope, curvature = fit_quadratic([(step["decision_time"], step["level"]) for step in bridge_steps])
    locus = [ramp_time(step["level"], start, slope, curvature) for step in steps]
    locus_error = max(abs(time - step["decision_time"]) for time, step in zip(locus, steps) if not step["zero"])
    lags = [step["decision_time"] - time for time, step in zip(locus, steps) if step["zero"]]

    samples = [sample for step in steps for sample in step["ramp_samples"]]
    waveform = fit_quadratic(samples)
    residuals = [value - (waveform[0] + waveform[1] * time + waveform[2] * time * time) for time, value in samples]
    residual_rms = math.sqrt(sum(r * r for r in residuals) / len(residuals))
    kick = [ramp_time(step["level"], *waveform) - step["decision_time"] for step in bridge_steps]

    comparator = merge_points([(step["preamp_settled"],
                                (step["level"], step["comp_time"] - step["decision_time"])) for step in steps])
    settling = [abs(step["preamp_settled"] - (preamp["offset"] if step["zero"] else transfer(step["bridge"])))
                for step in steps]
    preamp_kick = [step["preamp_decision"] - step["preamp_settled"] for step in steps]
    release = [step["release_delay"] for step in steps]
    buffer = [step["buffer_time"] - step["comp_time"] for step in steps]

    core = bench_names["core"]
    pre = bench_names["preamp"]
    figures = {
        "clock_period": figure(CLOCK_PERIOD, "s", "rtl/bidstep_logic.sv"),
        "count_clocks": figure(COUNT_CLOCKS, "clocks", "rtl/bidstep_logic.sv"),
        "synchroniser_clocks": figure(SYNCHRONISER_CLOCKS, "clocks", "rtl/bidstep_logic.sv"),
        "release_delay": figure(sum(release) / len(release), "s", core),
        "comp_buffer_delay": figure(sum(buffer) / len(buffer), "s", core),
        "preamp_offset": figure(preamp["offset"], "V", pre),
        "preamp_gain": figure(gain, "V/V", pre),
        "raw_offset": figure(preamp["offset"] / gain, "V", pre),
        "preamp_noise": figure(preamp["noise_output"] / gain, "V", pre),
        "preamp_settling_error": figure(max(settling), "V", core),
        "preamp_kick": figure(sum(preamp_kick) / len(preamp_kick), "V", core),
        "ramp_start": figure(start, "V", core),
        "ramp_slope": figure(slope, "V/s", core),
        "ramp_curvature": figure(curvature, "V/s2", core),
        "ramp_fit_error": figure(locus_error, "s", core),
        "first_step_lag": figure(sum(lags) / len(lags), "s", core),
        "ramp_waveform_slope": figure(waveform[1], "V/s", core),
        "ramp_waveform_curvature": figure(waveform[2], "V/s2", core),
        "ramp_waveform_residual": figure(residual_rms, "V", core),
        "ramp_kick_time": figure(sum(kick) / len(kick), "s", core),
        "characterisation_cpu": figure(cpu_seconds, "s", "model"),
    }
    if slow is not None:
        figures.update(fine_figures((start, slope, curvature), [values[0] for _, values in comparator], slow,
                                    bench_names["slow"], core))
    tables = {
        "preamp_transfer": table(preamp["inputs"], preamp["outputs"], "V", "V", pre,
                                 "out_p - out_n against the bridge differential, zero low, DC"),
        "comparator_level": table([x for x, _ in comparator], [values[0] for _, values in comparator], "V", "V",
                                  core, "ramp - pedestal where the first stage balances (x = y) against the "
                                  "settled out_p - out_n"),
        "comparator_delay": table([x for x, _ in comparator], [values[1] for _, values in comparator], "V", "s",
                                  core, "time from the first stage's balance to the comp edge against the "
                                  "settled out_p - out_n"),
    }
    measured = [{name: step[name] for name in ("transient", "step", "zero", "bridge") + STEP_FIGURES}
                for step in steps]
    return {"corner": corner, "figures": figures, "tables": tables, "steps": measured}


def characterise(out_dir, jobs):
    folder = Path(out_dir)
    folder.mkdir(parents=True, exist_ok=True)
    if jobs < 1:
        raise CharacterisationError(f"jobs must be at least 1, not {jobs}")
    settings = environment()
    nodes = core_nodes(settings["netlist"])

    # simulator settings of the sign-off, which a run outside it must set itself
    settings["spiceinit"] = os.environ.get("SPICE_USERINIT_DIR", "")
    if not settings["spiceinit"] or not (Path(settings["spiceinit"]) / ".spiceinit").is_file():
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        settings["spiceinit"] = str(folder.resolve())

    common = {"SIGNOFF_HEADER": settings["header"], "SIGNOFF_NETLIST": settings["netlist"], "ROOT": str(ROOT)}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        preamp_job = pool.submit(run_deck, "preamp", PREAMP_DECK, common, folder, settings["spiceinit"])
        core_jobs = {}
        for name, inputs in TRANSIENTS.items():
            steps = transient_steps(inputs)
            variables = dict(common, **nodes,
                             INPUT_PWL=step_pwl([bridge for _, bridge in steps]),
                             ZERO_PWL=step_pwl([settings["supply"] if zero else 0 for zero, _ in steps]),
                             STEPS=len(steps), CONTROL_DELAY=f"{CONTROL_DELAY:.4g}",
                             STOP_TIME=f"{clock_edge(release_edge(len(steps) - 1)) + 95.9e-6:.9e}",
                             RAMP_FILE=f"{name}.dat")
            core_jobs[name] = pool.submit(run_deck, name, CORE_DECK, variables, folder, settings["spiceinit"])
        slow_variables = dict(common, **nodes, **slow_controls(), RAMP_FILE="slow.dat")
        slow_job = pool.submit(run_deck, "slow", SLOW_DECK, slow_variables, folder, settings["spiceinit"])
        cpu_seconds = sum(job.result().cpu_seconds for job in [preamp_job, *core_jobs.values()])
        # A slow step that cannot run leaves the fine mode without parameters and the default
        # mode with its own; the reason is kept, and the fine mode's figures are then missing.
        try:
            cpu_seconds += slow_job.result().cpu_seconds
            slow_error = None
        except CharacterisationError as error:
            slow_error = str(error)

    return write_parameters(folder / PARAMETER_FILE, analyse(folder, settings["corner"], cpu_seconds, slow_error))


def uncommented(path):
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*"))


def characterisation_key(settings):
    """Digest of all that a characterisation reads: the corner, the supply, the decks, this code,
    the simulator's start-up file, and the header and netlist without their comment lines (which
    name the bench that wrote them)."""
    spiceinit = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    parts = [settings["corner"], repr(settings["supply"]), PREAMP_DECK.read_text(), CORE_DECK.read_text(),
             SLOW_DECK.read_text(),
             Path(__file__).read_text(), spiceinit.read_text() if spiceinit.is_file() else "",
             uncommented(settings["header"]), uncommented(settings["netlist"])]
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:20]


def shared_folder(signoff_dir):
    """The folder where the benches of one sign-off run share their characterisations: the run's
    own folder, two levels above a bench's spec/BENCH/CORNER."""
    path = Path(signoff_dir).resolve()
    if len(path.parents) < 3:
        raise CharacterisationError(f"{signoff_dir}: not a bench folder spec/BENCH/CORNER of a run")
    return path.parents[2] / SHARED_FOLDER


def characterise_shared(shared_dir, jobs):
    """Characterises once for every caller that asks with the same inputs, in shared_dir/KEY.

    Benches model and transfer both need the model at their corner. The first to take the key's
    lock characterises; the other waits and reads the same parameters. A characterisation that
    fails leaves no parameter file, so the next caller runs it again and meets the same error.
    """
    key = characterisation_key(environment())
    shared = Path(shared_dir)
    shared.mkdir(parents=True, exist_ok=True)
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        parameter_file = shared / key / PARAMETER_FILE
        if parameter_file.is_file():
            return parameter_file
        return characterise(shared / key, jobs)


def analyse(folder, corner, cpu_seconds, slow_error=None):
    """Parameters of one corner from the logs and ramp files of its runs in folder.

    The default mode needs the preamp and core runs. The fine mode needs the slow run too; when it
    failed (slow_error) or cannot be read, the parameters leave the fine mode out and say why under
    "unavailable".
    """
    folder = Path(folder)
    preamp = preamp_results(read_log(folder, "preamp"))
    steps = [step for name, inputs in TRANSIENTS.items()
             for step in core_results(read_log(folder, name), inputs, folder)]
    slow = None
    if slow_error is None:
        try:
            slow = slow_results(read_log(folder, "slow"), folder)
        except CharacterisationError as error:
            slow_error = str(error)
    data = build_parameters(corner, preamp, steps, {"preamp": PREAMP_DECK.name, "core": CORE_DECK.name,
                                                    "slow": SLOW_DECK.name}, cpu_seconds, slow)
    if slow_error is not None:
        data["unavailable"] = {"fine": slow_error}
    return data
