# Records of the real-number model

These records come from the real-number model (`model/reclatch_model.sv`), not from transistor runs. Its parameters were fitted at each corner by the model bench on the second cut, with the core extracted and the samplers, comparators and bias cell as schematic. The parameter files in `params/` were written by `make model-params` at commit a4922e7 (one `signoff sim ... model` run a corner), and every file here was then made from them by `make model-records`, which runs `model_records.py` beside this page. All of them are generated files.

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
| tt | 1.80 | 0, 0 | 13.0 | 7.5 | 78.3 | 15.8 |
| ss_cold | 1.62 | 15, 15 | 13.8 | 12.5 | 78.3 | 26.2 |
| ss_hot | 1.62 | 0, 0 | 8.5 | 4.0 | 78.3 | 24.7 |
| ff_cold | 1.98 | 0, 0 | 15.9 | 10.0 | 78.3 | 10.2 |

The wake time is measured from en until the output stays within 1 dB of its final value. The search itself ends 78 ns after en, but its code changes move the output by less than 1 dB at every corner (0.7 dB at most, at ss_hot), so the wake time is the bias and envelope's own.

## Output power and efficiency against supply

![Pout and PAE against supply](model_supply.png)

| Corner | Pout at 1.62 / 1.80 / 1.98 V (dBm) | PAE at 1.62 / 1.80 / 1.98 V (%) |
|---|---|---|
| tt | 11.7 / 13.0 / 14.2 | 7.2 / 7.5 / 7.7 |
| ss_cold | 13.8 / 15.3 / 16.8 | 12.5 / 13.3 / 14.1 |
| ss_hot | 8.5 / 10.3 / 12.1 | 4.0 / 4.7 / 5.5 |
| ff_cold | 13.4 / 14.7 / 15.9 | 9.5 / 9.7 / 10.0 |

The search picks the same codes over the whole supply range at every corner. The supply dependence rests on one transistor run a corner at the other end of the range (1.98 V, or 1.62 V at ff_cold), so the curves are straight lines in loss against supply between the two points and beyond them. The model keeps the corner's process and temperature while the supply moves, so a row such as ss_hot at 1.98 V is a crossing that no corner runs.

## Turn-on voltage against code

![Turn-on voltage against code](model_von.png)

| Corner | C at code 0 / 15 (pF) | C_opt (pF) | Turn-on at code 0 / 8 / 15 (% of supply) |
|---|---|---|---|
| tt | 0.473 / 0.657 | 0.718 | 109.7 / 95.4 / 92.2 |
| ss_cold | 0.406 / 0.634 | 0.759 | 105.8 / 91.0 / 90.2 |
| ss_hot | 0.391 / 0.617 | 0.735 | 106.2 / 96.1 / 96.3 |
| ff_cold | 0.549 / 0.693 | 0.686 | 115.5 / 98.8 / 92.1 |

The capacitance is the drain's at the carrier in the differential mode with the core powered down, the balun-match's reactance included and the feed spiral left out (its inductance belongs to the Class-E set). The bank's whole range sits below the Class-E optimum 0.685 / (w R) at every corner but ff_cold, and the turn-on voltage stays near or above 90% of the supply at every code. The model fits it as a quadratic in the capacitance error through four codes (0, 5, 10 and 15), which is why the ss corners turn up slightly past code 11. The transistor runs show the same flattening (ss_hot 95.7% at code 10 and 96.3% at code 15).

## Wake with the search

![Wake with the search](model_wake.png)

Each step after 36 ns is a code change of the search. At tt the codes go 8, 4, 2, 1, 0 on both sides and each step lowers the output by 0.1 to 0.3 dB, 0.62 dB in all.
