# ---------------------------------------------------------------------------
# test_model_params.py   known answers for the model's fits
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_fits as fits  # noqa: E402
import model_params  # noqa: E402


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join("%.12e" % number for number in row) + "\n")


def ramp_input(time, start, rise, height):
    return height * np.clip((time - start) / rise, 0, 1)


def simulate(numerator, denominator, time, start, rise, height):
    _, output, _ = signal.lsim((numerator, denominator), ramp_input(time, start, rise, height), time)
    return output


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
def test_table_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, ["frequency", "v(a)", "v(a)", "v(b)"], [[1, 2, 3], [0.5, 0.4, 0.3], [-0.1, -0.2, -0.3], [7, 8, 9]])
    table = fits.read_table(str(path), ["v(a)", "v(b)"])
    assert table["v(a)"][1] == pytest.approx(0.4 - 0.2j)
    assert table["v(b)"][2] == 9
    assert list(table["scale"]) == [1, 2, 3]


def test_table_missing_file_raises(tmp_path):
    with pytest.raises(fits.FitError):
        fits.read_table(str(tmp_path / "none.txt"), ["v(a)"])


def test_table_garbled_line_raises(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 nonsense\n")
    with pytest.raises(fits.FitError):
        fits.read_table(str(path), ["v(a)"])


def test_table_short_row_raises(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(a)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(fits.FitError):
        fits.read_table(str(path), ["v(a)"])


def test_table_not_finite_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time v(a)\n0 1\n1e-9 nan\n2e-9 3\n")
    with pytest.raises(fits.FitError):
        fits.read_table(str(path), ["v(a)"])


def test_table_missing_column_raises(tmp_path):
    path = tmp_path / "cols.txt"
    write_table(path, ["time", "v(a)"], [[0, 1, 2], [1, 2, 3]])
    with pytest.raises(fits.FitError):
        fits.read_table(str(path), ["v(b)"])


def test_table_empty_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(fits.FitError):
        fits.read_table(str(path), ["v(a)"])


# ---------------------------------------------------------------------------
# DC transfer
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("k2, k3", [(0.02, -0.05), (-0.02, 0.05)])
def test_polynomial_recovers_gain_k2_k3(k2, k3):
    x = np.linspace(-40e-3, 40e-3, 161)
    y = 0.3 + 21.0 * (x + k2 * x ** 2 + k3 * x ** 3 - 1.5 * x ** 5)
    result = fits.fit_polynomial(x, y, 30e-3)
    assert result["gain"] == pytest.approx(21.0, rel=1e-9)
    assert result["k2"] == pytest.approx(k2, rel=1e-6)
    assert result["k3"] == pytest.approx(k3, rel=1e-6)
    assert result["k5"] == pytest.approx(-1.5, rel=1e-4)


def test_polynomial_needs_both_sides():
    x = np.linspace(0, 40e-3, 81)
    with pytest.raises(fits.FitError):
        fits.fit_polynomial(x, 21 * x, 30e-3)


def test_slope_at_zero():
    x = np.linspace(-40e-3, 40e-3, 161)
    assert fits.slope_at_zero(x, 1 + 10.5 * x - 3 * x ** 3, 5e-3) == pytest.approx(10.5, rel=1e-9)


# ---------------------------------------------------------------------------
# step responses, made by scipy's lsim from a 1 ns ramp
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("wn, zeta", [(6e7, 0.5), (6e7, 1.8), (2e7, 0.9)])
def test_second_order_step(wn, zeta):
    time = np.linspace(0, 1.5e-6, 6001)
    value = 0.2 + simulate([wn ** 2], [1, 2 * zeta * wn, wn ** 2], time, 100e-9, 1e-9, 21e-3)
    result = fits.fit_second_order_step(time, value, 100e-9, 1e-9, 1.5e-6)
    assert result["wn"] == pytest.approx(wn, rel=0.005)
    assert result["zeta"] == pytest.approx(zeta, rel=0.005)
    assert result["amplitude"] == pytest.approx(21e-3, rel=1e-3)


def test_amplifier_step_with_a_doublet():
    wn, zeta, wz, tau = 1.66e7, 0.92, 1.75e7, 1.6e-9
    time = np.linspace(0, 1.5e-6, 6001)
    numerator = [wn ** 2 / wz, wn ** 2]
    denominator = np.polymul([1, 2 * zeta * wn, wn ** 2], [tau, 1])
    value = 0.1 + simulate(numerator, denominator, time, 100e-9, 1e-9, 21e-3)
    second = fits.fit_second_order_step(time, value, 100e-9, 1e-9, 1.5e-6)
    result = fits.fit_amplifier_step(time, value, 100e-9, 1e-9, 1.5e-6, second)
    assert result["misfit"] < 1e-4
    assert result["wn"] == pytest.approx(wn, rel=0.02)
    assert result["wz"] == pytest.approx(wz, rel=0.02)
    assert result["amplitude"] == pytest.approx(21e-3, rel=1e-3)
    assert second["misfit"] > 10 * result["misfit"]


def test_second_order_step_negative():
    time = np.linspace(0, 1.5e-6, 6001)
    value = simulate([4e14], [1, 2 * 0.7 * 2e7, 4e14], time, 100e-9, 1e-9, -5e-3)
    result = fits.fit_second_order_step(time, value, 100e-9, 1e-9, 1.5e-6)
    assert result["amplitude"] == pytest.approx(-5e-3, rel=1e-3)
    assert result["wn"] == pytest.approx(2e7, rel=0.005)


def test_two_exponential_step_finds_the_fast_pole_of_a_ladder():
    # middle node of a 12 kOhm / 5 pF, 44 kOhm / 36 pF ladder
    r1, c1, r2, c2 = 12e3, 5e-12, 44e3, 36e-12
    numerator = [r2 * c2, 1]
    denominator = [r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2, 1]
    fast, slow = sorted(-1 / np.roots(denominator))
    time = np.linspace(0, 12e-6, 24001)
    value = simulate(numerator, denominator, time, 100e-9, 1e-9, 10e-3)
    result = fits.fit_two_exponential_step(time, value, 100e-9, 1e-9, 12e-6)
    assert result["tau"] == pytest.approx(fast, rel=0.005)
    assert result["tau_slow"] == pytest.approx(slow, rel=0.005)
    assert result["share"] == pytest.approx((r2 * c2 - fast) / (slow - fast), rel=0.01)


def test_cascade_step_with_one_pole_fixed():
    time = np.linspace(0, 12e-6, 24001)
    for fixed, free in ((50e-9, 2e-6), (50e-9, 1e-6)):
        value = simulate([1], np.polymul([fixed, 1], [free, 1]), time, 100e-9, 1e-9, 10e-3)
        result = fits.fit_cascade_step(time, value, 100e-9, 1e-9, 12e-6, fixed)
        assert result["tau"] == pytest.approx(free, rel=0.002)


def test_step_fit_needs_samples_before_the_step():
    time = np.linspace(100e-9, 1e-6, 100)
    with pytest.raises(fits.FitError):
        fits.fit_second_order_step(time, np.ones_like(time), 100e-9, 1e-9, 1e-6)


# ---------------------------------------------------------------------------
# frequency response
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(56e-6, 6.6e-6), (6.6e-6, 56e-6), (20e-6, 10e-6)])
def test_two_poles_in_either_order(first, second):
    frequency = np.logspace(1, 7, 121)
    s = 2j * math.pi * frequency
    response = 0.98 / ((1 + s * first) * (1 + s * second))
    result = fits.fit_two_poles(frequency, response)
    assert result["tau1"] == pytest.approx(max(first, second), rel=1e-4)
    assert result["tau2"] == pytest.approx(min(first, second), rel=1e-4)
    assert result["gain"] == pytest.approx(0.98, rel=1e-6)


