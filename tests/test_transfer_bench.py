import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import transfer_bench as bench

PRINTED = """
Note: no compatibility mode selected!
code                =  -9.60000e+01
count_step1         =  8.275125e+02
count_step2         =  7.315000e+02
"""


def test_printed_values_are_read():
    values = bench.parse_printed(PRINTED, ("code", "count_step1", "count_step2"))
    assert values == {"code": -96.0, "count_step1": 827.5125, "count_step2": 731.5}


def test_missing_printed_value_fails():
    with pytest.raises(bench.BenchError, match="count_difference"):
        bench.parse_printed(PRINTED, ("code", "count_difference"))


def test_garbled_printed_value_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.parse_printed("code = nan(ind)\n", ("code",))


def test_repeated_printed_value_fails():
    with pytest.raises(bench.BenchError, match="found 2"):
        bench.parse_printed("code = 1\ncode = 2\n", ("code",))


def test_even_part_of_a_pure_quadratic():
    # T(x) = 0.1 x^2 + 30 x: the even part at 3 mV is 0.9, the odd term drops out
    assert bench.even_part(0.9 - 90, 0.0, 0.9 + 90) == pytest.approx(0.9)
    assert bench.even_part(-96.0, 0.0, 96.0) == pytest.approx(0.0)


def test_largest_difference_in_both_orders():
    assert bench.largest_difference([1, 5, 0], [1, 2, 0.5]) == pytest.approx(3)
    assert bench.largest_difference([1, 2, 0.5], [1, 5, 0]) == pytest.approx(3)
    assert bench.largest_difference([0, 0, 2], [0.5, 0, 0]) == pytest.approx(2)


def side(codes, fractions):
    return {x: {"code": c, "count_difference": f} for x, c, f in zip((-3.0, 0.0, 3.0), codes, fractions)}


def test_comparison_of_known_sides():
    model = side([-96, 0, 96], [-95.6, 0.1, 95.9])
    transistor = side([-95, 0, 96], [-95.2, -0.05, 95.7])
    figures = bench.compare(model, transistor)
    assert figures["agree_lsb"] == pytest.approx(1)
    assert figures["fraction_error_lsb"] == pytest.approx(0.4)
    assert figures["even_model_lsb"] == pytest.approx(0.15 - 0.1)
    assert figures["even_transistor_lsb"] == pytest.approx(0.25 + 0.05)
    assert figures["even_error_lsb"] == pytest.approx(0.25)


def test_comparison_needs_the_same_three_inputs():
    model = side([-96, 0, 96], [-95.6, 0.1, 95.9])
    transistor = {0.0: {"code": 0, "count_difference": 0.0}}
    with pytest.raises(bench.BenchError):
        bench.compare(model, transistor)


def test_comparison_leaves_full_scale_out():
    # the row model_agreement is held at -3, 0 and +3 mV only, so a difference at +4 mV moves nothing
    model = side([-96, 0, 96], [-95.6, 0.1, 95.9])
    model[4.0] = {"code": 128, "count_difference": 128.0}
    transistor = side([-95, 0, 96], [-95.2, -0.05, 95.7])
    transistor[4.0] = {"code": 120, "count_difference": 120.0}
    assert bench.compare(model, transistor)["agree_lsb"] == pytest.approx(1)


def conversions(codes, powers=(99.0, 98.7, 99.5, 100.1)):
    return {x: {"code": c, "overrange": 0.0, "power_uw": p, "reference_uw": 11.0 + p / 100}
            for x, c, p in zip((-3.0, 0.0, 3.0, 4.0), codes, powers)}


def test_transfer_figures_of_known_conversions():
    figures = bench.transfer(conversions([-97, 1, 95, 129]))
    assert figures["code_fs"] == 129
    assert figures["span_lsb"] == 95 - (-97)
    assert figures["power_uw"] == pytest.approx(98.7)
    assert figures["reference_uw"] == pytest.approx(11.987)


def test_transfer_span_keeps_its_sign():
    # a converter with its polarity reversed gives a negative span, which the row's minimum must see
    assert bench.transfer(conversions([97, 0, -95, -129]))["span_lsb"] == -192


def test_transfer_needs_every_input():
    found = conversions([-97, 1, 95, 129])
    del found[4.0]
    with pytest.raises(bench.BenchError, match="transfer needs"):
        bench.transfer(found)


def test_deck_variables_are_substituted_and_required():
    text = ".include $SIGNOFF_HEADER\n.model x d_cosim sim_args=[\"$LOGIC_IMAGE\"]\n"
    out = bench.substitute(text, {"SIGNOFF_HEADER": "/a/header.spice", "LOGIC_IMAGE": "/b/logic.vvp"})
    assert out == ".include /a/header.spice\n.model x d_cosim sim_args=[\"/b/logic.vvp\"]\n"
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.substitute(".include $SIGNOFF_NETLIST\n", {})


# a stand-in for ngspice that writes what a run printed on each stream
CONVERSION_PRINTED = """code = -9.600000000e+01
overrange = 0.000000000e+00
count_step1 = 8.275125e+02
count_step2 = 7.315000e+02
count_difference = -9.596125e+01
release_phase = 5.04e-02
power_uw = 9.87e+01
reference_uw = 1.20e+01
"""


def fake_ngspice(printed, notes, status=0):
    def run(command, cwd, stdout, stderr, stdin):
        stdout.write(printed)
        stderr.write(notes)
        return subprocess.CompletedProcess(command, status)
    return run


def conversion(tmp_path, monkeypatch, stdout, stderr, status=0):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(stdout, stderr, status))
    monkeypatch.setattr(bench, "CONVERSION_DECK", tmp_path / "deck.spice")
    (tmp_path / "deck.spice").write_text(".param vin_mv=0\n")
    return bench.run_conversion(3.0, tmp_path, {})


def test_conversion_notes_on_stderr_leave_the_printed_lines_whole(tmp_path, monkeypatch):
    values = conversion(tmp_path, monkeypatch, CONVERSION_PRINTED, "Note: Starting dynamic gmin stepping\n")
    assert values["count_difference"] == pytest.approx(-95.96125)
    assert values["code"] == -96.0
    assert values["power_uw"] == pytest.approx(98.7)
    assert "vin_mv=3" in (tmp_path / "conversion_p3.spice").read_text()


def test_conversion_error_on_stderr_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="reported an error"):
        conversion(tmp_path, monkeypatch, CONVERSION_PRINTED, "Error: measure  flip_2  when(WHEN) : out of interval\n")


def test_conversion_simulator_failure_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="exited with 1"):
        conversion(tmp_path, monkeypatch, CONVERSION_PRINTED, "", status=1)


def test_conversion_missing_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="release_phase"):
        conversion(tmp_path, monkeypatch, CONVERSION_PRINTED.replace("release_phase = 5.04e-02\n", ""), "")
