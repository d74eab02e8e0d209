"""Model command bench"""

import math
import sys
import time

import numpy as np
from scipy import optimize

from benches import measure

from . import conversion, extract, loop, sims

DRIVES_DBM = (-6.0, 0.0, 3.0)
SWEEP_STEP_V = 0.025
REFERENCE_DBM = 0.0
OUTPUT_HZ = 2 * sims.FIN_HZ

# Centres the held-offset sweep only: the rf bench's analytic start (V_OS = sqrt(2) x 0.54 of the
# matched source amplitude). The sweep finds the null itself and moves when it lies outside.
QUAD_RATIO = 0.54
FIT_PERIODS = 12

# Start the plant fit with the chokes' and sense filter's poles, and a pole-zero doublet for the
# weak positive path through the quad's base current and vb_ref, which lifts the plant by about
# 3% near 30 MHz and so the crossover.
PLANT_POLES_START_HZ = (1.05e7, 3e8, 8e8, 3e9)
PLANT_ZEROS_START_HZ = (1e7,)


def emit(name, value, digits=4):
    if not math.isfinite(value):
        raise conversion.ModelError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def sweep_to_null(runner, pin_dbm, start, tries=3):
    """Held-offset sweeps until the sense null lies inside one; the null, plant gain and sweep."""
    centre = math.sqrt(2) * QUAD_RATIO * sims.source_amplitude(pin_dbm) / 2
    for _ in range(tries):
        offsets = [centre - SWEEP_STEP_V, centre, centre + SWEEP_STEP_V]
        sweep = sims.run_offset_sweep(runner, pin_dbm, offsets, start)
        print(f"model: {pin_dbm:+g} dBm, sense error {np.round(sweep['errors'] * 1e3, 2)} mV "
              f"at offsets {np.round(sweep['offsets'] * 1e3, 1)} mV")
        try:
            null, slope = extract.sense_null(sweep["offsets"], sweep["errors"])
        except conversion.ModelError:
            # step towards the null by the local slope, never more than four steps
            slope = np.polyfit(sweep["offsets"], sweep["errors"], 1)[0]
            if slope <= 0:
                raise
            move = -sweep["errors"][1] / slope
            centre += float(np.clip(move, -4 * SWEEP_STEP_V, 4 * SWEEP_STEP_V))
            continue
        if offsets[0] <= null <= offsets[-1]:
            return null, slope, sweep
        centre = null
    raise conversion.ModelError(f"no sense null found at {pin_dbm:+g} dBm after {tries} sweeps")


def fit(runner):
    """Every block simulation and the model parameters fitted from them."""
    params = {}

    # no drive: null, plant shape, vos_n load
    nodrive = sims.run_no_drive(runner)
    op = nodrive["op"]
    params["op"] = op
    params["shape"] = loop.fit_poles(nodrive["frequency"], nodrive["plant"], PLANT_POLES_START_HZ,
                                     PLANT_ZEROS_START_HZ)
    params["load"] = loop.fit_load(nodrive["frequency"], nodrive["load_impedance"])
    params["plant_gain"] = {"none": float(params["shape"].dc)}
    params["null"] = {"none": op["offset_null"]}
    params["switching_v"] = extract.switching_voltage(op["vcc_op"], op["sense_b"], params["shape"].dc)
    params["degeneration_ohm"] = extract.degeneration(op["emitters_p"] + op["emitters_n"], op["collector_dc"])

    # amplifier at the no-drive output level, with its slew
    amp = sims.run_amplifier(runner, op["sense_a"], op["sense_b"], op["vos_n"], slew=True)
    params["amplifier"] = {"none": loop.fit_amplifier(amp["drive"], amp["inject"])}
    step = amp["step"]
    params["slew_a"] = loop.slew_current(step["time"], step["out"], params["amplifier"]["none"].cc,
                                         sims.AMP_STEP_UP_S, sims.AMP_STEP_DOWN_S)

    # drives: null, large-signal plant gain, amplifier at that output level
    params["sweeps"] = {}
    for pin in DRIVES_DBM:
        key = f"{pin:+g}"
        null, slope, params["sweeps"][key] = sweep_to_null(runner, pin, op["offset_null"])
        params["null"][key] = null
        params["plant_gain"][key] = -slope
        amp = sims.run_amplifier(runner, op["sense_a"], op["sense_b"], op["vb_ref"] - null, slew=False)
        params["amplifier"][key] = loop.fit_amplifier(amp["drive"], amp["inject"])
    return params


def loop_figures(params, frequency):
    margins, crossings = {}, {}
    for key, gain in params["plant_gain"].items():
        loop_gain = loop.loop_gain(frequency, params["amplifier"][key], params["load"], gain, params["shape"])
        margins[key], crossings[key] = loop.phase_margin(frequency, loop_gain)
    return margins, crossings


def model_output(core, switching_v, tank, buffer_gain):
    """The model's 24 GHz output: window Fourier coefficient times the gm current, into the tank."""
    theta = conversion.phase_grid()
    current = conversion.output_current(theta, core["dc"], core["peak"], core["drive"], core["offset"],
                                        switching_v, core["shift"])
    i2 = abs(conversion.fourier(current, 2))
    return i2, conversion.output_power_dbm(i2, tank, buffer_gain)