def averager_with_zero(frequency, zero):
    s = 2j * math.pi * frequency
    return (1 - s / (2 * math.pi * zero)) / ((1 + s * 56e-6) * (1 + s * 6.6e-6))


def test_two_poles_below_a_zero():
    # a right-half-plane zero at 6 MHz spoils the whole decade sweep, but not
    # the band up to 200 kHz
    frequency = np.logspace(1, 7, 121)
    response = averager_with_zero(frequency, 6e6)
    assert fits.fit_two_poles(frequency, response)["misfit"] > 0.05
    result = fits.fit_two_poles(frequency, response, highest=200e3)
    assert result["misfit"] < 0.01
    assert result["tau1"] == pytest.approx(56e-6, rel=0.01)
    assert result["tau2"] == pytest.approx(6.6e-6, rel=0.05)


def test_two_poles_band_too_narrow():
    frequency = np.logspace(1, 7, 121)
    with pytest.raises(fits.FitError):
        fits.fit_two_poles(frequency, averager_with_zero(frequency, 6e6), highest=20)


# ---------------------------------------------------------------------------
# crossings and delays
# ---------------------------------------------------------------------------
def square(time, edges, low=0.0, high=3.3, rise=0.5e-9):
    value = np.full_like(time, low)
    level = low
    for number, edge in enumerate(edges):
        target = high if number % 2 == 0 else low
        value = np.where(time >= edge, level + (target - level) * np.clip((time - edge) / rise, 0, 1), value)
        level = target
    return value


