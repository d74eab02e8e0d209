"""Datasheet plots from sign-off and start-up run folders"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

plt.rcParams.update({"axes.titlesize": 10, "axes.labelsize": 9, "xtick.labelsize": 8, "ytick.labelsize": 8})
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import postlib  # noqa: E402
from results_table import EXTRACTED_MARK  # noqa: E402

CAPTIONS = "datasheet_plots.rst"
SIZE_IN = (6.0, 4.0)
DPI = 100
MAX_BYTES = 60_000
FLATNESS_CORNERS = ["tt", "slow_hot", "fast_cold"]
CG_DRIVES_DBM = [-6, 0, 3]
STARTUP_CORNER = "tt"
RELEASE_S = 2e-9
LIMIT_STYLE = {"color": "0.4", "linestyle": "--", "linewidth": 1}


class PlotError(RuntimeError):
    """An input of a plot is missing or cannot be read."""


# run folders and their provenance

class Run:
    """One run of one bench at one corner, inside a run folder."""

    def __init__(self, root, folder):
        self.root = root
        self.folder = folder

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        return path

    def figures(self):
        return read_figures(self.file("post.log"))

    def extracted(self):
        return EXTRACTED_MARK in self.file("cells.spice").read_text()


def read_commit(root):
    """The commit that a run folder was made from, as its make target stamped it."""
    path = Path(root) / "commit"
    try:
        text = path.read_text().strip()
    except OSError:
        raise PlotError(f"{path} is missing: stamp the folder with `git describe --always --dirty`") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", text):
        raise PlotError(f"{path} does not hold a commit: {text[:40]!r}")
    return text


def find_run(roots, bench, name):
    """The run folder spec/BENCH/NAME in exactly one of the roots."""
    found = [Run(root, Path(root) / "spec" / bench / name) for root in roots]
    found = [run for run in found if run.folder.is_dir()]
    if not found:
        raise PlotError(f"no run folder spec/{bench}/{name} in {', '.join(str(root) for root in roots)}")
    if len(found) > 1:
        raise PlotError(f"spec/{bench}/{name} is in more than one run folder: "
                        f"{', '.join(str(run.root) for run in found)}")
    return found[0]


def find_samples(roots, bench, corner):
    """The mismatch samples of a bench at a corner, in sample order."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    samples = {}
    for root in roots:
        folder = Path(root) / "spec" / bench
        if not folder.is_dir():
            continue
        for entry in folder.iterdir():
            match = pattern.fullmatch(entry.name)
            if match:
                number = int(match.group(1))
                if number in samples:
                    raise PlotError(f"sample {number} of {bench} at {corner} is in more than one run folder")
                samples[number] = Run(root, entry)
    if not samples:
        raise PlotError(f"no mismatch samples of {bench} at {corner} in {', '.join(str(root) for root in roots)}")
    return [samples[number] for number in sorted(samples)]


def read_figures(path):
    """The figures 'name = number' that a post script printed; its other lines are progress."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if "=" not in line:
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}:{line_number}: not 'name = number': {line.strip()!r}")
        if match.group(1) in figures:
            raise PlotError(f"{path}:{line_number}: {match.group(1)} is printed twice")
        figures[match.group(1)] = value
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where} printed no {name}")
    return figures[name]


def provenance(runs):
    """Commit, folder and netlist of the runs behind one plot."""
    roots = sorted({run.root for run in runs}, key=str)
    kinds = {run.extracted() for run in runs}
    if len(kinds) > 1:
        raise PlotError(f"the runs in {', '.join(str(root) for root in roots)} mix the extracted core and the schematic")
    netlist = ("the extracted doubler core with the other blocks as schematics" if kinds.pop()
               else "schematics only")
    folders = " and ".join(f"{root} at commit {read_commit(root)}" for root in roots)
    return f"Runs in {folders}, simulated on {netlist}."


# data of each plot

def flatness_curve(figures, where):
    """Output frequencies in GHz and output power in dBm from the flatness figures."""
    points = []
    for name, value in figures.items():
        match = re.fullmatch(r"pout_(\d+)ghz_dbm", name)
        if match:
            points.append((float(match.group(1)), value))
    if len(points) < 3:
        raise PlotError(f"{where} printed {len(points)} output powers, the band needs at least 3")
    points.sort()
    return np.array([f for f, _ in points]), np.array([p for _, p in points])


def read_model_curve(path):
    """Drive and output power in dBm from the model's CSV (header pin_dbm,pout_dbm)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or [word.strip() for word in lines[0].split(",")] != ["pin_dbm", "pout_dbm"]:
        raise PlotError(f"{path}: the first line must be 'pin_dbm,pout_dbm'")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{line_number}: not two numbers: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the drive must rise from row to row")
    return data[:, 0], data[:, 1]


