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
