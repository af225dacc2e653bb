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
xm_pmir pmir pmir VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=320 ps=320
xm_poff pmir EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4

* driver bias, 500 uA into a slice of the input pair
xm_pdrv VB_DRV pmir VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=320 ps=320
xm_vb VB_DRV VB_DRV VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.5 as=3.5 pd=24 ps=24
xm_vb_off VB_DRV en_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xc_vb VB_DRV VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* switch replica, 4 fingers of the switch at 2 mA
* The replica is its own low-impedance output. A follower would need the
* replica plus one more gate-source drop, which 1.62 V can't hold, so the
* 2 mA source charges both couplers on wake instead.
* At 50 uA/um VG_SW sits about 0.5 V above threshold. The near sinusoidal
* gate drive then holds the switch hard on for most of its half period.
xm_prep VG_SW pmir VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=128 ad=185.6 as=185.6 pd=1280 ps=1280
xm_rep VG_SW VG_SW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80 ps=80
xm_vg_off VG_SW en_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20 ps=20
xc_vg1 VG_SW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_vg2 VG_SW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire
cw_vb VB_DRV VSS 20f
cw_vg VG_SW VSS 50f
.ends pa_bias
