"""Command bench of the real-number model, run by signoff at each corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from reclatch import model_fit, post
from reclatch.post import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "reclatch_model.sv", ROOT / "rtl" / "zvs_search.sv", ROOT / "model" / "tb_wake.sv"]

STEP_CODES = (0, 15, 5, 10)
SUPPLY_CODE = 8
CHECK_RUN_NS = 45
SUPPLY_RUN_NS = 40
DECISIONS_AFTER_NS = 20.0
SETTLE_PERIODS = 3
WAKE_STOP_NS = 250.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(Exception):
    """A run or a fit of the model bench that failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ngspice runs

def preset_params(code_p, code_n, run_ns, vdd=None):
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd:.6g}")
    for side, code in (("p", code_p), ("n", code_n)):
        lines.append(".param " + " ".join(f"preset_{side}{bit}={(code >> bit) & 1}" for bit in range(4)))
    lines.append(f".param run_ns={run_ns:g}")
    return "\n".join(lines) + "\n"


def prepare(directory, deck, params, header, netlist):
    """A run folder with the corner's header, the cells, the parameters and the deck."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "header.spice").write_text(Path(header).read_text())
    (directory / "cells.spice").write_text(Path(netlist).read_text())
    (directory / "params.spice").write_text(params)
    (directory / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    # ngspice takes $ROOT in a netlist line literally, so it is written in here.
    text = (DECKS / deck).read_text().replace("$ROOT", str(ROOT))
    (directory / deck).write_text(text)
    return directory


def run_ngspice(runs):
    """Run the prepared (folder, deck, output) runs side by side; return the CPU seconds they took."""
    processes = []
    for directory, deck, _ in runs:
        log = open(directory / (Path(deck).stem + ".log"), "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=directory, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        processes.append((process, log))

    cpu = 0.0
    failures = []
    for (process, log), (directory, deck, output) in zip(processes, runs):
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu += usage.ru_utime + usage.ru_stime
        text = (directory / (Path(deck).stem + ".log")).read_text(errors="replace")
        errors = [line for line in text.splitlines() if re.search(r"error", line, re.IGNORECASE)]
        if process.returncode != 0:
            failures.append(f"{directory.name}/{deck}: ngspice exited with {process.returncode}")
        elif errors:
            failures.append(f"{directory.name}/{deck}: {errors[0].strip()}")
        elif not (directory / output).is_file() or (directory / output).stat().st_size == 0:
            failures.append(f"{directory.name}/{deck}: wrote no {output}")
    if failures:
        raise BenchError("; ".join(failures))
    return cpu


# Fit

def fit(bank, steps, supply, vdd, vdd_supply):
    """Model parameters from the bank, steps and supply runs, with figures of the fit's quality."""
    codes, capacitance, r_load = model_fit.drain_capacitance(bank)
    parameters = {"vdd": vdd, "vdd_fit": vdd, "f0_ghz": post.CARRIER_HZ / 1e9, "r_load_ohm": r_load,
                  "c_opt_pf": model_fit.optimum_shunt_pf(r_load)}
    figures = {}
    for side in "pn":
        c0, step, residual = model_fit.bank_line(codes, capacitance[side])
        parameters[f"c0_{side}_pf"] = c0
        parameters[f"c_step_{side}_pf"] = step
        figures[f"bank_residual_{side}_ff"] = residual * 1e3
    c_opt = parameters["c_opt_pf"]

    def error_pf(side, code):
        return parameters[f"c0_{side}_pf"] + code * parameters[f"c_step_{side}_pf"] - c_opt

    # Wake over the whole run: one shape after en, with a final amplitude for
    # each held code, so that a slow wake is followed past the first hold.
    per_code, intervals = model_fit.code_figures(steps, vdd, STEP_CODES)
    time = steps["time"]
    enable = post.first_rise(time, steps["en"], vdd / 2, "en")
    edges, envelope = post.carrier_envelope(time, steps["out"], enable, time[-1])
    held = np.rint(np.interp(edges, time, steps["code"])).astype(int)
    keep = np.ones(envelope.size, dtype=bool)
    for index in range(envelope.size):
        recent = held[max(0, index - SETTLE_PERIODS):index + 2]
        keep[index] = np.all(recent == held[index]) and held[index] in STEP_CODES
    labels = np.array([STEP_CODES.index(code) for code in held[:-1][keep]])
    centres_ns = ((edges[:-1] + edges[1:]) / 2 - enable)[keep] * 1e9
    (parameters["delay_ns"], parameters["tau_bias_ns"], parameters["tau_env_ns"],
     parameters["env_bias_exponent"], finals) = model_fit.fit_wake(centres_ns, envelope[keep], labels)
    shape = model_fit.wake_shape(centres_ns, parameters["delay_ns"], parameters["tau_bias_ns"],
                                 parameters["tau_env_ns"], parameters["env_bias_exponent"])
    figures["wake_fit_rms"] = float(np.sqrt(np.mean((finals[labels] * shape - envelope[keep]) ** 2))
                                    / np.mean(finals))
    window_pout = {code: per_code[code]["pout_mw"] for code in STEP_CODES}
    for label, code in enumerate(STEP_CODES):
        per_code[code]["pout_mw"] = finals[label] ** 2 / (2 * post.LOAD_OHM) * 1e3

    # Power, supply power and turn-on voltage against the capacitance error
    mean_error = np.array([(error_pf("p", code) + error_pf("n", code)) / 2 for code in STEP_CODES])
    losses = np.array([model_fit.loss_db(per_code[code]["pout_mw"], vdd, r_load) for code in STEP_CODES])
    feed_losses = np.array([model_fit.loss_db(per_code[code]["feed_mw"], vdd, r_load) for code in STEP_CODES])
    (parameters["loss_db"], parameters["loss_c1_db_per_pf"],
     parameters["loss_c2_db_per_pf2"]) = model_fit.quadratic(mean_error, losses)
    (parameters["feed_loss_db"], parameters["feed_loss_c1_db_per_pf"],
     parameters["feed_loss_c2_db_per_pf2"]) = model_fit.quadratic(mean_error, feed_losses)
    parameters["driver_mw"] = float(np.mean([per_code[code]["pdc_mw"] - per_code[code]["feed_mw"]
                                             for code in STEP_CODES]))
    von_error = [error_pf(side, code) for side in "pn" for code in STEP_CODES]
    von = [per_code[code][f"von_{side}_pct"] for side in "pn" for code in STEP_CODES]
    (parameters["von_opt_pct"], parameters["von_slope_pct_per_pf"],
     parameters["von_curve_pct_per_pf2"]) = model_fit.quadratic(von_error, von)

    def loss_at(prefix, error):
        return (parameters[f"{prefix}loss_db"] + parameters[f"{prefix}loss_c1_db_per_pf"] * error
                + parameters[f"{prefix}loss_c2_db_per_pf2"] * error ** 2)

    def von_at(error):
        return (parameters["von_opt_pct"] + parameters["von_slope_pct_per_pf"] * error
                + parameters["von_curve_pct_per_pf2"] * error ** 2)

    figures["pout_fit_rms_db"] = float(np.sqrt(np.mean((loss_at("", mean_error) - losses) ** 2)))
    figures["von_fit_rms_pct"] = float(np.sqrt(np.mean((von_at(np.array(von_error)) - np.array(von)) ** 2)))
    for code in STEP_CODES:
        figures[f"final_pout_code{code}_dbm"] = 10 * math.log10(per_code[code]["pout_mw"])
        figures[f"window_pout_code{code}_dbm"] = 10 * math.log10(window_pout[code])
        figures[f"spice_von_code{code}_pct"] = max(per_code[code]["von_p_pct"], per_code[code]["von_n_pct"],
                                                   key=abs)

    # Supply slopes from the run at the other supply, code 8
    threshold = post.switch_threshold(supply)
    start, stop = post.last_window(supply["time"], post.WINDOW_PERIODS * post.PERIOD_S)
    other = model_fit.window_figures(supply, vdd_supply, start, stop, threshold)
    error8 = (error_pf("p", SUPPLY_CODE) + error_pf("n", SUPPLY_CODE)) / 2
    swing = vdd_supply - vdd
    parameters["loss_vdd_db_per_v"] = (model_fit.loss_db(other["pout_mw"], vdd_supply, r_load)
                                       - loss_at("", error8)) / swing
    parameters["feed_loss_vdd_db_per_v"] = (model_fit.loss_db(other["feed_mw"], vdd_supply, r_load)
                                            - loss_at("feed_", error8)) / swing
    driver = other["pdc_mw"] - other["feed_mw"]
    if driver <= 0 or parameters["driver_mw"] <= 0:
        raise MeasurementError("driver power is not positive")
    parameters["driver_vdd_exponent"] = math.log(driver / parameters["driver_mw"]) / math.log(vdd_supply / vdd)
    parameters["von_vdd_pct_per_v"] = ((other["von_p_pct"] + other["von_n_pct"]) / 2 - von_at(error8)) / swing
    figures["vdd_other_v"] = vdd_supply
    figures["spice_pout_vdd_other_dbm"] = 10 * math.log10(other["pout_mw"])

    # Drain settling after the step from code 0 to 15
    step_at = intervals[STEP_CODES[0]][1]
    step_end = intervals[STEP_CODES[1]][1]
    samples_ns, samples, befores, afters = [], [], [], []
    for side in "pn":
        instants, values = post.turn_ons(steps, side, threshold=post.switch_threshold(steps))
        chosen = (instants > step_at) & (instants < step_end)
        samples_ns.append((instants[chosen] - step_at) * 1e9)
        before = per_code[STEP_CODES[0]][f"von_{side}_pct"]
        after = per_code[STEP_CODES[1]][f"von_{side}_pct"]
        samples.append((100 * values[chosen] / vdd - after) / (before - after))
    parameters["tau_drain_ns"] = model_fit.first_order_tau(np.concatenate(samples_ns), np.concatenate(samples),
                                                           1.0, 0.0)

    # Detector: the reference at the decisions and each side's offset from them
    threshold = post.switch_threshold(steps)
    clock_edges, seen = model_fit.decisions(steps, vdd, threshold, enable + DECISIONS_AFTER_NS * 1e-9)
    parameters["threshold_pct"] = model_fit.reference_pct(steps, vdd, clock_edges)
    notes = []
    for side in "pn":
        von_seen, det_seen = seen[side]
        offset, reproduced, one_sided = model_fit.detector_offset(von_seen, det_seen, parameters["threshold_pct"])
        parameters[f"offset_{side}_pct"] = offset
        figures[f"det_{side}_high"] = int(det_seen.sum())
        figures[f"det_{side}_reproduced"] = reproduced
        figures[f"det_{side}_decisions"] = int(det_seen.size)
        if one_sided:
            notes.append(f"every decision of side {side} reads {'high' if det_seen[0] else 'low'}, so its offset "
                         f"is a bound less {model_fit.ONE_SIDED_MARGIN_PCT:g}% of the supply")
    return parameters, figures, notes


