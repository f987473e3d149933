# ---------------------------------------------------------------------------
# test_measure.py   known answers for the waveform figures
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

TONES = [5e3, 25e3, 45e3, 65e3, 85e3, 105e3, 125e3, 145e3]


def first_order(frequency, pole):
    return 1 / math.sqrt(1 + (frequency / pole) ** 2)


def multitone(pole, gain=20.0, amplitude=1e-3):
    time = np.linspace(0, 220e-6, 44001)
    value = sum(gain * amplitude * first_order(f, pole) * np.sin(2 * math.pi * f * time + 0.3) for f in TONES)
    return time, value


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join("%.9e" % number for number in row) + "\n")


# tone gain
def test_tone_gain_known():
    time = np.linspace(0, 220e-6, 20001)
    value = 0.2 * np.sin(2 * math.pi * 5e3 * time) + 0.01
    assert measure.tone_gain_db(time, value, 5e3, 10e-3, 20e-6) == pytest.approx(26.0206, abs=0.01)


def test_tone_gain_halved_output_reads_6db_less():
    time = np.linspace(0, 220e-6, 20001)
    value = 0.1 * np.cos(2 * math.pi * 5e3 * time)
    assert measure.tone_gain_db(time, value, 5e3, 10e-3, 20e-6) == pytest.approx(20.0, abs=0.01)


def test_tone_gain_over_half_period():
    time = np.linspace(0, 120e-6, 24001)
    ripple = 5e-3 * np.sin(2 * math.pi * 200e3 * time)
    value = 0.2 * np.sin(2 * math.pi * 5e3 * time + 1.1) - 0.03 + ripple
    assert measure.tone_gain_db(time, value, 5e3, 10e-3, 15e-6, 100e-6) == pytest.approx(26.0206, abs=0.02)


def test_tone_half_period_halved_output_reads_6db_less():
    time = np.linspace(0, 120e-6, 24001)
    full = measure.tone_gain_db(time, 0.2 * np.sin(2 * math.pi * 5e3 * time), 5e3, 10e-3, 15e-6, 100e-6)
    half = measure.tone_gain_db(time, 0.1 * np.sin(2 * math.pi * 5e3 * time), 5e3, 10e-3, 15e-6, 100e-6)
    assert full - half == pytest.approx(6.0206, abs=0.01)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 220e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(time, np.sin(time), [7e3], 20e-6, 200e-6)


# bandwidth
def test_bandwidth_first_order_80k():
    time, value = multitone(80e3)
    assert measure.bandwidth_hz(time, value, TONES, 1e-3, 20e-6, 200e-6) == pytest.approx(80e3, rel=0.05)


def test_bandwidth_first_order_40k_is_half():
    time, value = multitone(40e3)
    assert measure.bandwidth_hz(time, value, TONES, 1e-3, 20e-6, 200e-6) == pytest.approx(40e3, rel=0.05)


def test_bandwidth_tone_order_does_not_matter():
    time, value = multitone(60e3)
    forward = measure.bandwidth_hz(time, value, TONES, 1e-3, 20e-6, 200e-6)
    backward = measure.bandwidth_hz(time, value, TONES[::-1], 1e-3, 20e-6, 200e-6)
    assert forward == pytest.approx(backward)


def test_bandwidth_beyond_last_tone_fails():
    time, value = multitone(10e6)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_hz(time, value, TONES, 1e-3, 20e-6, 200e-6)


# period mean and settling
def test_period_mean_keeps_sign():
    time = np.linspace(0, 30e-6, 30001)
    ripple = 0.05 * np.sin(2 * math.pi * 200e3 * time)
    assert measure.period_mean(time, -2e-4 + ripple, 5e-6, 10e-6, 3) == pytest.approx(-2e-4, abs=2e-6)
    assert measure.period_mean(time, 2e-4 + ripple, 5e-6, 10e-6, 3) == pytest.approx(2e-4, abs=2e-6)


