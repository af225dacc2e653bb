# Reclatch

Reclatch is a 2.44 GHz differential Class-E power amplifier IP on SKY130 for a long-range wireless sensor chip, with a zero-voltage-switching (ZVS) loop on chip. A latch-structured driver (a low-Vt limiter, an amplifying pair and a thick-oxide cross-coupled pair on two spirals) turns the 0 dBm carrier into gate drive for a pair of 600 um thick-oxide switches. A floating-primary transformer matches the drains to 50 ohm. Each drain has a 4-bit binary MIM shunt bank. Just before each turn-on the drain is sampled through a capacitive divider, a StrongARM comparator decides whether it was still above its threshold, and a successive search in SystemVerilog sets that side's bank. The IP runs from one 1.62 to 1.98 V supply, VDD, over -40 to 85 C, and its 50 uA reference comes from a source with compliance above VDD (see IREF under Ports).

This is the second cut. The core (driver, switch pair and both banks) is drawn, passes DRC and LVS, and every bench runs on its extraction. The circuit wakes, runs the search and transmits at every corner, and the switch gate swings 1.21 to 1.96 V above its threshold (extracted core, clean-clone CI run of 0b8272a). The switches do not pull the drains to zero before they turn on. A record of the drain network under a bench gate drive (`benches/records/drain_network.py`, design notes) shows that with the specified spirals, the 62 ohm balun-match and the kit's thick-oxide switch the drain stays at or above 91% of the supply at turn-on for every bank code and gate drive tried (schematic runs at commit 3f86d77), so the turn-on voltage rows and the search's function rows are out of reach for this network (design review M2). The detector's held value now follows the drain within 18 to 48% of the supply (clean-clone CI run of 0b8272a), so it reads the drain as high at every code and the search ends at code 0. Output power and efficiency miss their rows, and a steeper gate than this driver gives would be needed to meet them (see the results, `signoff/pending` and `doc/design_notes.md`). The real-number model, the logic's bench, readout and flow, and the datasheet (`doc/datasheet.md`) are built.

```
                 VDD                                          VDD       VDD
                  |                                            |         |
          spiral || 67 ohm, a side                           spiral    spiral
                  |                                            |         |
 RF_P --Cin--> limiter --> amplifying  --DRV_P--Cc--> GATE_P --> switch --> DRAIN_P --+--> transformer --> OUT (50 ohm)
 RF_N --Cin--> limiter -->  and cross  --DRV_N--Cc--> GATE_N -->  pair  --> DRAIN_N --+    balun-match
                              pair                      ^ Rb, two spirals     |    |
                                                        | VG_SW in series   bank_p  bank_n <-- CODE_P[3:0], CODE_N[3:0]
 IREF ----> bias cell ----------------------------------+                     |    |
 EN   ---->                                       ZVS samplers (edge from the opposite gate)
                                                       |  hold, reference
                                       comparators (CAL_CLK gated by EN) --> DET_P, DET_N
 CAL_CLK ------------------------------------------------------> search logic --> CODE_P, CODE_N, DONE
```

## Results

