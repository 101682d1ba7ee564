import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))

import bidstep_model as model
from bidstep_model import characterisation

CLOCK = 62.5e-9
SLOPE = 5000.0
GAIN = 10.0
LEVEL_OFFSET = 0.02
DELAY = 500e-9
RELEASE_DELAY = 2e-9
OFFSET = 0.5e-3
FINE_DELAY_SHIFT = 1.5e-6


def figure(value, unit):
    return {"value": value, "unit": unit, "bench": "test"}


def parameters(bow=0.0, curvature=0.0, lag=0.0, residual=0.0, fine_slope=SLOPE / 4, fine_curvature=0.0):
    """A converter of 10 V/V, a 5 mV/us ramp and a comparator 20 mV off, with an optional
    quadratic term in the preamp (V/V^2) and in the ramp (V/s^2), and an optional offset of
    the bridge step alone (V at the input). Fine mode counts 6144 clocks on a ramp of its own,
    by default a quarter of the slope, and its comparator decides 1.5 us later."""
    inputs = [(index - 60) * 1e-4 for index in range(121)]
    levels = [(index - 10) * 0.01 for index in range(21)]
    return {
        "corner": "test",
        "figures": {
            "clock_period": figure(CLOCK, "s"),
            "count_clocks": figure(1536, "clocks"),
            "synchroniser_clocks": figure(2, "clocks"),
            "release_delay": figure(RELEASE_DELAY, "s"),
            "comp_buffer_delay": figure(0.0, "s"),
            "preamp_offset": figure(OFFSET, "V"),
            "preamp_noise": figure(5e-6, "V"),
            "ramp_start": figure(-0.24, "V"),
            "ramp_slope": figure(SLOPE, "V/s"),
            "ramp_curvature": figure(curvature, "V/s2"),
            "first_step_lag": figure(lag, "s"),
            "fine_count_clocks": figure(6144, "clocks"),
            "fine_ramp_start": figure(-0.24, "V"),
            "fine_ramp_slope": figure(fine_slope, "V/s"),
            "fine_ramp_curvature": figure(fine_curvature, "V/s2"),
            "fine_delay_shift": figure(FINE_DELAY_SHIFT, "s"),
        },
        "tables": {
            "preamp_transfer": {"x": inputs, "y": [GAIN * (x + residual) + bow * x * x for x in inputs],
                                "x_unit": "V", "unit": "V", "bench": "test"},
            "comparator_level": {"x": levels, "y": [x + LEVEL_OFFSET for x in levels],
                                 "x_unit": "V", "unit": "V", "bench": "test"},
            "comparator_delay": {"x": levels, "y": [DELAY] * len(levels),
                                 "x_unit": "V", "unit": "s", "bench": "test"},
        },
    }


