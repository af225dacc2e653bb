* StrongARM latch of the ZVS detector, PMOS input, SR latch output

* Junction areas assume 0.29 um of diffusion beside each gate edge, so
* ad = as = 0.29*w and pd = ps = 2*(w + 0.29) for one finger. Large devices
* are repeated single-finger instances, each with its own mismatch draw.

.subckt strongarm VDD VSS EN CLK INP INM DET

* preamplifier
* A continuous PMOS pair sits between the holds and the latch, so the holds
* see a steady gate load and the latch's kick lands on the pair's outputs.
* 16 um2 a side sets the offset. About 9 uA a side into 18 kohm keeps the
* pair near weak inversion, so its gain divides the latch's own offset, and
* leaves its outputs near 0.16 V for the latch's PMOS inputs. Larger loads
* or added output capacitance made it lag the holds by a clock period.
xpre_bias_head pre_bias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_diode pre_bias pre_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_pre_bias1 pre_bias pre_bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias2 pre_bias1 pre_bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias3 pre_bias2 pre_bias3 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias4 pre_bias3 pre_bias4 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias5 pre_bias4 pre_bias5 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias6 pre_bias5 pre_bias6 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias7 pre_bias6 pre_bias7 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias8 pre_bias7 pre_bias8 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias9 pre_bias8 pre_bias9 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias10 pre_bias9 pre_bias10 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_bias11 pre_bias10 pre_foot VSS sky130_fd_pr__res_high_po w=0.35 l=5
xpre_foot pre_foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_tail1 pre_tail pre_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_tail2 pre_tail pre_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_p1 pre_p INP pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_p2 pre_p INP pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_p3 pre_p INP pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_p4 pre_p INP pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_m1 pre_m INM pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_m2 pre_m INM pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_m3 pre_m INM pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_m4 pre_m INM pre_tail pre_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_pre_p1 pre_p pre_p1 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_p2 pre_p1 pre_p2 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_p3 pre_p2 pre_p3 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_p4 pre_p3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_m1 pre_m pre_m1 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_m2 pre_m1 pre_m2 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_m3 pre_m2 pre_m3 VSS sky130_fd_pr__res_high_po w=0.35 l=5
xr_pre_m4 pre_m3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5

* clock gate
xg_clk_n clk_nand CLK gate_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_en_n gate_mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_clk_p clk_nand CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_en_p clk_nand EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_inv_n clk_gated clk_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_inv_p clk_gated clk_nand VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* evaluation window
* The latch resets as soon as it has decided, because the input pair's gate
* charge loads the hold and reference heavily only while the tail is on.
* fired is set by the decision and cleared while the gated clock is low, so the
* window is one decision long whatever the corner.
xdone_a_n decided_n out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdone_b_n decided_n out_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdone_a_p done_mid out_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_b_p decided_n out_m done_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfired_a_n fired decided_n fired_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfired_b_n fired_mid fired_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfired_a_p fired decided_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfired_b_p fired fired_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfiredn_a_n fired_n clk_gated fired_n_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfiredn_b_n fired_n_mid fired VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfiredn_a_p fired_n clk_gated VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfiredn_b_p fired_n fired VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset high, evaluate while clock_n is low
xw_a_n clock_n clk_gated window_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw_b_n window_mid fired_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw_a_p clock_n clk_gated VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw_b_p clock_n fired_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input isolation
* The pair's outputs reach the latch only while it resets. During a decision
* the latch inputs hold their value on 35 fF each, about twice the latch
* pair's gate, so the kick stays on them instead of reaching the holds. The
* preamplifier inverts, so its outputs cross over to the latch inputs.
xiso_p pre_m clk_nand latch_in_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiso_m pre_p clk_nand latch_in_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc_iso_p latch_in_p VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc_iso_m latch_in_m VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* tail
* 4 um at minimum length limits the pair's overdrive, which sets its gain
* before the latch fires, and still decides 5 mV in 2.3 ns at ss_cold.
xtail1 tail clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch input pair
* One finger a side. Behind the preamplifier's gain its offset counts for
* less, and a small gate keeps the kick on the isolated inputs small. The
* wells sit on the tail, because with the inputs near VSS the tail rises to
* about 1 V and a well on VDD raises the long-channel threshold past what
* the supply allows.
xin_p1 side_p latch_in_p tail tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_m1 side_m latch_in_m tail tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled pair
* Longer than minimum for matching, since the pair's gain before the latch
* fires is only a few times.
xcross_pp1 out_p out_m side_p VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcross_pp2 out_p out_m side_p VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcross_pm1 out_m out_p side_m VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcross_pm2 out_m out_p side_m VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcross_np out_p out_m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_nm out_m out_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xreset_sp side_p clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_sm side_m clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_op out_p clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_om out_m clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, one equal load on each side
xbuf_sn set_n out_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_sp set_n out_m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_rn reset_n out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_rp reset_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch of two NANDs
* Both inputs sit high while the latch resets, so the last decision is kept
* until the next rising edge.
xsr_q_na state set_n state_q_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_q_nb state_q_mid state_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_q_pa state set_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_q_pb state state_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_qn_na state_n reset_n state_n_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_qn_nb state_n_mid state VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_qn_pa state_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_qn_pb state_n state VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, with a matching dummy load on the other latch node
xout_n DET state_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xout_p DET state_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_n load_out state VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload_p load_out state VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load estimates
cw_clk_gated clk_gated VSS 1f
cw_clock_n clock_n VSS 4f
cw_decided_n decided_n VSS 0.5f
cw_fired fired VSS 0.5f
cw_fired_n fired_n VSS 0.5f
cw_tail tail VSS 3f
cw_side_p side_p VSS 1f
cw_side_m side_m VSS 1f
cw_out_p out_p VSS 1f
cw_out_m out_m VSS 1f
cw_set_n set_n VSS 0.5f
cw_reset_n reset_n VSS 0.5f
cw_state state VSS 0.5f
cw_state_n state_n VSS 0.5f
cw_det DET VSS 1f
cw_inp INP VSS 2f
cw_inm INM VSS 2f
cw_pre_p pre_p VSS 2f
cw_pre_m pre_m VSS 2f
cw_pre_tail pre_tail VSS 2f
cw_latch_in_p latch_in_p VSS 1f
cw_latch_in_m latch_in_m VSS 1f
.ends strongarm
