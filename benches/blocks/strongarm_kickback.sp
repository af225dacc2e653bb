* StrongARM kickback onto a 30 fF hold capacitor

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/strongarm.spice
.temp 27
.param vsupply=1.8 period=6.557n

VDD vdd 0 {vsupply}
VSS vss 0 0
VEN en_source 0 PWL(0 0 2n 0 2.1n {vsupply})
REN en_source en 50
VCLK clk_source 0 PULSE(0 {vsupply} 10n 100p 100p {period/2-100p} {period})
RCLK clk_source clk 50

* hold nodes
* Each hold node has no source; .ic sets its charge, 2 mV above the reference.
* The reference is a source on the single-ended pair and a second hold on the matched pair.
CHOLD1 hold_low 0 30f
CHOLD2 hold_high 0 30f
CHOLD3 match_p 0 30f
CHOLD4 match_m 0 30f
.ic v(hold_low)=0.002 v(hold_high)=0.402 v(match_p)=0.002 v(match_m)=0
VREF1 ref_low 0 0
VREF2 ref_high 0 0.4

XLOW vdd vss en clk hold_low ref_low det_low strongarm
XHIGH vdd vss en clk hold_high ref_high det_high strongarm
XMATCH vdd vss en clk match_p match_m det_match strongarm
CLOAD1 det_low 0 10f
CLOAD2 det_high 0 10f
CLOAD3 det_match 0 10f

.control
set num_threads=1
let period = 6.557e-9
save v(hold_low) v(hold_high) v(match_p) v(match_m) v(det_low) v(det_high) v(det_match)
tran 5p 50n

* third decision, from its rising edge to the next
let start = 10n + 2*period
let stop = start + period
let during = start + 0.5n
meas tran low_max max v(hold_low) from=$&start to=$&stop
meas tran low_min min v(hold_low) from=$&start to=$&stop
meas tran low_during find v(hold_low) at=$&during
meas tran low_end find v(hold_low) at=$&stop
meas tran high_max max v(hold_high) from=$&start to=$&stop
meas tran high_min min v(hold_high) from=$&start to=$&stop
meas tran high_during find v(hold_high) at=$&during
meas tran high_end find v(hold_high) at=$&stop
let differential = v(match_p) - v(match_m)
meas tran match_max max differential from=$&start to=$&stop
meas tran match_min min differential from=$&start to=$&stop
meas tran match_cm_max max v(match_p) from=$&start to=$&stop
meas tran det_low_end find v(det_low) at=$&stop
meas tran det_high_end find v(det_high) at=$&stop
meas tran det_match_end find v(det_match) at=$&stop

let low_up = (low_max - 0.002)*1e3
let low_down = (low_min - 0.002)*1e3
let low_eval = (low_during - 0.002)*1e3
let low_drift = (low_end - 0.002)*1e3
let high_up = (high_max - 0.402)*1e3
let high_down = (high_min - 0.402)*1e3
let high_eval = (high_during - 0.402)*1e3
let high_drift = (high_end - 0.402)*1e3
let match_up = (match_max - 0.002)*1e3
let match_down = (match_min - 0.002)*1e3
let match_cm = (match_cm_max - 0.002)*1e3
echo "kick at 0 V hold, reference from a source: between $&low_down and $&low_up mV, 0.5 ns after the edge $&low_eval mV, after one period $&low_drift mV"
echo "kick at 0.4 V hold, reference from a source: between $&high_down and $&high_up mV, 0.5 ns after the edge $&high_eval mV, after one period $&high_drift mV"
echo "kick with both inputs on 30 fF: common mode peak $&match_cm mV, differential between $&match_down and $&match_up mV"
echo "DET after the decision $&det_low_end $&det_high_end $&det_match_end V"
.endc
.end