def test_edge_delays_rising_and_falling_differ():
    time = np.linspace(0, 6e-6, 600001)
    start = square(time, [1e-6, 3.5e-6])
    end = square(time, [1e-6 + 110e-9, 3.5e-6 + 109.5e-9])
    result = fits.edge_delays(time, start, end, 1.65, 1e-6)
    assert [direction for _, direction, _ in result] == [1, -1]
    assert result[0][2] == pytest.approx(110e-9, abs=1e-12)
    assert result[1][2] == pytest.approx(109.5e-9, abs=1e-12)


def test_edge_delays_missing_answer_raises():
    time = np.linspace(0, 6e-6, 60001)
    start = square(time, [1e-6, 3.5e-6])
    end = square(time, [1e-6 + 110e-9])
    with pytest.raises(fits.FitError):
        fits.edge_delays(time, start, end, 1.65, 1e-6)


def test_edge_delays_late_answer_raises():
    time = np.linspace(0, 6e-6, 60001)
    start = square(time, [1e-6])
    end = square(time, [2.5e-6])
    with pytest.raises(fits.FitError):
        fits.edge_delays(time, start, end, 1.65, 1e-6)


def test_first_edge_picks_direction():
    time = np.linspace(0, 6e-6, 60001)
    phase = square(time, [1e-6, 3.5e-6])
    assert fits.first_edge(time, phase, 1.65, -1) == pytest.approx(3.5e-6 + 0.25e-9, abs=1e-12)
    assert fits.first_edge(time, phase, 1.65, 1) == pytest.approx(1e-6 + 0.25e-9, abs=1e-12)


# ---------------------------------------------------------------------------
# kicks, steps and medians after an edge
# ---------------------------------------------------------------------------
def decaying(time, edge, height, tau, base=0.0):
    return base + np.where(time >= edge, height * np.exp(-(time - edge) / tau), 0.0)


@pytest.mark.parametrize("height", [31e-3, -31e-3])
def test_kick_area_and_tau(height):
    time = np.linspace(0, 3e-6, 300001)
    value = decaying(time, 0.5e-6, height, 18e-9, base=2e-3)
    result = fits.kick(time, value, 0.5e-6, 2.498e-6)
    assert result["area"] == pytest.approx(height * 18e-9, rel=1e-4)
    assert result["tau"] == pytest.approx(18e-9, rel=1e-3)
    assert result["peak"] == pytest.approx(height, rel=1e-3)


def test_kick_window_beyond_the_run_raises():
    time = np.linspace(0, 2e-6, 1001)
    with pytest.raises(fits.FitError):
        fits.kick(time, np.zeros_like(time), 0.5e-6, 2.5e-6)


def test_step_settling_removes_the_natural_kick():
    time = np.linspace(0, 8.1e-6, 810001)
    natural = decaying(time, 0.5e-6, -0.05e-3, 15e-9) + decaying(time, 5.5e-6, -0.05e-3, 15e-9)
    step = np.where(time < 5.5e-6, -10e-3, 10e-3 - 20e-3 * np.exp(-np.maximum(time - 5.5e-6, 0) / 7e-9))
    signal_part = np.where(time < 3.5e-6, 0.0, step)
    result = fits.step_settling(time, natural + signal_part, 5.5e-6, 0.5e-6, 2.498e-6)
    assert result["step"] == pytest.approx(20e-3, rel=1e-4)
    assert result["tau"] == pytest.approx(7e-9, rel=2e-3)


def test_median_of_an_exponential():
    time = np.linspace(0, 3e-6, 300001)
    value = decaying(time, 0.5e-6, 60e-3, 48e-9)
    assert fits.median_time(time, value, 0.5e-6, 2.498e-6) == pytest.approx(48e-9 * math.log(2), rel=1e-3)


def test_cascade_median_of_one_dominant_pole():
    assert fits.cascade_median(1e-12, 1e11, 1.0, 50e-9) == pytest.approx(50e-9 * math.log(2), rel=2e-3)


