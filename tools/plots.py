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


def calibration(run, output, vdd):
    plot = read_raw(run / "calibrate.raw").plot("tran")
    time = plot.scale * 1e6
    code = sum((plot[f"v(code{bit}_drive)"].real > vdd / 2).astype(int) << bit for bit in range(CODE_BITS))
    lowpass = (plot["v(xtop.vlpp)"] - plot["v(xtop.vlpn)"]).real * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    top.step(time, code, where="post", color="tab:blue")
    top.set_ylabel("code")
    top.grid(alpha=0.3)
    bottom.plot(time, lowpass, color="tab:red", linewidth=0.6)
    bottom.set_ylabel("vlpp - vlpn (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Start-up calibration, whole circuit on transistors, typical")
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
    figure.suptitle(f"Filter at the calibrated code, typical: f0 {result.f0 / 1e3:.2f} kHz, Q {result.q:.3f}")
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
