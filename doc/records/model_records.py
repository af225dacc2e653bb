#!/usr/bin/env python3
"""Records of the real-number model from its fitted parameter files: Pout and PAE
against supply with the search, turn-on voltage against code, and the wake."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from reclatch import model_bench, model_fit  # noqa: E402

SUPPLIES = np.round(np.arange(1.62, 1.98 + 1e-9, 0.02), 2)
SWEEP_SOURCES = [ROOT / "model" / "reclatch_model.sv", ROOT / "model" / "tb_sweep.sv"]


def run_sweep(work, parameters_path):
    binary = work / "tb_sweep.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SWEEP_SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters_path}"], capture_output=True, text=True,
                         check=True)
    lines = [line for line in run.stdout.splitlines() if line and not line.startswith(("code ", "/"))]
    rows = np.loadtxt(lines, ndmin=2)
    if rows.shape != (16, 8):
        raise SystemExit(f"tb_sweep printed {rows.shape[0]} rows of {rows.shape[1]} columns for {parameters_path}")
    return rows


def source_line(parameters_path):
    """The comment lines that the model bench wrote at the head of a parameter file."""
    comments = [line[1:].strip() for line in parameters_path.read_text().splitlines() if line.startswith("#")]
    return " ".join(comments)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("params", type=Path, nargs="+", help="parameter files named CORNER.txt")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    supply_rows, von_rows, wake_rows, summary = [], [], [], []
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        for path in args.params:
            corner = path.stem
            parameters = model_fit.read_parameters(path)
            for vdd in SUPPLIES:
                printed, trace = model_bench.run_model(work, path.resolve(), vdd=float(vdd), trace_name="supply.txt",
                                                       stop_ns=model_bench.settle_stop_ns(parameters))
                wake = model_fit.wake_time(trace["time_ns"], trace["pout_dbm"], printed["en_ns"])
                supply_rows.append((corner, vdd, int(printed["code_p"]), int(printed["code_n"]), printed["pout_dbm"],
                                    printed["pdc_mw"], printed["pae_pct"], wake))
            for row in run_sweep(work, path.resolve()):
                von_rows.append((corner, int(row[0]), row[1], row[2], row[3], row[6], row[7]))
            printed, trace = model_bench.run_model(work, path.resolve(), trace_name="wake.txt",
                                                   stop_ns=model_bench.settle_stop_ns(parameters))
            wake = model_fit.wake_time(trace["time_ns"], trace["pout_dbm"], printed["en_ns"])
            keep = ((np.arange(trace["time_ns"].size) % 20) == 0) & (trace["time_ns"] <= printed["en_ns"] + 150)
            for index in np.nonzero(keep)[0]:
                wake_rows.append((corner, trace["time_ns"][index] - printed["en_ns"], trace["pout_dbm"][index],
                                  int(trace["code_p"][index]), int(trace["code_n"][index]),
                                  trace["von_p_pct"][index], trace["von_n_pct"][index]))
            summary.append((corner, parameters["vdd"], int(printed["code_p"]), int(printed["code_n"]),
                            printed["pout_dbm"], printed["pae_pct"], printed["done_ns"], wake, source_line(path)))

    out = args.out
    with open(out / "model_supply.csv", "w") as handle:
        handle.write("corner,vdd_v,code_p,code_n,pout_dbm,pdc_mw,pae_pct,wake_ns\n")
        for corner, vdd, code_p, code_n, pout, pdc, pae, wake in supply_rows:
            handle.write(f"{corner},{vdd:.2f},{code_p},{code_n},{pout:.3f},{pdc:.2f},{pae:.3f},{wake:.2f}\n")
    with open(out / "model_von.csv", "w") as handle:
        handle.write("corner,code,c_p_pf,c_n_pf,pout_dbm,von_p_pct,von_n_pct\n")
        for corner, code, c_p, c_n, pout, von_p, von_n in von_rows:
            handle.write(f"{corner},{code},{c_p:.4f},{c_n:.4f},{pout:.3f},{von_p:.2f},{von_n:.2f}\n")
    with open(out / "model_wake.csv", "w") as handle:
        handle.write("corner,time_after_en_ns,pout_dbm,code_p,code_n,von_p_pct,von_n_pct\n")
        for corner, time_ns, pout, code_p, code_n, von_p, von_n in wake_rows:
            handle.write(f"{corner},{time_ns:.2f},{pout:.3f},{code_p},{code_n},{von_p:.2f},{von_n:.2f}\n")

    corners = [row[0] for row in summary]

    # Pout and PAE against supply
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in corners:
        rows = [row for row in supply_rows if row[0] == corner]
        top.plot([row[1] for row in rows], [row[4] for row in rows], marker=".", label=corner)
        bottom.plot([row[1] for row in rows], [row[6] for row in rows], marker=".", label=corner)
    top.set_ylabel("Pout (dBm)")
    bottom.set_ylabel("PAE (%)")
    bottom.set_xlabel("Supply (V)")
    top.legend()
    top.grid(True)
    bottom.grid(True)
    top.set_title("Model, at the code the search picks")
    figure.tight_layout()
    figure.savefig(out / "model_supply.png", dpi=100)

    # Turn-on voltage against code
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for corner in corners:
        rows = [row for row in von_rows if row[0] == corner]
        axis.plot([row[1] for row in rows], [max(row[5], row[6], key=abs) for row in rows], marker=".", label=corner)
    axis.set_xlabel("Bank code (both sides)")
    axis.set_ylabel("Turn-on drain voltage (% of supply)")
    axis.set_title("Model, worse side, each corner at its own supply")
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "model_von.png", dpi=100)

    # Wake with the search
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for corner in corners:
        rows = [row for row in wake_rows if row[0] == corner and row[1] >= 0]
        axis.plot([row[1] for row in rows], [row[2] for row in rows], label=corner)
    axis.set_xlabel("Time after en (ns)")
    axis.set_ylabel("Pout (dBm)")
    axis.set_ylim(bottom=-10)
    axis.set_title("Model wake with the search")
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "model_wake.png", dpi=100)

    with open(out / "model_summary.csv", "w") as handle:
        handle.write("corner,vdd_v,code_p,code_n,pout_dbm,pae_pct,search_done_ns,wake_ns,parameters\n")
        for corner, vdd, code_p, code_n, pout, pae, done, wake, source in summary:
            handle.write(f"{corner},{vdd:.2f},{code_p},{code_n},{pout:.3f},{pae:.3f},{done:.2f},{wake:.2f},"
                         f"\"{source}\"\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
