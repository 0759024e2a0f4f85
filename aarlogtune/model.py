"""The filter model's equations in Python: its response, its fit to AC runs and its state under the tone.

These are the equations of model/filter.va, in amperes and seconds. The two integrators x1
(band-pass) and x2 (low-pass) are each followed by the excess phase that the transistors show,
a right-half-plane zero and a pole that both track w0:

    dx1/dt = w0 (u - d y1 - y2)      y1 = P(s) x1
    dx2/dt = w0 (y1 - y2 / A)        y2 = P(s) x2,     P(s) = (1 - s / (z w0)) / (1 + s / (p w0))

The band-pass output is g_bp y1. The low-pass expander reads the x2 capacitor directly, so
the current into the R_LP pair is g_lp (x2 + tap y1); y2 is only the feedback into x1.
At the comparator input the low-pass signal is delayed by t_lag and the offset is added; the
comparator is a pole of t_cmp in front of a high-gain stage.
"""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from .measure import MeasurementError, bandpass, nearest_crossing

TAP = 5.0 / 32.0
R_LP = 200e3
CLOCK_HZ = 252e3
TONE_HZ = CLOCK_HZ / 6

# The tone run and the model's steady state start half a clock into the zero state before the
# + states, so that no edge is in flight at t = 0. Each entry is (clocks, level).
TONE_SEGMENTS = ((0.5, 0.0), (1.0, 1.0), (1.0, 1.0), (1.0, 0.0), (1.0, -1.0), (1.0, -1.0), (0.5, 0.0))
PLUS_EDGE_CLOCKS = 1.5
MINUS_EDGE_CLOCKS = 4.5


@dataclass(frozen=True)
class ModelParameters:
    """The .model card's values; the names are those of model/filter.va."""

    f_lsb: float = 1.0e3
    offset_units: float = 16.26
    damping: float = 1.0
    lp_gain_dc: float = 80.0
    pole_ratio: float = 20.0
    zero_ratio: float = 10.0
    bp_gain: float = 1.0
    lp_gain: float = 1.0
    tap: float = TAP
    r_lp: float = R_LP
    i_rest: float = 200e-9
    i_offset: float = 0.0
    t_lag: float = 0.0
    t_cmp: float = 30e-9
    i_tone: float = 1.5e-6
    t_tone: float = 50e-9
    noise_density: float = 1e-12
    full_scale: float = 20e-6

    def w0(self, code, trial=False):
        """Integrator unity-gain frequency in rad/s; the half unit is off during a trial."""
        half = 0.0 if trial else 0.5
        return 2.0 * math.pi * self.f_lsb * (self.offset_units + code + half)

    def card(self, name="filter"):
        values = " ".join(f"{key}={float(value):.9g}" for key, value in asdict(self).items())
        return f".model {name} aarlogtune_model {values}"


def responses(parameters, w0, frequency):
    """Band-pass output, low-pass current into R_LP and the states x1, x2, per ampere of input."""
    p = parameters
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    excess = (1.0 - s / (p.zero_ratio * w0)) / (1.0 + s / (p.pole_ratio * w0))
    lowpass = excess * w0 / (s + w0 / p.lp_gain_dc)
    y1 = excess * w0 / (s + excess * w0 * (p.damping + lowpass))
    x1 = y1 / excess
    x2 = y1 * w0 / (s + w0 / p.lp_gain_dc)
    return p.bp_gain * y1, p.lp_gain * (x2 + p.tap * y1), x1, x2


def band_centre(parameters, w0, points=2000):
    """The -3 dB centre and Q of the model's band-pass, by the measure that the benches use."""
    f0 = w0 / (2 * math.pi)
    frequency = np.geomspace(f0 / 8, f0 * 8, points)
    result = bandpass(frequency, responses(parameters, w0, frequency)[0])
    return result.f0, result.q


@dataclass(frozen=True)
class Fit:
    parameters: ModelParameters
    codes: tuple[int, int]
    f0: tuple[float, float]
    q: tuple[float, float]
    model_q: float
    lp_delay: float
    rms_error_db: float
    rms_error_deg: float


# shape parameters of the fit: (name, lower, upper, start)
_SHAPE = (("damping", 0.3, 3.0, 1.0), ("lp_gain_dc", 10.0, 1e4, 80.0), ("pole_ratio", 1.5, 1e3, 20.0),
          ("zero_ratio", 1.5, 1e3, 10.0), ("bp_gain", 0.3, 3.0, 1.0), ("lp_gain", 0.3, 3.0, 1.0))