def written(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def converter(tmp_path, **options):
    return model.Converter(model.load_parameters(written(tmp_path, parameters(**options))))


# codes and counts by hand
# step 1: level 0.5 mV + 20 mV, decision 260.5 mV / 5 mV/us = 52.1 us, flip 52.6 us,
# (2 ns + 52.6 us) / 62.5 ns = 841.632, first edge 842, count 842 + 2 - 1 = 843

def test_codes_of_a_linear_converter(tmp_path):
    linear = converter(tmp_path)
    # +1 mV: level 30 mV, flip 54.5 us, 872.032 clocks, count 874
    assert linear.code(1e-3) == 874 - 843
    assert linear.count_difference(1e-3) == pytest.approx((54.5e-6 - 52.6e-6) / CLOCK, abs=1e-9)
    # -2.5 mV: level -5 mV, flip 47.5 us, 760.032 clocks, count 762
    assert linear.code(-2.5e-3) == 762 - 843
    assert linear.count_difference(-2.5e-3) == pytest.approx(-81.6, abs=1e-9)
    conversion = linear.convert(1e-3)
    assert (conversion.first.count, conversion.second.count) == (843, 874)
    assert not conversion.overrange


def test_linear_converter_has_no_inl(tmp_path):
    result = model.linearity(converter(tmp_path))
    assert result.inl_lsb < 0.01
    # 10 V/V over 5 mV/us and 62.5 ns is 32 counts a millivolt
    assert result.counts_per_volt * 1e-3 == pytest.approx(32.0, rel=1e-6)
    assert all(-4e-3 < level <= 4e-3 for level in result.levels.values())


def test_known_bow_reads_back(tmp_path):
    # The chord through +-4 mV leaves a parabola b v^2 below it by b (4 mV)^2 at the middle.
    # One count is 5 mV/us times 62.5 ns of preamp output, so 0.5 LSB needs
    # b = 0.5 * 312.5 uV / (4 mV)^2.
    bow = 0.5 * SLOPE * CLOCK / (4e-3) ** 2
    result = model.linearity(converter(tmp_path, bow=bow))
    assert result.inl_lsb == pytest.approx(0.5, abs=0.02)
    assert abs(result.worst_level) < 0.1e-3
    # the output sags below the chord, so each code is reached at a higher input
    assert result.deviations[result.worst_code] > 0

    reversed_result = model.linearity(converter(tmp_path, bow=-bow))
    assert reversed_result.inl_lsb == pytest.approx(0.5, abs=0.02)
    assert reversed_result.deviations[reversed_result.worst_code] < 0


def test_ramp_curvature_bends_the_transfer(tmp_path):
    straight = converter(tmp_path).count_difference(3e-3)
    # a ramp that speeds up reaches the higher level of +3 mV sooner
    bent = converter(tmp_path, curvature=2e5).count_difference(3e-3)
    assert bent < straight
    # +-4 mV is +-40 mV of level around 20 mV, reached at t with -0.24 + 5000 t + c t^2 = 0.02, where the
    # ramp runs at 5000 + 2 c t. The bow is c h^2 for a half span h of 40 mV over that slope, 0.36 counts.
    curvature = 2e6
    middle = (-SLOPE + math.sqrt(SLOPE**2 + 4 * curvature * 0.26)) / (2 * curvature)
    local_slope = SLOPE + 2 * curvature * middle
    half_span = 0.04 / local_slope
    inl = model.linearity(converter(tmp_path, curvature=curvature)).inl_lsb
    assert inl == pytest.approx(curvature * half_span**2 / (local_slope * CLOCK), rel=0.03)


def test_first_step_lag_moves_step_one_only(tmp_path):
    lag = 20 * CLOCK
    lagging = converter(tmp_path, lag=lag)
    assert lagging.count_difference(1e-3) == pytest.approx(30.4 - 20, abs=1e-9)
    assert lagging.code(1e-3) == 31 - 20
    settled = model.Converter(lagging.parameters, settled=True)
    assert settled.count_difference(1e-3) == pytest.approx(30.4, abs=1e-9)
    assert model.linearity(lagging).inl_lsb < 0.01


def test_noise_is_off_by_default_and_seeded(tmp_path):
    path = written(tmp_path, parameters())
    quiet = model.Converter(model.load_parameters(path))
    assert len({quiet.count_difference(1e-3) for _ in range(5)}) == 1
    first = model.Converter(model.load_parameters(path), noise=True, seed=7)
    second = model.Converter(model.load_parameters(path), noise=True, seed=7)
    runs = [first.count_difference(1e-3) for _ in range(200)]
    assert runs == [second.count_difference(1e-3) for _ in range(200)]
    # 5 uV at the input in each step is 0.16 counts, and the difference adds two steps
    mean = sum(runs) / len(runs)
    spread = math.sqrt(sum((run - mean) ** 2 for run in runs) / (len(runs) - 1))
    assert spread == pytest.approx(math.sqrt(2) * 5e-6 * 32e3, rel=0.2)


# chop mode
# The step-1 offset of 0.05 mV at the input is a residual of -1.6 counts in every conversion.

def chop_checks(converter_with, residual_counts):
    plain = converter_with(residual=0.0)
    offset = converter_with(residual=residual_counts / 32e3)
    # the residual is there without the chop
    assert offset.count_difference(0.0) - plain.count_difference(0.0) == pytest.approx(residual_counts, abs=1e-9)
    # and the pair takes it out, whatever its size
    assert offset.chop_difference(0.0) == pytest.approx(0.0, abs=1e-9)
    for millivolts in (-3.7, -1.0, 0.4, 2.5):
        assert offset.chop_difference(millivolts * 1e-3) == pytest.approx(32 * millivolts, abs=1e-9)
        assert offset.chop_code(millivolts * 1e-3) == plain.chop_code(millivolts * 1e-3)
    # +1 mV: -1 mV flips at 50.5 us, 808.032 clocks, count 810, so S = 843 - 810 = 33
    assert plain.chop_code(1e-3) == 31 + 33


def settled_converter(tmp_path):
    def made(**options):
        return model.Converter(model.load_parameters(written(tmp_path, parameters(**options))), settled=True)
    return made


def test_chop_cancels_a_residual_and_keeps_the_input(tmp_path):
    # a residual of a whole number of counts moves both codes of the pair alike
    chop_checks(settled_converter(tmp_path), 10.0)
    chop_checks(settled_converter(tmp_path), -23.0)


def test_chop_with_one_sign_left_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Conversion, "sign", property(lambda conversion: 1))
    with pytest.raises(AssertionError):
        chop_checks(settled_converter(tmp_path), 10.0)


