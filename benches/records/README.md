# Design records of the output stage

These decks are run by hand, outside CI. Each runner writes the corner's model
header itself, so it is called from any folder with a run folder and a corner.

```
python3 benches/records/switch_sweep.py RUNDIR ss_hot --widths 500,700,1000 --offsets 0,0.3,0.5
python3 benches/records/balun_match.py tt
python3 benches/records/gate_drive.py RUNDIR tt tune_gate_cx2+rep10+rd67 --base 0110f68
python3 benches/records/drain_network.py RUNDIR --corner tt --jobs 3
```

## Switch sweep

`switch_sweep.sp` holds the output stage with its supplies metered apart, the
switch width as a parameter of `switch_pair`, and a bench-only finger that gives
the switch threshold at the corner (100 nA a square at 0.1 V drain). An offset of
0 keeps the level that the bias cell's replica sets. Any other offset replaces
VG_SW by a bench source at the threshold plus the offset, so the gate level can
be swept apart from the replica. Each point is a 30 ns transient (20 ns before
the third driver), and the figures
come from the last 16 carrier periods. The bank codes are set from the bench.

The first two tables were taken at ss_hot with code 8 on the first driver.
They set the width at the time (700 um) and a replica that put VG_SW about
0.5 V above the threshold. Note that the runner then wrote the replica's level
through a conditional B source that read back a constant, so the rows marked
"replica" may have been taken at a fixed 1.0 V rather than at the replica.

| W (um) | VG_SW above Vth (V) | Pout (dBm) | PAE (%) | Pdc (mW) | Driver (mW) | Gate low (V) | Gate high (V) | Duty (%) | Turn-on (% VDD) |
|---|---|---|---|---|---|---|---|---|---|
| 500 | replica | 8.1 | 5.5 | 100 | 58 | 0.19 | 1.66 | 62 | 97 |
| 500 | 0.3 | 8.8 | 6.4 | 104 | 58 | 0.24 | 1.72 | 63 | 97 |
| 500 | 0.5 | 10.9 | 9.5 | 121 | 58 | 0.45 | 1.92 | 71 | 102 |
| 700 | replica | 9.6 | 7.9 | 104 | 55 | 0.27 | 1.56 | 64 | 102 |
| 700 | 0.3 | 10.3 | 9.0 | 109 | 55 | 0.33 | 1.61 | 67 | 105 |
| 700 | 0.5 | 12.3 | 12.4 | 129 | 54 | 0.56 | 1.82 | 78 | 127 |
| 700 | 0.7 | 13.2 | 13.0 | 152 | 53 | 0.80 | 2.02 | 100 | - |
| 700 | 0.9 | 13.2 | 10.6 | 186 | 53 | 1.02 | 2.21 | 100 | - |
| 1000 | replica | 10.0 | 8.9 | 102 | 52 | 0.40 | 1.45 | 70 | 117 |
| 1000 | 0.3 | 10.8 | 10.1 | 109 | 51 | 0.48 | 1.50 | 74 | 125 |
| 1000 | 0.7 | 12.5 | 9.1 | 187 | 50 | 1.00 | 1.87 | 100 | - |
| 1000 | 0.9 | 12.0 | 6.1 | 244 | 50 | 1.22 | 2.07 | 100 | - |

Note that no point reaches the 20% PAE that the specification asks at every
corner. The gate never rises more than about 1.1 V above the threshold at
ss_hot, so the switch stays resistive and the drain does not fall to zero before
turn-on at any code (the turn-on voltage is near the supply from code 0 to 15).
The offset helps because the switch then conducts harder, at the price of a duty
well above 50%. The table is kept as it was taken, before the limiter headers
were changed for power-down leakage.

The same sweep on the final driver (high-Vt header on limiter stages two and
three), with VG_SW from the final replica:

| W (um) | VG_SW | Pout (dBm) | PAE (%) | Pdc (mW) | Driver (mW) | Gate low (V) | Gate high (V) | Duty (%) | Turn-on (% VDD) |
|---|---|---|---|---|---|---|---|---|---|
| 500 | replica | 7.4 | 4.3 | 104 | 65 | 0.20 | 1.69 | 62 | 97 |
| 700 | replica | 8.7 | 6.0 | 107 | 62 | 0.29 | 1.56 | 65 | 102 |
| 1000 | replica | 8.7 | 6.0 | 107 | 61 | 0.48 | 1.37 | 71 | 116 |

## Balun-match

`balun_match.sp` drives the balun-match alone with +I and -I at the carrier and
three times the carrier, and with +I into both inputs at twice the carrier.

| Corner | Z_p (ohm) | Z_n (ohm) | Loss (dB) | abs(Z) at 3f0 (ohm) | abs(Z) at 2f0, common mode (ohm) |
|---|---|---|---|---|---|
| tt | 61.1 + j0.0 | 63.4 + j0.1 | 1.19 | 97.5 | 1587 and 1589 |
| ss_cold | 57.4 + j4.4 | 59.6 + j4.5 | 0.98 | 97.9 | 1584 and 1586 |
| ss_hot | 59.2 + j5.6 | 61.4 + j5.6 | 1.37 | 101.3 | 1584 and 1586 |
| ff_cold | 63.4 - j5.9 | 65.8 - j5.9 | 0.99 | 92.9 | 1590 and 1592 |

