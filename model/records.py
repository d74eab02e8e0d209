"""Model records outside CI"""

import csv
import math
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from . import bench, conversion, extract, sims, transient  # noqa: E402

DRIVES_DBM = np.arange(-10.0, 6.5, 1.0)
INPUT_HZ = np.linspace(10e9, 14e9, 17)
PAIR_OFFSETS_MV = np.linspace(0, 10, 11)
SKEWS_DEG = np.linspace(0, 10, 11)
LOCK_DRIVES_DBM = np.arange(-10.0, 6.5, 2.0)
SPEC_DRIVES_DBM = (min(bench.DRIVES_DBM), max(bench.DRIVES_DBM))  # the specification's drive range
GM_INSTANCES = 4


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"records: wrote {path}")


def plot(path, x, series, xlabel, ylabel, title, markers=None):
    figure, axes = plt.subplots(figsize=(6, 4))
    for label, y in series.items():
        axes.plot(x, y, label=label)
    for label, (mx, my) in (markers or {}).items():
        axes.plot(mx, my, "o", label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    if len(series) + len(markers or {}) > 1:
        axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"records: wrote {path}")


class Doubler:
    """The model with its parameters from one set of block simulations."""

    def __init__(self, params, core, tank, locked_offset, temp_c):
        op = params["op"]
        amplitude = sims.source_amplitude(bench.REFERENCE_DBM)
        self.params = params
        self.tank = tank
        self.vt = conversion.thermal_voltage(temp_c)
        self.degeneration = params["degeneration_ohm"]
        self.dc = op["collector_dc"] / 2
        self.gm_ratio = core["gm_base"] / amplitude
        self.quad_ratio = core["drive"] / amplitude
        self.shift = core["shift"]
        self.quad_offset_shift = core["offset"] - locked_offset
        self.replica_switching = params["switching_v"]
        self.sense_scale = (op["vcc_op"] - op["sense_b"]) / 0.75
        self.replica_ratio = self._fit_replica_ratio()

    def _fit_replica_ratio(self):
        """Replica drive against source amplitude, from the nulls that the sweeps found."""
        drives = [key for key in self.params["null"] if key != "none"]

        def cost(ratio):
            return sum((transient.replica_null(ratio * sims.source_amplitude(float(key)), self.replica_switching)
                        - self.params["null"][key]) ** 2 for key in drives)

        result = optimize.minimize_scalar(cost, bounds=(0.1, 2.0), method="bounded")
        return float(result.x)

    def core(self, pin_dbm):
        amplitude = sims.source_amplitude(pin_dbm)
        theta = conversion.phase_grid()
        # four degenerated instances a side share the tail current
        tail = GM_INSTANCES * conversion.gm_current(theta, self.gm_ratio * amplitude, self.dc / GM_INSTANCES,
                                                    self.degeneration, self.vt)
        null = transient.replica_null(self.replica_ratio * amplitude, self.replica_switching)
        return {
            "dc": conversion.fourier(tail, 0).real,
            "peak": abs(conversion.fourier(tail, 1)),
            "drive": self.quad_ratio * amplitude,
            "offset": null + self.quad_offset_shift,
            "shift": self.shift,
        }

    def current(self, pin_dbm, pair_offsets=(0.0, 0.0), skew=0.0):
        core = self.core(pin_dbm)
        theta = conversion.phase_grid()
        return conversion.output_current(theta, core["dc"], core["peak"], core["drive"], core["offset"],
                                         self.params["quad_switching_v"], core["shift"], pair_offsets, skew)

    def output(self, pin_dbm, output_hz=bench.OUTPUT_HZ, **kwargs):
        current = self.current(pin_dbm, **kwargs)
        harmonics = []
        for k in (1, 2):
            frequency = output_hz * k / 2
            impedance = extract.at_frequency(self.tank["frequency"], self.tank["impedance"], frequency)
            gain = extract.at_frequency(self.tank["frequency"], self.tank["buffer_gain"], frequency)
            harmonics.append(2 * abs(conversion.fourier(current, k)) * abs(impedance) * abs(gain))
        return harmonics


