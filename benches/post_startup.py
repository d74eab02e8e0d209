"""startup bench figures"""

import sys

import measure
import postlib

VECTORS = ["sense_a", "sense_b", "vos_n", "vb_ref"]
RELEASE_S = 2e-9

# A start counts as a false lock when it settles more than 1 mV away from the zero start.
FALSE_LOCK_V = 1e-3


def settled_offset(wave):
    """Offset vb_ref - vos_n averaged over the last measuring window of the record."""
    t = wave["time"]
    return postlib.window_mean(t, wave["vb_ref"] - wave["vos_n"], t[-1])


def startup_time(wave, sense_ref, release=RELEASE_S):
    """Time from the release of the hold until the loop holds lock."""
    t = wave["time"]
    error = wave["sense_a"] - wave["sense_b"] - sense_ref

    # require the hold to have pushed the loop out of lock
    _, average = measure.ripple_average(t[t <= release], error[t <= release], 1.0 / postlib.FIN_HZ)
    if abs(average[-1]) <= postlib.LOCK_BAND_V:
        raise measure.MeasureError(
            f"the sense error is {average[-1] * 1e3:.1f} mV at the release, inside the lock band: the hold did not rail the loop")

    return postlib.locked_from(t, wave["sense_a"], wave["sense_b"], sense_ref, t_start=release) - release


def offset_shift(offset, reference):
    """Settled offset against the zero start's; a false lock lies more than FALSE_LOCK_V away."""
    shift = offset - reference
    if abs(shift) > FALSE_LOCK_V:
        raise measure.MeasureError(
            f"settled {shift * 1e3:+.1f} mV away from the zero start's offset of {reference * 1e3:.1f} mV: false lock")
    return shift


def main():
    sense_ref = measure.read_values(postlib.run_dir() / "startup_op.txt", ["sense_ref"])["sense_ref"]

    # reference start from zero offset
    print("post_startup: zero start")
    zero = postlib.read("startup_zero", VECTORS)
    lock = postlib.locked_from(zero["time"], zero["sense_a"], zero["sense_b"], sense_ref)
    postlib.emit("lock_zero_ns", lock * 1e9)
    reference = settled_offset(zero)
    postlib.emit("vos_zero_mv", reference * 1e3)

    # start from the rail
    print("post_startup: rail start")
    wave = postlib.read("startup_rail", VECTORS)
    try:
        postlib.emit("startup_ns", startup_time(wave, sense_ref) * 1e9)
        postlib.emit("vos_shift_mv", offset_shift(settled_offset(wave), reference) * 1e3)
    except measure.MeasureError as error:
        print(f"startup: FAILED, {error}")
        raise SystemExit("post_startup: no lock from the rail") from None


if __name__ == "__main__":
    main()
