# ---------------------------------------------------------------------------
# test_thd.py   tests of the THD measurement
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import thd  # noqa: E402


def tone(second=0.0, third=0.0, cycles=10, points=400, phase=0.3):
    time = np.arange(cycles * points) / (points * 1e3)
    value = (0.4 * np.sin(2 * np.pi * 1e3 * time + phase)
             + 0.4 * second * np.cos(2 * np.pi * 2e3 * time)
             + 0.4 * third * np.sin(2 * np.pi * 3e3 * time + 1.0) + 0.05)
    return time, value


def test_third_harmonic_of_one_percent():
    assert thd.thd_dbc(*tone(third=0.01), 1e3) == pytest.approx(-40.0, abs=0.01)


def test_second_and_third_add_in_power():
    expected = 10 * np.log10(0.003 ** 2 + 0.001 ** 2)
    assert thd.thd_dbc(*tone(second=0.003, third=0.001), 1e3) == pytest.approx(expected, abs=0.01)


def test_twice_the_distortion_reads_6_db_higher():
    low = thd.thd_dbc(*tone(third=0.001), 1e3)
    high = thd.thd_dbc(*tone(third=0.002), 1e3)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_pure_tone_reads_far_below():
    assert thd.thd_dbc(*tone(), 1e3) < -200


def test_wrong_tone_frequency_fails():
    with pytest.raises(ValueError):
        thd.thd_dbc(*tone(third=0.01), 1.25e3)


def test_partial_period_fails():
    time, value = tone(third=0.01)
    with pytest.raises(ValueError):
        thd.thd_dbc(time[:-100], value[:-100], 1e3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        thd.read_record(str(tmp_path / "none.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1.0 2.0\nnot a number\n")
    with pytest.raises(ValueError):
        thd.read_record(str(path))


def test_command_prints_the_figure(tmp_path, capsys):
    time, value = tone(third=0.01)
    path = tmp_path / "thd.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert thd.main([str(path), "--freq", "1e3"]) == 0
    assert "thd_dbc = -40.00" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# exact reading on the simulator's own points
# ---------------------------------------------------------------------------
def uneven_tone(third=0.0, second=0.0, offset=0.0):
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 1.2e-3], rng.uniform(0.0, 1.2e-3, 40000))))
    value = (0.4 * np.sin(2 * np.pi * 1e3 * time + 0.3)
             + 0.4 * third * np.sin(2 * np.pi * 3e3 * time + 1.0)
             + 0.4 * second * np.cos(2 * np.pi * 2e3 * time) + offset)
    return time, value


def test_exact_reading_of_third_harmonic():
    amplitude = thd.exact_amplitudes(*uneven_tone(third=1e-4), 1e3, 0.2e-3, 1e-3)
    assert amplitude[0] == pytest.approx(0.4, rel=1e-6)
    assert 20 * np.log10(amplitude[2] / amplitude[0]) == pytest.approx(-80.0, abs=0.01)
    assert amplitude[1] < 1e-9


def test_exact_reading_tells_second_from_third():
    amplitude = thd.exact_amplitudes(*uneven_tone(second=2e-4), 1e3, 0.2e-3, 1e-3)
    assert 20 * np.log10(amplitude[1] / amplitude[0]) == pytest.approx(-73.98, abs=0.01)
    assert amplitude[2] < 1e-9


def test_exact_reading_ignores_offset():
    plain = thd.exact_amplitudes(*uneven_tone(third=1e-3), 1e3, 0.2e-3, 1e-3)
    shifted = thd.exact_amplitudes(*uneven_tone(third=1e-3, offset=1.9), 1e3, 0.2e-3, 1e-3)
    assert np.allclose(plain, shifted, rtol=1e-6, atol=1e-10)


def test_exact_reading_needs_whole_periods():
    with pytest.raises(ValueError):
        thd.exact_amplitudes(*uneven_tone(), 1e3, 0.2e-3, 0.9e-3 + 0.25e-3)


def test_exact_window_beyond_record_fails():
    with pytest.raises(ValueError):
        thd.exact_amplitudes(*uneven_tone(), 1e3, 0.3e-3, 1e-3)


def test_command_reads_difference_of_named_columns(tmp_path, capsys, monkeypatch):
    time, value = uneven_tone(third=1e-4)
    path = tmp_path / "tone.txt"
    with open(path, "w") as handle:
        handle.write(" time v(outp) v(outn)\n")
        np.savetxt(handle, np.column_stack([time, 1.9 + value / 2, 1.9 - value / 2]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main(["tone.txt", "--freq", "1e3", "--start", "0.2e-3", "--length", "1e-3"]) == 0
    out = capsys.readouterr().out
    assert "fundamental_mv = 400.0000" in out
    assert "hd3_dbc = -80.00" in out


def test_names_below_the_first_line_fail(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0.0 1.0\ntime value\n" + "\n".join("%d 1.0" % n for n in range(20)))
    with pytest.raises(ValueError):
        thd.read_record(str(path))
