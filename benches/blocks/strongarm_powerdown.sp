* StrongARM power-down supply current with the clock running

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../circuits/strongarm.spice
.temp 85
.param vsupply=1.98 period=6.557n

* EN is held low, so the clock must be stopped inside the block.
VDD vdd 0 {vsupply}
VSS vss 0 0
VEN en 0 0
VCLK clk_source 0 PULSE(0 {vsupply} 2n 100p 100p {period/2-100p} {period})
RCLK clk_source clk 50

* inputs at both ends of their range
VINP inp 0 0.5
VINM inm 0 -0.1

XDUT vdd vss en clk inp inm det strongarm
CLOAD det 0 10f

.control
set num_threads=1
save i(VDD) v(det) v(xdut.tail) v(xdut.pre_tail) v(xdut.out_p) v(xdut.out_m)
tran 10p 60n

* The average over whole clock periods includes the clock's coupling charge, which returns.
meas tran idd avg i(VDD) from=20.0n to=59.342n
meas tran idd_peak max i(VDD) from=20n to=60n
meas tran idd_min min i(VDD) from=20n to=60n
meas tran tail_max max v(xdut.tail) from=20n to=60n
meas tran pre_tail_max max v(xdut.pre_tail) from=20n to=60n
meas tran latch_p_min min v(xdut.out_p) from=20n to=60n
meas tran latch_m_min min v(xdut.out_m) from=20n to=60n
let leakage_na = -idd*1e9
echo "power-down supply current $&leakage_na nA at ff 85 C"
echo "latch nodes stay at least $&latch_p_min V and $&latch_m_min V, tail at most $&tail_max V, preamplifier tail at most $&pre_tail_max V"
if leakage_na lt 1000
  echo "power-down current pass"
else
  echo "power-down current FAIL"
end
.endc
.end
