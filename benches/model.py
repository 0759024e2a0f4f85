"""The filter model fitted to this corner and seed, its calibration with tune_sar, and its check on transistors."""

import re
import resource
from dataclasses import replace

import numpy as np

import calibrate
import topbench as tb
from aarlogtune import SimulationError, bandpass, log, print_figure, run_deck, run_session
from aarlogtune.measure import crossings, edge_errors
from aarlogtune.model import (CLOCK_HZ, MINUS_EDGE_CLOCKS, PLUS_EDGE_CLOCKS, R_LP, TONE_SEGMENTS, fit,
                              initial_voltages, match_edges, nearest_code, responses, tone_state)

OSDI = tb.ROOT / "build" / "model" / "filter.osdi"
# Codes of the fit, either side of the codes that the corners and seeds calibrate to
FIT_CODES = (16, 36)
NODES = ("x1p", "x1n", "x2p", "x2n")
CORE = "xtop.xcore"
# AC points: the fit's band, and a finer grid about f0 for the -3 dB points
FIT_SWEEP = "dec 20 5k 200k"
FINAL_SWEEP = "dec 80 20k 90k"
# The tone run starts half a clock into the second - state, one clock ahead of the period that is
# read. Its edges are read after SETTLE_CLOCKS and its DC over its last period.
START_CLOCKS = 5.0
SETTLE_CLOCKS = 2.0
RUN_CLOCKS = 7.0
# The model's steady state puts the capacitor nodes up to 19 mV from the transistors' at slow_cold,
# because the pairs' common modes move under the tone, and the error decays only as the filter's
# own mode, about a factor 20 a period. A run of two periods from the model's state, which ends at
# the same phase, hands the transistors' own state to the tone run.
PRESETTLE_CLOCKS = 12.0


class Timer:
    """CPU seconds of this process and its children, per part of the run."""

    def __init__(self):
        self.parts = []
        self.last = self._now()

    @staticmethod
    def _now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def mark(self, part):
        now = self._now()
        self.parts.append((part, now - self.last))
        self.last = now

    def report(self):
        total = sum(seconds for _, seconds in self.parts)
        log("CPU seconds: " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in self.parts)
            + f", total {total:.1f}")


# Transistor sessions. Every session places the same elements in the same order, so that a
# mismatch sample draws the same devices in each; only source values differ.

