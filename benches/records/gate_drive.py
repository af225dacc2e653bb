#!/usr/bin/env python3
"""Gate drive variants of the output stage at one corner, kept as a design record.

Usage: gate_drive.py RUNDIR CORNER VARIANT [--wsw 600] [--code 8] [--base COMMIT]
"""
import argparse
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/records"))
from reclatch.post import fourier, gate_figures, rising_crossings, time_mean  # noqa: E402
from switch_sweep import header  # noqa: E402

F0 = 2.44e9
CIRCUITS = ("latch_driver", "switch_pair", "shunt_bank", "zvs_sampler", "strongarm", "pa_bias")
LOADS = {
    "XLOAD_P": "xload_p vdd_drv drv_p spiral",
    "XLOAD_N": "xload_n vdd_drv drv_n spiral",
}

# Each variant is a list of edits (file, pattern, replacement) on copies of the
# circuits, and optional replacements of the tune spiral lines. They are edits
# of the third driver, so they are run with --base 0110f68.
CX6 = [("latch_driver", r"^(xcx_([pn])4 (.*))$",
        r"\1\nxcx_\g<2>5 \3\nxcx_\g<2>6 \3")]
VARIANTS = {
    "base": {},
    "rd100": {"edits": [("latch_driver", r"^xrd_[pn][5-8] .*\n", "")]},
    "rd200": {"edits": [("latch_driver", r"^xrd_[pn][3-8] .*\n", "")]},
    "rd_none": {"edits": [("latch_driver", r"^xrd_[pn][1-8] .*\n", "")]},
    "l3x15": {"edits": [("latch_driver", r"(xm_l3n_[pn] .*) w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=240 ps=240",
                          r"\1 w=180 l=0.15 nf=36 ad=52.2 as=52.2 pd=360 ps=360"),
                         ("latch_driver", r"(xm_l3p_[pn] .*) w=240 l=0.35 nf=48 ad=69.6 as=69.6 pd=480 ps=480",
                          r"\1 w=360 l=0.35 nf=72 ad=104.4 as=104.4 pd=720 ps=720")]},
    "tune_gate": {"loads": {"XTUNE": "xtune_p gate_p gate_mid spiral\nxtune_n gate_mid gate_n spiral"}},
    "tune_gate1": {"loads": {"XTUNE": "xtune gate_p gate_n spiral"}},
    "tune_gate1_cx6": {"loads": {"XTUNE": "xtune gate_p gate_n spiral"}, "edits": CX6},
    "tune_gate_cx2": {"loads": {"XTUNE": "xtune_p gate_p gate_mid spiral\nxtune_n gate_mid gate_n spiral"},
                      "edits": [("latch_driver", r"^xcx_[pn][34] .*\n", "")]},
    "tune_gate1_cx2": {"loads": {"XTUNE": "xtune gate_p gate_n spiral"},
                       "edits": [("latch_driver", r"^xcx_[pn][34] .*\n", "")]},
    "rd67": {"edits": [("latch_driver", r"^xrd_[pn][78] .*\n", "")]},
    "rep10": {"edits": [("pa_bias", r"^(xm_rep rep rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5) .*$",
                         r"\1 w=100 l=0.5 nf=10 ad=29 as=29 pd=200 ps=200")]},
    "cx2": {"edits": [("latch_driver", r"^xcx_[pn][34] .*\n", "")]},
    "cmid08": {"loads": {"XTUNE": "xtune_p drv_p drv_mid spiral\nxtune_n drv_mid drv_n spiral\n"
                                  "xc_mid drv_mid 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20"}},
}


def combined(variant):
    """A variant name, or names joined by '+', as one set of edits and spiral lines."""
    edits, loads = [], {}
    for part in variant.split("+"):
        if part not in VARIANTS:
            raise SystemExit(f"unknown variant {part}")
        edits += VARIANTS[part].get("edits", [])
        loads.update(VARIANTS[part].get("loads", {}))
    return {"edits": edits, "loads": loads}