def test_chop_polarity_reverses_the_bridge_step(tmp_path):
    linear = model.Converter(converter(tmp_path).parameters, settled=True)
    straight, crossed = linear.convert(1e-3, polarity=0), linear.convert(1e-3, polarity=1)
    assert (straight.code, straight.signed_code) == (31, 31)
    assert (crossed.code, crossed.signed_code) == (-33, 33)
    assert crossed.first == straight.first
    with pytest.raises(model.ModelError, match="polarity 2"):
        linear.convert(1e-3, polarity=2)


def test_first_pair_after_a_restart_keeps_half_the_lag(tmp_path):
    lag = 20 * CLOCK
    lagging = converter(tmp_path, lag=lag)
    # the first conversion's step 1 lags by 20 counts, the second's does not
    assert lagging.chop_difference(0.0) == pytest.approx(-20 / 2, abs=1e-9)


def conversion(code, polarity, overrange=False):
    return model.Conversion(code, overrange, None, None, polarity)


def test_chop_pair_saturates_either_way():
    pair = model.chop_pair(conversion(1500, 0), conversion(-1000, 1))
    assert (pair.code, pair.overrange) == (2047, True)
    pair = model.chop_pair(conversion(-1000, 1), conversion(1500, 0))
    assert (pair.code, pair.overrange) == (2047, True)
    pair = model.chop_pair(conversion(-1500, 0), conversion(1000, 1))
    assert (pair.code, pair.overrange) == (-2048, True)
    pair = model.chop_pair(conversion(1000, 0), conversion(-1047, 1))
    assert (pair.code, pair.overrange, pair.lsb) == (2047, False, 1023.5)
    pair = model.chop_pair(conversion(-1024, 0), conversion(1024, 1))
    assert (pair.code, pair.overrange) == (-2048, False)


def test_chop_pair_keeps_a_step_overrange():
    assert model.chop_pair(conversion(3, 0, overrange=True), conversion(-3, 1)).overrange
    assert model.chop_pair(conversion(3, 0), conversion(-3, 1, overrange=True)).overrange
    assert not model.chop_pair(conversion(3, 0), conversion(-3, 1)).overrange


# overrange as the logic latches it

def test_quantise_overrange():
    assert model.quantise(52.6e-6, RELEASE_DELAY, CLOCK, 2, 1536) == (843, False)
    assert model.quantise(-1e-6, RELEASE_DELAY, CLOCK, 2, 1536) == (0, True)
    assert model.quantise(1533.5 * CLOCK, 0.0, CLOCK, 2, 1536) == (1535, False)
    assert model.quantise(1534.5 * CLOCK, 0.0, CLOCK, 2, 1536) == (1536, True)
    assert model.quantise(math.inf, 0.0, CLOCK, 2, 1536) == (1536, True)


def test_ramp_time_is_the_rising_root():
    # -0.24 + 5000 t + 1e6 t^2 = 0.01 at t = 49.53 us, by the quadratic formula
    expected = (-5000 + math.sqrt(5000**2 + 4 * 1e6 * 0.25)) / (2 * 1e6)
    assert model.ramp_time(0.01, -0.24, 5000, 1e6) == pytest.approx(expected, rel=1e-12)
    assert model.ramp_time(0.01, -0.24, 5000, 0.0) == pytest.approx(50e-6, rel=1e-12)
    assert model.ramp_time(0.01, -0.24, 5000, -1e9) == math.inf


