import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bidstep_model as model
from bidstep_model import characterisation as characterise

START, SLOPE, CURVATURE = -0.24, 5000.0, 1e5
OFFSET = 0.5e-3
LAG = 10e-9
# bench model_slow: the slow step at 0.245 of the slope and a curvature of its own, its
# comparator 1.2 us slower, both balancing 100 mV above the pedestal
SLOW_SLOPE, SLOW_CURVATURE = 0.245 * SLOPE, 2e4
SLOW_LEVEL = 0.1
SLOW_DELAYS = (450e-9, 1650e-9)


def ramp(time):
    return START + SLOPE * time + CURVATURE * time * time


def decision(level):
    return (-SLOPE + math.sqrt(SLOPE**2 + 4 * CURVATURE * (level - START))) / (2 * CURVATURE)


def time_to(level, start, slope, curvature):
    return (-slope + math.sqrt(slope**2 + 4 * curvature * (level - start))) / (2 * curvature)


def write_slow_run(folder, drop=None):
    lines, times, values = [], [], []
    for step, (slope, curvature) in enumerate(((SLOPE, CURVATURE), (SLOW_SLOPE, SLOW_CURVATURE)), start=1):
        release = 20e-6 + (step - 1) * 120e-6
        found = time_to(SLOW_LEVEL, START, slope, curvature)
        printed = {"release": release, "level": SLOW_LEVEL, "decision_time": found,
                   "comp_time": found + SLOW_DELAYS[step - 1]}
        lines += [f"step_{step}_{key} = {value:.10e}" for key, value in printed.items()
                  if f"step_{step}_{key}" != drop]
        for index in range(400):
            since = index * found / 400
            times.append(release + since)
            values.append(START + slope * since + curvature * since * since)
    (folder / "slow.log").write_text("\n".join(lines) + "\n")
    rows = ["time ramp"] + [f"{time:.12e} {value:.12e}" for time, value in zip(times, values)]
    (folder / "slow.dat").write_text("\n".join(rows) + "\n")


def write_runs(folder, drop=None):
    """Logs and ramp files of a converter of 10 V/V with a comparator 20 mV off."""
    lines = [f"preamp_in_{index} = {(index * 0.5 - 6) * 1e-3:.10e}" for index in range(25)]
    lines += [f"preamp_out_{index} = {(index * 0.5 - 6) * 1e-2:.10e}" for index in range(25)]
    lines += [f"preamp_offset = {OFFSET:.10e}", "preamp_noise_output = 4.7e-05"]
    (folder / "preamp.log").write_text("\n".join(lines) + "\n")

    for name, inputs in characterise.TRANSIENTS.items():
        lines, times, values = [], [], []
        for step, (zero, bridge) in enumerate(characterise.transient_steps(inputs)):
            release = characterise.clock_edge(characterise.release_edge(step)) + 2e-9
            settled = OFFSET if zero else bridge * 1e-2
            level = settled + 0.02
            found = decision(level) + (LAG if zero else 0.0)
            printed = {"release_delay": 2e-9, "release": release, "preamp_settled": settled,
                       "preamp_decision": settled + 30e-6, "level": level, "decision_time": found,
                       "comp_time": found + 500e-9, "buffer_time": found + 500.1e-9}
            lines += [f"step_{step}_{key} = {value:.10e}" for key, value in printed.items()
                      if f"step_{step}_{key}" != drop]
            for index in range(200):
                since = index * 0.5e-6
                times.append(release + since)
                values.append(ramp(since))
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
        rows = ["time ramp"] + [f"{time:.12e} {value:.12e}" for time, value in zip(times, values)]
        (folder / f"{name}.dat").write_text("\n".join(rows) + "\n")
    write_slow_run(folder, drop)
    return folder


