"""powerup bench figures"""

import measure
import postlib
from post_pd import HBT_NETS, SETTLED_V, settle_time, vce_peak

VECTORS = ["vcc", "vb_ref", "vos_n", "vcc_i", "iref"] + HBT_NETS

# the lines must hold their levels this long before the record ends, so that the peak lies behind
HELD_S = 50e-9


def main():
    print("post_powerup: reading the transient")
    wave = postlib.read("powerup.txt", VECTORS)
    t = wave["time"]

    for name in ("vcc_i", "iref", "vb_ref", "vos_n"):
        settled = settle_time(t, wave[name], t[0])
        postlib.emit(f"{name}_settled_ns", settled * 1e9)
        if t[-1] - (t[0] + settled) < HELD_S:
            raise measure.MeasureError(f"{name} has not held within {SETTLED_V * 1e3:.0f} mV of its level "
                                       f"for the last {HELD_S * 1e9:.0f} ns of the record")

    worst, vce = vce_peak(wave, t[0])
    print(f"post_powerup: largest VCE in {worst}")
    postlib.emit("vce_max_v", vce)


if __name__ == "__main__":
    main()