# worst transition in both orders

def test_endpoint_inl_picks_the_largest_deviation_either_way():
    lsb = 31.25e-6
    levels = {code: code * lsb for code in range(-4, 5)}
    levels[-2] += 0.3 * lsb
    levels[2] -= 0.6 * lsb
    result = model.endpoint_inl(levels)
    assert (result.worst_code, result.inl_lsb) == (2, pytest.approx(0.6))
    levels[-2] += 0.5 * lsb
    result = model.endpoint_inl(levels)
    assert (result.worst_code, result.inl_lsb) == (-2, pytest.approx(0.8))


def test_endpoint_inl_needs_three_transitions():
    with pytest.raises(model.ModelError, match="too few"):
        model.endpoint_inl({0: 0.0, 1: 1e-5})


# parameter files

def test_garbled_parameter_file_fails():
    path = CASES / "model_garbled.json"
    with pytest.raises(model.ModelError, match=f"{path}.*not valid JSON"):
        model.load_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(model.ModelError, match=f"{path}.*cannot be read"):
        model.load_parameters(path)


def test_missing_field_fails(tmp_path):
    data = parameters()
    del data["figures"]["ramp_slope"]
    path = written(tmp_path, data)
    with pytest.raises(model.ModelError, match=f"{path}: field figures.ramp_slope is missing"):
        model.load_parameters(path)


def test_non_numeric_field_fails(tmp_path):
    data = parameters()
    data["figures"]["release_delay"]["value"] = "2 ns"
    path = written(tmp_path, data)
    with pytest.raises(model.ModelError, match=f"{path}: field figures.release_delay.value is not a number"):
        model.load_parameters(path)


def test_missing_table_value_fails(tmp_path):
    data = parameters()
    data["tables"]["comparator_level"]["y"][3] = None
    path = written(tmp_path, data)
    with pytest.raises(model.ModelError, match=r"field tables.comparator_level.y\[3\] is not a number"):
        model.load_parameters(path)


def test_short_table_fails(tmp_path):
    data = parameters()
    table = data["tables"]["preamp_transfer"]
    table["x"], table["y"] = table["x"][:8], table["y"][:8]
    path = written(tmp_path, data)
    with pytest.raises(model.ModelError, match="tables.preamp_transfer has 8 points, at least 9"):
        model.load_parameters(path)


def test_missing_bench_fails(tmp_path):
    data = parameters()
    del data["figures"]["preamp_offset"]["bench"]
    path = written(tmp_path, data)
    with pytest.raises(model.ModelError, match="field figures.preamp_offset.bench is missing"):
        model.load_parameters(path)


# bench model

def bench_module():
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    return model_bench


def test_bench_writes_transfer_and_inl(tmp_path):
    bench = bench_module()
    linear = converter(tmp_path)
    result = model.linearity(linear)
    bench.write_transfer(tmp_path / "transfer.csv", linear, result)
    bench.write_inl(tmp_path / "inl.csv", result)

    transfer = [line.split(",") for line in (tmp_path / "transfer.csv").read_text().split()]
    assert transfer[0] == ["input_mv", "code", "count_difference"]
    assert (float(transfer[1][0]), int(transfer[1][1])) == (-4.0, linear.code(-4e-3))
    assert (float(transfer[-1][0]), int(transfer[-1][1])) == (4.0, linear.code(4e-3))
    codes = [int(row[1]) for row in transfer[1:]]
    assert codes == sorted(codes)

    inl = [line.split(",") for line in (tmp_path / "inl.csv").read_text().split()]
    assert inl[0] == ["code", "transition_mv", "endpoint_mv", "inl_lsb"]
    assert len(inl) - 1 == len(result.levels)
    assert all(abs(float(row[3])) < 0.01 for row in inl[1:])
    assert inl[1][1] == inl[1][2] and inl[-1][1] == inl[-1][2]


def test_bench_fails_without_its_simulations(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "inl.csv").exists()


