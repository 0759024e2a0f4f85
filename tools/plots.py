#!/usr/bin/env python3
"""Datasheet plots from the run folders that signoff writes (signoff sim --out, or signoff run)."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from aarlogtune import MeasurementError, RawFileError, bandpass, read_raw  # noqa: E402

CODE_BITS = 6
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
SMALL = {"figsize": (6, 4), "dpi": 100}
F_TARGET_KHZ = 42.0
LIMITS = ROOT / "signoff" / "aarlogtune.limits.toml"
MISMATCH_ROW = "f0_calibrated_mismatch"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRIM_BITS = 7
TRIM_LSB_NA = 4.44


class PlotError(RuntimeError):
    """An input that is missing, truncated or not what the plot needs."""


# Run folders

def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder, so the {bench} bench did not run at {corner} in {run}")
    return folder


def netlist_kind(folder):
    """'extracted' when the run simulated the core's extraction, else 'schematic'."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the netlist of the run is unknown")
    text = path.read_text(errors="replace")
    if re.search(r"^\* filter_core, extracted by", text, re.MULTILINE):
        return "extracted"
    if re.search(r"^\.subckt filter_core\b", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise PlotError(f"{path}: holds no filter_core")


def kinds_text(kinds):
    named = {"extracted": "extracted core", "schematic": "schematic"}
    return " and ".join(named[kind] for kind in dict.fromkeys(kinds))


def printed_figure(folder, name):
    """The one value that a command bench printed under NAME in its command.log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = [line.split("=", 1)[1] for line in path.read_text(errors="replace").splitlines()
              if re.match(rf"{name}\s*=", line)]
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines '{name} = ...' where one was expected, "
                        "so the run did not finish")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{path}: '{name} = {values[0].strip()}' is not a number") from None


def ac_plot(path):
    try:
        return read_raw(path).plot("ac")
    except RawFileError as error:
        raise PlotError(str(error)) from None
    except KeyError:
        raise PlotError(f"{path}: holds no AC analysis") from None


def bandpass_of(path):
    plot = ac_plot(path)
    try:
        return plot.scale, plot["i(vsense)"], bandpass(plot.scale, plot["i(vsense)"])
    except KeyError:
        raise PlotError(f"{path}: holds no i(vsense)") from None
    except MeasurementError as error:
        raise PlotError(f"{path}: {error}") from None


def search_points(folder):
    """{code: f0 in Hz} from the AC runs of the ac bench's code search."""
    printed_figure(folder, "code")
    points = {}
    for path in sorted(Path(folder).glob("code*.raw")):
        match = re.fullmatch(r"code(\d+)\.raw", path.name)
        if match:
            points[int(match[1])] = bandpass_of(path)[2].f0
    if len(points) < 2:
        raise PlotError(f"{folder}: {len(points)} AC runs of the code search, too few for a curve")
    return points


def mismatch_samples(values, row=MISMATCH_ROW, corners=CORNERS, count=16):
    """{corner: [values]} of a sampled row in signoff's values.csv, exactly COUNT at each corner."""
    path = Path(values)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: does not begin with the header {','.join(VALUES_HEADER)}")
    samples = {corner: {} for corner in corners}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise PlotError(f"{path}, line {number}: {len(line)} fields where 5 were expected (truncated?)")
        if line[0] != row:
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", line[1])
        if match is None:
            raise PlotError(f"{path}, line {number}: '{line[1]}' names no corner and sample")
        if match[1] not in samples:
            continue
        try:
            value = float(line[2])
        except ValueError:
            raise PlotError(f"{path}, line {number}: '{line[2]}' is not a number") from None
        if not np.isfinite(value) or match[2] in samples[match[1]]:
            raise PlotError(f"{path}, line {number}: sample {match[2]} is not finite or appears twice")
        samples[match[1]][match[2]] = value
    for corner, found in samples.items():
        if len(found) != count:
            raise PlotError(f"{path}: {len(found)} samples of {row} at {corner} where {count} were expected")
    return {corner: list(found.values()) for corner, found in samples.items()}


def model_run_samples(run, corners=CORNERS, count=16):
    """{corner: [f0_khz]} from the model bench's sample folders, and {corner: [samples without a figure]}.

    signoff leaves a sampled row out of values.csv when any of its runs gave no value, so the
    figures are read from each run's own log instead. A sample folder that is missing is an error;
    one whose command ended without printing f0_khz is listed as giving no figure.
    """
    samples, missing = {}, {}
    for corner in corners:
        samples[corner], missing[corner] = [], []
        for sample in range(1, count + 1):
            folder = Path(run) / "spec" / "model" / f"{corner}_sample_{sample}"
            if not (folder / "command.log").is_file():
                raise PlotError(f"{folder / 'command.log'}: no such file, so sample {sample} did not run")
            try:
                samples[corner].append(printed_figure(folder, "f0_khz"))
            except PlotError:
                missing[corner].append(sample)
        if not samples[corner]:
            raise PlotError(f"{run}: no sample at {corner} printed f0_khz")
    return samples, missing


def row_limits(row):
    rows = [entry for entry in tomllib.loads(LIMITS.read_text()).get("spec", []) if entry.get("name") == row]
    if len(rows) != 1:
        raise PlotError(f"{LIMITS}: no row {row}")
    return rows[0].get("min"), rows[0].get("max")


# Plots

def calibration(folder, output, vdd, title):
    plot = read_raw(folder / "calibrate.raw").plot("tran")
    time = plot.scale * 1e6
    code = sum((plot[f"v(code{bit}_drive)"].real > vdd / 2).astype(int) << bit for bit in range(CODE_BITS))
    trim = sum((plot[f"v(trim{bit}_drive)"].real > vdd / 2).astype(int) << bit for bit in range(TRIM_BITS))
    trim_na = np.where(trim & 64, -(trim & 63), trim & 63) * TRIM_LSB_NA
    lowpass = (plot["v(xtop.vlpp)"] - plot["v(xtop.vlpn)"]).real * 1e3
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), dpi=100)
    top.step(time, code, where="post", color="tab:blue")
    top.set_ylabel("code")
    top.grid(alpha=0.3)
    trim_axis = top.twinx()
    trim_axis.step(time, trim_na, where="post", color="tab:orange")
    trim_axis.set_ylabel("trim (nA)", color="tab:orange")
    middle.plot(time, lowpass, color="tab:red", linewidth=0.6)
    middle.set_ylabel("vlpp - vlpn (mV)")
    middle.set_xlabel("time (us)")
    middle.grid(alpha=0.3)

    # the last trial's two final tone periods, with cmp and the clock that samples it
    rising = np.nonzero(plot["v(done_drive)"].real > vdd / 2)[0]
    if not len(rising):
        raise PlotError(f"{folder / 'calibrate.raw'}: done never rises")
    done = time[rising[0]]
    window = (time > done - 2 * 1e6 / 42e3) & (time < done)
    bottom.plot(time[window], lowpass[window], color="tab:red", label="comparator input (mV)")
    bottom.plot(time[window], plot["v(cmp)"].real[window] * 250, color="tab:green", label="cmp")
    bottom.plot(time[window], plot["v(clk)"].real[window] * 100, color="gray", linewidth=0.5, label="clk")
    bottom.plot(time[window], plot["v(tone_p_drive)"].real[window] * 200, color="tab:orange",
                linewidth=0.8, label="tone_p")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower left", fontsize=7, ncol=4)
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Start-up calibration, {title}")
    figure.tight_layout()
    figure.savefig(output / "calibration.png")
    plt.close(figure)


