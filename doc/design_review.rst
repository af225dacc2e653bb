Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported only faults they could show.
The table keeps each finding, what was done about it, and the figure or row
that now covers it. A second reading of the plan added R1 and R2.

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
     - The sampler is opened by a full-swing edge copy from the driver,
       through non-overlapping track phases and a feedthrough dummy. The edge
       is taken from the opposite input half a period early and delayed, so
       it lands at the turn-on at the typical corner.
     - ``sweep.sample_error_pct`` at every corner, rows von and von_mismatch
   * - DR2
     - A switch sized for 4 ohm has 0.37 to 0.55 pF of output capacitance, so
       code 0 already holds too much and the search ends at 0000.
     - blocks von
     - The bank has no fixed part, so code 0 is the switch, spiral and
       divider alone. The switch is 1 mm rather than 0.7 mm (see the design
       notes), and ``sweep.von_code0_pct`` and ``von_code15_pct`` show
       whether the range brackets the threshold.
     - rows von_step, von_monotonic and von
   * - DR3
     - 50 ohm in series with the driver spiral resonates 0.6 pF rather than
       the 1.4 pF gate node and leaves the driver 0.3 to 0.9 V of swing.
     - blocks pae
     - 50 ohm is placed across each driver spiral, the driver outputs are
       thick-oxide cascodes, and the gate swing is printed. The swing is
       still short of the 1.2 V budget (open).
     - ``tx.gate_peak_v`` and ``tx.vpeak_v``, row pae at every corner
   * - DR4
     - VG_SW from a weak replica needs 80 to 170 ns to charge the couplers, so
       the holds are stale when the search reads them and every bit clears.
     - blocks settle, wake_with_search, von
     - The replica is fed with 2 mA directly and is its own low-impedance
       output, VB_DRV has an intermediate branch, the search waits three
       cycles, and the holds are reset while EN is low.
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

Changes made while building the first cut move away from the reviewed plan in
several places: the 1 mm switch, VG_SW above threshold, the replica without a
follower, the driver without an EN footer, the 160 ohm lattice and the
detector threshold at half the supply. They are described in the design notes
and have not had a review of their own yet.