def source(name, base):
    """A circuit file from the working tree, or from commit base."""
    if base is None:
        return (ROOT / f"circuits/{name}.spice").read_text()
    return subprocess.run(["git", "show", f"{base}:circuits/{name}.spice"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout


def build(directory, variant, base):
    circuits = directory / "circuits"
    circuits.mkdir(exist_ok=True)
    texts = {name: source(name, base) for name in CIRCUITS}
    # the tune spirals are placed as the top level places them
    tune = [line for line in source("reclatch", base).splitlines() if line.startswith("xtune")]
    if not tune:
        raise SystemExit("no tune spirals in the top level")
    for name, pattern, replacement in combined(variant)["edits"]:
        texts[name], count = re.subn(pattern, replacement, texts[name], flags=re.M)
        if count == 0:
            raise SystemExit(f"{variant}: no match for {pattern!r} in {name}")
    for name, text in texts.items():
        (circuits / f"{name}.spice").write_text(text)
    loads = dict(LOADS, XTUNE="\n".join(tune))
    loads.update(combined(variant)["loads"])
    return loads


def figures(directory, vdd):
    vth = float((directory / "gate_drive.vth").read_text().split()[1])
    path = directory / "gate_drive.txt"
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    trace = {name: data[:, index] for index, name in enumerate(names)}
    time = trace["time"]
    stop = time[-1]
    start = stop - 16 / F0
    pout = abs(fourier(time, trace["out"], start, stop, F0)) ** 2 / 100
    pdc = vdd * time_mean(time, trace["idd"], start, stop)
    low, high, duty, edge = gate_figures(time, trace["gate_p"], vth, start, stop)
    inside = (time >= start) & (time <= stop)
    rises = rising_crossings(time, trace["gate_p"], vth)
    rises = rises[(rises >= start) & (rises <= stop)]
    drv = fourier(time, trace["drv_p"], start, stop, F0)
    gate = fourier(time, trace["gate_p"], start, stop, F0)
    return {
        "pout_dbm": 10 * np.log10(pout / 1e-3),
        "pae_pct": 100 * (pout - 1e-3) / pdc,
        "pdc_mw": 1e3 * pdc,
        "driver_mw": 1e3 * vdd * time_mean(time, trace["idrv"], start, stop),
        "vth_v": vth,
        "vg_sw_v": time_mean(time, trace["vg_sw"], start, stop),
        "gate_low_v": low,
        "gate_high_v": high,
        "duty_pct": 100 * duty,
        "edge_ps": 1e12 * edge,
        "von_pct": 100 * np.interp(rises, time, trace["drain_p"]).mean() / vdd,
        "vpeak_v": trace["drain_p"][inside].max(),
        "drv_min_v": trace["drv_p"][inside].min(),
        "drv_max_v": trace["drv_p"][inside].max(),
        "drv_1st_v": abs(drv),
        "gate_1st_v": abs(gate),
        "gate_over_drv": abs(gate) / abs(drv),
        "gate_phase_deg": np.degrees(np.angle(gate / drv)),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir")
    parser.add_argument("corner")
    parser.add_argument("variant", help="a name of VARIANTS, or names joined by '+'")
    parser.add_argument("--wsw", default="600")
    parser.add_argument("--code", default="8")
    parser.add_argument("--base", help="take the circuits from this commit rather than the working tree")
    args = parser.parse_args()
    directory = pathlib.Path(args.rundir).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    loads = build(directory, args.variant, args.base)
    body = (ROOT / "benches/records/gate_drive.sp").read_text()
    body = body.replace("CIRCUITS/", f"{directory}/circuits/").replace("../../", f"{ROOT}/")
    body = body.replace("../common.spice", f"{ROOT}/benches/common.spice")
    for key, line in loads.items():
        body = body.replace(key, line)
    top, vdd = header(args.corner)
    deck = (f"gate drive {args.variant} at {args.corner}\n{top}\n"
            f".param wsw={args.wsw} code={args.code}\n{body}\n.end\n")
    (directory / "run.sp").write_text(deck)
    with open(directory / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (directory / "gate_drive.txt").exists():
        raise SystemExit(f"ngspice failed in {directory}")
    result = figures(directory, vdd)
    (directory / "figures.json").write_text(json.dumps(result, indent=1))
    print(f"{args.variant} {args.corner} wsw={args.wsw} code={args.code}: "
          + ", ".join(f"{key} {value:.3g}" for key, value in result.items()))


if __name__ == "__main__":
    main()