def test_parameters_from_known_runs(tmp_path):
    data = characterise.analyse(write_runs(tmp_path), "tt", 12.0)
    figures = {name: entry["value"] for name, entry in data["figures"].items()}
    assert data["corner"] == "tt"
    assert figures["ramp_slope"] == pytest.approx(SLOPE, rel=1e-6)
    assert figures["ramp_curvature"] == pytest.approx(CURVATURE, rel=1e-4)
    assert figures["ramp_start"] == pytest.approx(START, abs=1e-9)
    assert figures["ramp_waveform_slope"] == pytest.approx(SLOPE, rel=1e-6)
    assert figures["first_step_lag"] == pytest.approx(LAG, abs=1e-12)
    assert figures["release_delay"] == pytest.approx(2e-9)
    assert figures["comp_buffer_delay"] == pytest.approx(0.1e-9, abs=1e-13)
    assert figures["preamp_gain"] == pytest.approx(10.0)
    assert figures["raw_offset"] == pytest.approx(OFFSET / 10)
    assert figures["preamp_noise"] == pytest.approx(4.7e-6)
    assert figures["preamp_kick"] == pytest.approx(30e-6)
    assert figures["ramp_fit_error"] < 1e-12

    level = data["tables"]["comparator_level"]
    # 13 bridge inputs, with the steps at zero high merged into the one at 0 mV
    assert len(level["x"]) == 13
    assert all(y - x == pytest.approx(0.02) for x, y in zip(level["x"], level["y"]))
    assert data["tables"]["comparator_delay"]["y"] == pytest.approx([500e-9] * 13)
    assert all(entry["bench"] and entry["unit"] for entry in data["figures"].values())


def test_known_runs_make_a_working_model(tmp_path):
    data = characterise.analyse(write_runs(tmp_path), "tt", 12.0)
    path = model.write_parameters(tmp_path / "parameters.json", data)
    converter = model.Converter(model.load_parameters(path), settled=True)
    # step 1 decides at 0.5 mV + 20 mV, step 2 at 10 mV + 20 mV
    expected = (decision(0.03) - decision(0.0205)) / 62.5e-9
    assert converter.count_difference(1e-3) == pytest.approx(expected, abs=1e-6)
    assert converter.count_difference(-1e-3) < 0
    lagging = model.Converter(model.load_parameters(path))
    assert lagging.count_difference(1e-3) == pytest.approx(converter.count_difference(1e-3) - LAG / 62.5e-9)


def test_fine_ramp_from_known_runs(tmp_path):
    data = characterise.analyse(write_runs(tmp_path), "tt", 12.0)
    figures = {name: entry["value"] for name, entry in data["figures"].items()}
    # the model's ramp is the default step's own, so the fine ramp is the slow step's
    assert figures["fine_ramp_slope"] == pytest.approx(SLOW_SLOPE, rel=1e-6)
    assert figures["fine_ramp_curvature"] == pytest.approx(SLOW_CURVATURE, rel=1e-3)
    assert figures["fine_ramp_start"] == pytest.approx(START, abs=1e-9)
    assert figures["fine_delay_shift"] == pytest.approx(1.2e-6, abs=1e-12)
    assert figures["fine_count_clocks"] == 6144
    ratio = ((SLOW_SLOPE + 2 * SLOW_CURVATURE * time_to(0.0, START, SLOW_SLOPE, SLOW_CURVATURE))
             / (SLOPE + 2 * CURVATURE * time_to(0.0, START, SLOPE, CURVATURE)))
    assert figures["split_ratio"] == pytest.approx(ratio, rel=1e-6)
    assert 0.2 < figures["split_ratio"] < 0.25
    assert figures["slow_slope_change"] > 0

    path = model.write_parameters(tmp_path / "parameters.json", data)
    fine = model.Converter(model.load_parameters(path), fine=True)
    # both steps of fine mode decide on the slow ramp, 1.2 us after the default comparator
    expected = (time_to(0.03, START, SLOW_SLOPE, SLOW_CURVATURE)
                - time_to(0.0205, START, SLOW_SLOPE, SLOW_CURVATURE)) / 62.5e-9
    assert fine.count_difference(1e-3) == pytest.approx(expected, abs=1e-4)
    assert fine.convert(0.0).first.flip_time == pytest.approx(
        time_to(0.0205, START, SLOW_SLOPE, SLOW_CURVATURE) + 500e-9 + 1.2e-6, abs=1e-12)


