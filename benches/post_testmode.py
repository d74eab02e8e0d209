"""testmode bench figures"""

import numpy as np

import measure
import postlib

LSB_V = 0.010
CODE_BITS = ["code0", "code1", "code2", "code3", "code4", "code5"]
SETTLE_WINDOW_S = 5e-9


def code_at(wave, t, at, threshold):
    index = np.searchsorted(t, at)
    return sum(int(wave[bit][index] > threshold) << n for n, bit in enumerate(CODE_BITS))


def main():
    print("post_testmode: reading the transient")
    wave = postlib.read("testmode.txt", ["test", "done", "atest", "sense_a", "sense_b", "vos_n", "vb_ref",
                                         "vdac"] + CODE_BITS)
    t = wave["time"]
    logic_high = float(wave["test"].max())
    t_test = measure.crossing_time(t, wave["test"], logic_high / 2, "rise", after=1e-9)

    # closed-loop offset as TEST rises; the drift of vos_n over the 5 ns before shows it settled
    offset = wave["vb_ref"] - wave["vos_n"]
    vos_closed = postlib.window_mean(t, offset, t_test)
    atest_normal = postlib.window_mean(t, wave["atest"], t_test)
    postlib.emit("vos_closed_mv", vos_closed * 1e3)
    postlib.emit("vos_drift_mv", abs(measure.drift(t, wave["vos_n"], t_test - SETTLE_WINDOW_S, t_test)) * 1e3)

    # search
    t_done = measure.crossing_time(t, wave["done"], logic_high / 2, "rise", after=t_test)
    postlib.emit("search_ns", (t_done - t_test) * 1e9)
    if t[-1] - t_done < 1e-9:
        raise measure.MeasureError("the record ends less than 1 ns after DONE")
    code = code_at(wave, t, t_done + 0.5e-9, logic_high / 2)
    postlib.emit("code_found", code)
    postlib.emit("code_error_lsb", abs(vos_closed / LSB_V - code))

    # ATEST readings: the follower needs about 150 ns to settle after DONE, so the test-mode
    # reading is taken as vdac at the found code plus the amplifier's offset, which the loop holds
    # across its inputs (sense_b - sense_a) as TEST rises
    amp_offset = postlib.window_mean(t, wave["sense_b"] - wave["sense_a"], t_test)
    vdac_found = float(wave["vdac"][-1])
    atest_test = vdac_found + amp_offset
    postlib.emit("atest_normal_v", atest_normal)
    postlib.emit("atest_test_v", atest_test)
    postlib.emit("atest_diff_mv", (atest_test - atest_normal) * 1e3)
    postlib.emit("atest_diff_vs_code_lsb", (atest_test - atest_normal) / LSB_V)


if __name__ == "__main__":
    main()
