Reclatch model fit: wake at code 0, then both codes stepped to 15, 5 and 10
* Run by reclatch.model_bench in its own folder, which holds the corner's
* header.spice, the cells' netlist cells.spice and params.spice.
.include header.spice
.include cells.spice
.include params.spice
.include models/spiral.spice
.include models/balun_match.spice
.include circuits/reclatch.spice
.include benches/common.spice

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_src en 50

xdut vdd 0 rf_p rf_n out iref cal_clk en det_p det_n
+ code_p0 code_p1 code_p2 code_p3 code_n0 code_n1 code_n2 code_n3 reclatch

* code 0 from the start, 15 at t_step, then 5 and 10, each held for hold_ns
.param t_en=1n t_step=36n hold=7n edge=50p
.param t1={t_step} t2={t_step+hold} t3={t_step+2*hold}
vbit0 bit0 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vbit1 bit1 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd})
vbit2 bit2 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vbit3 bit3 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd})
rcode_p0 bit0 code_p0 50
rcode_p1 bit1 code_p1 50
rcode_p2 bit2 code_p2 50
rcode_p3 bit3 code_p3 50
rcode_n0 bit0 code_n0 50
rcode_n1 bit1 code_n1 50
rcode_n2 bit2 code_n2 50
rcode_n3 bit3 code_n3 50
cload_det_p det_p 0 2f
cload_det_n det_n 0 2f

* Switch threshold finger ramped over this shorter run. The one in
* common.spice ramps over 100 ns and may not reach the threshold here.
vramp_d ramp_d 0 0.1
vramp_g ramp_g 0 pwl(0 0.3 {t_step+3*hold} 1.8)
xramp ramp_d ramp_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.tran 2p {t_step+3*hold}
.save v(out) v(vdd) i(vdd) l.xdut.xfeed_p.ls#branch l.xdut.xfeed_n.ls#branch
+ v(xdut.drain_p) v(xdut.drain_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.hold_p) v(xdut.hold_n) v(xdut.ref_p) v(xdut.ref_n)
+ v(det_p) v(det_n) v(cal_clk) v(en) v(bit0) v(bit1) v(bit2) v(bit3) v(ramp_g) i(vramp_d)
.control
set num_threads=1
run
let idd = -i(vdd)
let ifeed = l.xdut.xfeed_p.ls#branch + l.xdut.xfeed_n.ls#branch
let drain_p = v(xdut.drain_p)
let drain_n = v(xdut.drain_n)
let gate_p = v(xdut.gate_p)
let gate_n = v(xdut.gate_n)
let hold_p = v(xdut.hold_p)
let hold_n = v(xdut.hold_n)
let ref_p = v(xdut.ref_p)
let ref_n = v(xdut.ref_n)
let finger_g = v(ramp_g)
let finger_a = -i(vramp_d)
let half = v(vdd) / 2
let code = (v(bit0) gt half) + 2 * (v(bit1) gt half) + 4 * (v(bit2) gt half) + 8 * (v(bit3) gt half)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata steps.txt out idd ifeed drain_p drain_n gate_p gate_n hold_p hold_n ref_p ref_n det_p det_n cal_clk en code finger_g finger_a
.endc
.end
