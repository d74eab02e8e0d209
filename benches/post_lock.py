"""Figures of the lock benches (doubler, lock_hi): lock from zero offset and the 24 GHz output"""

import sys

import measure
import postlib


def main(stem):
    print(f"post_lock: reading {stem}")
    fin = postlib.deck_param("fin")
    print(f"post_lock: input at {fin / 1e9:g} GHz from the deck")
    sense_ref = measure.read_values(postlib.run_dir() / f"{stem}_op.txt", ["sense_ref"])["sense_ref"]
    wave = postlib.read(f"{stem}.txt", ["out_p", "out_n", "sense_a", "sense_b", "vos_n", "vb_ref"])
    t = wave["time"]

    # lock from zero offset, the time origin being TEST falling
    lock = postlib.locked_from(t, wave["sense_a"], wave["sense_b"], sense_ref, fin)
    postlib.emit("lock_ns", lock * 1e9)

    h1, h2 = postlib.output_harmonics(t, wave["out_p"], wave["out_n"], fin)
    postlib.emit("pout_dbm", measure.power_dbm(h2, 100.0))
    postlib.emit("vos_v", float((wave["vb_ref"] - wave["vos_n"])[-1]))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: post_lock.py STEM")
    main(sys.argv[1])
