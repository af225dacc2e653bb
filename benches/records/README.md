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
bench source through 5 ohm with 30 ps edges, from 1 V below to 2 V above the
switch threshold (found at the corner from one finger, 100 nA a square at
0.1 V), with the given on-share of the period. The first four cases replace
the switch by an ideal 0.5 or 5 ohm switch, and the first three also the bank
by an ideal drain capacitance. These are bounds for the network, not the IP. The case
`textbook` also replaces the feeds by lossless 2.97 nH and the balun-match by
62 ohm behind a tank of Q 10 on each side. Each point is 40 ns, and the figures
come from the last 8 carrier periods, with the turn-on voltage read on side P.
The tables below are the runner's output at commit 8a6a749, run with
`--jobs 3` at tt and with `--cases kit_switch,kit_switch_ip_edges` at ss_hot
and ff_cold. The design notes discuss them.

| corner | case | duty | drain C (pF) or code | von (% VDD) | Pout (dBm) | drain eff. (%) | drain peak (V) |
|---|---|---|---|---|---|---|---|
| tt | textbook | 0.45 | 0.5 | 86 | 22.7 | 95 | 8.95 |
| tt | textbook | 0.45 | 0.6 | 16 | 22.1 | 97 | 7.65 |
| tt | textbook | 0.45 | 0.72 | 9 | 21.4 | 97 | 6.57 |
| tt | textbook | 0.45 | 0.85 | 31 | 20.9 | 97 | 5.82 |
| tt | textbook | 0.5 | 0.5 | -42 | 22.8 | 96 | 9.04 |
| tt | textbook | 0.5 | 0.6 | -37 | 22.0 | 97 | 7.60 |
| tt | textbook | 0.5 | 0.72 | 4 | 21.4 | 97 | 6.60 |
| tt | textbook | 0.5 | 0.85 | 51 | 21.0 | 96 | 5.92 |
| tt | textbook | 0.55 | 0.5 | -95 | 22.4 | 95 | 8.74 |
| tt | textbook | 0.55 | 0.6 | -29 | 21.8 | 97 | 7.47 |
| tt | textbook | 0.55 | 0.72 | 42 | 21.5 | 97 | 6.63 |
| tt | textbook | 0.55 | 0.85 | 103 | 21.3 | 93 | 6.13 |
| tt | losses | 0.45 | 0.3 | 271 | 16.9 | 41 | 7.01 |
| tt | losses | 0.45 | 0.4 | 163 | 18.4 | 52 | 6.37 |
| tt | losses | 0.45 | 0.5 | 95 | 18.7 | 57 | 5.77 |
| tt | losses | 0.45 | 0.6 | 68 | 18.6 | 60 | 5.28 |
| tt | losses | 0.45 | 0.7 | 63 | 18.5 | 62 | 4.91 |
| tt | losses | 0.45 | 0.8 | 69 | 18.4 | 63 | 4.62 |
| tt | losses | 0.5 | 0.3 | 192 | 18.7 | 47 | 7.50 |
| tt | losses | 0.5 | 0.4 | 82 | 19.1 | 55 | 6.60 |
| tt | losses | 0.5 | 0.5 | 45 | 19.1 | 58 | 5.89 |
| tt | losses | 0.5 | 0.6 | 45 | 18.9 | 60 | 5.37 |
| tt | losses | 0.5 | 0.7 | 60 | 18.8 | 62 | 5.00 |
| tt | losses | 0.5 | 0.8 | 78 | 18.7 | 61 | 4.72 |
| tt | losses | 0.55 | 0.3 | 76 | 19.4 | 50 | 7.80 |
| tt | losses | 0.55 | 0.4 | 17 | 19.4 | 55 | 6.69 |
| tt | losses | 0.55 | 0.5 | 26 | 19.2 | 58 | 5.94 |
| tt | losses | 0.55 | 0.6 | 53 | 19.1 | 60 | 5.45 |
| tt | losses | 0.55 | 0.7 | 82 | 19.0 | 59 | 5.11 |
| tt | losses | 0.55 | 0.8 | 108 | 18.9 | 58 | 4.86 |
| tt | balun | 0.45 | 0.3 | 135 | 15.8 | 32 | 6.80 |
| tt | balun | 0.45 | 0.4 | 115 | 16.7 | 38 | 6.15 |
| tt | balun | 0.45 | 0.5 | 82 | 17.1 | 43 | 5.57 |
| tt | balun | 0.45 | 0.6 | 65 | 17.2 | 45 | 5.11 |
| tt | balun | 0.45 | 0.7 | 63 | 17.2 | 47 | 4.75 |
| tt | balun | 0.45 | 0.8 | 70 | 17.1 | 47 | 4.47 |
| tt | balun | 0.5 | 0.3 | 127 | 16.9 | 35 | 6.90 |
| tt | balun | 0.5 | 0.4 | 86 | 17.4 | 40 | 6.24 |
| tt | balun | 0.5 | 0.5 | 61 | 17.6 | 43 | 5.65 |
| tt | balun | 0.5 | 0.6 | 59 | 17.5 | 45 | 5.18 |
| tt | balun | 0.5 | 0.7 | 70 | 17.5 | 46 | 4.83 |
| tt | balun | 0.5 | 0.8 | 86 | 17.4 | 46 | 4.58 |
| tt | balun | 0.55 | 0.3 | 102 | 17.6 | 36 | 7.21 |
| tt | balun | 0.55 | 0.4 | 60 | 17.8 | 40 | 6.42 |
| tt | balun | 0.55 | 0.5 | 55 | 17.8 | 43 | 5.78 |
| tt | balun | 0.55 | 0.6 | 71 | 17.8 | 44 | 5.32 |
| tt | balun | 0.55 | 0.7 | 93 | 17.7 | 44 | 5.00 |
| tt | balun | 0.55 | 0.8 | 116 | 17.6 | 43 | 4.78 |
| tt | device_capacitance | 0.45 | code 0 | 105 | 16.6 | 37 | 5.78 |
| tt | device_capacitance | 0.45 | code 5 | 91 | 16.8 | 40 | 5.39 |
| tt | device_capacitance | 0.45 | code 10 | 80 | 16.9 | 41 | 5.09 |
| tt | device_capacitance | 0.45 | code 15 | 75 | 16.9 | 43 | 4.84 |
| tt | device_capacitance | 0.5 | code 0 | 86 | 17.2 | 39 | 5.87 |
| tt | device_capacitance | 0.5 | code 5 | 75 | 17.3 | 40 | 5.49 |
| tt | device_capacitance | 0.5 | code 10 | 71 | 17.3 | 42 | 5.18 |
| tt | device_capacitance | 0.5 | code 15 | 72 | 17.3 | 43 | 4.93 |
| tt | device_capacitance | 0.55 | code 0 | 71 | 17.6 | 39 | 6.06 |
| tt | device_capacitance | 0.55 | code 5 | 70 | 17.6 | 40 | 5.65 |
| tt | device_capacitance | 0.55 | code 10 | 75 | 17.6 | 41 | 5.33 |
| tt | device_capacitance | 0.55 | code 15 | 84 | 17.6 | 42 | 5.09 |
| tt | kit_switch | 0.45 | code 0 | 135 | 15.7 | 36 | 5.72 |
| tt | kit_switch | 0.45 | code 5 | 117 | 16.1 | 38 | 5.35 |
| tt | kit_switch | 0.45 | code 10 | 104 | 16.3 | 41 | 5.05 |
| tt | kit_switch | 0.45 | code 15 | 100 | 16.5 | 43 | 4.80 |
| tt | kit_switch | 0.5 | code 0 | 118 | 16.6 | 38 | 5.68 |
| tt | kit_switch | 0.5 | code 5 | 105 | 16.8 | 40 | 5.33 |
| tt | kit_switch | 0.5 | code 10 | 101 | 16.9 | 42 | 5.05 |
| tt | kit_switch | 0.5 | code 15 | 100 | 17.0 | 43 | 4.81 |
| tt | kit_switch | 0.55 | code 0 | 106 | 17.2 | 39 | 5.75 |
| tt | kit_switch | 0.55 | code 5 | 105 | 17.3 | 41 | 5.40 |
| tt | kit_switch | 0.55 | code 10 | 107 | 17.3 | 42 | 5.12 |
| tt | kit_switch | 0.55 | code 15 | 114 | 17.4 | 43 | 4.89 |
| tt | kit_switch_400um | 0.45 | code 0 | 159 | 13.6 | 26 | 5.97 |
| tt | kit_switch_400um | 0.45 | code 5 | 144 | 14.2 | 29 | 5.54 |
| tt | kit_switch_400um | 0.45 | code 10 | 126 | 14.7 | 32 | 5.17 |
| tt | kit_switch_400um | 0.45 | code 15 | 111 | 15.1 | 35 | 4.87 |
| tt | kit_switch_400um | 0.5 | code 0 | 146 | 14.8 | 29 | 5.85 |
| tt | kit_switch_400um | 0.5 | code 5 | 126 | 15.3 | 32 | 5.43 |
| tt | kit_switch_400um | 0.5 | code 10 | 110 | 15.6 | 34 | 5.09 |
| tt | kit_switch_400um | 0.5 | code 15 | 99 | 15.8 | 36 | 4.81 |
| tt | kit_switch_400um | 0.55 | code 0 | 129 | 15.7 | 31 | 5.77 |
| tt | kit_switch_400um | 0.55 | code 5 | 110 | 16.0 | 33 | 5.38 |
| tt | kit_switch_400um | 0.55 | code 10 | 100 | 16.1 | 35 | 5.07 |
| tt | kit_switch_400um | 0.55 | code 15 | 98 | 16.2 | 36 | 4.81 |
| tt | kit_switch_ip_edges | 0.5 | code 0 | 107 | 14.9 | 32 | 4.73 |
| tt | kit_switch_ip_edges | 0.5 | code 5 | 98 | 15.2 | 34 | 4.53 |
| tt | kit_switch_ip_edges | 0.5 | code 10 | 94 | 15.4 | 36 | 4.34 |
| tt | kit_switch_ip_edges | 0.5 | code 15 | 93 | 15.6 | 38 | 4.19 |
| ss_hot | kit_switch | 0.45 | code 0 | 129 | 14.2 | 32 | 4.86 |
| ss_hot | kit_switch | 0.45 | code 5 | 113 | 14.5 | 34 | 4.50 |
| ss_hot | kit_switch | 0.45 | code 10 | 104 | 14.6 | 35 | 4.20 |
| ss_hot | kit_switch | 0.45 | code 15 | 103 | 14.7 | 37 | 3.96 |
| ss_hot | kit_switch | 0.5 | code 0 | 113 | 15.0 | 33 | 4.80 |
| ss_hot | kit_switch | 0.5 | code 5 | 104 | 15.1 | 35 | 4.46 |
| ss_hot | kit_switch | 0.5 | code 10 | 105 | 15.2 | 36 | 4.18 |
| ss_hot | kit_switch | 0.5 | code 15 | 107 | 15.2 | 37 | 3.96 |
| ss_hot | kit_switch | 0.55 | code 0 | 104 | 15.5 | 34 | 4.81 |
| ss_hot | kit_switch | 0.55 | code 5 | 108 | 15.6 | 35 | 4.48 |
| ss_hot | kit_switch | 0.55 | code 10 | 114 | 15.6 | 36 | 4.21 |
| ss_hot | kit_switch | 0.55 | code 15 | 122 | 15.6 | 37 | 4.00 |
| ss_hot | kit_switch_ip_edges | 0.5 | code 0 | 102 | 13.0 | 27 | 3.97 |
| ss_hot | kit_switch_ip_edges | 0.5 | code 5 | 95 | 13.3 | 29 | 3.75 |
| ss_hot | kit_switch_ip_edges | 0.5 | code 10 | 94 | 13.5 | 31 | 3.57 |
| ss_hot | kit_switch_ip_edges | 0.5 | code 15 | 95 | 13.6 | 32 | 3.44 |
| ff_cold | kit_switch | 0.45 | code 0 | 137 | 17.2 | 40 | 6.71 |
| ff_cold | kit_switch | 0.45 | code 5 | 121 | 17.6 | 43 | 6.38 |
| ff_cold | kit_switch | 0.45 | code 10 | 107 | 17.8 | 46 | 6.08 |
| ff_cold | kit_switch | 0.45 | code 15 | 100 | 18.0 | 49 | 5.82 |
| ff_cold | kit_switch | 0.5 | code 0 | 121 | 18.1 | 43 | 6.71 |
| ff_cold | kit_switch | 0.5 | code 5 | 110 | 18.4 | 46 | 6.39 |
| ff_cold | kit_switch | 0.5 | code 10 | 100 | 18.5 | 48 | 6.11 |
| ff_cold | kit_switch | 0.5 | code 15 | 95 | 18.6 | 50 | 5.86 |
| ff_cold | kit_switch | 0.55 | code 0 | 108 | 18.8 | 45 | 6.87 |
| ff_cold | kit_switch | 0.55 | code 5 | 103 | 18.9 | 47 | 6.53 |
| ff_cold | kit_switch | 0.55 | code 10 | 101 | 19.0 | 49 | 6.24 |
| ff_cold | kit_switch | 0.55 | code 15 | 105 | 19.0 | 50 | 5.99 |
| ff_cold | kit_switch_ip_edges | 0.5 | code 0 | 111 | 16.8 | 38 | 5.63 |
| ff_cold | kit_switch_ip_edges | 0.5 | code 5 | 101 | 17.1 | 40 | 5.45 |
| ff_cold | kit_switch_ip_edges | 0.5 | code 10 | 95 | 17.3 | 43 | 5.27 |
| ff_cold | kit_switch_ip_edges | 0.5 | code 15 | 92 | 17.5 | 44 | 5.12 |