def fit_quad_switching(params, drives, tank, buffer_gain):
    """The quad's effective switching voltage, from the held-offset sweeps at the given drives.

    The quad runs at several times the replica's current density and switches at 12 GHz, so its
    window is softer than the replica's DC split. Each held level gives the core's drive and
    currents and the transistors' output; the 0 dBm point is left out, so the model's 0 dBm
    output is a prediction.
    """
    points = []
    for key in drives:
        sweep = params["sweeps"][key]
        for end in sweep["ends"]:
            core = extract.core_drive(sweep["wave"], params["degeneration_ohm"], periods=FIT_PERIODS, t_end=end)
            _, h2 = extract.output_harmonics(sweep["wave"], periods=FIT_PERIODS, t_end=end)
            points.append((core, extract.power_dbm(h2)))

    def cost(switching_v):
        return sum((model_output(core, switching_v, tank, buffer_gain)[1] - pout) ** 2 for core, pout in points)

    result = optimize.minimize_scalar(cost, bounds=(1e-3, 0.3), method="bounded", options={"xatol": 1e-5})
    if not result.success or result.x > 0.29:
        raise conversion.ModelError(f"no quad switching voltage fits the sweeps ({result.message})")
    return float(result.x), math.sqrt(result.fun / len(points))


def main():
    start = time.process_time()
    run, header, netlist, corner = sims.environment()
    print(f"model: corner {corner}, run folder {run}")
    runner = sims.Runner(run, header, netlist)

    params = fit(runner)

    # transistor loop gain, the loopgain bench's circuit
    bench_loop = sims.run_loopgain(runner)
    frequency = bench_loop["frequency"]
    pm_bench, cross_bench = loop.phase_margin(frequency, bench_loop["loop"])

    # model loop at every drive
    margins, crossings = loop_figures(params, frequency)
    model_none = loop.loop_gain(frequency, params["amplifier"]["none"], params["load"],
                                params["plant_gain"]["none"], params["shape"])
    worst_drive, pm_worst = loop.worst(margins)

    # transistors at 0 dBm, offset at the sense null
    null = params["null"][f"{REFERENCE_DBM:+g}"]
    locked = sims.run_locked(runner, REFERENCE_DBM, null, params["op"]["offset_null"])
    tank = sims.run_tank(runner, null)
    _, h2 = extract.output_harmonics(locked)
    pout_transistor = extract.power_dbm(h2)

    # the model's output at the same drive and offset
    core = extract.core_drive(locked, params["degeneration_ohm"])
    impedance = extract.at_frequency(tank["frequency"], tank["impedance"], OUTPUT_HZ)
    buffer_gain = extract.at_frequency(tank["frequency"], tank["buffer_gain"], OUTPUT_HZ)
    switching_v, fit_rms_db = fit_quad_switching(params, [f"{pin:+g}" for pin in DRIVES_DBM if pin != REFERENCE_DBM],
                                                 impedance, buffer_gain)
    i2_model, pout_model = model_output(core, switching_v, impedance, buffer_gain)

    # figures
    print(f"model: amplifier fit {params['amplifier']['none']}")
    print(f"model: plant poles {np.round(np.array(params['shape'].poles_hz) / 1e6, 1)} MHz, "
          f"load {params['load']}")
    print(f"model: core at 0 dBm {core}")
    for key, value in params["plant_gain"].items():
        name = "none" if key == "none" else ("m" if key.startswith("-") else "p") + key.lstrip("+-") + "dbm"
        emit(f"plant_gain_{name}", value)
        emit(f"null_mv_{name}", params["null"][key] * 1e3)
        emit(f"pm_{name}_deg", margins[key])
        emit(f"crossover_{name}_mhz", crossings[key] / 1e6)
    print(f"model: worst phase margin at drive {worst_drive}")
    emit("pm_deg", pm_worst)
    emit("pm_bench_deg", pm_bench)
    emit("pm_error_deg", margins["none"] - pm_bench)
    emit("crossover_bench_mhz", cross_bench / 1e6)
    emit("lg_error_db", 20 * math.log10(abs(model_none[0]) / abs(bench_loop["loop"][0])))
    emit("amp_dc_gain_db", 20 * math.log10(params["amplifier"]["none"].dc_gain))
    emit("amp_miller_pf", params["amplifier"]["none"].cc * 1e12)
    emit("amp_zero_kohm", 1e-3 / params["amplifier"]["none"].gz)
    emit("slew_current_ua", min(params["slew_a"]) * 1e6)
    emit("replica_switching_mv", params["switching_v"] * 1e3)
    emit("quad_switching_mv", switching_v * 1e3)
    emit("quad_fit_rms_db", fit_rms_db)
    emit("tank_ohm", abs(impedance))
    emit("buffer_gain", abs(buffer_gain))
    emit("i2_model_ma", i2_model * 1e3)
    emit("pout_model_dbm", pout_model)
    emit("pout_transistor_dbm", pout_transistor)
    emit("error_db", abs(pout_model - pout_transistor))
    emit("simulation_cpu_s", runner.cpu_s)
    emit("cpu_s", runner.cpu_s + time.process_time() - start)


if __name__ == "__main__":
    try:
        main()
    except (sims.SimulationError, conversion.ModelError, measure.MeasureError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