def response(folder, output, title):
    plot = read_raw(folder / "final.raw").plot("ac")
    frequency = plot.scale
    bandpass_current = plot["i(vsense)"]
    lowpass = plot["v(xtop.vlpp)"] - plot["v(xtop.vlpn)"]
    result = bandpass(frequency, bandpass_current)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    top.semilogx(frequency, 20 * np.log10(np.abs(bandpass_current)), color="tab:blue")
    top.axvline(result.f0, color="gray", linestyle=":")
    top.set_ylabel("band-pass (dB A/A)")
    top.set_ylim(-30, 3)
    top.grid(alpha=0.3, which="both")
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(lowpass))), color="tab:red")
    bottom.axvline(result.f0, color="gray", linestyle=":")
    bottom.set_ylabel("comparator input phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    figure.suptitle(f"Calibrated code, {title}: f0 {result.f0 / 1e3:.2f} kHz, Q {result.q:.3f}")
    figure.tight_layout()
    figure.savefig(output / "response.png")
    plt.close(figure)


def draw_calibrate(arguments):
    folder = corner_folder(arguments.run, "calibrate", arguments.corner)
    title = f"{netlist_kind(folder)}, {arguments.corner}, run {arguments.name}"
    try:
        calibration(folder, arguments.output, arguments.vdd, title)
        response(folder, arguments.output, title)
    except RawFileError as error:
        raise PlotError(str(error)) from None
    except KeyError as error:
        raise PlotError(f"{folder}: {error.args[0]}") from None
    except MeasurementError as error:
        raise PlotError(f"{folder / 'final.raw'}: {error}") from None


def draw_bandpass(arguments):
    folders = {corner: corner_folder(arguments.run, "ac", corner) for corner in arguments.corners}
    kinds = [netlist_kind(folder) for folder in folders.values()]
    figure, axes = plt.subplots(**SMALL)
    for corner, folder in folders.items():
        code = int(printed_figure(folder, "code"))
        frequency, current, result = bandpass_of(folder / "ac.raw")
        axes.semilogx(frequency, 20 * np.log10(np.abs(current)), color=COLOURS.get(corner),
                      label=f"{corner}, code {code}: f0 {result.f0 / 1e3:.2f} kHz, Q {result.q:.3f}")
    axes.set_xlim(1e3, 1e6)
    axes.set_ylim(-30, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("band-pass current gain (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower center", fontsize=8)
    axes.set_title(f"Band-pass at the code nearest 42 kHz, {kinds_text(kinds)}\n"
                   f"{', '.join(folders)}, run {arguments.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output / "bandpass_corners.png")
    plt.close(figure)


def draw_tuning(arguments):
    folders = {corner: corner_folder(arguments.run, "ac", corner) for corner in arguments.corners}
    kinds = [netlist_kind(folder) for folder in folders.values()]
    figure, axes = plt.subplots(**SMALL)
    for corner, folder in folders.items():
        points = search_points(folder)
        codes = sorted(points)
        axes.plot(codes, [points[code] / 1e3 for code in codes], "o-", color=COLOURS.get(corner),
                  label=corner)
    axes.axhline(F_TARGET_KHZ, color="gray", linestyle=":")
    axes.set_xlim(0, 2 ** CODE_BITS - 1)
    axes.set_xlabel("tuning code")
    axes.set_ylabel("band-pass f0 (kHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"f0 against code, AC runs of the code search, {kinds_text(kinds)}\n"
                   f"{', '.join(folders)}, run {arguments.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output / "tuning.png")
    plt.close(figure)


def draw_mismatch(arguments):
    if arguments.from_runs:
        samples, missing = model_run_samples(arguments.run, corners=arguments.corners, count=arguments.samples)
    else:
        samples = mismatch_samples(Path(arguments.run) / "spec" / "values.csv", corners=arguments.corners,
                                   count=arguments.samples)
        missing = {corner: [] for corner in samples}
    low, high = row_limits(MISMATCH_ROW)
    everything = [value for values in samples.values() for value in values]
    edges = np.linspace(min(everything + [low]) - 0.1, max(everything + [high]) + 0.1, 41)
    figure, axes = plt.subplots(**SMALL)
    for corner, values in samples.items():
        without = f", {len(missing[corner])} without a figure" if missing[corner] else ""
        axes.hist(values, bins=edges, histtype="step", linewidth=1.5, color=COLOURS.get(corner),
                  label=f"{corner}: {len(values)} seeds{without}, mean {np.mean(values):.2f} kHz")
    axes.axvline(low, color="black", linestyle="--", linewidth=0.8, label=f"limits {low} and {high} kHz")
    axes.axvline(high, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("f0 after calibration (kHz)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.set_title(f"f0 after calibration, model, {arguments.samples} mismatch samples a corner\n"
                   f"{', '.join(samples)}, run {arguments.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output / "f0_mismatch.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    calibrate = commands.add_parser("calibrate", help="calibration.png and response.png from a calibrate run")
    calibrate.add_argument("--corner", default="typical")
    calibrate.add_argument("--vdd", type=float, default=1.2)
    calibrate.set_defaults(draw=draw_calibrate)
    for name, draw, text in (("bandpass", draw_bandpass, "bandpass_corners.png from the ac bench's final AC runs"),
                             ("tuning", draw_tuning, "tuning.png from the ac bench's code search"),
                             ("mismatch", draw_mismatch, "f0_mismatch.png from values.csv")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corners", type=lambda text: text.split(","), default=list(CORNERS))
        command.set_defaults(draw=draw)
        if name == "mismatch":
            command.add_argument("--samples", type=int, default=16)
            command.add_argument("--from-runs", action="store_true",
                                 help="read each sample's own log, for a run whose row has no value in values.csv")
    for command in commands.choices.values():
        command.add_argument("run", type=Path, help="the run folder, which holds spec/")
        command.add_argument("--name", help="the run's name in the titles; the folder's name by default")
        command.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args(argv)
    arguments.name = arguments.name or arguments.run.resolve().name
    arguments.output.mkdir(parents=True, exist_ok=True)
    try:
        arguments.draw(arguments)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
