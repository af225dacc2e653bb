Reclatch pd: power-down current with carrier, clock and reference running
.include ../models/spiral.spice
.include ../models/balun_match.spice
.include ../circuits/pa_core.spice
.include ../circuits/reclatch.spice
.include common.spice

vdd vdd 0 {vdd}
ven en 0 0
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

.tran 5p 40n
.save i(vdd)
.control
set num_threads=1
run
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pd.txt idd
.endc
.end
