"""Deck pieces shared by the command benches that drive the analog top."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aarlogtune import Corner, bandpass, log, nearest_code, run_deck  # noqa: E402

TOP = ROOT / "cells" / "aarlogtune.spice"
CODE_BITS = 6
TRIM_BITS = 7
TRIM_LSB_NA = 4.44
F_TARGET = 42e3
TRIM_PINS = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
TOP_INSTANCE = ("Xtop iin ibp ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en "
                f"{TRIM_PINS} cmp vdd 0 aarlogtune")


def supply(vdd, ramp_us=None):
    if ramp_us is None:
        return f"Vdd vdd 0 {vdd}"
    return f"Vdd vdd 0 PWL(0 0 {ramp_us}u {vdd})"


def bias_source(ramp_us=None):
    # Norton source: ideal current behind 10 Mohm and 2 pF
    wave = "DC 1u" if ramp_us is None else f"PWL(0 0 {ramp_us}u 1u)"
    return "\n".join([f"Ibias 0 ibias {wave}", "Rbias ibias 0 10Meg", "Cbias ibias 0 2p"])


def input_source(wave="DC 0", ac=None):
    spec = wave if ac is None else f"{wave} AC {ac}"
    return "\n".join([f"Iin 0 iin {spec}", "Rin iin 0 10Meg", "Cin iin 0 2p"])


def output_load(vdd):
    # 50 kohm rppd and 1 pF to vdd/2, with Vsense carrying the band-pass current
    return "\n".join([
        f"Vmid mid 0 {vdd / 2}",
        "Vsense ibp load 0",
        "XRload load mid 0 rppd w=0.5u l=98u",
        "Cload ibp mid 1p",
    ])


def held_logic(vdd, code, trial=0, tone_p=0, tone_n=0, cal_en=0, trim=0):
    """Logic pins held through 1 kohm, as the register outputs hold them after done.

    trim is the sign-magnitude word as tune_sar drives it (bit 6 the side, 0 into vlpp). A tone
    line may also be given as a source's wave (a PWL string) instead of a level.
    """
    levels = {f"code{bit}": (code >> bit) & 1 for bit in range(CODE_BITS)}
    levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)})
    levels.update(trial=trial, tone_p=tone_p, tone_n=tone_n, cal_en=cal_en)
    lines = []
    for name, level in levels.items():
        value = level if isinstance(level, str) else vdd * level
        lines.append(f"V{name} {name}_drive 0 {value}")
        lines.append(f"R{name} {name}_drive {name} 1k")
    lines.append("Ccmpload cmp 0 5f")
    return "\n".join(lines)


def run(name, body, timeout):
    return run_deck(name, f"aarlogtune {name}", body, timeout, includes=[TOP])


def ac_response(name, vdd, code):
    """Band-pass current and low-pass voltage against frequency at a held code."""
    body = "\n".join([
        supply(vdd),
        bias_source(),
        input_source("DC 0", ac=1),
        output_load(vdd),
        held_logic(vdd, code),
        TOP_INSTANCE,
        ".save i(Vsense) v(xtop.vlpp) v(xtop.vlpn)",
        ".ac dec 40 100 1Meg",
    ])
    plot = run(name, body, 600).plot("ac")
    return plot.scale, plot["i(vsense)"], plot["v(xtop.vlpp)"] - plot["v(xtop.vlpn)"]


def trim_na(word):
    """Signed trim current of a sign-magnitude trim word, positive into vlpp."""
    magnitude = (word & 0x3F) * TRIM_LSB_NA
    return -magnitude if word & 0x40 else magnitude


def calibration_response(name, vdd, code, trial=0, trim=0):
    """Band-pass current and the comparator's input as the calibration sees them.

    The blocks are placed one by one so that the AC current enters the core's input node behind
    the opened input switch, where the test tone enters, with the comparator enabled as its load.
    """
    body = "\n".join([
        supply(vdd),
        bias_source(),
        "Iac 0 core DC 0 AC 1",
        input_source("DC 0"),
        output_load(vdd),
        held_logic(vdd, code, trial=trial, cal_en=1, trim=trim),
        "Xswitch iin core cal_en vdd 0 input_switch",
        "Xcore core ibp vlpp vlpn itun iref vdd 0 vinp vinp vinn vinn filter_core",
        "Xdac ibias code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en "
        f"{TRIM_PINS} itun iref core icmp vlpp vlpn vdd 0 tune_dac",
        "Xcomparator vlpp vlpn cmp icmp cal_en vdd 0 comparator",
        ".save i(Vsense) v(vlpp) v(vlpn)",
        ".ac dec 40 100 1Meg",
    ])
    plot = run(name, body, 600).plot("ac")
    return plot.scale, plot["i(vsense)"], plot["v(vlpp)"] - plot["v(vlpn)"]


def f0_at(vdd, code):
    frequency, response, _ = ac_response(f"code{code:02d}", vdd, code)
    result = bandpass(frequency, response)
    log(f"code {code}: f0 {result.f0 / 1e3:.3f} kHz, Q {result.q:.4f}")
    return result.f0


def code_search(vdd):
    """The binary search of AC runs for the held code whose f0 lies nearest 42 kHz."""
    return nearest_code(lambda code: f0_at(vdd, code), target=F_TARGET, bits=CODE_BITS)


def corner():
    return Corner.from_environment()
