"""cg bench figures"""

import measure
import postlib

STEPS = ["-4", "-2", "0", "2", "4"]
OPEN_WINDOW_S = 10e-9


def main():
    closed = measure.read_values(postlib.run_dir() / "cg_closed.txt", ["sense_ref", "code_closed"])
    wave = postlib.read("cg_closed", ["out_p", "out_n", "sense_a", "sense_b", "vos_n", "vb_ref"])
    t = wave["time"]
    postlib.locked_from(t, wave["sense_a"], wave["sense_b"], closed["sense_ref"])
    h1, h2 = postlib.output_harmonics(t, wave["out_p"], wave["out_n"])
    pout_closed = measure.power_dbm(h2, 100.0)
    postlib.emit("pout_closed_dbm", pout_closed)
    postlib.emit("code_closed", closed["code_closed"])

    codes, pout = [], []
    for step in STEPS:
        code = measure.read_values(postlib.run_dir() / f"cg_code_{step}", ["code"])["code"]
        wave = postlib.read(f"cg_open_{step}", ["out_p", "out_n", "vos_n", "vb_ref"])
        t = wave["time"]
        h1, h2 = postlib.output_harmonics(t, wave["out_p"], wave["out_n"])
        offset = wave["vb_ref"] - wave["vos_n"]
        codes.append(code)
        pout.append(measure.power_dbm(h2, 100.0))
        tag = f"code_{int(code)}"
        postlib.emit(f"pout_{tag}_dbm", pout[-1])
        postlib.emit(f"vos_{tag}_mv", offset[-1] * 1e3)
        postlib.emit(f"drift_{tag}_mv", measure.drift(t, offset, t[-1] - OPEN_WINDOW_S, t[-1]) * 1e3)

    code_best, pout_best = measure.best_point(codes, pout)
    postlib.emit("code_best", code_best)
    postlib.emit("loss_raw_db", pout_best - pout_closed)

    # The closed loop sits between the sweep's 2 LSB points and can beat its best by a few
    # hundredths of a dB; it is then no distance below the best.
    postlib.emit("loss_db", postlib.shortfall_db(pout_best, pout_closed))


if __name__ == "__main__":
    main()
