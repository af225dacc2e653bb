# Design notes

Each entry is a failure met while building the first cut at the typical corner, with what caused it and what was changed. Figures come from schematic runs with junction areas and estimated wire loads.

## Switch replica could not drive VG_SW through a follower at 1.62 V

The plan buffers the diode-connected replica with an NMOS source follower, matched by a level-shift diode stacked on the replica. The stack needs the replica's gate voltage plus one more gate-source drop (about 1.76 V), which a 1.62 V supply can't hold, and the PMOS source fed the stack only 10 uA. The replica is now fed with 2 mA from the PMOS mirror and is its own low-impedance output, with 2 pF of MIM on VG_SW. On wake the 2 mA charges both couplers. VG_SW is 1.36 V at tt, 1.38 V at ss_cold and 1.29 V at ff_cold (bias cell alone).

## Intermediate mirror branch drew 0.5 mA in power-down

The first bias cell switched the PMOS mirror off by pulling its gate to VDD, while the NMOS branch under it kept sinking its 500 uA through that pull-up. An NMOS switch on EN now opens the branch itself. The bias cell alone draws under 0.1 nA with EN low at tt.

## Gate drive is near-sinusoidal and short of its budget

The 50 ohm across each driver spiral sets a tank of about 42 ohm, so the driver needs about 38 mA of fundamental current for a 1.6 V swing. Its drain can't swing below about 0.35 V, and the coupler and the switch gate form a divider of about 0.6 to 0.8. With the 1 mm switch the gate swings from 0.83 V to 1.98 V at tt, against a budget of 1.2 V above VG_SW. The switch then never turns fully off, so it acts partly as a linear stage, and the drain can't reach zero at turn-on. This is the cause of the misses in pout, pae and von. It is open. The fix to try next is a driver whose output stage switches from rail to rail, or a gate tank with a higher impedance than 50 ohm allows.

## VG_SW above threshold

With VG_SW at the switch's threshold the sinusoidal gate conducts for well under half a period and the output stage runs as class C (13 dBm, about 30% drain efficiency in a block run). VG_SW is set about 0.5 V above threshold instead. Note that turn-on is still measured where the gate rises through VG_SW, so the switch is already conducting a little before the instant that von is read.

## Balun-match loaded drain P with 0.65 pF

The lattice's capacitor from IN_P to ground sits straight on drain P at the harmonics. With the first 62 ohm lattice and ideal square gate drive, side P's turn-on voltage went from 0.01 V to 2.3 V. Leaving that arm out gave good ZVS on side P but left side N between 1.4 and 2.2 V at every code, so that no single threshold could serve both sides. The full lattice at 160 ohm an arm is now used. Both sides then run from about 0.65 V at code 0 to 1.2 to 1.35 V at code 15, monotonic, with steps of about 3% of the supply. The price is output power, because each drain now sees about 250 ohm.

## Detector threshold at half the supply

The turn-on voltage never falls below about 36% of the supply at any code (sweep at tt), so a threshold half a step above zero would clear every bit and end at code 0. The reference is set to one eighth of the supply at the tap, that is half the supply at the drain, so that the search lands inside the bank's range. This makes the loop work but leaves row von missed. It goes back down once the gate drive is fixed.

## Sampler edge arrived 70 ps after turn-on

An edge copy squared by three inverters from the same-side driver input rose 70 to 80 ps after the gate crossed VG_SW, when the switch had already pulled the drain down. The chain now starts from the opposite input, half a period earlier, and four more inverters delay it onto the turn-on at tt. It does not track the driver over corners.

## Sampler's first stage did not track

A 4 um thick-oxide switch into 60 fF, gated by a NOR that reached only 1.2 V, held its first stage near 0.3 V whatever the tap did. The first switch is now 12 um into 30 fF and both phase gates are upsized to reach the rail.

## Second hold crept for 100 ns

The second stage (2 um switch into 300 fF, gated at 1.3 V) moved by under 1% a carrier period, so the held value was still rising when the search read it and every bit was kept (code 15). The second switch is 4 um, its NOR reaches the rail, and the hold is 150 fF.

## Comparator offset and kickback

The first comparator is a double-tail design with a PMOS input pair. Over 12 mismatch seeds at tt its offset sigma is 14.8 mV against a budget of 2.5 mV, because the latch fires while the input stage has a gain of only about 2. Its kickback is several hundred millivolts on a 30 fF hold, because the 16 um2 input pair has about 90 fF of gate. The hold and the reference now both carry 150 fF so that most of the kick is common. The offset is open.

## Power-down current at ff and 85 C

The first full run gave 9.1 uA at ff_cold's process and supply at 85 C, against 5 uA. Two groups leaked. The 1.2 mm thin-oxide input pair sat under cascodes whose gates were tied to VDD, and the thirty short-channel inverters of the banks leaked about 70 nA each. The cascode gates now follow EN, and the bank inverters use 0.5 um channels, since they only switch when a code changes. The pd bench now gives 3.5 uA there.

## Drawn core

The notes below come from drawing the core with `layout/pa_core.py` and checking it with `signoff run signoff/pa_core.toml --only lock,drc,lvs,pex,faults`.

### PMOS gate contacts too close to P diffusion

Magic's full rules want 0.235 um between a poly contact and P+ diffusion (licon.9 with psdm.5a), which the first MOS drawing broke on every PMOS. The gate bar now sits higher on every MOS.

### Overlapping via arrays at the VSS bridge

The bridge between the two halves overlapped each half's strap arrays, so their cuts overlapped. Cuts are now drawn only in the gap between the arrays.

### Cross-coupling riser open on the mirrored side

The latch's cross-coupling link sits at a different height on the mirrored half, so its riser missed the link there and LVS found the loop open on one side. The riser now spans both link heights.

### Resistor implant against the input pair's tap

The input bias resistor's implant came 0.37 um from the tap implant of the input pair, against 0.38 um (psdm.1). The resistor was moved out.

### Wide edge-copy PMOS too far from their well tap

The 14 um and 10 um PMOS of the edge copies reached more than 15 um from their n-tap (LU.3). They are drawn as two fingers each, which LVS merges, so the schematic is unchanged.

### Placement broke when sizes changed

Trial resizes (a 700 um switch, a shorter input pair, a 4 um bank MIM, a one-finger bank switch) made the couplers run into the bank, put vias off the input drain and tripped met4.5a at a MIM's narrow tab. Placement is now derived from the device table at the top of the script, and the three trial size sets stay clean.

### Wiring on the drains