# fine mode
# step 1: level 20.5 mV, 260.5 mV above the start at 1.25 mV/us is 208.4 us, flip 2.0 us later,
# (2 ns + 210.4 us) / 62.5 ns = 3366.432, count 3367 + 2 - 1 = 3368

def fine_converter(tmp_path, **options):
    return model.Converter(model.load_parameters(written(tmp_path, parameters(**options))), fine=True)


def test_fine_code_by_hand(tmp_path):
    fine = fine_converter(tmp_path)
    conversion = fine.convert(1e-3)
    # +1 mV: level 30 mV, (0.27 V / 1250 V/s + 2.0 us + 2 ns) / 62.5 ns = 3488.032, count 3490
    assert (conversion.first.count, conversion.second.count) == (3368, 3490)
    assert conversion.code == 122
    assert fine.count_difference(1e-3) == pytest.approx(0.0095 / 1250 / CLOCK, abs=1e-9)


def test_fine_code_is_four_times_the_default(tmp_path):
    default = converter(tmp_path)
    fine = fine_converter(tmp_path)
    for millivolts in (-4.0, -2.2, 0.7, 3.0, 4.0):
        bridge = millivolts * 1e-3
        assert fine.count_difference(bridge) == pytest.approx(4 * default.count_difference(bridge), abs=1e-6)
        # each code is its difference quantised, within one count either way
        assert abs(fine.code(bridge) - 4 * default.code(bridge)) <= 4 + 1


def test_fine_linear_ramp_has_no_inl(tmp_path):
    result = model.linearity(fine_converter(tmp_path))
    assert result.inl_lsb < 0.01
    assert result.counts_per_volt * 1e-3 == pytest.approx(128.0, rel=1e-6)
    assert len(result.levels) > 1000


def test_fine_ramp_curvature_reads_as_inl(tmp_path):
    # the default mode's curvature test on a ramp four times slower: the same bow in seconds is
    # four times as many counts, and a quarter of the slope squared gives the same bow in volts
    curvature = 2e6 / 16
    slope = SLOPE / 4
    middle = (-slope + math.sqrt(slope**2 + 4 * curvature * 0.26)) / (2 * curvature)
    local_slope = slope + 2 * curvature * middle
    half_span = 0.04 / local_slope
    inl = model.linearity(fine_converter(tmp_path, fine_curvature=curvature)).inl_lsb
    assert inl == pytest.approx(curvature * half_span**2 / (local_slope * CLOCK), rel=0.03)
    assert inl > 1


def test_fine_difference_saturates_with_overrange(tmp_path):
    fine = fine_converter(tmp_path)
    # +20 mV: level 220 mV, flip at 370.0 us, count 5922 against 3368, a difference of 2554
    high = fine.convert(20e-3)
    assert high.second.count - high.first.count == 2554
    assert (high.code, high.overrange) == (2047, True)
    assert not high.second.overrange
    low = fine.convert(-20e-3)
    assert (low.code, low.overrange) == (-2048, True)
    inside = fine.convert(4e-3)
    assert not inside.overrange and 0 < inside.code < 2047


def test_fine_pair_saturates_in_half_lsb(tmp_path):
    fine = model.Converter(fine_converter(tmp_path).parameters, fine=True)
    # +4 mV is about 512 counts, so the pair's sum is about 1024 half LSB and fits
    pair = fine.convert_pair(4e-3)
    assert not pair.overrange
    assert pair.lsb == pytest.approx(4 * 128, abs=2)
    # +9 mV sums to about 2304 half LSB, beyond the 12-bit code
    over = fine.convert_pair(9e-3)
    assert (over.code, over.overrange) == (2047, True)


def test_fine_mode_needs_its_figures(tmp_path):
    data = parameters()
    del data["figures"]["fine_delay_shift"]
    path = written(tmp_path, data)
    assert model.Converter(model.load_parameters(path)).code(1e-3) == 31
    with pytest.raises(model.ModelError, match="fine mode needs figures.fine_delay_shift"):
        model.Converter(model.load_parameters(path), fine=True)
    data = parameters(fine_slope=-1.0)
    with pytest.raises(model.ModelError, match="fine_ramp_slope must be positive"):
        model.load_parameters(written(tmp_path, data))
