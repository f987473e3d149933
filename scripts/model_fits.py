# ---------------------------------------------------------------------------
# model_fits.py   waveform fits behind the model parameters
# ---------------------------------------------------------------------------
import math
import os

import numpy as np
from scipy import optimize, signal

BOLTZMANN = 1.380649e-23


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------
# tables written by ngspice
# ---------------------------------------------------------------------------
def read_table(path, names):
    """Reads a wrdata table (wr_singlescale, wr_vecnames). A name written twice
    in a row is the real and imaginary part of one complex vector."""
    if not os.path.isfile(path):
        raise FitError("no table at %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(header):
                raise FitError("%s:%d has %d fields, the header %d" % (path, number, len(fields), len(header)))
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise FitError("%s:%d is not numeric" % (path, number))
    if len(header) < 2 or len(rows) < 3:
        raise FitError("%s holds no waveform" % path)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError("%s holds values that are not finite" % path)

    table = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    scale = table[header[0]]
    table["scale"] = scale
    if np.any(np.diff(scale) <= 0):
        raise FitError("%s: %s does not rise" % (path, header[0]))
    for name in names:
        if name not in table:
            raise FitError("%s has no column %s (has %s)" % (path, name, " ".join(header)))
    return table


# ---------------------------------------------------------------------------
# crossings and delays
# ---------------------------------------------------------------------------
def crossings(time, value, level):
    """Times where value crosses level, by linear interpolation, with +1 for a
    rising and -1 for a falling crossing."""
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def edge_delays(time, start, end, level, limit):
    """For every crossing of start, the delay to the next crossing of end in
    the same direction, which must come within limit."""
    start_times, start_directions = crossings(time, start, level)
    end_times, end_directions = crossings(time, end, level)
    if len(start_times) == 0:
        raise FitError("the start signal never crosses %g" % level)
    delays = []
    for moment, direction in zip(start_times, start_directions):
        later = (end_times > moment) & (end_directions == direction)
        if not np.any(later):
            raise FitError("no answering edge after the edge at %g s" % moment)
        delay = end_times[later][0] - moment
        if delay > limit:
            raise FitError("the edge at %g s is answered after %g s, beyond %g s" % (moment, delay, limit))
        delays.append((moment, int(direction), delay))
    return delays


def first_edge(time, value, level, direction, after=0.0):
    times, directions = crossings(time, value, level)
    chosen = times[(directions == direction) & (times > after)]
    if len(chosen) == 0:
        raise FitError("no %s crossing of %g after %g s" % ("rising" if direction > 0 else "falling", level, after))
    return chosen[0]


# ---------------------------------------------------------------------------
# DC transfer
# ---------------------------------------------------------------------------
def _span(x, y, span, least):
    chosen = np.abs(x) <= span * (1 + 1e-9)
    if chosen.sum() < least or x[chosen].min() > -0.5 * span or x[chosen].max() < 0.5 * span:
        raise FitError("the sweep does not cover +-%g with %d points" % (span, least))
    return x[chosen], y[chosen]


def slope_at_zero(x, y, span):
    x, y = _span(x, y, span, 5)
    return np.polyfit(x, y, 3)[2]


def fit_polynomial(x, y, span):
    """y = c + gain (x + k2 x^2 + k3 x^3 + k5 x^5) over |x| <= span."""
    x, y = _span(x, y, span, 8)
    basis = np.vstack([np.ones_like(x), x, x ** 2, x ** 3, x ** 5]).T
    solution = np.linalg.lstsq(basis, y, rcond=None)[0]
    gain = solution[1]
    if gain == 0:
        raise FitError("the sweep has no slope")
    residual = y - basis @ solution
    return {"offset": solution[0], "gain": gain, "k2": solution[2] / gain, "k3": solution[3] / gain,
            "k5": solution[4] / gain, "rms": float(np.sqrt(np.mean(residual ** 2)))}


# ---------------------------------------------------------------------------
# responses to a linear ramp from start over rise
# ---------------------------------------------------------------------------
# Each is the integral of the unit step response, differenced over the ramp.
def _first_order_integral(u, tau):
    u = np.maximum(u, 0.0)
    return u - tau * (1 - np.exp(-u / tau))


def _two_pole_integral(u, tau1, tau2):
    u = np.maximum(u, 0.0)
    if abs(tau1 - tau2) < 1e-6 * max(tau1, tau2):
        tau2 = tau1 * (1 + 1e-6)
    return u - (tau1 + tau2) + (tau1 ** 2 * np.exp(-u / tau1) - tau2 ** 2 * np.exp(-u / tau2)) / (tau1 - tau2)


def _second_order_integral(u, wn, zeta):
    u = np.maximum(u, 0.0)
    sigma = zeta * wn
    damped = wn * np.sqrt(complex(1 - zeta ** 2))
    cosine = np.cos(damped * u)
    sine_over = u * np.sinc(damped * u / np.pi)
    tail = np.exp(-sigma * u) / wn ** 2 * (2 * sigma * cosine + (sigma ** 2 - damped ** 2) * sine_over)
    return np.real(u - 2 * zeta / wn + tail)


def _ramp(integral, time, start, rise, *shape):
    return (integral(time - start, *shape) - integral(time - start - rise, *shape)) / rise


def first_order_ramp(time, start, rise, tau):
    return _ramp(_first_order_integral, time, start, rise, tau)


def two_pole_ramp(time, start, rise, tau1, tau2):
    return _ramp(_two_pole_integral, time, start, rise, tau1, tau2)


def second_order_ramp(time, start, rise, wn, zeta):
    return _ramp(_second_order_integral, time, start, rise, wn, zeta)


# ---------------------------------------------------------------------------
# step fits
# ---------------------------------------------------------------------------
def _window(time, value, start, stop):
    before = time < start
    if not np.any(before):
        raise FitError("no samples before the step at %g s" % start)
    if time[-1] < stop:
        raise FitError("the run ends at %g s, before %g s" % (time[-1], stop))
    baseline = value[before][-1]
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 10:
        raise FitError("too few samples between %g and %g s" % (start, stop))
    return time[chosen], value[chosen] - baseline, baseline


def _half_time(time, value):
    final = value[-1]
    if final == 0:
        raise FitError("the step has no final value")
    reached = np.nonzero(value / final >= 0.5)[0]
    if len(reached) == 0:
        raise FitError("the step never reaches half of its final value")
    return time[reached[0]] - time[0]


def _best(residual, starts):
    best = None
    for start in starts:
        try:
            result = optimize.least_squares(residual, start, method="lm", max_nfev=4000)
        except (ValueError, FloatingPointError):
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None or not np.all(np.isfinite(best.x)):
        raise FitError("the fit did not converge")
    return best


def fit_two_exponential_step(time, value, start, rise, stop):
    """value = baseline + fast share of a first-order ramp response + the rest
    of a slower one, as at the middle node of an RC ladder; returns the fast
    tau, its share of the final value, the slow tau and the misfit."""
    time, value, baseline = _window(time, value, start, stop)
    half = max(_half_time(time, value) - rise / 2, rise / 10)
    span = time[-1] - start

    def residual(parameters):
        fast = first_order_ramp(time, start, rise, math.exp(parameters[1]))
        slow = first_order_ramp(time, start, rise, math.exp(parameters[3]))
        return parameters[0] * fast + parameters[2] * slow - value

    starts = []
    for factor in (0.7, 1.4):
        for share in (0.5, 0.9):
            for slow in (0.05, 0.3):
                starts.append([share * value[-1], math.log(factor * half / math.log(2)),
                               (1 - share) * value[-1], math.log(slow * span)])
    result = _best(residual, starts)
    taus = [math.exp(result.x[1]), math.exp(result.x[3])]
    amplitudes = [result.x[0], result.x[2]]
    fast = int(np.argmin(taus))
    total = amplitudes[0] + amplitudes[1]
    if total == 0 or abs(taus[0] - taus[1]) < 0.01 * max(taus):
        raise FitError("the step holds no two separate time constants")
    return {"tau": taus[fast], "share": amplitudes[fast] / total, "tau_slow": taus[1 - fast],
            "amplitude": total, "baseline": baseline,
            "misfit": float(np.sqrt(np.mean(result.fun ** 2)) / abs(total))}


def fit_second_order_step(time, value, start, rise, stop):
    """value = baseline + amplitude * second-order ramp response; returns
    amplitude, wn (rad/s), zeta and the misfit."""
    time, value, baseline = _window(time, value, start, stop)
    half = max(_half_time(time, value) - rise / 2, rise / 10)

    def residual(parameters):
        wn, zeta = math.exp(parameters[1]), math.exp(parameters[2])
        return parameters[0] * second_order_ramp(time, start, rise, wn, zeta) - value

    starts = []
    for zeta in (0.3, 0.6, 1.0, 1.8):
        for factor in (0.7, 1.0, 1.4):
            starts.append([value[-1], math.log(factor * (1 + 1.1 * zeta) / half), math.log(zeta)])
    result = _best(residual, starts)
    amplitude = result.x[0]
    return {"amplitude": amplitude, "wn": math.exp(result.x[1]), "zeta": math.exp(result.x[2]),
            "baseline": baseline, "misfit": float(np.sqrt(np.mean(result.fun ** 2)) / abs(amplitude))}


def amplifier_ramp(time, start, rise, wn, zeta, wz, tau):
    """Ramp response of wn^2 (1 + s/wz) / ((s^2 + 2 zeta wn s + wn^2)(1 + s tau)),
    summed over the residues of its three poles."""
    numerator = [wn ** 2 / wz, wn ** 2]
    denominator = np.polymul([1.0, 2 * zeta * wn, wn ** 2], [tau, 1.0])
    if abs(zeta - 1) < 1e-6:
        denominator = np.polymul([1.0, 2 * (1 + 1e-6) * wn, wn ** 2], [tau, 1.0])
    residues, poles, _ = signal.residue(numerator, denominator)

    def integral(u):
        u = np.maximum(u, 0.0)[:, None]
        terms = residues / poles ** 2 * (np.exp(poles * u) - 1) - residues / poles * u
        return np.real(np.sum(terms, axis=1))

    return (integral(time - start) - integral(time - start - rise)) / rise


def fit_amplifier_step(time, value, start, rise, stop, second_order):
    """value = baseline + amplitude * amplifier_ramp; starts from a
    second-order fit (its wn and zeta) and a spread of zeros and poles.
    Returns amplitude, wn, zeta, wz, tau and the misfit."""
    time, value, baseline = _window(time, value, start, stop)
    wn0, zeta0 = second_order["wn"], second_order["zeta"]

    def residual(parameters):
        wn, zeta, wz, tau = np.exp(parameters[1:])
        return parameters[0] * amplifier_ramp(time, start, rise, wn, zeta, wz, tau) - value

    starts = [[value[-1], math.log(wn0), math.log(zeta0), math.log(30 * wn0), math.log(0.1 / wn0)]]
    for slow in (0.2, 0.3, 0.5):
        for zeta in (0.7, 1.0):
            wn = slow * wn0 * zeta0
            starts.append([value[-1], math.log(wn), math.log(zeta), math.log(1.05 * wn), math.log(0.1 / wn0)])
    result = _best(residual, starts)
    amplitude = result.x[0]
    wn, zeta, wz, tau = np.exp(result.x[1:])
    return {"amplitude": amplitude, "wn": wn, "zeta": zeta, "wz": wz, "tau": tau, "baseline": baseline,
            "misfit": float(np.sqrt(np.mean(result.fun ** 2)) / abs(amplitude))}


def fit_cascade_step(time, value, start, rise, stop, tau_fixed):
    """value = baseline + amplitude * response of two cascaded poles, one of
    them fixed; returns amplitude, the free tau and the misfit."""
    time, value, baseline = _window(time, value, start, stop)
    half = max(_half_time(time, value) - rise / 2, rise / 10)

    def residual(parameters):
        return parameters[0] * two_pole_ramp(time, start, rise, tau_fixed, math.exp(parameters[1])) - value

    guess = max(half / math.log(2) - tau_fixed, half / 10)
    result = _best(residual, [[value[-1], math.log(guess * factor)] for factor in (0.5, 1, 2)])
    amplitude = result.x[0]
    return {"amplitude": amplitude, "tau": math.exp(result.x[1]), "baseline": baseline,
            "misfit": float(np.sqrt(np.mean(result.fun ** 2)) / abs(amplitude))}


# ---------------------------------------------------------------------------
# frequency response
# ---------------------------------------------------------------------------
def fit_two_poles(frequency, response, highest=None):
    """response = gain / ((1 + s tau1) (1 + s tau2)), weighted by 1/|response|,
    over the frequencies up to highest (all of them if None); returns gain,
    tau1 (the slower) and tau2."""
    frequency = np.asarray(frequency)
    response = np.asarray(response)
    if highest is not None:
        band = frequency <= highest * (1 + 1e-9)
        if np.count_nonzero(band) < 10:
            raise FitError("%d points up to %g Hz, fewer than 10" % (np.count_nonzero(band), highest))
        frequency, response = frequency[band], response[band]
    omega = 2 * math.pi * frequency
    if np.any(np.abs(response) == 0):
        raise FitError("the response has zeros")
    weight = 1 / np.abs(response)

    def residual(parameters):
        tau1, tau2 = math.exp(parameters[1]), math.exp(parameters[2])
        model = parameters[0] / ((1 + 1j * omega * tau1) * (1 + 1j * omega * tau2))
        error = (model - response) * weight
        return np.concatenate([error.real, error.imag])

    below = np.nonzero(np.abs(response) < abs(response[0]) / math.sqrt(2))[0]
    if len(below) == 0:
        raise FitError("the response never drops 3 dB")
    corner = 1 / omega[below[0]]
    starts = [[abs(response[0]), math.log(corner * a), math.log(corner * b)] for a, b in ((1, 0.1), (0.8, 0.3), (1.2, 0.02))]
    result = _best(residual, starts)
    gain = result.x[0]
    tau1, tau2 = sorted([math.exp(result.x[1]), math.exp(result.x[2])], reverse=True)
    return {"gain": gain, "tau1": tau1, "tau2": tau2, "misfit": float(np.sqrt(np.mean(result.fun ** 2)))}


# ---------------------------------------------------------------------------
# kicks and steps after a clock edge
# ---------------------------------------------------------------------------
def _integral(time, value, begin, end):
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    samples = np.interp(grid, time, value)
    return grid, samples, float(np.trapezoid(samples, grid))


def _cover(time, begin, end):
    if time[0] > begin or time[-1] < end * (1 - 1e-12):
        raise FitError("the run (%g to %g s) does not cover %g to %g s" % (time[0], time[-1], begin, end))


def demodulated_mean(time, value, start, period):
    """Mean over one period from start of value taken with its sign in the
    first half and reversed in the second, as a demodulator switching at
    start does."""
    _cover(time, start, start + period)
    first = _integral(time, value, start, start + period / 2)[2]
    second = _integral(time, value, start + period / 2, start + period)[2]
    return (first - second) / period


def kick(time, value, edge, length):
    """Area of value over [edge, edge + length] less its final value there,
    the signed peak of the same difference and their ratio."""
    _cover(time, edge, edge + length)
    final = float(np.interp(edge + length, time, value))
    grid, samples, area = _integral(time, value - final, edge, edge + length)
    peak = samples[np.argmax(np.abs(samples))]
    if peak == 0:
        raise FitError("no kick after the edge at %g s" % edge)
    return {"area": area, "peak": float(peak), "tau": area / float(peak), "final": final}


def step_settling(time, value, edge, reference, length, before=2e-9):
    """Settling of value after the edge, with the waveform after the reference
    edge subtracted (the same edge with no signal). tau is the area between the
    final value and the difference, over the step."""
    _cover(time, reference - before, reference + length)
    _cover(time, edge - before, edge + length)
    offsets = time[(time > edge - before) & (time < edge + length)] - edge
    offsets = np.unique(np.concatenate([[-before, 0.0, length], offsets,
                                        time[(time > reference - before) & (time < reference + length)] - reference]))
    difference = np.interp(edge + offsets, time, value) - np.interp(reference + offsets, time, value)
    initial = difference[0]
    final = difference[-1]
    step = final - initial
    if step == 0:
        raise FitError("no step after the edge at %g s" % edge)
    after = offsets >= 0
    area = np.trapezoid(final - difference[after], offsets[after])
    return {"step": float(step), "tau": float(area / step)}


def median_time(time, value, edge, length, subtract_final=True):
    """Time after the edge at which the area of value over [edge, edge +
    length] reaches half of its whole, with the value at the end of the
    window subtracted unless the waveform is a settled periodic one."""
    _cover(time, edge, edge + length)
    final = float(np.interp(edge + length, time, value)) if subtract_final else 0.0
    inside = (time > edge) & (time < edge + length)
    grid = np.concatenate([[edge], time[inside], [edge + length]])
    samples = np.interp(grid, time, value) - final
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)])
    total = cumulative[-1]
    if total == 0:
        raise FitError("no area after the edge at %g s" % edge)
    share = cumulative / total
    above = np.nonzero(share >= 0.5)[0][0]
    if above == 0:
        return 0.0
    low, high = share[above - 1], share[above]
    return float(grid[above - 1] + (0.5 - low) / (high - low) * (grid[above] - grid[above - 1]) - edge)