def averaged(t, v):
    """Ripple-averaged waveform over one input period, for plots of the loop."""
    return measure.ripple_average(t, v, 1.0 / postlib.FIN_HZ)


def sense_reference(run, stem):
    values = measure.read_values(run.file(f"{stem}_op.txt"), ["sense_ref"])
    return values["sense_ref"]


# plots

def new_axes():
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.grid(True, linewidth=0.5, alpha=0.5)
    return fig, ax


def plot_flatness(roots):
    fig, ax = new_axes()
    runs = []
    for corner in FLATNESS_CORNERS:
        run = find_run(roots, "flatness", corner)
        f, p = flatness_curve(run.figures(), run.folder / "post.log")
        ax.plot(f, p, marker="o", label=corner)
        runs.append(run)
    ax.axhline(-3, **LIMIT_STYLE, label="output limit")
    ax.set_xlabel("Output frequency (GHz)")
    ax.set_ylabel("Output power (dBm)")
    ax.set_title("Output across the band at 0 dBm input (flatness bench)")
    ax.legend(fontsize=8)
    return fig, runs, "Output power at twice the input frequency, 0 dBm input, into 100 ohm differential."


def plot_drive(roots, model):
    fig, ax = new_axes()
    runs, drive, pout = [], [], []
    for pin in CG_DRIVES_DBM:
        run = find_run(roots, "cg", f"tt_pin_dbm_{pin}")
        drive.append(pin)
        pout.append(figure(run.figures(), "pout_closed_dbm", run.folder / "post.log"))
        runs.append(run)
    ax.plot(drive, pout, marker="o", linestyle="none", label="transistors, closed loop (cg bench)")
    if model is not None:
        model_drive, model_pout = read_model_curve(model)
        ax.plot(model_drive, model_pout, label="model")
    ax.set_xlabel("Input power (dBm)")
    ax.set_ylabel("Output power at 24 GHz (dBm)")
    ax.set_title("Output against drive at tt (cg bench, closed loop)")
    ax.set_xlim(-11, 7)
    ax.legend(fontsize=8)
    text = "Output power at 24 GHz against input power at 12 GHz, typical corner."
    text += f" The model's curve is read from {model}." if model is not None else " No model curve is drawn."
    return fig, runs, text


def plot_rejection(roots):
    fig, ax = new_axes()
    runs = find_samples(roots, "rf", "tt")
    rejection = [figure(run.figures(), "rejection_db", run.folder / "post.log") for run in runs]
    numbers = [int(run.folder.name.rsplit("_", 1)[1]) for run in runs]
    ax.bar(numbers, rejection, color="tab:blue")
    ax.axhline(30, **LIMIT_STYLE, label="limit")
    ax.set_xticks(numbers)
    ax.set_xlabel("Mismatch sample")
    ax.set_ylabel("Fundamental rejection (dB)")
    ax.set_title("Rejection over mismatch samples at tt, 0 dBm input (rf bench)")
    ax.legend(fontsize=8)
    return fig, runs, f"Fundamental rejection of {len(runs)} mismatch samples with no trim, typical corner."


