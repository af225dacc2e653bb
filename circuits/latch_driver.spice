* Latch driver

* Device junctions use ad = as = 0.29 um x W and pd = ps = 2 W, the contacted
* diffusion of one finger edge. The drawn core's extraction replaces these at top level.
.subckt latch_driver VDD VSS EN RF_P RF_N VB_DRV DRV_P DRV_N GIN_P GIN_N

* input coupling into a self-biased limiter
xcin_p RF_P GIN_P sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_n RF_N GIN_N sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrfb_p GIN_P lim1_p VSS sky130_fd_pr__res_high_po w=0.35 l=5
xrfb_n GIN_N lim1_n VSS sky130_fd_pr__res_high_po w=0.35 l=5

* rest offset
* A pull-up of twenty times the feedback resistor holds each first stage about
* 50 mV below the second stage's trip point with no carrier, so the amplifying
* pair rests off. Resting at the trip point would leave both pairs conducting
* with the cross pair at full gain on the tank, which free-runs near 1.9 GHz.
* Stages one and two are alike on the same supply, so their trip points track
* over the corners.
xm_pu_p pu_p en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xrpu_p pu_p GIN_P VSS sky130_fd_pr__res_high_po w=0.35 l=200
xm_pu_n pu_n en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xrpu_n pu_n GIN_N VSS sky130_fd_pr__res_high_po w=0.35 l=200

* limiter, held low by en_b in power-down
* The first stage drives a fan-out of two at most and the taper is gentle,
* because at ss_cold a stage of fan-out three has a gain near one at the carrier.
* Every stage is low-Vt, the P devices at their shortest L of 0.35. A standard
* pfet_01v8 passes about 3 uA/um at 1 V of gate drive at ss and -40 C, which
* left a stage on the 1.45 V limiter supply near unity gain. At twice the N
* width the trip points stay near mid-supply at every corner.
xm_l1a_p lim1_p GIN_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=7 as=7 pd=48 ps=48
xm_l1b_p lim1_p en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_l1d_p lim1_p GIN_P lvdd_p VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=14 as=14 pd=96 ps=96
xm_l1a_n lim1_n GIN_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=7 as=7 pd=48 ps=48
xm_l1b_n lim1_n en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_l1d_n lim1_n GIN_N lvdd_n VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=14 as=14 pd=96 ps=96

* gated supply of the three stages
* A high-Vt header and local MIM feed the limiter, because its short-channel
* devices leak about 10 uA at ff and 85 C in power-down, and the low-Vt P
* devices more. At 240 um the header dropped 0.3 V at ss_hot, so it is 480 um.
xm_lhead_p lvdd_p en_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=480 l=0.15 nf=48 ad=139 as=139 pd=960 ps=960
xm_lhead_n lvdd_n en_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=480 l=0.15 nf=48 ad=139 as=139 pd=960 ps=960
xc_lvdd_p1 lvdd_p VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_lvdd_p2 lvdd_p VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_lvdd_n1 lvdd_n VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_lvdd_n2 lvdd_n VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stages two and three
xm_swoff_p sw_p en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_swoff_n sw_n en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_l2n_p lim2_p lim1_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=14 as=14 pd=96 ps=96
xm_l2p_p lim2_p lim1_p lvdd_p VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=27.8 as=27.8 pd=192 ps=192
xm_l2n_n lim2_n lim1_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=14 as=14 pd=96 ps=96
xm_l2p_n lim2_n lim1_n lvdd_n VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=27.8 as=27.8 pd=192 ps=192
xm_l3n_p sw_n lim2_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=240 ps=240
xm_l3p_p sw_n lim2_p lvdd_p VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48 ad=69.6 as=69.6 pd=480 ps=480
xm_l3n_n sw_p lim2_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=240 ps=240
xm_l3p_n sw_p lim2_n lvdd_n VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48 ad=69.6 as=69.6 pd=480 ps=480

* amplifying pair, switched from rail to rail by the limiter
* The chain from GIN_N drives the P side, so each device conducts in phase
* with its own input after three inversions.
xm_in_p cas_n sw_p VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=290 as=290 pd=2000 ps=2000
xm_in_n cas_p sw_n VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=290 as=290 pd=2000 ps=2000

* cross-coupled thick-oxide pair stacked on the amplifying pair
* Each gate follows the opposite output through a coupler, so a device is hard
* on while its own output is low and shields the thin pair while it is high.
* The DC level comes from cas_gate, which follows EN so that in power-down the
* thin pair sits under an off device and its leakage at 85 C falls away.
* ngspice finds no thick-oxide model for 1200 um in one device, so the pair
* stops at 960 um. Two 1 pF couplers a side are enough to switch it, and each
* unit more adds capacitance to the driver node, which slows the edges and
* costs swing at ss_hot.
xm_cas_p DRV_N lg_p cas_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=960 l=0.5 nf=96 ad=278 as=278 pd=1920 ps=1920
xm_cas_n DRV_P lg_n cas_p VSS sky130_fd_pr__nfet_g5v0d10v5 w=960 l=0.5 nf=96 ad=278 as=278 pd=1920 ps=1920
xcx_p1 DRV_P lg_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcx_p2 DRV_P lg_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcx_n1 DRV_N lg_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcx_n2 DRV_N lg_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrx_p cas_gate lg_p VSS sky130_fd_pr__res_high_po w=1.41 l=3.5
xrx_n cas_gate lg_n VSS sky130_fd_pr__res_high_po w=1.41 l=3.5

* enable
xm_en_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2 ps=2
xm_en_p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4 ps=4
xm_cg_n cas_gate en_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8 ps=8
* cas_gate charges the cross pair's couplers as well as its own MIMs, about
* 10 pF in all, so its pull-up is 80 um to bring the cross pair up within a
* few ns of EN at ss_hot
xm_cg_p cas_gate en_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160 ps=160
xc_cg1 cas_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_cg2 cas_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* drain resistors across the spirals, 6 x 400 ohm for current density
xrd_p1 VDD DRV_P VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_p2 VDD DRV_P VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_p3 VDD DRV_P VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_p4 VDD DRV_P VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_p5 VDD DRV_P VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_p6 VDD DRV_P VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_n1 VDD DRV_N VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_n2 VDD DRV_N VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_n3 VDD DRV_N VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_n4 VDD DRV_N VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_n5 VDD DRV_N VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrd_n6 VDD DRV_N VSS sky130_fd_pr__res_high_po w=5.73 l=5.8

.ends latch_driver