def main(signoff_folder, out_folder):
    start = time.process_time()
    folder = Path(signoff_folder)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    runner = sims.Runner(out / "sims", folder / "header.spice", folder / "cells.spice")
    temp_c = float(next(line.split()[1] for line in (folder / "header.spice").read_text().splitlines()
                        if line.lower().startswith(".temp")))

    # fit at the corner of the folder
    print("records: fitting the model to its block simulations")
    params = bench.fit(runner)
    null = params["null"][f"{bench.REFERENCE_DBM:+g}"]
    locked = sims.run_locked(runner, bench.REFERENCE_DBM, null, params["op"]["offset_null"])
    tank = sims.run_tank(runner, null)
    core = extract.core_drive(locked, params["degeneration_ohm"])
    impedance = extract.at_frequency(tank["frequency"], tank["impedance"], bench.OUTPUT_HZ)
    buffer_gain = extract.at_frequency(tank["frequency"], tank["buffer_gain"], bench.OUTPUT_HZ)
    params["quad_switching_v"], _ = bench.fit_quad_switching(
        params, [f"{pin:+g}" for pin in bench.DRIVES_DBM if pin != bench.REFERENCE_DBM], impedance, buffer_gain)
    _, h2 = extract.output_harmonics(locked)
    transistor_dbm = extract.power_dbm(h2)
    model = Doubler(params, core, tank, null, temp_c)
    print(f"records: 0 dBm, transistors {transistor_dbm:.2f} dBm, model {extract.power_dbm(model.output(0.0)[1]):.2f} dBm")
    print(f"records: replica drive ratio {model.replica_ratio:.3f}, quad ratio {model.quad_ratio:.3f}, "
          f"gm ratio {model.gm_ratio:.3f}")

    # transistor points at the other drives, from the held-offset sweeps at the null
    marker_x, marker_y = [bench.REFERENCE_DBM], [transistor_dbm]
    for key, sweep in params["sweeps"].items():
        if float(key) == bench.REFERENCE_DBM:
            continue
        levels = [extract.power_dbm(extract.output_harmonics(sweep["wave"], periods=bench.FIT_PERIODS, t_end=end)[1])
                  for end in sweep["ends"]]
        marker_x.append(float(key))
        marker_y.append(float(np.interp(params["null"][key], sweep["offsets"], levels)))
        print(f"records: {float(key):+g} dBm, transistors {marker_y[-1]:.2f} dBm, "
              f"model {extract.power_dbm(model.output(float(key))[1]):.2f} dBm")

    # conversion against drive
    rows = []
    for pin in DRIVES_DBM:
        h1, h2 = model.output(pin)
        core_at = model.core(pin)
        rows.append([pin, extract.power_dbm(h2), extract.power_dbm(h2) - pin, core_at["offset"] * 1e3,
                     core_at["peak"] * 1e3])
    write_csv(out / "conversion.csv", ["pin_dbm", "pout_dbm", "gain_db", "quad_offset_mv", "tail_peak_ma"], rows)
    write_csv(out / "drive_sweep.csv", ["pin_dbm", "pout_dbm"], [row[:2] for row in rows])
    plot(out / "conversion.png", DRIVES_DBM, {"model": [row[1] for row in rows]}, "input power (dBm)",
         "24 GHz output (dBm)", "Output against drive, 12 GHz input",
         {"transistors, offset held at the sense null": (marker_x, marker_y)})

    # output across the band
    rows = []
    for f_in in INPUT_HZ:
        _, h2 = model.output(bench.REFERENCE_DBM, output_hz=2 * f_in)
        rows.append([2 * f_in / 1e9, extract.power_dbm(h2)])
    write_csv(out / "band.csv", ["output_ghz", "pout_dbm"], rows)
    plot(out / "band.png", [row[0] for row in rows], {"model": [row[1] for row in rows]}, "output frequency (GHz)",
         "output (dBm)", "Output across the band, 0 dBm input, drive ratios held at 12 GHz")

    # rejection against pair offset and input skew
    rows = []
    for offset_mv in PAIR_OFFSETS_MV:
        h1, h2 = model.output(bench.REFERENCE_DBM, pair_offsets=(offset_mv * 1e-3, 0.0))
        rows.append([offset_mv, 20 * math.log10(h2 / max(h1, 1e-15))])
    write_csv(out / "rejection_offset.csv", ["pair_offset_mv", "rejection_db"], rows)
    rejection_offset = rows
    rows = []
    for skew in SKEWS_DEG:
        h1, h2 = model.output(bench.REFERENCE_DBM, skew=math.radians(skew))
        rows.append([skew, 20 * math.log10(h2 / max(h1, 1e-15))])
    write_csv(out / "rejection_skew.csv", ["skew_deg", "rejection_db"], rows)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4))
    left.plot([r[0] for r in rejection_offset[1:]], [r[1] for r in rejection_offset[1:]])
    left.set_xlabel("V_BE offset of one quad pair (mV)")
    left.set_ylabel("fundamental rejection (dB)")
    right.plot([r[0] for r in rows[1:]], [r[1] for r in rows[1:]])
    right.set_xlabel("in_n off anti-phase (degrees)")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    figure.suptitle("Rejection at 0 dBm input (model)")
    figure.tight_layout()
    figure.savefig(out / "rejection.png", dpi=110)
    plt.close(figure)
    print(f"records: wrote {out / 'rejection.png'}")

    # lock time against drive
    # A drive whose run ends unlocked is written as such, with no time; one in the
    # specification's drive range fails the records.
    rows = []
    amplifier = params["amplifier"]["none"]
    for pin in LOCK_DRIVES_DBM:
        drive = model.replica_ratio * sims.source_amplitude(pin)
        try:
            lock = transient.lock_time(amplifier, params["slew_a"], params["load"], params["shape"], drive,
                                       model.replica_switching, model.sense_scale)
        except conversion.ModelError as error:
            if SPEC_DRIVES_DBM[0] <= pin <= SPEC_DRIVES_DBM[1]:
                raise conversion.ModelError(f"lock at {pin:+g} dBm: {error}") from error
            rows.append([pin, "unlocked"])
            print(f"records: lock at {pin:+g} dBm, outside the specification's drive range: {error}")
            continue
        rows.append([pin, lock * 1e9])
        print(f"records: lock at {pin:+g} dBm in {lock * 1e9:.1f} ns")
    write_csv(out / "lock.csv", ["pin_dbm", "lock_ns"], rows)
    locked = [row for row in rows if row[1] != "unlocked"]
    plot(out / "lock.png", [row[0] for row in locked], {"model": [row[1] for row in locked]}, "input power (dBm)",
         "lock from zero offset to 10 mV (ns)", "Lock time against drive (model)")
    print(f"records: {runner.cpu_s:.0f} s of simulation, {time.process_time() - start:.0f} s of model CPU")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python -m model.records SIGNOFF_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (sims.SimulationError, conversion.ModelError) as error:
        print(f"records: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
