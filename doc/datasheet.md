# Reclatch datasheet

Reclatch is a 2.44 GHz differential Class-E power amplifier IP on SKY130 for a long-range wireless sensor chip. It turns a 0 dBm differential carrier into output power on a single-ended 50 ohm port from one 1.62 to 1.98 V supply, VDD, over -40 to 85 C. Its 50 uA reference comes from a source with compliance above VDD (see IREF under Pins). The node wakes it for each burst. On every wake a zero-voltage-switching (ZVS) loop tunes the drain network: just before each switch turns on, its drain is sampled through a capacitive divider, a StrongARM comparator decides whether it was still above zero, and a 4-bit successive search sets a binary MIM shunt bank on that drain. Each side has its own detector, comparator and code.

This is the second cut. It wakes, runs the search and transmits at every corner, but it does not meet the specification's output power, efficiency and turn-on voltage. In the clean-clone CI run of commit 0b8272a (transistors, core extracted) the switch gate swings 1.21 to 1.96 V above its threshold, yet the 600 um switches do not pull the drains to zero before they turn on. A record of the drain network with a bench gate drive (see the design notes) shows that with the specified spirals, a 62 ohm balun-match and the kit's thick-oxide switch the drain stays at or above 91% of the supply at turn-on for every bank code, even with a gate far better than the driver gives (schematic runs at commit 3f86d77), so the turn-on voltage rows are out of reach for this network. In the same CI run the detector's held value follows the drain within 18 to 48% of the supply, which is enough to read the drain as high at every code, so the search ends at code 0. The tables below give every row with its worst figure.

## Block diagram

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

| Block | Contents |
|---|---|
| Latch driver | low-Vt limiter, amplifying pair and thick-oxide cross-coupled pair on two spirals with 67 ohm of poly each side, EN footer and header |
| Switch pair | two 600 um nfet_g5v0d10v5 switches (L 0.5 um), gates MIM-coupled, biased at VG_SW and tuned by two spirals in series across them |
| Shunt banks | per drain, binary MIM units C, 2C, 4C and 8C in series with thick-oxide switches |
| ZVS samplers | per side, a MIM divider on the drain, a thick-oxide sampling switch clocked from the opposite gate, a second hold and a reference |
| StrongARM comparators | per side, PMOS input, clocked by CAL_CLK gated with EN |
| Bias cell | cascode mirror of IREF for the driver, a switch replica that sets VG_SW at the switch threshold, power-down |
| Search logic | synthesizable SystemVerilog, successive search, preset and readout |
| Off-core models | two drain-feed spirals, two driver spirals, two gate tune spirals and the transformer balun-match, as lumped models |

The core (driver, switch pair and both banks) is drawn as one symmetric block of 80,593 um2 (bounding box of the drawn layout, same run).

![Drawn core](pa_core_layout.png)

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | the IP's only supply; IREF needs a source with more headroom (see IREF) |
| RF_P, RF_N | in | 0 dBm available in total, 50 ohm each, antiphase | carrier, 2.44 GHz |
| OUT | out | 50 ohm, single-ended | balun-match output |
| IREF | in | 50 uA sunk into the chip, from a source that reaches the pin's voltage | bias reference; the pin is two diode-connected nfet_01v8 (4 um, L 1 um) in series to VSS, above VDD at tt and at 1.62 V, and the benches feed it from 2.5 V through 50 ohm |
| CAL_CLK | in | CMOS, carrier divided by 16 (152.5 MHz) | comparator and logic clock |
| EN | in | CMOS | wake, low is power-down |
| PRESET | in | CMOS | high loads PRESET_CODE_P and PRESET_CODE_N and skips the search |
| PRESET_CODE_P[3:0], PRESET_CODE_N[3:0] | in | CMOS | stored codes |
| READ_STROBE | in | CMOS, sampled on CAL_CLK rise | loads the readout register |
| READ_DATA | out | CMOS | readout, one bit a CAL_CLK rise |
| DONE | out | CMOS | end of search |
| CODE_P[3:0], CODE_N[3:0] | between logic and analog | CMOS | bank codes |
| DET_P, DET_N | between analog and logic | CMOS | detector decisions |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Carrier | 2.44 GHz, 0 dBm available, differential, 50 ohm each side |
| Reference current | 50 uA |
| Load | 50 ohm at OUT |

Sign-off runs every bench at four corners: tt (1.80 V, 27 C), ss at 1.62 V with high resistors and capacitors at -40 C (ss_cold) and 85 C (ss_hot), and ff at 1.98 V and -40 C with low ones (ff_cold). The power-down row runs at 85 C.

## Specification

<!-- begin run: generated by reclatch/datasheet.py, do not edit -->
The tables below come from the clean-clone CI run of commit 0b8272a (20 min 52 s on 8 cores).
<!-- end run -->
The From column says whether a figure comes from the transistors (with the drawn core extracted and the samplers, comparators and bias cell as schematic, or the drawn core alone extracted), from the real-number model, from the lumped balun-match, or from the logic's own benches.

