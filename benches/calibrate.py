"""Start-up calibration of the whole circuit on transistors, then AC of the filter at the final code."""

import numpy as np

import topbench as tb
from aarlogtune import MeasurementError, SimulationError, bandpass, log, print_figure
from aarlogtune.measure import crossings, decision, edge_errors, edges_after, tone_crossing_shift

CLOCK_HZ = 252e3
RAMP_US = 10
RESET_US = 120
STOP_US = 930
# a sensor signal that keeps running through the calibration, as when the monitor is reset in service
SENSOR = "SIN(0 0.5u 42k)"
TONE_HZ = CLOCK_HZ / 6
PERIODS_PER_BIT = 5
MAJORITY = 5
OUTPUTS = (["code5", "code4", "code3", "code2", "code1", "code0"]
           + [f"trim{bit}" for bit in reversed(range(tb.TRIM_BITS))]
           + ["trial", "tone_p", "tone_n", "cal_en", "done"])


def logic(vdd):
    """tune_sar in d_cosim, its clock and reset from the bench through 1 kohm with 10 ns edges."""
    vvp = tb.ROOT / "build" / "rtl" / "tune_sar_cosim.vvp"
    if not vvp.is_file():
        raise SimulationError(f"{vvp} is missing: build the RTL with make first")
    period = 1 / CLOCK_HZ
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    driven = " ".join(f"{name}_drive" for name in OUTPUTS)
    lines = [
        f"Vclk clk_source 0 PULSE(0 {vdd} 1u 10n 10n {period / 2 - 10e-9} {period})",
        "Rclk clk_source clk 1k",
        "Cclk clk 0 10f",
        f"Vrst rst_source 0 PWL(0 0 {RESET_US}u 0 {RESET_US + 0.01}u {vdd})",
        "Rrst rst_source rst_n 1k",
        "Crst rst_n 0 10f",
        "Ccmpload cmp 0 5f",
        "Ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic",
        f"Asar [clk_d rst_n_d cmp_d] [{digital}] tune_sar",
        f"Aout [{digital}] [{driven}] to_analog",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)",
        f'.model tune_sar d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=500p)',
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10n t_fall=10n)",
    ]
    # register outputs into the top through 1 kohm
    lines += [f"R{name} {name}_drive {name} 1k" for name in OUTPUTS if name != "done"]
    return "\n".join(lines)


def code_at(plot, times, vdd):
    """The code on the register outputs at each of the given times."""
    time = plot.scale
    return [sum(int(np.interp(at, time, plot[f"v(code{bit}_drive)"].real) > vdd / 2) << bit
                for bit in range(tb.CODE_BITS)) for at in times]


def search_record(plot, vdd):
    """Sampling edges, samples and trial codes of every tone period of the search.

    A tone period starts with tone_p; its + sampling edge is the clock edge that
    follows, and its - sampling edge the clock edge after tone_n rises.
    """
    time = plot.scale
    threshold = vdd / 2
    clock_edges = crossings(time, plot["v(clk)"].real, threshold, "rising")
    plus = edges_after(clock_edges, crossings(time, plot["v(tone_p_drive)"].real, threshold, "rising"))
    minus = edges_after(clock_edges, crossings(time, plot["v(tone_n_drive)"].real, threshold, "rising"))
    if len(plus) != 6 * PERIODS_PER_BIT or len(minus) != len(plus):
        raise MeasurementError(f"the tone ran {len(plus)} + and {len(minus)} - states, "
                               f"not {6 * PERIODS_PER_BIT} of each")
    if np.any(minus < plus) or np.any(minus[:-1] > plus[1:]):
        raise MeasurementError("the tone's + and - states do not alternate")
    cmp = plot["v(cmp)"].real
    high_plus = np.interp(plus, time, cmp) > threshold
    high_minus = np.interp(minus, time, cmp) > threshold
    return plus, minus, high_plus, high_minus, code_at(plot, plus, vdd)