def test_settle_falling_and_rising_step():
    time = np.linspace(0, 100e-6, 10001)
    rising = 1.95 * (1 - np.exp(-time / 5e-6))
    falling = 1.95 + 1.3 * np.exp(-time / 10e-6)
    assert measure.settle_time(time, rising, 0.0195, final=1.95) == pytest.approx(5e-6 * math.log(100), rel=0.02)
    assert measure.settle_time(time, falling, 0.0195, final=1.95) == pytest.approx(10e-6 * math.log(1.3 / 0.0195), rel=0.02)


def test_settle_late_excursion_is_the_one_that_counts():
    time = np.linspace(0, 100e-6, 10001)
    early = np.where(time < 20e-6, 0.0, 1.0)
    late = np.where((time > 60e-6) & (time < 70e-6), 0.0, 1.0)
    assert measure.settle_time(time, early, 0.01, final=1.0) == pytest.approx(20e-6, abs=0.02e-6)
    assert measure.settle_time(time, late, 0.01, final=1.0) == pytest.approx(70e-6, abs=0.02e-6)


def test_settle_never_reached_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e4, 0.01, final=0.0)


# input handling
def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.txt"))
    assert measure.main(["tone", str(tmp_path / "none.txt"), "--name", "g", "--freq", "5e3", "--amp", "0.01"]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(outp) v(outn)\n0 1 2\n1e-6 x 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("time v(outp) v(outn)\n0 1 2\n1e-6 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_command_line_tone(tmp_path, capsys):
    time = np.linspace(0, 220e-6, 20001)
    outp = 1.95 + 0.1 * np.sin(2 * math.pi * 5e3 * time)
    outn = 1.95 - 0.1 * np.sin(2 * math.pi * 5e3 * time)
    path = tmp_path / "tone.txt"
    write_table(path, ["time", "v(outp)", "v(outn)"], [time, outp, outn])
    assert measure.main(["tone", str(path), "--name", "tone_gain_db", "--freq", "5e3", "--amp", "0.01",
                         "--start", "20e-6"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[0] == "tone_gain_db" and float(printed[2]) == pytest.approx(26.0206, abs=0.01)


def test_command_line_swapped_outputs_keep_amplitude(tmp_path, capsys):
    time = np.linspace(0, 220e-6, 20001)
    outp = 1.95 + 0.1 * np.sin(2 * math.pi * 5e3 * time)
    outn = 1.95 - 0.1 * np.sin(2 * math.pi * 5e3 * time)
    path = tmp_path / "tone.txt"
    write_table(path, ["time", "v(outp)", "v(outn)"], [time, outp, outn])
    assert measure.main(["tone", str(path), "--name", "g", "--freq", "5e3", "--amp", "0.01", "--start", "20e-6",
                         "--positive", "v(outn)", "--negative", "v(outp)"]) == 0
    assert float(capsys.readouterr().out.split()[2]) == pytest.approx(26.0206, abs=0.01)


# start-up
def test_worst_settle_in_both_orders():
    time = np.linspace(0, 100e-6, 10001)
    fast = np.exp(-time / 2e-6)
    slow = np.exp(-time / 8e-6)
    first = {"a": [(time, fast, 0.01)], "b": [(time, slow, 0.01)]}
    second = {"b": [(time, slow, 0.01)], "a": [(time, fast, 0.01)]}
    for runs in (first, second):
        each, worst = measure.worst_settle(runs)
        assert worst == pytest.approx(8e-6 * math.log(100), rel=0.03)
        assert each["a"] == pytest.approx(2e-6 * math.log(100), rel=0.03)


def test_command_line_startup(tmp_path, capsys):
    time = np.linspace(0, 150e-6, 6001)
    servo = np.where(time < 60e-6, 0.5 * np.exp(-time / 5e-6), 0.5 * np.exp(-(time - 60e-6) / 3e-6))
    amp = np.where(time < 60e-6, np.exp(-time / 2.5e-6), np.exp(-(time - 60e-6) / 1.5e-6))
    write_table(tmp_path / "startup.txt", ["time", "servo", "amp"], [time, servo, amp])
    code = measure.main(["startup", str(tmp_path / "startup.txt"), "--name", "settle_us",
                         "--tolerance", "servo=0.01", "amp=0.02", "--window", "ramp=0:60e-6", "low=60e-6:150e-6"])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["settle_us"]) == pytest.approx(5 * math.log(50), rel=0.03)
    assert float(printed["settle_low_us"]) == pytest.approx(3 * math.log(50), rel=0.03)


def test_command_line_startup_missing_column_fails(tmp_path):
    time = np.linspace(0, 150e-6, 301)
    write_table(tmp_path / "startup.txt", ["time", "servo"], [time, np.exp(-time / 1e-5)])
    assert measure.main(["startup", str(tmp_path / "startup.txt"), "--name", "settle_us",
                         "--tolerance", "servo=0.01", "amp=0.02", "--window", "ramp=0:150e-6"]) == 1


def test_command_line_startup_bad_window_fails(tmp_path):
    time = np.linspace(0, 150e-6, 301)
    write_table(tmp_path / "startup.txt", ["time", "servo"], [time, np.exp(-time / 1e-5)])
    assert measure.main(["startup", str(tmp_path / "startup.txt"), "--name", "settle_us",
                         "--tolerance", "servo=0.01", "--window", "ramp=100e-6:50e-6"]) == 1
    assert measure.main(["startup", str(tmp_path / "startup.txt"), "--name", "settle_us",
                         "--tolerance", "servo=0.01", "--window", "ramp=200e-6:300e-6"]) == 1


# exact mean over a rippled record
CHOP_PERIOD = 5e-6
RIPPLE = 33e-3


def chopper_grid(end, seed=7):
    """Irregular time points, dense after each half-period edge as in a simulator run."""
    generator = np.random.default_rng(seed)
    points = [0.0]
    while points[-1] < end:
        since = points[-1] % (CHOP_PERIOD / 2)
        low, high = (2e-9, 5e-9) if since < 400e-9 else (20e-9, 60e-9)
        points.append(points[-1] + generator.uniform(low, high))
    return np.array(points)


def rippled_sine(time, level):
    return level + RIPPLE / 2 * np.sin(2 * math.pi * time / CHOP_PERIOD + 0.4)


def rc_square(time, level, tau=1.6e-6):
    """Steady-state response of an RC to a square wave of +-1 V at the chopping period."""
    half = CHOP_PERIOD / 2
    swing = 1 + math.tanh(half / (2 * tau))
    phase = time % CHOP_PERIOD
    high = phase < half
    since = np.where(high, phase, phase - half)
    return level + np.where(high, 1 - swing * np.exp(-since / tau), -1 + swing * np.exp(-since / tau))


def test_exact_mean_of_sine_over_whole_periods():
    time = chopper_grid(30e-6)
    for level in (3e-4, -3e-4):
        for start in (3.3e-6, 7.013e-6, 11.0007e-6):
            assert not np.any(np.isclose(time, start, rtol=0, atol=1e-13))
            mean = measure.exact_mean(time, rippled_sine(time, level), start, start + CHOP_PERIOD)
            assert abs(mean - level) < 1e-5 * RIPPLE


def test_exact_mean_of_sine_over_part_of_a_period():
    time = chopper_grid(30e-6)
    omega = 2 * math.pi / CHOP_PERIOD
    start, end = 7.013e-6, 7.013e-6 + 1.7 * CHOP_PERIOD
    expected = 3e-4 + RIPPLE / 2 * (math.cos(omega * start + 0.4) - math.cos(omega * end + 0.4)) / (omega * (end - start))
    assert measure.exact_mean(time, rippled_sine(time, 3e-4), start, end) == pytest.approx(expected, abs=1e-4 * RIPPLE)


def test_exact_mean_of_ramp_between_samples():
    time = chopper_grid(30e-6)
    value = 2e3 * time - 0.01
    assert measure.exact_mean(time, value, 4.0101e-6, 9.3337e-6) == pytest.approx(2e3 * 6.6719e-6 - 0.01, rel=1e-12)


def test_plain_mean_of_samples_misses_by_far_more():
    time = chopper_grid(30e-6)
    edges = np.arange(0, 30e-6, CHOP_PERIOD / 2)
    time = np.unique(np.concatenate([time, edges]))
    value = rc_square(time, 0.02)
    ripple = value.max() - value.min()
    for start in (3.3e-6, 7.013e-6, 11.0007e-6):
        end = start + CHOP_PERIOD
        inside = (time >= start) & (time <= end)
        assert abs(measure.exact_mean(time, value, start, end) - 0.02) < 1e-5 * ripple
        assert abs(np.mean(value[inside]) - 0.02) > 3e-3 * ripple


def test_exact_mean_reversed_empty_or_outside_window_fails():
    time = chopper_grid(30e-6)
    value = rippled_sine(time, 0.0)
    for start, end in ((12e-6, 7e-6), (7e-6, 7e-6), (-1e-6, 4e-6), (27e-6, 32e-6)):
        with pytest.raises(measure.MeasureError):
            measure.exact_mean(time, value, start, end)


def test_exact_mean_not_finite_fails():
    time = np.linspace(0, 10e-6, 101)
    value = np.zeros_like(time)
    value[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.exact_mean(time, value, 2e-6, 7e-6)


# per-period means of a settling level
def test_period_means_follow_exponential_settling():
    time = chopper_grid(60e-6)
    tau, step, final = 8e-6, 4e-3, -1e-3
    value = final + step * np.exp(-time / tau) + rippled_sine(time, 0.0)
    means = measure.period_means(time, value, CHOP_PERIOD, 2.2e-6, 59e-6)
    assert len(means) == 11
    for index, (start, mean) in enumerate(means):
        assert start == pytest.approx(2.2e-6 + index * CHOP_PERIOD)
        expected = final + step * tau / CHOP_PERIOD * (math.exp(-start / tau) - math.exp(-(start + CHOP_PERIOD) / tau))
        assert mean == pytest.approx(expected, abs=1e-5 * RIPPLE)
    assert means[0][1] > means[1][1] > means[-1][1]


def test_period_means_without_a_whole_period_fail():
    time = chopper_grid(30e-6)
    value = rippled_sine(time, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, value, CHOP_PERIOD, 26e-6)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, value, -CHOP_PERIOD, 2e-6)


# means on the command line
def write_rippled_table(path, level):
    time = chopper_grid(30e-6)
    difference = rippled_sine(time, level)
    write_table(path, ["time", "v(outp)", "v(outn)"], [time, 1.9 + difference / 2, 1.9 - difference / 2])


def test_command_line_means(tmp_path, capsys):
    write_rippled_table(tmp_path / "out.txt", -2.5e-4)
    assert measure.main(["means", str(tmp_path / "out.txt"), "--name", "out", "--period", "5e-6",
                         "--window", "high=3.3e-6:13.3e-6", "low=17.01e-6:22.01e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert sorted(printed) == ["out_high", "out_high_1", "out_high_2", "out_low", "out_low_1"]
    for name in printed:
        assert float(printed[name]) == pytest.approx(-2.5e-4, abs=1e-5 * RIPPLE)


def test_command_line_means_swapped_outputs_flip_sign(tmp_path, capsys):
    write_rippled_table(tmp_path / "out.txt", 4e-4)
    assert measure.main(["means", str(tmp_path / "out.txt"), "--name", "out", "--window", "one=7.013e-6:12.013e-6",
                         "--positive", "v(outn)", "--negative", "v(outp)"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "out_one" and float(value) == pytest.approx(-4e-4, abs=1e-5 * RIPPLE)


def test_command_line_means_bad_input_fails(tmp_path):
    write_rippled_table(tmp_path / "out.txt", 4e-4)
    table = str(tmp_path / "out.txt")
    assert measure.main(["means", table, "--name", "out", "--window", "one=12e-6:7e-6"]) == 1
    assert measure.main(["means", table, "--name", "out", "--window", "one=27e-6:32e-6"]) == 1
    assert measure.main(["means", table, "--name", "out"]) == 1
    assert measure.main(["means", table, "--name", "out", "--window", "one=7e-6:12e-6", "--negative", "v(outx)"]) == 1
    assert measure.main(["means", str(tmp_path / "none.txt"), "--name", "out", "--window", "one=7e-6:12e-6"]) == 1
    (tmp_path / "good.txt").write_text("time v(outp) v(outn)\n0 1.9 1.9\n1e-6 1.9 1.9\n2e-6 1.9 1.9\n")
    assert measure.main(["means", str(tmp_path / "good.txt"), "--name", "out", "--window", "one=0:2e-6"]) == 0
    (tmp_path / "bad.txt").write_text("time v(outp) v(outn)\n0 1.9 1.9\n1e-6 1.9 x\n2e-6 1.9 1.9\n")
    assert measure.main(["means", str(tmp_path / "bad.txt"), "--name", "out", "--window", "one=0:2e-6"]) == 1
    (tmp_path / "bad.txt").write_text("time v(outp) v(outn)\n0 1.9 1.9\n1e-6 1.9\n2e-6 1.9 1.9\n")
    assert measure.main(["means", str(tmp_path / "bad.txt"), "--name", "out", "--window", "one=0:2e-6"]) == 1


# offset and gain from three windows
def stepped_output(offset=-3e-6, gain=19.7, ripple=16e-3):
    time = np.sort(np.concatenate([np.linspace(0, 60e-6, 7001), np.random.default_rng(3).uniform(0, 60e-6, 500)]))
    signal = np.where(time < 20e-6, 0.0, np.where(time < 40e-6, 10e-3, -10e-3))
    value = gain * (signal + offset) + ripple * np.sin(2 * math.pi * 200e3 * time)
    return time, value


def test_offset_and_gain_known():
    time, value = stepped_output()
    offset, gain, _ = measure.offset_and_gain(time, value, (9.9e-6, 19.9e-6), (29.9e-6, 39.9e-6), (49.9e-6, 59.9e-6), 10e-3)
    assert offset == pytest.approx(-3e-6, abs=0.01e-6)
    assert gain == pytest.approx(19.7, rel=1e-4)


def test_offset_sign_follows_the_output():
    time, value = stepped_output(offset=2e-6)
    offset, _, _ = measure.offset_and_gain(time, value, (9.9e-6, 19.9e-6), (29.9e-6, 39.9e-6), (49.9e-6, 59.9e-6), 10e-3)
    assert offset == pytest.approx(2e-6, abs=0.01e-6)


def test_offset_with_swapped_steps_fails():
    time, value = stepped_output()
    with pytest.raises(measure.MeasureError):
        measure.offset_and_gain(time, value, (9.9e-6, 19.9e-6), (49.9e-6, 59.9e-6), (29.9e-6, 39.9e-6), 10e-3)


def test_command_line_offset(tmp_path, capsys):
    time, value = stepped_output(offset=-0.25e-6)
    path = str(tmp_path / "output.txt")
    write_table(path, ["time", "out_diff"], [time, value])
    status = measure.main(["offset", path, "--name", "offset_uv", "--positive", "out_diff", "--negative", "",
                           "--step", "10e-3", "--window", "zero=9.9e-6:19.9e-6", "plus=29.9e-6:39.9e-6",
                           "minus=49.9e-6:59.9e-6"])
    printed = capsys.readouterr().out.split("\n")
    assert status == 0
    assert printed[3] == "gain_db = %.9g" % (20 * math.log10(19.7))
    assert float(printed[4].split("=")[1]) == pytest.approx(-0.25, abs=0.01)


def test_command_line_offset_missing_window_or_step_fails(tmp_path):
    time, value = stepped_output()
    path = str(tmp_path / "output.txt")
    write_table(path, ["time", "out_diff"], [time, value])
    base = ["offset", path, "--name", "offset_uv", "--positive", "out_diff", "--negative", ""]
    assert measure.main(base + ["--step", "10e-3", "--window", "zero=9.9e-6:19.9e-6", "plus=29.9e-6:39.9e-6"]) == 1
    assert measure.main(base + ["--window", "zero=9.9e-6:19.9e-6", "plus=29.9e-6:39.9e-6", "minus=49.9e-6:59.9e-6"]) == 1
    assert measure.main(["offset", str(tmp_path / "none.txt"), "--name", "x", "--step", "10e-3"]) == 1
