Reclatch core: the drawn core alone at bank code 8, with its spirals, balun-match, bias cell and samplers
.include ../models/spiral.spice
.include ../models/balun_match.spice
.include ../circuits/pa_core.spice
.include ../circuits/pa_bias.spice
.include ../circuits/zvs_sampler.spice
.include common.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50

* both codes at 8, each bit through 50 ohm
vhigh high 0 {vdd}
vlow low 0 0
rcode_p3 high code_p3 50
rcode_p2 low code_p2 50
rcode_p1 low code_p1 50
rcode_p0 low code_p0 50
rcode_n3 high code_n3 50
rcode_n2 low code_n2 50
rcode_n1 low code_n1 50
rcode_n0 low code_n0 50

xcore vdd 0 en rf_p rf_n vb_drv vg_sw drv_p drv_n gate_p gate_n drain_p drain_n
+ code_p0 code_p1 code_p2 code_p3 code_n0 code_n1 code_n2 code_n3 pa_core
xbias vdd 0 en iref vb_drv vg_sw pa_bias

* spirals and balun-match outside the core
xfeed_p vdd drain_p spiral
xfeed_n vdd drain_n spiral
xload_p vdd drv_p spiral
xload_n vdd drv_n spiral
xtune_p gate_p tune_mid spiral
xtune_n tune_mid gate_n spiral
xmatch drain_p drain_n out 0 balun_match

* samplers, the next stage on the drains and gates
xsample_p vdd 0 en drain_p gate_n gate_p hold_p ref_p zvs_sampler
xsample_n vdd 0 en drain_n gate_p gate_n hold_n ref_n zvs_sampler

.tran 4p 25n
.save v(out)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core.txt out
.endc
.end
