# ---------------------------------------------------------------------------
# test_plot_tone.py   the tone plot reads its table or fails
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_tone  # noqa: E402


def test_plot_written(tmp_path):
    time = np.linspace(0, 220e-6, 2001)
    rows = np.column_stack([time, 1.95 + 0.1 * np.sin(2e4 * np.pi * time), 1.95 - 0.1 * np.sin(2e4 * np.pi * time)])
    table = tmp_path / "tone.txt"
    table.write_text("time v(outp) v(outn)\n" + "\n".join(" ".join("%.6e" % x for x in row) for row in rows) + "\n")
    assert plot_tone.main([str(table), str(tmp_path / "tone.png")]) == 0
    assert (tmp_path / "tone.png").stat().st_size > 1000


def test_missing_table_fails(tmp_path):
    assert plot_tone.main([str(tmp_path / "none.txt"), str(tmp_path / "tone.png")]) == 1
    assert not (tmp_path / "tone.png").exists()