def tone_wave(vdd, sign, clocks, start=START_CLOCKS):
    """PWL of one tone line over a run of `clocks` that starts `start` clocks into the model's period."""
    clock = 1.0 / CLOCK_HZ
    starts = np.cumsum([0.0] + [length for length, _ in TONE_SEGMENTS[:-1]])
    highs = [level == sign for _, level in TONE_SEGMENTS]
    # state changes in the run's own time, over every period that the run touches
    events = []
    for period in range(-1, int(clocks // 6) + 2):
        for begin, high in zip(starts, highs):
            at = begin + 6.0 * period - start
            if 0.0 < at < clocks:
                events.append((at, high))
    level = highs[int(np.searchsorted(starts, start % 6.0, side="right")) - 1]
    points = [(0.0, level)]
    for at, high in sorted(events):
        if high != level:
            points += [(at * clock, level), (at * clock + 10e-9, high)]
            level = high
    return "PWL(" + " ".join(f"{at:.9g} {vdd if high else 0}" for at, high in points) + ")"


def sampling_edges(edge_clocks):
    """The sampling edges of the run, in its own time, that are read: the first after SETTLE_CLOCKS."""
    at = edge_clocks - START_CLOCKS
    while at < SETTLE_CLOCKS:
        at += 6.0
    if at > RUN_CLOCKS - 0.5:
        raise ValueError(f"the tone run of {RUN_CLOCKS} clocks holds no sampling edge to read")
    return at / CLOCK_HZ


def circuit(vdd, code, trial=0, cal_en=0, tone_clocks=None, ac=True):
    return "\n".join([
        tb.supply(vdd),
        tb.bias_source(),
        tb.input_source("DC 0", ac=1 if ac else None),
        tb.output_load(vdd),
        "Hsense sense 0 Vsense 1",
        tb.held_logic(vdd, code, trial=trial, cal_en=cal_en,
                      tone_p=tone_wave(vdd, 1.0, tone_clocks) if tone_clocks else 0,
                      tone_n=tone_wave(vdd, -1.0, tone_clocks) if tone_clocks else 0),
        tb.TOP_INSTANCE,
    ])


def set_code(vdd, code):
    return [f"alter vcode{bit} = {vdd * ((code >> bit) & 1)}" for bit in range(tb.CODE_BITS)]


def ac_vectors(plot):
    return plot.scale, plot["i(vsense)"], plot["v(xtop.vlpp)"] - plot["v(xtop.vlpn)"]


# ngspice's own start can fail at slow_cold under mismatch, and its transient fallback then ramps the
# sources into a state with the core off (V_ref near 30 mV). V_ref and the capacitor nodes therefore
# start near their levels at rest.
NODESET = f".nodeset v({CORE}.vref)=0.4 " + " ".join(f"v({CORE}.{node})=0.4" for node in NODES)

# Under some mismatch samples at slow_cold even that start fails (gmin and source stepping) or
# meets a singular matrix, and which samples do changes with the extraction's device order. The fit
# and final sessions of each run therefore start every node at the operating point of the same
# circuit at the same corner without mismatch: the kit's corner sections without their _mismatch.
# The presettle and tone runs start from the model's state with .ic and do not take it.
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.IGNORECASE | re.MULTILINE)


def nominal_corner(corner):
    """The corner with the header's mismatch sections replaced by the kit's nominal ones."""
    text = corner.header.read_text()
    header = corner.directory / "nominal_header.spice"
    header.write_text("* the corner's header without mismatch, written by benches/model.py\n"
                      + MISMATCH_SECTION.sub(r"\1", text))
    return replace(corner, header=header)


def nodeset_lines(plot, per_line=8):
    """A .nodeset of every circuit node of an operating point plot. ngspice's device-internal nodes
    (named with #) and the thermal node dt of each kit rppd are left out: with the thermal nodes held
    as well, the operating point of each AC run of typical seed 10 met a singular matrix at a node
    between a resistor and a capacitor, which it did not without them."""
    settings = [f"{name}={float(plot[name][0].real):.6g}" for name in plot.names
                if name.startswith("v(") and "#" not in name and not name.endswith(".dt)")]
    if not settings:
        raise SimulationError("the operating point without mismatch holds no node voltages")
    return "\n".join(".nodeset " + " ".join(settings[at:at + per_line])
                     for at in range(0, len(settings), per_line))


def rest_nodeset(vdd, corner):
    """The .nodeset for this sample's sessions: the operating point at the fit's first code without mismatch."""
    raw = run_session("nominal_op", "aarlogtune operating point without mismatch",
                      "\n".join([circuit(vdd, FIT_CODES[0]), NODESET]), ["op", "write all"], 600,
                      plots=1, includes=[tb.TOP], corner=nominal_corner(corner))
    voltages = nodeset_lines(raw[0])
    if float(raw[0][f"v({CORE}.vref)"][0].real) < 0.2:
        raise SimulationError("the operating point without mismatch has the core off (V_ref below 0.2 V)")
    return voltages


def fit_session(vdd, start):
    """AC at the two fit codes, the rest voltages of the capacitor nodes, and the output noise."""
    saves = "i(vsense) v(xtop.vlpp) v(xtop.vlpn) " + " ".join(f"v({CORE}.{node})" for node in NODES)
    body = "\n".join([circuit(vdd, FIT_CODES[0]), start])
    commands = ["op", f"write {saves}", f"ac {FIT_SWEEP}", f"write {saves}"]
    commands += set_code(vdd, FIT_CODES[1]) + [f"ac {FIT_SWEEP}", f"write {saves}"]
    commands += ["noise v(sense) Iin dec 5 10k 100k", "setplot previous", "write onoise_spectrum"]
    raw = run_session("fit", "aarlogtune model fit", body, commands, 600, plots=4, includes=[tb.TOP])
    rest = {node: float(raw[0][f"v({CORE}.{node})"][0].real) for node in NODES}
    runs = {FIT_CODES[0]: ac_vectors(raw[1]), FIT_CODES[1]: ac_vectors(raw[2])}
    nodes = {code: {node: plot[f"v({CORE}.{node})"] for node in NODES}
             for code, plot in zip(FIT_CODES, (raw[1], raw[2]))}
    noise = raw[3]
    return runs, rest, nodes, (noise.scale, noise["onoise_spectrum"].real)


def node_gains(parameters, runs, nodes, band=(30e3, 60e3)):
    """Each capacitor node's volts per ampere of its pair's model state, about f0."""
    code = FIT_CODES[0]
    frequency = runs[code][0]
    inside = (frequency >= band[0]) & (frequency <= band[1])
    _, _, x1, x2 = responses(parameters, parameters.w0(code), frequency[inside])
    state = {"x1": x1, "x2": x2}
    return {node: float(np.mean((nodes[code][node][inside] / state[node[:2]]).real)) for node in NODES}


def noise_density(parameters, spectrum):
    """Input-referred white noise that gives the band-pass output's noise at the fit's first code."""
    frequency, density = spectrum
    gain = np.abs(responses(parameters, parameters.w0(FIT_CODES[0]), frequency)[0])
    return float(np.sqrt(np.mean((density / gain) ** 2)))


def initial_conditions(voltages):
    return ".ic " + " ".join(f"v({CORE}.{node})={voltages[node]:.6f}" for node in NODES)


def final_voltages(time, vectors, stop):
    """Each capacitor node's voltage at the end of a run, which must have reached stop."""
    time = np.asarray(time, dtype=float)
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the run stopped at {time[-1] * 1e6:.2f} us, not {stop * 1e6:.2f} us")
    voltages = {node: float(np.interp(stop, time, np.asarray(vectors[node]).real)) for node in NODES}
    if not all(np.isfinite(list(voltages.values()))):
        raise SimulationError(f"the run ended with capacitor nodes that are not finite: {voltages}")
    return voltages


def presettle(vdd, code, voltages):
    """The capacitor nodes after PRESETTLE_CLOCKS of the tone in a trial, from the given voltages."""
    stop = PRESETTLE_CLOCKS / CLOCK_HZ
    saves = " ".join(f"v({CORE}.{node})" for node in NODES)
    body = "\n".join([
        circuit(vdd, code, trial=1, cal_en=1, tone_clocks=PRESETTLE_CLOCKS, ac=False),
        initial_conditions(voltages),
        # The tone run's own tolerances. At trtol = 7 the run cost a third as much, but stopped
        # with a time step too small at node ibias on two typical seeds (reltol 1e-2 and 1e-3).
        ".option trtol=1 reltol=1e-3",
        f".save {saves}",
        f".tran 50n {stop:.9g} 0 200n",
    ])
    plot = tb.run("presettle", body, 900).plot("tran")
    return final_voltages(plot.scale.real, {node: plot[f"v({CORE}.{node})"] for node in NODES}, stop)


def tone_run(vdd, parameters, code, rest, gains):
    """The tone at a held code during a trial, settled from the model's steady state, over one period."""
    clock = 1.0 / CLOCK_HZ
    period = 6 * clock
    start = initial_voltages(parameters, code, rest, gains, trial=True, at=START_CLOCKS * clock)
    voltages = presettle(vdd, code, start)
    shift = max(abs(voltages[node] - start[node]) for node in NODES)
    log(f"tone run at code {code}: the capacitor nodes settled up to {shift * 1e3:.1f} mV from the "
        f"model's steady state")
    stop = RUN_CLOCKS * clock
    body = "\n".join([
        circuit(vdd, code, trial=1, cal_en=1, tone_clocks=RUN_CLOCKS, ac=False),
        initial_conditions(voltages),
        # trtol = 1 so that gear does not damp a ringing loop; reltol as in the calibration run. KLU
        # gave the same DC and edges and took 10% less, but warns of a singular matrix at a device's
        # noise node during gmin stepping on some codes, so the default solver stays.
        ".option trtol=1 reltol=1e-3",
        ".save v(xtop.vlpp) v(xtop.vlpn) v(cmp)",
        f".tran 10n {stop:.9g} 0 50n",
    ])
    plot = tb.run("tone", body, 900).plot("tran")
    time = plot.scale
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the tone run stopped at {time[-1] * 1e6:.2f} us")
    vd = (plot["v(xtop.vlpp)"] - plot["v(xtop.vlpn)"]).real

    # the last whole period, with the window's ends interpolated
    grid = np.linspace(stop - period, stop, 6001)
    settled = np.interp(grid, time, vd)
    dc = float(np.trapezoid(settled, grid) / period)
    amplitude = float((settled.max() - settled.min()) / 2)
    cmp = plot["v(cmp)"].real
    rising = edge_errors(crossings(time, cmp, vdd / 2, "rising"), [sampling_edges(PLUS_EDGE_CLOCKS)], clock)
    falling = edge_errors(crossings(time, cmp, vdd / 2, "falling"), [sampling_edges(MINUS_EDGE_CLOCKS)],
                          clock)
    return dc / R_LP, amplitude / R_LP, float(rising[0]), float(falling[0])


def final_session(vdd, code, start):
    body = "\n".join([circuit(vdd, code), start])
    commands = [f"ac {FINAL_SWEEP}", "write i(vsense) v(xtop.vlpp) v(xtop.vlpn)"]
    raw = run_session("final", "aarlogtune at the model's code", body, commands, 600,
                      plots=1, includes=[tb.TOP])
    return ac_vectors(raw[0])


# Model sessions: the Verilog-A model alone, without the kit

def model_corner(corner):
    header = corner.directory / "model_header.spice"
    header.write_text(f"* model\n.temp {corner.temp}\n.option method=gear reltol=1e-4\n")
    netlist = corner.directory / "model_cells.spice"
    netlist.write_text("* the model needs no cells\n")
    return replace(corner, header=header, netlist=netlist)


MODEL_PINS = ("iin ibp vlpp vlpn cmp code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en "
              f"{tb.TRIM_PINS} vdd 0")


def model_calibration(corner, parameters):
    """tune_sar in d_cosim around the model, from reset to done; the code and trim that it holds."""
    vdd = corner.vdd
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Iin 0 iin DC 0",
        "Vsense ibp 0 0",
        calibrate.logic(vdd),
        f"Nfilter {MODEL_PINS} filter",
        parameters.card(),
    ]
    saves = " ".join(f"v({name}_drive)" for name in calibrate.OUTPUTS)
    lines += [f".save {saves} v(cmp) v(vlpp) v(vlpn)", f".tran 20n {calibrate.STOP_US}u 0 100n"]
    plot = run_deck("model_calibration", "aarlogtune model calibration", "\n".join(lines), 600,
                    corner=model_corner(corner), osdi=[OSDI]).plot("tran")
    time = plot.scale
    done = plot["v(done_drive)"].real
    if not np.any((time > calibrate.RESET_US * 1e-6) & (done > vdd / 2)):
        raise SimulationError(f"the model's calibration never raised done by {calibrate.STOP_US} us")
    code = calibrate.code_at(plot, [time[-1]], vdd)[0]
    trim = calibrate.trim_at(plot, [time[-1]], vdd)[0]
    return code, trim


