#!/usr/bin/env python3
"""Turn-on voltage the drain network can reach, from the textbook switch to the kit's, kept as a design record.

Usage: drain_network.py RUNDIR [--corner tt] [--jobs 2] [--cases textbook,losses,...]
Each point is one ngspice run of 40 ns; figures come from the last 8 carrier periods.
"""
import argparse
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/records"))
from switch_sweep import F0, header  # noqa: E402

PERIOD = 1 / F0

# The ideal switch and the ideal load are bounds for the network, not the IP.
# Each case adds one real part to the one before it. The ideal switches carry an
# ideal drain capacitance (pF), the others the bank at a code.
CASES = {
    "textbook": dict(switch="ideal", ron=0.5, feed="lossless", load="resistor", extra="0.5,0.6,0.72,0.85"),
    "losses": dict(switch="ideal", ron=5, feed="spiral", load="resistor", extra="0.3,0.4,0.5,0.6,0.7,0.8"),
    "balun": dict(switch="ideal", ron=5, feed="spiral", load="balun", extra="0.3,0.4,0.5,0.6,0.7,0.8"),
    "device_capacitance": dict(switch="ideal_with_device", ron=5, feed="spiral", load="balun", codes="0,5,10,15"),
    "kit_switch": dict(switch="kit", feed="spiral", load="balun", codes="0,5,10,15"),
    "kit_switch_400um": dict(switch="kit", width=400, feed="spiral", load="balun", codes="0,5,10,15"),
    "kit_switch_60ps": dict(switch="kit", feed="spiral", load="balun", codes="5,10,15", edge=60e-12),
    "kit_switch_120ps": dict(switch="kit", feed="spiral", load="balun", codes="5,10,15", edge=120e-12),
    "kit_switch_120ps_1v7": dict(switch="kit", feed="spiral", load="balun", codes="0,5,10,15",
                                edge=120e-12, high=1.7, duties="0.5"),
}


