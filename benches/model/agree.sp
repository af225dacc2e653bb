Reclatch model check: whole circuit with the search logic preset to given codes
* Run by reclatch.model_bench in its own folder, which holds the corner's
* header.spice, the cells' netlist cells.spice and params.spice. params.spice
* sets the preset codes as bit levels (preset_p0 to preset_n3, 0 or 1) and
* the run's length after en (run_ns).
.include header.spice
.include cells.spice
.include params.spice
.include models/spiral.spice
.include models/balun_match.spice
.include circuits/reclatch.spice
.include benches/common.spice

* en just after a calibration clock edge, as in the start bench
.param t_en={cal_period/4+200p}
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_src en 50

xdut vdd 0 rf_p rf_n out iref cal_clk en det_p det_n
+ code_p0 code_p1 code_p2 code_p3 code_n0 code_n1 code_n2 code_n3 reclatch

* search logic through d_cosim with preset high
vhigh high 0 {vdd}
vpreset_p3 pp3 0 {preset_p3*vdd}
vpreset_p2 pp2 0 {preset_p2*vdd}
vpreset_p1 pp1 0 {preset_p1*vdd}
vpreset_p0 pp0 0 {preset_p0*vdd}
vpreset_n3 pn3 0 {preset_n3*vdd}
vpreset_n2 pn2 0 {preset_n2*vdd}
vpreset_n1 pn1 0 {preset_n1*vdd}
vpreset_n0 pn0 0 {preset_n0*vdd}
abridge_in [cal_clk en det_p det_n high pp3 pp2 pp1 pp0 pn3 pn2 pn1 pn0]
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

vramp_d ramp_d 0 0.1
vramp_g ramp_g 0 pwl(0 0.3 {t_en+run_ns*1n} 1.8)
xramp ramp_d ramp_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.tran 2p {t_en+run_ns*1n}
.save v(out) i(vdd) l.xdut.xfeed_p.ls#branch l.xdut.xfeed_n.ls#branch
+ v(xdut.drain_p) v(xdut.drain_n) v(xdut.gate_p) v(xdut.gate_n) v(en)
+ v(code_p0) v(code_p1) v(code_p2) v(code_p3) v(code_n0) v(code_n1) v(code_n2) v(code_n3)
+ v(ramp_g) i(vramp_d)
.control
set num_threads=1
run
let idd = -i(vdd)
let ifeed = l.xdut.xfeed_p.ls#branch + l.xdut.xfeed_n.ls#branch
let drain_p = v(xdut.drain_p)
let drain_n = v(xdut.drain_n)
let gate_p = v(xdut.gate_p)
let gate_n = v(xdut.gate_n)
let finger_g = v(ramp_g)
let finger_a = -i(vramp_d)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata agree.txt out idd ifeed drain_p drain_n gate_p gate_n en code_p0 code_p1 code_p2 code_p3 code_n0 code_n1 code_n2 code_n3 finger_g finger_a
.endc
.end
