#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py   model parameters, model runs and delay agreement
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from nwr import model_decks, model_measure, photons  # noqa: E402
from nwr.waves import WaveError, column, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# decks in bench/model, longest first, at most three ngspice runs at once
DECKS = ("photon", "decide", "front", "trip", "quench")
WORKERS = 3

# decision deck: node held at vnode, idle until the ramp at 5 ns
NODE_VOLTS = 0.01
IDLE_UNTIL = 4e-9

# release charge: the selected bits' share until halfway to the damper's
# opening, the damper's share from there over this window
RELEASE_WINDOW = 15e-9

# The amplifier is fitted where the pulse has its energy, above the servo's
# local loop (a few MHz) and below the cascode pole.
FIT_BAND = (30e6, 1e9)

# codes and train of the counting bench
NOMINAL = {"bias": 20, "quench": 32, "miller": 1, "holdoff": 2}
TRAIN = {"photons": 10, "first_ns": 100, "period_ns": 50}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def read(path):
    with open(path) as handle:
        return handle.read()


def prepare(work, header, netlist):
    top = read(os.path.join(ROOT, "spice", "nwr_top.spice"))
    loads = model_decks.wire_loads(top)
    blocks = model_decks.top_blocks(top)
    folders = {}
    for name in DECKS:
        folder = os.path.join(work, name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        template = read(os.path.join(ROOT, "bench", "model", f"{name}.spice"))
        deck = model_decks.render(template, header, netlist, ROOT, loads, blocks)
        with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
            handle.write(deck)
        folders[name] = folder
    return folders


def simulate(name, folder):
    started = time.monotonic()
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = read(os.path.join(folder, f"{name}.log"))
    problems = model_decks.failures(text)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with {result.returncode}")
    return name, text, problems, time.monotonic() - started


def run_model(work, parameters_path, settings):
    arguments = [f"+nwr_params={parameters_path}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(["vvp", "-n", os.path.join(work, "nwr_model.vvp")] + arguments,
                            cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or model_decks.FAILURES.search(text):
        raise BenchError(f"model run failed:\n{text}")
    return model_decks.figures(text)


# ---------------------------------------------------------------------------
# Parameters from the block runs
# ---------------------------------------------------------------------------

def block_parameters(logs, folders, vdd):
    front = model_decks.require(model_decks.figures(logs["front"]), (
        "code_current_ua", "vset_mv", "vthr_mv", "vamp_idle_mv", "rdy_idle", "c_node_ff",
        "highpass_khz", "amp_out_pole_mhz", "servo_ugf_khz", "vamp_floor_mv"), "front")
    if front["rdy_idle"] < 0.5:
        raise BenchError("front: rdy is low at the operating point")
    quench = model_decks.require(model_decks.figures(logs["quench"]), (
        "r_load_kohm", "rq_all_ohm") + tuple(f"rq_bit{bit}_ohm" for bit in range(7)), "quench")
    trip = model_decks.require(model_decks.figures(logs["trip"]), (
        "trip_fall_mv", "trip_rise_mv", "trip_vthr_mv", "trip_vset_mv"), "trip")

    table = read_table(os.path.join(folders["front"], "amp_gain.dat"))
    frequency = column(table, "frequency")
    response = [complex(real, imaginary) for real, imaginary
                in zip(column(table, "gain_real"), column(table, "gain_imag"))]
    gain, pole, pole2 = model_measure.two_pole_fit(frequency, response, *FIT_BAND)

    trip_fall = trip["trip_fall_mv"] * 1e-3
    trip_rise = trip["trip_rise_mv"] * 1e-3
    runs = [model_measure.decision_figures(
        read_table(os.path.join(folders["decide"], f"decide_{index}.dat")),
        trip_fall, trip_rise, NODE_VOLTS, IDLE_UNTIL) for index in (1, 2, 3)]
    fixed, integral = model_measure.comparator_law([run["slope"] for run in runs],
                                                   [run["comp_delay"] for run in runs])
    typical = runs[1]

    # the release's charge, from the wire's dip in the transistors' photon
    # run, per mS of selected bits opened and for the damper bit as a whole
    split = 0.5 * (typical["release"] + typical["damper"])
    selected, damper = model_measure.release_charges(
        read_table(os.path.join(folders["photon"], "photons.dat")), split, RELEASE_WINDOW)
    opened = typical["switch_on"] - typical["damper_conductance"]
    if opened <= 0:
        raise BenchError("decide: the damper conducts as much as the closed switch")

    vthr = trip["trip_vthr_mv"]
    parameters = {
        "vdd_v": vdd,
        "r_load_kohm": quench["r_load_kohm"],
        "c_node_ff": front["c_node_ff"],
        "code_step_ua": front["code_current_ua"] / NOMINAL["bias"],
    }
    for bit in range(7):
        parameters[f"rq_bit{bit}_ohm"] = quench[f"rq_bit{bit}_ohm"]
    parameters.update({
        "close_ns": typical["close"] * 1e9,
        "release_ns": typical["release"] * 1e9,
        "damper_ns": typical["damper"] * 1e9,
        "damper_ms": typical["damper_conductance"] * 1e3,
        "release_fc_per_ms": -selected * 1e15 / (opened * 1e3),
        "release_tau_ns": typical["release_edge"] * 1e9,
        "damper_fc": -damper * 1e15,
        "damper_tau_ns": typical["damper_edge"] * 1e9,
        "switch_edge_ns": typical["switch_edge"] * 1e9,
        "steer_off_ns": typical["steer_off"] * 1e9,
        "return_start_ns": typical["return_start"] * 1e9,
        "return_end_ns": typical["return_end"] * 1e9,
        "vset_mv": front["vset_mv"],
        "servo_offset_mv": front["vamp_idle_mv"] - front["vset_mv"],
        "amp_gain": gain,
        "amp_pole_mhz": pole * 1e-6,
        "amp_pole2_mhz": pole2 * 1e-6,
        "highpass_khz": front["highpass_khz"],
        "servo_ugf_khz": front["servo_ugf_khz"],
        "vamp_floor_mv": front["vamp_floor_mv"],
        "threshold_mv": trip["trip_vset_mv"] - vthr,
        "offset_mv": 0.5 * (trip["trip_fall_mv"] + trip["trip_rise_mv"]) - vthr,
        "hysteresis_mv": trip["trip_rise_mv"] - trip["trip_fall_mv"],
        "comp_fixed_ns": fixed * 1e9,
        "comp_integral_mvns": integral * 1e12,
        "comp_release_ns": typical["comp_release"] * 1e9,
        "latch_q_ns": typical["latch_q"] * 1e9,
        "latch_count_ns": typical["latch_count"] * 1e9,
        "holdoff_ns": typical["holdoff"] * 1e9,
        "holdoff3_ns": runs[2]["holdoff"] * 1e9,
        "steer_ns": typical["steer"] * 1e9,
        "blank_ns": typical["blank"] * 1e9,
    })

    # figures printed beside the parameters, not read by the model
    extra = {
        "rq_ohm": model_measure.quench_resistance(
            NOMINAL["quench"], [quench[f"rq_bit{bit}_ohm"] for bit in range(7)]),
        "rq_all_ohm": quench["rq_all_ohm"],
        "amp_out_pole_mhz": front["amp_out_pole_mhz"],
        "vthr_mv": vthr,
        "code_current_ua": front["code_current_ua"],
        "comp_delay_ns": typical["comp_delay"] * 1e9,
        "comp_slope_v_per_ns": typical["slope"] * 1e-9,
        "comp_fit_error_ps": max(abs(model_measure.comparator_delay(fixed, integral, run["slope"])
                                     - run["comp_delay"]) for run in runs) * 1e12,
        "switch_on_ms": typical["switch_on"] * 1e3,
        "steer_code_current_ua": typical["code_current"] * 1e6,
    }
    return parameters, extra


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"model_bench: SIGNOFF_VDD: {error}", file=sys.stderr)
        return 1

    started = time.monotonic()
    try:
        # decks and the compiled model
        folders = prepare(work, header, netlist)
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", os.path.join(work, "nwr_model.vvp"),
             os.path.join(ROOT, "model", "nwr_model.sv"),
             os.path.join(ROOT, "model", "nwr_model_tb.sv")],
            capture_output=True, text=True)
        if compiled.returncode != 0 or compiled.stderr.strip():
            raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

        logs = {}
        seconds = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for name, text, problems, spent in pool.map(lambda name: simulate(name, folders[name]),
                                                        DECKS):
                if problems:
                    raise BenchError(f"{name}: " + "; ".join(problems[:5]))
                logs[name] = text
                seconds[name] = spent

        parameters, extra = block_parameters(logs, folders, vdd)
        parameters.update(model_decks.nanowire_parameters(
            read(os.path.join(ROOT, "bench", "snspd.spice"))))
        parameters_path = os.path.join(work, "nwr_params.txt")
        with open(parameters_path, "w") as handle:
            handle.write(model_decks.parameter_file(
                parameters, f"nwr_model parameters at {corner}, written by python/model_bench.py"))

        train = run_model(work, parameters_path, dict(NOMINAL, **TRAIN))
        single = run_model(work, parameters_path, dict(NOMINAL, photons=1,
                                                       first_ns=TRAIN["first_ns"]))
        for name, found in (("train", train), ("photon", single)):
            model_decks.require(found, ("counts", "latched", "afterpulses", "delay_ns"),
                                f"model {name} run")

        transistors = photons.figures(read_table(os.path.join(folders["photon"], "photons.dat")))
        if transistors.get("ready") != 1:
            raise BenchError("photon: the macro was not idle and ready at the photon")
        if "delay_ns" not in transistors:
            raise BenchError("photon: no count after the photon")
    except (BenchError, WaveError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    model_delay = single["delay_ns"]
    transistor_delay = transistors["delay_ns"]
    results = {
        "delay_error_pct": model_measure.error_percent(model_delay, transistor_delay),
        "model_delay_ns": model_delay,
        "transistor_delay_ns": transistor_delay,
        "model_counts": train["counts"],
        "model_extra_counts": train["extra_counts"],
        "model_afterpulses": train["afterpulses"],
        "model_latched": train["latched"],
        "model_latch_events": train["latch_events"],
        "model_peak_wire_ua": train["peak_wire_ua"],
        "model_delay_max_ns": train["delay_max_ns"],
        "model_crossing_ns": single["crossing_ns"],
        "model_crossing_slope_v_per_ns": single["crossing_slope_v_per_ns"],
        "model_node_peak_mv": single["node_peak_mv"],
        "transistor_node_peak_mv": transistors["node_peak_mv"],
        "transistor_counts": transistors["counts"],
        "transistor_latched": transistors["latched"],
    }
    results.update(parameters)
    results.update(extra)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    # wall times go to the log only, so that a rerun prints the same figures
    spent = ", ".join(f"{name} {seconds[name]:.0f} s" for name in DECKS)
    print(f"model_bench: {spent}, {time.monotonic() - started:.0f} s in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
