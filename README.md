# Reclatch

Reclatch is a 2.44 GHz differential Class-E power amplifier IP on SKY130 for a long-range wireless sensor chip, with a zero-voltage-switching (ZVS) loop on chip. A latch-structured driver turns the 0 dBm carrier into gate drive for a pair of thick-oxide switches. Each drain has a 4-bit binary MIM shunt bank. Just before each turn-on the drain is sampled through a capacitive divider, a comparator decides whether it was still above its threshold, and a successive search in SystemVerilog sets that side's bank. The IP runs from one 1.62 to 1.98 V supply over -40 to 85 C.

This is a first cut at transistor level. Every block exists and the whole circuit wakes, searches and transmits at the typical corner, but output power, efficiency and the turn-on voltage still miss their rows (see the results and `doc/design_notes.md`).

```
                 VDD                                   VDD        VDD
                  |                                     |          |
          spiral || 50 ohm                            spiral     spiral
                  |                                     |          |
 RF_P --Cin--> latch   --Cc--> GATE_P --> switch  --> DRAIN_P --+--+--> balun-match --> OUT (50 ohm)
 RF_N --Cin--> driver  --Cc--> GATE_N -->  pair   --> DRAIN_N --+--+
                 ^  |  edge copies    ^ Rb               |    |
          VB_DRV |  +--------+        | VG_SW         bank_p bank_n <-- CODE_P[3:0], CODE_N[3:0]
                 |           v        |                  |    |
 IREF ----> bias cell     ZVS samplers (one a side) <----+----+
 EN   ---->                  |  hold, reference
                        comparators (CAL_CLK gated by EN) --> DET_P, DET_N
 CAL_CLK -----------------------------------------> search logic --> CODE_P, CODE_N, DONE
```

## Results

Figures from the schematic (junction areas and estimated wire loads) at the typical corner (tt, 1.80 V, 27 C), from the last clean-clone `.ci/run` (`signoff run signoff/reclatch.toml`) on the committed sources, with the powerdown row at 85 C as the specification sets it. No layout exists yet, so no figure is from an extracted netlist, and the model does not exist yet either.

| Row | Limit | Figure | Bench | Met |
|---|---|---|---|---|
| function_tt | works = 1 | 1 (codes 8 and 8, DONE at 78.6 ns) | tx | yes |
| pout_typ | at least 17 dBm | 12.4 dBm | tx | no |
| pae | at least 20% | 8.6% | tx | no |
| supply_power_typ | at most 350 mW | 192 mW | tx | yes |
| von | at most 15% | 57% | tx | no |
| h2 (stretch) | at most -30 dBc | -14.6 dBc | tx | no |
| von_step | at most 10% | 2.76% | sweep | yes |
| von_monotonic | 0 | 0 | sweep | yes |
| settle | at most 30 ns | 15.6 ns | start | yes |
| off_output | at most -40 dBm | -111 dBm | quiet | yes |
| driver_stability | at most -20 dB | -119 dB | quiet | yes |
| powerdown_current | at most 5 uA at 85 C | 0.36 uA (3.54 uA at ff_cold's process and supply) | pd | yes |

Review figures from the same runs: gate peak 1.97 V against VG_SW of 1.36 V, drain peak 4.41 V, supply 192 mW, sweep sample error 50% of the supply, turn-on voltage at code 0 34% and at code 15 65% of the supply (the side nearer zero), so the range does not bracket zero.

At the other corners the search ends at code 15 on both sides, so the main function is met at tt alone. Those rows, the mismatch row and the model, logic, flow and layout are listed in `signoff/pending`, which CI prints.

## Sign-off

The project is signed off by `signoff`, a tool the project needs but does not contain (read `signoff help`). `signoff run signoff/reclatch.toml` runs every bench at every corner of `signoff/reclatch.limits.toml`, a copy of the locked specification rows, and holds each figure to its row. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Set-up

The machine must have ngspice 45, Verilator, Icarus Verilog, GNU make, `signoff` and Python 3 with NumPy and pytest (`.ci/run` installs the Python packages). The sky130A PDK is expected under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make tx` | builds the search logic for d_cosim and runs the whole circuit at typical, printing its figures |
| `make test` | the pytest suite, the logic self-check and `signoff run` on every configuration in `signoff/` |

`make sweep`, `make start`, `make quiet` and `make pd` run the other benches at typical. CI runs `.ci/run`, which installs what it needs, runs `make test` and prints `signoff/pending`.

## Benches

| Bench | Deck | What it runs | Run time at tt, one thread |
|---|---|---|---|
| tx | `benches/tx.sp` | whole circuit from EN, search through d_cosim, 130 ns | 2 min 39 s |
| sweep | `benches/sweep.sp` | both codes stepped 0 to 15 from the bench, 5 ns each | 1 min 58 s |
| start | `benches/start.sp` | EN just after a CAL_CLK rise, codes preset to 8 through the logic, 40 ns | 62 s |
| quiet | `benches/quiet.sp` | carrier for 49 periods, then a differential kick, 60 ns | 78 s |
| pd | `benches/pd.sp` | EN low with carrier, clock and reference running, 40 ns | 23 s |

The figures are computed by `reclatch/post.py` from the traces each deck writes. A whole `.ci/run` on a clean clone, with every bench at the four corners and 8 mismatch samples of tx, took 7 min 17 s of wall time on 8 cores. The run times in the table are wall times of single `signoff sim` runs at tt made while designing, before the last power-down fix. The start and quiet runs shared the machine with two others. A tx run is within the 3 minutes of the plan.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one block a file: latch driver, switch pair, shunt bank, ZVS sampler, comparator, bias cell, core, top level |
| `models/` | the lumped spiral and balun-match outside the drawn core |
| `rtl/` | the search logic and its Icarus self-check |
| `cosim/` | the d_cosim wrapper and a smoke deck |
| `benches/` | the sign-off benches, and `benches/blocks/` for the comparator's own benches |
| `reclatch/` | the measurement code |
| `tests/` | its pytest suite |
| `signoff/` | the configuration, the locked rows and the open list |
| `doc/` | the design review and the design notes |