The loss at ss_hot is above 1.3 dB because the windings follow the kit's top
metal temperature coefficient, so their Q falls from 13 to about 11 at 85 C.
The windings and capacitors were chosen by a small numerical search over the two
winding scales and the two series capacitors, with the reactance at both cap
corners and the impedance at three times the carrier as constraints.

## Second driver

VG_SW now sits at the switch threshold. The replica is 50 fingers of the switch
at 200 uA, twice the threshold density, because as a diode it sees about 0.8 V
of drain and its DIBL would otherwise put it about 40 mV low. An LVT copy of
the follower at the follower's own current density is stacked on the replica,
so the follower's gate-source drop cancels. With the carrier running the gate
is above the threshold for 53 to 54% of the period at every corner.

The driver node was the other half of the problem. The 600 um cross pair and
its 1 pF couplers put about 2.6 pF on each output, so the tank sat near 1.9 GHz,
and with the limiter resting at its trip point both pairs conducted with no
carrier and the cross pair rang the tank at ss_cold. We now rest the limiter off
with a pull-up of twenty times the feedback resistor on each input, so the
amplifying pair idles at a few mA. That only tracks over the corners if the
first two stages are alike, so the first stage is now a plain inverter on the
gated supply with the same 1:2 ratio as the second. The taper was also made
gentler, since at ss_cold a stage with a fan-out of three has a gain of about
one at the carrier and the old chain never toggled there.

The cross pair is 480 um with 0.8 pF couplers and the switch 600 um with
7 x 1.17 pF couplers. Small-signal, the node now resonates near 2.25 GHz at
about 40 ohm, against 1.84 GHz (and a negative resistance at ss_cold) before.
The sweep on this driver, code 8:

| Corner | W (um) | Pout (dBm) | PAE (%) | Pdc (mW) | Driver (mW) | Gate low (V) | Gate high (V) | Duty (%) | Turn-on (% VDD) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 600 | 9.9 | 6.3 | 141 | 89 | -0.20 | 1.53 | 54 | 107 |
| ss_hot | 500 | 0.3 | 0.1 | 68 | 51 | 0.03 | 1.28 | 53 | 107 |
| ss_hot | 600 | 1.3 | 0.5 | 68 | 51 | 0.06 | 1.25 | 53 | 106 |
| ss_hot | 700 | 1.9 | 0.8 | 68 | 50 | 0.09 | 1.21 | 53 | 105 |

The gate now falls well below the threshold but rises only 0.5 V above it at
ss_hot (0.75 V at tt), against the 1.2 V that the budget asks. A wider cross
pair with larger couplers (640 um, 1.15 pF) gave only 0.05 V more at ss_hot,
because the added capacitance pulls the tank down to 2.1 GHz. Reaching 1.2 V
needs about twice the driver current at the same node capacitance, which this
stack of a thin switch under a thick cross pair does not give.

## Third driver

The second driver ran out of current, not of tuning. Its node is about 35 ohm
with a Q near one, so detuning cost little, but every extra micron of cross pair
pulled the node further below the carrier. We now place two more spirals
(`xtune_p`, `xtune_n`, the same lumped model) in series between DRV_P and DRV_N
with a floating midpoint. In the differential mode each side sees 1.485 nH more
in parallel with its own load spiral, which resonates about 2.9 pF per side at
the carrier, while the common mode still sees the load spiral alone.

With that room the cross pair is 960 um with 4 x 1 pF couplers, the amplifying
pair 1000 um and the limiter's last stage half as wide again (120/240 um). The
cross pair cannot go wider in one device, because ngspice finds no thick-oxide
model bin for 1200 um. The second stage is left as it was, so the fan-out of the
first stage stays at two for ss_cold. A small-signal look at tt with EN high and
no carrier, differential current into the driver outputs:

| Driver | Peak (GHz) | abs(Z) at peak (ohm) | Z at 2.44 GHz (ohm) |
|---|---|---|---|
| second driver with the tune spirals added | 3.01 | 35.3 | 30.9 at 28 degrees |
| third driver, tt | 2.47 | 34.3 | 34.3 at 1 degree |
| third driver, ss_hot | 2.46 | 37.4 | 37.4 at -0.5 degree |

The tune spirals alone lower the node to about 35 ohm, so they lose swing until
the larger pair uses the room. The sweep deck now holds the tune spirals, and
its transient is 30 ns because at ss_hot the driver takes up to 16 ns to reach
full swing. The table was taken with one 44 um MIM of the same area in place of
each set of four couplers. Switch width 600 um, code 8:

| Corner | Pout (dBm) | PAE (%) | Pdc (mW) | Driver (mW) | Gate low (V) | Gate high (V) | Threshold (V) | Duty (%) | Turn-on (% VDD) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13.6 | 9.3 | 237 | 161 | -0.50 | 2.02 | 0.78 | 52 | 100 |
| ss_cold | 13.3 | 12.3 | 166 | 102 | -0.37 | 1.95 | 0.93 | 52 | 97 |
| ss_hot | 8.8 | 4.8 | 138 | 96 | -0.35 | 1.67 | 0.75 | 53 | 102 |
| ff_cold | 16.6 | 12.2 | 362 | 249 | -0.61 | 2.41 | 0.82 | 51 | 104 |