def plot_lock(roots):
    run = find_run(roots, "doubler", "tt")
    wave = measure.read_wrdata(run.file("doubler.txt"), ["out_p", "out_n", "sense_a", "sense_b", "vos_n", "vb_ref"])
    t = wave["time"]
    t_mid, offset = averaged(t, wave["vb_ref"] - wave["vos_n"])
    _, error = averaged(t, wave["sense_a"] - wave["sense_b"] - sense_reference(run, "doubler"))
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    top.plot(t_mid * 1e9, offset * 1e3)
    top.set_ylabel("Offset (mV)")
    top.set_title("Lock from zero offset at tt, 0 dBm input (doubler bench)")
    bottom.plot(t_mid * 1e9, error * 1e3)
    for level in (-postlib.LOCK_BAND_V, postlib.LOCK_BAND_V):
        bottom.axhline(level * 1e3, **LIMIT_STYLE)
    bottom.set_ylabel("Sense error (mV)")
    bottom.set_xlabel("Time from TEST falling (ns)")
    lock_ns = figure(run.figures(), "lock_ns", run.folder / "post.log")
    for ax in (top, bottom):
        ax.axvline(lock_ns, color="tab:red", linewidth=1)
        ax.grid(True, linewidth=0.5, alpha=0.5)
    top.text(lock_ns, top.get_ylim()[0], f" lock {lock_ns:.1f} ns", color="tab:red", va="bottom", fontsize=8)
    text = ("Offset vb_ref - vos_n and the replica's sense error, averaged over one input period, "
            f"with the lock band of +/-{postlib.LOCK_BAND_V * 1e3:.0f} mV.")
    return fig, [run], text


def plot_startup(roots):
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE_IN, dpi=DPI)
    runs = []
    for ax, (drive, label) in zip(axes, [("1.0", "0 dBm input"), ("0.0", "no input")]):
        for rail, start in [("1.0", "high"), ("0.0", "low")]:
            run = find_run(roots, "startup", f"{STARTUP_CORNER}_drive_{drive}_rail_{rail}")
            wave = measure.read_wrdata(run.file("startup_rail"), ["sense_a", "sense_b", "vos_n", "vb_ref"])
            t_mid, offset = averaged(wave["time"], wave["vb_ref"] - wave["vos_n"])
            lock_ns = figure(run.figures(), "startup_ns", run.folder / "post.log")
            ax.plot((t_mid - RELEASE_S) * 1e9, offset * 1e3, label=f"{start}, lock {lock_ns:.0f} ns")
            runs.append(run)

        # the zero start of the high-rail run, for the settled offset
        wave = measure.read_wrdata(runs[-2].file("startup_zero"), ["sense_a", "sense_b", "vos_n", "vb_ref"])
        t_mid, offset = averaged(wave["time"], wave["vb_ref"] - wave["vos_n"])
        lock_ns = figure(runs[-2].figures(), "lock_zero_ns", runs[-2].folder / "post.log")
        ax.plot(t_mid * 1e9, offset * 1e3, ":", label=f"zero, lock {lock_ns:.0f} ns")

        ax.set_title(label, fontsize=10)
        ax.set_xlabel("Time from release (ns)")
        ax.grid(True, linewidth=0.5, alpha=0.5)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("Offset vb_ref - vos_n (mV)")
    fig.suptitle(f"Start-up from either rail at {STARTUP_CORNER} (startup bench)")
    text = ("Offset after vos_n is released from VCC (high) and from ground (low), against the start "
            "from zero offset, averaged over one input period.")
    return fig, runs, text


# output

def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over the {MAX_BYTES} allowed")
    print(f"plot_datasheet: wrote {path} ({size // 1000} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="run folders (signoff run or sim --out)")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent, help="folder for the plots")
    model = parser.add_mutually_exclusive_group(required=True)
    model.add_argument("--model", type=Path, help="the model's drive sweep, CSV with pin_dbm,pout_dbm")
    model.add_argument("--no-model", action="store_true", help="draw the output against drive without the model")
    args = parser.parse_args(argv)
    for root in args.runs:
        if not (root / "spec").is_dir():
            raise PlotError(f"{root} holds no spec folder of a signoff run")

    plots = [
        ("output_flatness.png", lambda: plot_flatness(args.runs)),
        ("output_drive.png", lambda: plot_drive(args.runs, args.model)),
        ("rejection_samples.png", lambda: plot_rejection(args.runs)),
        ("lock_transient.png", lambda: plot_lock(args.runs)),
        ("startup_transient.png", lambda: plot_startup(args.runs)),
    ]
    captions = [".. generated by doc/plot_datasheet.py from the run folders below, do not edit by hand", ""]
    for name, make in plots:
        print(f"plot_datasheet: {name}")
        fig, runs, text = make()
        save(fig, args.out / name)
        captions += [f".. figure:: {name}", "", f"   {text} {provenance(runs)}", ""]
    (args.out / CAPTIONS).write_text("\n".join(captions))
    print(f"plot_datasheet: wrote {args.out / CAPTIONS}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, measure.MeasureError) as error:
        raise SystemExit(f"plot_datasheet: {error}")