def log_votes(high_plus, high_minus, codes):
    """Each bit's votes for 'f0 too low', as the search counts them, into the log."""
    for bit in reversed(range(6)):
        periods = range((5 - bit) * PERIODS_PER_BIT + 1, (6 - bit) * PERIODS_PER_BIT)
        votes = sum(int(not high_plus[k]) + int(high_minus[k]) for k in periods)
        samples = " ".join(f"{'+' if high_plus[k] else '-'}{'+' if high_minus[k] else '-'}" for k in periods)
        verdict = "kept" if votes >= MAJORITY else ("cleared on a tie" if votes == 4 else "cleared")
        log(f"bit {bit}: trial code {codes[periods[0]]}, samples {samples}, "
            f"{votes} of 8 votes for f0 too low, {verdict}")


def main():
    vdd = tb.corner().vdd
    saves = " ".join(f"v({name}_drive)" for name in OUTPUTS)
    body = "\n".join([
        tb.supply(vdd, ramp_us=RAMP_US),
        tb.bias_source(ramp_us=RAMP_US),
        tb.input_source(SENSOR),
        tb.output_load(vdd),
        logic(vdd),
        tb.TOP_INSTANCE,
        f".save i(Vdd) {saves} v(clk) v(xtop.vlpp) v(xtop.vlpn) v(cmp) v(iin)",
        # a looser reltol for this long run only: the decisions sit tens of mV from the comparator's trip
        ".option reltol=1e-3",
        f".tran 20n {STOP_US}u 0 100n",
    ])
    plot = tb.run("calibrate", body, 6000).plot("tran")
    time = plot.scale
    done = plot["v(done_drive)"].real
    rising = np.nonzero((time > RESET_US * 1e-6) & (done > vdd / 2))[0]
    if len(rising) == 0:
        raise SimulationError(f"done never rose by {STOP_US} us")
    t_done = time[rising[0]]
    done_us = (t_done - RESET_US * 1e-6) * 1e6
    if t_done + 70e-6 > time[-1]:
        raise SimulationError(f"done rose at {t_done * 1e6:.1f} us, too late for the power window")

    final = time >= time[-1] - 1e-6
    code = sum(int(np.mean(plot[f"v(code{bit}_drive)"].real[final]) > vdd / 2) << bit for bit in range(6))

    window = (time >= t_done + 20e-6) & (time <= t_done + 70e-6)
    supply_power = -vdd * plot["i(vdd)"].real
    power_uw = np.trapezoid(supply_power[window], time[window]) / (time[window][-1] - time[window][0]) * 1e6

    log(f"code {code}, done {done_us:.1f} us after reset release, power {power_uw:.2f} uW")
    print_figure("done_us", done_us)
    print_figure("power_uw", power_uw)
    print_figure("code", code)

    # The comparator's edges in the vote periods of the last trial against their sampling edges,
    # and the crossing that the linear response at the same code and trial state predicts
    plus, minus, high_plus, high_minus, codes = search_record(plot, vdd)
    log_votes(high_plus, high_minus, codes)
    last = slice(len(plus) - PERIODS_PER_BIT + 1, len(plus))
    trial_code = codes[last.start]
    cmp = plot["v(cmp)"].real
    window = 1 / CLOCK_HZ
    result = decision(edge_errors(crossings(time, cmp, vdd / 2, "rising"), plus[last], window),
                      edge_errors(crossings(time, cmp, vdd / 2, "falling"), minus[last], window), TONE_HZ)
    frequency, _, lowpass = tb.calibration_response("trial", vdd, trial_code, trial=1)
    shift = tone_crossing_shift(frequency, lowpass, TONE_HZ)
    lag = result.mean_error - shift
    log(f"last trial at code {trial_code}: rising edges {result.rising * 1e9:.1f} ns and falling edges "
        f"{result.falling * 1e9:.1f} ns after their sampling edges, {shift * 1e9:.1f} ns predicted by AC; "
        f"decision offset {result.offset_fraction * 100:.2f}% of the amplitude, detection lag {lag * 1e9:.1f} ns")
    print_figure("decision_offset_pct", result.offset_fraction * 100)
    print_figure("detection_lag_ns", lag * 1e9)

    # A filter with no band-pass at this code gives no f0: the row then reads as not measured.
    frequency, response, _ = tb.ac_response("final", vdd, code)
    try:
        result = bandpass(frequency, response)
    except MeasurementError as error:
        log(f"no f0 at code {code}: {error}")
        return
    log(f"f0 {result.f0 / 1e3:.3f} kHz, Q {result.q:.4f}")
    print_figure("f0_khz", result.f0 / 1e3)


if __name__ == "__main__":
    main()
