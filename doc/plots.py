#!/usr/bin/env python3
"""Datasheet plots from a sign-off run of bidstep: its raw offset, noise and model benches."""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
NOISE_PARTS = ("difference_uv", "ramp_current_uv", "ktc_uv", "noise_uv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def printed_value(path, name):
    """The one value that a log prints as 'name = number'."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} values of {name}, expected one")
    if not re.fullmatch(NUMBER, found[0]):
        raise PlotError(f"{path}: {name} = {found[0]!r} is not a number")
    return float(found[0])


def raw_offsets(run):
    """Offset of every mismatch sample, in mV, for each corner."""
    samples = {}
    for corner in CORNERS:
        folders = sorted((run / "spec" / "raw_offset").glob(f"{corner}_sample_*"))
        if not folders:
            raise PlotError(f"{run}: no raw_offset samples at {corner}")
        samples[corner] = [printed_value(folder / "run.log", "offset_mv") for folder in folders]
    return samples


def noise_parts(run):
    """Noise parts in uV for each corner, from the noise bench's post script."""
    return {corner: {part: printed_value(run / "spec" / "noise" / corner / "post.log", part)
                     for part in NOISE_PARTS}
            for corner in CORNERS}


def read_csv(path, columns):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if not rows or rows[0] != list(columns):
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 2:
        raise PlotError(f"{path}: no data")
    try:
        return [[float(value) for value in row] for row in rows[1:]]
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None


def linearity(folder):
    """Transition levels and INL of the model for each corner, from bench model or make linearity."""
    curves = {}
    for corner in CORNERS:
        found = sorted((folder / corner).rglob("inl.csv"))
        if len(found) != 1:
            raise PlotError(f"{folder / corner}: {len(found)} inl.csv files, expected one")
        rows = read_csv(found[0], ("code", "transition_mv", "endpoint_mv", "inl_lsb"))
        curves[corner] = {"code": [row[0] for row in rows],
                          "transition_mv": [row[1] for row in rows],
                          "inl_lsb": [row[3] for row in rows]}
    return curves


def figure(rows=1, width=5.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot, *pyplot.subplots(rows, 1, figsize=(width, height), dpi=100)


def plot_raw_offsets(samples, path):
    pyplot, fig, axes = figure()
    for position, corner in enumerate(CORNERS):
        values = sorted(samples[corner])
        axes.plot(values, [position] * len(values), "o", markersize=4, alpha=0.6)
    axes.axvspan(-3, 3, color="0.92", zorder=0, label="limit ±3 mV")
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_xlabel("raw offset, input-referred (mV)")
    axes.set_xlim(-3.5, 3.5)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("raw offset before subtraction, 30 samples, drawn front end", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


def plot_noise(parts, path):
    pyplot, fig, axes = figure()
    labels = {"difference_uv": "preamp and comparator", "ramp_current_uv": "ramp current",
              "ktc_uv": "kT/C", "noise_uv": "total"}
    width = 0.2
    for index, part in enumerate(NOISE_PARTS):
        axes.bar([position + (index - 1.5) * width for position in range(len(CORNERS))],
                 [parts[corner][part] for corner in CORNERS], width, label=labels[part])
    axes.axhline(16, color="k", linewidth=0.8, linestyle="--", label="limit 16 uV")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("input-referred (uV rms)")
    axes.set_ylim(0, 22)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    axes.set_title("noise after the difference, .noise estimate, drawn front end", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


def plot_linearity(curves, path):
    pyplot, fig, (transfer, inl) = figure(2, 5.0, 5.0)
    for corner in CORNERS:
        transfer.step(curves[corner]["transition_mv"], curves[corner]["code"], where="post", label=corner)
        inl.plot(curves[corner]["code"], curves[corner]["inl_lsb"], label=corner)
    transfer.set_xlabel("input (mV)")
    transfer.set_ylabel("code")
    transfer.legend(fontsize=8)
    transfer.set_title("transfer and INL on the model", fontsize=9)
    inl.axhline(1, color="k", linewidth=0.8, linestyle="--")
    inl.axhline(-1, color="k", linewidth=0.8, linestyle="--")
    inl.set_xlabel("code")
    inl.set_ylabel("INL (LSB)")
    inl.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/bidstep"))
    parser.add_argument("--linearity", type=Path, default=Path("build/signoff/bidstep/spec/model"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)
    try:
        samples = raw_offsets(args.run)
        parts = noise_parts(args.run)
        curves = linearity(args.linearity)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    plot_raw_offsets(samples, args.out / "raw_offset.png")
    plot_noise(parts, args.out / "noise.png")
    plot_linearity(curves, args.out / "linearity.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