<!-- begin specification: generated by reclatch/datasheet.py, do not edit -->
| Row | Name | Limit | Worst | Unit | Corner | From | Status |
|---|---|---|---|---|---|---|---|
| Wakes, completes the search and transmits the carrier (typical) | function_tt | at least 1 | 0 |  | tt | core extracted, rest schematic | missed |
| Wakes, completes the search and transmits the carrier | function | at least 1 | 0 |  | tt | core extracted, rest schematic | missed |
| Output power into 50 ohm, typical | pout_typ | at least 17 | 14.382 | dBm | tt | core extracted, rest schematic | missed |
| Output power into 50 ohm | pout | at least 15 | 11.084 | dBm | ss_hot | core extracted, rest schematic | missed |
| Power-added efficiency, drive subtracted, driver and bias counted | pae | at least 20 | 7.1926 | % | ss_hot | core extracted, rest schematic | missed |
| Total supply power while transmitting, typical | supply_power_typ | at most 350 | 256.64 | mW | tt | core extracted, rest schematic | met |
| Drain voltage at switch turn-on, magnitude, share of supply | von | at most 15 | 117.45 | % | ff_cold | core extracted, rest schematic | missed |
| Drain voltage at switch turn-on under mismatch, share of supply | von_mismatch | at most 15 | 111.1 | % | tt sample 7 | core extracted, rest schematic | missed |
| Largest change of turn-on drain voltage between adjacent codes, share of supply | von_step | at most 10 | 3.7626 | % | ss_cold | core extracted, rest schematic | met |
| Code steps that move the turn-on drain voltage against its trend by more than 1% of supply | von_monotonic | at most 0 | 0 |  | tt | core extracted, rest schematic | met |
| Enable to output envelope within 1 dB of final, code preset to 8, 40 ns run | settle | at most 30 | 20.902 | ns | ss_hot | core extracted, rest schematic | met |
| Enable to output envelope within 1 dB of final, search included (model) | wake_with_search | at most 150 | 22.25 | ns | ss_hot | model | met |
| Output power with the carrier removed and enable high | off_output | at most -40 | -132.35 | dBm | ff_cold | core extracted, rest schematic | met |
| Ring after a differential kick with the carrier removed, end against start | driver_stability | at most -20 | -135.48 | dB | tt | core extracted, rest schematic | met |
| Supply current of the analog blocks with enable low, 85 C | powerdown_current | at most 5 | 1.8761 | uA | ff_cold temp=85 | core extracted, rest schematic | met |
| Output power, model against transistors at the same code, magnitude | model_agreement | at most 1 | 0.47081 | dB | ss_hot | model | met |
| Failed checks in the search logic's self-checking bench around the model | logic_failures | at most 0 | 0 |  | tt | logic, Icarus | met |
| Searches checked, one at least for every code | logic_cases | at least 16 | 72 |  | tt | logic, Icarus | met |
| Outputs unknown after reset, in Icarus | logic_reset | at most 0 | 0 |  | tt | logic, Icarus | met |
| Worst setup slack at the slow and fast corners, 5% derate | flow_setup | at least 0 | 0.2452 | ns | tt | OpenROAD flow | met |
| Worst hold slack at the slow and fast corners, 5% derate | flow_hold | at least 0 | 0.1117 | ns | tt | OpenROAD flow | met |
| Violations left after detailed routing | flow_routing | at most 0 | 0 |  | tt | OpenROAD flow | met |
| Second harmonic at the 50 ohm output | h2 | at most -30 | -65.68 | dBc | ss_hot | core extracted, rest schematic | met, stretch |
| Output power into 50 ohm, typical, stretch | pout_typ_20 | at least 20 | 14.382 | dBm | tt | core extracted, rest schematic | missed, stretch |
| Area of the drawn core, reported and not bound | core_area | no limit | 80593 | um2 | the bounding box of pa_core | drawn layout | measured, stretch |
| Output power into 50 ohm of the drawn core at bank code 8 on both sides, with its spirals, balun-match and bias cell, 0 dBm drive | core_pout | at least 15 | 11.435 | dBm | ss_hot | extracted | missed |
<!-- end specification -->

The logic and flow rows have no analog corner, so they are listed at tt. The flow times its own slow and fast Liberty corners with a 5% derate. Rows function_tt and function need both codes inside 1 to 14. The detector reads the drain as above its threshold at every code, as it is, so the search ends at code 0 on both sides. The earlier codes 14 and 14 at tt came from a detector whose held value was 143 to 165% of the supply away from the drain (clean-clone CI run of 4e72695).

The design's own rows, from the same run:

