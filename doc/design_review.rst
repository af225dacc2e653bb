Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported only faults they could show.
The table keeps each finding, what was done about it, and the figure or row
that now covers it. A second reading of the plan added R1 and R2. The first
cut was then read as netlists and waveforms (FC1 to FC6), and the plan that
mends it was reviewed again by calculation from the kit's cards (RV1 to RV5).
The changes made while building the revision (a limiter ahead of the driver
pair, a native follower for VG_SW, the sampler's edge from the opposite
output, a 1/8 divider, the transformer's values, a 700 um switch) had a fresh
review of their own by calculation (CH1 to CH7), and the changes made after
that a second one (CH8 to CH11). M1 was found later by the real-number model,
and M2 by the drain network record. The second cut was then read as netlists
and waveforms with a design study of the drain network in ngspice (SC1 to
SC8), and the plan revised from it was reviewed by calculation and short runs
of the kit switch (RS1 to RS5). Their figures are the reviews' own. None of
their fixes is built yet, and each is open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A sampler gated by the opposite switch gate, a slow near-sinusoidal
       edge, stops tracking 20 to 60 ps before turn-on, so the search ends
       near 0.86 of the right capacitance or at code 0.
     - blocks von
     - The sampling switch's gate is a MIM copy of the opposite switch gate
       on a level that follows VG_SW, with no logic gate in the path, so the
       instant tracks the driver. The sampling lead is 1.4 to 18.5 ps over
       the corners and the held value is still far off (open, see FC4).
     - ``sweep.sample_error_pct`` at every corner, rows von and von_mismatch
   * - DR2
     - A switch sized for 4 ohm has 0.37 to 0.55 pF of output capacitance, so
       code 0 already holds too much and the search ends at 0000.
     - blocks von
     - The bank has no fixed part, so code 0 is the switch, spiral, divider
       and wiring alone. The switch is 600 um, and ``sweep.von_code0_pct``
       and ``von_code15_pct`` show whether the range brackets zero (open, see
       FC6 and CH7).
     - rows von_step, von_monotonic and von
   * - DR3
     - 50 ohm in series with the driver spiral resonates 0.6 pF rather than
       the 1.4 pF gate node and leaves the driver 0.3 to 0.9 V of swing.
     - blocks pae
     - 50 ohm is placed across each driver spiral, the driver outputs are a
       thick-oxide cross-coupled pair, and the gate swing is printed. The
       swing is still short of the 1.2 V budget at ss (open).
     - ``tx.gate_peak_v`` and ``tx.vpeak_v``, row pae at every corner
   * - DR4
     - VG_SW from a weak replica needs 80 to 170 ns to charge the couplers, so
       the holds are stale when the search reads them and every bit clears.
     - blocks settle, wake_with_search, von
     - VG_SW is driven from the replica through an LVT source follower with
       a matched copy stacked on the replica, the search waits three cycles,
       and the holds are reset while EN is low.
     - row settle, ``tx.done_ns``, ``tx.code_p``, ``tx.code_n``, ``tx.works``
   * - DR5
     - The balun-match loads the two drains differently at twice the
       carrier, so one shared code can't tune both sides.
     - serious
     - Each side has its own detector, comparator and code, searched in step.
     - ``tx.code_p`` and ``tx.code_n``, worse side in von and the sweep figures
   * - DR6
     - The pair at 62 ohm draws 143 mW, not 200 mW, and PAE rather than Pout
       binds at ss_hot.
     - minor
     - Budgets restated.
     - rows pae and supply_power_typ
   * - DR7
     - 3 x 3 mV x 4 is 2.2% of 1.62 V, not under 2%.
     - minor
     - Comparator offset sigma set to at most 2.5 mV. The first comparator
       measures 14.8 mV over 12 seeds (open).
     - row von_mismatch with 8 samples
   * - DR8
     - At 5 CPU minutes a run, CI fills 30 minutes before extraction, DRC,
       LVS and the flow.
     - minor
     - tx runs 130 ns and other benches at most 95 ns. CPU times are in the
       README.
     - CI wall time and each bench's CPU time in the README
   * - R1
     - With the carrier removed the amplifier could oscillate at 2.745 GHz.
       Over exactly 16 carrier periods that is 18 whole cycles, so a
       fundamental-only measure reads zero, and a bench that starts at rest
       can't show an oscillation kept up by a running carrier.
     - serious
     - The quiet bench runs the carrier for 49 periods, stops it at a zero
       crossing, kicks the inputs differentially, and measures the total AC
       power at OUT over the last 10 ns.
     - rows off_output and driver_stability
   * - R2
     - With PRESET high and EN just after a CAL_CLK rise, codes loaded after
       reset and the bias wait reach the bank near 26 ns and the envelope
       settles near 46 ns. A bench that applies the codes from time 0 can't
       show it.
     - serious
     - While PRESET is high the stored codes pass straight to the bank, also
       in reset. The start bench runs through the logic with EN 0.2 ns after
       a CAL_CLK rise.
     - row settle
   * - FC1
     - The lattice with 160 ohm arms shows each drain about 250 ohm, so the
       pair can give at most 35 mW before losses. Its shunt arms load one
       drain with a capacitor and the other with an inductor, so the second
       harmonic reaches OUT (12.4 dBm and -14.6 dBc at tt in the first cut).
     - blocks pout, pae, h2
     - A floating-primary transformer of two coupled spirals presents 62 ohm
       to each drain. Its primary carries no common-mode current, so both
       drains see the same impedance at the even harmonics.
     - the match bench's own rows (resistance, reactance, balance at 2 and 3
       times the carrier), rows pout_typ, pout and h2
   * - FC2
     - The gate was a near sinusoid from 0.83 to 1.97 V at tt around VG_SW
       at 1.36 V, always above the 0.79 V threshold, so the switch never
       turned off and ran as a modulated resistor.
     - blocks pout, pae, von
     - VG_SW sits at the switch threshold from the replica, and the gate must
       fall 0.3 V below it and rise 1.2 V above it, above it for 45 to 55% of
       the period.
     - own rows gate_low, gate_high and gate_duty at every corner,
       ``tx.gate_edge_ps`` and ``tx.driver_mw``
   * - FC3
     - Turn-on was read where the gate crossed VG_SW, 0.5 V above the
       threshold, after the switch had already pulled the drain down, so a
       mistuned drain could look tuned.
     - hides von
     - Turn-on is where the gate rises through the switch threshold, which
       each tx and sweep run reads from a bench-only finger of the switch
       (100 nA per square at 0.1 V drain) at its own corner.
     - a test of the measurement code where the threshold and VG_SW differ
       by 0.3 V, rows von and von_step
   * - FC4
     - The sampler edge came from the opposite input through a fixed chain
       and did not track the driver. The held value missed the drain at
       turn-on by 50% of the supply at tt and 84% at ss_cold, hidden by a
       threshold at half the supply.
     - blocks von, function
     - The edge comes from the opposite switch gate, and the threshold is
       half a code step above zero. The hold opens 1.4 to 18.5 ps before
       turn-on over the corners against 0 to 8, and the held value is 123 to
       149% of the supply off, lost in the transfer stage (open).
     - own rows sample_error, sample_early and sample_late at every corner,
       rows von and function
   * - FC5
     - The comparator was a double-tail design whose offset sigma over 12
       seeds was 14.8 mV, because its latch fired while the input stage had
       a gain of about 2.
     - blocks von_mismatch
     - A PMOS-input StrongARM latch with a pair sized for 2.5 mV, hold and
       reference loaded equally.
     - the block's offset bench over 30 seeds (outside CI), row von_mismatch
   * - FC6
     - The turn-on voltage at code 0 was already 10 to 60% of the supply over
       the corners, so the code range did not bracket zero.
     - blocks von
     - Switch width and bank sized for code 0 at most 0.60 pF and code 15 at
       least 0.85 pF of drain capacitance at nominal. Code 0 is about 0.70 pF with
       the 600 um switch, and with the present gate drive the turn-on
       voltage falls as the code rises and never crosses zero (open).
     - own row von_bracket at every corner, rows von and von_step
   * - RV1
     - The tuned drain near turn-on is a parabola, reading 5% of the supply
       10 ps early and 31% 25 ps early, so a sample 25 ps early makes the
       search settle near 0.93 of the right capacitance (-14% of supply).
     - blocks von, von_mismatch
     - The hold must open 0 to 8 ps before turn-on at every corner and
       mismatch sample.
     - own rows sample_early and sample_late, rows von and von_mismatch
   * - RV2
     - At ss_hot the pair's switch and feed losses (3.14 Ron/R and 2.14 VDD/R
       of feed current) leave about 40% drain efficiency and 19% PAE with a
       75 mW driver.
     - blocks pae at ss_hot
     - Switch width and gate swing chosen by a sweep at ss_hot for the best
       PAE that still brackets the optimum, kept as a design record.
     - row pae at every corner, ``tx.driver_mw`` and ``tx.gate_high_v``
   * - RV3
     - An off 20 fF unit still holds about 7.5 fF, and the kit's cap corners
       move every MIM and junction by about 11.5%, so with a 700 um switch
       code 0 was above the optimum at ss and code 15 short of it at ff.
     - blocks von
     - Code 0 at most 0.60 pF and code 15 at least 0.85 pF with off units
       counted, steps of at most 25 fF.
     - own row von_bracket at every corner, rows von and von_step
   * - RV4
     - A driver node of about 41 ohm on 1.43 pF gives a 79 ps edge even from a
       square current, and 1.4 V of swing needs about 34 mA of fundamental
       current a side.
     - adds to RV2
     - Edges within 80 ps, and 95 to 130 mW of driver power in the budget.
     - ``tx.gate_edge_ps`` and ``tx.driver_mw``, row pae
   * - RV5
     - A transformer of Q 13 spirals loses at least 0.83 dB, and a primary
       capacitor shorts the third harmonic at the drains, where the q = 1.41
       set assumes an open.
     - erodes pout, pae
     - Loss of at most 1.3 dB, and at least 90 ohm at each drain at three
       times the carrier.
     - own rows match_loss and match_open_3f0

   * - CH1
     - The driver node carries about 2.3 pF by calculation (2.6 pF measured):
       the 700 um switch's 1.36 pF of effective gate through the coupler, the
       cross pair's drain, Miller overlap and cross-coupling MIM, the edge
       copy and the spiral. The 2.97 nH spiral resonates 1.43 pF, so the tank
       sits near 1.9 GHz and shows 32 ohm at -35 degrees at the carrier.
     - blocks pout_typ, pae
     - Two more 2.97 nH spirals run in series between the driver outputs
       with a floating midpoint, outside the core, so each side resonates
       about 2.87 pF in the differential mode. The node now peaks at 2.47 GHz
       at tt and 2.46 GHz at ss_hot.
     - ``tx.gate_high_v``, ``tx.driver_mw``, rows pout_typ and pae
   * - CH2
     - VG_SW sat 0.45 V above the threshold because the one-finger replica ran
       at about 300 uA rather than 2 uA (100 nA per square), so the gate was
       above threshold 62 to 72% of the period and the sampler opened 17 to
       45 ps after turn-on.
     - blocks von, von_step, pae
     - The replica runs at twice the threshold current density, which makes
       up for the DIBL of a diode-connected device, and an LVT copy of the
       follower stacked on it cancels the follower's drop. VG_SW is within 17
       to 74 mV of the threshold and the duty 50 to 52% at every corner.
     - own rows gate_duty, sample_early and sample_late
   * - CH3
     - With the carrier removed each self-biased limiter rests at its trip
       point, the amplifying pair sits half on and nothing sets the stacked
       pair's current, so the driver free-runs at 1.89 GHz at ss_cold.
     - blocks off_output, driver_stability
     - A gated pull-up rests each limiter about 50 mV off its trip point, so
       the amplifying pair idles off without a carrier. AC-coupling the
       amplifying gates was tried and dropped, because the gate's nonlinear
       capacitance pumped its DC level down to 0.24 V.
     - quiet bench at every corner, rows off_output and driver_stability
   * - CH4
     - The limiter switches about 0.8 pF a side from rail to rail, 10 to 15 mW
       that the driver budget did not hold, which takes PAE at ss_hot below
       20% in the plan's own sums.
     - blocks pae
     - The limiter is counted in ``tx.driver_mw``, which is 169 mW at tt with
       the third driver, above the plan's 95 to 130 mW (open).
     - ``tx.driver_mw``, row pae
   * - CH5
     - Worked without the spirals' shunt branches, the transformer shows each
       drain 55.8 + j4.5 ohm at nominal and 53.8 + j8.8 ohm at the high cap
       corner.
     - erodes pout, pae, von
     - None for now. The match bench, which includes the shunt branches,
       measures 61.1 and 63.4 ohm with under 0.1 ohm of reactance at tt and
       meets every match row at every corner but loss at ss_hot.
     - own match rows at every corner
   * - CH6
     - With a 1/8 divider the comparator's 3 sigma of 2.5 mV is 3.7% of 1.62 V
       at the drain, and an 8 ps early sample adds 3.3%, 7.0% against the 5%
       threshold budget. The sampling switch can pass the tap up to about 1 V,
       so 1/4 would cover the drain's descent below 4 V.
     - erodes von, von_mismatch
     - Open. The divider stays at 1/8 until the sampler's hold chain is
       redone, and the comparator's measured sigma is 2.0 mV.
     - own row sample_error, row von_mismatch
   * - CH7
     - A 700 um switch puts code 0 at 0.62 to 0.67 pF, and 0.68 to 0.73 pF at
       ss against a 0.72 pF optimum. Rb (Cc + Cgg) is 3.7 ns at ss with high
       R and C against 3 ns.
     - erodes von, settle
     - The switch is 600 um with seven couplers, so Rb (Cc + Cgg) is about
       2.9 ns at ss by the same sums. The bank range is open: code 0 is
       0.70 pF at tt with the 600 um switch.
     - own row von_bracket, row settle

   * - CH8
     - The limiter's high-Vt header is 15 to 20 ohm at ss_hot, so the
       limiter's supply falls 0.26 to 0.34 V while the stages switch, which
       slows every stage and erodes the gate swing.
     - erodes pout, pae
     - The header is 480 um, and the limiter's supply falls 0.17 V at ss_hot
       on the extracted core. Doubling its decoupling gained only 12 mV and
       was not kept.
     - row core_pout at ss_hot, rows pout and pae
   * - CH9
     - The self-biased first stage of the limiter sits at its trip point and
       draws 2 to 3 mA a side, about 11 mW at tt that no budget holds.
     - erodes pae
     - Open. With the carrier on, the low-Vt first stage draws 1.41 mA a
       side at tt (schematic). A first stage of about 8 and 16 um would draw
       a third of it.
     - ``tx.driver_mw``, row pae
   * - CH10
     - At ss_cold the stack of replica and LVT follower copy has too little
       headroom at 1.62 V, so the replica branch runs about 67 uA in triode
       and VG_SW settles off the threshold.
     - erodes von, pae
     - Open. An op-amp buffer in place of the follower, or the LVT copy taken
       out of the replica branch, would restore it.
     - own rows gate_low and gate_duty at ss_cold
   * - CH11
     - In power-down VG_SW must fall to VSS, or the AC-coupled gates leave the
       switches half on after a burst.
     - blocks powerdown_current
     - An NMOS on the inverted enable pulls VG_SW to VSS. The power-down bench
       now runs a 20 ns burst before EN falls and averages the last 20 ns of
       140, 1.83 uA at ff and 85 C.
     - row powerdown_current
   * - M1
     - The search clears a bit when DET reads high, which converges only if
       the turn-on voltage rises with the code. On the second cut it falls as
       the bank grows (110% of the supply at code 0, 92% at code 15 at tt), as
       a Class-E drain does below its optimum shunt capacitance, so a drain
       read as too high takes the code away from the optimum. Found by the
       real-number model's search against its fit of the transistor runs.
     - blocks function, von
     - Open. Keeping the bit when DET reads high (or swapping the comparator's
       inputs) is a change of the plan's search, so it waits for its own
       review and for a detector whose held value follows the drain. The
       model's search with the decision inverted ended at code 15 with 0.8 to
       0.9 dB more output. The drain network record later showed that this
       drain has no zero-voltage point at any code with the specification's
       spirals and balun-match and the kit's switch (design notes, "How close
       the drain network can come to zero-voltage switching"), so neither
       polarity can tune it. The plan's polarity stays, because it is the one
       that converges on a bank whose range brackets the optimum. With the
       fourth detector cut the held value reads the drain high at every code,
       and the search ends at code 0 on both sides at tt.
     - model bench (codes picked), row function
   * - M2
     - The plan sets the drain network for the lossless parallel-circuit
       Class-E (62 ohm, q = 1.41, 0.72 pF). With the specified spirals' loss,
       a balun-match of the same Q, and the junction capacitance, on-resistance
       and gate-drain overlap of a g5v0d10v5 switch, the drain no longer rings
       back to zero at any shunt capacitance, on-share or gate edge in the
       gate rows' range: 55% of the supply at best with an ideal switch on
       the real network, 91% with the kit's switch. Found by the drain network
       record.
     - blocks von, von_bracket, function
     - Open, and out of reach within the plan's network and device. Reaching
       zero needs a network set for the real losses (for example an excess
       reactance in the load, which the balun-match rows now hold within
       6.2 ohm), and that is a change of the plan.
     - drain network record, rows von, von_bracket and function

   * - SC1
     - The balun-match's third-harmonic termination (about 68+j70 ohm a side)
       removes every zero-voltage point: with an ideal 5 ohm switch the best
       turn-on voltage is 46% of the supply over 55 to 70% duty.
     - blocks von, von_mismatch, von_bracket, function, function_tt
     - Open, not built. The revised plan asks for about 50 to 62 ohm with
       +45 ohm of excess reactance a side and a third-harmonic termination
       that is reactive or at least 220 ohm parallel-equivalent.
     - match bench rows for the excess reactance, the third harmonic's
       parallel resistance and the common mode at 2f0, the drain network
       record on the new network, rows von_bracket, von and function
   * - SC2
     - The drain network record searched duty only over 45 to 55% and
       capacitance from 0.3 pF, inside the plan's own windows, which hid SC1.
     - hid SC1
     - Open, not built. The record is to search duty from 45 to 70% and
       capacitance from 0.05 pF, and gate_duty moves to the revised plan's
       window.
     - the drain network record, own row gate_duty
   * - SC3
     - VB_DRV reaches only wiring in the core, so the mirror of IREF sets no
       driver current, and the driver takes what its devices draw.
     - blocks pae
     - Open, not built. The driver's current is to come from VB_DRV.
     - ``tx.driver_mw`` at every corner, and a tt run with IREF at 40 and
       60 uA in the design notes
   * - SC4
     - The tune spirals make each gate a resonant node, so the gate is near
       sinusoidal and more driver current buys only more fundamental.
     - blocks pae, pout, von at ss_hot
     - Open, not built. The revised plan asks for a gate node without a
       high-Q resonance, 20 to 80% edges of at most 45 ps, and driver and
       bias of at most 85 mW at tt.
     - own rows on ``tx.gate_edge_ps`` at every corner, ``tx.driver_mw``, row pae
   * - SC5
     - The top level puts no wire capacitance on the routes from the drawn
       core to the spirals, the balun-match and the detectors.
     - erodes von, pout
     - Open, not built. An estimated wire capacitor on each route, from the floorplan.
     - tx and sweep benches with them in, rows von and pout
   * - SC6
     - Two open-list reasons are not true as written: the pout reasons cite a
       79 ps bound for the driver's tank that the tx bench beats, and the
       wrong drain resistance and node capacitance.
     - documents
     - Open. The reasons are to be rewritten from measured figures and the network study.
     - the open list, read at each review
   * - SC7
     - M1 again: the search's direction holds only on the capacitive side
       of a zero-voltage point, which the second cut never reaches.
     - minor
     - Open with SC1. No change to the logic once the network has a zero
       inside the bank's range.
     - own row von_bracket at every corner, row function
   * - SC8
     - With the turn-on row met, the spirals' Q leaves output power short of
       pout_typ and pout, and the balun-match's loss floor at ss_hot above
       1.3 dB.
     - bounds pout_typ, pout, pae, match_loss
     - Open, not built. The output stage is to be sized for the most power
       that keeps the turn-on row, and the driver for the least power that
       gives the gate budget.
     - the switch-width sweep at ss_hot kept as a design record, rows pout_typ, pout, pae

   * - RS1
     - A driver with 50 ohm across its spiral can't give the edge budget,
       and at ss_hot with edges of 60 ps or more a 22 fF bank step moves the
       turn-on voltage by more than 10%.
     - blocks von, von_step at ss_hot
     - Open, not built. The driver's real edge is to be measured first, the
       drain network record is to replay the driver's own gate, and the bank
       step is set for at most 8% where the turn-on voltage is steepest.
     - own row on the gate edge, ``tx.gate_edge_ps``, the record with the driver's gate, row von_step at ss_hot
   * - RS2
     - A replica at the threshold current density sets VG_SW at the
       threshold, so a symmetric gate conducts for 50%, not the 55% the new
       network needs.
     - blocks von
     - Open, not built. VG_SW is to sit above the threshold by an offset that
       follows the gate's swing, with gate_duty at 52 to 58%.
     - own row gate_duty at every corner and over the mismatch samples
   * - RS3
     - At 55% duty the opposite gate, the sampler's edge, falls through the
       threshold after this side turns on, so the hold reads a drain already
       pulled down.
     - blocks function, von
     - Open, not built. The sampling edge is to come from the own side's gate
       rising through a level just under the threshold.
     - own rows sample_early and sample_late at every corner and sample, runs with the duty forced to 52 and 58%
   * - RS4
     - The plan's balun-match paragraph still asked for a resistive 62 ohm,
       the network that had no zero.
     - blocks von
     - The plan's paragraph is mended. The project's balun-match is still the
       resistive one (open, with SC1).
     - the match bench's own rows
   * - RS5
     - The PAE budget at tt sums to 19.7%, and the bank switches' on-state
       loss is not in it.
     - blocks pae at tt
     - Open, not built. Driver and bias at most 78 mW at tt, and a bank unit's
       on-state Q of at least 14 at tt from a block run.
     - ``tx.driver_mw``, row pae at tt, the model's bank fit

The first cut's departures from the plan (a 1 mm switch, VG_SW above the
threshold, a replica without a follower, the 160 ohm lattice and a threshold at
half the supply) are gone in the revision. The revision's own departures were
reviewed as CH1 to CH7. The three changes made after that review (the gated
pull-up that rests the limiter off its trip point, the LVT follower with its
stacked copy, and the replica at twice the threshold current density) had a
second review by calculation from the kit's cards, which found CH8 to CH11. It
found the limiter toggling at every corner in the schematic with its offset
well inside the margin, VG_SW following the threshold, and the tune spirals
stable in common mode at 2.455 GHz. The extracted core later showed the
limiter stalling at ss_cold, which the review's sums did not reach (see the
design notes).
