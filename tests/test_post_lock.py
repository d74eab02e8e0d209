"""Tests of the lock figures and the input frequency they are taken at"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post_lock  # noqa: E402
import postlib  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = ".param vdd=2.375\n.param pin_dbm=3.0\n"
TRAILER = ".param vdd=2.375\n.param pin_dbm=3.0\n.end\n"


def write_run(folder, deck_lines, fin=10e9, tau=2e-9):
    """A lock_hi run folder: the deck, its operating point and a settling record at fin."""
    (folder / "run.sp").write_text("lock_hi bench\n" + HEADER + deck_lines + TRAILER)
    (folder / "lock_hi_op.txt").write_text("sense_ref = 0.0\n")

    # settle the sense error with ripple at fin; put 0.3 V peak at 2 fin across the outputs
    t = np.arange(20001) * 1e-12
    error = 0.2 * np.exp(-t / tau) + 0.05 * np.sin(2 * np.pi * fin * t)
    out = 0.15 * np.cos(2 * np.pi * 2 * fin * t)
    vectors = [out, -out, 2.2 + error / 2, 2.2 - error / 2, np.full_like(t, 2.0), np.full_like(t, 2.2)]
    columns = []
    for v in vectors:
        columns += [t, v]
    np.savetxt(folder / "lock_hi.txt", np.column_stack(columns), fmt="%.10e")


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in text.splitlines() if "=" in line)}


def test_figures_taken_at_the_deck_frequency(tmp_path, monkeypatch, capsys):
    # 0.3 V peak across 100 ohm is 0.45 mW; the error leaves the 15 mV band at 2 ns ln(200 / 15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, ".param fin=10e9\n")
    post_lock.main("lock_hi")
    values = figures(capsys.readouterr().out)
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(0.45), abs=0.02)
    assert values["lock_ns"] == pytest.approx(2 * math.log(0.2 / 0.015), abs=0.15)


def test_a_deck_without_the_frequency_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, "* no input frequency\n")
    with pytest.raises(MeasureError, match="fin"):
        post_lock.main("lock_hi")


def test_the_last_top_level_definition_counts(tmp_path, monkeypatch):
    # check the header's line, then the deck's, with one inside a subcircuit and one in .control
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = (".param fin=12e9\n.param fin=14G skew_deg=0\n.subckt x a b\n.param fin=1e9\n.ends x\n"
            ".control\n.param fin=2e9\n.endc\n")
    (tmp_path / "run.sp").write_text("title\n" + HEADER + deck + TRAILER)
    assert postlib.deck_param("fin") == pytest.approx(14e9)


@pytest.mark.parametrize("value", ["{2*fin0}", "10 GHz", "1e10x"])
def test_an_unparsed_frequency_fails(tmp_path, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(f"title\n.param fin={value}\n.end\n")
    with pytest.raises(MeasureError):
        postlib.deck_param("fin")
