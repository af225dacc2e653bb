Reclatch start: wake with the codes preset to 8
.include ../models/spiral.spice
.include ../models/balun_match.spice
.include ../circuits/pa_core.spice
.include ../circuits/reclatch.spice
.include common.spice

* EN rises 0.1 ns after the first calibration clock edge, the latest case
* for a logic that would wait for its next edge to load the preset.
.param t_en={cal_period/4+200p}
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_src en 50

xdut vdd 0 rf_p rf_n out iref cal_clk en det_p det_n
+ code_p0 code_p1 code_p2 code_p3 code_n0 code_n1 code_n2 code_n3 reclatch

* search logic through d_cosim, preset high with both codes at 8
vlow low 0 0
vhigh high 0 {vdd}
abridge_in [cal_clk en det_p det_n high high low low low high low low low]
+ [d_clk d_en d_det_p d_det_n d_preset d_pp3 d_pp2 d_pp1 d_pp0 d_pn3 d_pn2 d_pn1 d_pn0] adc
alogic [d_clk d_en d_det_p d_det_n d_preset d_pp3 d_pp2 d_pp1 d_pp0 d_pn3 d_pn2 d_pn1 d_pn0]
+ [d_done d_cp3 d_cp2 d_cp1 d_cp0 d_cn3 d_cn2 d_cn1 d_cn0] search
abridge_out [d_done d_cp3 d_cp2 d_cp1 d_cp0 d_cn3 d_cn2 d_cn1 d_cn0]
+ [done code_p3 code_p2 code_p1 code_p0 code_n3 code_n2 code_n1 code_n0] dac
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=50p t_fall=50p
.model search d_cosim simulation="$ROOT/build/cosim/zvs_search_cosim.so" delay=200p
cload_clk cal_clk 0 2f
cload_en en 0 2f
cload_det_p det_p 0 2f
cload_det_n det_n 0 2f

.tran 2p {t_en+40n}
.save v(out) v(en)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata start.txt out en
.endc
.end