def fit(runs, band=(5e3, 200e3), base=None):
    """Fit the model to held-code AC runs at two codes.

    runs maps each code to (frequency, band-pass current, low-pass voltage across the pair), per
    ampere of input. The shape is fitted to both outputs at both codes in log magnitude and phase,
    with a delay on the low-pass output that is logged and not kept. Each code's w0 is then set
    so that the model's -3 dB centre equals the transistors', and the tuning law is the line
    through the two.
    """
    base = ModelParameters() if base is None else base
    codes = tuple(sorted(runs))
    if len(codes) != 2:
        raise MeasurementError(f"the fit needs AC runs at two different codes, not {codes}")
    data = []
    measured = []
    for code in codes:
        frequency, bp, vd = (np.asarray(values) for values in runs[code])
        measured.append(bandpass(frequency, bp))
        inside = (frequency >= band[0]) & (frequency <= band[1])
        if np.count_nonzero(inside) < 8:
            raise MeasurementError(f"code {code}: fewer than 8 AC points between {band[0]:.6g} "
                                   f"and {band[1]:.6g} Hz")
        if not np.all(np.isfinite(bp[inside])) or not np.all(np.isfinite(vd[inside])):
            raise MeasurementError(f"code {code}: the AC run holds values that are not finite")
        data.append((frequency[inside], bp[inside], vd[inside] / base.r_lp))

    def unpack(x):
        shape = {name: math.exp(value) for (name, *_), value in zip(_SHAPE, x[2:])}
        return (math.exp(x[0]), math.exp(x[1])), replace(base, **shape), x[-1] * 1e-9

    def errors(x):
        w0s, parameters, delay = unpack(list(x))
        pairs = []
        for w0, (frequency, bp, lp) in zip(w0s, data):
            model_bp, model_lp, _, _ = responses(parameters, w0, frequency)
            model_lp = model_lp * np.exp(-2j * math.pi * frequency * delay)
            for model, meas in ((model_bp, bp), (model_lp, lp)):
                ratio = model / meas
                pairs.append((np.log(np.abs(ratio)), np.angle(ratio)))
        return pairs

    def residual(x):
        return np.concatenate([np.concatenate(pair) for pair in errors(x)])

    start = [math.log(2 * math.pi * m.f0) for m in measured] + [math.log(s[3]) for s in _SHAPE] + [0.0]
    lower = [-np.inf, -np.inf] + [math.log(s[1]) for s in _SHAPE] + [-2000.0]
    upper = [np.inf, np.inf] + [math.log(s[2]) for s in _SHAPE] + [2000.0]
    solution = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=2000)
    if solution.status <= 0:
        raise MeasurementError(f"the model fit did not converge: {solution.message}")
    w0s, parameters, delay = unpack(solution.x.tolist())

    # each code's w0 to the transistors' -3 dB centre, which scales with w0 at a fixed shape
    w0s = [w0 * m.f0 / band_centre(parameters, w0)[0] for w0, m in zip(w0s, measured)]
    units = [code + 0.5 for code in codes]
    f_lsb = (w0s[1] - w0s[0]) / (2 * math.pi * (units[1] - units[0]))
    if not f_lsb > 0:
        raise MeasurementError(f"f0 does not rise from code {codes[0]} to code {codes[1]}")
    parameters = replace(parameters, f_lsb=f_lsb, offset_units=w0s[0] / (2 * math.pi * f_lsb) - units[0])

    pairs = errors(solution.x)
    rms_db = float(np.sqrt(np.mean(np.concatenate([m for m, _ in pairs]) ** 2))) * 20 / math.log(10)
    rms_deg = math.degrees(float(np.sqrt(np.mean(np.concatenate([a for _, a in pairs]) ** 2))))
    return Fit(parameters=parameters, codes=codes, f0=tuple(m.f0 for m in measured),
               q=tuple(m.q for m in measured), model_q=band_centre(parameters, w0s[0])[1],
               lp_delay=delay, rms_error_db=rms_db, rms_error_deg=rms_deg)


def nearest_code(parameters, target, trial=False, bits=6):
    """The code whose model f0 lies nearest target."""
    codes = range(1 << bits)
    return min(codes, key=lambda code: abs(band_centre(parameters, parameters.w0(code, trial))[0]
                                           - target))


# Linear state space of the model under the tone, for its steady state and its comparator edges

@dataclass(frozen=True)
class ToneState:
    """The model's periodic state under the tone, sampled from the start of the run."""

    time: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    lowpass: np.ndarray
    comparator: np.ndarray
    rising: float
    falling: float

    @property
    def mean_error(self):
        return (self.rising + self.falling) / 2.0

    @property
    def offset_time(self):
        return (self.falling - self.rising) / 2.0


def _system(p, code, trial):
    """dz/dt = M z + N (tone level, 1) for z = (x1, x2, v1, v2, tone, comparator).

    v1 and v2 are the states of the excess-phase poles, y = v - (p / z) x so that the zero
    appears without a derivative of the input.
    """
    w0 = p.w0(code, trial)
    wp = p.pole_ratio * w0
    k = p.pole_ratio / p.zero_ratio
    # y = (1 + k) v - k x with dv/dt = wp (x - v) gives y = (1 - s/(z w0)) / (1 + s/(p w0)) x
    Y = np.zeros((2, 6))
    Y[0, 0], Y[0, 2] = -k, 1.0 + k
    Y[1, 1], Y[1, 3] = -k, 1.0 + k
    M = np.zeros((6, 6))
    N = np.zeros((6, 2))
    # integrators
    M[0] = w0 * (-p.damping * Y[0] - Y[1])
    M[0, 4] += w0
    M[1] = w0 * (Y[0] - Y[1] / p.lp_gain_dc)
    # poles
    M[2, 0], M[2, 2] = wp, -wp
    M[3, 1], M[3, 3] = wp, -wp
    # tone edge
    M[4, 4] = -1.0 / p.t_tone
    N[4, 0] = p.i_tone / p.t_tone
    # comparator input: lp - t_lag d(lp)/dt + offset, through the comparator's pole
    lp = p.lp_gain * p.tap * Y[0]
    lp[1] += p.lp_gain
    drive = lp - p.t_lag * (lp @ M)
    M[5] = drive / p.t_cmp
    M[5, 5] -= 1.0 / p.t_cmp
    N[5, 0] = -p.t_lag * (lp @ N[:, 0]) / p.t_cmp
    N[5, 1] = p.i_offset / p.t_cmp
    return M, N, lp