def model_f0(corner, parameters, code):
    vdd = corner.vdd
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Iin 0 iin DC 0 AC 1",
        "Vsense ibp 0 0",
        f"Nfilter {MODEL_PINS} filter",
        parameters.card(),
        "Rcmp cmp 0 1Meg",
    ]
    levels = {f"code{bit}": (code >> bit) & 1 for bit in range(tb.CODE_BITS)}
    levels.update(trial=0, tone_p=0, tone_n=0, cal_en=0, **{f"trim{bit}": 0 for bit in range(tb.TRIM_BITS)})
    lines += [f"V{name} {name} 0 {vdd * level}" for name, level in levels.items()]
    lines += [".save i(Vsense)", f".ac {FINAL_SWEEP}"]
    plot = run_deck("model_ac", "aarlogtune model at its code", "\n".join(lines), 120,
                    corner=model_corner(corner), osdi=[OSDI]).plot("ac")
    return bandpass(plot.scale, plot["i(vsense)"])


def main():
    corner = tb.corner()
    vdd = corner.vdd
    timer = Timer()
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: build the model with make model")

    # fit
    start = rest_nodeset(vdd, corner)
    timer.mark("operating point without mismatch")
    runs, rest, nodes, spectrum = fit_session(vdd, start)
    timer.mark("fit runs")
    result = fit(runs)
    parameters = result.parameters
    parameters = replace(parameters, noise_density=noise_density(parameters, spectrum))
    log(f"fit at codes {result.codes}: f0 {result.f0[0] / 1e3:.3f} and {result.f0[1] / 1e3:.3f} kHz, "
        f"Q {result.q[0]:.4f} and {result.q[1]:.4f} (model {result.model_q:.4f}); residual "
        f"{result.rms_error_db:.3f} dB, {result.rms_error_deg:.2f} deg rms; low-pass delay "
        f"{result.lp_delay * 1e9:.1f} ns in AC")
    log(f"model: {parameters.card()}")

    # tone run at the code that the model expects the search to try last
    tone_code = nearest_code(parameters, tb.F_TARGET, trial=True)
    gains = node_gains(parameters, runs, nodes)
    timer.mark("fit")
    offset, amplitude, rising, falling = tone_run(vdd, parameters, tone_code, rest, gains)
    timer.mark("tone run")
    parameters = match_edges(parameters, tone_code, rising, falling)
    state = tone_state(parameters, tone_code)
    model_amplitude = (state.lowpass.max() - state.lowpass.min()) / 2
    log(f"tone run at code {tone_code} in a trial: DC {offset * 1e9:.2f} nA, amplitude {amplitude * 1e9:.1f} nA "
        f"(model {model_amplitude * 1e9:.1f} nA), comparator edges {rising * 1e9:.1f} and {falling * 1e9:.1f} ns "
        f"after their sampling edges; lag under the tone {(parameters.t_lag + parameters.t_cmp) * 1e9:.1f} ns "
        f"(comparator input {parameters.t_lag * 1e9:.1f} ns, comparator {parameters.t_cmp * 1e9:.1f} ns), "
        f"offset at the decisions {parameters.i_offset * 1e9:.2f} nA")

    # the fitted card, for the model's own records
    (corner.directory / "filter_model.spice").write_text(
        f"* model fitted at {corner.name}, tone code {tone_code}\n{parameters.card()}\n")

    # calibration on the model
    code, trim = model_calibration(corner, parameters)
    model = model_f0(corner, parameters, code)
    timer.mark("model")

    # transistors at the model's code
    frequency, response, _ = final_session(vdd, code, start)
    timer.mark("final run")
    measured = bandpass(frequency, response)
    error = abs(model.f0 - measured.f0) / measured.f0 * 100
    log(f"model's code {code}, trim {trim:07b} ({tb.trim_na(trim):+.1f} nA into vlpp): model f0 {model.f0 / 1e3:.3f} kHz, transistors "
        f"{measured.f0 / 1e3:.3f} kHz, Q {measured.q:.4f}")
    timer.report()
    print_figure("f0_khz", measured.f0 / 1e3)
    print_figure("f0_error_pct", error)
    print_figure("offset_na", offset * 1e9)
    print_figure("q", measured.q)


if __name__ == "__main__":
    main()