def test_fine_ramp_follows_the_model_where_the_benches_differ(tmp_path):
    # a default step of model_slow twice as fast as the model's ramp halves the fine ramp's slope
    write_runs(tmp_path)
    log = tmp_path / "slow.log"
    data = characterise.analyse(tmp_path, "tt", 12.0)
    straight = data["figures"]["fine_ramp_slope"]["value"]
    text = log.read_text()
    found = time_to(SLOW_LEVEL, START, 2 * SLOPE, 4 * CURVATURE)
    lines = [line for line in text.splitlines() if not line.startswith("step_1_")]
    lines += [f"step_1_release = {20e-6:.10e}", f"step_1_level = {SLOW_LEVEL:.10e}",
              f"step_1_decision_time = {found:.10e}", f"step_1_comp_time = {found + 450e-9:.10e}"]
    log.write_text("\n".join(lines) + "\n")
    ramp_file = tmp_path / "slow.dat"
    rows = ramp_file.read_text().splitlines()
    rows = rows[:1] + [f"{20e-6 + index * found / 400:.12e} "
                       f"{START + 2 * SLOPE * (index * found / 400) + 4 * CURVATURE * (index * found / 400) ** 2:.12e}"
                       for index in range(400)] + rows[401:]
    ramp_file.write_text("\n".join(rows) + "\n")
    halved = characterise.analyse(tmp_path, "tt", 12.0)["figures"]["fine_ramp_slope"]["value"]
    assert halved == pytest.approx(straight / 2, rel=1e-3)


def fine_left_out(folder, reason, slow_error=None):
    """Parameters analysed from folder leave the fine mode out, say why, and still convert."""
    data = characterise.analyse(folder, "tt", 12.0, slow_error)
    assert not any(name.startswith("fine_") or name == "split_ratio" for name in data["figures"])
    assert re.search(reason, data["unavailable"]["fine"])
    parameters = model.load_parameters(model.write_parameters(folder / "parameters.json", data))
    assert model.Converter(parameters, settled=True).code(1e-3) > 0
    with pytest.raises(model.ModelError, match="fine mode needs figures.fine_count_clocks; "
                                               f"its characterisation failed: .*{reason}"):
        model.Converter(parameters, fine=True)
    return parameters


