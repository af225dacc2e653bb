# Records of the real-number model

These records come from the real-number model (`model/reclatch_model.sv`), not from transistor runs. Its parameters were fitted at each corner by the model bench on the second cut, with the core extracted and the samplers, comparators and bias cell as schematic. The parameter files in `params/` were written by one `signoff sim signoff/reclatch.toml model --samples 0` run over the four corners at commit 0b8272a (the fourth gate drive on the redrawn core, the detector's fifth cut with its 48 um sampler) by `make model-params`, and every file here was then made from them by `make model-records`, which runs `model_records.py` beside this page. All of them are generated files.

| File | Contents |
|---|---|
| `params/CORNER.txt` | fitted parameters, one `name value` line each, as the model's `load` task reads them |
| `model_supply.csv`, `model_supply.png` | Pout, supply power and PAE from 1.62 to 1.98 V at each corner, at the codes that the model's search picks at that supply |
| `model_von.csv`, `model_von.png` | drain capacitance, Pout and turn-on voltage against code, both sides at the same code, each corner at its own supply |
| `model_wake.csv`, `model_wake.png` | the wake with the search from en, 150 ns, one sample a nanosecond |
| `model_summary.csv` | codes, Pout, PAE, search time and wake time at each corner's own supply |

## At each corner

| Corner | Supply (V) | Codes picked | Pout (dBm) | PAE (%) | Search done (ns) | Wake with search (ns) |
|---|---|---|---|---|---|---|
| tt | 1.80 | 0, 0 | 14.3 | 10.1 | 78.3 | 11.4 |
| ss_cold | 1.62 | 0, 0 | 14.0 | 13.0 | 78.3 | 16.3 |
| ss_hot | 1.62 | 0, 0 | 11.4 | 7.8 | 78.3 | 22.3 |
| ff_cold | 1.98 | 0, 0 | 16.6 | 12.0 | 78.3 | 8.2 |

The wake time is measured from en until the output stays within 1 dB of its final value. The search itself ends 78 ns after en, but its code changes move the output by less than 1 dB at every corner (0.54 dB from the last nanosecond at code 8 to the end at tt), so the wake time is the bias and envelope's own.

## Output power and efficiency against supply

![Pout and PAE against supply](model_supply.png)

| Corner | Pout at 1.62 / 1.80 / 1.98 V (dBm) | PAE at 1.62 / 1.80 / 1.98 V (%) |
|---|---|---|
| tt | 13.1 / 14.3 / 15.4 | 10.2 / 10.1 / 10.1 |
| ss_cold | 14.0 / 15.5 / 16.8 | 13.0 / 13.5 / 14.2 |
| ss_hot | 11.4 / 12.8 / 14.1 | 7.8 / 8.2 / 8.6 |
| ff_cold | 14.4 / 15.6 / 16.6 | 12.3 / 12.1 / 12.0 |

The search picks code 0 on both sides over the whole supply range at every corner. The supply dependence rests on one transistor run a corner at the other end of the range (1.98 V, or 1.62 V at ff_cold), so the curves are straight lines in loss against supply between the two points and beyond them. The model keeps the corner's process and temperature while the supply moves, so a row such as ss_hot at 1.98 V is a crossing that no corner runs.

## Turn-on voltage against code

![Turn-on voltage against code](model_von.png)

| Corner | C at code 0 / 15 (pF) | C_opt (pF) | Turn-on at code 0 / 8 / 15 (% of supply) |
|---|---|---|---|
| tt | 0.476 / 0.660 | 0.718 | 111.7 / 96.6 / 93.3 |
| ss_cold | 0.409 / 0.637 | 0.759 | 112.0 / 94.7 / 92.4 |
| ss_hot | 0.394 / 0.620 | 0.735 | 106.8 / 95.6 / 95.3 |
| ff_cold | 0.552 / 0.696 | 0.686 | 118.0 / 100.9 / 94.1 |

The capacitance is the drain's at the carrier in the differential mode with the core powered down, the balun-match's reactance included and the feed spiral left out (its inductance belongs to the Class-E set). The bank's whole range sits below the Class-E optimum 0.685 / (w R) at every corner but ff_cold, and the turn-on voltage stays above 90% of the supply at every code. The model fits it as a quadratic in the capacitance error through four codes (0, 5, 10 and 15).

## Wake with the search

![Wake with the search](model_wake.png)

Each step after 36 ns is a code change of the search. The model's detectors read high at every code, as the drain is, so the search clears every bit and the codes go 8, 4, 2, 1, 0 on both sides. At tt the output falls by 0.54 dB from the last nanosecond at code 8 to the end of the record at code 0.