# Model with the search

def settle_stop_ns(parameters):
    """Length of a model run that lets the slowest fitted time constant settle well inside it."""
    slowest = max(parameters["tau_bias_ns"], parameters["tau_env_ns"], parameters["tau_drain_ns"])
    return max(WAKE_STOP_NS, 100.0 + parameters["delay_ns"] + 20 * slowest)


def run_model(directory, parameters_path, vdd=None, stop_ns=WAKE_STOP_NS, trace_name="wake.txt"):
    """Run the model with the search logic in Icarus; return its printed figures and trace."""
    directory.mkdir(parents=True, exist_ok=True)
    binary = directory / "tb_wake.vvp"
    if not binary.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    trace = directory / trace_name
    command = ["vvp", "-n", str(binary), f"+params={parameters_path}", f"+trace={trace}", f"+stop_ns={stop_ns:g}"]
    if vdd is not None:
        command.append(f"+vdd={vdd:.6g}")
    run = subprocess.run(command, capture_output=True, text=True, cwd=directory)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise BenchError(f"vvp failed: {(run.stdout + run.stderr).strip()}")
    printed = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    for name in ("en_ns", "done_ns", "code_p", "code_n", "pout_dbm", "pdc_mw", "pae_pct"):
        if name not in printed or not math.isfinite(printed[name]):
            raise BenchError(f"the model run printed no {name}")
    columns = trace.read_text().splitlines()
    header = columns[0].split()
    data = np.loadtxt(columns[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise BenchError(f"{trace}: rows do not match its header")
    return printed, {name: data[:, index] for index, name in enumerate(header)}


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        vdd_other = 1.98 if vdd <= 1.8 else 1.62

        # block runs
        runs = [
            (prepare(directory / "steps", "steps.sp", "* no parameters\n", header, netlist), "steps.sp", "steps.txt"),
            (prepare(directory / "bank", "bank.sp", "* no parameters\n", header, netlist), "bank.sp", "bank.txt"),
            (prepare(directory / "supply", "agree.sp", preset_params(SUPPLY_CODE, SUPPLY_CODE, SUPPLY_RUN_NS, vdd_other),
                     header, netlist), "agree.sp", "agree.txt"),
        ]
        cpu = run_ngspice(runs)

        # fit
        bank = post.read_traces(directory / "bank" / "bank.txt", "frequency", advancing=False)
        steps = post.read_traces(directory / "steps" / "steps.txt")
        supply = post.read_traces(directory / "supply" / "agree.txt")
        parameters, figures, notes = fit(bank, steps, supply, vdd, vdd_other)
        parameters_path = directory / "model_params.txt"
        model_fit.write_parameters(parameters_path, parameters, [
            f"Reclatch model parameters at corner {corner}, {vdd:g} V, fitted by reclatch.model_bench",
            "from block runs of the transistor circuit (drawn core extracted). Generated file."])

        # model with the search
        printed, trace = run_model(directory / "wake", parameters_path, stop_ns=settle_stop_ns(parameters))
        wake_ns = model_fit.wake_time(trace["time_ns"], trace["pout_dbm"], printed["en_ns"])
        code_p, code_n = int(printed["code_p"]), int(printed["code_n"])

        # the whole circuit at the picked codes
        check = prepare(directory / "check", "agree.sp", preset_params(code_p, code_n, CHECK_RUN_NS), header, netlist)
        cpu += run_ngspice([(check, "agree.sp", "agree.txt")])
        traces = post.read_traces(check / "agree.txt")
        start, stop = post.last_window(traces["time"], post.WINDOW_PERIODS * post.PERIOD_S)
        pout_w, _ = post.carrier_power(traces, start, stop, notes)
        spice_pout_dbm = post.dbm(pout_w, notes, "spice_pout_dbm")
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    results = {
        "wake_ns": wake_ns,
        "pout_error_db": abs(printed["pout_dbm"] - spice_pout_dbm),
        "model_pout_dbm": printed["pout_dbm"],
        "spice_pout_dbm": spice_pout_dbm,
        "code_p": code_p,
        "code_n": code_n,
        "search_done_ns": printed["done_ns"],
        "model_pae_pct": printed["pae_pct"],
        **figures,
        **{name: parameters[name] for name in model_fit.PARAMETERS},
        "ngspice_cpu_s": cpu,
    }
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {post.format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
