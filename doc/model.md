# Real-number model

`model/reclatch_model.sv` describes the amplifier as the search logic sees it: output power and turn-on drain voltage against bank code, supply and corner, the wake after en, the drain's settling after a code change and the two ZVS comparators. The corner enters only through a parameter file, which the model bench fits to block runs of the transistor circuit at that corner. Every parameter has a default, the typical corner's fit, so the model also runs without a file.

## Ports and variables

| Port | Direction | Function |
|---|---|---|
| `en` | in | wake; low is power-down, with the output off and both decisions low |
| `clk` | in | CAL_CLK; the comparators decide on its rising edge |
| `code_p[3:0]`, `code_n[3:0]` | in | bank codes |
| `det_p`, `det_n` | out | at each clk rise while en is high, `von_x_pct > threshold_pct + offset_x_pct` |

A bench reads or sets the module's real variables by hierarchical name (for example `model.vdd = 1.62;`). `vdd` is the supply, and `pout_dbm`, `pdc_mw`, `pae_pct`, `von_p_pct` and `von_n_pct` follow the inputs. The task `load(path)` reads `name value` lines (`#` starts a comment) and stops the simulation with `$fatal` on an unknown name or a line it cannot parse.

## Equations

Each side's drain capacitance is C = c0 + code c_step, and its error against the Class-E optimum is dC = C - c_opt, with c_opt = 0.685 / (w R) for the load R of one side. Each side delivers the Class-E power 1.365 VDD^2 / R less a fitted loss

    L = loss_db + loss_vdd (VDD - vdd_fit) + loss_c1 dC + loss_c2 dC^2   (dB)

and the output is the sum of the two sides. The drain feeds draw the same Class-E power less their own fitted loss of the same form, and the driver and bias draw driver_mw (VDD / vdd_fit)^driver_vdd_exponent. PAE takes 1 mW of drive off the output.

The turn-on voltage in percent of the supply is a quadratic in dC, von_opt + von_slope dC + von_curve dC^2, with a slope in VDD as well. Its slope may have either sign. On the second cut it falls as the bank grows at every corner.

After en and a dead time delay_ns, the bias settles as 1 - exp(-t / tau_bias), and the output amplitude follows bias^exponent with tau_env. The exponent is below 1 on this design, because the amplitude is close to full while the bias is still settling. With no swing the drain sits at the supply, so the turn-on voltage starts from 100% and moves to its fitted value with the amplitude. Each side's capacitance follows its code with tau_drain, which includes the bank inverters' delay.

## Model bench

The `model` bench in `signoff/reclatch.toml` runs `python3 -m reclatch.model_bench` at each corner. It simulates three block decks of `benches/model/` side by side through the corner's header and the cells' netlist, so that the drawn core is its extraction:

| Deck | Run | What is fitted from it |
|---|---|---|
| `bank.sp` | AC at the carrier, core, samplers and balun-match powered down, each code in turn, and the balun-match alone | c0 and c_step of each side, R, c_opt |
| `steps.sp` | whole circuit with codes from the bench: en at 1 ns at code 0, then codes 15, 5 and 10 for 7 ns each, 57 ns | wake (one shape and a final amplitude for each code), losses and supply power against dC, turn-on voltage against dC, tau_drain from the step to code 15, comparator reference and offsets from the decisions after 20 ns |
| `agree.sp` at the other end of the supply range, codes preset to 8 | whole circuit through the search logic, 40 ns | the supply slopes of the losses and turn-on voltage, and the driver's supply exponent |

It then writes `model_params.txt` into its run folder, runs the model with `rtl/zvs_search.sv` in Icarus (`model/tb_wake.sv`, en 0.36 ns after a CAL_CLK rise as in the tx bench), and prints `wake_ns`, from en until the model's output stays within 1 dB of its final value. Last, `agree.sp` runs the whole circuit at the codes that the model's search picked, preset through the logic, for 45 ns, and `pout_error_db` is the model's output against the last 16 carrier periods of that run. The bench also prints the fitted parameters, the quality of each fit and the ngspice CPU time.

When every decision of a side reads the same way, the decisions bound its comparator offset from one side only, and the offset is put 10% of the supply beyond that bound (the bench prints a note). The comparators' held value on this cut is far from the drain (row sample_error), so the offset is fitted from the decisions themselves rather than from the held value.

The planted fault `vg_sw_header_narrow` (`circuits/faults/`) narrows the enable header of the VG_SW follower from 40 um to 4 um. The fitted wake slows (tau_bias from 8.7 ns to 28 ns at tt, and to the fit's upper limit of 300 ns at both ss corners), and the transistor run at the picked codes is still rising 45 ns after en. In `signoff run signoff/reclatch.toml --only faults` at commit a4922e7 the fault moved model_agreement to 1.3 dB (ff_cold) to 14.5 dB (ss_hot) and was caught at every corner. The model's wake also grew to 45 ns (ff_cold) to 580 ns (ss_hot).

## Records

`make model-params` runs the model bench at each corner and copies the fitted files into `doc/records/params/`, and `make model-records` makes the records of `doc/records/` from them (Pout and PAE against supply, turn-on voltage against code, the wake with the search). The records need matplotlib.
