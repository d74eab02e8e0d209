"""testmode bench figures"""

import numpy as np

import measure
import postlib

CODE_BITS = ["code0", "code1", "code2", "code3", "code4", "code5"]
SETTLE_WINDOW_S = 5e-9
FIN_HZ = 12e9


def code_at(wave, t, at, threshold):
    """CODE[5:0] read from the bit waveforms at time at."""
    if at < t[0] or at > t[-1]:
        raise measure.MeasureError(f"code read at {at:.6g} s, outside the record")
    index = np.searchsorted(t, at)
    return sum(int(wave[bit][index] > threshold) << n for n, bit in enumerate(CODE_BITS))


def code_error_lsb(offset_v, code):
    """Distance in LSB from the closed-loop offset to the offset that the code stands for.

    The DAC places code k at (k - 0.5) LSB, and the search keeps a trial bit while the offset is
    not too large, so the search rounds: code k stands for offsets from k - 0.5 to k + 0.5 LSB.
    """
    postlib.dac_code(code)
    return abs(offset_v / postlib.LSB_V - code)


def main():
    print("post_testmode: reading the transient")
    wave = postlib.read("testmode.txt", ["test", "done", "atest", "sense_a", "sense_b", "vos_n", "vb_ref",
                                         "vdac"] + CODE_BITS)
    t = wave["time"]
    logic_high = float(wave["test"].max())
    t_test = measure.crossing_time(t, wave["test"], logic_high / 2, "rise", after=1e-9)

    # closed-loop offset as TEST rises; the drift of vos_n over the 5 ns before shows it settled
    print("post_testmode: closed-loop offset before TEST")
    offset = wave["vb_ref"] - wave["vos_n"]
    vos_closed = postlib.window_mean(t, offset, t_test)
    postlib.emit("vos_closed_mv", vos_closed * 1e3)
    postlib.emit("vos_drift_mv", abs(measure.drift(t, wave["vos_n"], t_test - SETTLE_WINDOW_S, t_test)) * 1e3)
    to_come = measure.settling_tail(t, offset, t_test, SETTLE_WINDOW_S, FIN_HZ, postlib.WINDOW_PERIODS)
    postlib.emit("vos_to_come_lsb", abs(to_come) / postlib.LSB_V)
    postlib.emit("atest_normal_v", postlib.window_mean(t, wave["atest"], t_test))

    # search
    print("post_testmode: search")
    t_done = measure.crossing_time(t, wave["done"], logic_high / 2, "rise", after=t_test)
    postlib.emit("search_ns", (t_done - t_test) * 1e9)
    if t[-1] - t_done < 1e-9:
        raise measure.MeasureError("the record ends less than 1 ns after DONE")
    lag = postlib.window_mean(t, wave["vos_n"] - wave["vdac"], t_done)
    postlib.emit("follower_lag_mv", abs(lag) * 1e3)
    code = code_at(wave, t, t_done + 0.5e-9, logic_high / 2)
    postlib.emit("code_found", code)
    postlib.emit("code_minus_offset_lsb", code - vos_closed / postlib.LSB_V)
    postlib.emit("code_error_lsb", code_error_lsb(vos_closed, code))


if __name__ == "__main__":
    main()
