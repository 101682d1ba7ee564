import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_printed_value(tmp_path):
    log = write(tmp_path / "run.log", "offset_mv = -1.049893000e-01\nother = 2\n")
    assert plots.printed_value(log, "offset_mv") == pytest.approx(-0.1049893)
    assert plots.printed_value(log, "other") == 2


@pytest.mark.parametrize("text", ["", "offset_mv = nan-ish\n", "offset_mv = 1\noffset_mv = 2\n",
                                  "offset_mv = 4.26455Note: Starting dynamic gmin stepping\n"])
def test_printed_value_fails(tmp_path, text):
    log = write(tmp_path / "run.log", text)
    with pytest.raises(plots.PlotError):
        plots.printed_value(log, "offset_mv")


def test_printed_value_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.printed_value(tmp_path / "run.log", "offset_mv")


def test_raw_offsets_by_corner(tmp_path):
    values = {"tt": [0.5, -0.25], "ss": [-1.0], "ff": [0.75, 0.125, -0.5]}
    for corner, offsets in values.items():
        for index, offset in enumerate(offsets, start=1):
            write(tmp_path / "spec" / "raw_offset" / f"{corner}_sample_{index}" / "run.log",
                  f"offset_mv = {offset}\n")
    samples = plots.raw_offsets(tmp_path)
    assert {corner: sorted(found) for corner, found in samples.items()} == \
        {corner: sorted(offsets) for corner, offsets in values.items()}


def test_raw_offsets_missing_corner(tmp_path):
    write(tmp_path / "spec" / "raw_offset" / "tt_sample_1" / "run.log", "offset_mv = 0.1\n")
    with pytest.raises(plots.PlotError, match="at ss"):
        plots.raw_offsets(tmp_path)


def test_noise_parts(tmp_path):
    for number, corner in enumerate(("tt", "ss", "ff"), start=1):
        write(tmp_path / "spec" / "noise" / corner / "post.log",
              f"difference_uv = {number}\nramp_current_uv = {2 * number}\nktc_uv = 0.5\nnoise_uv = {3 * number}\n")
    parts = plots.noise_parts(tmp_path)
    assert parts["ss"]["ramp_current_uv"] == 4
    assert parts["ff"]["noise_uv"] == 9
    assert parts["tt"]["difference_uv"] == 1


def test_linearity_tables(tmp_path):
    header = "code,transition_mv,endpoint_mv,inl_lsb\n"
    for corner in ("tt", "ss", "ff"):
        write(tmp_path / corner / "spec" / "model" / corner / "inl.csv",
              header + "-1,-0.03,-0.03,0.0\n0,0.0,0.001,-0.04\n1,0.03,0.03,0.0\n")
    curves = plots.linearity(tmp_path)
    assert curves["ss"]["inl_lsb"] == [0.0, -0.04, 0.0]
    assert curves["tt"]["transition_mv"] == [-0.03, 0.0, 0.03]


@pytest.mark.parametrize("text", ["code,level\n1,2\n", "code,transition_mv,endpoint_mv,inl_lsb\n",
                                  "code,transition_mv,endpoint_mv,inl_lsb\n1,x,2,3\n"])
def test_linearity_garbled(tmp_path, text):
    for corner in ("tt", "ss", "ff"):
        write(tmp_path / corner / "inl.csv", text)
    with pytest.raises(plots.PlotError):
        plots.linearity(tmp_path)
