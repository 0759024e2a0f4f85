"""Band-pass Q at the code nearest 42 kHz, and the lag of the comparator input as the calibration sees it."""

import topbench as tb
from aarlogtune import bandpass, log, lowpass_lag, print_figure

# the search's first trial, for the spread of f0 before calibration
MIDSCALE = 32


def main():
    vdd = tb.corner().vdd
    search = tb.code_search(vdd)
    code = search.code
    frequency, response, _ = tb.ac_response("ac", vdd, code)
    result = bandpass(frequency, response)
    frequency, response, lowpass = tb.calibration_response("lag", vdd, code)
    lag = lowpass_lag(frequency, lowpass, bandpass(frequency, response).f0)
    midscale = search.runs[MIDSCALE]
    log(f"code {code}: f0 {result.f0 / 1e3:.3f} kHz, Q {result.q:.4f}, low-pass lag {lag * 1e9:.1f} ns; "
        f"f0 {midscale / 1e3:.3f} kHz at code {MIDSCALE}")
    print_figure("q", result.q)
    print_figure("f0_khz", result.f0 / 1e3)
    print_figure("code", code)
    print_figure("lp_lag_ns", lag * 1e9)
    print_figure("f0_midscale_khz", midscale / 1e3)


if __name__ == "__main__":
    main()
