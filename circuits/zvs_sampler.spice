* Zero-voltage-switching sampler, one per drain

.subckt zvs_sampler VDD VSS EN DRAIN EDGE GATE HOLD REF

* enable buffer
xm_enb_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_enb_p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_enf_n en_buf en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_enf_p en_buf en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* divider of 1/8
* One unit MIM from the drain against seven units' worth to ground while the
* switch tracks, hold1 and the switch junctions included (8 um bottom plate,
* trimmed in the sampler bench to 1/8.0 tracking and 1/7.1 holding with
* the 96 um sampling switch, and not retrimmed for 48 um). At 1/4
* the tap would reach 2 V, above what track can pass. The poly chain of 7 and
* 1 units sets the tap to an eighth of the drain at DC, so its level follows
* the supply and the feed drop. Units of 5 um settle the tap within a few ns
* of EN, since it sits at the drain's level in power-down.
xc_top DRAIN tap sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc_bottom tap VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_top1 DRAIN top1 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_top2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_top3 top2 top3 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_top4 top3 top4 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_top5 top4 top5 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_top6 top5 top6 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_top7 top6 tap VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_bottom tap foot VSS sky130_fd_pr__res_high_po w=0.35 l=5
* foot cuts the chain's 50 uA in power-down
xm_foot foot en_buf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling phase
* track is the opposite gate coupled once more onto level. The two gates
* mirror each other about VG_SW, so the opposite gate falls through
* 2 VG_SW - Vth as this side's gate rises through Vth. level puts track on
* the switch threshold at that point, a few ps early, wherever the bias cell
* places VG_SW. 850 fF keeps 83% of the copy across the switch gates, and
* 2 kohm lets track's mean follow level within a few ns of wake.
xc_track EDGE track sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xr_track track level VSS sky130_fd_pr__res_high_po w=0.35 l=2

* level
* The mean of EDGE is VG_SW. knee splits VG_SW to level in the ratio of the
* two strings, and the copy of the switch device pulls level down until knee
* sits near its threshold, so level = Vth - k (VG_SW - Vth) with k = 0.9,
* about the coupler's ratio. The opposite gate stands up to 0.3 V above the
* mirror of this side's gate at turn-on at 1.62 V and not at all at ff_cold,
* so the lead is short at ss and long at ff_cold. We feed nothing into knee
* from VDD, because that lowered level as the supply rose, the wrong way for
* this spread. The copy is two 30 um devices, so it runs at half the current
* density, deeper in weak inversion. knee then sits n Vt ln 2 lower, about
* 60 mV on level at 85 C against 45 mV at -40 C, which lengthens the lead at
* ss_hot and leaves ff_cold nearly as it was. VG_SW is at VSS in power-down,
* so only the feed needs the header.
xr_mean EDGE vg_mean VSS sky130_fd_pr__res_high_po w=0.35 l=7
xc_mean vg_mean VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr_upper vg_mean knee VSS sky130_fd_pr__res_high_po w=0.35 l=10
xr_lower knee level VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xm_level1 level knee VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm_level2 level knee VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm_level_head level_top en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_level_feed level_top level VSS sky130_fd_pr__res_high_po w=0.35 l=37
xc_level level VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* transfer phase
* phase is a copy of EDGE on half the supply that thin inverters can read.
* track2 falls about 30 ps after EDGE passes its mean, well before track lets
* the sampling switch conduct again near the opposite gate's peak.
* 40 fF against 40 fF, ten times the inverter gates, so their Miller charge
* does not slow phase at the trip
xc_phase EDGE phase sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_phase_ground phase VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr_phase phase phase_level VSS sky130_fd_pr__res_high_po w=0.35 l=40
xm_phase_head phase_top en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_phase_top1 phase_top phase_a VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_phase_top2 phase_a phase_level VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_phase_bottom1 phase_level phase_b VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr_phase_bottom2 phase_b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
xc_phase_level phase_level VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xm_transfer_n track2 phase VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_transfer_p track2 phase VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first hold, thick oxide because the tap passes 1 V when the drain peaks
* Track falls with the driver's own slope, so the switch has only a few hundred
* mV of overdrive while the tap comes down, and a narrow one stops following
* the tap well before it opens. Its gate and the cancellation below also load
* both switch gates, and at 96 um the gate rose only 1.17 V above the
* threshold at ss_hot with the bank at code 0, so it is 48 um.
xm_sample1 tap track hold1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sample2 tap track hold1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sample3 tap track hold1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc_hold1 hold1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* feedthrough cancellation
* track swings about 2.6 V and the switch's overlap and channel couple some
* 0.3 of it onto hold1 and the tap, so hold1 fell 0.16 V below the tap as the
* switch let go. GATE, this side's own switch gate, swings the other way, and
* a MIM from it onto each side of the switch takes that charge back. The
* balance is sharp (4 um read -50% of the supply at tt and 5.5 um +55%).
* 4.6 um on hold1 and 4.8 um on the tap were trimmed for the 96 um switch,
* and both are scaled here by area to the 48 um switch's overlap.
xc_cancel_hold GATE hold1 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
xc_cancel_tap GATE tap sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* second hold, transfers while the switch conducts
* hold1 stays below VDD minus a threshold, so thin oxide is enough here.
* minimum width keeps the transfer's own charge small against 69 fF
xm_transfer hold1 track2 HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two units, so the transfer's own charge moves the hold little
xc_hold_a HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc_hold_b HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* hold reset while EN is low
xm_hold_reset HOLD en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference, a copy of the second hold fed with about VDD/212
* An 8:1 divider loaded by a 19:1 divider of quarter-value units gives 0.094
* and then 0.0047 of the supply, 3.8% of the supply at the drain. The low
* second string and 100 fF on ref1 refill REF within a few periods.
xm_ref_head ref_top en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_ref_a1 ref_top ref_a1 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_a2 ref_a1 ref_a2 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_a3 ref_a2 ref_a3 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_a4 ref_a3 ref_a4 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_a5 ref_a4 ref_a5 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_a6 ref_a5 ref_a6 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_a7 ref_a6 ref_a7 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_a8 ref_a7 ref_mid VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_b ref_mid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_ref_c1 ref_mid ref_c1 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c2 ref_c1 ref_c2 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c3 ref_c2 ref_c3 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c4 ref_c3 ref_c4 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c5 ref_c4 ref_c5 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c6 ref_c5 ref_c6 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c7 ref_c6 ref_c7 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c8 ref_c7 ref_c8 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c9 ref_c8 ref_c9 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c10 ref_c9 ref_c10 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c11 ref_c10 ref_c11 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c12 ref_c11 ref_c12 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c13 ref_c12 ref_c13 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c14 ref_c13 ref_c14 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c15 ref_c14 ref_c15 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c16 ref_c15 ref_c16 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c17 ref_c16 ref_c17 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c18 ref_c17 ref_c18 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_c19 ref_c18 ref1 VSS sky130_fd_pr__res_high_po w=1.4 l=5
xr_ref_d ref1 VSS VSS sky130_fd_pr__res_high_po w=1.28 l=5
xc_ref1 ref1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xm_ref_transfer ref1 track2 REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc_ref_a REF VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc_ref_b REF VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm_ref_reset REF en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire
cw_edge EDGE VSS 10f
cw_tap tap VSS 3f
cw_hold1 hold1 VSS 2f
cw_hold HOLD VSS 2f
cw_ref REF VSS 2f
cw_track track VSS 4f
cw_track2 track2 VSS 1f
cw_phase phase VSS 1f
.ends zvs_sampler