def test_sampled_white_noise():
    frequency = np.logspace(6, 8, 401)
    density = np.full_like(frequency, 1e-6)
    rms = fits.sampled_noise(frequency, density, 10.0, 2.5e-6)
    assert rms == pytest.approx(math.sqrt(2 * 1e-12 * (1e8 - 1e6)) / 10, rel=0.01)


def test_sampled_noise_cancels_slow_noise():
    frequency = np.logspace(1, 3, 201)
    density = np.full_like(frequency, 1e-6)
    rms = fits.sampled_noise(frequency, density, 1.0, 2.5e-6)
    assert rms < 0.05 * math.sqrt(2 * 1e-12 * (1e3 - 1e1))


def test_thermal_density_of_10k():
    assert fits.thermal_density(10e3, 27) == pytest.approx(12.87e-9, rel=1e-3)


# ---------------------------------------------------------------------------
# deck preparation and logs
# ---------------------------------------------------------------------------
class Stub(model_params.Runner):
    def __init__(self, folder, log=""):
        self.header = str(folder / "header.spice")
        self.netlist = str(folder / "cells.spice")
        self.folder = str(folder)
        self.corner = "tt"
        self.vdd = 3.3
        self.temperature = 27.0
        self.cpu = {}
        self.log = log

    def run(self, name, settings=None):
        return self.log


def test_prepare_substitutes_placeholders(tmp_path):
    runner = Stub(tmp_path)
    for path in (runner.header, runner.netlist):
        open(path, "w").close()
    deck = runner.prepare("delay_chain", {"code": 12})
    text = open(deck).read()
    assert '.include "%s"' % runner.header in text
    assert '.include "%s"' % runner.netlist in text
    assert ".param code = 12" in text
    assert "*@" not in text


def test_prepare_without_a_needed_value_raises(tmp_path):
    runner = Stub(tmp_path)
    for path in (runner.header, runner.netlist):
        open(path, "w").close()
    with pytest.raises(model_params.RunError):
        runner.prepare("delay_chain", {})


def test_prepare_with_an_unused_value_raises(tmp_path):
    runner = Stub(tmp_path)
    for path in (runner.header, runner.netlist):
        open(path, "w").close()
    with pytest.raises(model_params.RunError):
        runner.prepare("amp", {"code": 12})


def test_prepare_without_the_header_raises(tmp_path):
    with pytest.raises(model_params.RunError):
        Stub(tmp_path).prepare("amp", {})


def test_runner_outside_the_signoff_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_params.RunError):
        model_params.Runner()


def comparator_log(offset, interval, failed, trials=13):
    lines = ["comparator trial %g uV decision 3.3 V" % 100] * trials
    lines.append("comparator result offset %g uV interval %g uV failed %d" % (offset, interval, failed))
    return "\n".join(lines) + "\n"


def test_comparator_offset_is_read_in_volts(tmp_path):
    params, figures = {}, {}
    model_params.comparator(Stub(tmp_path, comparator_log(-0.35, 0.1, 0)), params, figures)
    assert params["comp_offset"] == pytest.approx(-0.35e-6)


@pytest.mark.parametrize("log", [comparator_log(0.1, 0.1, 1), comparator_log(0.1, 0.1, 0, trials=5),
                                 comparator_log(0.1, 3.0, 0), "comparator result offset x\n", ""])
def test_comparator_bad_log_raises(tmp_path, log):
    with pytest.raises((model_params.RunError, ValueError)):
        model_params.comparator(Stub(tmp_path, log), {}, {})


def test_params_file_needs_every_value(tmp_path):
    with pytest.raises(model_params.RunError):
        model_params.write_params(str(tmp_path / "p"), ["gain", "k3"], {"gain": 21.0}, Stub(tmp_path), "thd")


# ---------------------------------------------------------------------------
# delays per code from the chain and line runs
# ---------------------------------------------------------------------------
def ramps(grid, events, rise):
    """Piecewise-linear waveform that starts at 0 and ramps to each level of
    events [(time, level)] over rise."""
    value = np.zeros_like(grid)
    level = 0.0
    for moment, target in events:
        value = np.where(grid >= moment, level + (target - level) * np.clip((grid - moment) / rise, 0, 1), value)
        level = target
    return value


def line_delay(code, direction):
    return 50e-9 + 5e-9 * code + (0.1e-9 if direction > 0 else 0.0)