def test_slow_run_without_samples_below_the_kick_leaves_fine_out(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "slow.log"
    log.write_text(log.read_text().replace(f"step_2_level = {SLOW_LEVEL:.10e}", "step_2_level = -5.0000000000e-02"))
    fine_left_out(tmp_path, "slow.log: step 2 has 0 ramp samples")
    write_runs(tmp_path)
    write_slow_run(tmp_path, drop="step_2_comp_time")
    fine_left_out(tmp_path, "slow.log: step_2_comp_time printed 0 times")
    write_runs(tmp_path)
    (tmp_path / "slow.log").unlink()
    fine_left_out(tmp_path, "slow.log: cannot be read")


def test_failed_slow_run_leaves_fine_out_with_its_reason(tmp_path):
    # the run's own error stands even where an older slow log could be read
    write_runs(tmp_path)
    fine_left_out(tmp_path, "ngspice exited with 1", slow_error="slow.spice: ngspice exited with 1")


def test_default_figures_are_still_checked_without_the_slow_run(tmp_path):
    write_runs(tmp_path, drop="step_3_level")
    with pytest.raises(model.ModelError, match=r"core_a\.log: step_3_level printed 0 times"):
        characterise.analyse(tmp_path, "tt", 12.0, "slow.spice: ngspice exited with 1")


def test_garbled_unavailable_field_fails(tmp_path):
    data = characterise.analyse(write_runs(tmp_path), "tt", 12.0)
    for garbled in ("fine", {"fine": ""}, {"fine": 3}):
        data["unavailable"] = garbled
        with pytest.raises(model.ModelError, match="field unavailable must map each mode to its reason"):
            model.write_parameters(tmp_path / "parameters.json", data)


def run_model_bench(folder, parameter_file, monkeypatch, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(model_bench.model, "shared_folder", lambda path: path)
    monkeypatch.setattr(model_bench.model, "characterise_shared", lambda path, jobs: parameter_file)
    status = model_bench.main()
    return status, capsys.readouterr()


def test_model_bench_prints_both_modes(tmp_path, monkeypatch, capsys):
    data = characterise.analyse(write_runs(tmp_path), "tt", 12.0)
    path = model.write_parameters(tmp_path / "parameters.json", data)
    status, printed = run_model_bench(tmp_path, path, monkeypatch, capsys)
    assert status == 0
    assert re.search(r"^inl_lsb = ", printed.out, re.MULTILINE)
    assert re.search(r"^fine_code = ", printed.out, re.MULTILINE)
    assert (tmp_path / "fine_inl.csv").is_file()


def test_model_bench_leaves_out_the_fine_figures_it_has_no_parameters_for(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    (tmp_path / "slow.log").unlink()
    data = characterise.analyse(tmp_path, "tt", 12.0)
    path = model.write_parameters(tmp_path / "parameters.json", data)
    status, printed = run_model_bench(tmp_path, path, monkeypatch, capsys)
    # the default mode's figures are printed, the fine mode's are missing, so that its rows fail
    assert status == 0
    assert re.search(r"^inl_lsb = ", printed.out, re.MULTILINE)
    assert "fine_" not in printed.out and "split_ratio" not in printed.out
    assert "fine mode left out" in printed.err and "slow.log: cannot be read" in printed.err
    assert not (tmp_path / "fine_inl.csv").exists()


def test_missing_printed_figure_fails(tmp_path):
    write_runs(tmp_path, drop="step_3_level")
    with pytest.raises(model.ModelError, match=r"core_a\.log: step_3_level printed 0 times"):
        characterise.analyse(tmp_path, "tt", 12.0)


def test_garbled_printed_figure_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "preamp.log"
    log.write_text(log.read_text().replace("preamp_offset = 5", "preamp_offset = nan5"))
    with pytest.raises(model.ModelError, match="preamp_offset = 'nan5.*' is not a number"):
        characterise.analyse(tmp_path, "tt", 12.0)


def test_simulator_error_in_a_log_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "core_b.log"
    log.write_text("Error: no such vector ramp\n" + log.read_text())
    with pytest.raises(model.ModelError, match="core_b.log: ngspice reported an error"):
        characterise.analyse(tmp_path, "tt", 12.0)
    write_runs(tmp_path)
    (tmp_path / "preamp.err").write_text("Note: Starting dynamic gmin stepping\nError: singular matrix\n")
    with pytest.raises(model.ModelError, match="preamp.err: ngspice reported an error"):
        characterise.analyse(tmp_path, "tt", 12.0)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "core_a.log").unlink()
    with pytest.raises(model.ModelError, match="core_a.log: cannot be read"):
        characterise.analyse(tmp_path, "tt", 12.0)


def test_missing_or_garbled_ramp_file_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "core_c.dat").unlink()
    with pytest.raises(model.ModelError, match="core_c.dat: cannot be read"):
        characterise.analyse(tmp_path, "tt", 12.0)
    write_runs(tmp_path)
    path = tmp_path / "core_c.dat"
    path.write_text(path.read_text().replace("e-01\n", "e-01 x\n", 1))
    with pytest.raises(model.ModelError, match="core_c.dat: line .* is not two numbers"):
        characterise.analyse(tmp_path, "tt", 12.0)


def test_quadratic_fit_of_known_points():
    points = [(time * 1e-6, 0.1 - 2000 * time * 1e-6 + 3e6 * (time * 1e-6) ** 2) for time in range(40)]
    assert characterise.fit_quadratic(points) == pytest.approx((0.1, -2000, 3e6), rel=1e-6)


def test_reset_edges_follow_the_logic():
    # step 1's reset is asserted 256 clocks before its release at edge 272 + 1792
    pwl = characterise.step_pwl([0, 4]).split()
    assert float(pwl[2]) == pytest.approx(32.25e-9 + 1808 * 62.5e-9 + 1.4e-9)
    assert (float(pwl[3]), float(pwl[5])) == (0.0, 4.0)
    assert characterise.transient_steps((-6, 3)) == [(False, -6), (True, -6), (False, -6), (False, 3)]


EXTRACTED = """.subckt slope_core vdd vss vref out_p out_n iramp icmp reset vset comp
X10 xcomparator_src_ap out_p xcomparator_x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=14
X24 xcomparator_y ramp xcomparator_src_br vss sky130_fd_pr__nfet_01v8_lvt w=8 l=14
X5 pedestal vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
.ends slope_core
"""

SCHEMATIC = """.subckt slope_core vdd vss vref out_p out_n iramp icmp reset vset comp
xdivider vref vss vset reset_level pedestal pedestal
xramp vdd vss iramp reset reset_level ramp ramp
xcomparator vdd vss out_p out_n ramp pedestal icmp comp comparator
.ends slope_core
"""


def test_core_nodes_of_either_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED)
    assert characterise.core_nodes(extracted)["FIRST_STAGE_X"] == "xdut.xcore.xcomparator_x"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    assert characterise.core_nodes(schematic)["FIRST_STAGE_Y"] == "xdut.xcore.xcomparator.y"
    other = tmp_path / "other.spice"
    other.write_text(SCHEMATIC.replace("xcomparator ", "xcmp "))
    with pytest.raises(model.ModelError, match="other.spice: slope_core has neither"):
        characterise.core_nodes(other)