The first extraction gave about 226 fF of wiring on each drain (146 fF to VSS, 57 fF to the gate, 23 fF to the bank's floating nodes), against an estimate of 40 fF. Most of it is side-wall coupling between the 100 fingers' drain and source strips on met1. It counts in the fixed capacitance at code 0, which must stay under 0.60 pF.

The second pass moved the switch's gate bar and gate bus to the source end, carried each drain column up on a narrow met2 strip to one met4 strap that the bank shares, and reached the bank units' top plates through small met4 landings. The drain wiring fell to 139 fF per drain (89 fF to VSS, 43 fF to the gate, 7 fF to the bank). What is left is mostly the drain li and contacts of the fingers themselves. Sparser drain contacts would save about 36 fF more at about 5% more switch on-resistance, which was not taken.

### Diffusion too far from a tap after the gate bus moved

With the gate bus at the source end, between the fingers and the bulk tap, the outer corners of the end finger groups sat 15.5 um from a tap (LU.2, 20 errors). Ties are now placed at both ends of the switch as well as between the groups.

### Source strips under-rated

The first source strips were 0.3 um of met1, rated 0.84 mA, against 0.88 mA per finger pair at 1.98 V, because they had been sized for 40 mA at 1.8 V. Strip widths, pad spacing and via landings are now computed from 44 mA with 10% to spare.

## Detector, second cut

The comparator became a PMOS-input StrongARM and the sampler was redrawn around a passive copy of the opposite driver output. Figures in this section come from the detector's block benches (schematic, bench-source driver and drain, benches/blocks/).

### PMOS input pair never conducted

With the hold and reference near VSS the tail sits near 1 V, and with the pair's wells on VDD the body effect pushed the 0.5 um PMOS threshold to about 1.1 V at ss_cold, out of reach. The pair's wells are now tied to the tail.

### Latch never fired

The cross-coupled PMOS at 0.5 um had a threshold near 1 V. They are now minimum length, widened for matching.

### StrongARM offset of about 14 mV

The tail was a hard switch, so the pair ran at about 1.1 V of overdrive with a gain near 1. A current-limited 4 um tail and a larger cross-coupled pair bring the offset sigma to 2.0 mV over 32 seeds at tt.

### Evaluation window too short at ss_cold

A fixed window kicked the holds for about 3 ns and cut slow decisions short. The latch now resets as soon as it has decided.

### Input isolation switches on the StrongARM

Switches between the holds and the pair left the gates floating with the tail, and the pair never decided. They were removed.

### Edge copy through logic gates

A minimum thin-oxide inverter lags a 2.44 GHz near-sinusoidal input by about 45 ps at tt, with a large spread over the corners, and thick-oxide pull-ups are too weak at 1.62 V. The edge copy is now a MIM copy of the opposite driver output with a bleed resistor, with no gate in the path.

### Tap DC shift with a 1/4 divider

At 1/4 the tap reaches 2 V, more than the sampling switch can pass from its gate level, so the switch let go of the first hold near each drain peak. The divider ratio then changed over the cycle and the tap's DC level moved by -0.34 V (-1.4 V at the drain). The divider is now 1/8.

### Slow phase inverters and slow settling

Inverters fed through small MIMs were slowed by their own Miller charge, and 100 k bias resistors needed 25 ns or more to settle. Couplers are now at least ten times the gate they drive, level nodes carry decaps, and the bias resistors are 5 to 10 k.

### First hold too small

An 8 fF first hold took -0.5 V of charge from the 96 um sampling switch. It is now 34 fF with a dummy.

### Replica sampler for the reference

A replica sampler on a grounded tap was meant to copy the real sampler's errors into the reference, but it copies only the feedthrough, while the real hold near zero is a balance of several errors. The reference landed 57% low and the replica was removed.

### Reference driven through a resistor

A resistively driven reference relaxed after each decision differently from the floating hold and flipped decisions. The reference now floats behind a transfer switch matched to the hold's.

### Held value still inaccurate

The sampling switch's gate falls with the driver's own slope, so it has only a few hundred millivolts of overdrive while the tap comes down, and the comparator's 270 fF of input gate kicks the 69 fF holds by about 0.5 V at each decision. A tuned drain reads -11 to +19% of the supply, and at ss_cold and ss_hot it is decided as too high. This is open and is worked on in the next pass.

## Detector, third cut

The sampler's timing moved from a copy of the opposite driver output onto the opposite switch gate itself, and its level now follows VG_SW. Figures are from the sampler's block bench with a 50% duty gate drive (benches/blocks/zvs_sampler_timing.sp) unless a top-level run is named.

### Sampling late with the first new driver

The level under the sampling switch's gate was taken from a copy of the switch device alone, while the first new bias cell put VG_SW about 0.5 V above the threshold. The sampler then let go 20 to 30 ps after turn-on (top-level sweep at tt). The level now follows the mean of the opposite gate, which is VG_SW.

### Slow level loop and slow tap on wake

The level loop took about 10 ns and the tap about 15 ns to settle after EN, because of high-value resistor strings and a large copy device. The strings are three to four times lower and the copy device smaller, so the level settles in about 4 ns.

### Divider ratio changed between tracking and holding

The divider read 1/8.5 while tracking and 1/7.6 while holding, so the tap read 14% of the supply high at turn-on. The bottom plate was cut to 8 um, giving 1/8.0 while tracking.

### Phase node stalled at ss_cold

The transfer phase only reached 0.83 V at ss_cold, because its level sat at 0.6 of the supply and its PMOS was weak. The level is now half the supply with a 4 um PMOS.

### Transfer switch charge injection

The transfer switches put about -2% of the supply on HOLD and REF. A half-size dummy overcorrected to +1.5%, so the switches are minimum width instead, which leaves an equal injection on both.

### Held value still off

With a 50% duty gate the sampling instant is 4 to 9 ps before turn-on over the corners, but the held value is -8 to +51% of the supply off the drain at turn-on, against 5%. The first hold tracks slowly (the switch's junctions add about 60 fF to the 34 fF hold with 0.2 to 0.3 V of overdrive), the falling gate feeds through into the hold and the tap, and the dummy is driven late. The comparator's kick on HOLD and REF, about 0.5 V for up to 1.2 ns, is also not mended. With the present driver, whose gate is above the threshold 66 to 72% of the period, the sampling switch never turns on at top level. This is open.

## Output stage, second cut

The lattice gave way to a floating-primary transformer, and the driver and bias cell were redone twice. Figures come from the output stage's block decks and from `signoff sim` runs of the project benches (schematic).

### Balun-match loss at 85 C

The transformer (k = 0.8, 11.3 nH and 3.38 nH windings, series MIMs) meets every match row at tt: 61.1 and 63.4 ohm, under 0.1 ohm of reactance, 97 ohm at three times the carrier, 1.19 dB. At ss_hot its loss is 1.37 dB against 1.3 dB, because the windings carry the metal's temperature coefficient and their Q falls to about 11. A search over the capacitors could not bring it under 1.38 dB at k = 0.8. This is open.

### VG_SW woke slowly

An 8 uA replica charged 0.2 pF and the follower's gate, so VG_SW took over 20 ns. The replica now runs at a higher current with no capacitor on its gate.

### Cascode starved

With its gate at VDD and body effect the thick cascode had about 0.2 V of overdrive and the driver output swung only 0.2 V each way. The cascode became a cross-coupled pair stacked on the amplifying pair, its gates coupled from the opposite output.

### Input too weak for the amplifying pair

0 dBm gives 0.24 to 0.39 V at the amplifying gates, and 300 um of thin device carries only 11 mA there. A self-biased CMOS limiter now switches the amplifying pair from rail to rail.

### Limiter leakage in power-down

The limiter raised the power-down current at ff and 85 C to 11.6 uA. High-Vt headers on its gated supply bring it to 1.45 uA for the whole IP.

### Driver free-ran at ss_cold

With the carrier removed each self-biased limiter rested at its trip point, so the amplifying pair and the cross pair conducted with full gain on a tank that, loaded with about 2.6 pF, resonated near 1.9 GHz. At ss_cold the driver oscillated at 1.89 GHz (quiet bench +14 dBm). A gated pull-up now rests each limiter about 50 mV off its trip point, stage 1 is an inverter like stage 2 so the trip points track over the corners, and the cross pair and its coupling MIM are smaller. The quiet bench gives -155 to -201 dBm at every corner and the node's real part stays positive from 1 to 4 GHz. AC-coupling the amplifying gates instead was tried and dropped, because the gate's nonlinear capacitance pumped its DC level from 0.92 to 0.24 V.

### VG_SW above the threshold

The first new replica, one finger at 300 uA, put VG_SW about 0.45 V above the threshold, so the gate was above it for 62 to 78% of the period, the drain could not ring back to zero before turn-on and the sampler opened after turn-on. A native follower's offset also moved by 0.16 V over the corners. The replica now runs at twice the threshold current density, which makes up for about 40 mV of DIBL in a diode-connected device, and an LVT copy of the follower stacked on it cancels the follower's gate-source drop. VG_SW is within 17 to 74 mV of the threshold and the duty is 54% at every corner.

### Limiter stalled at ss_cold

Each limiter stage had a fan-out near three, a gain of about one at the carrier, and the gated supply sagged to 1.47 V, so the limiter never toggled at ss_cold. The taper is now gentler and the header wider.

### Gate swing short of its budget

With VG_SW at the threshold the gate rises only 0.49 V (ss_hot) to 0.98 V (ff_cold) above it against 1.2 V, so the switch stays resistive and the turn-on voltage is above the supply at every code. The driver node still resonates near 2.25 GHz, and a larger cross pair pulls it lower. Output power fell to 9.7 dBm at tt and 1.9 dBm at ss_hot. This is open.

## Output stage, third cut

Two more 2.97 nH spirals now run in series between DRV_P and DRV_N with a floating midpoint, outside the core. In the differential mode each side then sees them as 1.485 nH in parallel with its own load spiral, which resonates about 2.87 pF per side, so the driver node can carry a larger cross pair (960 um), amplifying pair (1000 um) and cross-coupling MIMs and still be tuned. The node now peaks at 2.47 GHz at tt and 2.46 GHz at ss_hot, 34 to 37 ohm. Figures below are from `signoff sim` runs of the project benches (schematic).

### Tune spirals alone detuned the node upwards

With the second driver's sizes the node, with the tune spirals, resonated at 3.0 GHz and Pout at ss_hot fell to -3.2 dBm. The larger cross pair and couplers fill the capacitance that brings it back to the carrier.

### No model bin for a wider cross pair

A 1200 or 1440 um nfet_g5v0d10v5 in one instance stops ngspice with "could not find a valid modelname", because the kit has no bin at that total width. The cross pair stops at 960 um, and more would take repeated instances.

### MIM wider than the kit allows

A single 44 um cross-coupling MIM breaks the kit's capm.6 width rule, so four repeated 22 um units are used a side.

### Driver slow to reach full swing at ss_hot

The larger driver takes up to 16 ns to reach full swing at ss_hot, so 20 ns block runs understated the figures. Block runs are now 30 ns. The settle row is met at 27.5 ns at ss_hot, with little margin.

### Gate swing and output power still short

The gate rises 1.24 V (tt) and 1.51 V (ff_cold) above the threshold, but only 1.11 V at ss_cold and 0.95 V at ss_hot, and the ss_cold edge is 84 ps. Pout is 13.2 dBm at tt, 14.0 at ss_cold, 9.3 at ss_hot and 15.9 at ff_cold, and PAE 4.9 to 13.3%. With about 0.9 V of overdrive a 600 um switch carries roughly 50 mA at ss_hot while the q = 1.41 set needs a peak near 110 mA, so the drain never reaches zero before turn-on and the search ends at code 0 or 15. The driver draws 169 mW at tt, above the plan's 95 to 130 mW. The gate needs the plan's aim of 1.8 V above the threshold, or the DC-coupled fallback. This is open.

## Drawn core, third pass

The core was redrawn for the limiter driver: the limiter of each side in one column on its gated supply behind a high-Vt header (a device type added to the drawing functions), the thick cross device on the amplifying pair, the enable logic and `cas_gate` MIMs under the rails, and no edge-copy block. DRC, LVS, extraction and the planted fault pass, and each drain carries 101 fF of wiring with the 600 um switch. The core bench at tt gave 8.80 dBm extracted against 9.77 dBm on the schematic with the second driver's sizes. Most of the 1 dB is on the cross pair's source and gate nodes (137 fF and 104 fF), from the cross device's interleaved finger strips.

### Via spacing at a shared riser

Two via2 taps of the switched node sat 0.01 um apart. Taps of one net closer than a cut pitch now share cuts.

### Coupler landing on a missing unit

Trimming the coupler array to seven units left the DRV via4 landing on the missing eighth, so DRV was open. The top-plate pin now covers whole rows only.

### Enable capacitors drawn over the enable logic

A variable overwritten by the cross-link loop put the `cas_gate` MIMs on top of the enable logic. A DRC run of a trial size set caught it, and the variable was renamed.

## Top level on the drawn core

The top-level benches now simulate the extracted core in place of its schematic. With the fourth drawing (87,946 um2, 101 fF of wiring on each drain) the core bench gave 13.4 dBm at tt, 9.1 dBm at ss_hot and 16.5 dBm at ff_cold extracted (`signoff run signoff/pa_core.toml` of this pass), and tx at tt gave 13.0 dBm and 7.9% PAE with the gate 1.14 V above the threshold, against 13.2 dBm, 8.2% and 1.24 V on the schematic.

### Balun-match primary without a DC level

The transformer's primary floats between its two series MIMs, so the operating point was singular at that node and converged only through ngspice's transient fallback. A 1 Gohm leakage from the winding's midpoint to VSS now gives it a level. It is nothing beside 62 ohm at the carrier.

### Extraction too slow to simulate finger by finger

Magic writes each of the core's 1,217 transistor fingers as its own device, and a tx run at tt did not finish in 10 minutes against about 3 on the schematic. The build now merges parallel fingers of equal model, length and nets into one device with the summed width, junction areas and perimeters and the finger count as nf, as the schematic writes them. Every wiring capacitor, MIM and resistor is kept. The merged netlist has 180 transistors and a tx run at tt takes about 5 minutes of wall time on a shared machine.

### Limiter stalled at ss_cold on the extracted core

On the extracted core at ss_cold the driver never started and the core gave -54 dBm. Each limiter stage had a gain near one at the carrier, so the amplifying pair's gates stayed within 0.1 V of ground. A standard pfet_01v8 passes about 3 uA/um at 1 V of gate drive at ss and -40 C, and the 70 to 170 fF of wiring and Miller capacitance on each stage node took the little margin the schematic had. Every stage now uses low-Vt devices (nfet_01v8_lvt at 0.15 um, pfet_01v8_lvt at its shortest 0.35 um, widths unchanged) and the high-Vt header is 480 um, which halves its drop at ss_hot to 0.17 V. The amplifying pair's gates now switch from near VSS to 1.38 V (ss_hot) to 1.89 V (ff_cold) with 48 to 55% duty at the four corners and at the four crossings, on the extracted core. Output power did not follow: core_pout is 13.5, 13.4, 8.9 and 16.5 dBm extracted at tt, ss_cold, ss_hot and ff_cold, so the shortfall lies after the limiter.

### Settle time at ss_hot on the extracted core

With the extracted core and the low-Vt limiter the start bench settled in 31.6 ns at ss_hot against 30. The output crept up by about 2 dB between 26 and 38 ns after EN, following `cas_gate`, which a 20 um pull-up charged together with the cross pair's couplers, about 10 pF, and which was still rising at 40 ns. The pull-up is now 80 um and the start bench settles in 27.5 ns at ss_hot on the extracted core.

### Sampler late at ss_cold

The low-Vt limiter sharpened the gate edges at ss_cold, and there the sampler opened up to 2.0 ps after turn-on (sweep on the extracted core), while at ff_cold it opened up to 13.8 ps early. The spread over the corners is wider than the 8 ps window, so the lead was moved earlier everywhere: xr_early went from 140 to 60 um, and the lead is 1.4 to 7.6 ps at ss_cold, 5.6 to 12.3 ps at tt and 10.8 to 18.5 ps at ff_cold (clean-clone CI run of this cut). Sampling late is the worse miss, because the switch has then begun to pull the drain down and a detuned drain reads as tuned.

### Held value lost in the transfer

The sweep at tt on the extracted core still reads the held value 135% of the supply away from the drain at turn-on. The first hold does capture the tap: just before the sampling switch conducts again, about half a period after turn-on, it is within 2 to 15 mV of an eighth of the drain. But `track` is a sinusoid with no flat part, and the 96 um switch's overlap capacitance moves the first hold by about 0.31 of track's swing, so it runs from -0.26 to +0.42 V inside one transfer window. The window opens at turn-on and the inverters keep it open about 30 ps after the sampling switch turns back on, while the tap rises fast, so HOLD settles near the window's average, 15 to 33 mV against 0.23 V. The comparator also kicks HOLD and REF by +0.43 V at each decision and -0.22 V at its reset, and through the minimum transfer switch HOLD takes about 10 periods to recover. Three variants were tried in a copy of the sweep deck: a first hold four times larger (it no longer follows the tap in the short conduction window, -11 to +40%), a PMOS transfer opened only at the bottom of the gate swing with three dummies (-12 to +16% at top level, but only by offsets that cancel, and -88 to -152% in the block bench), and the same with a 6 um transfer switch (-1 to +28%, drifting). None was kept. A fix needs a signal in antiphase with `track` for a matched dummy or an earlier-closing transfer, or a pseudo-differential replica hold on the same track so that the feedthrough cancels, together with a comparator kick about ten times smaller. The sampler's block bench still included the edge-copy block removed earlier and could not run; it now takes the opposite gate directly.

### Balun-match loss at 85 C

The transformer loses 1.37 dB at ss_hot against 1.3 (1.19 dB at tt). A Nelder-Mead search over the two winding scales and the two MIM sizes, scoring the match bench's loss at ss_hot with penalties that hold the drains at 61.5 ohm, the reactance near zero and the third-harmonic impedance above 96 ohm, ended at 1.368 dB, at windings of 3.74 and 1.24 times the spiral and MIMs of 21.5 and 20.2 um, which also pushed the ff_cold reactance to -11.7 ohm. It was run from a copy of the bench's deck outside the project and nothing was changed. With spirals of Q 13 (about 11 at 85 C) a k of 0.8 leaves little room, so a better coupling factor or a higher-Q winding is the way on.

### Crossings of the ranges

Each bench was run once at the four crossings that the corners leave out (`make crossings` at commit 0b8272a, extracted core with the fourth gate drive and the detector's fifth cut with its 48 um sampler, samplers, comparators and bias cell schematic).

| Crossing | core Pout (dBm) | settle (ns) | off_output (dBm) | pd (uA) | von code 0 / 15 (%) | reversals | largest step (%) | lead (ps) | sample error (%) | match loss (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, res and cap low | 14.0 | 14.8 | -140.4 | 0.66 | 120.9 / 101.6 | 6 | 6.2 | 3.2 to 3.8 | 37.5 | 0.99 |
| ff, 85 C, 1.62 V | 12.1 | 17.2 | -133.5 | 1.34 | 110.4 / 95.5 | 0 | 2.9 | 1.5 to 2.5 | 34.6 | 1.36 |
| ff, -40 C, res and cap high | 17.5 | 10.2 | -164.5 | 0.64 | 112.6 / 84.3 | 0 | 4.6 | 5.8 to 7.7 | 25.1 | 0.98 |
| ss, 85 C, res and cap low | 10.9 | 17.6 | -147.7 | 0.86 | 116.0 / 102.3 | 0 | 2.3 | 2.8 to 3.5 | 37.8 | 1.36 |

The driver wakes and rests quietly at every crossing, and power-down and settling hold. Two misses are new against the corners. At ss and -40 C with low passives the turn-on voltage turns back six times over the codes (row von_monotonic). Each reversal is the least significant bit turning on, at codes 4 to 5, 8 to 9 and 12 to 13 on both sides (2.6, 4.3 and 1.0% of the supply upwards), while that bit changes the voltage by less than 0.3% at the other even codes. The schematic core at the same crossing (`signoff sim benches/crossings/crossings.toml sweep --corner ss_cold_passives_low --schematic` at commit 90a2f27) gives the same pattern with four reversals, so the drawing is not the cause. Each reversal follows a code step that turns two or three bits off at once (3 to 4, 7 to 8, 11 to 12), where the turn-on voltage falls further than the new bit explains, which points at units that have not yet settled off within the sweep's 5 ns hold of each code at -40 C. The turn-ons inside each hold of the schematic run bear this out. At code 4 the turn-on voltage falls from 115 to 110% of the supply within about 1.2 ns of the step and then creeps back to 112% by the end of the hold, while code 5 sits at 112% from its start. At code 8 it creeps from 104 to 106% while code 9 sits at 108%. The sweep reads the second half of each hold, so it catches the units that were just switched off still loading the drain. A likely cause is the off unit's floating node, which starts at VSS and is lifted only through its 20 kohm bias resistor, while the drain's swing pulls it below VSS through the unit switch's junction at each trough. This was not tested. The search's own trial lasts one CAL_CLK period (6.6 ns), so it would meet the same slow release at this crossing. The balun-match loses 1.36 dB at both 85 C crossings (row match_loss). The other misses are those of the corners. The first run of this table, on the third gate drive, gave four reversals and the same match loss, and a run at commit 8ae1011 with the third detector cut gave the same six reversals.

### Drain pushed up just before turn-on

In the sweep at tt (schematic) the turn-on voltage falls as the bank grows, from 115% of the supply at code 0 to 94% at code 15. Drain P reaches its minimum of 1.2 V (code 0) to 1.5 V (code 15) about 50 ps before turn-on, and then rises by about 1 V while drain N swings up as the other switch opens. The weak switch never pulls the drain to zero, and in the last 50 ps the drain is pushed up, either through its own switch's gate-drain capacitance as the gate rises or through the transformer as drain N swings up. The two paths were not separated. The whole bank range then sits on the far side of the optimum for this gate drive. This is open with the gate drive.

## Gate drive, fourth attempt

The switch gate now rises 1.34 V (ss_hot) to 2.16 V (ff_cold) above the threshold on the schematic. The tune spirals moved from the driver outputs to the switch gates, the cross pair has two couplers a side instead of four, the drain resistors are six units a side instead of eight, and the switch replica is ten fingers instead of fifty. Output power and efficiency rose by 2 to 3 dB and 4 to 5 points but still miss their rows. The runs are listed in `benches/records/README.md` (gate drive record, schematic, code 8, 30 ns), and the project figures below are from `signoff sim signoff/reclatch.toml tx --samples 0 --schematic`.

### Where the driver's swing went

We read the third driver's tt waveform (record run 1) before changing anything. The driver node sits at 1.68 V on average, 0.12 V under the supply because of the DC drop across the load spiral. It swings from 0.24 V to 3.15 V, with a fundamental of 1.57 V. The trough is flat, because the cross device is in triode with only about 0.2 V across it, so at tt the node is held by its headroom under the supply and more driver current buys no more swing. At ss_hot the amplifying pair's gates reach only 1.43 V and the trough stays at 0.30 V, so there the node is short of current as well.

The coupler does its job. The gate's fundamental is 0.88 of the driver node's (0.90 at ss_hot) and 1.5 degrees ahead of it, which puts the gate's effective capacitance with its Miller share near 1.1 pF against the 8.2 pF coupler. Rb draws 3.6 mW a side at the carrier and turns the gate by about 1.5 degrees, so it takes little of the swing. The drain resistors take 51 mW of the driver's 177 mW.

The loss is in where the swing is centred. The coupler passes no DC, so the gate's mean is VG_SW, which the replica set 30 mV (tt) to 50 mV (ss_hot) under the threshold. Only half of the gate's 2.59 V swing lies above the threshold, which gives 0.88 x 2.91 / 2 - 0.03 = 1.25 V at tt (1.26 V measured) and 0.93 V measured at ss_hot. The open list's reading that the gate gets about half of the driver's swing is not right. It gets 0.88 of it, and half of that lies below the threshold. For 1.8 V above the threshold this arrangement needs about 4.1 V of peak-to-peak swing on a node whose mean is 1.68 V, so the aim can't be reached by driving harder.

### What was tried

| Change (record runs) | Effect at tt | Effect at ss_hot | Kept |
|---|---|---|---|
| Fewer drain resistors: 100 ohm, 200 ohm, none (2, 6, 3, 7) | gate up to 1.56 V and driver down to 118 mW, but the rising edge slows to 84, 91 and 103 ps, because the tank alone recharges the driver node | 1.03 V at 100 ohm, 87 ps | 67 ohm only |
| VG_SW raised by a bench level, 0.2 V and 0.15 V (5, 9) | 1.48 V, duty 54.6% | 1.11 V, duty 56.1% | a smaller step, through the replica |
| Last limiter stage 1.5 times wider (10) | | 0.96 V for 8 mW more | no |
| 0.8 pF MIM from the tune spirals' midpoint to VSS, to shape the second harmonic (8) | no change | | no |
| Tune spirals across the gates (11, 12) | ratio 0.88 to 1.03, 1.42 V, edges unchanged | 1.03 V | yes |
| One tune spiral across the gates and none at the driver (13 to 15, 17) | ratio 1.25, 1.93 V, but 87 ps edges | the driver node loses swing (0.87 V fundamental), 1.05 V and 104 ps | no |
| Two cross couplers a side instead of four (16, 18) | 1.52 V, edges 68 ps | 1.12 V, 71 ps | yes |
| Switch of 800 um and 1 mm on the fourth driver (29, 30) | | 1.13 V and 0.98 V, PAE 10.2% and 11.0% against 7.9% | no |

The DC-coupled fallback was judged from run 1's waveform and not built. Its gate would be the driver node itself, 0.24 V to 3.15 V against a 0.78 V threshold, which is above the threshold for 62% of the period. That is the AC-coupled gate with its mean 0.9 V above the threshold, and it misses the duty for the same reason that a large VG_SW offset does, unless the driver node's edges become much steeper than a tank of this capacitance allows. It would also need a thick-oxide header carrying the driver's 98 mA.

### The fix

With the tune spirals across the gates, each gate sees 2.97 nH to the midpoint, which is a virtual ground in the differential mode. Against the gate's 1.1 pF this is slightly inductive at the carrier, so the coupler and the gate step the fundamental up a little instead of dividing it (1.03 of the driver node). The harmonics still see the capacitive divider (about 0.9 at three times the carrier), so the edges do not slow. The driver node loses the tune spirals but now sees the gate branch as an inductance, and with the drain resistors' low Q it swings as before. The DC level still comes from VG_SW through Rb, since both gates sit at VG_SW and the spirals carry no DC. One spiral straight across the gates gives more step-up, but the gate node then sits close to its own resonance, the edges slow and the driver node detunes at ss_hot.

Two couplers a side still switch the cross pair, and the driver node carries less capacitance, so the edges sharpen by about 8 ps and the swing grows at ss_hot. The margin in the edges is spent on drain resistors of 67 ohm (six units), which give more swing and 12 mW less driver power at tt. The replica at ten fingers runs at 1 uA a square, so VG_SW sits 50 to 80 mV above the threshold, and the steeper edges keep the duty under 54%.

| Corner | Pout (dBm) | PAE (%) | Pdc (mW) | Driver (mW) | Threshold (V) | VG_SW (V) | Gate low (V) | Gate high (V) | Duty (%) | Edge (ps) | Turn-on (% VDD) | Codes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.2 | 12.5 | 259 | 172 | 0.785 | 0.858 | 1.46 | 1.74 | 51.6 | 73 | 94 | 15, 15 |
| ss_cold | 14.9 | 16.0 | 189 | 115 | 0.927 | 0.878 | 1.48 | 1.39 | 51.3 | 77 | 93 | 15, 15 |
| ss_hot | 12.3 | 9.4 | 169 | 112 | 0.757 | 0.834 | 1.22 | 1.34 | 53.1 | 76 | 95 | 15, 15 |
| ff_cold | 17.4 | 14.4 | 373 | 256 | 0.825 | 0.879 | 1.70 | 2.16 | 50.0 | 68 | 97 | 15, 15 |

Against the third driver on the schematic, Pout rose from 13.2 to 15.2 dBm at tt and from 9.3 to 12.3 dBm at ss_hot, and PAE from 8.2 to 12.5% and from 4.9 to 9.4%. The core bench (`signoff sim signoff/pa_core.toml core --schematic`) gives 14.95 dBm at tt and 11.9 dBm at ss_hot against 15, where the third driver's drawing gave 13.5 and 9.0 dBm extracted. The gate rows are met at every corner. At ss_cold the replica's stack still lacks headroom (CH10), so VG_SW sits 49 mV under the threshold there, which the gate's larger swing covers. The quiet bench gives -107 dBm and -105 dB of decay at ss_cold and -92 dBm and -101 dB at ff_cold (schematic), so the lighter damping did not make the driver ring. The start bench settles in 18.4 ns at ss_hot against 27.5 ns before, because `cas_gate` now charges two couplers fewer a side. The sweep at tt keeps steps of at most 3.2% with no reversal, but the turn-on voltage still runs from 117% of the supply at code 0 to 94% at code 15, and the sampling lead grew to 8.5 to 14.4 ps (sample_early), because the sampler takes its edge from the opposite gate, which now swings further about a higher VG_SW. The sampler's lead will need trimming again.

### What still limits output power

A stronger gate alone does not close pout and pae. In record run 13 the gate rose 1.93 V above the threshold at tt and Pout stayed at 13.7 dBm, while at ss_hot a wider switch raised PAE from 7.9% to 11.0% with less gate swing (runs 29 and 30). The turn-on voltage is still 93 to 97% of the supply, and in run 13 the drain rose from 1.3 V to 2.2 V in the 50 ps after the gate crossed the threshold, as in "Drain pushed up just before turn-on". So the 600 um switch's on-resistance and the drain network's tuning now set the output power, not the gate drive. The 600 um switch was kept, because a wider one costs the gate rows and adds drain capacitance to a code 0 that is already 0.10 pF over its limit. The search ends at code 15 on both sides at every corner, but the held value is still far from the drain (sample_error), so the codes say little about the tuning.

### What the drawing must follow

Inside the core, the latch driver loses the cross-pair couplers `xcx_p3`, `xcx_p4`, `xcx_n3` and `xcx_n4` (22 um x 22 um MIM) and the drain resistors `xrd_p7`, `xrd_p8`, `xrd_n7` and `xrd_n8` (res_high_po, 5.73 um x 5.8 um). Nothing else in the core changes. Outside it, the tune spirals connect to GATE_P and GATE_N instead of DRV_P and DRV_N, so the gates need pins that a spiral can reach. The bias cell's replica `xm_rep` is 100 um in ten fingers. Until the core is redrawn, LVS of the drawn core fails against this schematic, and `signoff run` simulates the old drawing with the new spiral arrangement, so its figures are not those of either design.

### Redrawn and extracted

The drawing follows with two cross couplers and six drain resistors a side, and passes DRC and LVS at 80,593 um2. A `signoff run signoff/reclatch.toml --only spec` on the extracted core (no mismatch figures, because two tx samples ran past the bench's 10 minutes on a machine loaded with other runs; the tx bench now has 20 minutes, and in the clean-clone CI run every sample finished in 3 min 49 s to 5 min 11 s) gave 15.1 dBm and 12.2% at tt, 14.8 dBm and 15.5% at ss_cold, 11.8 dBm and 8.6% at ss_hot and 17.4 dBm and 14.3% at ff_cold, with the gate 1.24 V (ss_hot) to 1.99 V (ff_cold) above the threshold. `signoff sim signoff/pa_core.toml core` gave 14.8, 14.5, 11.5 and 17.1 dBm for the core alone. The settle time fell to 20.5 ns at ss_hot, off_output is -82 dBm at ff_cold, and the sampling lead is 3.3 to 20.9 ps, so no corner samples late.

The search now ends inside the code range at tt (codes 14 and 14) and ss_hot (12 and 12), so row function_tt is met by its measure (done, codes 1 to 14, at least 10 dBm). This is not a tuned loop. The held sample is still 143 to 165% of the supply away from the drain at turn-on, and the turn-on voltage is above 90% of the supply at every code, so the codes come from the detector's error, not from the drain. The search still ends at code 15 on both sides at ss_cold and ff_cold.
## Real-number model

The model and its bench are described in `doc/model.md`. Figures in this section come from the model bench at each corner (`make model-params` at commit a4922e7, drawn core extracted, samplers, comparators and bias cell schematic) unless another run is named.

### Search moves the code away from zero-voltage switching

The search clears a bit when det reads high, that is when the drain was above the threshold at turn-on. That converges only if the turn-on voltage rises with the code, as it did on the first cut's lattice (see "Balun-match loaded drain P"). On the second cut it falls as the bank grows at every corner, as a Class-E drain does while its shunt capacitance is below the optimum: the steps run gives 109.8% of the supply at code 0 and 92.2% at code 15 at tt, and 115.6% and 92.2% at ff_cold. A drain read as too high therefore takes the code down, away from the optimum, and the search ends at code 0 wherever the detector reads high (tt, ss_hot, ff_cold). At ss_cold it ends at code 15 only because the detector reads low there once the wake is over (next entry). With the decision inverted in a copy of the logic outside the project, the model's search ended at code 15 at tt, ss_hot and ff_cold, with 0.8 to 0.9 dB more output (13.8, 9.3 and 16.8 dBm, with the parameters of commit 717662a) and the turn-on voltage at 92 to 96% instead of 106 to 115%, and at code 0 at ss_cold. The fix is to keep a bit when det reads high (or to swap the comparator's inputs), together with a detector whose held value follows the drain. Neither was made here, so this is open.

With the fourth gate drive (model bench over the four corners at commit 1374908) the model's fitted detectors read low at every code, so its search keeps every bit and ends at code 15 on both sides at every corner, within 0.36 dB of the transistor run at those codes. The transistor tx runs end at codes 14 (tt), 12 (ss_hot) and 15 (ss_cold, ff_cold). Neither result is a tuned loop, since the polarity above and the held value (next entry) are both still wrong. With the detector's fourth and fifth cuts (`make model-params` at commit 0b8272a) the fitted detectors read high at every code, as the drain is, and the model's search ends at code 0 on both sides at every corner, within 0.47 dB of the transistor run at those codes.

### Detector decisions follow neither the held value nor the reference

In the steps run at tt, from 20 ns after en on, the held value on side P just before each CAL_CLK rise, referred to the drain, was between -7% and +5% of the supply against a reference of 1.2 to 1.9%, so mostly below it, and yet every decision on that side read high (side N held 11 to 24% against 3.6 to 4.3%). The comparator's kick and the transfer's averaging (see "Held value lost in the transfer") leave the held value meaningless at the instant of decision, so the model bench fits each comparator's offset from the decisions themselves. Referred to the drain, the decisions switch near 107% of the supply at ss_cold (high at 108 to 115%, low at 90 to 106%), and read high at every turn-on voltage seen at the other corners (down to 92%). This is the open sample_error item seen from the search.

### Output still rising at the end of the first hold

The first fit took each code's output from the last eight periods of its hold. At the end of the 35 ns hold at code 0 the output was still 0.1 dB (tt) to 0.4 dB (ss_hot) below the value that it reaches later, because of the slow tail of the wake. The wake is now fitted over the whole run with one shape after en and a final amplitude for each held code, and the model then agrees with the check run at the picked codes within 0.14 dB at every corner.

### Planted header fault not counted at first

The first sign-off run of the planted VG_SW header fault did not count it as caught. With the slow fitted wake at the ss corners the model's output was still moving at the end of its fixed 250 ns run, so the bench stopped with an error rather than a figure. The model run now lasts 100 ns plus the dead time plus twenty of the slowest fitted time constants, at least 250 ns, and the fault is caught at every corner (model_agreement 1.3 to 14.5 dB, run named in the model's description).

### Logic bench followed the model's fitted defaults

The logic bench's plant files set the drain capacitance, the turn-on voltage's fit and the detector, but not the wake's time constants. When the model's defaults were refitted at tt (dead time 9.9 ns, bias time constant 8.3 ns, envelope exponent 0.2), the plant's envelope had not settled at the first read edge in a few cases, so the turn-on voltage read slightly high and one sweep case and the 1.62 V case ended one code off the bench's expectation (6 failed checks in sweep 0 alone). The plant files now give every time constant (drain 2 ns, dead time 1 ns, bias and envelope 3 ns, exponent 1), so the cases no longer depend on the model's defaults, and the bench is back to 72 cases with no failure.

## How close the drain network can come to zero-voltage switching

Four gate drives and four detector cuts have not brought the turn-on voltage below 90% of the supply, so we asked how close this drain network can come at all. The drain network record (`benches/records/drain_network.py`, schematic, tables in `benches/records/README.md`) drives both switch gates from a bench source through 5 ohm, from 1 V below the switch threshold to 2 V above it, with 30 ps edges, and adds one real part at a time to the textbook circuit. The ideal switch and the ideal load of the first cases are bounds, not the IP. The gate is above the threshold for 45, 50 or 55% of the period, which is the range of row gate_duty. The turn-on voltage is read on side P where the gate rises through the threshold.

| Case (tt) | What is real | Best turn-on (% VDD) | Pout (dBm) | Drain efficiency (%) |
|---|---|---|---|---|
| textbook | ideal 0.5 ohm switch, lossless 2.97 nH feeds, 62 ohm behind a tank of Q 10 | 1 (0.72 pF, 50%) | 21.4 | 97 |
| losses | the spiral model as feed, a 5 ohm switch | 30 (0.5 pF, 55%) | 19.2 | 58 |
| balun | and the balun-match with its 50 ohm load | 55 (0.5 pF, 55%) | 17.7 | 43 |
| device capacitance | and a quiet 600 um g5v0d10v5 device and the bank at its codes | 71 (codes 5 and 10, 55%) | 17.5 | 40 to 42 |
| kit switch | the 600 um switch itself under the bench gate | 98 (code 15, 50%) | 16.7 | 43 |
| kit switch, 400 um | a narrower switch | 97 (code 15, 55%) | 16.1 | 36 |

The textbook case lands on the parallel-circuit Class-E solution (q = 1.41, 0.72 pF for 62 ohm), so the record measures what it should. Each real part then moves the best point away from zero. The spirals' 3.49 ohm and the switch's on-resistance take energy out of the drain's ring, so it no longer swings back to zero by the end of the off half. The balun-match presents 62 ohm at the carrier within its rows, but its windings of Q 13 lose about 1.2 dB and its impedance at the harmonics is a few hundred ohms of reactance rather than the open circuit that the textbook assumes. The switch's junction capacitance is large at low drain voltage, so the last part of the ring slows just where it should reach zero, and code 0 already holds more capacitance than the lossy network's best point (about 0.5 pF). Last, the real device conducts hard only some 0.6 V above its threshold, so it turns on late and off early, and its 0.19 pF of gate-drain overlap kicks the drain at each edge. With every real part the drain at turn-on stays at 91% of the supply or more at every code, share and edge rate tried at tt, ss_hot and ff_cold (30, 60 and 120 ps edges), so the turn-on voltage rows are out of reach for this network whatever the bank and the gate drive do.

The output power is not bounded as hard. Within the gate_duty row the kit switch gives at most 17.2 dBm at tt, 15.4 dBm at ss_hot and 18.8 dBm at ff_cold with the 30 ps gate, 16.8, 15.0 and 18.4 dBm with 60 ps edges, and 15.6, 13.7 and 17.4 dBm with 120 ps edges. A trapezoid of 30 or 60 ps takes 18 or 36 ps from 20 to 80%, so pout_typ and pout are within reach only with a gate 2 V above the threshold whose edges are two to four times steeper than the latch driver gives (73 ps from 20 to 80% at tt). The drain efficiency is at most 43% at tt and 37% at ss_hot. At the bounds above, a PAE of 20% leaves the driver and bias about 130 mW at tt and 75 mW at ss_hot, against 173 and 112 mW now for a weaker gate.

The search has no zero to find, so with a detector that reads the drain it ends at one end of the bank whatever its polarity, and row function (both codes within 1 to 14) is out of reach by the same analysis. Row von_bracket asks for code 0 and code 15 on opposite sides of zero, which needs a zero.

## Detector, fourth cut

The comparator now has a continuous preamplifier and isolated latch inputs, and the sampler takes back its gate's feedthrough with a MIM copy of its own switch gate. Sweep figures in this section come from `signoff sim signoff/reclatch.toml sweep --samples 0` at each corner (drawn core extracted, samplers, comparators and bias cell schematic), and block figures from decks run by hand around the schematic blocks at tt.

| Corner | sample_error (% of supply) | Lead (ps) | Held minus drain, code 0 to 15 (% of supply) |
|---|---|---|---|
| tt | 34.8 (160.0 before) | 6.4 to 7.7 (7.2 to 14.0) | +4.9 to +34.6 |
| ss_cold | 42.8 (165.3) | 3.8 to 5.0 (3.3 to 9.2) | +17.1 to +42.8 |
| ss_hot | 49.7 (159.0) | 3.3 to 5.2 (3.9 to 12.2) | +21.9 to +49.7 |
| ff_cold | 15.0 (143.1) | 11.7 to 13.1 (13.5 to 20.9) | -14.9 to +12.8 |

The held value now moves with the drain and no longer jumps after each decision, but it is still 15 to 50% of the supply off, and the lead is still too long at ff_cold. Both rows stay open.

### Comparator kick reached the holds and the tap

The latch's input pair (32 um2 a side, about 180 fF of gate) sat on HOLD and REF. Each time its tail switched on it kicked both by about +0.43 V, and the kick went on through the transfer switch into the first hold and, when the sampling switch next conducted, into the tap. At ff_cold the tap then read up to 0.15 V high for two periods after each decision, which moved the lead from 14.5 to 19.8 ps within one code and gave most of the old sample_error. A PMOS pair of 16 um2 a side with 18 kohm loads now sits between the holds and the latch, and the latch inputs are cut from the pair's outputs by two minimum switches while the latch decides, each holding its value on a 35 fF MIM. The latch pair is one finger a side. With the holds refreshed through 5 kohm, the kick went from +0.41 / -0.50 V to +2.4 / -3.1 mV (kick deck, schematic, tt). With a preamplifier alone and no isolation the kick was still +72 / -103 mV, because the latch kicked the pair's outputs by 0.9 V and the pair's gate-drain overlap carried a tenth of that back.

### Preamplifier too slow and slow to wake

The first preamplifier had 31.5 kohm loads with 100 fF on each output, a time constant near 6 ns, so in the delay bench its decisions followed the input of the clock period before. With a 100 kohm bias string the first decision after EN also came 15 ns late. The loads are now 18 kohm with no added capacitance, the tail current is doubled, and the bias string is 50 kohm, so 1 mV decides in 1.9 ns and the first decision is on time. The offset bench gives 2.42 mV of sigma over 32 seeds (mean -0.17 mV) against 2.5 mV, up from 2.0 mV, and the residual offset at nominal models is within 0.25 mV, so the delay bench's 0.1 mV cases no longer pass. The pd bench gives 1.89 uA at ff_cold and 85 C, as before.

### First hold pulled below the tap as the switch let go

With the kick gone, the first hold was seen to fall 0.16 V below the tap by turn-on at tt (the tap 0.20 V, the first hold 0.04 V), and then to swing with track through the rest of the hold phase. track falls about 25 mV/ps through the turn-off, and the 96 um switch's overlap and channel charge couple about 0.3 of it onto each side. The square-wave dummy that was meant to take this back switched at the wrong time and was removed with its inverter. A MIM from the sampler's own switch gate (new port GATE, which swings against track) now goes onto the first hold and onto the tap. At tt and codes 0 and 1 the held value read -50% of the supply with 4 um squares, +5% with 4.8 um and +55% with 5.5 um, and +97% with 5.5 um on the first hold and 4 um on the tap, so the first hold's MIM sets the balance. 4.8 um was kept. The balance is sharp, and a MIM against a transistor's overlap does not follow the kit's capacitor corners, so this is a trim, not a match.

### Held value drifts with the code and the corner

With 4.8 um the error at tt grows steadily from +5% at code 0 to +35% at code 15, while the turn-on voltage falls from 110 to 92%, at ss_cold from +17 to +43% and at ss_hot from +22 to +50%. At ff_cold it runs from -15 to +13%. The error also follows the lead (it is higher where the sampler opens closer to turn-on), so part of it is the drain's slope near turn-on (12 to 28 mV/ps at the drain at tt) and part is the cancellation's dependence on the gate waveform, which the bank code changes through the switch's gate-drain capacitance. A fix needs a cancellation that does not rest on a MIM against the switch's overlap, for example a matched device driven by the own gate on the same level as track, and a transfer that closes just before the sampling switch conducts again, where track and the own gate are back at their turn-off values. Neither was tried.

### Lead still too long at ff_cold

Without the kick the lead is steady within each corner (about 1.3 ps over all codes), but it is 3.8 to 5.0 ps at ss_cold, 3.3 to 5.2 ps at ss_hot, 6.4 to 7.7 ps at tt and 11.7 to 13.1 ps at ff_cold, so only ff_cold misses the 8 ps. The opposite gate is not the mirror of the own gate about VG_SW. At turn-on it stands 0.26 to 0.32 V above 2 VG_SW - Vth at ss_cold, 0.13 to 0.20 V at tt and -0.04 to +0.04 V at ff_cold (sweeps before this cut), because the gates' common mode carries even harmonics that the weak driver at 1.62 V makes larger. The level needed for a 5 ps lead is then Vth - 0.10 V at ss_cold and tt but Vth - 0.01 V at ff_cold, while the present level sits at Vth - 0.07, - 0.15 and - 0.22 V. xr_early alone moves the level down by about 0.26 V for each volt of supply, the wrong way for this spread. A level without xr_early and with a larger copy device was estimated from these figures to give about 0 to 2 ps at ss and 6 to 8 ps at ff_cold, too close to sampling late, so it was not tried. A lasting fix takes the turn-off from the own gate or corrects the level by the gates' common mode at turn-on.

### Search ends at code 0 at tt

With the held value now above the reference at every code, `signoff sim signoff/reclatch.toml tx --corner tt --samples 0` ends at codes 0 and 0 (done at 78.6 ns), with 14.3 dBm, 10.2% PAE and the turn-on voltage at 109% of the supply. This is what the search does with a detector that reads the drain as high (see "Search moves the code away from zero-voltage switching"). The earlier codes 14 and 14 came from the detector's error, so row function_tt, which they met, is now missed. The gate rows still hold there (1.40 V below and 1.52 V above the threshold, 52.9% duty), the start bench settles in 21.3 ns at ss_hot, and the pd bench gives 1.12 uA at ss_hot.

## Detector, fifth cut

The sampler's level no longer takes a feed from VDD into knee, and its copy device is two 30 um devices, so the lead moves about 4 ps shorter at ff_cold and about 2.5 ps shorter at ss. With the shorter lead the MIM from GATE onto hold1 is 4.6 um instead of 4.8 um. The transfer, the second hold and the comparator are unchanged. Sweep figures below come from `signoff sim signoff/reclatch.toml sweep --samples 0` (drawn core extracted, samplers, comparators and bias cell schematic). The attempts were run at tt in a copy of the same deck with the sampler swapped and hold1 and track2 saved, which reads 35.5% where the signoff command reads 34.8% on the fourth cut. The level figures come from a deck run by hand around the sampler alone, with sinusoidal gates of 1.45 V around each corner's VG_SW from the sweep.

| Corner | sample_error (% of supply) | Lead (ps) | Held minus drain, side P, code 0 to 15 (% of supply) |
|---|---|---|---|
| tt | 16.7 (34.8 before) | 2.8 to 3.9 (6.4 to 7.7) | -16.5 to +7.5 |
| ss_cold | 23.6 (42.8) | 1.5 to 2.5 (3.8 to 5.0) | +1.5 to +23.4 |
| ss_hot | 27.2 (49.7) | 0.8 to 2.9 (3.3 to 5.2) | +4.6 to +26.9 |
| ff_cold | 39.0 (15.0) | 7.0 to 8.3 (11.7 to 13.1) | -39.0 to -16.9 |

The worst corner's error is down from 49.7 to 39.0% of the supply, and the lead now sits within 0 to 8 ps everywhere but at ff_cold, which is 0.3 ps over. Neither row is met, and the margin against sampling late at ss_hot is under 1 ps.

### Lead spread over the corners

The fourth cut's level sat at Vth - 0.15 V at tt, - 0.19 V at ff_cold and - 0.12 V at ss_hot (level deck). The resistor from VDD into knee lowered level by about 0.26 V for each volt of supply, the wrong way for the spread that the gates' common mode makes. Without it the level rose to Vth + 0.00, - 0.01 and - 0.01 V, which alone would have sampled late at ss. A 4 um copy (+0.18, +0.14, +0.18 V) and a feed of a third of the resistance (+0.09, +0.07, +0.08 V) moved every corner together. A wider copy runs deeper in weak inversion, where its gate voltage falls by n Vt ln 2 for each doubling, more at 85 C than at -40 C. Two copies gave - 0.055, - 0.050 and - 0.067 V, and three gave - 0.087, - 0.074 and - 0.104 V. Two were kept. In the sweep, with the 4.8 um MIM, two copies gave 2.9 to 4.0 ps at tt, 1.5 to 2.6 ps at ss_cold, 0.9 to 2.7 ps at ss_hot and 7.3 to 8.5 ps at ff_cold. The spread from ss_hot's earliest to ff_cold's latest is still about 7.5 ps, so no single offset puts every corner inside 0 to 8 ps with margin. A fix must take the turn-off from the own gate or correct the level by the gates' common mode at turn-on. The level deck and the relative shifts above are a model of the lead, not a sweep. Three copies were estimated from them at 8.2 to 9.4 ps at ff_cold and were not run.

### Held value follows the tap's slope at turn-off

In every variant the error grows by about 25% of the supply from code 0 to code 15. The tap itself is right: at the instant the sampling switch lets go, eight times the tap is within +3 to +7% of the drain at turn-on at tt, because the MIM from GATE onto the tap lifts it by about as much as the early sample loses. hold1 is not. Over the last 15 ps the switch's overdrive falls from 0.4 V to zero, and hold1 (about 125 fF with the MIM and the switch junctions) stops following the tap. At code 0 the tap rises at about 3.3 mV/ps there and at code 15 at about 0.9 mV/ps, so hold1 lags by a code-dependent amount, which the sweep reads as a shift of the held value with the code. A smaller hold1 or a steeper track at the crossing would shorten the lag. Neither was tried.

### Transfer closed early but the second hold still averaged

The phase string was set to 0.7 of the supply, so track2 fell about 30 ps earlier and the transfer closed about 215 ps after turn-on, before the sampling switch conducts again at about 235 ps, where track and GATE are back near their turn-off values. The error rose from 35.5 to 46.7% (+12.1 to +46.4% over the codes). The minimum transfer switch and 69 fF give a time constant near 0.2 ns against a 175 ps window, so HOLD still averages hold1 over the window, and hold1 rises by 0.15 to 0.19 V in the middle of the hold phase, where the MIM from GATE outweighs the switch's overlap. With hold1's MIM at 5.5 um and 6.2 um, to cancel more at turn-off, the error was 128.9 and 207.7%. Closing the transfer at the right instant needs a transfer that settles within the window, which a larger switch would give at the cost of more charge on HOLD.

### Matched dummy device in place of the MIM

A half-size thick-oxide dummy (three 16 um fingers at 0.5 um, source and drain on hold1) replaced hold1's MIM. Its gate was GATE through its own 850 fF coupler, once on level like track and once on VSS. On level (with the new level) it read 36.7% (+18.1 to +36.5%) against 27.6% for the MIM in the same deck, because its channel forms in the middle of the hold phase and takes charge from hold1 while the transfer averages. On VSS it is only an overlap, and hold1 then fell 90 mV below the tap as the switch let go, -46.6 to -26.4%. So the overlap is only part of the charge that the falling track puts on hold1, and the rest is the channel's charge at low overdrive, which neither dummy takes back at the right time. No dummy was kept.

### MIM retrimmed for the shorter lead

With the new level and the 4.8 um MIM, the error was 27.6% at tt (+2.4 to +27.4%), 39.2% at ss_cold, 44.6% at ss_hot (+20.4 to +44.3%) and 18.5% at ff_cold (-18.5 to +4.2%). 4.6 um moved every corner down, by more at ff_cold than the tt trim suggested, and gave the figures in the table. The corners still span about 66% of the supply between ff_cold's lowest and ss_hot's highest reading, so no MIM can bring all of them within 5%. Interpolating the two runs puts the best balance near 4.66 um at about 33%, which was not run.

### Other rows on this cut

The pd bench gives 1.91 uA at ff_cold and 1.13 uA at ss_hot, both at 85 C, and the start bench settles in 21.3 ns at ss_hot (`signoff sim ... --samples 0`). The sweep keeps von_step at 2.9 to 3.6% and no reversals at the four corners. The comparator is unchanged, so its offset bench was not rerun.

### Sampler block bench now reads late

`benches/blocks/zvs_sampler_timing.sp` drives the sampler from two ideal mirrored gates with no even harmonics in their common mode. With the new level it reads the lead at -6.7 to -7.9 ps at tt (first seed, run by hand; the run was stopped there), so the sampler lets go after turn-on in that bench. The level is now set for the real driver's gates, whose common mode stands above VG_SW at turn-on, so the bench's figure no longer predicts the sweep's. Its gate sources should carry the driver's second harmonic before its lead is read again.

### Switch gate too low at ss_hot with the detector reading the drain

A `signoff run signoff/reclatch.toml` at commit f973e88 (fourth detector cut) missed row gate_high at ss_hot, 1.17 V against 1.2, which the fourth gate drive had met at 1.24 V. Two things moved together. The search now ends at code 0, where the drain swings further and pulls the gate down through the switch's gate-drain capacitance: in the tx bench at ss_hot without the cancellation MIMs the gate rose 1.24 V at code 15. And the cancellation MIMs from each switch gate onto the sampler's first hold and tap added about 60 fF to a gate node that the tune spirals hold just below its resonance, so every added load lowers the gate's swing (without the tap's MIM 1.197 V, but the held value then read 140% off at ss_hot). VG_SW can't make up for it, because the gate is already above the threshold for 54.5% of the period there. A replica of eight fingers gave 1.18 V at 54.8%, and six fingers 1.19 V at 55.1%. The sampling switch is now 48 um in three units, with both MIMs scaled to its overlap (3.25 and 3.39 um), which halves the detector's load on each gate. On the tx bench at ss_hot the gate rises 1.21 V at 54.3% (64 um gave 1.195 V, and 64 um with the eight-finger replica 1.207 V at 54.6%), and 1.26 V at ss_cold. The sweep gives sample_error 26.9% at tt, 18.4% at ss_cold, 25.7% at ss_hot and 48.4% at ff_cold, and a lead of 2.9 to 3.9, 1.4 to 2.3, 0.5 to 2.1 and 7.3 to 8.4 ps, against 39.0% and 8.3 ps at worst for the fifth cut. The start bench settles in 20.9 ns at ss_hot, and the pd bench gives 1.88 uA at ff_cold and 85 C. These runs are `signoff sim` of each bench with `--samples 0` on the extracted core.
