* Reclatch top level: core, detectors, bias, spirals and balun-match

.subckt reclatch VDD VSS RF_P RF_N OUT IREF CAL_CLK EN DET_P DET_N
+ CODE_P0 CODE_P1 CODE_P2 CODE_P3 CODE_N0 CODE_N1 CODE_N2 CODE_N3
xcore VDD VSS EN RF_P RF_N vb_drv vg_sw drv_p drv_n gate_p gate_n drain_p drain_n
+ CODE_P0 CODE_P1 CODE_P2 CODE_P3 CODE_N0 CODE_N1 CODE_N2 CODE_N3 pa_core
xbias VDD VSS EN IREF vb_drv vg_sw pa_bias

* detectors
* Sampler P lets go as switch P turns on, that is as GATE_N falls, so each
* sampler takes the opposite gate as its edge, and its own gate, which swings
* the other way, to take back the edge's charge on its holds.
xsample_p VDD VSS EN drain_p gate_n gate_p hold_p ref_p zvs_sampler
xsample_n VDD VSS EN drain_n gate_p gate_n hold_n ref_n zvs_sampler
xcompare_p VDD VSS EN CAL_CLK hold_p ref_p DET_P strongarm
xcompare_n VDD VSS EN CAL_CLK hold_n ref_n DET_N strongarm

* lumped spirals and balun-match
xfeed_p VDD drain_p spiral
xfeed_n VDD drain_n spiral
xload_p VDD drv_p spiral
xload_n VDD drv_n spiral
* The tune spirals sit in series across the switch gates with a floating
* midpoint, so each gate sees 2.97 nH to a virtual ground in the differential
* mode only. With the gate's capacitance this is slightly inductive at the
* carrier, so the coupler passes about 1.03 of the driver's swing rather than
* 0.88, and the DC level still comes from VG_SW through Rb.
xtune_p gate_p tune_mid spiral
xtune_n tune_mid gate_n spiral
xmatch drain_p drain_n OUT VSS balun_match
.ends reclatch
