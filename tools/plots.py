#!/usr/bin/env python3
"""Datasheet plots from the raw files of a calibrate run (signoff sim or signoff run)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aarlogtune import bandpass, read_raw  # noqa: E402

CODE_BITS = 6
TRIM_BITS = 7
TRIM_LSB_NA = 4.44


def calibration(run, output, vdd):
    plot = read_raw(run / "calibrate.raw").plot("tran")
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
    done = time[np.nonzero(plot["v(done_drive)"].real > vdd / 2)[0][0]]
    window = (time > done - 2 * 1e6 / 42e3) & (time < done)
    bottom.plot(time[window], lowpass[window], color="tab:red", label="comparator input (mV)")
    bottom.plot(time[window], plot["v(cmp)"].real[window] * 250, color="tab:green", label="cmp")
    bottom.plot(time[window], plot["v(clk)"].real[window] * 100, color="gray", linewidth=0.5, label="clk")
    bottom.plot(time[window], plot["v(tone_p_drive)"].real[window] * 200, color="tab:orange",
                linewidth=0.8, label="tone_p")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower left", fontsize=7, ncol=4)
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Start-up calibration, whole circuit on transistors, {run.name}")
    figure.tight_layout()
    figure.savefig(output / "calibration.png")


def response(run, output):
    plot = read_raw(run / "final.raw").plot("ac")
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
    figure.suptitle(f"Filter at the calibrated code, {run.name}: f0 {result.f0 / 1e3:.2f} kHz, Q {result.q:.3f}")
    figure.tight_layout()
    figure.savefig(output / "response.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the calibrate run's folder, holding calibrate.raw and final.raw")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--output", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    calibration(arguments.run, arguments.output, arguments.vdd)
    response(arguments.run, arguments.output)


if __name__ == "__main__":
    main()
