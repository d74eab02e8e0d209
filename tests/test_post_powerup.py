"""Tests of the power-up figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post_powerup  # noqa: E402
from measure import MeasureError  # noqa: E402
from post_pd import HBT_NETS  # noqa: E402

RISE_S = 300e-9
SPAN_S = 425e-9


def ramp_wave(settled_s=350e-9):
    """Every net rises with VCC over RISE_S; vb_ref and vos_n reach their levels at settled_s."""
    t = np.linspace(0, SPAN_S, 8501)
    ramp = np.clip(t / RISE_S, 0, 1)
    wave = {"time": t, "vcc": 2.625 * ramp, "vcc_i": 2.6 * ramp, "iref": 0.75 * ramp}
    late = np.clip(t / settled_s, 0, 1)
    wave["vb_ref"] = 2.1 * late
    wave["vos_n"] = 1.9 * late
    for name in HBT_NETS:
        wave[name] = 1.0 * ramp
    return wave


def write_wrdata(path, wave, names):
    columns = []
    for name in names:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def run_post(tmp_path, monkeypatch, wave, names=post_powerup.VECTORS):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / "powerup.txt", wave, names)
    post_powerup.main()


def figures(printed):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_settled_times_and_the_peak(tmp_path, monkeypatch, capsys):
    wave = ramp_wave()
    t = wave["time"]
    # the quad's collectors 1.7 V over ea for 2 ns as the ramp ends
    wave["col_p"] = np.where((t > 290e-9) & (t < 292e-9), wave["ea"] + 1.7, wave["col_p"])
    run_post(tmp_path, monkeypatch, wave)
    printed = figures(capsys.readouterr().out)
    assert printed["vce_max_v"] == pytest.approx(1.7)
    assert printed["vb_ref_settled_ns"] == pytest.approx(348.3, abs=0.5)
    assert printed["vcc_i_settled_ns"] == pytest.approx(298.8, abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_device_in_either_order(tmp_path, monkeypatch, capsys, order):
    wave = ramp_wave()
    t = wave["time"]
    bump = (t > 100e-9) & (t < 101e-9)
    levels = {"ca": 1.9, "fc": 1.6} if order > 0 else {"ca": 1.6, "fc": 1.9}
    for net, level in levels.items():
        wave[net] = np.where(bump, wave[net] + level, wave[net])
    run_post(tmp_path, monkeypatch, wave)
    printed = capsys.readouterr().out
    assert figures(printed)["vce_max_v"] == pytest.approx(1.9)
    assert ("replica_25" if order > 0 else "follower_p") in printed


@pytest.mark.parametrize("settled_s", [380e-9, 600e-9])
def test_a_record_that_ends_before_the_bias_holds_fails(tmp_path, monkeypatch, settled_s):
    with pytest.raises(MeasureError, match="not held"):
        run_post(tmp_path, monkeypatch, ramp_wave(settled_s=settled_s))


def test_a_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="cannot read"):
        post_powerup.main()


def test_a_record_short_of_columns_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run_post(tmp_path, monkeypatch, ramp_wave(), post_powerup.VECTORS[:-2])


def test_a_garbled_record_fails(tmp_path, monkeypatch):
    wave = ramp_wave()
    wave["vb_ref"][1000] = np.nan
    with pytest.raises(MeasureError):
        run_post(tmp_path, monkeypatch, wave)
