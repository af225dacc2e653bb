* Gate drive of the output stage at one corner
* The runner puts the corner header first, sets wsw and code, copies the
* circuits into the run folder with the variant's edits, and writes the gate level.
.include ../../models/spiral.spice
.include ../../models/balun_match.spice
.include CIRCUITS/latch_driver.spice
.include CIRCUITS/switch_pair.spice
.include CIRCUITS/shunt_bank.spice
.include CIRCUITS/zvs_sampler.spice
.include CIRCUITS/strongarm.spice
.include CIRCUITS/pa_bias.spice
.include ../common.spice

* supplies metered apart
vdd vdd 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
vdd_drv vdd_drv 0 {vdd}
vdd_b vdd_b 0 {vdd}
ven en_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_src en 50

* codes
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}

* stage
xdriver vdd_drv 0 en rf_p rf_n vb_drv drv_p drv_n gin_p gin_n latch_driver
xswitch vdd_drv 0 drv_p drv_n vg_sw gate_p gate_n drain_p drain_n switch_pair wsw={wsw}
xbank_p drain_p 0 vdd_drv c0 c1 c2 c3 shunt_bank
xbank_n drain_n 0 vdd_drv c0 c1 c2 c3 shunt_bank
xbias vdd_b 0 en iref vb_drv vg_sw pa_bias
xsample_p vdd 0 en drain_p gate_n hold_p ref_p zvs_sampler
xsample_n vdd 0 en drain_n gate_p hold_n ref_n zvs_sampler
xcompare_p vdd 0 en cal_clk hold_p ref_p det_p strongarm
xcompare_n vdd 0 en cal_clk hold_n ref_n det_n strongarm
xfeed_p vdd_pa drain_p spiral
xfeed_n vdd_pa drain_n spiral
XLOAD_P
XLOAD_N
XTUNE
xmatch drain_p drain_n out 0 balun_match

* threshold finger, 100 nA a square at 0.1 V
vsw_g swg 0 0.5
vsw_d swd 0 0.1
xthreshold swd swg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20 ps=20

.save v(out) i(vdd) i(vdd_pa) i(vdd_drv) i(vdd_b) v(drain_p) v(drain_n) v(gate_p) v(gate_n) v(vg_sw)
+ v(drv_p) v(drv_n) v(xdriver.cas_n) v(xdriver.lg_p) v(xdriver.sw_p) i(vsw_d) v(swg)
.control
set num_threads=1
dc vsw_g 0.3 1.5 0.002
let ifinger = -i(vsw_d)
meas dc vth find v(swg) when ifinger=2u
echo "vth $&vth" > gate_drive.vth
reset
tran 2p 30n 0 2p
let idd = -i(vdd)-i(vdd_pa)-i(vdd_drv)-i(vdd_b)
let ipa = -i(vdd_pa)
let idrv = -i(vdd_drv)
let ibias = -i(vdd_b)
let cas_n = v(xdriver.cas_n)
let lg_p = v(xdriver.lg_p)
let sw_p = v(xdriver.sw_p)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gate_drive.txt out idd ipa idrv ibias drain_p drain_n gate_p gate_n vg_sw drv_p drv_n cas_n lg_p sw_p
.endc
