"""Power-down bench figures: entry, wake, collector-emitter peaks"""

import sys

import numpy as np

import measure
import postlib
from post_rf import DEVICES

# HBT nets in the order both decks write them, after the bench's own vectors
HBT_NETS = ["col_p", "col_n", "vb_gm", "ea", "eb",
            "egp1", "egp2", "egp3", "egp4", "egn1", "egn2", "egn3", "egn4",
            "ca", "cb", "er", "ep", "en", "n1", "eg", "fc"]
ENTRY_VECTORS = ["pd", "out_p", "out_n", "vos_n", "vb_ref", "vcc_i", "i_vcc"] + HBT_NETS
WAKE_VECTORS = ["pd", "sense_a", "sense_b", "vos_n", "vb_ref", "vcc_i", "vbn", "hold_b",
                "vbp", "vbr", "stage1", "feed", "vbd", "i_vcc"] + HBT_NETS

# PD current is read 100 ns after PD rises, over one measuring window
CURRENT_DELAY_S = 100e-9

# a bias line counts as settled within 10 mV of its level in the last window
SETTLED_V = 0.010


def edge_time(wave, edge):
    """Time at which PD crosses half its high level on the given edge."""
    pd = wave["pd"]
    high = float(np.max(pd))
    if high < 0.5:
        raise measure.MeasureError(f"PD never rises above 0.5 V (largest {high:.3g} V)")
    return measure.crossing_time(wave["time"], pd, high / 2, edge)


def vce_peak(wave, t_from):
    """Device and value of the largest collector-emitter voltage of any HBT after t_from."""
    collectors = {name: wave[c] for name, (c, e) in DEVICES.items()}
    emitters = {name: wave[e] for name, (c, e) in DEVICES.items()}
    return measure.vce_max(wave["time"], collectors, emitters, t_from)


def settle_time(t, v, t_from):
    """Time after t_from from which v stays within SETTLED_V of its last window's level."""
    final = postlib.window_mean(t, v, t[-1])
    after = t >= t_from
    outside = np.flatnonzero(after & (np.abs(v - final) > SETTLED_V))
    if outside.size == 0:
        raise measure.MeasureError(f"the line never left {SETTLED_V * 1e3:.0f} mV of its level: no wake seen")
    if outside[-1] + 1 >= t.size or t[-1] - t[outside[-1] + 1] < postlib.WINDOW_PERIODS / postlib.FIN_HZ:
        raise measure.MeasureError("the line has not settled one window before the end of the record")
    return float(t[outside[-1] + 1] - t_from)


def wake_time(wave, sense_ref):
    """Time from PD falling until the loop holds lock; the error must leave the band first."""
    t = wave["time"]
    t_wake = edge_time(wave, "fall")
    error = wave["sense_a"] - wave["sense_b"] - sense_ref
    _, average = measure.ripple_average(t[t >= t_wake], error[t >= t_wake], 1.0 / postlib.FIN_HZ)
    if np.max(np.abs(average)) <= postlib.LOCK_BAND_V:
        raise measure.MeasureError("the sense error never left the lock band after PD fell: no wake seen")
    after = t >= t_wake
    lock = postlib.locked_from(t[after], wave["sense_a"][after], wave["sense_b"][after], sense_ref)
    return lock - t_wake


def pd_current(wave):
    """Mean VCC current over the measuring window that starts CURRENT_DELAY_S after PD rises."""
    t = wave["time"]
    t_end = edge_time(wave, "rise") + CURRENT_DELAY_S + postlib.WINDOW_PERIODS / postlib.FIN_HZ
    if t_end > t[-1]:
        raise measure.MeasureError(f"the record ends at {t[-1] * 1e9:.1f} ns, before the current window")
    # i(Vcc) is the source's own current, negative while it delivers power
    return -postlib.window_mean(t, wave["i_vcc"], t_end)


def entry(run):
    print("post_pd: reading the entry transient")
    wave = measure.read_wrdata(run / "pd_entry.txt", ENTRY_VECTORS)
    t_pd = edge_time(wave, "rise")
    postlib.emit("current_ua", pd_current(wave) * 1e6)
    h1, h2 = postlib.output_harmonics(wave["time"], wave["out_p"], wave["out_n"])
    postlib.emit("pout_dbm", measure.power_dbm(h2, 100.0))
    worst, vce = vce_peak(wave, t_pd)
    print(f"post_pd: largest VCE from PD rising in {worst}")
    postlib.emit("vce_max_v", vce)


def wake(run):
    print("post_pd: reading the wake transient")
    sense_ref = measure.read_values(run / "pd_wake_op.txt", ["sense_ref"])["sense_ref"]
    wave = measure.read_wrdata(run / "pd_wake.txt", WAKE_VECTORS)
    t = wave["time"]
    t_wake = edge_time(wave, "fall")

    # order of the wake, for the record
    for name in ("vcc_i", "vbn", "vbp", "vbr", "vb_ref", "stage1", "feed", "vbd"):
        try:
            postlib.emit(f"{name}_settled_ns", settle_time(t, wave[name], t_wake) * 1e9)
        except measure.MeasureError as error:
            print(f"post_pd: {name}: {error}")
    hold_b = wave["hold_b"]
    postlib.emit("hold_ns", (measure.crossing_time(t, hold_b, float(np.max(hold_b)) / 2, "rise", t_wake) - t_wake) * 1e9)

    postlib.emit("wake_ns", wake_time(wave, sense_ref) * 1e9)
    worst, vce = vce_peak(wave, t[0])
    print(f"post_pd: largest VCE in power-down and wake in {worst}")
    postlib.emit("vce_max_v", vce)


def main(stem):
    run = postlib.run_dir()
    {"entry": entry, "wake": wake}[stem](run)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("entry", "wake"):
        raise SystemExit("usage: post_pd.py entry|wake")
    main(sys.argv[1])