Figures from the clean-clone `.ci/run` of commit 0b8272a (20 min 52 s of wall time on 8 cores). A clean-clone run of 137478e, whose changes were documents, the model's records and the open list's wording, gave the same figures in 23 min 22 s, and so did a clean-clone run of d90922c (a test helper, a comment and documents changed) in 22 min 33 s. The drawn core is simulated extracted (wiring capacitance, fingers merged) inside every top-level bench, while the samplers, comparators and bias cell are schematic, since they are not drawn yet. The match bench is the lumped balun-match alone, and the model rows come from the real-number model fitted in the same run. The powerdown row is at 85 C as the specification sets it.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench | Met |
|---|---|---|---|---|---|---|---|
| function_tt, function | works = 1 | 0 (codes 0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | tx | no |
| pout_typ, pout | 17 dBm at tt, 15 at every corner | 14.4 | 14.0 | 11.1 | 16.7 | tx | ff_cold only |
| pae | at least 20% | 10.3 | 12.9 | 7.2 | 12.3 | tx | no |
| supply_power_typ | at most 350 mW at tt | 257 | | | | tx | yes |
| von | at most 15% | 110.6 | 110.4 | 104.3 | 117.5 | tx | no |
| von_mismatch | at most 15% over 8 samples | 110.3 to 111.1 | | | | tx | no |
| h2 (stretch) | at most -30 dBc | -66.6 | -66.2 | -65.7 | -66.6 | tx | yes |
| von_step | at most 10% | 3.20 | 3.76 | 3.02 | 3.04 | sweep | yes |
| von_monotonic | 0 reversals | 0 | 0 | 0 | 0 | sweep | yes |
| settle | at most 30 ns | 13.1 | 17.6 | 20.9 | 8.6 | start | yes |
| wake_with_search (model) | at most 150 ns | 11.4 | 16.3 | 22.3 | 8.2 | model | yes |
| model_agreement | at most 1 dB | 0.04 | 0.10 | 0.47 | 0.08 | model | yes |
| off_output | at most -40 dBm | -138.6 | -151.2 | -139.8 | -132.3 | quiet | yes |
| driver_stability | at most -20 dB | -135.5 | -143.5 | -141.3 | -138.1 | quiet | yes |
| powerdown_current | at most 5 uA at 85 C | 0.95 | 1.04 | 1.04 | 1.88 | pd | yes |
| core_pout (drawn core) | at least 15 dBm | 14.8 | 14.5 | 11.4 | 17.1 | core | ff_cold only |

The rows without an analog corner, from the same run:

| Row | Limit | Figure | Bench | Met |
|---|---|---|---|---|
| logic_failures | 0 | 0 | logic | yes |
| logic_cases | at least 16 | 72 | logic | yes |
| logic_reset | 0 unknown outputs | 0 | logic | yes |
| flow_setup | at least 0 ns | 0.245 (slow) | flow | yes |
| flow_hold | at least 0 ns | 0.112 (fast) | flow | yes |
| flow_routing | 0 violations | 0 | flow | yes |

The project's own rows from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Met |
|---|---|---|---|---|---|---|
| match_r_p, match_r_n | 55.8 to 68.2 ohm | 61.1, 63.4 | 57.4, 59.6 | 59.2, 61.4 | 63.4, 65.8 | yes |
| match_x_p, match_x_n | within 6.2 ohm | 0.0, 0.1 | 4.4, 4.5 | 5.6, 5.6 | -5.9, -5.9 | yes |
| match_loss | at most 1.3 dB | 1.19 | 0.98 | 1.37 | 0.99 | no (ss_hot) |
| match_balance_2f0, _3f0 | at most 1.2 | 1.00, 1.00 | 1.00, 1.00 | 1.00, 1.00 | 1.00, 1.00 | yes |
| match_open_3f0 | at least 90 ohm | 97.5 | 97.9 | 101.3 | 92.9 | yes |
| gate_low | at least 0.3 V below the threshold | 1.43 | 1.46 | 1.20 | 1.66 | yes |
| gate_high | at least 1.2 V above the threshold | 1.57 | 1.26 | 1.21 | 1.96 | yes |
| gate_duty | 45 to 55% | 52.7 | 52.0 | 54.3 | 51.0 | yes |
| sample_late, sample_early | lead 0 to 8 ps | 2.9 to 3.9 | 1.4 to 2.3 | 0.5 to 2.1 | 7.3 to 8.4 | late yes, early no (ff_cold) |
| sample_error | at most 5% | 26.9 | 18.4 | 25.7 | 48.4 | no |
| von_bracket | 1 | 0 | 0 | 0 | 0 | no |

The search ends at code 0 on both sides at every corner, because the detector reads the drain at turn-on as above its threshold at every code, as it is. The turn-on voltage falls as the bank grows, from 106 to 118% of the supply at code 0 to 92 to 95% at code 15 (sweep), and the drain network record shows that no code and no gate drive in the gate rows' range brings it near zero. Row function_tt was met until the fourth detector cut only because the held value was 143 to 165% of the supply off (clean-clone CI run of 4e72695), so the codes came from the detector's error, and it is now listed as missed. The gate edges are 74 to 78 ps (20 to 80%), the drain peaks at 3.6 V (ss_hot) to 5.8 V (ff_cold), and the driver takes 172 mW at tt. The drawn core passes DRC (KLayout and Magic), LVS and extraction and measures 80,593 um2. All four planted faults are caught (the layout fault by LVS, the bias power-down slip by powerdown_current, the VG_SW header slip by model_agreement, and the late read edge by logic_failures). Everything not met is listed with its reason in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | the IP's only supply; IREF needs a source with more headroom (see IREF) |
| RF_P, RF_N | in | 0 dBm available in total, 50 ohm each, antiphase | carrier, 2.44 GHz |
| OUT | out | 50 ohm, single-ended | balun-match output |
| IREF | in | 50 uA sunk into the chip, from a source that reaches the pin's voltage | bias reference; the pin is two diode-connected nfet_01v8 (4 um, L 1 um) in series to VSS, above VDD at tt and at 1.62 V, and the benches feed it from 2.5 V through 50 ohm |
| CAL_CLK | in | CMOS, carrier divided by 16 (152.5 MHz) | comparator and logic clock |
| EN | in | CMOS | wake, low is power-down |
| PRESET, PRESET_CODE_P[3:0], PRESET_CODE_N[3:0] | in | CMOS | stored codes, loaded in place of a search |
| DONE | out | CMOS | end of search |
| READ_STROBE | in | CMOS | high at a CAL_CLK rise loads {DONE, CODE_P[3:0], CODE_N[3:0]} into the readout register |
| READ_DATA | out | CMOS | readout, MSB (DONE) first from the loading rise, one bit a CAL_CLK rise, best sampled on the falling edge |
| CODE_P[3:0], CODE_N[3:0] | logic to analog | CMOS | bank codes |
| DET_P, DET_N | analog to logic | CMOS | detector decisions, valid before the next CAL_CLK rise |

The readout register is cleared while EN is low, so a read in power-down returns zeros. The datasheet (`doc/datasheet.md`) gives the search's timing and the readout's bit order.

## Sign-off

The project is signed off by `signoff`, a tool the project needs but does not contain (read `signoff help`). Its last line is the verdict. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. There are two configurations:

| Configuration | What it judges |
|---|---|
| `signoff/pa_core.toml` | the drawn core: DRC (KLayout and Magic), LVS (netgen), extraction, the planted layout fault, and row core_pout on the extracted netlist at every corner of `signoff/pa_core.limits.toml` |
| `signoff/reclatch.toml` | every bench at every corner of `signoff/reclatch.limits.toml`, with the core extracted and the samplers, comparators and bias cell as schematic, and the project's own rows (match, gate drive, sampling) |

The `.limits.toml` files are copies of the locked specification rows and are never edited here.

## Set-up

The machine must have ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD, Yosys, OpenROAD-flow-scripts (under `$FLOW_HOME`), GNU make, `signoff` and Python 3 (`.ci/run` installs NumPy, pytest and the KLayout Python module). The sky130A PDK is expected under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make all` | builds the search logic for d_cosim, draws the core and extracts it (`build/layout/pa_core.gds`, `build/extracted/pa_core_merged.spice`) |
| `make tx` | runs the whole circuit at typical and prints its figures (likewise `sweep`, `start`, `quiet`, `pd`, `match`) |
| `make test` | the pytest suite, the logic self-check and `signoff run` on both configurations |
| `make datasheet RUN="..."` | rewrites the datasheet's specification tables from the last sign-off run's `spec/table.md` files |
| `make layout-png` | remakes `doc/pa_core_layout.png` after a layout change |
| `make crossings` | each bench at the crossings of the ranges that the corners leave out, outside CI |
| `make logic-selfcheck` | the search logic's bench around the real-number model and its reset test in Icarus |
| `make flow` | the search logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners |
| `make model` | runs the model bench at typical |
| `make model-params` | runs the model bench at each corner and copies the fitted parameter files into `doc/records/params/`, outside CI |
| `make model-records` | remakes the model's records in `doc/records/` from those files (needs matplotlib) |

CI runs `.ci/run`, which installs what it needs, runs `make test` and prints `signoff/pending`.

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| tx | `benches/tx.sp` | whole circuit from EN, search through d_cosim, 130 ns |
| sweep | `benches/sweep.sp` | both codes stepped 0 to 15 from the bench, 5 ns each |
| start | `benches/start.sp` | EN just after a CAL_CLK rise, codes preset to 8 through the logic, 40 ns |
| quiet | `benches/quiet.sp` | carrier for 49 periods, then a differential kick, 60 ns |
| pd | `benches/pd.sp` | a 20 ns burst, then EN low with carrier, clock and reference running, 140 ns |
| match | `benches/match.sp` | AC run of the balun-match alone into 50 ohm |
| core | `benches/core.sp` | the core alone at code 8 with its spirals, balun-match, bias cell and samplers, 25 ns |
| logic | `make -s -f mk/logic.mk logic-bench` | the search around the real-number model (searches ending on every code, supply and corner changes, EN and CAL_CLK interrupted, preset, readout) and the reset test, in Icarus |
| flow | `flow/run.sh` | the stock OpenROAD flow on sky130hd, then timing of the routed block at the slow and fast corners with a 5% derate |
| model | `python3 -m reclatch.model_bench` | block decks of `benches/model/` at the corner, the fit, the real-number model with the search logic in Icarus, and the whole circuit at the codes the model picked (`doc/model.md`) |

The figures are computed by `reclatch/post.py` from the traces each deck writes. Turn-on is read where a switch gate rises through the switch threshold, which the deck finds from a bench-only copy of one switch finger. `benches/records/` keeps the sweeps that chose the switch width and the balun-match and the drain network record that bounds the turn-on voltage, and `benches/blocks/` the comparator's and sampler's own benches.

Each ngspice run is single-threaded. In the clean-clone CI run of 0b8272a, with runs side by side on 8 cores, each run took the following wall time (times are from the run folders' file times, first file to last):

| Bench | Wall time a run | Runs |
|---|---|---|
| tx | 3 min 19 s to 3 min 54 s | 4 corners and 8 mismatch samples |
| sweep | 2 min 26 s to 2 min 31 s | 4 |
| quiet | 1 min 53 s to 1 min 56 s | 4 |
| start | 1 min 15 s to 1 min 29 s | 4 |
| pd | 1 min 25 s to 1 min 29 s | 4 |
| core (drawn core alone) | 1 min 26 s to 1 min 33 s | 4 |
| model | 3 min 27 s to 3 min 42 s (three ngspice runs side by side) | 4 |
| logic | 34 s | 1 |
| flow | 1 min 7 s | 1 |
| match | under a second | 4 |

The tx runs are above the plan's 3 minutes because of the extracted core. The planted faults took 6 min 5 s of the reclatch configuration's time (the model bench again at four corners, the pd bench at four and the logic bench once). The whole `.ci/run` took 20 min 52 s (0b8272a), 23 min 22 s (137478e) and 22 min 33 s (d90922c).

## Layout

![Drawn core](doc/pa_core_layout.png)

`layout/pa_core.py` draws the core with klayout.db from a device table: the two halves mirrored about the differential axis, switch fingers interleaved with substrate ties, each side's bank units in one array, and the straps sized for their current (the densities are stated in the script). The GDS is built by `make` and never committed. Magic's extraction writes every transistor finger as its own device, so `layout/merge_fingers.py` merges parallel fingers into multi-finger devices, as the schematic writes them, before the top-level benches use it.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one block a file: latch driver, switch pair, shunt bank, ZVS sampler, comparator, bias cell, core, top level, and the two planted circuit faults (`circuits/faults/`) |
| `models/` | the lumped spiral and balun-match outside the drawn core |
| `layout/` | the core's drawing script, its device cells, the finger merge and the planted layout fault |
| `rtl/` | the search logic, its bench around the model, the reset test and the planted logic fault |
| `flow/` | the OpenROAD flow's script, configuration and constraints |
| `model/` | the real-number model and its Icarus benches |
| `cosim/` | the d_cosim wrapper and a smoke deck |
| `benches/` | the sign-off benches, `benches/blocks/` for block benches, `benches/records/` for design sweeps, `benches/crossings/` for the crossing corners, `benches/model/` for the model bench's block decks |
| `reclatch/` | the measurement code, the model's fit and bench, the flow's report reader and the datasheet's table generator |
| `tests/` | its pytest suite and test inputs |
| `signoff/` | the configurations, the balun-match rows they share (`signoff/rows/`), the locked rows and the open list |
| `doc/` | the datasheet, the design review, the design notes, the model's description, the layout picture, and the model's records (`doc/records/`) |
