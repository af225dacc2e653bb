Reclatch zvs_search d_cosim smoke test
* Run from the project root after make cosim.

* ngspice takes simulation="$ROOT/..." literally in a netlist line, so the
* circuit is built with circbyline in .control, where $root is substituted.
* In let, > and < are output redirections, so the deck uses gt, lt and eq.
* The checks expect code_p 0101 and code_n 1010, with a det_n pulse on a
* cycle that is not read.

.control
set num_threads=1
if $?root = 0
  setcs root="$ROOT"
end
strcmp rootempty "$root" ""
if $rootempty = 0
  setcs root="."
end
setcs sopath="$root/build/cosim/zvs_search_cosim.so"
echo smoke: d_cosim library $sopath

circbyline zvs_search cosim smoke circuit
circbyline vdd vdd 0 1.8
* 152.5 MHz CAL_CLK through 50 ohm, 100 ps edges
circbyline vclk clks 0 pulse(0 1.8 1n 100p 100p 3.1785n 6.557n)
circbyline rclk clks clk 50
circbyline ven en 0 pwl(0 0 3n 0 3.1n 1.8 105n 1.8 105.1n 0)
* det windows centred on the read edges (edge k at 1.05n + k*6.557n)
circbyline vdetp detp 0 pwl(0 0 37n 0 37.1n 1.8 43n 1.8 43.1n 0 63n 0 63.1n 1.8 69.5n 1.8 69.6n 0)
circbyline vdetn detn 0 pwl(0 0 31n 0 31.1n 1.8 36n 1.8 36.1n 0 50n 0 50.1n 1.8 56n 1.8 56.1n 0 76n 0 76.1n 1.8 83n 1.8 83.1n 0)
circbyline vlo lo 0 0
* 2 fF load on each bridge input node
circbyline cclk clk 0 2f
circbyline cen en 0 2f
circbyline cdetp detp 0 2f
circbyline cdetn detn 0 2f
circbyline clo lo 0 2f
circbyline abin [clk en detp detn lo lo lo lo lo lo lo lo lo] [dclk den ddetp ddetn dpre dpp3 dpp2 dpp1 dpp0 dpn3 dpn2 dpn1 dpn0] adcb
circbyline adut [dclk den ddetp ddetn dpre dpp3 dpp2 dpp1 dpp0 dpn3 dpn2 dpn1 dpn0] [ddone dcp3 dcp2 dcp1 dcp0 dcn3 dcn2 dcn1 dcn0] zvs
circbyline about [ddone dcp3 dcp2 dcp1 dcp0 dcn3 dcn2 dcn1 dcn0] [done cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0] dacb
circbyline .model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
circbyline .model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=2f t_rise=50p t_fall=50p
circbyline .model zvs d_cosim simulation="$sopath" delay=200p
circbyline .end

save done cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
tran 20p 120n
meas tran tdone when v(done)=0.9 rise=1
let t12 = 1.05n + 12 * 6.557n
meas tran cp3h find v(cp3) at=100n
meas tran cp2h find v(cp2) at=100n
meas tran cp1h find v(cp1) at=100n
meas tran cp0h find v(cp0) at=100n
meas tran cn3h find v(cn3) at=100n
meas tran cn2h find v(cn2) at=100n
meas tran cn1h find v(cn1) at=100n
meas tran cn0h find v(cn0) at=100n
meas tran doneh find v(done) at=100n
meas tran cp3r find v(cp3) at=119n
meas tran cp2r find v(cp2) at=119n
meas tran cp1r find v(cp1) at=119n
meas tran cp0r find v(cp0) at=119n
meas tran cn3r find v(cn3) at=119n
meas tran cn2r find v(cn2) at=119n
meas tran cn1r find v(cn1) at=119n
meas tran cn0r find v(cn0) at=119n
meas tran doner find v(done) at=119n
let code_p = (cp3h gt 0.9) * 8 + (cp2h gt 0.9) * 4 + (cp1h gt 0.9) * 2 + (cp0h gt 0.9)
let code_n = (cn3h gt 0.9) * 8 + (cn2h gt 0.9) * 4 + (cn1h gt 0.9) * 2 + (cn0h gt 0.9)
let rst_p = (cp3r gt 0.9) * 8 + (cp2r gt 0.9) * 4 + (cp1r gt 0.9) * 2 + (cp0r gt 0.9)
let rst_n = (cn3r gt 0.9) * 8 + (cn2r gt 0.9) * 4 + (cn1r gt 0.9) * 2 + (cn0r gt 0.9)
let ok = (code_p eq 5) & (code_n eq 10) & (doneh gt 0.9) & (rst_p eq 8) & (rst_n eq 8) & (doner lt 0.9) & (tdone gt t12) & (tdone lt t12 + 1n)
echo smoke: done rises at $&tdone s (edge 12 at $&t12 s)
echo smoke: at 100 ns code_p = $&code_p code_n = $&code_n (want 5 10)
echo smoke: after en low code_p = $&rst_p code_n = $&rst_n done = $&doner (want 8 8 0)
if ok eq 1
  echo smoke: PASS
else
  echo smoke: FAIL
end
quit
.endc
.end