<!-- begin design rows: generated by reclatch/datasheet.py, do not edit -->
| Row | Name | Limit | Worst | Unit | Corner | From | Status |
|---|---|---|---|---|---|---|---|
| Resistance the balun-match presents to drain P at the carrier, 62 ohm within 10% | match_r_p | at least 55.8, at most 68.2 | 57.413 | ohm | ss_cold | lumped model | met |
| Resistance the balun-match presents to drain N at the carrier, 62 ohm within 10% | match_r_n | at least 55.8, at most 68.2 | 65.812 | ohm | ff_cold | lumped model | met |
| Reactance at drain P at the carrier, within 10% of 62 ohm | match_x_p | at least -6.2, at most 6.2 | -5.9467 | ohm | ff_cold | lumped model | met |
| Reactance at drain N at the carrier, within 10% of 62 ohm | match_x_n | at least -6.2, at most 6.2 | -5.8525 | ohm | ff_cold | lumped model | met |
| Larger over smaller drain impedance at twice the carrier, drains in common mode | match_balance_2f0 | at most 1.2 | 1.0013 |  | ss_hot | lumped model | met |
| Larger over smaller drain impedance at three times the carrier, drains in antiphase | match_balance_3f0 | at most 1.2 | 1.0019 |  | ss_cold | lumped model | met |
| Smaller drain impedance magnitude at three times the carrier | match_open_3f0 | at least 90 | 92.908 | ohm | ff_cold | lumped model | met |
| Balun-match loss at the carrier, drain power against load power | match_loss | at most 1.3 | 1.3727 | dB | ss_hot | lumped model | missed |
| How far the switch gate falls below the switch threshold, worse side | gate_low | at least 0.3 | 1.1992 | V | ss_hot | core extracted, rest schematic | met |
| How far the switch gate rises above the switch threshold, worse side | gate_high | at least 1.2 | 1.2107 | V | ss_hot | core extracted, rest schematic | met |
| Share of the period with the gate above the switch threshold, side farther from 50% | gate_duty | at least 45, at most 55 | 54.261 | % | ss_hot | core extracted, rest schematic | met |
| Held sample referred to the drain against the drain at turn-on, worst code and side, share of supply | sample_error | at most 5 | 48.381 | % | ff_cold | core extracted, rest schematic | missed |
| Longest time from the sampling switch's turn-off to the switch turn-on | sample_early | at most 8 | 8.4018 | ps | ff_cold | core extracted, rest schematic | missed |
| Shortest time from the sampling switch's turn-off to the switch turn-on; negative samples late | sample_late | at least 0 | 0.54471 | ps | ss_hot | core extracted, rest schematic | met |
| Turn-on voltage at code 0 and code 15 on opposite sides of zero, on both sides | von_bracket | at least 1 | 0 |  | tt | core extracted, rest schematic | missed |
<!-- end design rows -->

## Main curves

These curves come from the real-number model (`doc/model.md`), with its parameters fitted at each corner to block runs of the transistor circuit by the model bench. The runs that made them, and their tables, are named in `doc/records/README.md`.

Output power and PAE against supply, at the codes that the model's search picks at each supply:

![Pout and PAE against supply](records/model_supply.png)

Turn-on drain voltage against code, both sides at the same code:

![Turn-on voltage against code](records/model_von.png)

The wake from EN with the search, at each corner:

![Wake with the search](records/model_wake.png)

## Wake and search

When EN rises, the bias cell starts its mirrors and drives VG_SW, and the driver starts switching. The search logic leaves reset on the first CAL_CLK rise after EN and waits three cycles for the bias. It then tries each bank bit from the most significant down, on both sides in step, two CAL_CLK cycles a bit. For each bit it sets the trial code, lets the drain settle for one period, and reads that side's DET at the next rise. DET high means the drain was still above the threshold at turn-on, so the bit is cleared. DONE rises on the twelfth CAL_CLK rise after EN (about 79 ns at 152.5 MHz), and both codes are then held for the burst.

With PRESET high the stored codes pass straight to the banks and DONE rises with the first CAL_CLK rise after EN. From EN with the code preset, the output envelope is within 1 dB of its final value in at most 20.9 ns (ss_hot) against the 30 ns of row settle, in the clean-clone CI run of 0b8272a (transistors, core extracted).

## Readout

For production test the logic returns DONE and both codes on one pin. READ_STROBE high at a CAL_CLK rise loads {DONE, CODE_P[3:0], CODE_N[3:0]} into a 9-bit register, and READ_DATA shows its most significant bit (DONE) from that rise. Each later CAL_CLK rise with READ_STROBE low shifts the next bit out, so the ninth bit (CODE_N[0]) appears at the eighth rise after the loading one. READ_DATA is best sampled on the falling edge. A strobe held high reloads the register at every rise. The register is cleared while EN is low, so a read in power-down returns zeros. It takes the codes as the banks see them, preset included.

| Bit on READ_DATA, after the loading rise | Value |
|---|---|
| 0 (at the loading rise) | DONE |
| 1 to 4 | CODE_P[3] to CODE_P[0] |
| 5 to 8 | CODE_N[3] to CODE_N[0] |

## Power-down

With EN low every DC path from VDD is cut: the driver's footer and header are off, VG_SW and VB_DRV are held at VSS, the detector's hold nodes are reset and the calibration clock is gated inside the comparators. The carrier, CAL_CLK and IREF may keep running. The supply current is then at most 1.88 uA at 85 C (ff_cold, clean-clone CI run of 0b8272a, transistors) against the 5 uA of row powerdown_current.
