"""Two-tone intermodulation at the band-pass output, at the code nearest 42 kHz."""

import topbench as tb
from aarlogtune import intermodulation, log, print_figure

TONES = (40e3, 44e3)
AMPLITUDE = 0.5e-6
SETTLE_US = 200
BEAT_PERIODS = 2


def main():
    vdd = tb.corner().vdd
    code = tb.code_search(vdd).code
    stop_us = SETTLE_US + BEAT_PERIODS * 1e6 / (TONES[1] - TONES[0])
    body = "\n".join([
        tb.supply(vdd),
        tb.bias_source(),
        f"Itone 0 iin SIN(0 {AMPLITUDE} {TONES[0]})",
        tb.input_source(f"SIN(0 {AMPLITUDE} {TONES[1]})"),
        tb.output_load(vdd),
        tb.held_logic(vdd, code),
        tb.TOP_INSTANCE,
        ".save i(Vsense)",
        # trtol = 1, so that gear's long steps do not damp a loop's ringing into a clean tone
        ".option trtol=1",
        f".tran 50n {stop_us}u 0 100n",
    ])
    plot = tb.run("imd", body, 1500).plot("tran")
    result = intermodulation(plot.scale, plot["i(vsense)"].real, tones=TONES, settle=SETTLE_US * 1e-6)
    largest = max(result.products, key=lambda product: product.amplitude)
    log(f"code {code}: IMD {result.percent:.4f} %, tones {result.tone_amplitudes[0] * 1e9:.1f} and "
        f"{result.tone_amplitudes[1] * 1e9:.1f} nA, largest product {largest.amplitude * 1e9:.3f} nA "
        f"at {largest.frequency / 1e3:.0f} kHz")
    print_figure("imd_pct", result.percent)
    print_figure("code", code)


if __name__ == "__main__":
    main()
