* Bias cell: driver bias and switch gate level

.subckt pa_bias VDD VSS EN IREF VB_DRV VG_SW

* enable
xm_enb_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_enb_p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4

* reference diode and cascode, 50 uA
xm_ref_cas IREF IREF ref_low VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8 ps=8
xm_ref ref_low ref_low VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8 ps=8

* intermediate branch, 10 x 50 uA into the PMOS mirror
xm_mid_on pmir EN mid_on VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20 ps=20
xm_mid_cas mid_on IREF mid VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=80 ps=80
xm_mid mid ref_low VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=80 ps=80
xm_pmir pmir pmir VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=92.8 as=92.8 pd=640 ps=640
xm_poff pmir EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4

* VB_DRV, 50 uA; the limiter-driven input pair no longer takes its bias from here
xm_pdrv VB_DRV pmir VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.3 as=9.3 pd=64 ps=64
xm_vb VB_DRV VB_DRV VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.4 ps=2.4
xm_vb_off VB_DRV en_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xc_vb VB_DRV VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* switch replica, 10 fingers at 200 uA
* The replica runs at 1 uA a square, ten times the threshold definition, which
* puts VG_SW 50 to 80 mV above the threshold at tt, ss_hot and ff_cold. The gate's
* mean is VG_SW, so the gate rises that much further above the threshold, and its
* edges are steep enough to keep the duty under 54%. At ss_cold the stack runs
* out of headroom and VG_SW stays about 50 mV under the threshold.
* A copy of the follower at the follower's current density sits on top of the
* replica, so the follower gives the replica's gate voltage back on VG_SW.
xm_prep rep_top pmir VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=37.1 as=37.1 pd=256 ps=256
xm_copy rep_top rep_top rep VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=400 ps=400
xm_rep rep rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=200 ps=200
xm_rep_off rep en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2

* VG_SW follower, 100 uA
* It sources the few mA that charge both couplers on wake.
xm_head fol_d en_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80 ps=80
xm_fol fol_d rep_top VG_SW VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=29 as=29 pd=200 ps=200
xm_sink_on VG_SW EN sink VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8 ps=8
xm_sink sink ref_low VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16 ps=16
xm_vg_off VG_SW en_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20 ps=20
xc_vg1 VG_SW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_vg2 VG_SW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire
cw_vb VB_DRV VSS 20f
cw_vg VG_SW VSS 50f
.ends pa_bias
