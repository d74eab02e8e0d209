"""Block simulations behind the model"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import measure

ROOT = Path(__file__).resolve().parents[1]
FIN_HZ = 12e9
KIT_SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")


class SimulationError(RuntimeError):
    """A block simulation that failed or left no usable output."""


def environment():
    """Corner, run folder, header and netlist that signoff hands to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return run, header, netlist, os.environ["SIGNOFF_CORNER"]


def source_amplitude(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that gives pin_dbm into 50 ohm, as in the fixture."""
    return float(np.sqrt(0.2 * 10 ** (pin_dbm / 10)))


class Runner:
    """Writes decks into the run folder and runs ngspice on one thread."""

    def __init__(self, run, header, netlist):
        self.run = Path(run).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.cpu_s = 0.0
        self._spiceinit()

    def _spiceinit(self):
        # The header holds no .spiceinit, and the kit's OSDI models need one in the run folder.
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimulationError("PDK_ROOT is not set")
        kit = Path(pdk_root) / KIT_SPICEINIT
        if not kit.is_file():
            raise SimulationError(f"missing the kit's {kit}")
        self.run.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit, self.run / ".spiceinit")

    def deck(self, name, title, body, control):
        lines = [
            f"{title}",
            f".include {self.header}",
            f".include {self.netlist}",
            body.strip(),
            ".control",
            "set num_threads=1",
            control.strip(),
            "rusage time",
            ".endc",
            ".end",
        ]
        path = self.run / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, name, title, body, control, outputs):
        """Run one deck; every file in outputs must be written, or the run fails."""
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on the PATH")
        deck = self.deck(name, title, body, control)
        for output in outputs:
            (self.run / output).unlink(missing_ok=True)
        log = self.run / f"{name}.log"
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        print(f"model: simulating {name}")
        sys.stdout.flush()
        before = os.times()
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=self.run, env=env,
            stdout=log.open("w"), stderr=subprocess.STDOUT, check=False,
        )
        after = os.times()
        self.cpu_s += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        text = log.read_text(errors="replace")
        failed = [line for line in text.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
                  or "timestep too small" in line.lower()]
        if result.returncode != 0 or failed:
            detail = failed[0] if failed else f"exit code {result.returncode}"
            raise SimulationError(f"{name}: ngspice failed: {detail} (see {log})")
        missing = [output for output in outputs if not (self.run / output).is_file()]
        if missing:
            raise SimulationError(f"{name}: ngspice wrote no {', '.join(missing)} (see {log})")
        return log

    def values(self, name, names):
        return measure.read_values(self.run / name, names)

    def waves(self, name, names, single_scale=False):
        return measure.read_wrdata(self.run / name, names, single_scale)


# common circuit lines

# the chip's V/R reference current, as benches/fixture.inc makes it
REFERENCE = """Vref_bg ref_bg 0 1.2
Vref_sense ref_bg ref_r 0
XRref ref_r 0 0 rppd w=1u l=46.4u
Vcc_ref vcc_ref 0 {vdd}
Firef vcc_ref iref Vref_sense 1
"""


# the supply header, powered up, so every block sits on vcc_i behind its drop
def supply_header(offset_node="vos_n"):
    return f"""Vpd pd 0 0
Xpd pd {offset_node} vb_ref iref wake_b hold_b vcc vcc_i vdd_dig 0 power_down
"""


def fixture(pin_dbm, skew_deg=0.0):
    amplitude = source_amplitude(pin_dbm) if pin_dbm is not None else 0.0
    return f"""
* supplies
Vcc vcc 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{supply_header()}
* V/R reference current
{REFERENCE}
* input through 50 ohm a side
Vin_p src_p 0 sin(0 {amplitude:.6g} {FIN_HZ:.6g})
Vin_n src_n 0 sin(0 {-amplitude:.6g} {FIN_HZ:.6g} 0 0 {skew_deg:.6g})
Rsrc_p src_p in_p 50
Rsrc_n src_n in_n 50

* next stage
Rload_p out_p 0 50
Rload_n out_n 0 50
Cload_p out_p 0 20f
Cload_n out_n 0 20f
"""


def path_without_amplifier(hold):
    """The doubler path as wired in doubler_path, with vos_n held and the amplifier on a copy of it."""
    return f"""
* normal mode, DAC at rest below vb_ref
Vtest test 0 0
Vcode vb_ref dac_open 0.2
XRdac dac_open vdac 0 rppd w=1u l=3.58u

* doubler path, collector currents probed
Xbias iref vb_ref vb_gm wake_b vcc_i 0 bias
Xcore in_p in_n col_p col_n vos_n vb_ref vb_gm 0 doubler_core
Vcol_p col_p tank_p 0
Vcol_n col_n tank_n 0
Xtank tank_p tank_n vcc_i 0 output_tank
Xbuffer tank_p tank_n out_p out_n vcc_i 0 output_buffer
Xreplica in_p in_n vos_rep vb_ref iref sense_a sense_b vcc_i 0 duty_replica
Xmode test sense_a sense_b vdac vos_n amp_inp amp_inn vos_rep atest vcc_i vdd_dig 0 mode_switch
Cwvos vos_n 0 50f

* amplifier at its own operating point, its output on a copy of vos_n
Xamp amp_inp amp_inn amp_out iref hold_b vcc_i 0 error_amp
Eamp amp_out 0 vos_n 0 1

* offset hold
{hold}
"""


# no drive: lock offset, plant response and the load on vos_n

def run_no_drive(runner):
    """Operating point at the sense null with no drive, then the plant and the vos_n load in AC.

    vos_n is held from vb_ref through a large inductor, so the AC current injected at vos_n meets
    only the real load, and the DC offset is swept to the null of the sense error.
    """
    hold = """Vhold vb_ref hold_n 0
Lhold hold_n vos_n 1g
Iinj 0 vos_n dc 0 ac 1"""
    body = fixture(None) + path_without_amplifier(hold)
    control = """
save v(sense_a) v(sense_b) v(vb_ref) v(vos_n) v(vcc_i) i(Vcol_p) i(Vcol_n)
+ v(xcore.egp1) v(xcore.egp2) v(xcore.egp3) v(xcore.egp4) v(xcore.egn1) v(xcore.egn2) v(xcore.egn3) v(xcore.egn4)

* sweep the offset across the null
dc Vhold -0.1 0.25 0.005
let error = v(sense_a) - v(sense_b)
wrdata nodrive_dc.txt error
meas dc offset_null when error=0
set offset_null = $&offset_null
alter @Vhold[dc] = $offset_null

* operating point at the null
op
let offset_null = $offset_null
let vb_ref = v(vb_ref)
let vos_n = v(vos_n)
let sense_a = v(sense_a)
let sense_b = v(sense_b)
let vcc_op = v(vcc_i)
let collector_dc = -(i(Vcol_p) + i(Vcol_n))
let emitters_p = v(xcore.egp1) + v(xcore.egp2) + v(xcore.egp3) + v(xcore.egp4)
let emitters_n = v(xcore.egn1) + v(xcore.egn2) + v(xcore.egn3) + v(xcore.egn4)
print offset_null vb_ref vos_n sense_a sense_b vcc_op collector_dc emitters_p emitters_n > nodrive_op.txt

* plant and load
ac dec 20 1e4 5e9
let err = v(sense_a) - v(sense_b)
let plant_re = real(err / v(vos_n))
let plant_im = imag(err / v(vos_n))
let load_re = real(v(vos_n))
let load_im = imag(v(vos_n))
wrdata nodrive_ac.txt plant_re plant_im load_re load_im
"""
    runner.simulate("nodrive", "model nodrive deck: doubler path with vos_n held, no drive",
                    body, control, ["nodrive_op.txt", "nodrive_ac.txt", "nodrive_dc.txt"])
    op = runner.values("nodrive_op.txt", ["offset_null", "vb_ref", "vos_n", "sense_a", "sense_b",
                                          "vcc_op", "collector_dc", "emitters_p", "emitters_n"])
    ac = runner.waves("nodrive_ac.txt", ["plant_re", "plant_im", "load_re", "load_im"])
    return {
        "op": op,
        "frequency": ac["time"],
        "plant": ac["plant_re"] + 1j * ac["plant_im"],
        "load_impedance": ac["load_re"] + 1j * ac["load_im"],
    }


# drive: sense error at three held offsets, then the locked core

SWEEP_LEVEL_S = 3.5e-9
SWEEP_FIRST_S = 4e-9
SWEEP_AVERAGE_PERIODS = 6
CORE_VECTORS = ["sense_a", "sense_b", "out_p", "out_n", "i_col_p", "i_col_n", "bq1", "bq2", "bq3", "bq4",
                "egp1", "egp2", "egp3", "egp4", "egn1", "egn2", "egn3", "egn4", "bgm_p", "bgm_n"]
CORE_SAVE = """v(sense_a) v(sense_b) v(out_p) v(out_n) i(Vcol_p) i(Vcol_n)
+ v(xcore.bq1) v(xcore.bq2) v(xcore.bq3) v(xcore.bq4)
+ v(xcore.egp1) v(xcore.egp2) v(xcore.egp3) v(xcore.egp4) v(xcore.egn1) v(xcore.egn2) v(xcore.egn3) v(xcore.egn4)
+ v(xcore.bgm_p) v(xcore.bgm_n)"""


def _level_ends(count):
    return [SWEEP_FIRST_S + SWEEP_LEVEL_S * index for index in range(count)]


START_RAMP_S = 0.3e-9


def run_offset_sweep(runner, pin_dbm, offsets, start):
    """Sense error with the offset held at each level in turn, one transient.

    The run starts from the operating point at the no-drive null, which converges at every corner
    where one at a large offset need not, and ramps to the first level with the drive.
    """
    ends = _level_ends(len(offsets))
    points = [f"0 {start:.6g}", f"{START_RAMP_S:.6g} {offsets[0]:.6g}"]
    for index in range(1, len(offsets)):
        points.append(f"{ends[index - 1]:.6g} {offsets[index - 1]:.6g}")
        points.append(f"{ends[index - 1] + 50e-12:.6g} {offsets[index]:.6g}")
    hold = f"Vhold vb_ref vos_n pwl({' '.join(points)})"
    body = fixture(pin_dbm) + path_without_amplifier(hold)
    name = f"sweep_{_tag(pin_dbm)}"
    control = f"""
save {CORE_SAVE}
tran 2p {ends[-1]:.6g} 0 2p
wrdata {name}.txt {CORE_SAVE.replace('+ ', '').replace(chr(10), ' ')}
"""
    runner.simulate(name, f"model {name} deck: offset held at {len(offsets)} levels, {pin_dbm:g} dBm",
                    body, control, [f"{name}.txt"])
    wave = runner.waves(f"{name}.txt", CORE_VECTORS)
    t = wave["time"]
    error = wave["sense_a"] - wave["sense_b"]
    means = [measure.harmonic(t, error, FIN_HZ, 0, SWEEP_AVERAGE_PERIODS, end).real for end in ends]
    return {"offsets": np.array(offsets, dtype=float), "errors": np.array(means), "wave": wave, "ends": ends}


def run_locked(runner, pin_dbm, offset, start, stop_s=6e-9):
    """The path at a held offset for the output and the core's currents and drive."""
    hold = f"Vhold vb_ref vos_n pwl(0 {start:.6g} {START_RAMP_S:.6g} {offset:.6g})"
    body = fixture(pin_dbm) + path_without_amplifier(hold)
    name = f"locked_{_tag(pin_dbm)}"
    control = f"""
save {CORE_SAVE}
tran 2p {stop_s:.6g} 0 2p
wrdata {name}.txt {CORE_SAVE.replace('+ ', '').replace(chr(10), ' ')}
"""
    runner.simulate(name, f"model {name} deck: offset held at the sense null, {pin_dbm:g} dBm",
                    body, control, [f"{name}.txt"])
    return runner.waves(f"{name}.txt", CORE_VECTORS)


def _tag(pin_dbm):
    return f"m{-pin_dbm:g}dbm" if pin_dbm < 0 else f"p{pin_dbm:g}dbm"


# error amplifier alone

AMP_STEP_UP_S = 20e-9
AMP_STEP_DOWN_S = 80e-9


def amp_ac(filename):
    """An AC run of the amplifier, writing the input error and its three nodes."""
    return f"""ac dec 20 1e3 5e9
let e_re = real(v(inp) - v(inn))
let e_im = imag(v(inp) - v(inn))
let s1_re = real(v(xamp.stage1))
let s1_im = imag(v(xamp.stage1))
let z_re = real(v(xamp.zero))
let z_im = imag(v(xamp.zero))
let o_re = real(v(out))
let o_im = imag(v(out))
wrdata {filename} e_re e_im s1_re s1_im z_re z_im o_re o_im
"""


def run_amplifier(runner, sense_a, sense_b, output, slew=True):
    """Amplifier at the loop's input and output levels: input drive, output injection, steps.

    The output reaches the inverting input through a DC-only path that shifts it to the sense
    level, so the amplifier sits at the loop's operating point with its own load only.
    """
    shift = output - sense_b
    body = f"""
* supplies and reference
Vcc vcc 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{REFERENCE}{supply_header("out")}Xbias iref vb_ref vb_gm wake_b vcc_i 0 bias

* inputs at the sense levels
Vinp inp 0 dc {sense_a:.6g} ac 1 pulse({sense_a:.6g} {sense_a + 0.15:.6g} {AMP_STEP_UP_S:.6g} 0.1n 0.1n {AMP_STEP_DOWN_S - AMP_STEP_UP_S:.6g} 1)
Lfb out fb 1g
Vshift fb inn {shift:.6g}
Cinn inn 0 1
Iinj 0 out dc 0 ac 0

* amplifier
Xamp inp inn out iref hold_b vcc_i 0 error_amp
"""
    control = f"""
save v(inp) v(inn) v(out) v(xamp.stage1) v(xamp.zero)
op
let out_dc = v(out)
let stage1_dc = v(xamp.stage1)
print out_dc stage1_dc > amp_op.txt

* input drive
{amp_ac('amp_drive.txt')}
* output injection
alter @Vinp[acmag] = 0
alter @Iinj[acmag] = 1
{amp_ac('amp_inject.txt')}"""
    outputs = ["amp_op.txt", "amp_drive.txt", "amp_inject.txt"]
    if slew:
        control += f"""
* slew: the output runs open loop after a 150 mV input step and back
tran 20p {AMP_STEP_DOWN_S + 60e-9:.6g} 0 20p
wrdata amp_step.txt v(out)
"""
        outputs.append("amp_step.txt")
    runner.simulate("amp", "model amp deck: error amplifier at the loop's levels",
                    body, control, outputs)
    names = ["e_re", "e_im", "s1_re", "s1_im", "z_re", "z_im", "o_re", "o_im"]
    runs = {}
    for key in ("drive", "inject"):
        data = runner.waves(f"amp_{key}.txt", names)
        runs[key] = {
            "frequency": data["time"],
            "e": data["e_re"] + 1j * data["e_im"],
            "stage1": data["s1_re"] + 1j * data["s1_im"],
            "zero": data["z_re"] + 1j * data["z_im"],
            "out": data["o_re"] + 1j * data["o_im"],
        }
    step = runner.waves("amp_step.txt", ["out"]) if slew else None
    return {"op": runner.values("amp_op.txt", ["out_dc", "stage1_dc"]), "step": step, **runs}


# tank and buffer

def run_tank(runner, offset):
    """Differential impedance at the collectors and the buffer's gain, core held at an offset."""
    body = f"""
* supplies and reference, no drive
Vcc vcc 0 {{vdd}}
Vdig vdd_dig 0 {{vdd_dig}}
{REFERENCE}{supply_header()}Rsrc_p in_p 0 50
Rsrc_n in_n 0 50
Rload_p out_p 0 50
Rload_n out_n 0 50
Cload_p out_p 0 20f
Cload_n out_n 0 20f

* core held at the offset, with its tank and buffer
Xbias iref vb_ref vb_gm wake_b vcc_i 0 bias
Vhold vb_ref vos_n {offset:.6g}
Xcore in_p in_n col_p col_n vos_n vb_ref vb_gm 0 doubler_core
Xtank col_p col_n vcc_i 0 output_tank
Xbuffer col_p col_n out_p out_n vcc_i 0 output_buffer

* differential test current
Itest_p 0 col_p dc 0 ac 0.5
Itest_n 0 col_n dc 0 ac -0.5
"""
    control = """
save v(col_p) v(col_n) v(out_p) v(out_n)
ac lin 181 5e9 50e9
let zd = v(col_p) - v(col_n)
let gain = (v(out_p) - v(out_n)) / zd
let z_re = real(zd)
let z_im = imag(zd)
let g_re = real(gain)
let g_im = imag(gain)
wrdata tank_ac.txt z_re z_im g_re g_im
"""
    runner.simulate("tank", "model tank deck: collector impedance and buffer gain",
                    body, control, ["tank_ac.txt"])
    data = runner.waves("tank_ac.txt", ["z_re", "z_im", "g_re", "g_im"])
    return {"frequency": data["time"], "impedance": data["z_re"] + 1j * data["z_im"],
            "buffer_gain": data["g_re"] + 1j * data["g_im"]}


# transistor loop gain, the loopgain bench's circuit

def run_loopgain(runner):
    """Return ratio at the amplifier output with no drive, from the loopgain bench's own circuit."""
    source = (ROOT / "benches" / "loopgain.sp").read_text().splitlines()
    try:
        end = next(index for index, line in enumerate(source) if line.strip().lower() == ".control")
    except StopIteration:
        raise SimulationError("benches/loopgain.sp has no .control section") from None
    circuit = "\n".join(source[1:end]).replace("$ROOT", str(ROOT))
    control = """
save v(amp_out) v(vos_n) i(Vprobe)

* inject a voltage
ac dec 20 1e4 5e9
let tv = -v(amp_out) / v(vos_n)
set tv_plot = $curplot

* inject a current
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 20 1e4 5e9
let ti = -(1 + i(Vprobe)) / i(Vprobe)
let tv = {$tv_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loopgain_ac.txt loop_re loop_im
"""
    runner.simulate("loopgain", "model loopgain deck: the loopgain bench's circuit, normal mode",
                    circuit, control, ["loopgain_ac.txt"])
    data = runner.waves("loopgain_ac.txt", ["loop_re", "loop_im"])
    return {"frequency": data["time"], "loop": data["loop_re"] + 1j * data["loop_im"]}
