"""Tests of the flatness figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post_flatness  # noqa: E402
from measure import MeasureError  # noqa: E402

SENSE_REF_V = 0.004
SPAN_S = 6e-9


def amplitude_v(pout_dbm):
    """Peak differential amplitude that gives pout_dbm in 100 ohm."""
    return math.sqrt(2 * 100.0 * 1e-3 * 10 ** (pout_dbm / 10))


def write_run(folder, pout_dbm, locked=True, skip=None):
    """One locked record a foreach word: a fundamental and a second harmonic of pout_dbm."""
    (folder / "flatness_op.txt").write_text(f"sense_ref = {SENSE_REF_V}\n")
    for (word, fin), power in zip(post_flatness.INPUTS.items(), pout_dbm):
        if word == skip:
            continue
        t = np.linspace(0, SPAN_S, 12001)
        vd = 0.3 * np.cos(2 * np.pi * fin * t) + amplitude_v(power) * np.cos(4 * np.pi * fin * t + 0.4)
        sense_b = np.full_like(t, 1.2)
        # 40 mV of sense error, outside the lock band, when the loop never locks
        sense_a = sense_b + SENSE_REF_V + (0.0 if locked else 0.04)
        columns = []
        for v in (1.5 + vd / 2, 1.5 - vd / 2, sense_a, sense_b):
            columns += [t, v]
        np.savetxt(folder / f"flatness_{word}", np.column_stack(columns))


def run_post(tmp_path, monkeypatch, capsys, pout_dbm, **kwargs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, pout_dbm, **kwargs)
    post_flatness.main()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_each_output_and_the_ripple(tmp_path, monkeypatch, capsys):
    # lowest at 20 GHz, peak at 27 GHz, between the 2 GHz points
    pout = [0.5, 1.2, 1.9, 2.4, 2.8, 3.1, 3.3, 3.4, 3.2]
    printed = run_post(tmp_path, monkeypatch, capsys, pout)
    for ghz, power in zip(range(20, 29), pout):
        assert printed[f"pout_{ghz}ghz_dbm"] == pytest.approx(power, abs=0.01)
    assert printed["ripple_db"] == pytest.approx(2.9, abs=0.01)


def test_ripple_with_the_peak_low_and_the_least_high(tmp_path, monkeypatch, capsys):
    # the same spread in the other order: peak at 21 GHz, lowest at 28 GHz
    pout = [-1.0, -0.2, -0.4, -0.7, -1.1, -1.6, -2.0, -2.5, -2.9]
    printed = run_post(tmp_path, monkeypatch, capsys, pout)
    assert printed["pout_21ghz_dbm"] == pytest.approx(-0.2, abs=0.01)
    assert printed["pout_28ghz_dbm"] == pytest.approx(-2.9, abs=0.01)
    assert printed["ripple_db"] == pytest.approx(2.7, abs=0.01)


def test_a_missing_frequency_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_post(tmp_path, monkeypatch, capsys, [0.0] * 9, skip="13.5e9")


def test_a_garbled_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, [0.0] * 9)
    (tmp_path / "flatness_12e9").write_text("0 0.1 0 0.2 0 x\n")
    with pytest.raises(MeasureError):
        post_flatness.main()


def test_an_unlocked_loop_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_post(tmp_path, monkeypatch, capsys, [0.0] * 9, locked=False)
