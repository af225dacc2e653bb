Reclatch quiet: carrier removed, differential kick
.include ../models/spiral.spice
.include ../models/balun_match.spice
.include ../circuits/pa_core.spice
.include ../circuits/reclatch.spice

* The carrier runs for 49 periods and stops at a zero crossing, so that an
* oscillation kept up by a running carrier would show. A 100 ps differential
* kick on the inputs follows at 22 ns.
.param f0=2.44e9 rf_emf=0.4472 t_off={49/f0} t_kick=22n
brf_p rf_p_src 0 v = {rf_emf} * sin(2*pi*{f0}*time) * (time < {t_off}) + 0.3 * (time > {t_kick}) * (time < {t_kick+100p})
brf_n rf_n_src 0 v = -{rf_emf} * sin(2*pi*{f0}*time) * (time < {t_off}) - 0.3 * (time > {t_kick}) * (time < {t_kick+100p})
rrf_p rf_p_src rf_p 50
rrf_n rf_n_src rf_n 50
vref_supply ref_supply 0 2.5
iref ref_supply iref_src 50u
rref iref_src iref 50
.param cal_period={16/f0}
vcal cal_src 0 pulse(0 {vdd} {cal_period/4} 100p 100p {cal_period/2-100p} {cal_period})
rcal cal_src cal_clk 50
rload out 0 50

vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 rf_p rf_n out iref cal_clk en det_p det_n
+ code_p0 code_p1 code_p2 code_p3 code_n0 code_n1 code_n2 code_n3 reclatch

* codes at 8 through 50 ohm
vone one 0 {vdd}
vzero zero 0 0
rcode_p3 one code_p3 50
rcode_p2 zero code_p2 50
rcode_p1 zero code_p1 50
rcode_p0 zero code_p0 50
rcode_n3 one code_n3 50
rcode_n2 zero code_n2 50
rcode_n1 zero code_n1 50
rcode_n0 zero code_n0 50
cload_det_p det_p 0 2f
cload_det_n det_n 0 2f

.tran 2p 60n
.save v(out) v(xdut.drv_p) v(xdut.drv_n)
.control
set num_threads=1
run
let diff = v(xdut.drv_p) - v(xdut.drv_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata quiet.txt out diff
.endc
.end
