* Zero-voltage-switching sampler, one per drain

.subckt zvs_sampler VDD VSS EN DRAIN EDGE HOLD REF

* divider of 1/4, resistors compensated to the capacitors
* R1 C1 = R2 (C2 + switch and wire) = 1.2 ns, so the tap is a quarter of the
* drain from DC to the carrier and its DC level follows the supply and feed drop.
xc1 DRAIN tap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc2 tap VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr1 DRAIN tap VSS sky130_fd_pr__res_high_po w=0.35 l=63.4
xr2 tap foot VSS sky130_fd_pr__res_high_po w=0.35 l=20.5
xm_foot foot en_buf VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20 ps=20

* enable buffer
xm_enb_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_enb_p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xm_enf_n en_buf en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_enf_p en_buf en_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4

* non-overlapping phases from the edge copy
* track1 = NOR(EDGE, track2) falls one gate after EDGE rises at turn-on, which
* is the timing that matters. track2 = NOR(edge_b, track1) only rises once
* track1 is low, and falls before track1 can rise again.
xm_eb_n edge_b EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xm_eb_p edge_b EDGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8 ps=8
xm_t1_na track1 EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8 ps=8
xm_t1_nb track1 track2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xm_t1_pa t1_mid track2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20 ps=20
xm_t1_pb track1 EDGE t1_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20 ps=20
xm_t2_na track2 edge_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xm_t2_nb track2 track1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xm_t2_pa t2_mid track1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20 ps=20
xm_t2_pb track2 edge_b t2_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20 ps=20
xm_t1b_n track1_b track1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xm_t1b_p track1_b track1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8 ps=8

* first hold, thick oxide because the tap reaches 2 V
* 12 um into 30 fF tracks within 20 ps once the tap is near zero
xm_s1 tap track1 hold1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24 ps=24
xm_dummy hold1 track1_b hold1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12 ps=12
xch1 hold1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* second hold, transfers during the on phase
* 150 fF against the comparator's kickback of about 90 fF of input gate
xm_s2 hold1 track2 HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8 ps=8
xch2 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xm_reset HOLD en_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2 ps=2

* reference, 1/8 of the supply, a quarter of 50% at the drain
* The threshold sits at half the supply because the present gate drive can't
* bring the drain to zero at turn-on (see the design notes).
xm_ref_head ref_top en_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8 ps=8
xr_top ref_top REF VSS sky130_fd_pr__res_high_po w=0.35 l=74.2
xr_bot REF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
xc_ref REF VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* wire
cw_tap tap VSS 3f
cw_hold1 hold1 VSS 2f
cw_hold HOLD VSS 2f
cw_track1 track1 VSS 2f
.ends zvs_sampler
