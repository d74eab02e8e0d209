"""flatness bench figures"""

import measure
import postlib

# the deck's foreach words and the input frequencies they name
INPUTS = {word: float(word) for word in "10e9 10.5e9 11e9 11.5e9 12e9 12.5e9 13e9 13.5e9 14e9".split()}


def main():
    sense_ref = measure.read_values(postlib.run_dir() / "flatness_op.txt", ["sense_ref"])["sense_ref"]
    pout = []
    for word, fin in INPUTS.items():
        print(f"post_flatness: input at {fin / 1e9:g} GHz")
        wave = postlib.read(f"flatness_{word}", ["out_p", "out_n", "sense_a", "sense_b"])
        t = wave["time"]
        postlib.locked_from(t, wave["sense_a"], wave["sense_b"], sense_ref, fin)
        h1, h2 = postlib.output_harmonics(t, wave["out_p"], wave["out_n"], fin)
        pout.append(measure.power_dbm(h2, 100.0))
        postlib.emit(f"pout_{2 * fin / 1e9:.0f}ghz_dbm", pout[-1])
    postlib.emit("ripple_db", max(pout) - min(pout))


if __name__ == "__main__":
    main()