The gate now rises 1.24 V above the threshold at tt and 0.92 V at ss_hot, against
0.75 V and 0.49 V before, and the edges stay within 80 ps. The switch is still
the limit. At ss_hot a 600 um switch with 0.9 V of overdrive carries about
50 mA (a square-law estimate from 6 ohm at 700 um and 1.2 V), while the q = 1.41 set needs a peak near 110 mA, so the drain never falls
to zero before turn-on and the turn-on voltage stays near the supply at every
code. The driver now takes 160 mW at tt, above its budget of 95 to 130 mW.

The project benches on this driver (`signoff sim`, schematic, tx with no
mismatch samples). Gate low and high are the tx figures, that is the distance
below and above the threshold. The search ends at code 0 or 15 because the
turn-on voltage does not bracket zero.

| Corner | Pout (dBm) | PAE (%) | Pdc (mW) | Driver (mW) | Threshold (V) | VG_SW (V) | Gate low (V) | Gate high (V) | Duty (%) | Edge (ps) | Turn-on (% VDD) | Code | Settle (ns) | Quiet Pout (dBm) | Decay (dB) | Power-down at 85 C (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.2 | 8.2 | 242 | 169 | 0.785 | 0.770 | 1.30 | 1.24 | 51.7 | 75 | 113 | 0 | 18.4 | -97.2 | -97.8 | 0.33 |
| ss_cold | 14.0 | 13.3 | 183 | 119 | 0.927 | 0.856 | 1.28 | 1.11 | 49.9 | 84 | 90 | 15 | 24.2 | -121.2 | -122.0 | 0.10 |
| ss_hot | 9.3 | 4.9 | 151 | 109 | 0.757 | 0.739 | 1.13 | 0.95 | 52.4 | 77 | 105 | 0 | 27.5 | -108.7 | -110.4 | 0.10 |
| ff_cold | 15.9 | 11.0 | 346 | 239 | 0.825 | 0.809 | 1.45 | 1.51 | 51.0 | 72 | 122 | 0 | 14.8 | -100.3 | -97.7 | 1.47 |

Against the second driver, Pout rose from 9.7 to 13.2 dBm at tt and from 1.9 to
9.3 dBm at ss_hot. The gate misses 1.2 V above the threshold at ss_cold and
ss_hot, and its edge is 84 ps at ss_cold. The settle time at ss_hot rose from
25.4 to 27.5 ns, which leaves little margin under 30 ns.

## Bank range

A 2.44 GHz AC look at one drain at tt, with the switch off, the bank and the
sampler's divider, averaged over drain voltages of 0.2 to 6 V:

| Code | Switch, bank and divider (pF) | With feed spiral (0.1 pF) and 139 fF of wiring (pF) | Limit (pF) |
|---|---|---|---|
| 0 | 0.46 | 0.70 | at most 0.60 |
| 15 | 0.65 | 0.89 | at least 0.85 |

Code 15 is in range but code 0 is 0.10 pF over, and the effective span is only
0.19 pF, because each off unit still holds about 7.5 fF.

## Gate drive

`gate_drive.sp` is the switch sweep's output stage with the driver node, the
cross pair's source and gate and the amplifying gate saved as well. Its runner
copies the circuits into the run folder and applies a variant's edits to the
copies, so a variant never touches `circuits/`. Variants are edits of the third
driver and are joined with `+` (`tune_gate_cx2+rep10+rd67`). The tune spirals are
placed as the top level places them unless a variant moves them. Each run is
30 ns at code 8 with a 600 um switch unless the table says otherwise, and the
figures come from the last 16 carrier periods. Gate low and high are the
distances below and above the threshold, and the edge is the slower 20 to 80%
edge of gate P. Ratio is the gate's fundamental over the driver node's.

| Run | Variant | Corner | Pout (dBm) | PAE (%) | Driver (mW) | Driver node (V) | Ratio | Gate low (V) | Gate high (V) | Duty (%) | Edge (ps) | Turn-on (% VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | third driver | tt | 13.5 | 8.6 | 177 | 0.24 to 3.15 | 0.88 | 1.33 | 1.26 | 51.0 | 73 | 102 |
| 4 | third driver | ss_hot | 8.8 | 4.4 | 109 | 0.30 to 2.62 | 0.90 | 1.19 | 0.93 | 51.5 | 75 | 102 |
| 2 | drain resistors 100 ohm | tt | 14.0 | 10.6 | 149 | 0.15 to 3.33 | 0.88 | 1.42 | 1.39 | 50.2 | 84 | 97 |
| 7 | drain resistors 100 ohm | ss_hot | 10.0 | 6.4 | 93 | 0.20 to 2.75 | 0.90 | 1.30 | 1.03 | 51.0 | 87 | 96 |
| 6 | drain resistors 200 ohm | tt | 14.1 | 11.6 | 133 | 0.10 to 3.40 | 0.88 | 1.47 | 1.45 | 49.7 | 91 | 95 |
| 3 | no drain resistors | tt | 14.0 | 12.5 | 118 | 0.03 to 3.56 | 0.88 | 1.55 | 1.56 | 49.1 | 103 | 93 |
| 5 | VG_SW 0.2 V up (bench level) | tt | 15.0 | 11.3 | 176 | 0.24 to 3.16 | 0.88 | 1.08 | 1.48 | 54.6 | 76 | 93 |
| 9 | VG_SW 0.15 V up (bench level) | ss_hot | 11.1 | 7.2 | 108 | 0.30 to 2.62 | 0.90 | 0.97 | 1.11 | 56.1 | 77 | 95 |
| 10 | last limiter stage 1.5 times wider | ss_hot | 9.0 | 4.4 | 117 | 0.29 to 2.65 | 0.90 | 1.19 | 0.96 | 51.3 | 75 | 102 |
| 8 | 0.8 pF MIM from the tune midpoint to VSS | tt | 13.5 | 8.6 | 176 | 0.25 to 3.20 | 0.88 | 1.31 | 1.30 | 50.5 | 76 | 101 |
| 11 | tune spirals across the gates | tt | 14.2 | 9.7 | 179 | 0.26 to 3.08 | 1.03 | 1.53 | 1.42 | 51.3 | 76 | 100 |
| 12 | tune spirals across the gates | ss_hot | 9.8 | 5.5 | 110 | 0.32 to 2.56 | 1.03 | 1.32 | 1.03 | 51.7 | 77 | 101 |
| 13 | one tune spiral across the gates, none on the driver | tt | 13.7 | 8.0 | 209 | 0.29 to 3.26 | 1.25 | 1.81 | 1.93 | 49.8 | 87 | 112 |
| 14 | one tune spiral across the gates, none on the driver | ss_hot | 7.8 | 3.2 | 123 | 0.50 to 2.41 | 1.23 | 1.30 | 1.05 | 50.0 | 104 | 109 |
| 15 | as 14, six cross couplers | ss_hot | 5.3 | 1.8 | 107 | 0.58 to 2.28 | 1.24 | 1.20 | 0.88 | 49.6 | 118 | 111 |
| 17 | as 14, two cross couplers | ss_hot | 7.6 | 3.0 | 125 | 0.56 to 2.33 | 1.23 | 1.21 | 0.96 | 50.2 | 99 | 105 |
| 18 | tune spirals across the gates, two cross couplers | tt | 14.2 | 9.6 | 181 | 0.27 to 3.18 | 1.03 | 1.53 | 1.52 | 50.7 | 68 | 107 |
| 16 | tune spirals across the gates, two cross couplers | ss_hot | 10.2 | 5.8 | 116 | 0.33 to 2.65 | 1.03 | 1.32 | 1.12 | 50.9 | 71 | 105 |
| 19 | as 16, replica of 10 fingers | ss_hot | 11.0 | 6.9 | 115 | 0.33 to 2.65 | 1.03 | 1.23 | 1.21 | 52.6 | 72 | 101 |
| 20 | as 16, drain resistors 67 ohm | ss_hot | 10.8 | 6.9 | 109 | 0.27 to 2.74 | 1.03 | 1.39 | 1.21 | 50.7 | 74 | 103 |
| 21 | as 16 with both, the fourth driver | tt | 14.8 | 11.4 | 169 | 0.22 to 3.30 | 1.03 | 1.50 | 1.71 | 51.4 | 73 | 101 |
| 22 | as 16 with both, the fourth driver | ss_hot | 11.5 | 7.9 | 109 | 0.27 to 2.75 | 1.03 | 1.30 | 1.30 | 52.3 | 75 | 99 |
| 29 | fourth driver, 800 um switch | ss_hot | 12.6 | 10.2 | 107 | 0.30 to 2.63 | 0.99 | 1.22 | 1.13 | 53.0 | 80 | 98 |
| 30 | fourth driver, 1 mm switch | ss_hot | 12.8 | 11.0 | 105 | 0.35 to 2.55 | 0.95 | 1.13 | 0.98 | 53.7 | 87 | 104 |

Run numbers follow the log of this attempt, in which runs 23 to 28 were project
benches or did not simulate. Runs 1 to 22 were taken on the third driver's
circuits (commit 0110f68) and runs 29 and 30 on the fourth driver, with the
working tree as it is committed (no `--base`). Runs 5 and 9 replaced VG_SW by a
behavioural level above the replica. The record no longer offers that, because
an ideal source between the bias cell and the switch is not allowed in the
project, so they cannot be rerun from it. The same question was answered
through the replica in run 19. The third driver's drain
resistors are 8 x 400 ohm (50 ohm) a side, and the 67, 100 and 200 ohm rows keep
6, 4 and 2 of the units. `switch_sweep.sp` now places the tune spirals across
the gates as the top level does, while its tables above were taken with them
across the driver outputs.

## Drain network

`drain_network.py` writes each deck itself. Both switch gates are driven from a
bench source through 5 ohm, from 1 V below the switch threshold (found at the
corner from one finger, 100 nA a square at 0.1 V) to 2 V above it, with
trapezoid edges of 30 ps unless the case names others. The gate is above the
threshold for the given share of the period. The first four cases replace the
switch by an ideal 0.5 or 5 ohm switch, and the first three also the bank by
an ideal drain capacitance. These are bounds for the network, not the IP. The
case `textbook` also replaces the feeds by lossless 2.97 nH and the
balun-match by 62 ohm behind a tank of Q 10 on each side. Each point is 40 ns,
and the figures come from the last 8 carrier periods, with the turn-on voltage
read on side P.

The tables below are the runner's output at commit 3f86d77 (`--jobs 3` at tt,
and `--cases kit_switch,kit_switch_60ps,kit_switch_120ps,kit_switch_ip_edges`
at ss_hot and ff_cold). The last case was run again at each corner after it was
renamed `kit_switch_120ps_1v7` (commit b168cb6), with the same figures. The
design notes discuss them.

| corner | case | gate above threshold (%) | drain C (pF) or code | von (% VDD) | Pout (dBm) | drain eff. (%) | drain peak (V) |
|---|---|---|---|---|---|---|---|
| tt | textbook | 45.0 | 0.5 | 158 | 22.2 | 91 | 8.70 |
| tt | textbook | 45.0 | 0.6 | 59 | 22.0 | 96 | 7.58 |
| tt | textbook | 45.0 | 0.72 | 26 | 21.3 | 97 | 6.54 |
| tt | textbook | 45.0 | 0.85 | 33 | 20.8 | 97 | 5.78 |
| tt | textbook | 50.0 | 0.5 | 14 | 22.9 | 97 | 9.06 |
| tt | textbook | 50.0 | 0.6 | -18 | 22.1 | 97 | 7.65 |
| tt | textbook | 50.0 | 0.72 | 1 | 21.4 | 97 | 6.57 |
| tt | textbook | 50.0 | 0.85 | 38 | 21.0 | 97 | 5.87 |
| tt | textbook | 55.0 | 0.5 | -81 | 22.7 | 95 | 8.91 |
| tt | textbook | 55.0 | 0.6 | -41 | 21.9 | 97 | 7.53 |
| tt | textbook | 55.0 | 0.72 | 18 | 21.4 | 97 | 6.59 |
| tt | textbook | 55.0 | 0.85 | 74 | 21.2 | 95 | 6.01 |
| tt | losses | 45.0 | 0.3 | 286 | 15.8 | 37 | 6.74 |
| tt | losses | 45.0 | 0.4 | 198 | 17.7 | 49 | 6.21 |
| tt | losses | 45.0 | 0.5 | 125 | 18.3 | 56 | 5.68 |
| tt | losses | 45.0 | 0.6 | 86 | 18.4 | 60 | 5.23 |
| tt | losses | 45.0 | 0.7 | 72 | 18.3 | 62 | 4.86 |
| tt | losses | 45.0 | 0.8 | 71 | 18.2 | 63 | 4.58 |
| tt | losses | 50.0 | 0.3 | 238 | 17.9 | 45 | 7.28 |
| tt | losses | 50.0 | 0.4 | 122 | 18.9 | 54 | 6.50 |
| tt | losses | 50.0 | 0.5 | 67 | 18.9 | 58 | 5.84 |
| tt | losses | 50.0 | 0.6 | 53 | 18.8 | 61 | 5.33 |
| tt | losses | 50.0 | 0.7 | 58 | 18.7 | 62 | 4.95 |
| tt | losses | 50.0 | 0.8 | 71 | 18.5 | 62 | 4.67 |
| tt | losses | 55.0 | 0.3 | 133 | 19.2 | 49 | 7.68 |
| tt | losses | 55.0 | 0.4 | 44 | 19.3 | 55 | 6.66 |
| tt | losses | 55.0 | 0.5 | 30 | 19.2 | 58 | 5.92 |
| tt | losses | 55.0 | 0.6 | 45 | 19.0 | 60 | 5.41 |
| tt | losses | 55.0 | 0.7 | 68 | 18.9 | 61 | 5.05 |
| tt | losses | 55.0 | 0.8 | 91 | 18.8 | 60 | 4.79 |
| tt | balun | 45.0 | 0.3 | 144 | 15.1 | 31 | 6.81 |
| tt | balun | 45.0 | 0.4 | 131 | 16.2 | 37 | 6.15 |
| tt | balun | 45.0 | 0.5 | 98 | 16.8 | 42 | 5.56 |
| tt | balun | 45.0 | 0.6 | 75 | 17.0 | 45 | 5.09 |
| tt | balun | 45.0 | 0.7 | 66 | 17.0 | 47 | 4.73 |
| tt | balun | 45.0 | 0.8 | 68 | 16.9 | 48 | 4.44 |
| tt | balun | 50.0 | 0.3 | 132 | 16.4 | 34 | 6.82 |
| tt | balun | 50.0 | 0.4 | 101 | 17.1 | 39 | 6.18 |
| tt | balun | 50.0 | 0.5 | 70 | 17.4 | 43 | 5.60 |
| tt | balun | 50.0 | 0.6 | 60 | 17.4 | 45 | 5.14 |
| tt | balun | 50.0 | 0.7 | 65 | 17.3 | 47 | 4.78 |
| tt | balun | 50.0 | 0.8 | 76 | 17.2 | 47 | 4.51 |
| tt | balun | 55.0 | 0.3 | 116 | 17.3 | 36 | 7.05 |
| tt | balun | 55.0 | 0.4 | 72 | 17.7 | 40 | 6.34 |
| tt | balun | 55.0 | 0.5 | 55 | 17.7 | 43 | 5.72 |
| tt | balun | 55.0 | 0.6 | 63 | 17.7 | 45 | 5.25 |
| tt | balun | 55.0 | 0.7 | 80 | 17.6 | 45 | 4.91 |
| tt | balun | 55.0 | 0.8 | 100 | 17.5 | 45 | 4.67 |
| tt | device_capacitance | 45.0 | code 0 | 120 | 16.2 | 36 | 5.77 |
| tt | device_capacitance | 45.0 | code 5 | 104 | 16.5 | 39 | 5.38 |
| tt | device_capacitance | 45.0 | code 10 | 91 | 16.6 | 41 | 5.07 |
| tt | device_capacitance | 45.0 | code 15 | 83 | 16.7 | 42 | 4.82 |
| tt | device_capacitance | 50.0 | code 0 | 95 | 17.0 | 38 | 5.81 |
| tt | device_capacitance | 50.0 | code 5 | 81 | 17.1 | 40 | 5.43 |
| tt | device_capacitance | 50.0 | code 10 | 74 | 17.1 | 42 | 5.12 |
| tt | device_capacitance | 50.0 | code 15 | 72 | 17.1 | 43 | 4.88 |
| tt | device_capacitance | 55.0 | code 0 | 77 | 17.5 | 39 | 5.97 |
| tt | device_capacitance | 55.0 | code 5 | 71 | 17.5 | 40 | 5.57 |
| tt | device_capacitance | 55.0 | code 10 | 71 | 17.5 | 42 | 5.25 |
| tt | device_capacitance | 55.0 | code 15 | 76 | 17.5 | 42 | 5.01 |
| tt | kit_switch | 45.5 | code 0 | 146 | 15.1 | 34 | 5.70 |
| tt | kit_switch | 45.5 | code 5 | 127 | 15.6 | 37 | 5.34 |
| tt | kit_switch | 45.5 | code 10 | 112 | 15.9 | 40 | 5.04 |
| tt | kit_switch | 45.5 | code 15 | 102 | 16.1 | 42 | 4.79 |
| tt | kit_switch | 50.5 | code 0 | 125 | 16.2 | 37 | 5.70 |
| tt | kit_switch | 50.5 | code 5 | 109 | 16.5 | 39 | 5.34 |
| tt | kit_switch | 50.2 | code 10 | 103 | 16.7 | 41 | 5.04 |
| tt | kit_switch | 50.2 | code 15 | 98 | 16.7 | 43 | 4.80 |
| tt | kit_switch | 55.8 | code 0 | 111 | 17.0 | 39 | 5.70 |
| tt | kit_switch | 55.2 | code 5 | 105 | 17.1 | 41 | 5.35 |
| tt | kit_switch | 55.2 | code 10 | 102 | 17.2 | 42 | 5.07 |
| tt | kit_switch | 55.2 | code 15 | 105 | 17.2 | 43 | 4.84 |
| tt | kit_switch_400um | 45.5 | code 0 | 167 | 12.7 | 25 | 5.89 |
| tt | kit_switch_400um | 45.5 | code 5 | 153 | 13.5 | 28 | 5.49 |
| tt | kit_switch_400um | 45.5 | code 10 | 134 | 14.2 | 31 | 5.15 |
| tt | kit_switch_400um | 45.2 | code 15 | 121 | 14.6 | 34 | 4.86 |
| tt | kit_switch_400um | 50.2 | code 0 | 152 | 14.3 | 28 | 5.94 |
| tt | kit_switch_400um | 50.2 | code 5 | 134 | 14.8 | 31 | 5.50 |
| tt | kit_switch_400um | 50.2 | code 10 | 116 | 15.2 | 34 | 5.13 |
| tt | kit_switch_400um | 50.2 | code 15 | 103 | 15.5 | 36 | 4.84 |
| tt | kit_switch_400um | 55.2 | code 0 | 138 | 15.3 | 30 | 5.78 |
| tt | kit_switch_400um | 55.2 | code 5 | 118 | 15.7 | 33 | 5.38 |
| tt | kit_switch_400um | 55.2 | code 10 | 104 | 15.9 | 35 | 5.06 |
| tt | kit_switch_400um | 55.2 | code 15 | 97 | 16.1 | 36 | 4.80 |
| tt | kit_switch_60ps | 45.8 | code 5 | 130 | 14.5 | 34 | 5.07 |
| tt | kit_switch_60ps | 45.8 | code 10 | 115 | 15.0 | 37 | 4.83 |
| tt | kit_switch_60ps | 45.8 | code 15 | 104 | 15.3 | 39 | 4.62 |
| tt | kit_switch_60ps | 50.7 | code 5 | 110 | 15.7 | 37 | 5.17 |
| tt | kit_switch_60ps | 50.5 | code 10 | 101 | 16.0 | 40 | 4.90 |
| tt | kit_switch_60ps | 50.5 | code 15 | 95 | 16.2 | 41 | 4.68 |
| tt | kit_switch_60ps | 55.5 | code 5 | 102 | 16.6 | 39 | 5.14 |
| tt | kit_switch_60ps | 55.5 | code 10 | 97 | 16.7 | 41 | 4.89 |
| tt | kit_switch_60ps | 55.5 | code 15 | 97 | 16.8 | 43 | 4.68 |
| tt | kit_switch_120ps | 46.0 | code 5 | 130 | 12.2 | 27 | 4.36 |
| tt | kit_switch_120ps | 46.0 | code 10 | 116 | 12.8 | 30 | 4.22 |
| tt | kit_switch_120ps | 45.8 | code 15 | 108 | 13.2 | 33 | 4.09 |
| tt | kit_switch_120ps | 51.0 | code 5 | 113 | 13.8 | 31 | 4.57 |
| tt | kit_switch_120ps | 50.7 | code 10 | 102 | 14.2 | 34 | 4.41 |
| tt | kit_switch_120ps | 50.7 | code 15 | 95 | 14.5 | 36 | 4.26 |
| tt | kit_switch_120ps | 56.0 | code 5 | 101 | 15.1 | 34 | 4.63 |
| tt | kit_switch_120ps | 55.8 | code 10 | 94 | 15.4 | 37 | 4.47 |
| tt | kit_switch_120ps | 55.8 | code 15 | 91 | 15.6 | 39 | 4.32 |
| tt | kit_switch_120ps_1v7 | 51.0 | code 0 | 128 | 12.7 | 27 | 4.58 |
| tt | kit_switch_120ps_1v7 | 51.0 | code 5 | 112 | 13.3 | 30 | 4.41 |
| tt | kit_switch_120ps_1v7 | 51.0 | code 10 | 102 | 13.8 | 32 | 4.26 |
| tt | kit_switch_120ps_1v7 | 51.0 | code 15 | 95 | 14.1 | 35 | 4.13 |
| ss_hot | kit_switch | 45.5 | code 0 | 139 | 13.6 | 30 | 4.85 |
| ss_hot | kit_switch | 45.5 | code 5 | 121 | 14.0 | 33 | 4.49 |
| ss_hot | kit_switch | 45.5 | code 10 | 109 | 14.3 | 35 | 4.20 |
| ss_hot | kit_switch | 45.5 | code 15 | 103 | 14.4 | 36 | 3.96 |
| ss_hot | kit_switch | 50.5 | code 0 | 120 | 14.6 | 33 | 4.83 |
| ss_hot | kit_switch | 50.5 | code 5 | 107 | 14.8 | 34 | 4.48 |
| ss_hot | kit_switch | 50.5 | code 10 | 102 | 14.9 | 36 | 4.19 |
| ss_hot | kit_switch | 50.2 | code 15 | 103 | 15.0 | 37 | 3.96 |
| ss_hot | kit_switch | 55.5 | code 0 | 107 | 15.3 | 34 | 4.79 |
| ss_hot | kit_switch | 55.5 | code 5 | 103 | 15.4 | 35 | 4.46 |
| ss_hot | kit_switch | 55.2 | code 10 | 108 | 15.4 | 36 | 4.18 |
| ss_hot | kit_switch | 55.2 | code 15 | 113 | 15.4 | 37 | 3.97 |
| ss_hot | kit_switch_60ps | 45.5 | code 5 | 123 | 13.0 | 30 | 4.27 |
| ss_hot | kit_switch_60ps | 45.5 | code 10 | 110 | 13.3 | 32 | 4.03 |
| ss_hot | kit_switch_60ps | 45.5 | code 15 | 102 | 13.6 | 34 | 3.83 |
| ss_hot | kit_switch_60ps | 50.7 | code 5 | 106 | 14.1 | 33 | 4.33 |
| ss_hot | kit_switch_60ps | 50.5 | code 10 | 98 | 14.3 | 34 | 4.08 |
| ss_hot | kit_switch_60ps | 50.2 | code 15 | 97 | 14.4 | 36 | 3.87 |
| ss_hot | kit_switch_60ps | 55.5 | code 5 | 101 | 14.8 | 34 | 4.30 |
| ss_hot | kit_switch_60ps | 55.5 | code 10 | 99 | 14.9 | 36 | 4.05 |
| ss_hot | kit_switch_60ps | 55.2 | code 15 | 102 | 15.0 | 37 | 3.86 |
| ss_hot | kit_switch_120ps | 46.0 | code 5 | 121 | 10.6 | 24 | 3.65 |
| ss_hot | kit_switch_120ps | 45.5 | code 10 | 111 | 11.1 | 27 | 3.50 |
| ss_hot | kit_switch_120ps | 45.5 | code 15 | 104 | 11.5 | 29 | 3.38 |
| ss_hot | kit_switch_120ps | 50.7 | code 5 | 107 | 12.1 | 27 | 3.81 |
| ss_hot | kit_switch_120ps | 50.7 | code 10 | 98 | 12.4 | 30 | 3.65 |
| ss_hot | kit_switch_120ps | 50.5 | code 15 | 94 | 12.7 | 31 | 3.51 |
| ss_hot | kit_switch_120ps | 55.8 | code 5 | 97 | 13.3 | 30 | 3.86 |
| ss_hot | kit_switch_120ps | 55.8 | code 10 | 93 | 13.5 | 32 | 3.69 |
| ss_hot | kit_switch_120ps | 55.5 | code 15 | 93 | 13.7 | 33 | 3.56 |
| ss_hot | kit_switch_120ps_1v7 | 50.7 | code 0 | 120 | 10.9 | 23 | 3.83 |
| ss_hot | kit_switch_120ps_1v7 | 50.7 | code 5 | 106 | 11.5 | 26 | 3.66 |
| ss_hot | kit_switch_120ps_1v7 | 50.7 | code 10 | 98 | 11.9 | 28 | 3.51 |
| ss_hot | kit_switch_120ps_1v7 | 50.7 | code 15 | 94 | 12.2 | 30 | 3.39 |
| ff_cold | kit_switch | 45.8 | code 0 | 149 | 16.5 | 38 | 6.67 |
| ff_cold | kit_switch | 45.8 | code 5 | 132 | 17.0 | 42 | 6.35 |
| ff_cold | kit_switch | 45.8 | code 10 | 117 | 17.4 | 45 | 6.06 |
| ff_cold | kit_switch | 45.8 | code 15 | 104 | 17.6 | 47 | 5.80 |
| ff_cold | kit_switch | 50.7 | code 0 | 128 | 17.7 | 42 | 6.70 |
| ff_cold | kit_switch | 50.7 | code 5 | 112 | 18.0 | 45 | 6.38 |
| ff_cold | kit_switch | 50.5 | code 10 | 103 | 18.2 | 47 | 6.09 |
| ff_cold | kit_switch | 50.5 | code 15 | 96 | 18.3 | 49 | 5.83 |
| ff_cold | kit_switch | 55.8 | code 0 | 114 | 18.5 | 44 | 6.77 |
| ff_cold | kit_switch | 55.5 | code 5 | 105 | 18.7 | 47 | 6.45 |
| ff_cold | kit_switch | 55.5 | code 10 | 99 | 18.8 | 49 | 6.16 |
| ff_cold | kit_switch | 55.5 | code 15 | 98 | 18.8 | 50 | 5.91 |
| ff_cold | kit_switch_60ps | 46.0 | code 5 | 138 | 15.9 | 38 | 6.03 |
| ff_cold | kit_switch_60ps | 45.8 | code 10 | 122 | 16.4 | 41 | 5.81 |
| ff_cold | kit_switch_60ps | 45.8 | code 15 | 109 | 16.8 | 44 | 5.59 |
| ff_cold | kit_switch_60ps | 51.0 | code 5 | 115 | 17.3 | 42 | 6.16 |
| ff_cold | kit_switch_60ps | 50.7 | code 10 | 104 | 17.6 | 45 | 5.90 |
| ff_cold | kit_switch_60ps | 50.5 | code 15 | 95 | 17.8 | 47 | 5.66 |
| ff_cold | kit_switch_60ps | 55.8 | code 5 | 104 | 18.2 | 45 | 6.16 |
| ff_cold | kit_switch_60ps | 55.8 | code 10 | 96 | 18.3 | 47 | 5.92 |
| ff_cold | kit_switch_60ps | 55.5 | code 15 | 93 | 18.4 | 49 | 5.69 |
| ff_cold | kit_switch_120ps | 46.2 | code 5 | 139 | 13.8 | 31 | 5.24 |
| ff_cold | kit_switch_120ps | 46.2 | code 10 | 124 | 14.5 | 35 | 5.11 |
| ff_cold | kit_switch_120ps | 46.2 | code 15 | 112 | 14.9 | 38 | 4.98 |
| ff_cold | kit_switch_120ps | 51.2 | code 5 | 119 | 15.6 | 36 | 5.51 |
| ff_cold | kit_switch_120ps | 51.2 | code 10 | 107 | 16.0 | 39 | 5.35 |
| ff_cold | kit_switch_120ps | 51.0 | code 15 | 98 | 16.3 | 42 | 5.19 |
| ff_cold | kit_switch_120ps | 56.2 | code 5 | 105 | 16.9 | 40 | 5.56 |
| ff_cold | kit_switch_120ps | 56.2 | code 10 | 96 | 17.2 | 43 | 5.40 |
| ff_cold | kit_switch_120ps | 56.0 | code 15 | 91 | 17.4 | 45 | 5.24 |
| ff_cold | kit_switch_120ps_1v7 | 51.5 | code 0 | 133 | 14.6 | 31 | 5.49 |
| ff_cold | kit_switch_120ps_1v7 | 51.2 | code 5 | 119 | 15.1 | 35 | 5.33 |
| ff_cold | kit_switch_120ps_1v7 | 51.2 | code 10 | 107 | 15.6 | 38 | 5.19 |
| ff_cold | kit_switch_120ps_1v7 | 51.2 | code 15 | 98 | 15.9 | 40 | 5.05 |