# one characterisation shared by benches model and transfer

def shared_setup(tmp_path, monkeypatch, netlist_text="* cells of bench model\n.subckt slope_core a b\n.ends\n"):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    calls = []

    def fake(out_dir, jobs):
        import time
        calls.append(Path(out_dir))
        time.sleep(0.3)
        Path(out_dir).mkdir(parents=True, exist_ok=True)
        path = Path(out_dir) / characterise.PARAMETER_FILE
        path.write_text(f"made by call {len(calls)}\n")
        return path

    monkeypatch.setattr(characterise, "characterise", fake)
    return netlist, calls


def test_shared_characterisation_runs_once(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    _, calls = shared_setup(tmp_path, monkeypatch)
    with ThreadPoolExecutor(max_workers=2) as pool:
        paths = list(pool.map(lambda jobs: characterise.characterise_shared(tmp_path / "shared", jobs), [1, 3]))
    assert len(calls) == 1
    assert paths[0] == paths[1]
    assert paths[0].read_text() == "made by call 1\n"


def test_shared_characterisation_ignores_comments_only(tmp_path, monkeypatch):
    netlist, calls = shared_setup(tmp_path, monkeypatch)
    first = characterise.characterise_shared(tmp_path / "shared", 1)
    netlist.write_text(netlist.read_text().replace("bench model", "bench transfer"))
    assert characterise.characterise_shared(tmp_path / "shared", 1) == first
    netlist.write_text(netlist.read_text() + "r1 a b 1k\n")
    assert characterise.characterise_shared(tmp_path / "shared", 1) != first
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    characterise.characterise_shared(tmp_path / "shared", 1)
    assert len(calls) == 3


def test_failed_shared_characterisation_is_not_kept(tmp_path, monkeypatch):
    shared_setup(tmp_path, monkeypatch)
    attempts = []

    def failing(out_dir, jobs):
        attempts.append(out_dir)
        raise model.CharacterisationError("deck failed")

    monkeypatch.setattr(characterise, "characterise", failing)
    for _ in range(2):
        with pytest.raises(model.CharacterisationError, match="deck failed"):
            characterise.characterise_shared(tmp_path / "shared", 1)
    assert len(attempts) == 2


def test_shared_folder_of_a_bench_run(tmp_path):
    run = tmp_path / "bidstep" / "spec" / "transfer" / "tt"
    assert characterise.shared_folder(run) == (tmp_path / "bidstep" / "model_characterisation").resolve()
    with pytest.raises(model.CharacterisationError, match="not a bench folder"):
        characterise.shared_folder("/a")