def tone_state(parameters, code, trial=True, steps_per_clock=800):
    """The periodic state under the tone at a held code, and the comparator's edges.

    rising and falling are the times of the comparator's edges after the + and - sampling
    edges (a positive value is late), in seconds.
    """
    M, N, lp = _system(parameters, code, trial)
    clock = 1.0 / CLOCK_HZ
    dt = clock / steps_per_clock
    augmented = np.zeros((8, 8))
    augmented[:6, :6] = M
    augmented[:6, 6:] = N
    step = expm(augmented * dt)
    phi, gamma = step[:6, :6], step[:6, 6:]

    # one period from z = 0, then the periodic start z0 = (I - Phi_T)^-1 z(T)
    levels = []
    for clocks, level in TONE_SEGMENTS:
        levels += [level] * int(round(clocks * steps_per_clock))
    drive = [gamma @ np.array([level, 1.0]) for level in levels]
    z = np.zeros(6)
    for forced in drive:
        z = phi @ z + forced
    period = np.linalg.matrix_power(phi, len(levels))
    z = np.linalg.solve(np.eye(6) - period, z)

    states = [z]
    for forced in drive:
        z = phi @ z + forced
        states.append(z)
    states = np.array(states)
    time = np.arange(len(states)) * dt
    comparator = states[:, 5]

    def edge(direction, at):
        return nearest_crossing(time, comparator, direction, at, clock, f"the model's comparator at code {code}")

    return ToneState(time=time, x1=states[:, 0], x2=states[:, 1], lowpass=states @ lp,
                     comparator=comparator, rising=edge("rising", PLUS_EDGE_CLOCKS * clock),
                     falling=edge("falling", MINUS_EDGE_CLOCKS * clock))


def match_edges(parameters, code, rising, falling, trial=True, rounds=3):
    """t_lag and i_offset that put the model's comparator edges where the transistors' are."""
    p = replace(parameters, t_lag=0.0, i_offset=0.0)
    for _ in range(rounds):
        state = tone_state(p, code, trial)
        mean_error = (rising + falling) / 2.0 - state.mean_error
        offset_time = (falling - rising) / 2.0 - state.offset_time
        # the comparator input's slope at the crossings turns a time into a current
        clock = 1.0 / CLOCK_HZ
        slope = np.mean(np.abs(np.interp([PLUS_EDGE_CLOCKS * clock, MINUS_EDGE_CLOCKS * clock],
                                         state.time, np.gradient(state.lowpass, state.time))))
        p = replace(p, t_lag=p.t_lag + mean_error, i_offset=p.i_offset + offset_time * slope)
    return p


def initial_voltages(parameters, code, rest, gains, trial=True, at=0.0):
    """Capacitor node voltages at the start of the tone run, from the model's periodic state.

    rest holds the voltage at rest of each node (x1p, x1n, x2p, x2n) and gains its small-signal
    volts per ampere of its pair's state, signed. Each pair is taken as two log devices in class
    AB, i_p i_n = i_rest^2, about the pair's mean voltage at rest. The shared common-mode feedback
    lifts each pair's common mode with the other pair's current sum, by half a log step: nUt/2 of
    ln((i_p + i_n) / 2 i_rest) of the other pair, as the transistors show under the tone.
    at is the time into the model's tone period (TONE_SEGMENTS) at which the run starts.
    """
    state = tone_state(parameters, code, trial)
    i_rest = parameters.i_rest
    index = int(np.argmin(np.abs(state.time - at)))
    values = {"x1": state.x1[index], "x2": state.x2[index]}
    slope = {pair: i_rest * (abs(gains[pair + "p"]) + abs(gains[pair + "n"])) for pair in values}
    voltages = {}
    for pair, other in (("x1", "x2"), ("x2", "x1")):
        x = values[pair]
        common = (rest[pair + "p"] + rest[pair + "n"]) / 2.0
        common += slope[pair] / 2.0 * math.log(math.hypot(values[other], 2.0 * i_rest) / (2.0 * i_rest))
        half = slope[pair] * math.asinh(x / (2.0 * i_rest))
        voltages[pair + "p"] = common + half
        voltages[pair + "n"] = common - half
    return voltages