def deck(corner, case, setting, duty):
    top, vdd = header(corner)
    edge = case.get("edge", 30e-12)
    high = case.get("high", 2.0)
    low = -1.0
    # duty is the share of the period with the gate above the threshold
    crossing = -low / (high - low)
    flat = float(duty) * PERIOD - 2 * (1 - crossing) * edge
    lines = [f"drain network, {corner}", top,
             f".include {ROOT}/models/spiral.spice",
             f".include {ROOT}/models/balun_match.spice",
             f".include {ROOT}/circuits/shunt_bank.spice",
             "vdd vdd 0 {vdd}",
             "",
             "* switch threshold, 100 nA a square at 0.1 V",
             "vfinger_g fg 0 0.5",
             "vfinger_d fd 0 0.1",
             "xfinger fd fg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20 ps=20"]
    for side, delay in (("p", 0), ("n", PERIOD / 2)):
        lines += ["", f"* side {side}",
                  f"vgate_{side} gs_{side} 0 pulse({{vth+{low}}} {{vth+{high}}} {delay} {edge} {edge} {flat} {PERIOD})",
                  f"rgate_{side} gs_{side} gate_{side} 5"]
        if case["switch"] == "kit":
            width = case.get("width", 600)
            lines.append(f"xsw_{side} drain_{side} gate_{side} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l=0.5 "
                         f"nf={width // 10} ad={0.29 * width:g} as={0.29 * width:g} pd={2 * width} ps={2 * width}")
        else:
            lines.append(f"sideal_{side} drain_{side} 0 gate_{side} 0 ideal")
            lines.append(f"cgate_{side} gate_{side} 0 1f")
        if case["switch"] == "ideal":
            lines.append(f"cdrain_{side} drain_{side} 0 {setting}p")
        if case["switch"] == "ideal_with_device":
            lines.append(f"xdevice_{side} drain_{side} quiet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 "
                         "nf=60 ad=174 as=174 pd=1200 ps=1200")
        if case["switch"] != "ideal":
            bits = " ".join("vdd" if int(setting) >> bit & 1 else "0" for bit in range(4))
            lines.append(f"xbank_{side} drain_{side} 0 vdd {bits} shunt_bank")
        if case["feed"] == "spiral":
            lines.append(f"xfeed_{side} vdd drain_{side} spiral")
        else:
            lines.append(f"lfeed_{side} vdd drain_{side} 2.97n")
        if case["load"] == "resistor":
            # 62 ohm behind a series tank of loaded Q 10 at the carrier
            lines += [f"lseries_{side} drain_{side} tank_{side} {10 * 62 / (2 * np.pi * F0):.6g}",
                      f"cseries_{side} tank_{side} out_{side} {1 / (2 * np.pi * F0 * 10 * 62):.6g}",
                      f"rload_{side} out_{side} 0 62"]
    if case["load"] == "balun":
        lines += ["", "xmatch drain_p drain_n out 0 balun_match", "rload out 0 50"]
    if case["switch"] != "kit":
        lines.append(f".model ideal sw vt={{vth}} vh=0 ron={case['ron']} roff=1e7")
    if case["switch"] == "ideal_with_device":
        lines.append("vquiet quiet 0 {vth-1.0}")
    probes = "v(out)" if case["load"] == "balun" else "v(out_p) v(out_n)"
    lines += [".param vth=0.79",
              ".control",
              "set num_threads=1",
              "dc vfinger_g 0.3 1.5 0.002",
              "let ifinger = -i(vfinger_d)",
              "meas dc vth_found find v(fg) when ifinger=2u",
              "alterparam vth = $&vth_found",
              "reset",
              "echo \"vth $&vth_found\" > run.vth",
              "tran 1p 40n 30n 1p",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"wrdata run.txt v(drain_p) v(gate_p) i(vdd) {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines), vdd


def figures(path, vdd, vth, load):
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = column["time"]
    grid = np.linspace(time[-1] - 8 * PERIOD, time[-1], 8 * 400, endpoint=False)
    trace = {name: np.interp(grid, time, values) for name, values in column.items()}
    basis = np.exp(-2j * np.pi * F0 * grid)
    if load == "balun":
        pout = abs(2 * np.mean(trace["v(out)"] * basis)) ** 2 / 100
    else:
        pout = sum(abs(2 * np.mean(trace[f"v(out_{side})"] * basis)) ** 2 / 124 for side in "pn")
    pdc = -vdd * np.mean(trace["i(vdd)"])
    gate = trace["v(gate_p)"]
    rises = np.where((gate[:-1] < vth) & (gate[1:] >= vth))[0]
    if not len(rises):
        raise RuntimeError(f"{path}: the gate never crosses the threshold")
    drain = trace["v(drain_p)"]
    return {"von_pct": 100 * drain[rises].mean() / vdd, "on_share_pct": 100 * np.mean(gate > vth),
            "pout_dbm": 10 * np.log10(pout / 1e-3),
            "drain_eff_pct": 100 * pout / pdc, "vpeak_v": drain.max()}


def run_point(rundir, corner, name, case, setting, duty):
    directory = rundir / f"{corner}_{name}_{setting}_d{duty}"
    directory.mkdir(parents=True, exist_ok=True)
    text, vdd = deck(corner, case, setting, duty)
    (directory / "run.sp").write_text(text)
    with open(directory / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, check=True, stdout=log,
                       stderr=subprocess.STDOUT)
    vth = float((directory / "run.vth").read_text().split()[1])
    return figures(directory / "run.txt", vdd, vth, case["load"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cases", default=",".join(CASES))
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir).resolve()
    points = []
    for name in args.cases.split(","):
        case = CASES[name]
        for duty in case.get("duties", "0.45,0.5,0.55").split(","):
            for setting in case.get("codes", case.get("extra")).split(","):
                points.append((name, case, setting, duty))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: run_point(rundir, args.corner, *point), points))
    print("| corner | case | gate above threshold (%) | drain C (pF) or code | von (% VDD) | Pout (dBm) | "
          "drain eff. (%) | drain peak (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for (name, case, setting, duty), result in zip(points, results):
        setting = f"code {setting}" if "codes" in case else setting
        print(f"| {args.corner} | {name} | {result['on_share_pct']:.1f} | {setting} | {result['von_pct']:.0f} | {result['pout_dbm']:.1f} | "
              f"{result['drain_eff_pct']:.0f} | {result['vpeak_v']:.2f} |")


if __name__ == "__main__":
    main()