def write_delay_runs(folder):
    rise = 0.5e-9
    order = [12, 12] + [code for code in range(32) if code != 12]
    edges = [2.5e-6 * (index + 1) for index in range(len(order))]
    directions = [1 if index % 2 == 0 else -1 for index in range(len(order))]
    outputs = [edge + line_delay(code, direction) for edge, code, direction in zip(edges, order, directions)]
    changes = [2.5e-6 * (index + 0.5) for index in range(len(order))]
    marks = set(np.arange(0, 2.5e-6 * (len(order) + 1.5), 20e-9))
    for moment in edges + outputs:
        marks.update([moment, moment + rise])
    for moment in changes:
        marks.update([moment, moment + 4e-9])
    grid = np.unique(np.round(np.array(sorted(marks)), 13))
    levels = [3.3 if direction > 0 else 0.0 for direction in directions]
    columns = [grid, ramps(grid, list(zip(edges, levels)), rise), ramps(grid, list(zip(outputs, levels)), rise)]
    for bit in range(5):
        columns.append(ramps(grid, [(moment, 3.3 * ((code >> bit) & 1)) for moment, code in zip(changes, order)], 4e-9))
    write_table(folder / "delay_line.txt", ["time", "v(in)", "v(out)"] + ["v(c%d)" % bit for bit in range(5)], columns)

    marks = set(np.arange(0, 5.4e-6, 20e-9))
    for moment in (2.5e-6, 5e-6, 2.5e-6 + 109.7e-9, 5e-6 + 109.5e-9):
        marks.update([moment, moment + rise])
    grid = np.unique(np.round(np.array(sorted(marks)), 13))
    phase = ramps(grid, [(2.5e-6, 3.3), (5e-6, 0.0)], rise)
    demodulator = ramps(grid, [(2.5e-6 + 109.7e-9, 3.3), (5e-6 + 109.5e-9, 0.0)], rise)
    write_table(folder / "delay_chain.txt", ["time", "v(m)", "v(d)"], [grid, phase, demodulator])


def test_delays_per_code_take_the_edge_difference(tmp_path):
    write_delay_runs(tmp_path)
    params, figures = {}, {}
    model_params.delays(Stub(tmp_path), params, figures, True)
    for code in range(32):
        assert params["delay_%02d" % code] == pytest.approx(109.6e-9 + 5e-9 * (code - 12), abs=1e-13)
    assert figures["delay_rise_fall_ns"] == pytest.approx(0.2, abs=1e-4)
    assert figures["line_rise_fall_ns"] == pytest.approx(0.1, abs=1e-4)
    assert figures["delay_step_min_ns"] == pytest.approx(5.0, abs=1e-4)


def test_delays_without_the_line_run_raise(tmp_path):
    write_delay_runs(tmp_path)
    os.remove(tmp_path / "delay_line.txt")
    with pytest.raises(fits.FitError):
        model_params.delays(Stub(tmp_path), {}, {}, True)


def test_half_period_ends_before_the_falling_edge():
    time = np.linspace(0, 6e-6, 60001)
    phase = square(time, [1e-6, 3.5e-6, 6e-6])
    edge, length = model_params.half_period(time, phase, 1.65)
    assert edge == pytest.approx(1e-6 + 0.25e-9, abs=1e-12)
    assert length == pytest.approx(2.5e-6 - model_params.MARGIN, abs=1e-12)


# ---------------------------------------------------------------------------
# demodulated mean of the chopped shaper output
# ---------------------------------------------------------------------------
def chopped_wave(level, start=1e-6, period=5e-6, periods=3):
    time = np.linspace(0, start + periods * period, 30001)
    phase = ((time - start) % period) < period / 2
    return time, np.where(phase, level, -level)


def test_demodulated_mean_of_a_square_wave_is_its_level():
    time, value = chopped_wave(0.2)
    assert fits.demodulated_mean(time, value, 6e-6, 5e-6) == pytest.approx(0.2, rel=1e-3)


def test_demodulated_mean_half_a_period_late_changes_sign():
    time, value = chopped_wave(0.2)
    assert fits.demodulated_mean(time, value, 8.5e-6, 5e-6) == pytest.approx(-0.2, rel=1e-3)


def test_demodulated_mean_of_a_constant_is_zero():
    time = np.linspace(0, 20e-6, 2001)
    assert fits.demodulated_mean(time, np.full_like(time, 1.9), 6e-6, 5e-6) == pytest.approx(0, abs=1e-9)


def test_demodulated_mean_beyond_the_run_fails():
    time, value = chopped_wave(0.2)
    with pytest.raises(fits.FitError):
        fits.demodulated_mean(time, value, 14e-6, 5e-6)