def _chain(tau_source, wn, zeta, tau_shaper, tau_zero=0.0, tau_slow=0.0):
    numerator = np.polymul([wn ** 2], [tau_zero, 1])
    denominator = np.polymul(np.polymul([tau_source, 1], [1, 2 * zeta * wn, wn ** 2]), [tau_shaper, 1])
    if tau_slow:
        denominator = np.polymul(denominator, [tau_slow, 1])
    return numerator, denominator


def cascade_median(tau_source, wn, zeta, tau_shaper, tau_zero=0.0, tau_pole=0.0):
    """Time at which the unit step response of a source pole, the amplifier
    (second order, with an optional zero and third pole) and a shaper pole
    reaches one half."""
    span = 20 * (tau_source + tau_shaper + 2 * max(zeta, 1) / wn + tau_zero + tau_pole)
    time = np.linspace(0, span, 200001)
    _, response = signal.step(_chain(tau_source, wn, zeta, tau_shaper, tau_zero, tau_pole), T=time)
    index = np.nonzero(response >= 0.5)[0]
    if len(index) == 0:
        raise FitError("the cascade never reaches one half")
    index = index[0]
    return float(time[index - 1] + (0.5 - response[index - 1]) / (response[index] - response[index - 1]) * (time[index] - time[index - 1]))


def sampled_noise(frequency, density, gain, interval):
    """Input-referred rms of output noise that is sampled at the end of an
    auto-zero and again interval later at the decision, so that each
    frequency is weighted by |1 - exp(-j 2 pi f interval)|^2, averaged over
    each step of the frequency grid."""
    frequency = np.asarray(frequency)
    power = np.asarray(density) ** 2
    if gain <= 0 or interval <= 0:
        raise FitError("gain and interval must be positive")
    low, high = frequency[:-1], frequency[1:]
    width = high - low
    phase = 2 * math.pi * interval
    weight = 2 - 2 * (np.sin(phase * high) - np.sin(phase * low)) / (phase * width)
    total = np.sum(weight * width * (power[:-1] + power[1:]) / 2)
    return math.sqrt(total) / gain


def thermal_density(resistance, temperature_c):
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)
