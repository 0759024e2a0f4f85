"""Long records on the filter model: calibrated f0 over the whole code range, and IMD against level.

Reads the model card that the model bench fitted in each corner's run folder, runs tune_sar
around the model and the model alone, and writes a reStructuredText page to stdout.
"""

import argparse
import re
import sys
from dataclasses import fields, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from aarlogtune import Corner, intermodulation, run_deck  # noqa: E402
from aarlogtune.model import ModelParameters, band_centre, nearest_code  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
TARGET = 42e3
# fractional, so that the rounding of the search shows as well as its bias
IDEAL_CODES = [0.6 + 2.85 * step for step in range(22)]
TONES = (40e3, 44e3)
LEVELS = (0.25e-6, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6)
SETTLE = 200e-6
BEATS = 2


def read_card(folder):
    path = folder / "filter_model.spice"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the model bench did not finish at this corner")
    card = next((line for line in path.read_text().splitlines() if line.startswith(".model")), None)
    if card is None:
        raise SystemExit(f"{path} holds no .model line")
    values = dict(re.findall(r"(\w+)=(\S+)", card))
    names = {field.name for field in fields(ModelParameters)}
    if set(values) != names:
        raise SystemExit(f"{path}: the card's parameters {sorted(values)} are not the model's")
    return ModelParameters(**{name: float(value) for name, value in values.items()})


def read_corner(folder, name):
    header = (folder / "header.spice").read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    temp = re.search(r"^\.temp (\S+)", header, re.MULTILINE)
    if not (vdd and temp):
        raise SystemExit(f"{folder / 'header.spice'}: no supply or temperature")
    run = folder / "records"
    run.mkdir(exist_ok=True)
    return Corner(name=name, vdd=float(vdd.group(1)), temp=float(temp.group(1)), directory=run,
                  header=folder / "header.spice", netlist=folder / "cells.spice")


def held_f0(parameters, code):
    return band_centre(parameters, parameters.w0(code))[0]


def with_ideal_code(parameters, ideal):
    """The same model with its f0 law moved so that the held f0 is 42 kHz at the fractional code ideal."""
    scale = held_f0(parameters, 32) / (parameters.offset_units + 32.5)
    return replace(parameters, offset_units=TARGET / scale - ideal - 0.5)


def code_sweep(corner, parameters):
    rows = []
    for ideal in IDEAL_CODES:
        moved = with_ideal_code(parameters, ideal)
        code, trim = bench.model_calibration(corner, moved)
        error = (held_f0(moved, code) / TARGET - 1.0) * 100.0
        rows.append((ideal, code, trim, error))
    return rows


def imd_sweep(corner, parameters):
    code = nearest_code(parameters, TARGET)
    stop = SETTLE + BEATS / (TONES[1] - TONES[0])
    rows = []
    for level in LEVELS:
        lines = [f"Vdd vdd 0 {corner.vdd}", f"Itone 0 iin SIN(0 {level} {TONES[0]})",
                 f"Iin 0 iin SIN(0 {level} {TONES[1]})", "Vsense ibp 0 0", "Rcmp cmp 0 1Meg",
                 f"Nfilter {bench.MODEL_PINS} filter", parameters.card()]
        levels = {f"code{bit}": (code >> bit) & 1 for bit in range(6)}
        levels.update({f"trim{bit}": 0 for bit in range(7)}, trial=0, tone_p=0, tone_n=0, cal_en=0)
        lines += [f"V{name} {name} 0 {corner.vdd * value}" for name, value in levels.items()]
        lines += [".save i(Vsense)", f".tran 50n {stop:.6g} 0 100n"]
        plot = run_deck("imd", "aarlogtune model IMD", "\n".join(lines), 300,
                        corner=bench.model_corner(corner), osdi=[bench.OSDI]).plot("tran")
        result = intermodulation(plot.scale, plot["i(vsense)"].real, tones=TONES, settle=SETTLE)
        rows.append((level, result.percent))
    return code, rows


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the model bench's folder of runs, one per corner")
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args()

    sweeps = {}
    for name in CORNERS:
        folder = arguments.runs / name
        corner = read_corner(folder, name)
        parameters = read_card(folder)
        print(f"{name}: calibrating over the code range", file=sys.stderr)
        sweeps[name] = (parameters, code_sweep(corner, parameters), imd_sweep(corner, parameters))

    title = "Filter model records"
    out = [title, "=" * len(title), "",
           f"Generated by tools/model_records.py, which make model-records runs, from the model bench's fits at "
           f"commit {arguments.commit}; do not edit by hand. These runs are on the Verilog-A model only.", "",
           "Calibrated f0 over the code range", "-" * 34, "",
           "Each corner's fitted model is moved along its f0 law so that a held f0 of 42 kHz falls at the "
           "ideal code, with the corner's shape, lag under the tone and offset kept, and tune_sar then "
           "calibrates it with the trim. The error is the held f0 at the final code against 42 kHz.", ""]
    header = ["ideal code"] + [f"{name} code, trim nA, error %" for name in CORNERS]
    rows = []
    for index, ideal in enumerate(IDEAL_CODES):
        cells = [f"{ideal:.2f}"]
        for name in CORNERS:
            _, code, trim, error = sweeps[name][1][index]
            cells.append(f"{code}, {bench.tb.trim_na(trim):+.1f}, {error:+.2f}")
        rows.append(cells)
    out += [table(header, rows), ""]
    worst = {name: max(abs(row[3]) for row in sweeps[name][1]) for name in CORNERS}
    out += ["Largest error: " + ", ".join(f"{name} {worst[name]:.2f}%" for name in CORNERS) + ".", ""]

    out += ["IMD against input level", "-" * 23, "",
            "Two tones at 40 and 44 kHz of equal peak level at the held code nearest 42 kHz, every product "
            "of orders 2 to 5 from 4 kHz up, as the imd bench counts them. The model's only nonlinearity is "
            "its output full-scale, whose value is in each card (full_scale); the bench does not fit it, so "
            "this table shows the model's behaviour and not a prediction of the transistors'.", ""]
    header = ["level, uA peak each"] + [f"{name} (code {sweeps[name][2][0]}), %" for name in CORNERS]
    rows = []
    for index, level in enumerate(LEVELS):
        rows.append([f"{level * 1e6:.2f}"] + [f"{sweeps[name][2][1][index][1]:.4f}" for name in CORNERS])
    out += [table(header, rows), ""]
    print("\n".join(out))


if __name__ == "__main__":
    main()
